"""The load index of ebufn_4's tables is the total net capacitance, as OpenSTA looks the tables up."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from effort.characterise import LOAD_MIN
from conftest import library_cell

CELL = "sky130_fd_sc_hd__ebufn_4"
CASE = Path(__file__).parent.parent / "cases" / "load_index"
LOAD_PF = 0.010


@pytest.fixture(scope="module")
def written(library_cells, library_path):
    return library_path, library_cell(library_cells, library_path, CELL)


@pytest.fixture(scope="module")
def opensta(written):
    path, _ = written
    environment = dict(os.environ, EFFORT_LIBERTY=str(path.resolve()), EFFORT_CASE=str(CASE.resolve()),
                       EFFORT_LOAD=str(LOAD_PF))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASE / "load.tcl")], capture_output=True,
                         text=True, timeout=300, env=environment)
    if run.returncode != 0 or "Error" in run.stdout or "Warning" in run.stdout:
        pytest.fail(f"sta failed ({run.returncode}):\n{run.stdout}\n{run.stderr}")
    return run.stdout


def figure(text, pattern):
    found = re.findall(pattern, text)
    if not found:
        pytest.fail(f"no match of {pattern!r} in:\n{text}")
    return [float(value) for value in found]


def test_report_net_adds_the_driver_pin(written, opensta):
    _, cell = written
    z = cell["pins"]["Z"]
    driver = figure(opensta, r"u/Z tristate \(sky130_fd_sc_hd__ebufn_4\) ([0-9.]+)")[0]
    total = figure(opensta, r"Total capacitance: ([0-9.]+)")[0]
    # the driver shows one of Z's capacitances (the falling one, the smaller, in the builds run here), and the net
    # holds it beside the port's load
    assert min(abs(driver - z[key]) for key in ("rise_capacitance", "fall_capacitance")) < 2e-6
    assert total == pytest.approx(LOAD_PF + driver, abs=2e-6)


def test_tables_are_looked_up_at_the_total_net_capacitance(written, opensta):
    _, cell = written
    z = cell["pins"]["Z"]
    totals = figure(opensta, r"total_output_net_capacitance = ([0-9.]+)")
    # the rising edge's tables come first in report_dcalc, then the falling edge's
    expected = {LOAD_PF + z["rise_capacitance"], LOAD_PF + z["fall_capacitance"]}
    assert {round(value, 5) for value in totals} == {round(value, 5) for value in expected}


def test_load_index_starts_at_the_off_state_capacitance(written):
    _, cell = written
    z = cell["pins"]["Z"]
    assert cell["index_2"][0] == pytest.approx(max(z["rise_capacitance"], z["fall_capacitance"]) + LOAD_MIN * 1e12,
                                               rel=1e-5)
