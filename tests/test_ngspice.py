import pytest

import spice_host as host
from effort.ngspice import NgSpice, SpiceError

# A resistor divider with a capacitor, so no device models are loaded
DIVIDER = "divider\nv1 in 0 1\nr1 in out 1k\nr2 out 0 3k\nc1 out 0 1p\n.end"


def fresh(tmp_path):
    return host.Host("spice", None, tmp_path)


def load_fails(tmp_path, deck):
    spice = fresh(tmp_path)
    try:
        with pytest.raises(SpiceError) as caught:
            spice.call("load", deck)
    finally:
        spice.close()
    return str(caught.value)


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    spice = fresh(tmp_path_factory.mktemp("divider"))
    spice.call("load", DIVIDER)
    yield spice
    spice.close()


# NORMAL OUTPUT
def test_operating_point_runs(divider):
    divider.call("command", "op")
    assert divider.call("vector", "out")[0] == pytest.approx(0.75)
    assert divider.call("vector", "i(v1)")[0] == pytest.approx(-0.25e-3)


def test_transient_runs(divider):
    output = divider.call("command", "tran 1p 100p")
    assert "No. of Data Rows" in output
    time = divider.call("vector", "time")
    assert time[-1] == pytest.approx(100e-12)


def test_benign_lines_are_not_errors():
    lines = ["reltol = 1e-4", "Note: error = 0 in the last step", "No. of Data Rows : 1"]
    assert NgSpice._errors(None, lines) == []
    assert NgSpice._errors(None, ["Error: unknown subckt: nokit"]) == ["Error: unknown subckt: nokit"]


# ERRORS AFTER A LOAD
def test_error_line_of_a_command_raises(divider):
    with pytest.raises(SpiceError, match="TSTOP"):
        divider.call("command", "tran 1p")


def test_unchecked_command_does_not_raise(divider):
    assert "TSTOP" in divider.call("command", "tran 1p", False)


def test_missing_vector_raises(divider):
    with pytest.raises(SpiceError, match="no vector nokit"):
        divider.call("vector", "nokit")


def test_second_load_raises(divider):
    with pytest.raises(SpiceError, match="already holds a circuit"):
        divider.call("load", DIVIDER)


def test_second_instance_in_a_process_raises(divider):
    with pytest.raises(SpiceError, match="already started in this process"):
        divider.call("new_instance")


def test_singular_matrix_raises(tmp_path):
    spice = fresh(tmp_path)
    try:
        spice.call("load", "floating node\nv1 in 0 1\nc1 in out 1p\nc2 out 0 1p\n.end")
        with pytest.raises(SpiceError, match="singular matrix"):
            spice.call("command", "op")
    finally:
        spice.close()


# CIRCUITS THAT DO NOT LOAD
def test_unknown_model_raises(tmp_path):
    message = load_fails(tmp_path, "unknown model\nv1 in 0 1\nm1 out in 0 0 nokit_nfet w=1u l=1u\n.end")
    assert "circuit did not load" in message
    assert "nokit_nfet" in message


def test_element_with_a_missing_node_raises(tmp_path):
    message = load_fails(tmp_path, "missing node\nv1 in 0 1\nr1 in\nc1 in 0 1p\n.end")
    assert "'r1 in' is not a valid resistor instance line" in message


def test_missing_include_raises(tmp_path):
    missing = tmp_path / "nokit" / "cells.spice"
    message = load_fails(tmp_path, f"missing include\n.include {missing}\nv1 in 0 1\nr1 in 0 1k\n.end")
    assert str(missing) in message


def test_undefined_parameter_raises(tmp_path):
    message = load_fails(tmp_path, "undefined parameter\n.param x={nokit*2}\nv1 in 0 1\nr1 in 0 {x}\n.end")
    assert "circuit did not load" in message
