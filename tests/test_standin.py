import json

import pytest

from effort import logic, standin
from effort.standin import StandInError

CELL = "sky130_fd_sc_hd__ebufn_4"
CORNER = "tt_025C_1v80"


def item(name, text, table_ps=100.0, status="fail"):
    return {"name": f"{CELL}/{CORNER}/{name}", "status": status, "text": text, "gate": True, "table_ps": table_ps,
            "ngspice_ps": [110.0]}


POINT = "the table gives 100 ps at slew 30.45 ps (a straight ramp), load 10.26 fF; ngspice 110 ps"
ENABLE = "the table gives 100 ps at slew 53.13 ps (a straight ramp), load 165.6 fF, Z starting at 1.8 V; ngspice 110 ps"


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"status": "fail", "items": items}}}))
    return path


def test_items_of_the_cell_are_read(tmp_path):
    items = [item("delay/A-Z@!TE_B/fall", POINT, 137.34), item("slew/TE_B-Z~neg/fall/between", ENABLE, 157.88),
             item("capacitance/TE_B", "fall_capacitance is 5.098 fF"),
             {"name": f"sky130_fd_sc_hd__inv_1/{CORNER}/delay/A-Y/fall", "text": POINT, "table_ps": 1.0}]
    found = standin.read_items(report(tmp_path, items), CELL, CORNER)
    assert [entry.figure for entry in found] == ["delay", "slew"]
    first, second = found
    assert (first.related, first.pin, first.when, first.sense, first.rising) == ("A", "Z", "!TE_B", None, False)
    assert first.slew == pytest.approx(30.45e-12) and first.load == pytest.approx(10.26e-15)
    assert first.table == pytest.approx(137.34e-12)
    assert (second.related, second.sense, second.load) == ("TE_B", "negative_unate", pytest.approx(165.6e-15))


def test_missing_report_fails(tmp_path):
    with pytest.raises(StandInError, match="not found"):
        standin.read_items(tmp_path / "report.json", CELL, CORNER)


@pytest.mark.parametrize("text", ["{", json.dumps({"checks": {}}), json.dumps({"checks": {"arcs": {}}})])
def test_report_without_arcs_items_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(StandInError, match="no arcs items"):
        standin.read_items(path, CELL, CORNER)


def test_report_without_items_of_the_cell_fails(tmp_path):
    with pytest.raises(StandInError, match="no delay or slew item"):
        standin.read_items(report(tmp_path, [item("capacitance/TE_B", "fall_capacitance is 5.098 fF")]), CELL, CORNER)


@pytest.mark.parametrize("name, text, table", [
    ("delay/A-Z@!TE_B/fall", "the table gives 100 ps at slew 30 ps, load 10 fF", 100.0),
    ("delay/A-Z@!TE_B/sideways", POINT, 100.0),
    ("delay/A-Z@!TE_B/fall", POINT, None),
    ("delay/AZ/fall", POINT, 100.0)])
def test_garbled_item_fails(tmp_path, name, text, table):
    with pytest.raises(StandInError, match="does not parse"):
        standin.read_items(report(tmp_path, [item(name, text, table)]), CELL, CORNER)


def spec():
    return logic.load_cells()[CELL]


def parsed(tmp_path, name, text=POINT):
    return standin.read_items(report(tmp_path, [item(name, text)]), CELL, CORNER)[0]


def test_group_without_when_takes_every_state_of_the_edge(tmp_path):
    found = standin.candidates(spec(), parsed(tmp_path, "delay/A-Z/rise"))
    assert [(group, state.key, rising) for group, state, rising in found] == [("arc", "A>Z:TE_B=0", True)]
    found = standin.candidates(spec(), parsed(tmp_path, "slew/TE_B-Z~neg/rise", ENABLE))
    assert [(group, state.key, rising) for group, state, rising in found] == [("enable", "TE_B>Z:A=1", False)]


def test_when_selects_the_state(tmp_path):
    found = standin.candidates(spec(), parsed(tmp_path, "delay/TE_B-Z@!A/fall", ENABLE))
    assert [state.key for _, state, _ in found] == ["TE_B>Z:A=0"]


@pytest.mark.parametrize("name", ["delay/TE_B-Z@A/fall", "delay/TE_B-Z~pos/fall", "delay/A-Y/fall"])
def test_no_state_for_the_table_fails(tmp_path, name):
    with pytest.raises(StandInError, match="no arc state"):
        standin.candidates(spec(), parsed(tmp_path, name))


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_in_both_orders(order):
    runs = [{"delay": 100e-12, "slew": 80e-12}, {"delay": 120e-12, "slew": 60e-12}][::order]
    assert standin.slowest(runs) == {"delay": 120e-12, "slew": 60e-12}


def test_slowest_of_nothing_fails():
    with pytest.raises(StandInError):
        standin.slowest([])


@pytest.mark.parametrize("table, ok", [(104.9e-12, True), (105.1e-12, False), (95.1e-12, True), (94.9e-12, False)])
def test_bound_just_inside_and_past_five_percent(table, ok):
    assert standin.within(table, 100e-12)[1] is ok


@pytest.mark.parametrize("table, ok", [(11.99e-12, True), (12.01e-12, False), (8.01e-12, True), (7.99e-12, False)])
def test_bound_just_inside_and_past_two_ps(table, ok):
    assert standin.within(table, 10e-12)[1] is ok
