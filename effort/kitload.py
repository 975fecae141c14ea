"""A three-state cell's tables against the kit's at equal external load.

Both libraries index a three-state output's tables by the total net capacitance and simulate the index less the
output's own capacitance, but each with its own figure for that capacitance. signoff's reference check compares the
tables at equal index, so where the two figures differ it compares different external loads. This module compares
them where the external load is the same: our index is the kit's index less the kit's Z capacitance plus ours, for
the output edge of the table. The kit's tables are read for the comparison only."""
import statistics

from . import table
from .header import HeaderError, cell_group
from .liberty import plain

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class KitLoadError(ValueError):
    pass


def numbers(group, key, where):
    found = group.get_attributes(key)
    if len(found) != 1:
        raise KitLoadError(f"{where}: {key} given {len(found)} times")
    value = found[0]
    items = value if isinstance(value, list) else [value]
    rows = []
    for item in items:
        try:
            rows.append([float(part) for part in str(plain(item)).split(",")])
        except ValueError:
            raise KitLoadError(f"{where}: {key} holds {item!r}, not numbers") from None
    return rows


def read_cell(text, cell, pin):
    """Tables of the timing groups without when of one output, and the pin's capacitance, in ns and pF."""
    try:
        group = cell_group(text, cell)
    except HeaderError as error:
        raise KitLoadError(f"in the kit's library: {error}") from None
    pins = [item for item in group.get_groups("pin") if plain(item.args[0]) == pin]
    if len(pins) != 1:
        raise KitLoadError(f"{cell} has {len(pins)} pins named {pin}")
    capacitance = pins[0].get_attributes("capacitance")
    if len(capacitance) != 1:
        raise KitLoadError(f"{cell} pin {pin} has no single capacitance")
    groups = {}
    for timing in pins[0].get_groups("timing"):
        if timing.get_attributes("when"):
            continue
        key = (plain(timing.get_attributes("related_pin")[0]), plain(timing.get_attributes("timing_type")[0]))
        tables = {}
        for name in TABLES:
            found = timing.get_groups(name)
            if not found or not found[0].get_attributes("index_1"):
                continue
            where = f"{cell} {pin} {key} {name}"
            tables[name] = {"index_1": numbers(found[0], "index_1", where)[0],
                            "index_2": numbers(found[0], "index_2", where)[0],
                            "values": numbers(found[0], "values", where)}
        groups[key] = tables
    return float(capacitance[0]), groups


def errors(ours, kit, our_capacitance, kit_capacitance, equal="load"):
    """Signed errors (%) of our tables against the kit's at each of the kit's table points.

    ours and kit map (related_pin, timing_type) to tables; our_capacitance gives the output's rise and fall
    capacitance. With equal="load" our index is the kit's index less the kit's capacitance plus ours for the table's
    output edge; with equal="index" it is the kit's index."""
    if equal not in ("load", "index"):
        raise KitLoadError(f"unknown comparison {equal!r}")
    found = []
    for key, tables in kit.items():
        if key not in ours:
            raise KitLoadError(f"the kit has a group {key} that the written library lacks")
        for name, kit_table in tables.items():
            if name not in ours[key]:
                raise KitLoadError(f"the written group {key} has no {name}")
            own = ours[key][name]
            shift = our_capacitance["rise" if "rise" in name else "fall"] - kit_capacitance
            for i, slew in enumerate(kit_table["index_1"]):
                for j, index in enumerate(kit_table["index_2"]):
                    reference = kit_table["values"][i][j]
                    if reference <= 0:
                        continue
                    at = index + shift if equal == "load" else index
                    value = table.interpolate(own["index_1"], own["index_2"], own["values"], slew, at)
                    found.append((key, name, 100 * (value - reference) / reference))
    if not found:
        raise KitLoadError("no table point to compare")
    return found


def median(found):
    return statistics.median(abs(error) for _, _, error in found)
