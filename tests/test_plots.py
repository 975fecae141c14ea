import json
import os

import pytest

from effort import plots
from effort.plots import PlotError

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__a2bb2oi_1"
STATES = ("A1_N>Y:A2_N=0,B1=0,B2=0", "B1>Y:A1_N=0,A2_N=1,B2=1")
TAU = 10e-12
FITS = {"extracted": (2.0, 8.0), "plain": (1.8, 7.0)}
TRAINING_H = (1, 2, 3, 4, 6, 8)
PLAYBACK_H = (2.5, 5.0)

# playback errors (%) of the four arcs of each netlist, and fanout errors of the extracted ones
PLAYBACK = {"extracted": [(1.0, -0.5), (3.9, 0.2), (-4.0, 1.5), (0.3, -0.1)],
            "plain": [(0.5, 0.5), (-2.5, 2.6), (0.1, 0.0), (1.0, -1.0)]}
FANOUT = [(0.5, -1.2), (2.2, -0.3), (4.5, -4.6), (0.0, 1.0)]

ARC_ITEMS = [
    {"name": f"{CELL}/{CORNER}/leakage/mean", "status": "pass", "text": "no table"},
    {"name": f"{CELL}/{CORNER}/delay/A1_N-Y/rise", "table_ps": 102.0, "ngspice_ps": [100.0, 100.0]},   # +2%
    {"name": f"{CELL}/{CORNER}/slew/A1_N-Y/rise", "table_ps": 50.0, "ngspice_ps": [48.0, 52.0]},      # inside
    {"name": f"{CELL}/{CORNER}/delay/B1-Y/fall", "table_ps": 95.0, "ngspice_ps": [100.0, 110.0]},     # -5%
    {"name": f"{CELL}/{CORNER}/slew/B1-Y/fall", "table_ps": 60.0, "ngspice_ps": [50.0, 55.0]},        # +9.09%
    {"name": f"{CELL}/nokit/delay/B1-Y/fall", "table_ps": 200.0, "ngspice_ps": [100.0, 100.0]},       # other corner
]

CSV_HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
CSV_ROWS = [f"{CELL},A1_N-Y,combinational,cell_rise,0 0,110,100\n",    # +10%
            f"{CELL},A1_N-Y,combinational,cell_rise,0 1,95,100\n",     # -5%
            f"{CELL},A1_N-Y,combinational,cell_fall,0 0,130,100\n",    # +30%
            f"{CELL},B1-Y,combinational,rise_transition,0 0,80,80\n",  # 0%
            f"{CELL},B1-Y,combinational,fall_transition,0 0,5,0\n"]    # left out


def delay(netlist, h):
    g, p = FITS[netlist]
    return TAU * (g * h + p)


def arc(netlist, state, edge, errors):
    g, p = FITS[netlist]
    playback = []
    for h, error in zip(PLAYBACK_H, errors):
        predicted = delay(netlist, h)
        measured = predicted / (1 + error / 100)
        playback.append({"h": h, "predicted": predicted, "measured": measured, "error_pct": error,
                         "error_s": predicted - measured, "ok": abs(error) <= 5})
    return {"cell": CELL, "state": state, "input_edge": edge, "output_edge": "fall" if edge == "rise" else "rise",
            "netlist": netlist, "g": g, "g_stderr": 0.01, "p": p, "p_stderr": 0.02, "r2": 0.999,
            "training": {str(h): delay(netlist, h) * (1.004 if h % 2 else 0.996) for h in TRAINING_H},
            "playback": playback, "worst_playback_pct": max(errors, key=abs), "worst_playback_ps": 1.0}


def fanout(state, edge, copies, error):
    h = 1.9 * copies
    predicted = delay("extracted", h)
    measured = predicted / (1 + error / 100)
    return {"cell": CELL, "state": state, "copies": copies, "input_rising": edge == "rise", "h": h,
            "predicted": predicted, "measured": measured, "error_pct": error, "error_s": predicted - measured,
            "ok": abs(error) <= 5}


def effort_results():
    panels = [(state, edge) for state in STATES for edge in ("rise", "fall")]
    arcs = [arc(netlist, state, edge, errors) for netlist in ("extracted", "plain")
            for (state, edge), errors in zip(panels, PLAYBACK[netlist])]
    checks = [fanout(state, edge, copies, error) for (state, edge), errors in zip(panels, FANOUT)
              for copies, error in zip((2, 4), errors)]
    per_slew = [{"cell": CELL, "state": STATES[0], "input_edge": "rise", "output_edge": "fall", "slew": slew,
                 "g": 2.0 + slew * 1e9, "g_stderr": 0.01, "p": 8.0, "p_stderr": 0.02, "r2": 0.999}
                for slew in (20e-12, 80e-12)]
    history = [{"cell": CELL, "state": STATES[0], "delay_spread_pct": delay, "slew_spread_pct": slew}
               for delay, slew in ((0.4, -8.5), (-1.2, 2.0), (None, None))]
    return {"tau": TAU, "tau_edges": {"rise": 12e-12, "fall": 8e-12}, "fo4_slew": 75e-12,
            "bound": {"pct": 5.0, "ps": 2.0}, "arcs": arcs, "fanout": checks, "per_slew": per_slew, "flops": {},
            "history": history}


def make_build(tmp_path, effort=None, report=None, csv_text=None, reverse=False):
    effort = effort_results() if effort is None else effort
    items = list(reversed(ARC_ITEMS)) if reverse else list(ARC_ITEMS)
    rows = list(reversed(CSV_ROWS)) if reverse else list(CSV_ROWS)
    if reverse:
        effort["arcs"].reverse()
        effort["fanout"].reverse()
    report = {"verdict": "pass", "checks": {"arcs": {"status": "pass", "items": items}}} if report is None else report
    csv_text = CSV_HEADER + "".join(rows) if csv_text is None else csv_text

    build = tmp_path / "build"
    (build / "lib" / CORNER).mkdir(parents=True)
    models = build / "signoff" / "effort" / "models"
    models.mkdir(parents=True)
    if effort is not False:
        (build / "lib" / CORNER / f"effort_{CORNER}.json").write_text(json.dumps(effort))
    if report is not False:
        (build / "signoff" / "effort" / "report.json").write_text(json.dumps(report))
    if csv_text is not False:
        (models / f"reference.{CORNER}.csv").write_text(csv_text)
    return build


def is_png(path):
    return path.is_file() and path.stat().st_size > 5000 and path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# DRAWING
def test_datasheet_per_cell(tmp_path):
    build = make_build(tmp_path)
    paths = plots.datasheets(build, CORNER, tmp_path / "datasheet")

    assert paths == [tmp_path / "datasheet" / f"{CELL}.png"]
    assert is_png(paths[0])


def test_histogram_per_kind(tmp_path):
    build = make_build(tmp_path)
    paths = plots.histograms(build, CORNER, tmp_path / "histograms")

    assert [path.name for path in paths] == [f"{kind}_{CORNER}.png"
                                             for kind in ("playback", "fanout", "arcs", "kit", "history")]
    assert all(is_png(path) for path in paths)


def test_write_all_sets_a_config_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("MPLCONFIGDIR", raising=False)
    build = make_build(tmp_path)
    paths = plots.write_all(build, CORNER, tmp_path / "plots")

    assert os.path.isdir(os.environ["MPLCONFIGDIR"])
    assert {path.parent.name for path in paths} == {"datasheet", "histograms"}
    assert len(paths) == 7 and all(is_png(path) for path in paths)


def test_effort_against_slew_page(tmp_path):
    build = make_build(tmp_path)
    paths = plots.effort_against_slew(build, CORNER, tmp_path / "datasheet")
    assert paths == [tmp_path / "datasheet" / "effort_against_slew.png"] and is_png(paths[0])


@pytest.mark.parametrize("per_slew", [[], None])
def test_effort_against_slew_needs_its_section(tmp_path, per_slew):
    effort = effort_results()
    if per_slew is None:
        del effort["per_slew"]
    else:
        effort["per_slew"] = per_slew
    build = make_build(tmp_path, effort=effort)
    with pytest.raises(plots.PlotError, match="per_slew"):
        plots.effort_against_slew(build, CORNER, tmp_path / "datasheet")


# PANELS
def test_panels_pair_edges_and_netlists(tmp_path):
    effort = effort_results()
    for record in effort["arcs"]:
        if record["netlist"] == "extracted":
            del record["netlist"]
    effort["arcs"].reverse()
    build = make_build(tmp_path, effort=effort)

    panels = plots.datasheet_panels(plots.read_effort(build, CORNER))[CELL]

    assert [(panel.state, panel.input_edge) for panel in panels] == [
        (STATES[1], "rise"), (STATES[1], "fall"), (STATES[0], "rise"), (STATES[0], "fall")]
    assert all(sorted(panel.fits) == ["extracted", "plain"] for panel in panels)
    assert all(sorted(point.copies for point in panel.fanout) == [2, 4] for panel in panels)


# COUNTED VALUES
@pytest.mark.parametrize("reverse", [False, True])
def test_histogram_values_match_the_input(tmp_path, reverse):
    build = make_build(tmp_path, reverse=reverse)
    sets = {errors.name: errors for errors in plots.error_sets(build, CORNER)}

    playback = sets["playback"].series
    assert sorted(playback) == ["extracted", "plain"]
    assert len(playback["extracted"]) == 8 and len(playback["plain"]) == 8
    assert plots.worst(playback["extracted"]) == -4.0
    assert plots.worst(playback["plain"]) == 2.6

    fanout = sets["fanout"].series["extracted"]
    assert len(fanout) == 8 and plots.worst(fanout) == -4.6

    arcs = sets["arcs"].series
    assert sorted(arcs["delay"]) == pytest.approx([-5.0, 2.0])
    assert sorted(arcs["slew"]) == pytest.approx([0.0, 100 * 5 / 55])
    assert "other" not in arcs

    kit = sets["kit"]
    assert sorted(kit.series["all tables"]) == pytest.approx([-5.0, 0.0, 10.0, 30.0])
    assert kit.notes == ["1 rows with kit_ps ≤ 0 left out"]
    assert "4 entries, median |error| 7.50% (limit 10%), signed median +5.00%" in plots.summary(kit)

    history = sets["history"].series
    assert history == {"delay": [0.4, -1.2], "slew": [-8.5, 2.0]}
    assert plots.worst(history["slew"]) == -8.5


@pytest.mark.parametrize("values", [[-3.0, 3.0], [3.0, -3.0]])
def test_worst_of_equal_magnitudes_is_positive(values):
    assert plots.worst(values) == 3.0


@pytest.mark.parametrize("values", [[-3.0, 2.9], [2.9, -3.0]])
def test_worst_is_the_largest_magnitude(values):
    assert plots.worst(values) == -3.0


def test_span_error_at_and_past_each_end():
    assert plots.span_error(110.0, 100.0, 110.0) == 0.0
    assert plots.span_error(100.0, 100.0, 110.0) == 0.0
    assert plots.span_error(110.11, 100.0, 110.0) == pytest.approx(0.1)
    assert plots.span_error(99.9, 100.0, 110.0) == pytest.approx(-0.1)


# MISSING OR GARBLED INPUT
def without(key):
    effort = effort_results()
    del effort[key]
    return effort


def arc_without(key):
    effort = effort_results()
    del effort["arcs"][2][key]
    return effort


def with_netlist(name):
    effort = effort_results()
    effort["arcs"][0]["netlist"] = name
    return effort


def stray_fanout():
    effort = effort_results()
    effort["fanout"][0]["state"] = "A2_N>Y:A1_N=0,B1=0,B2=0"
    return effort


EFFORT_FAULTS = [
    (False, r"figures file not found: .*effort_tt_025C_1v80\.json"),
    (without("arcs"), r"effort_tt_025C_1v80\.json has no 'arcs'"),
    (without("fanout"), r"effort_tt_025C_1v80\.json has no 'fanout'"),
    (without("tau"), r"effort_tt_025C_1v80\.json has no 'tau'"),
    (dict(effort_results(), arcs=[]), r"effort_tt_025C_1v80\.json: arcs is empty"),
    (arc_without("g"), r"effort_tt_025C_1v80\.json arcs\[2\] .* has no 'g'"),
    (arc_without("training"), r"arcs\[2\] .* has no 'training'"),
    (with_netlist("nokit"), r"arcs\[0\] .*: netlist is 'nokit'"),
    (stray_fanout(), r"fanout point of .* has no extracted arc"),
]


@pytest.mark.parametrize("effort, message", EFFORT_FAULTS)
def test_effort_faults_stop_the_datasheets(tmp_path, effort, message):
    build = make_build(tmp_path, effort=effort)
    with pytest.raises(PlotError, match=message):
        plots.datasheets(build, CORNER, tmp_path / "datasheet")
    assert not list(tmp_path.glob("datasheet/*.png"))


def items_with(**change):
    items = [dict(item) for item in ARC_ITEMS]
    items[1].update(change)
    return {"checks": {"arcs": {"items": items}}}


HISTOGRAM_FAULTS = [
    ({"report": False}, r"signoff report not found: .*report\.json"),
    ({"report": {"checks": {}}}, r"report\.json checks has no 'arcs'"),
    ({"report": {"checks": {"arcs": {"items": []}}}}, r"report\.json checks\.arcs: items is empty"),
    ({"report": {"checks": {"arcs": {"items": ARC_ITEMS[:1]}}}}, r"checks\.arcs: no item at .* carries table_ps"),
    ({"report": items_with(ngspice_ps=[])}, r"delay/A1_N-Y/rise: ngspice_ps is \[\]"),
    ({"report": items_with(table_ps="nokit")}, r"delay/A1_N-Y/rise: table_ps is not a number"),
    ({"csv_text": False}, r"reference output not found: .*reference\.tt_025C_1v80\.csv"),
    ({"csv_text": ""}, r"reference\.tt_025C_1v80\.csv: columns kit_ps, own_ps missing"),
    ({"csv_text": "cell,arc,table,kit_ps\nnokit,A-Y,cell_rise,100\n"}, r"\.csv: columns own_ps missing"),
    ({"csv_text": CSV_HEADER}, r"\.csv: no rows with a positive kit_ps"),
    ({"csv_text": CSV_HEADER + "nokit,A-Y,combinational,cell_rise,0 0,fast,100\n"}, r"\.csv line 2: own_ps is not"),
    ({"effort": without("bound")}, r"effort_tt_025C_1v80\.json has no 'bound'"),
    ({"effort": without("history")}, r"effort_tt_025C_1v80\.json has no 'history'"),
    ({"effort": {**effort_results(), "history": []}}, r"history is empty or not a list"),
    ({"effort": {**effort_results(), "history": [{"delay_spread_pct": 1.0}]}}, r"history has no 'slew_spread_pct'"),
    ({"effort": {**effort_results(), "history": [{"delay_spread_pct": None, "slew_spread_pct": None}]}},
     r"no history entry has a spread"),
]


@pytest.mark.parametrize("inputs, message", HISTOGRAM_FAULTS)
def test_faults_stop_the_histograms(tmp_path, inputs, message):
    build = make_build(tmp_path, **inputs)
    with pytest.raises(PlotError, match=message):
        plots.histograms(build, CORNER, tmp_path / "histograms")
    assert not list(tmp_path.glob("histograms/*.png"))


# SETUP CURVE OF A FLIP-FLOP
def curve(state, final):
    offsets = [k * 20e-12 for k in range(-2, 8)]
    delays = [None, None] + [400e-12 - k * 5e-12 for k in range(8)]
    return {"state": state, "final": final, "clock_slew": 122.5e-12, "data_slew": 122.5e-12, "reference": 360e-12,
            "criterion": 396e-12, "setup": 10e-12, "hold": -40e-12, "offsets": offsets, "delays": delays}


def test_setup_curve_page_of_a_flop(tmp_path):
    effort = effort_results()
    effort["flops"] = {"sky130_fd_sc_hd__dfxtp_1": {"setup_curve": [curve("CLK>Q:D=0", 0), curve("CLK>Q:D=1", 1)]}}
    build = make_build(tmp_path, effort)
    paths = plots.setup_curves(build, CORNER, tmp_path / "out")
    assert [path.name for path in paths] == ["sky130_fd_sc_hd__dfxtp_1_setup.png"]
    assert paths[0].stat().st_size > 0


@pytest.mark.parametrize("change, message", [
    (lambda item: item.update(delays=item["delays"][:-1]), "offsets and"),
    (lambda item: item.update(setup="soon"), "setup is not a number"),
    (lambda item: item.pop("criterion"), "criterion"),
])
def test_garbled_setup_curve_fails(tmp_path, change, message):
    effort = effort_results()
    broken = curve("CLK>Q:D=0", 0)
    change(broken)
    effort["flops"] = {"sky130_fd_sc_hd__dfxtp_1": {"setup_curve": [broken]}}
    build = make_build(tmp_path, effort)
    with pytest.raises(plots.PlotError, match=message):
        plots.setup_curves(build, CORNER, tmp_path / "out")


def test_setup_curves_need_the_flops_section(tmp_path):
    effort = effort_results()
    del effort["flops"]
    build = make_build(tmp_path, effort)
    with pytest.raises(plots.PlotError, match="flops"):
        plots.setup_curves(build, CORNER, tmp_path / "out")
