"""Our own re-simulation of the three-state arcs at the points that signoff's arcs check reported.

signoff applies a table's load index as external capacitance, and so counts a three-state output's own capacitance
twice on a cell whose index is the total net capacitance (ebufn_4). This check runs the same points with the output's
off-state capacitance taken out of the external load, as OpenSTA counts the net, and holds each written table value to
the effort bound against the run. It is an accuracy gate: a miss fails."""
import json
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import logic
from .characterise import BOUND_PCT, BOUND_PS, SLOPE_GUESS, Characteriser, output_rises

ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<figure>delay|slew)/(?P<related>[A-Za-z0-9_]+)-"
                  r"(?P<pin>[A-Za-z0-9_]+)(?:@(?P<when>[^/~]+)|~(?P<sense>pos|neg|non))?/(?P<edge>rise|fall)"
                  r"(?P<between>/between)?$")
POINT = re.compile(r"at slew (?P<slew>[0-9.eE+-]+) ps \(a straight ramp\), load (?P<load>[0-9.eE+-]+) fF")
SENSES = {"pos": "positive_unate", "neg": "negative_unate", "non": "non_unate"}


class StandInError(RuntimeError):
    pass


@dataclass(frozen=True)
class Item:
    name: str
    figure: str        # delay or slew
    related: str
    pin: str
    when: str | None
    sense: str | None
    rising: bool       # output edge
    slew: float        # s
    load: float        # F, the load index
    table: float       # s, the written table at the point


def read_items(path, cell, corner):
    """The delay and slew items of a cell in signoff's report.json."""
    path = Path(path)
    if not path.exists():
        raise StandInError(f"signoff's report not found: {path} (run signoff first)")
    try:
        report = json.loads(path.read_text())
        entries = report["checks"]["arcs"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise StandInError(f"{path}: no arcs items ({error!r})") from None
    items = []
    for entry in entries:
        name = entry.get("name", "") if isinstance(entry, dict) else ""
        if not name.startswith(f"{cell}/{corner}/delay/") and not name.startswith(f"{cell}/{corner}/slew/"):
            continue
        match = ITEM.match(name)
        point = POINT.search(entry.get("text", ""))
        if match is None or point is None or not isinstance(entry.get("table_ps"), (int, float)):
            raise StandInError(f"{path}: item {name!r} does not parse: {entry.get('text')!r}")
        items.append(Item(name, match["figure"], match["related"], match["pin"], match["when"],
                          SENSES[match["sense"]] if match["sense"] else None, match["edge"] == "rise",
                          float(point["slew"]) * 1e-12, float(point["load"]) * 1e-15, entry["table_ps"] * 1e-12))
    if not items:
        raise StandInError(f"{path}: no delay or slew item of {cell} at {corner}")
    return items


def candidates(spec, item):
    """(table group, state, input edge) whose output edge the item's table holds; the group without when takes the
    slowest of them."""
    found = []
    for state in logic.arc_states(spec):
        if state.related_pin == item.related and state.pin == item.pin:
            found += [("arc", state, rising) for rising in (True, False)
                      if output_rises(state, "arc", rising) == item.rising
                      and (item.sense is None or state.sense == item.sense)]
    for state in logic.enable_states(spec):
        if state.related_pin == item.related and state.pin == item.pin and bool(state.output_level) == item.rising:
            if item.sense is None or state.enable_sense == item.sense:
                found.append(("enable", state, bool(state.enable_level)))
    if item.when is not None:
        found = [entry for entry in found if entry[1].when == item.when]
    if not found:
        raise StandInError(f"{item.name}: no arc state of {spec.name} gives this table")
    return found


def slowest(runs):
    """The run of the state with the slowest delay, whose delay and slew a group without when holds."""
    if not runs:
        raise StandInError("no run to pick the slowest from")
    return max(runs, key=lambda result: (result["delay"], result["slew"]))


def within(table, measured):
    """Error of the table against the run, and whether it is within the effort bound."""
    error = table - measured
    return error, abs(error) <= max(BOUND_PCT / 100 * abs(measured), BOUND_PS * 1e-12)


def check(kit, build, cell, corner, report_path, jobs=1):
    """Re-simulate every item of the cell in a cache of its own; returns the rows and the misses."""
    items = read_items(report_path, cell, corner)
    written = Path(build) / "lib" / corner / f"effort_{corner}.lib"
    from . import liberty
    cells = {entry["cell"]: entry for entry in liberty.read_back(written)}
    if cell not in cells:
        raise StandInError(f"{cell} is not in {written}")
    pins = cells[cell]["pins"]
    cache = Path(build) / "standin" / "cache"
    shutil.rmtree(cache, ignore_errors=True)
    runner = Characteriser(kit, build, [cell], corner, jobs, cache_dir=cache)
    spec = runner.specs[cell]
    try:
        # the output's own capacitance as the written Liberty gives it to OpenSTA
        off_caps = {(cell, pin): {"rise": pins[pin]["rise_capacitance"] * 1e-12,
                                  "fall": pins[pin]["fall_capacitance"] * 1e-12} for pin in spec.three_state}
        points, owners = [], []
        for index, item in enumerate(items):
            for group, state, rising in candidates(spec, item):
                load = runner.external_load(cell, state, group, rising, item.load, off_caps)
                points.append(runner.arc_point(runner.state_session(cell, state), state, item.slew, load, SLOPE_GUESS,
                                               f"stand-in {item.name}", rising))
                owners.append((index, state, rising))
        results = runner.pool.run(points, "stand-in of signoff's points")
        runs = {}
        for (index, state, rising), figures in zip(owners, results):
            runs.setdefault(index, []).append(runner.edge_result(figures, state, rising)[1])
    finally:
        runner.close()
    rows, misses = [], []
    for index, item in enumerate(items):
        measured = slowest(runs[index])[item.figure]
        error, ok = within(item.table, measured)
        rows.append((item, measured, error, ok))
        if not ok:
            misses.append(item)
    return rows, misses


def format_row(item, measured, error, ok):
    return (f"{item.name}: table {item.table * 1e12:.2f} ps, run {measured * 1e12:.2f} ps at {item.slew * 1e12:.2f} ps "
            f"and index {item.load * 1e15:.3f} fF ({100 * error / measured:+.2f}%, {error * 1e12:+.2f} ps) "
            f"{'ok' if ok else 'MISS'}")
