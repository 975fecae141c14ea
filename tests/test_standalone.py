import stat
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

import spice_host as host
from effort import bench, standalone
from effort.extract import extract_cell
from effort.kit import Kit
from effort.ngspice import SpiceError
from effort.standalone import run_standalone

AGREEMENT = 1e-3
FIGURES = ("input_cross", "delay", "slew", "supply_charge", "input_charge", "supply_current")
FLAGS = ("switched", "rising", "settled", "attempts", "refined", "step")


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def thresholds(kit):
    return host.thresholds(kit)


@pytest.fixture(scope="module")
def netlist(kit, tmp_path_factory):
    return extract_cell(host.CELL, tmp_path_factory.mktemp("build"), kit)


@pytest.fixture(scope="module")
def runs(kit, thresholds, netlist, tmp_path_factory):
    """Every compared point run in a loaded session and in its own ngspice -b, side by side."""
    arc = host.arc_spec(kit, netlist)
    fanout = host.fanout_spec(kit, netlist, copies=2)
    partial = host.arc_point(arc, 30e-12, 5e-15, 0.5e-9, "arc without load")
    del partial.values[bench.load_param("Y")]
    points = {
        "arc": host.arc_point(arc, 30e-12, 5e-15, 0.5e-9, "arc"),
        "arc falling": host.arc_point(arc, 30e-12, 5e-15, 0.5e-9, "arc falling", input_rising=False),
        "arc history": host.arc_point(arc, 30e-12, 5e-15, 0.5e-9, "arc history", history=True),
        "arc extended": host.arc_point(arc, 30e-12, 5e-15, 0.1e-9, "arc extended", input_rising=False),
        "arc without load": partial,
        "leakage": host.leakage_point(arc, 1, "leakage A=1"),
        "fanout": host.arc_point(fanout, 30e-12, 4e-15, 0.5e-9, "fanout"),
    }

    # STANDALONE RUNS IN THE BACKGROUND
    with ThreadPoolExecutor(min(len(points), host.side_by_side())) as executor:
        pending = {name: executor.submit(run_standalone, point, thresholds, tmp_path_factory.mktemp("standalone"))
                   for name, point in points.items()}
        hosts = {"arc": host.Host("session", arc, tmp_path_factory.mktemp("arc")),
                 "fanout": host.Host("session", fanout, tmp_path_factory.mktemp("fanout"))}
        try:
            # Each session first runs a point of another slew and load, so a parameter left over from it shows.
            sessions = {}
            hosts["arc"].call("run", host.arc_point(arc, 100e-12, 60e-15, 1e-9, "arc before"), thresholds)
            for name in ("arc", "arc falling", "arc history", "arc extended"):
                sessions[name] = hosts["arc"].call("run", points[name], thresholds)
            hosts["arc"].call("run", host.arc_point(arc, 100e-12, 200e-15, 2e-9, "large load"), thresholds)
            sessions["arc without load"] = hosts["arc"].call("run", points["arc without load"], thresholds)
            sessions["leakage"] = hosts["arc"].call("run", points["leakage"], thresholds)
            hosts["fanout"].call("run", host.arc_point(fanout, 80e-12, 10e-15, 1e-9, "fanout before"), thresholds)
            sessions["fanout"] = hosts["fanout"].call("run", points["fanout"], thresholds)
        finally:
            for item in hosts.values():
                item.close()
        return {name: (sessions[name], pending[name].result()) for name in points}


def leaves(figures, path=""):
    if isinstance(figures, dict):
        for key, value in figures.items():
            yield from leaves(value, f"{path}/{key}")
    elif isinstance(figures, list):
        for index, value in enumerate(figures):
            yield from leaves(value, f"{path}/{index}")
    else:
        yield path, figures


def compare(session, alone):
    """Paths of the compared figures; fails on the first disagreement."""
    ours = dict(leaves(session))
    theirs = dict(leaves(alone))
    ours.pop("/solve_seconds", None)
    assert set(ours) == set(theirs)
    compared = []
    for path, value in ours.items():
        name = path.rsplit("/", 1)[-1]
        if name in FIGURES:
            assert theirs[path] == pytest.approx(value, rel=AGREEMENT, abs=1e-24), path
            compared.append(path)
        elif name in FLAGS:
            assert theirs[path] == value, path
    return compared


# AGREEMENT OF SESSION AND STANDALONE
@pytest.mark.parametrize("name", ["arc", "arc falling", "arc history", "fanout", "arc extended", "arc without load"])
def test_transient_figures_agree(runs, name):
    session, alone = runs[name]
    compared = compare(session, alone)
    assert len(session["edges"]) == 1
    assert session["edges"][0]["Y"]["switched"]
    for figure in ("delay", "slew"):
        assert f"/edges/0/Y/{figure}" in compared
    for figure in ("supply_charge", "input_charge"):
        assert f"/edges/0/{figure}" in compared


def test_each_point_measures_its_own_edge(runs):
    # inv_1 inverts, so the rising input gives the falling output
    assert runs["arc"][0]["edges"][0]["Y"]["rising"] is False
    assert runs["arc falling"][0]["edges"][0]["Y"]["rising"] is True
    assert runs["arc history"][0]["edges"][0]["Y"]["rising"] is False


def test_history_of_the_unit_inverter_is_small(runs):
    # inv_1 has no floating node, so an edge after the opposite one keeps its DC-start delay within 0.1%
    settled = runs["arc"][0]["edges"][0]["Y"]["delay"]
    moved = runs["arc history"][0]["edges"][0]["Y"]["delay"]
    assert moved == pytest.approx(settled, rel=1e-3)


def test_extension_runs_in_both(runs):
    session, alone = runs["arc extended"]
    assert session["attempts"] == alone["attempts"] == 2


def test_leakage_agrees(runs):
    session, alone = runs["leakage"]
    assert compare(session, alone) == ["/supply_current"]
    assert session["supply_current"] > 0


def test_copies_load_the_fanout_output(runs):
    # the bare arc has only the 1 fF default on Y, the fanout bench two inverter inputs
    bare = runs["arc without load"][0]["edges"][0]["Y"]["delay"]
    fanout = runs["fanout"][0]["edges"][0]["Y"]["delay"]
    assert fanout > bare


# FAILURES OF THE BATCH RUN
def fake_ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


TINY = "tiny rc\nvvpwr vpwr 0 1\nr1 vpwr 0 1k\n.end\n"


def test_nonzero_exit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", "echo circuit ok; exit 3")))
    with pytest.raises(SpiceError, match=r"standalone\.sp: ngspice exited with status 3"):
        standalone.run_batch(TINY, tmp_path)


def test_error_line_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", "echo 'Error: unknown subckt: nokit'")))
    with pytest.raises(SpiceError, match="unknown subckt: nokit"):
        standalone.run_batch(TINY, tmp_path)


def test_benign_lines_pass(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", "echo 'reltol = 1e-4'; echo done")))
    assert "done" in standalone.run_batch(TINY, tmp_path)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="ngspice not found"):
        standalone.run_batch(TINY, tmp_path)


def test_real_error_line_raises(tmp_path):
    deck = standalone.batch_deck(TINY, standalone.control_block("tran 1p", ["i(vvpwr)"]))
    with pytest.raises(SpiceError, match="TSTOP"):
        standalone.run_batch(deck, tmp_path)


def test_tiny_deck_runs(tmp_path):
    deck = standalone.batch_deck(TINY, standalone.control_block("tran 1p 10p", ["i(vvpwr)", "vpwr"]))
    standalone.run_batch(deck, tmp_path)
    vectors = standalone.read_vectors(tmp_path / standalone.DATA_NAME, ["i(vvpwr)", "vpwr"])
    assert numpy.allclose(vectors["i(vvpwr)"], -1e-3)
    assert vectors["time"][-1] == pytest.approx(10e-12)


def test_missing_data_file_raises(tmp_path):
    with pytest.raises(SpiceError, match=r"vectors\.txt: ngspice wrote no data file"):
        standalone.read_vectors(tmp_path / standalone.DATA_NAME, ["i(vvpwr)"])


def test_wrong_columns_raise(tmp_path):
    path = tmp_path / standalone.DATA_NAME
    path.write_text(" time i(vvpwr)\n 0 1\n 1e-12 1\n")
    with pytest.raises(SpiceError, match="expected"):
        standalone.read_vectors(path, ["i(vvpwr)", "y"])


def test_garbled_sample_raises(tmp_path):
    path = tmp_path / standalone.DATA_NAME
    path.write_text(" time i(vvpwr)\n 0 1\n 1e-12 nokit\n")
    with pytest.raises(SpiceError, match="unreadable sample"):
        standalone.read_vectors(path, ["i(vvpwr)"])


def test_deck_without_end_raises():
    with pytest.raises(SpiceError, match=r"\.end"):
        standalone.batch_deck("title\nr1 a 0 1k\n", [".control", ".endc"])


def test_host_that_dies_before_it_answers_fails(tmp_path):
    hosted = host.Host("ngspice", None, tmp_path)
    hosted.process.kill()
    hosted.process.join()
    with pytest.raises(RuntimeError, match="ngspice host died"):
        hosted.ready()
    hosted.close()
