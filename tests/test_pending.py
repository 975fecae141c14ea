import pytest

from effort import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_read_with_reasons(tmp_path):
    rows = pending.read(write(tmp_path, "effort:liberty:X/tt/present   not built yet\n\n# note\nkata-effort:datasheets  plots missing\n"))
    assert rows == [("effort:liberty:X/tt/present", "not built yet"), ("kata-effort:datasheets", "plots missing")]


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no reason"):
        pending.read(write(tmp_path, "effort:liberty:X/tt/present\n"))


def test_garbled_key_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="not a NAME:CHECK"):
        pending.read(write(tmp_path, "datasheets plots missing\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="not found"):
        pending.read(tmp_path / "nokit_pending")


@pytest.mark.parametrize("key", [
    "effort:reference:sky130_fd_sc_hd__inv_1/tt_025C_1v80",
    "effort:arcs:sky130_fd_sc_hd__inv_1/A/Y/cell_rise",
    "effort:arcs:sky130_fd_sc_hd__inv_1/A/Y/delay",
    "kata-effort:playback",
    "kata-effort:fanout_copies",
    "kata-effort:timed_paths",
])
def test_accuracy_rows_fail_unless_tool(key):
    assert pending.accuracy_rows([(key, "not met yet")]) == [(key, "not met yet")]
    assert pending.accuracy_rows([(key, "tool: signoff counts Z twice")]) == []


@pytest.mark.parametrize("key", [
    "effort:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80/present",
    "kata-effort:datasheets",
    "kata-effort:mapped_design",
])
def test_parts_not_built_are_not_accuracy_rows(key):
    assert pending.accuracy_rows([(key, "not built yet")]) == []


def test_left_out_key_is_a_row_key_that_names_no_accuracy_gate():
    entry = {"cell": "sky130_fd_sc_hd__mux2i_2", "state": "A1>Y:A0=1,S=1", "input_edge": "rise", "netlist": "plain",
             "slew": None}
    key = pending.left_out_key(entry)
    assert key == "kata-effort:effort_fit:sky130_fd_sc_hd__mux2i_2/A1_Y_A0_1_S_1/rise/plain"
    at_slew = pending.left_out_key({**entry, "slew": 1.5e-9})
    assert at_slew.endswith("/plain/at_1500ps")
    rows = [(key, "misses"), (at_slew, "misses")]
    assert not pending.accuracy_rows(rows)


def test_left_out_key_needs_its_fields():
    with pytest.raises(KeyError):
        pending.left_out_key({"cell": "sky130_fd_sc_hd__inv_1", "state": "A>Y", "netlist": "plain", "slew": None})
