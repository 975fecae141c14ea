import dataclasses
import os
import tomllib
from pathlib import Path

from effort import bench, fit, liberty, logic
from effort.bench import Point
from effort.characterise import Characteriser, UNIT_INVERTER
from effort.kit import Kit

POINTS = tomllib.loads((Path(__file__).parent.parent / "cases" / "step" / "points.toml").read_text())["point"]
LIBRARY = Path("lib") / "tt_025C_1v80" / "effort_tt_025C_1v80.lib"
FINE_OPTIONS = "reltol=1e-5"
BOUND_PCT = 0.2
BOUND_PS = 0.1


def fine(point):
    """The same point at a quarter of its step with reltol 1e-5."""
    words = point.analysis.split()
    step = float(words[4]) / 4
    analysis = f"tran {step:.4e} {words[2]} 0 {step:.4e}"
    session = dataclasses.replace(point.session, options=FINE_OPTIONS)
    return Point(session, dict(point.values), analysis, dict(point.measure))


def place(value, index, index_unit, unit):
    """A value of the points file in seconds or farads; "greatest" is the last index of the table."""
    return index[-1] * index_unit if value == "greatest" else value * unit


def test_step_rule_against_the_fine_reference(build):
    assert len(POINTS) >= 12
    cells = {cell["cell"]: cell for cell in liberty.read_back(build / LIBRARY)}
    names = sorted({item["cell"] for item in POINTS} | {UNIT_INVERTER})
    runner = Characteriser(Kit(), build, names, jobs=os.cpu_count() or 1, progress=False)
    try:
        points, owners = [], []
        for item in POINTS:
            record = cells[item["cell"]]
            slew = place(item["transition"], record["index_1"], 1e-9, 1e-12)
            load = place(item["load"], record["index_2"], 1e-12, 1e-15)
            slope = record["index_1"][-1] * 1e-9 / (record["index_2"][-1] * 1e-12)
            state = next(state for state in logic.arc_states(runner.specs[item["cell"]]) if state.key == item["state"])
            rising = item["input_edge"] == "rise"
            point = runner.arc_point(runner.session(item["cell"]), state, slew, load, slope, "step rule", rising)
            points += [point, fine(point)]
            owners.append((item, state, rising, slew, load, point.analysis.split()[4]))
        results = runner.pool.run(points, "step rule")
    finally:
        runner.close()

    rows, misses = [], []
    for index, (item, state, rising, slew, load, step) in enumerate(owners):
        normal = runner.edge_result(results[2 * index], state, rising)[1]
        reference = runner.edge_result(results[2 * index + 1], state, rising)[1]
        for figure in ("delay", "slew"):
            error = 100 * (normal[figure] - reference[figure]) / reference[figure]
            ok = fit.within(normal[figure], reference[figure], BOUND_PCT, BOUND_PS)
            rows.append(f"{item['cell'].replace('sky130_fd_sc_hd__', '')} {item['state']} {item['input_edge']} "
                        f"{slew * 1e12:.1f} ps {load * 1e15:.2f} fF step {float(step) * 1e12:.2f} ps {figure}: "
                        f"{normal[figure] * 1e12:.3f} against {reference[figure] * 1e12:.3f} ps ({error:+.4f}%)")
            if not ok:
                misses.append(rows[-1])
    report = build / "reports" / "step_rule.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(rows) + "\n")
    print("\n".join(rows))
    assert not misses, f"beyond {BOUND_PCT}% or {BOUND_PS} ps of the fine reference:\n" + "\n".join(misses)
