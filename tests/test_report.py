import json

import pytest

from effort import report

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__inv_1"


def effort_results():
    check = {"cell": CELL, "state": "A>Y", "copies": 2, "input_rising": True, "h": 2.0,
             "predicted": 50e-12, "measured": 49e-12, "error_pct": 2.04, "error_s": 1e-12, "ok": True}
    arcs = []
    for netlist, p, scale in (("extracted", 2.0, 1.1), ("plain", 1.5, 1.0)):
        for edge, output in (("rise", "fall"), ("fall", "rise")):
            arcs.append({"cell": CELL, "state": "A>Y", "input_edge": edge, "output_edge": output, "netlist": netlist,
                         "g": 1.0, "g_stderr": 0.01, "p": p, "p_stderr": 0.02, "r2": 0.999,
                         "estimator": "weighted least squares", "worst_training_pct": -1.2,
                         "worst_playback_pct": 1.5, "training": {"4": 50e-12 * scale}})
    per_slew = [{"cell": CELL, "state": "A>Y", "input_edge": edge, "output_edge": "fall", "slew": slew, "g": 1.0,
                 "g_stderr": 0.0, "p": 2.0 + slew * 1e10, "p_stderr": 0.0, "r2": 1.0}
                for slew in (10e-12, 1.5e-9) for edge in ("rise", "fall")]
    return {"tau": 11e-12, "tau_edges": {"rise": 14e-12, "fall": 8e-12},
            "tau_stderr": {"tau": 0.1e-12, "rise": 0.02e-12, "fall": 0.2e-12}, "effort_left_out": [],
            "fo4_slew": 78e-12, "fo4_history": [1, 2, 3],
            "capacitance": {CELL: {"A": {"rise": 2.2e-15, "fall": 1.9e-15}}}, "arcs": arcs, "fanout": [check],
            "per_slew": per_slew, "history": HISTORY, "slew_gaps": SLEW_GAPS, "off_capacitance": {}, "flops": {},
            "bound": {"pct": 5.0, "ps": 2.0},
            "stats": {"jobs": 8, "transients": 10, "cache_hits": 0, "model_loads": 1, "seconds": 5.0},
            "tree": "0123abc", "cells": [CELL]}


def history_entry(state, delay, slew, place="least transition"):
    return {"cell": CELL, "state": state, "input_edge": "rise", "output_edge": "fall", "place": place,
            "slew": 10e-12, "load": 0.5e-15, "dc_delay": 20e-12, "history_delay": 20e-12 * (1 + delay / 100),
            "dc_slew": 30e-12, "history_slew": 30e-12 * (1 + slew / 100), "delay_spread_pct": delay,
            "slew_spread_pct": slew}


# A>Y passes 5% on its slew at one place only; B>Y stays inside
HISTORY = [history_entry("A>Y", 0.5, -5.2, "FO4 h=8"), history_entry("A>Y", 1.0, 2.0), history_entry("B>Y", 4.9, 1.0),
           {**history_entry("B>Y", 0.0, 0.0, "FO4 h=8"), "history_delay": None, "history_slew": None,
            "delay_spread_pct": None, "slew_spread_pct": None, "off_rail_v": 1.2345},
           {**history_entry("B>Y", 0.0, 0.0, "FO4 h=1"), "history_delay": None, "history_slew": None,
            "delay_spread_pct": None, "slew_spread_pct": None, "off_rail_v": None}]
SLEW_GAPS = [{"cell": CELL, "pin": "Y", "related_pin": "A", "sense": "negative_unate", "table": "rise_transition",
              "below_pct": 23.4, "slew": 45e-12, "load": 1e-15},
             {"cell": CELL, "pin": "Y", "related_pin": "A", "sense": "negative_unate", "table": "fall_transition",
              "below_pct": 0.0, "slew": 10e-12, "load": 0.5e-15}]


def make_build(tmp_path, rows, figures=None):
    build = tmp_path / "build"
    (build / "lib" / CORNER).mkdir(parents=True)
    (build / "lib" / CORNER / f"effort_{CORNER}.json").write_text(json.dumps(effort_results()))
    models = build / "signoff" / "effort" / "models"
    models.mkdir(parents=True)
    (models / f"reference.{CORNER}.csv").write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n" + rows)
    (build / "signoff" / "effort" / "report.json").write_text(json.dumps(
        {"figures": figures if figures is not None else {f"kit_median_error_{CORNER}_extracted_pct": 8.5}}))
    return build


ROWS = [f"{CELL},A-Y,combinational,cell_rise,0 0,110,100\n",   # +10%
        f"{CELL},A-Y,combinational,cell_rise,0 1,95,100\n",    # -5%
        f"{CELL},A-Y,combinational,cell_rise,0 2,130,100\n"]   # +30%
FALL = f"{CELL},A-Y,combinational,cell_fall,0 0,96,100\n"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_kit_medians_by_cell_and_table(tmp_path, order):
    build = make_build(tmp_path, "".join(ROWS[index] for index in order))
    medians, _ = report.kit_medians(build, CORNER)
    assert (CELL, "cell_fall") not in medians
    median, signed, count = medians[(CELL, "cell_rise")]
    assert (median, signed, count) == (pytest.approx(10.0), pytest.approx(10.0), 3)
    assert medians[(CELL, "all tables")][2] == 3


def test_report_written_with_library_median(tmp_path):
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    output = tmp_path / "results.rst"
    report.write(build, CORNER, output)
    text = output.read_text()
    assert "8.50% for the whole library" in text
    assert "11.000 ± 0.100 ps" in text and "78.00 ps" in text
    assert "hold for a fixed τ" in text and "none is left out" in text
    # wiring share: 0.5 tau of 11 ps; extraction 10% slower at h = 4; inv_1 +10% rise, -4% fall against the kit
    assert "+5.50 ps" in text
    assert "+10.0% on the rising output" in text and "-4.0% on cell_fall" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_history_states_past_the_limit_are_named(tmp_path, reverse):
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    results = json.loads((build / "lib" / CORNER / f"effort_{CORNER}.json").read_text())
    if reverse:
        results["history"].reverse()
    (build / "lib" / CORNER / f"effort_{CORNER}.json").write_text(json.dumps(results))
    output = tmp_path / "out.rst"
    report.write(build, CORNER, output)
    text = output.read_text()
    assert "passes 5% in 1 states: inv_1 A>Y." in text
    assert "inv_1 -5.20% (A>Y, slew)" in text
    assert "30.00" in text and "28.44" in text
    assert "23.4" in text and "fall_transition" not in text
    assert "At 2 places the output had not come within 2% of its rail" in text
    assert "inv_1 B>Y rise input at FO4 h=8 (1.23 V)" in text
    assert "inv_1 B>Y rise input at FO4 h=1 (not left)" in text


@pytest.mark.parametrize("section", ["history", "slew_gaps"])
def test_report_needs_the_history_and_gap_sections(tmp_path, section):
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    results = json.loads((build / "lib" / CORNER / f"effort_{CORNER}.json").read_text())
    del results[section]
    (build / "lib" / CORNER / f"effort_{CORNER}.json").write_text(json.dumps(results))
    with pytest.raises(report.ReportError, match=section):
        report.write(build, CORNER, tmp_path / "out.rst")


@pytest.mark.parametrize("key", ["stats", "tree", "cells"])
def test_report_needs_the_full_build_stamp(tmp_path, key):
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    path = build / "lib" / CORNER / f"effort_{CORNER}.json"
    results = json.loads(path.read_text())
    del results[key]
    path.write_text(json.dumps(results))
    with pytest.raises(report.ReportError, match=f"has no {key}"):
        report.write(build, CORNER, tmp_path / "out.rst")


def test_report_names_the_tree_of_the_figures(tmp_path):
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    report.write(build, CORNER, tmp_path / "out.rst")
    assert "full build of tree 0123abc (``effort --jobs 8 build``" in (tmp_path / "out.rst").read_text()


def test_report_needs_both_netlists(tmp_path):
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    results = json.loads((build / "lib" / CORNER / f"effort_{CORNER}.json").read_text())
    results["arcs"] = [arc for arc in results["arcs"] if arc["netlist"] == "extracted"]
    (build / "lib" / CORNER / f"effort_{CORNER}.json").write_text(json.dumps(results))
    with pytest.raises(report.ReportError, match="both netlists"):
        report.write(build, CORNER, tmp_path / "out.rst")


def left_out_plain_fit(tmp_path, listed):
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    path = build / "lib" / CORNER / f"effort_{CORNER}.json"
    results = json.loads(path.read_text())
    results["arcs"] = [arc for arc in results["arcs"] if not (arc["netlist"] == "plain" and arc["input_edge"] == "rise")]
    results["arcs"][0].update(estimator="minimax", g_stderr=None, p_stderr=None)
    if listed:
        results["effort_left_out"] = [{"cell": CELL, "state": "A>Y", "input_edge": "rise", "output_edge": "fall",
                                       "netlist": "plain", "slew": None, "g": 0.65, "p": 2.5, "estimator": "minimax",
                                       "worst_h": 1, "worst_at": "training", "worst_pct": 5.4, "worst_ps": 2.2,
                                       "training": {"4": 50e-12}}]
    path.write_text(json.dumps(results))
    return build


def test_report_lists_a_fit_left_out_and_writes_the_pair_without_it(tmp_path):
    build = left_out_plain_fit(tmp_path, listed=True)
    report.write(build, CORNER, tmp_path / "out.rst")
    text = (tmp_path / "out.rst").read_text()
    section = text.split("Fits left out")[1].split("Extracted against plain")[0]
    assert "inv_1" in section and "+5.40" in section and "1 (training)" in section
    assert "1.000  " in text  # the minimax fit has no standard error
    pairs = text.split("Extracted against plain")[1].split("against input transition")[0]
    assert sum(1 for line in pairs.splitlines() if line.startswith("inv_1")) == 1


def test_report_needs_a_fit_missing_from_one_netlist_to_be_listed(tmp_path):
    build = left_out_plain_fit(tmp_path, listed=False)
    with pytest.raises(report.ReportError, match="both netlists"):
        report.write(build, CORNER, tmp_path / "out.rst")


def test_report_needs_the_left_out_section(tmp_path):
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    path = build / "lib" / CORNER / f"effort_{CORNER}.json"
    results = json.loads(path.read_text())
    del results["effort_left_out"]
    path.write_text(json.dumps(results))
    with pytest.raises(report.ReportError, match="effort_left_out"):
        report.write(build, CORNER, tmp_path / "out.rst")


def test_missing_effort_results_fail(tmp_path):
    with pytest.raises(report.ReportError, match="figures file not found"):
        report.write(tmp_path / "nokit_build", CORNER, tmp_path / "out.rst")


def test_missing_reference_output_fails(tmp_path):
    build = make_build(tmp_path, "".join(ROWS))
    (build / "signoff" / "effort" / "models" / f"reference.{CORNER}.csv").unlink()
    with pytest.raises(report.ReportError, match="reference output not found"):
        report.write(build, CORNER, tmp_path / "out.rst")


def test_garbled_reference_output_fails(tmp_path):
    build = make_build(tmp_path, "")
    (build / "signoff" / "effort" / "models" / f"reference.{CORNER}.csv").write_text("cell,table,own\nx,y,1\n")
    with pytest.raises(report.ReportError, match="columns"):
        report.write(build, CORNER, tmp_path / "out.rst")


def test_missing_library_median_fails(tmp_path):
    build = make_build(tmp_path, "".join(ROWS), figures={})
    with pytest.raises(report.ReportError, match="no figure"):
        report.write(build, CORNER, tmp_path / "out.rst")


@pytest.mark.parametrize("rise_scale, traced", [(1.16, True), (1.18, False)])
def test_gap_traced_to_models_only_when_wiring_splits_the_edges_less(tmp_path, rise_scale, traced):
    # the kit gap differs by 14 points between the edges; the wiring split is 6 and 8 points, half is 7
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    results = json.loads((build / "lib" / CORNER / f"effort_{CORNER}.json").read_text())
    for arc in results["arcs"]:
        if arc["netlist"] == "extracted":
            arc["training"]["4"] = 50e-12 * (rise_scale if arc["output_edge"] == "rise" else 1.10)
    (build / "lib" / CORNER / f"effort_{CORNER}.json").write_text(json.dumps(results))
    output = tmp_path / "out.rst"
    report.write(build, CORNER, output)
    assert ("comes with the device models" in output.read_text()) == traced


def buffer_library(build):
    """A written library with one ebufn_4 whose Z is 9 fF rising and 8 fF falling, delay 0.1 + 2 * external pF."""
    from effort import liberty
    from effort.header import read_header
    from effort.kit import Kit

    index_1, index_2 = [0.01, 0.3, 1.5], [0.0095, 0.059, 0.209]
    plane = lambda own: [[0.1 + 2 * (index - own) + 0.01 * i for index in index_2] for i in range(3)]
    record = {
        "cell": "sky130_fd_sc_hd__ebufn_4", "area": 16.2656, "index_1": index_1, "index_2": index_2,
        "pins": {"A": {"direction": "input", "rise_capacitance": 0.0024, "fall_capacitance": 0.0021},
                 "TE_B": {"direction": "input", "rise_capacitance": 0.0075, "fall_capacitance": 0.0051},
                 "Z": {"direction": "output", "function": "A", "three_state": "TE_B", "max_capacitance": 0.209,
                       "max_transition": 1.5, "rise_capacitance": 0.009, "fall_capacitance": 0.008}},
        "timing": [{"pin": "Z", "related_pin": "A", "timing_sense": "positive_unate", "timing_type": "combinational",
                    "when": None, "sdf_cond": None, "cell_rise": plane(0.009), "cell_fall": plane(0.008)}],
        "internal_power": [], "leakage": [{"when": "A", "value": 0.02}], "cell_leakage_power": 0.02}
    path = build / "lib" / CORNER / f"effort_{CORNER}.lib"
    liberty.write_library(path, f"effort_{CORNER}", {"name": CORNER, "process": 1.0, "voltage": 1.8,
                                                      "temperature": 25.0},
                          read_header(Kit().liberty(CORNER)), [record])


KIT_BUFFER = """library (kit) {
  cell ("sky130_fd_sc_hd__ebufn_4") {
    pin ("Z") {
      capacitance : 0.005;
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        cell_rise ("del") { index_1 ("0.01, 0.3"); index_2 ("0.0055, 0.105"); values ("0.101, 0.3", "0.111, 0.31"); }
        cell_fall ("del") { index_1 ("0.01, 0.3"); index_2 ("0.0055, 0.105"); values ("0.101, 0.3", "0.111, 0.31"); }
      }
    }
  }
}
"""


def test_off_state_capacitance_of_a_three_state_output(tmp_path):
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    path = build / "lib" / CORNER / f"effort_{CORNER}.json"
    results = json.loads(path.read_text())
    results["off_capacitance"] = {"sky130_fd_sc_hd__ebufn_4": {"Z": {
        "rise": 9e-15, "fall": 8e-15,
        "states": {"!A&TE_B": {"rise": 8.2e-15, "fall": 8.0e-15}, "A&TE_B": {"rise": 9.0e-15, "fall": 7.9e-15}}}}}
    path.write_text(json.dumps(results))
    buffer_library(build)
    kit = tmp_path / "kit.lib"
    kit.write_text(KIT_BUFFER)
    output = tmp_path / "out.rst"
    report.write(build, CORNER, output, kit)
    text = output.read_text()
    row = next(line for line in text.splitlines() if line.startswith("ebufn_4  Z    9.000"))
    assert row.split(None, 4) == ["ebufn_4", "Z", "9.000", "8.000", "!A&TE_B 8.200/8.000, A&TE_B 9.000/7.900"]
    # at equal external load both sides give the same delay; at equal index ours runs 4 or 3 fF less load
    rows = {tuple(line.split()[:3]): line.split()[3:] for line in text.splitlines()
            if line.startswith("ebufn_4  Z    ") and "fF" not in line and len(line.split()) == 6}
    cell_rise = rows[("ebufn_4", "Z", "cell_rise")]
    assert float(cell_rise[1]) == pytest.approx(0.0, abs=0.01) and float(cell_rise[0]) > 2.0
    assert "9.000 fF rising and 8.000 fF falling in our library and 5.000 fF in the kit's" in text


def test_three_state_comparison_needs_the_kit_library(tmp_path):
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    path = build / "lib" / CORNER / f"effort_{CORNER}.json"
    results = json.loads(path.read_text())
    results["off_capacitance"] = {"sky130_fd_sc_hd__ebufn_4": {"Z": {"rise": 9e-15, "fall": 8e-15, "states": {}}}}
    path.write_text(json.dumps(results))
    with pytest.raises(report.ReportError, match="kit's Liberty is needed"):
        report.write(build, CORNER, tmp_path / "out.rst")


def test_report_needs_the_off_state_section(tmp_path):
    build = make_build(tmp_path, "".join(ROWS) + FALL)
    path = build / "lib" / CORNER / f"effort_{CORNER}.json"
    results = json.loads(path.read_text())
    del results["off_capacitance"]
    path.write_text(json.dumps(results))
    with pytest.raises(report.ReportError, match="off_capacitance"):
        report.write(build, CORNER, tmp_path / "out.rst")


# FLIP-FLOP SECTION
def flop_arc(netlist, state, edge, g, p):
    return {"cell": "sky130_fd_sc_hd__dfxtp_1", "state": state, "input_edge": "rise", "output_edge": edge,
            "netlist": netlist, "g": g, "g_stderr": 0.01, "p": p, "p_stderr": 0.1, "r2": 0.9999,
            "worst_playback_pct": -0.2}


REFINED = {
    "grids": [{"group": "D setup_rising", "index_1": [1e-11, 2e-11, 3e-11], "index_2": [1e-11, 2e-11, 3e-11, 4e-11],
               "rounds": [{"round": 1, "failed": 3}, {"round": 2, "failed": 0}], "closing": None, "misses": [],
               "left_out": False},
              {"group": "D hold_rising", "index_1": [1e-11, 2e-11], "index_2": [1e-11, 2e-11],
               "rounds": [{"round": 1, "failed": 2}, {"round": 2, "failed": 1}, {"round": 3, "failed": 1}],
               "closing": {"failed": 1}, "left_out": True,
               "misses": [{"table": "fall_constraint", "error_s": -2.5e-12, "error_pct": -7.5},
                          {"table": "rise_constraint", "error_s": 4.1e-12, "error_pct": 6.2}]}],
    "searches": [{"start": "span", "probes": 16}, {"start": "near", "probes": 5}, {"start": "near", "probes": 7},
                 {"start": "near", "probes": 6}, {"start": "check", "probes": 9}],
    "checks": [{"check": 1, "checked": 20, "probes": 40, "ties": 0}]}


def test_grid_lines_of_a_refined_and_a_left_out_table():
    text = "\n".join(report.grid_lines("sky130_fd_sc_hd__dfxtp_1", REFINED))
    setup = next(line for line in text.splitlines() if line.startswith("D setup_rising"))
    assert setup.split()[2:7] == ["3", "by", "4", "3,", "0"]
    hold = next(line for line in text.splitlines() if line.startswith("D hold_rising"))
    assert "left out: rise_constraint +4.10 ps (+6.2%)" in hold
    # the searches from a neighbour took 5, 7 and 6 probes: median 6, largest 7
    assert "5 searches of grid points: 1 from the whole span (16 to 16 probes), 3 from the value" in text
    assert "median 6, largest 7 probes) and 1 that settled a tie" in text
    assert "1: 20 points, 40 probes, 0 ties" in text


@pytest.mark.parametrize("key", ["grids", "searches", "checks"])
def test_grid_lines_need_the_refinement_figures(key):
    with pytest.raises(report.ReportError, match=f"no {key}"):
        report.grid_lines("sky130_fd_sc_hd__dfxtp_1", {name: value for name, value in REFINED.items() if name != key})


def test_flop_section_splits_clock_to_q():
    effort = {"tau": 10e-12, "arcs": [flop_arc("extracted", "CLK>Q:D=1", "rise", 1.0, 30.0),
                                      flop_arc("plain", "CLK>Q:D=1", "rise", 0.8, 20.0)]}
    flop = {"degrade_pct": 10.0, "constraint_load": 6.75e-15, "constraints": [
        {"pin": "D", "timing_type": "setup_rising", "index_1": [0.01, 0.1225, 1.5], "index_2": [0.01, 0.1225, 1.5],
         "rise_constraint": [[0.0] * 3, [0.0, 0.0703, 0.0], [0.0] * 3], "fall_constraint": [[0.0] * 3] * 3},
        {"pin": "CLK", "timing_type": "min_pulse_width", "index_1": [0.01, 0.1225, 1.5],
         "rise_constraint": [0.15, 0.179, 0.35], "fall_constraint": [0.22, 0.26, 0.92]}], **REFINED}
    text = "\n".join(report.flop_section(effort, "sky130_fd_sc_hd__dfxtp_1", flop))
    # at h = 4: effort 10 ps * 1.0 * 4 = 40 ps, plain parasitic 10 ps * 20 = 200 ps, wiring 10 ps * 10 = 100 ps
    row = next(line for line in text.splitlines() if line.startswith("CLK>Q:D=1"))
    assert "340.00" in row and "40.00 (11.8%)" in row and "200.00 (58.8%)" in row and "+100.00 (+29.4%)" in row
    assert "70.30" in text and "179.00" in text and "6.75 fF" in text


def test_flop_section_needs_both_netlists():
    effort = {"tau": 10e-12, "arcs": [flop_arc("extracted", "CLK>Q:D=1", "rise", 1.0, 30.0)]}
    with pytest.raises(report.ReportError, match="both netlists"):
        report.flop_section(effort, "sky130_fd_sc_hd__dfxtp_1", {"constraints": []})


def enable_arc(netlist, state, edge, g, p):
    return {**flop_arc(netlist, state, edge, g, p), "cell": "sky130_fd_sc_hd__edfxtp_1"}


def enable_effort():
    return {"tau": 10e-12, "arcs": [
        flop_arc("extracted", "CLK>Q:D=1", "rise", 1.0, 30.0), flop_arc("plain", "CLK>Q:D=1", "rise", 0.8, 20.0),
        flop_arc("extracted", "CLK>Q:D=0", "fall", 0.5, 28.0), flop_arc("plain", "CLK>Q:D=0", "fall", 0.4, 16.0),
        enable_arc("extracted", "CLK>Q:D=1,DE=1", "rise", 1.2, 33.0),
        enable_arc("plain", "CLK>Q:D=1,DE=1", "rise", 0.9, 21.0),
        enable_arc("extracted", "CLK>Q:D=0,DE=1", "fall", 0.5, 27.0),
        enable_arc("plain", "CLK>Q:D=0,DE=1", "fall", 0.4, 17.0)]}


def test_enable_flop_difference_from_the_plain_flop():
    effort = enable_effort()
    flop = {"degrade_pct": 10.0, "constraint_load": 7.0e-15, "keep_fraction": 0.1, "constraints": [
        {"pin": "DE", "timing_type": "setup_rising", "when": None, "index_1": [0.01, 0.1225, 1.5],
         "index_2": [0.01, 0.1225, 1.5], "rise_constraint": [[0.0] * 3, [0.0, 0.1502, 0.0], [0.0] * 3],
         "fall_constraint": [[0.0] * 3, [0.0, 0.0904, 0.0], [0.0] * 3]}], **REFINED}
    text = "\n".join(report.flop_section(effort, "sky130_fd_sc_hd__edfxtp_1", flop))
    assert "150.20" in text and "90.40" in text and "passes 10% of the supply" in text
    lines = report.difference_section(effort, ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1"],
                                      "sky130_fd_sc_hd__dfxtp_1")
    text = "\n".join(lines)
    # Q rise: edfxtp_1 40*1.2 + 210 + 120 = 378 ps against dfxtp_1's 340 ps: +38 ps whole (+11.2%), effort
    # +8 ps, plain parasitic +10 ps, wiring +20 ps
    rise = next(line for line in text.splitlines() if line.startswith("edfxtp_1  Q") and " rise " in line)
    assert rise.split()[2:] == ["rise", "D=1,DE=1", "+38.00", "+8.00", "+10.00", "+20.00", "+11.2"]
    # Q fall: 20 + 170 + 100 = 290 ps against 20 + 160 + 120 = 300 ps: -10 ps whole (-3.3%)
    fall = next(line for line in text.splitlines() if line.startswith("edfxtp_1  Q") and " fall " in line)
    assert fall.split()[2:] == ["fall", "D=0,DE=1", "-10.00", "+0.00", "+10.00", "-20.00", "-3.3"]


def test_flop_difference_needs_both_edges_of_the_reference():
    effort = enable_effort()
    effort["arcs"] = [arc for arc in effort["arcs"] if arc["state"] != "CLK>Q:D=0"]
    with pytest.raises(report.ReportError, match="fall edge"):
        report.difference_section(effort, ["sky130_fd_sc_hd__edfxtp_1"], "sky130_fd_sc_hd__dfxtp_1")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_slowest_state_of_each_output_edge_is_taken(order):
    # two states of Q rise, 300 and 310 ps, in both orders, and one of Q_N rise
    items = {"a": ("CLK>Q:D=1,SCE=0", 300e-12), "b": ("CLK>Q:SCD=1,SCE=1", 310e-12)}
    split = {items[key][0]: {"edge": "rise", "whole": items[key][1]} for key in order}
    split["CLK>Q_N:D=0,SCE=0"] = {"edge": "rise", "whole": 200e-12}
    found = report.by_edge(split, "sky130_fd_sc_hd__sdfbbp_1")
    assert found[("Q", "rise")][0] == "CLK>Q:SCD=1,SCE=1"
    assert found[("Q_N", "rise")][0] == "CLK>Q_N:D=0,SCE=0"
    with pytest.raises(report.ReportError, match="no clock-to-Q state"):
        report.by_edge({}, "sky130_fd_sc_hd__sdfbbp_1")


def history_entry(cell, state, edge, spread, place="FO4 h=1"):
    return {"cell": cell, "state": state, "output_edge": edge, "place": place, "dc_delay": 300e-12,
            "history_delay": 300e-12 * (1 + spread / 100) if spread is not None else None,
            "delay_spread_pct": spread}


@pytest.mark.parametrize("spreads", [(1.3, -1.6), (-1.6, 1.3)])
def test_flop_history_takes_the_largest_spread_of_each_output_edge(spreads):
    entries = [history_entry("sky130_fd_sc_hd__edfxtp_1", "CLK>Q:D=0,DE=1", "fall", spread,
                             "FO4 h=8" if spread < 0 else "FO4 h=1") for spread in spreads]
    entries.append(history_entry("sky130_fd_sc_hd__edfxtp_1", "CLK>Q:D=1,DE=1", "rise", 0.2))
    text = "\n".join(report.flop_history_section({"flop_history": entries}))
    fall = next(line for line in text.splitlines() if line.startswith("edfxtp_1") and " fall " in line)
    # the spread of -1.6% at h = 8 is the larger, in either order; 300 ps from DC, 295.20 ps after the pulse
    assert fall.split()[-3:] == ["300.00", "295.20", "-1.60"] and "h=8" in fall


def test_flop_history_without_a_spread_fails():
    with pytest.raises(report.ReportError, match="no flop_history"):
        report.flop_history_section({})
    entries = [history_entry("sky130_fd_sc_hd__dfxtp_1", "CLK>Q:D=0", "fall", None)]
    with pytest.raises(report.ReportError, match="no spread after the pulse"):
        report.flop_history_section({"flop_history": entries})


