import json
import re

import pytest

from effort.assemble import (CARRIED_GLOBALS, AssemblyError, assemble_figures, assemble_library, read_figures,
                             write_figures)
from effort.header import read_header
from effort.kit import Kit
from effort.liberty import read_back, read_comment_lines, write_library

LIBRARY = "effort_tt_025C_1v80"
CORNER = {"name": "tt_025C_1v80", "process": 1.0, "voltage": 1.8, "temperature": 25.0}
INV = "sky130_fd_sc_hd__inv_1"
AOI = "sky130_fd_sc_hd__a2bb2oi_1"
MUX = "sky130_fd_sc_hd__mux2i_2"
ORDER = [INV, AOI, MUX]

TRANSITIONS = [0.01, 1.5]  # ns
LOADS = [0.0005, 0.13]  # pF
CELLS = {  # inputs with the timing sense of each arc to Y, function of Y
    INV: ({"A": "negative_unate"}, "(!A)"),
    AOI: ({"A1_N": "positive_unate", "A2_N": "positive_unate", "B1": "negative_unate", "B2": "negative_unate"},
          "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)"),
    MUX: ({"A0": "negative_unate", "A1": "negative_unate", "S": "non_unate"}, "(!A0&!S) | (!A1&S)"),
}


# MADE-UP RECORDS
def square(base, step):
    return [[round(value, 7) for value in row] for row in ([base, base + step], [base + 2.0 * step, base + 3.5 * step])]


def record(cell, base):
    senses, function = CELLS[cell]
    pins = {pin: {"direction": "input", "rise_capacitance": 0.0021 + 0.0003 * k + 0.01 * base,
                  "fall_capacitance": 0.0019 + 0.0002 * k + 0.01 * base}
            for k, pin in enumerate(senses)}
    pins["Y"] = {"direction": "output", "function": function, "max_capacitance": 0.13, "max_transition": 1.5}
    timing, power = [], []
    for k, (pin, sense) in enumerate(senses.items()):
        offset = base + 0.004 * k
        timing.append({"pin": "Y", "related_pin": pin, "timing_sense": sense, "timing_type": "combinational",
                       "when": None, "sdf_cond": None,
                       "cell_rise": square(offset + 0.021, 0.31), "rise_transition": square(offset + 0.017, 0.52),
                       "cell_fall": square(offset + 0.015, 0.24), "fall_transition": square(offset + 0.011, 0.47)})
        power.append({"pin": "Y", "related_pin": pin, "when": None,
                      "rise_power": square(0.1 * offset + 0.0021, 0.0013),
                      "fall_power": square(0.1 * offset + 0.0018, 0.0017)})
    return {"cell": cell, "area": 3.7536 + 2.5 * len(senses), "index_1": TRANSITIONS, "index_2": LOADS,
            "pins": pins, "timing": timing, "internal_power": power,
            "leakage": [{"when": "Y", "value": 0.0031 + base}, {"when": "!Y", "value": 0.0042 + base}],
            "cell_leakage_power": 0.00365 + base}


def committed_records():
    return [record(INV, 0.0), record(AOI, 0.002), record(MUX, 0.004)]


def fresh_record(cell):
    return record(cell, 0.0513)


@pytest.fixture(scope="module")
def header():
    return read_header(Kit().liberty("tt_025C_1v80"))


@pytest.fixture
def committed(tmp_path, header):
    path = tmp_path / "committed" / f"{LIBRARY}.lib"
    write_library(path, LIBRARY, CORNER, header, committed_records())
    return path


def cell_texts(path):
    """Text of each cell group, keyed by cell name, in file order."""
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith('    cell ("')]
    ends = starts[1:] + [len(lines) - 1]
    return {re.match(r'    cell \("(\w+)"\)', lines[start]).group(1): "\n".join(lines[start:end])
            for start, end in zip(starts, ends)}


def tables(cell):
    return [arc[key] for arc in cell["timing"] for key in ("cell_rise", "rise_transition", "cell_fall",
                                                           "fall_transition")]


# LIBRARY
def test_fresh_cell_replaces_its_record(tmp_path, committed, header):
    out = tmp_path / "out" / f"{LIBRARY}.lib"
    names, fresh = assemble_library(committed, [fresh_record(AOI)], out, LIBRARY, CORNER, header,
                                    comment_lines=["sample: sky130_fd_sc_hd__a2bb2oi_1"])
    assert (names, fresh) == (ORDER, [AOI])

    before, after = cell_texts(committed), cell_texts(out)
    assert list(after) == ORDER
    assert after[INV] == before[INV] and after[MUX] == before[MUX]
    assert after[AOI] != before[AOI]
    found = {cell["cell"]: cell for cell in read_back(out)}
    assert tables(found[AOI]) == tables(fresh_record(AOI))
    assert found[AOI]["cell_leakage_power"] == pytest.approx(fresh_record(AOI)["cell_leakage_power"], rel=1e-9)
    assert read_comment_lines(out) == ["sample: sky130_fd_sc_hd__a2bb2oi_1"]

    # the header and templates stay as committed
    head = committed.read_text().split('    cell ("')[0].splitlines()[1:]
    assert out.read_text().split('    cell ("')[0].splitlines()[3:] == head


@pytest.mark.parametrize("given", [[INV, MUX], [MUX, INV]])
def test_fresh_cells_in_either_order(tmp_path, committed, header, given):
    out = tmp_path / f"{LIBRARY}.lib"
    names, fresh = assemble_library(committed, [fresh_record(cell) for cell in given], out, LIBRARY, CORNER, header)
    assert (names, fresh) == (ORDER, [INV, MUX])

    before, after = cell_texts(committed), cell_texts(out)
    assert list(after) == ORDER
    assert after[AOI] == before[AOI]
    found = {cell["cell"]: cell for cell in read_back(out)}
    for cell in given:
        assert after[cell] != before[cell]
        assert tables(found[cell]) == tables(fresh_record(cell))
    assert read_comment_lines(out) == []


def test_committed_cells_come_back_exactly(tmp_path, committed, header):
    out = tmp_path / f"{LIBRARY}.lib"
    assemble_library(committed, read_back(committed)[:1], out, LIBRARY, CORNER, header)
    assert out.read_text() == committed.read_text()


def test_fresh_cell_not_in_committed(tmp_path, committed, header):
    out = tmp_path / f"{LIBRARY}.lib"
    fresh = [fresh_record(INV), dict(fresh_record(INV), cell="sky130_fd_sc_hd__inv_2")]
    with pytest.raises(AssemblyError, match=r"sky130_fd_sc_hd__inv_2 .*out of date.*make library"):
        assemble_library(committed, fresh, out, LIBRARY, CORNER, header)
    assert not out.exists()


def test_committed_library_missing(tmp_path, header):
    path = tmp_path / "lib" / f"{LIBRARY}.lib"
    with pytest.raises(AssemblyError, match=re.escape(str(path))):
        assemble_library(path, [fresh_record(INV)], tmp_path / "out.lib", LIBRARY, CORNER, header)


def truncated(text):
    return text[:len(text) // 2]


def unknown_attribute(text):
    return text.replace('    cell ("sky130_fd_sc_hd__a2bb2oi_1") {\n',
                        '    cell ("sky130_fd_sc_hd__a2bb2oi_1") {\n        dont_use : true;\n')


def no_cells(text):
    return text.split('\n    cell ("')[0] + "\n}\n"


@pytest.mark.parametrize("garble", [truncated, unknown_attribute, no_cells, lambda text: "garbage {{{\n"])
def test_committed_library_garbled(tmp_path, committed, header, garble):
    committed.write_text(garble(committed.read_text()))
    out = tmp_path / "out.lib"
    with pytest.raises(AssemblyError, match=re.escape(str(committed))):
        assemble_library(committed, [fresh_record(INV)], out, LIBRARY, CORNER, header)
    assert not out.exists()


def test_fresh_records_refused(tmp_path, committed, header):
    out = tmp_path / "out.lib"
    with pytest.raises(AssemblyError, match="no fresh cells"):
        assemble_library(committed, [], out, LIBRARY, CORNER, header)
    with pytest.raises(AssemblyError, match=f"{INV} is given twice"):
        assemble_library(committed, [fresh_record(INV), fresh_record(INV)], out, LIBRARY, CORNER, header)
    with pytest.raises(AssemblyError, match="fresh record 1 has no cell name"):
        assemble_library(committed, [fresh_record(INV), {"area": 1.0}], out, LIBRARY, CORNER, header)

    broken = fresh_record(MUX)
    broken["timing"][0]["cell_rise"] = broken["timing"][0]["cell_rise"][:1]
    with pytest.raises(AssemblyError, match=f"{MUX} pin Y"):
        assemble_library(committed, [broken], out, LIBRARY, CORNER, header)
    assert not out.exists()


# FIGURES
def arc(cell, pin, g):
    return {"cell": cell, "pin": "Y", "related_pin": pin, "g": g}


def committed_figures():
    return {
        "cells": [INV, AOI, MUX],
        "tau": 0.0123,
        "tau_edges": {"rise": 0.0131, "fall": 0.0115},
        "fo4_slew": 0.0311,
        "fo4_history": [0.0297, 0.0309, 0.0311],
        "bound": {"pct": 5.0, "ps": 2.0},
        "stats": {"transients": 91234, "seconds": 5412.0},
        "tree": "tree of the full build",
        "generated": "time of the full build",
        "arcs": [arc(MUX, "S", 2.11), arc(INV, "A", 1.0), arc(AOI, "B1", 1.71), arc(MUX, "A0", 2.05),
                 arc(AOI, "A1_N", 1.93)],
        "fanout": [{"cell": INV, "copies": 4, "error_pct": 1.2}, {"cell": AOI, "copies": 4, "error_pct": 2.3}],
        "capacitance": {MUX: {"S": 0.0041}, INV: {"A": 0.0023}, AOI: {"B1": 0.0024}},
        "plain_capacitance": {INV: {"A": 0.0022}, AOI: {"B1": 0.0023}, MUX: {"S": 0.0039}},
    }


def fresh_figures():
    return {
        "cells": [MUX, INV],
        "tau": 0.0125,
        "tau_edges": {"rise": 0.0133, "fall": 0.0117},
        "fo4_slew": 0.0318,
        "fo4_history": [0.0301, 0.0318],
        "bound": {"pct": 5.0, "ps": 2.5},
        "stats": {"transients": 912, "seconds": 54.0},
        "tree": "tree of the sample run",
        "generated": "time of the sample run",
        "arcs": [arc(MUX, "A1", 2.32), arc(INV, "A", 1.01), arc(MUX, "S", 2.17)],
        "fanout": [{"cell": MUX, "copies": 4, "error_pct": 0.7}],
        "capacitance": {MUX: {"S": 0.0042}, INV: {"A": 0.0025}},
        "plain_capacitance": {INV: {"A": 0.0021}},
    }


SAMPLE = [INV, MUX]


def test_figures_take_sample_cells_from_fresh():
    committed, fresh = committed_figures(), fresh_figures()
    assembled = assemble_figures(committed, fresh, SAMPLE)

    assert assembled["arcs"] == [arc(INV, "A", 1.01), arc(AOI, "B1", 1.71), arc(AOI, "A1_N", 1.93),
                                 arc(MUX, "A1", 2.32), arc(MUX, "S", 2.17)]
    # inv_1 has no fanout entry in the fresh figures, so its committed one goes
    assert assembled["fanout"] == [{"cell": AOI, "copies": 4, "error_pct": 2.3},
                                   {"cell": MUX, "copies": 4, "error_pct": 0.7}]
    assert list(assembled["capacitance"].items()) == [(INV, {"A": 0.0025}), (AOI, {"B1": 0.0024}),
                                                      (MUX, {"S": 0.0042})]
    assert list(assembled["plain_capacitance"].items()) == [(INV, {"A": 0.0021}), (AOI, {"B1": 0.0023})]

    for key in ("tau", "tau_edges", "fo4_slew", "fo4_history", "bound"):
        assert assembled[key] == fresh[key]
    for key in CARRIED_GLOBALS:
        assert assembled[key] == committed[key]
    assert set(assembled) == set(committed)
    assert (committed, fresh) == (committed_figures(), fresh_figures())


def test_figures_follow_committed_cell_order():
    committed, fresh = committed_figures(), fresh_figures()
    committed["cells"] = [MUX, AOI, INV, AOI]
    fresh["arcs"] = fresh["arcs"][::-1]
    assembled = assemble_figures(committed, fresh, SAMPLE[::-1])
    assert assembled["arcs"] == [arc(MUX, "S", 2.17), arc(MUX, "A1", 2.32), arc(AOI, "B1", 1.71),
                                 arc(AOI, "A1_N", 1.93), arc(INV, "A", 1.01)]
    assert list(assembled["capacitance"]) == [MUX, AOI, INV]
    assert assembled["cells"] == [MUX, AOI, INV, AOI]


def test_assembled_figures_share_nothing_with_inputs():
    committed, fresh = committed_figures(), fresh_figures()
    assembled = assemble_figures(committed, fresh, SAMPLE)
    assembled["arcs"][0]["g"] = 0.0
    assembled["capacitance"][AOI]["B1"] = 0.0
    assembled["bound"]["pct"] = 0.0
    assembled["stats"]["seconds"] = 0.0
    assert (committed, fresh) == (committed_figures(), fresh_figures())


def list_in_committed(committed, fresh):
    committed["capacitance"] = [{"cell": INV, "A": 0.0023}]


def list_in_fresh(committed, fresh):
    fresh["arcs"] = {INV: arc(INV, "A", 1.01)}


def committed_entry_without_cell(committed, fresh):
    del committed["arcs"][2]["cell"]


def value_among_entries(committed, fresh):
    committed["arcs"].append(0.5)


def entries_against_values(committed, fresh):
    fresh["fo4_history"] = [{"cell": INV, "slew": 0.0318}]


def fresh_entry_without_cell(committed, fresh):
    fresh["fanout"].append({"copies": 4})


def fresh_entry_not_in_sample(committed, fresh):
    fresh["arcs"].append(arc(AOI, "B2", 1.8))


def fresh_key_not_in_sample(committed, fresh):
    fresh["plain_capacitance"][AOI] = {"B1": 0.0022}


def committed_entry_of_unlisted_cell(committed, fresh):
    committed["fanout"].append({"cell": "sky130_fd_sc_hd__nand2_1", "copies": 4})


def in_committed_only(committed, fresh):
    committed["slew_gaps"] = [{"cell": AOI, "gap": 0.1}]


def in_fresh_only(committed, fresh):
    fresh["per_slew"] = [{"cell": INV, "slew": 0.1}]


def global_in_committed_only(committed, fresh):
    del fresh["fo4_slew"]


def keyed_by_cell_in_committed_only(committed, fresh):
    fresh["capacitance"] = {"A": 0.0025}


def keyed_by_cell_in_fresh_only(committed, fresh):
    committed["plain_capacitance"] = {"A": 0.0022}


def mixed_keys_in_committed(committed, fresh):
    committed["capacitance"]["pct"] = 5.0


def mixed_keys_in_fresh(committed, fresh):
    fresh["capacitance"]["pct"] = 5.0


def value_against_list(committed, fresh):
    fresh["fanout"] = 0.7


def list_against_value(committed, fresh):
    committed["tau"] = [0.0123]


@pytest.mark.parametrize("change, message", [
    (list_in_committed, "section capacitance is a list in one of the figures and a dict in the other"),
    (list_in_fresh, "section arcs is a list in one of the figures and a dict in the other"),
    (committed_entry_without_cell, "section arcs: committed entry 2 has no cell"),
    (fresh_entry_without_cell, "section fanout: fresh entry 1 has no cell"),
    (value_among_entries, "section arcs: committed entry 5 has no cell"),
    (entries_against_values, "section fo4_history holds entries in one of the figures and plain values in the other"),
    (fresh_entry_not_in_sample, f"section arcs: fresh entries of {AOI}, which are not sample cells"),
    (fresh_key_not_in_sample, f"section plain_capacitance: fresh entries of {AOI}, which are not sample cells"),
    (committed_entry_of_unlisted_cell, "section fanout: committed entry 2 is of 'sky130_fd_sc_hd__nand2_1'"),
    (in_committed_only, "section slew_gaps is in the committed figures only"),
    (in_fresh_only, "section per_slew is in the fresh figures only"),
    (global_in_committed_only, "section fo4_slew is in the committed figures only"),
    (keyed_by_cell_in_committed_only, "section capacitance is keyed by cell name in one of the figures and not in"),
    (keyed_by_cell_in_fresh_only, "section plain_capacitance is keyed by cell name in one of the figures and not in"),
    (mixed_keys_in_committed, "section capacitance: committed keys mix cell names with other names"),
    (mixed_keys_in_fresh, "section capacitance: fresh keys mix cell names with other names"),
    (value_against_list, "section fanout is a list of entries in the committed figures and a single value in the fresh ones"),
    (list_against_value, "section tau is a list of values in the committed figures and a single value in the fresh ones"),
])
def test_figures_refused(change, message):
    committed, fresh = committed_figures(), fresh_figures()
    change(committed, fresh)
    with pytest.raises(AssemblyError, match=re.escape(message)):
        assemble_figures(committed, fresh, SAMPLE)


def test_sample_cell_without_fresh_entries():
    fresh = fresh_figures()
    fresh["arcs"] = [entry for entry in fresh["arcs"] if entry["cell"] != INV]
    del fresh["capacitance"][INV], fresh["plain_capacitance"][INV]
    with pytest.raises(AssemblyError, match=f"sample cells {INV} have entries in no section of the fresh figures"):
        assemble_figures(committed_figures(), fresh, SAMPLE)


def test_sample_and_cells_list_refused():
    with pytest.raises(AssemblyError, match="sky130_fd_sc_hd__nand2_1 are not in the committed figures"):
        assemble_figures(committed_figures(), fresh_figures(), SAMPLE + ["sky130_fd_sc_hd__nand2_1"])
    with pytest.raises(AssemblyError, match="sample_cells"):
        assemble_figures(committed_figures(), fresh_figures(), [])
    with pytest.raises(AssemblyError, match="sample_cells"):
        assemble_figures(committed_figures(), fresh_figures(), INV)

    committed = committed_figures()
    del committed["cells"]
    with pytest.raises(AssemblyError, match="no cells list"):
        assemble_figures(committed, fresh_figures(), SAMPLE)

    committed = committed_figures()
    del committed["tree"]
    with pytest.raises(AssemblyError, match="committed figures have no tree"):
        assemble_figures(committed, fresh_figures(), SAMPLE)


def test_carried_globals_need_not_be_fresh():
    fresh = fresh_figures()
    for key in CARRIED_GLOBALS:
        del fresh[key]
    assembled = assemble_figures(committed_figures(), fresh, SAMPLE)
    committed = committed_figures()
    assert {key: assembled[key] for key in CARRIED_GLOBALS} == {key: committed[key] for key in CARRIED_GLOBALS}


# FIGURES FILE
def test_write_and_read_figures(tmp_path):
    path = tmp_path / "figures" / "effort_tt_025C_1v80.json"
    figures = committed_figures()
    write_figures(path, figures)
    assert path.read_text() == json.dumps(figures, indent=1, sort_keys=True) + "\n"
    assert read_figures(path) == figures
    assert [item.name for item in path.parent.iterdir()] == [path.name]


@pytest.mark.parametrize("text", ['{"tau": 0.0123', "", '["tau"]', '{"tau": NaN}'])
def test_read_figures_refused(tmp_path, text):
    path = tmp_path / "figures.json"
    path.write_text(text)
    with pytest.raises(AssemblyError, match=re.escape(str(path))):
        read_figures(path)


def test_read_figures_missing(tmp_path):
    path = tmp_path / "nokit.json"
    with pytest.raises(AssemblyError, match=re.escape(str(path))):
        read_figures(path)


def test_write_figures_refused(tmp_path):
    path = tmp_path / "figures.json"
    figures = committed_figures()
    figures["tau"] = float("nan")
    with pytest.raises(AssemblyError, match=re.escape(str(path))):
        write_figures(path, figures)
    with pytest.raises(AssemblyError, match=re.escape(str(path))):
        write_figures(path, [figures])
    assert list(tmp_path.iterdir()) == []
