import dataclasses
import tomllib
from pathlib import Path

from effort import fit, liberty, logic
from effort.bench import Point
from effort.characterise import Characteriser, UNIT_INVERTER
from effort.kit import Kit
from effort.report import table
from conftest import workers

POINTS = tomllib.loads((Path(__file__).parent.parent / "cases" / "step" / "points.toml").read_text())["point"]
LIBRARY = Path("lib") / "tt_025C_1v80" / "effort_tt_025C_1v80.lib"
FINE_OPTIONS = "reltol=1e-5"
BOUND_PCT = 0.2
BOUND_PS = 0.1


def fine(point, used):
    """The same point at a quarter of the step that its run used, with reltol 1e-5."""
    words = point.analysis.split()
    step = used / 4
    analysis = f"tran {step:.4e} {words[2]} 0 {step:.4e}"
    session = dataclasses.replace(point.session, options=FINE_OPTIONS)
    return Point(session, dict(point.values), analysis, dict(point.measure))


def place(value, index, index_unit, unit):
    """A value of the points file in seconds or farads; "greatest" is the last index of the table."""
    return index[-1] * index_unit if value == "greatest" else value * unit


def test_step_rule_against_the_fine_reference(build, tmp_path):
    assert len(POINTS) >= 12
    cells = {cell["cell"]: cell for cell in liberty.read_back(build / LIBRARY)}
    names = sorted({item["cell"] for item in POINTS} | {UNIT_INVERTER})
    runner = Characteriser(Kit(), build, names, jobs=workers(), cache_dir=tmp_path / "cache", progress=False)
    try:
        points, owners = [], []
        for item in POINTS:
            record = cells[item["cell"]]
            slew = place(item["transition"], record["index_1"], 1e-9, 1e-12)
            load = place(item["load"], record["index_2"], 1e-12, 1e-15)
            slope = record["index_1"][-1] * 1e-9 / (record["index_2"][-1] * 1e-12)
            state = next(state for state in logic.arc_states(runner.specs[item["cell"]]) if state.key == item["state"])
            rising = item["input_edge"] == "rise"
            points.append(runner.arc_point(runner.session(item["cell"]), state, slew, load, slope, "step rule",
                                           rising))
            owners.append((item, state, rising, slew, load))
        normal = runner.pool.run(points, "step rule")
        reference = runner.pool.run([fine(point, result["step"]) for point, result in zip(points, normal)],
                                    "fine reference")
    finally:
        runner.close()

    rows, misses = [], []
    refined = sum(1 for result in normal if result["refined"])
    for index, (item, state, rising, slew, load) in enumerate(owners):
        first = float(points[index].analysis.split()[4])
        normal_edge = runner.edge_result(normal[index], state, rising)[1]
        reference_edge = runner.edge_result(reference[index], state, rising)[1]
        for figure in ("delay", "slew"):
            ours, theirs = normal_edge[figure], reference_edge[figure]
            rows.append([item["cell"].replace("sky130_fd_sc_hd__", ""), item["state"], item["input_edge"],
                         f"{slew * 1e12:.1f}", f"{load * 1e15:.2f}", f"{first * 1e12:.2f}",
                         f"{normal[index]['step'] * 1e12:.2f}", figure, f"{ours * 1e12:.3f}", f"{theirs * 1e12:.3f}",
                         f"{100 * (ours - theirs) / theirs:+.3f}", f"{(ours - theirs) * 1e12:+.3f}"])
            if not fit.within(ours, theirs, BOUND_PCT, BOUND_PS):
                misses.append(" ".join(rows[-1]))
    text = table(["cell", "state", "in", "transition (ps)", "load (fF)", "first step (ps)", "step (ps)", "figure",
                  "run (ps)", "reference (ps)", "error (%)", "error (ps)"], rows)
    text += f"\n\n{refined} of {len(points)} points ran again with a finer step.\n"
    print(text)
    assert not misses, f"beyond {BOUND_PCT}% or {BOUND_PS} ps of the fine reference:\n" + "\n".join(misses)
