import math
import os
import re
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from effort.header import capacitance_scale, unit_scale

GENERATOR = "effort from ngspice runs"

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = (  # arcs whose tables are indexed by input transition and output load
    "combinational",
    "combinational_rise",
    "combinational_fall",
    "three_state_enable",
    "three_state_disable",
    "rising_edge",
    "falling_edge",
    "preset",
    "clear",
)
DIRECTIONS = ("input", "output", "inout")
RAILS = (  # pg_pin, pg_type, at supply voltage
    ("VPWR", "primary_power", True),
    ("VGND", "primary_ground", False),
    ("VPB", "nwell", True),
    ("VNB", "pwell", False),
)

# Our inputs are in ns, pF, pJ and nW
NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
VERILOG_CONSTANT = re.compile(r"\d+'[bB][01]")


class Scales:
    """Factors from our units to the units that a library header declares."""

    def __init__(self, time_unit, capacitive_load_unit, voltage_unit, leakage_power_unit):
        self.voltage = 1.0 / unit_scale(voltage_unit)
        self.time = NS / unit_scale(time_unit)
        self.capacitance = PF / capacitance_scale(*capacitive_load_unit)
        self.energy = PJ / (capacitance_scale(*capacitive_load_unit) * unit_scale(voltage_unit) ** 2)
        self.leakage = NW / unit_scale(leakage_power_unit)

    @classmethod
    def of(cls, header):
        return cls(header.time_unit, header.capacitive_load_unit, header.voltage_unit, header.leakage_power_unit)


# NUMBERS
def real(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: expected a number, found {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value!r} is not finite")
    return float(value)


def text(value):
    return f"{value:.10g}"


def quoted(values):
    return '"' + ", ".join(text(value) for value in values) + '"'


def axis(values, where):
    if not isinstance(values, (list, tuple)) or not values:
        raise ValueError(f"{where}: expected a non-empty list, found {values!r}")
    points = [real(value, where) for value in values]
    if points[0] < 0.0:
        raise ValueError(f"{where}: negative index {points[0]!r}")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise ValueError(f"{where}: index is not strictly increasing {points}")
    return points


def table(values, rows, columns, where):
    if not isinstance(values, (list, tuple)) or len(values) != rows:
        found = len(values) if isinstance(values, (list, tuple)) else type(values).__name__
        raise ValueError(f"{where}: expected {rows} rows for index_1, found {found}")
    result = []
    for i, row in enumerate(values):
        if not isinstance(row, (list, tuple)) or len(row) != columns:
            found = len(row) if isinstance(row, (list, tuple)) else type(row).__name__
            raise ValueError(f"{where}: row {i} should hold {columns} values for index_2, found {found}")
        result.append([real(value, f"{where}[{i}][{j}]") for j, value in enumerate(row)])
    return result


def names_in(expression, pins, where):
    bare = VERILOG_CONSTANT.sub(" ", expression)
    unknown = sorted(set(IDENTIFIER.findall(bare)) - set(pins))
    if unknown:
        raise ValueError(f"{where}: {expression!r} names {', '.join(unknown)}, which the cell does not have")


# CHECKING
def checked_corner(corner):
    where = f"corner {corner.get('name')!r}" if isinstance(corner, dict) else "corner"
    if not isinstance(corner, dict):
        raise ValueError(f"{where}: expected a dict")
    name = corner.get("name")
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise ValueError(f"{where}: name must be an identifier")
    result = {"name": name}
    for key in ("process", "voltage", "temperature"):
        if key not in corner:
            raise ValueError(f"{where}: no {key}")
        result[key] = real(corner[key], f"{where} {key}")
    if result["voltage"] <= 0.0:
        raise ValueError(f"{where}: voltage must be above zero")
    return result


def checked_cell(cell):
    if not isinstance(cell, dict):
        raise ValueError(f"cell entry {cell!r} is not a dict")
    name = cell.get("cell")
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise ValueError(f"cell name {name!r} is not an identifier")

    def need(key):
        if key not in cell or cell[key] is None:
            raise ValueError(f"{name}: no {key}")
        return cell[key]

    area = real(need("area"), f"{name} area")
    if area <= 0.0:
        raise ValueError(f"{name}: area must be above zero")
    index_1 = axis(need("index_1"), f"{name} index_1")
    index_2 = axis(need("index_2"), f"{name} index_2")
    shape = (len(index_1), len(index_2))

    # pins
    pins = need("pins")
    if not isinstance(pins, dict) or not pins:
        raise ValueError(f"{name}: no pins")
    checked_pins = {}
    for pin, entry in pins.items():
        where = f"{name} pin {pin}"
        if not isinstance(pin, str) or not IDENTIFIER.fullmatch(pin):
            raise ValueError(f"{where}: pin name is not an identifier")
        if pin in (rail for rail, _, _ in RAILS):
            raise ValueError(f"{where}: power pins are written by the library writer")
        if not isinstance(entry, dict):
            raise ValueError(f"{where}: expected a dict")
        direction = entry.get("direction")
        if direction not in DIRECTIONS:
            raise ValueError(f"{where}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        checked = {"direction": direction}
        has_rise = entry.get("rise_capacitance") is not None
        has_fall = entry.get("fall_capacitance") is not None
        if direction != "output" or has_rise or has_fall:
            for key in ("rise_capacitance", "fall_capacitance"):
                if entry.get(key) is None:
                    raise ValueError(f"{where}: no {key}")
                checked[key] = real(entry[key], f"{where} {key}")
                if checked[key] <= 0.0:
                    raise ValueError(f"{where}: {key} must be above zero")
        if direction != "input":
            for key in ("function", "max_capacitance", "max_transition"):
                if entry.get(key) is None:
                    raise ValueError(f"{where}: no {key}")
            if not isinstance(entry["function"], str) or not entry["function"].strip():
                raise ValueError(f"{where}: function must be a non-empty string")
            checked["function"] = entry["function"]
            for key in ("max_capacitance", "max_transition"):
                checked[key] = real(entry[key], f"{where} {key}")
                if checked[key] <= 0.0:
                    raise ValueError(f"{where}: {key} must be above zero")
            if entry.get("three_state") is not None:
                if not isinstance(entry["three_state"], str) or not entry["three_state"].strip():
                    raise ValueError(f"{where}: three_state must be a non-empty string")
                checked["three_state"] = entry["three_state"]
        unknown = set(entry) - {"direction", "rise_capacitance", "fall_capacitance", "function",
                                "max_capacitance", "max_transition", "three_state"}
        if unknown:
            raise ValueError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
        checked_pins[pin] = checked
    for pin, entry in checked_pins.items():
        for key in ("function", "three_state"):
            if key in entry:
                names_in(entry[key], checked_pins, f"{name} pin {pin} {key}")

    def arc_pins(entry, where):
        pin = entry.get("pin")
        if pin not in checked_pins:
            raise ValueError(f"{where}: pin {pin!r} is not a pin of the cell")
        if checked_pins[pin]["direction"] == "input":
            raise ValueError(f"{name} pin {pin}: arcs must end on an output, and {pin} is an input")
        related = entry.get("related_pin")
        if related not in checked_pins or related == pin:
            raise ValueError(f"{name} pin {pin}: related_pin {related!r} is not another pin of the cell")
        return pin, related

    def conditions(entry, where, with_sdf):
        when = entry.get("when")
        sdf_cond = entry.get("sdf_cond") if with_sdf else None
        if when is not None:
            if not isinstance(when, str) or not when.strip():
                raise ValueError(f"{where}: when must be a non-empty string or None")
            names_in(when, checked_pins, where)
        if sdf_cond is not None:
            if when is None:
                raise ValueError(f"{where}: sdf_cond {sdf_cond!r} without when")
            if not isinstance(sdf_cond, str) or not sdf_cond.strip():
                raise ValueError(f"{where}: sdf_cond must be a non-empty string or None")
            names_in(sdf_cond, checked_pins, where)
        return when, sdf_cond

    def tables(entry, keys, where):
        unknown = set(entry) - {"pin", "related_pin", "timing_sense", "timing_type", "when", "sdf_cond", *keys}
        if unknown:
            raise ValueError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
        found = {}
        for key in keys:
            if entry.get(key) is not None:
                found[key] = table(entry[key], *shape, f"{where} {key}")
        if not found:
            raise ValueError(f"{where}: none of {', '.join(keys)}")
        return found

    # timing arcs
    timing = []
    for k, entry in enumerate(cell.get("timing") or []):
        if not isinstance(entry, dict):
            raise ValueError(f"{name} timing[{k}]: expected a dict")
        pin, related = arc_pins(entry, f"{name} timing[{k}]")
        where = f"{name} pin {pin} timing from {related}" + (f" when {entry['when']}" if entry.get("when") else "")
        if entry.get("timing_sense") not in TIMING_SENSES:
            raise ValueError(f"{where}: timing_sense {entry.get('timing_sense')!r} is not one of {', '.join(TIMING_SENSES)}")
        if entry.get("timing_type") not in TIMING_TYPES:
            raise ValueError(f"{where}: timing_type {entry.get('timing_type')!r} is not one of {', '.join(TIMING_TYPES)}")
        when, sdf_cond = conditions(entry, where, True)
        timing.append({"pin": pin, "related_pin": related, "timing_sense": entry["timing_sense"],
                       "timing_type": entry["timing_type"], "when": when, "sdf_cond": sdf_cond,
                       **tables(entry, DELAY_TABLES, where)})

    if not timing:
        raise ValueError(f"{name}: no timing groups")

    # internal power
    power = []
    for k, entry in enumerate(cell.get("internal_power") or []):
        if not isinstance(entry, dict):
            raise ValueError(f"{name} internal_power[{k}]: expected a dict")
        pin, related = arc_pins(entry, f"{name} internal_power[{k}]")
        where = f"{name} pin {pin} internal_power from {related}" + (f" when {entry['when']}" if entry.get("when") else "")
        when, _ = conditions(entry, where, False)
        power.append({"pin": pin, "related_pin": related, "when": when, **tables(entry, POWER_TABLES, where)})

    # leakage
    leakage = []
    for k, entry in enumerate(cell.get("leakage") or []):
        where = f"{name} leakage[{k}]"
        if not isinstance(entry, dict) or not isinstance(entry.get("when"), str) or not entry["when"].strip():
            raise ValueError(f"{where}: expected a dict with a when")
        names_in(entry["when"], checked_pins, where)
        leakage.append({"when": entry["when"], "value": real(entry.get("value"), f"{where} value")})
    cell_leakage = real(need("cell_leakage_power"), f"{name} cell_leakage_power")

    return {"cell": name, "area": area, "index_1": index_1, "index_2": index_2, "pins": checked_pins,
            "timing": timing, "internal_power": power, "leakage": leakage, "cell_leakage_power": cell_leakage}


# WRITING
class Lines:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def add(self, line):
        self.lines.append("    " * self.depth + line if line else "")

    def attribute(self, name, value):
        self.add(f"{name} : {value};")

    def string(self, name, value):
        self.add(f'{name} : "{value}";')

    def open(self, name, argument=""):
        self.add(f"{name} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.add("}")

    def table(self, name, template, index_1, index_2, values, scale):
        self.open(name, f'"{template}"')
        self.add(f"index_1 ({quoted(index_1)});")
        self.add(f"index_2 ({quoted(index_2)});")
        rows = [quoted(value * scale for value in row) for row in values]
        if len(rows) == 1:
            self.add(f"values ({rows[0]});")
        else:
            self.add(f"values ({rows[0]}, \\")
            for row in rows[1:-1]:
                self.add(f"        {row}, \\")
            self.add(f"        {rows[-1]});")
        self.close()


def template_names(shape):
    return f"delay_template_{shape[0]}x{shape[1]}", f"power_template_{shape[0]}x{shape[1]}"


def without_when_first(entries):
    return sorted(entries, key=lambda entry: entry["when"] is not None)


def write_cell(out, cell, scale):
    name = cell["cell"]
    index_1 = [value * scale.time for value in cell["index_1"]]
    index_2 = [value * scale.capacitance for value in cell["index_2"]]
    delay_template, power_template = template_names((len(index_1), len(index_2)))

    out.add("")
    out.open("cell", f'"{name}"')
    out.attribute("area", text(cell["area"]))
    out.attribute("cell_leakage_power", text(cell["cell_leakage_power"] * scale.leakage))
    for entry in cell["leakage"]:
        out.open("leakage_power")
        out.string("when", entry["when"])
        out.attribute("value", text(entry["value"] * scale.leakage))
        out.close()
    for rail, kind, _ in RAILS:
        out.open("pg_pin", f'"{rail}"')
        out.string("pg_type", kind)
        out.string("voltage_name", rail)
        out.close()

    for pin, entry in cell["pins"].items():
        out.open("pin", f'"{pin}"')
        out.string("direction", entry["direction"])
        out.string("related_power_pin", "VPWR")
        out.string("related_ground_pin", "VGND")
        if "rise_capacitance" in entry:
            rise = entry["rise_capacitance"] * scale.capacitance
            fall = entry["fall_capacitance"] * scale.capacitance
            out.attribute("capacitance", text((rise + fall) / 2.0))
            out.attribute("rise_capacitance", text(rise))
            out.attribute("fall_capacitance", text(fall))
        if entry["direction"] != "input":
            out.string("function", entry["function"])
            if "three_state" in entry:
                out.string("three_state", entry["three_state"])
            out.attribute("max_capacitance", text(entry["max_capacitance"] * scale.capacitance))
            out.attribute("max_transition", text(entry["max_transition"] * scale.time))

        for arc in without_when_first(arc for arc in cell["timing"] if arc["pin"] == pin):
            out.open("timing")
            out.string("related_pin", arc["related_pin"])
            out.string("timing_sense", arc["timing_sense"])
            out.string("timing_type", arc["timing_type"])
            if arc["when"] is not None:
                out.string("when", arc["when"])
            if arc["sdf_cond"] is not None:
                out.string("sdf_cond", arc["sdf_cond"])
            for key in DELAY_TABLES:
                if key in arc:
                    out.table(key, delay_template, index_1, index_2, arc[key], scale.time)
            out.close()

        for arc in without_when_first(arc for arc in cell["internal_power"] if arc["pin"] == pin):
            out.open("internal_power")
            out.string("related_pin", arc["related_pin"])
            if arc["when"] is not None:
                out.string("when", arc["when"])
            for key in POWER_TABLES:
                if key in arc:
                    out.table(key, power_template, index_1, index_2, arc[key], scale.energy)
            out.close()
        out.close()
    out.close()


def write_template(out, group, name, variables, shape):
    out.open(group, f'"{name}"')
    out.string("variable_1", variables[0])
    out.string("variable_2", variables[1])
    out.add(f"index_1 ({quoted(range(1, shape[0] + 1))});")
    out.add(f"index_2 ({quoted(range(1, shape[1] + 1))});")
    out.close()


def write_library(path, name, corner, header, cells):
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise ValueError(f"library name {name!r} is not an identifier")
    corner = checked_corner(corner)
    cells = [checked_cell(cell) for cell in cells]
    if not cells:
        raise ValueError(f"library {name}: no cells")
    names = [cell["cell"] for cell in cells]
    repeated = sorted({cell for cell in names if names.count(cell) > 1})
    if repeated:
        raise ValueError(f"library {name}: cells given more than once: {', '.join(repeated)}")
    scale = Scales.of(header)

    out = Lines()
    out.add(f"/* {name}: generated by {GENERATOR}; do not edit */")
    out.open("library", f'"{name}"')
    out.add('technology ("cmos");')
    out.string("delay_model", "table_lookup")
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        out.string(key, getattr(header, key))
    value, unit = header.capacitive_load_unit
    out.add(f'capacitive_load_unit ({text(value)}, "{unit}");')
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library", "default_max_transition"):
        out.attribute(key, text(getattr(header, key)))
    out.attribute("nom_process", text(corner["process"]))
    out.attribute("nom_temperature", text(corner["temperature"]))
    out.attribute("nom_voltage", text(corner["voltage"] * scale.voltage))
    for rail, _, powered in RAILS:
        out.add(f'voltage_map ("{rail}", {text(corner["voltage"] * scale.voltage if powered else 0.0)});')

    out.open("operating_conditions", f'"{corner["name"]}"')
    out.attribute("process", text(corner["process"]))
    out.attribute("temperature", text(corner["temperature"]))
    out.attribute("voltage", text(corner["voltage"] * scale.voltage))
    out.close()
    out.string("default_operating_conditions", corner["name"])

    # templates
    delay_shapes = sorted({(len(c["index_1"]), len(c["index_2"])) for c in cells if c["timing"]})
    power_shapes = sorted({(len(c["index_1"]), len(c["index_2"])) for c in cells if c["internal_power"]})
    for shape in delay_shapes:
        write_template(out, "lu_table_template", template_names(shape)[0],
                       ("input_net_transition", "total_output_net_capacitance"), shape)
    for shape in power_shapes:
        write_template(out, "power_lut_template", template_names(shape)[1],
                       ("input_transition_time", "total_output_net_capacitance"), shape)

    for cell in cells:
        write_cell(out, cell, scale)
    out.close()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(out.lines) + "\n")
    os.replace(partial, path)
    return path


# READING BACK
def plain(value):
    return value.value if isinstance(value, EscapedString) else value


def numbers(strings, where):
    result = []
    for string in strings:
        row = []
        for item in str(plain(string)).replace("\\\n", "").split(","):
            try:
                row.append(float(item))
            except ValueError:
                raise ValueError(f"{where}: {item!r} is not a number") from None
        result.append(row)
    return result


def single(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise ValueError(f"{where}: expected one {key}, found {len(values)}")
    return plain(values[0])


def optional(group, key, where):
    return single(group, key, where) if group.get_attributes(key) else None


def read_back(path):
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise ValueError(f"{path}: does not parse: {error}") from None
    where = str(path)
    capacitive = library.get_attributes("capacitive_load_unit")
    if len(capacitive) != 1:
        raise ValueError(f"{where}: expected one capacitive_load_unit")
    scale = Scales(single(library, "time_unit", where), [plain(item) for item in capacitive[0]],
                   single(library, "voltage_unit", where), single(library, "leakage_power_unit", where))

    cells = []
    for group in library.get_groups("cell"):
        name = plain(group.args[0])
        grid = {}

        def read_table(owner, key, factor, where):
            table_group = owner.get_group(key)
            found = (tuple(numbers(table_group["index_1"], where)[0]),
                     tuple(numbers(table_group["index_2"], where)[0]))
            grid.setdefault("index", found)
            if found != grid["index"]:
                raise ValueError(f"{where} {key}: grid differs from the rest of the cell")
            return [[value / factor for value in row] for row in numbers(table_group["values"], where)]

        pins, timing, power = {}, [], []
        for pin_group in group.get_groups("pin"):
            pin = plain(pin_group.args[0])
            at = f"{path} {name} pin {pin}"
            entry = {"direction": single(pin_group, "direction", at)}
            for key in ("rise_capacitance", "fall_capacitance"):
                if pin_group.get_attributes(key):
                    entry[key] = float(single(pin_group, key, at)) / scale.capacitance
            if entry["direction"] != "input":
                entry["function"] = single(pin_group, "function", at)
                entry["max_capacitance"] = float(single(pin_group, "max_capacitance", at)) / scale.capacitance
                entry["max_transition"] = float(single(pin_group, "max_transition", at)) / scale.time
                if pin_group.get_attributes("three_state"):
                    entry["three_state"] = single(pin_group, "three_state", at)
            pins[pin] = entry

            for arc_group in pin_group.get_groups("timing"):
                arc = {"pin": pin, "related_pin": single(arc_group, "related_pin", at),
                       "timing_sense": single(arc_group, "timing_sense", at),
                       "timing_type": single(arc_group, "timing_type", at),
                       "when": optional(arc_group, "when", at), "sdf_cond": optional(arc_group, "sdf_cond", at)}
                for key in DELAY_TABLES:
                    if arc_group.get_groups(key):
                        arc[key] = read_table(arc_group, key, scale.time, at)
                timing.append(arc)
            for arc_group in pin_group.get_groups("internal_power"):
                arc = {"pin": pin, "related_pin": single(arc_group, "related_pin", at),
                       "when": optional(arc_group, "when", at)}
                for key in POWER_TABLES:
                    if arc_group.get_groups(key):
                        arc[key] = read_table(arc_group, key, scale.energy, at)
                power.append(arc)

        at = f"{path} {name}"
        if "index" not in grid:
            raise ValueError(f"{at}: no table to take the grid from")
        cells.append({
            "cell": name,
            "area": float(single(group, "area", at)),
            "index_1": [value / scale.time for value in grid["index"][0]],
            "index_2": [value / scale.capacitance for value in grid["index"][1]],
            "pins": pins,
            "timing": timing,
            "internal_power": power,
            "leakage": [{"when": single(leak, "when", at), "value": float(single(leak, "value", at)) / scale.leakage}
                        for leak in group.get_groups("leakage_power")],
            "cell_leakage_power": float(single(group, "cell_leakage_power", at)) / scale.leakage,
        })
    return cells
