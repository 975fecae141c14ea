"""Records the waveforms of tests/test_probe_waveforms.py: edfxtp_1 constraint probes rendered by
effort.sequential.probe_point and run with ngspice -b (effort.standalone), at offsets around the middle entries of
the build's DE setup table.

    .venv/bin/python tests/cases/keep_q/record.py BUILD

BUILD holds extracted/ and lib/tt_025C_1v80/ of a build with edfxtp_1. Each file keeps the samples where a voltage
moved by more than THIN from the last kept one, the first and the last, and Q's sample furthest from its starting
level, so that the largest excursion is the run's own."""
import json
import sys
from pathlib import Path

import numpy

from effort import liberty, logic, search, sequential
from effort.characterise import Characteriser
from effort.kit import Kit
from effort.standalone import DATA_NAME, read_vectors, run_standalone, tran_vectors

CELL = "sky130_fd_sc_hd__edfxtp_1"
CORNER = "tt_025C_1v80"
HERE = Path(__file__).parent
THIN = 2e-3  # V
COLUMNS = ("clk", "d", "de", "q")


def probe(spec, figures, group, table_name, point):
    """The probe of that group and table whose own search at the point gave the written entry, the largest over its
    side levels."""
    found = {item["state"]: item["value"] for item in figures["searches"]
             if item["group"] == group and item["table"] == table_name and (item["clock"], item["data"]) == point}
    probes = [item for item in logic.constraint_states(spec) if item.key in found]
    return max(probes, key=lambda item: found[item.key])


def thinned(vectors, held):
    time = vectors["time"]
    keep = [0]
    for index in range(1, len(time)):
        if any(abs(vectors[name][index] - vectors[name][keep[-1]]) > THIN for name in COLUMNS):
            keep.append(index)
    keep += [int(numpy.argmax(abs(vectors["q"] - held))), len(time) - 1]
    return sorted(set(keep))


def main(build):
    build = Path(build)
    cell = {item["cell"]: item for item in liberty.read_back(build / "lib" / CORNER / f"effort_{CORNER}.lib")}[CELL]
    figures = json.loads((build / "lib" / CORNER / f"effort_{CORNER}.json").read_text())["flops"][CELL]
    load = 4 * cell["pins"]["CLK"]["rise_capacitance"] * 1e-12
    runner = Characteriser(Kit(), build, [CELL], CORNER, 1, progress=False)
    spec = runner.specs[CELL]
    group = next(item for item in cell["constraints"] if item["pin"] == "DE" and item["timing_type"] == "setup_rising")
    middle = len(group["index_1"]) // 2
    at = (search.quantized(group["index_1"][middle] * 1e-9), search.quantized(group["index_2"][middle] * 1e-9))
    keep_at = group["fall_constraint"][middle][middle] * 1e-9
    capture_at = group["rise_constraint"][middle][middle] * 1e-9
    step = next(item["step"] for item in figures["references"]
                if item["clock"] == at[0] and item["load"] == figures["constraint_load"])
    states = logic.clock_states(spec)
    # as long after the last edge as the build's probes run: the clock-to-Q that the criterion allows, and the tail
    relaxed = next(item["delay"] for item in figures["references"]
                   if item["clock"] == at[0] and item["load"] == figures["constraint_load"])
    window = (1 + figures["degrade_pct"] / 100) * max(relaxed.values()) + sequential.PROBE_TAIL
    # DE falls before the clock with D opposite to Q: Q must stay; DE rises before the clock: Q must take D
    keep = probe(spec, figures, "DE setup_rising", "fall_constraint", at)
    capture = probe(spec, figures, "DE setup_rising", "rise_constraint", at)
    cases = {
        "keep_passes": (keep, keep_at + 20e-12),
        "keep_near_limit": (keep, keep_at - 1e-12),
        "keep_violated": (keep, keep_at - 60e-12),
        "capture_passes": (capture, capture_at + 50e-12),
        "capture_pushed_out": (capture, capture_at - 2e-12),
        "capture_no_edge": (capture, -search.SPAN),
    }
    reference_state = sequential.capturing_state(states, capture)
    points = {"reference": sequential.probe_point(runner, reference_state, at[0], at[0], 0.0, load,
                                                  sequential.REFERENCE_WINDOW, step, "reference")}
    levels = {"reference": (sequential.output_before(spec, reference_state),
                            logic.final_level(spec, reference_state))}
    for name, (item, offset) in cases.items():
        points[name] = sequential.probe_point(runner, item, at[0], at[1], offset, load, window, step, name)
        levels[name] = (sequential.output_before(spec, item), item.final)
    try:
        for name, point in points.items():
            work = build / "keep_q" / name
            run_standalone(point, runner.thresholds, work)
            vectors = read_vectors(work / DATA_NAME, tran_vectors(point.session, point.measure["related"]))
            held = vectors["q"][0]
            rows = thinned(vectors, held)
            offset = cases[name][1] if name in cases else 0.0
            key = cases[name][0].key if name in cases else reference_state.key
            lines = [f"# generated by tests/cases/keep_q/record.py: {CELL} {name} ({key}, Q from "
                     f"{levels[name][0]} to {levels[name][1]}), clock transition "
                     f"{at[0] * 1e12:.1f} ps, offset {offset * 1e12:.2f} ps, Q load {load * 1e15:.3f} fF, "
                     f"clock edge from {point.measure['edges'][0]['start']:.6e} s over "
                     f"{point.measure['edges'][0]['ramp']:.6e} s, run to {point.measure['edges'][0]['end']:.6e} s",
                     "time " + " ".join(COLUMNS)]
            lines += [f"{vectors['time'][k]:.6e} " + " ".join(f"{vectors[column][k]:.5f}" for column in COLUMNS)
                      for k in rows]
            (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")
            print(name, len(rows), "of", len(vectors["time"]), "samples")
    finally:
        runner.close()


if __name__ == "__main__":
    main(sys.argv[1])
