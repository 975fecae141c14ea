import copy
import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from effort.header import read_header
from effort.kit import Kit
from effort.liberty import DELAY_TABLES, POWER_TABLES, read_back, read_comment_lines, write_library

LIBRARY = "effort_ss_100C_1v60"
CORNER = {"name": "ss_100C_1v60", "process": 1.0, "voltage": 1.6, "temperature": 100.0}

INV_T = [0.012, 0.07, 0.35, 1.4]  # ns
INV_C = [0.0006, 0.0045, 0.031]  # pF
AOI_T = [0.015, 0.2, 1.2]
AOI_C = [0.0007, 0.002, 0.006, 0.017, 0.048]


def plane(transitions, loads, base, per_ns, per_pf, twist):
    """Made-up table rising in both axes with a cross term, so all four corners differ."""
    return [[round(base + per_ns * t + per_pf * c + twist * t * c, 7) for c in loads] for t in transitions]


def inverter():
    t, c = INV_T, INV_C
    return {
        "cell": "sky130_fd_sc_hd__inv_1",
        "area": 3.7536,
        "index_1": t,
        "index_2": c,
        "pins": {
            "A": {"direction": "input", "rise_capacitance": 0.00241, "fall_capacitance": 0.00227},
            "Y": {"direction": "output", "function": "(!A)", "max_capacitance": 0.0731, "max_transition": 1.47},
        },
        "timing": [{
            "pin": "Y", "related_pin": "A", "timing_sense": "negative_unate", "timing_type": "combinational",
            "when": None, "sdf_cond": None,
            "cell_rise": plane(t, c, 0.021, 0.31, 6.4, 0.9),
            "rise_transition": plane(t, c, 0.017, 0.52, 11.3, 1.7),
            "cell_fall": plane(t, c, 0.015, 0.24, 3.9, 0.6),
            "fall_transition": plane(t, c, 0.011, 0.47, 6.1, 1.1),
        }],
        "internal_power": [{
            "pin": "Y", "related_pin": "A", "when": None,
            "rise_power": plane(t, c, 0.0021, 0.0013, 0.021, 0.004),
            "fall_power": plane(t, c, 0.0018, 0.0017, 0.012, 0.003),
        }],
        "leakage": [{"when": "A", "value": 0.00134}, {"when": "!A", "value": 0.00412}],
        "cell_leakage_power": 0.00273,
    }


def aoi():
    t, c = AOI_T, AOI_C
    when_b = [
        ("A1_N&!A2_N&B2", "A1_N == 1'b1 && A2_N == 1'b0 && B2 == 1'b1"),
        ("!A1_N&A2_N&B2", "A1_N == 1'b0 && A2_N == 1'b1 && B2 == 1'b1"),
    ]
    arcs = []
    for k, (when, sdf_cond) in enumerate(when_b):
        arcs.append({
            "pin": "Y", "related_pin": "B1", "timing_sense": "negative_unate", "timing_type": "combinational",
            "when": when, "sdf_cond": sdf_cond,
            "cell_rise": plane(t, c, 0.041 + 0.003 * k, 0.28, 9.2, 1.3),
            "rise_transition": plane(t, c, 0.033 + 0.002 * k, 0.49, 17.5, 2.1),
            "cell_fall": plane(t, c, 0.027 + 0.004 * k, 0.19, 4.8, 0.7),
            "fall_transition": plane(t, c, 0.019 + 0.001 * k, 0.38, 7.7, 1.4),
        })
    arcs.append({
        "pin": "Y", "related_pin": "B1", "timing_sense": "negative_unate", "timing_type": "combinational",
        "when": None, "sdf_cond": None,
        "cell_rise": plane(t, c, 0.0445, 0.281, 9.25, 1.31),
        "rise_transition": plane(t, c, 0.0352, 0.492, 17.6, 2.12),
        "cell_fall": plane(t, c, 0.0313, 0.193, 4.83, 0.72),
        "fall_transition": plane(t, c, 0.0203, 0.384, 7.71, 1.43),
    })
    arcs.append({  # only the rising tables, to cover absent ones
        "pin": "Y", "related_pin": "A1_N", "timing_sense": "positive_unate", "timing_type": "combinational",
        "when": None, "sdf_cond": None,
        "cell_rise": plane(t, c, 0.083, 0.36, 9.4, 1.2),
        "rise_transition": plane(t, c, 0.036, 0.45, 17.9, 2.3),
    })
    return {
        "cell": "sky130_fd_sc_hd__a2bb2oi_1",
        "area": 8.7584,
        "index_1": t,
        "index_2": c,
        "pins": {
            "A1_N": {"direction": "input", "rise_capacitance": 0.00251, "fall_capacitance": 0.00233},
            "A2_N": {"direction": "input", "rise_capacitance": 0.00262, "fall_capacitance": 0.00239},
            "B1": {"direction": "input", "rise_capacitance": 0.00244, "fall_capacitance": 0.00228},
            "B2": {"direction": "input", "rise_capacitance": 0.00256, "fall_capacitance": 0.00241},
            "Y": {"direction": "output", "function": "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)",
                  "max_capacitance": 0.0683, "max_transition": 1.49},
        },
        "timing": arcs,
        "internal_power": [
            {"pin": "Y", "related_pin": "B1", "when": "A1_N&!A2_N&B2",
             "rise_power": plane(t, c, 0.0031, 0.0021, 0.017, 0.005),
             "fall_power": plane(t, c, 0.0026, 0.0024, 0.011, 0.002)},
            {"pin": "Y", "related_pin": "B1", "when": None,
             "rise_power": plane(t, c, 0.0033, 0.0022, 0.018, 0.006),
             "fall_power": plane(t, c, 0.0028, 0.0025, 0.013, 0.003)},
        ],
        "leakage": [
            {"when": "!A1_N&!A2_N&!B1&!B2", "value": 0.00307},
            {"when": "A1_N&A2_N&B1&B2", "value": 0.00291},
            {"when": "A1_N&!A2_N&!B1&B2", "value": 0.0000352},
        ],
        "cell_leakage_power": 0.00317,
    }


@pytest.fixture(scope="module")
def header():
    return read_header(Kit().liberty("tt_025C_1v80"))


@pytest.fixture(scope="module")
def cells():
    return [inverter(), aoi()]


@pytest.fixture(scope="module")
def written(tmp_path_factory, header, cells):
    path = tmp_path_factory.mktemp("lib") / f"{LIBRARY}.lib"
    write_library(path, LIBRARY, CORNER, header, copy.deepcopy(cells))
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def complaints(output):
    return [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]


def test_tables_are_made_up_and_corners_differ(cells):
    for cell in cells:
        for arc in cell["timing"] + cell["internal_power"]:
            for key, values in arc.items():
                if isinstance(values, list):
                    corners = [values[0][0], values[0][-1], values[-1][0], values[-1][-1]]
                    assert len(set(corners)) == 4, (cell["cell"], key)


# TOOLS READ IT
def run_sta(path, tmp_path, commands=()):
    script = tmp_path / "read.tcl"
    script.write_text("\n".join([f"read_liberty {path}", *commands]) + "\n")
    result = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not complaints(output), output
    return output


def test_sta_reads(written, tmp_path):
    output = run_sta(written, tmp_path, [
        f"report_lib_cell {LIBRARY}/sky130_fd_sc_hd__inv_1",
        f"report_lib_cell {LIBRARY}/sky130_fd_sc_hd__a2bb2oi_1",
    ])
    assert "sky130_fd_sc_hd__a2bb2oi_1" in output

    # every group on (Y, B1) must have become an arc set of its own
    assert len(re.findall(r"^\s*B1 -> Y", output, re.MULTILINE)) == 3, output
    assert len(re.findall(r"^\s*A1_N -> Y", output, re.MULTILINE)) == 1, output


def test_yosys_reads(written):
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {written}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not complaints(output), output
    assert "Imported 2 cell types" in output, output


# CONTENT
def test_first_line(written):
    first = written.read_text().splitlines()[0]
    assert first.startswith("/*") and first.endswith("*/")
    assert "effort" in first and LIBRARY in first


def test_header_and_corner(written, header):
    library = parse_liberty(written.read_text())
    assert library.args[0] == LIBRARY
    assert library["delay_model"] == "table_lookup"
    for field in dataclasses.fields(header):
        if field.name.startswith("nom_"):
            continue
        value = getattr(header, field.name)
        if field.name == "capacitive_load_unit":
            assert [float(library[field.name][0]), library[field.name][1]] == [value[0], value[1]]
        elif isinstance(value, str):
            assert library[field.name] == value, field.name
        else:
            assert float(library[field.name]) == value, field.name

    # nominal values and rails follow the corner, not the kit header
    assert float(library["nom_voltage"]) == 1.6
    assert float(library["nom_temperature"]) == 100.0
    assert float(library["nom_process"]) == 1.0
    assert library["default_operating_conditions"] == "ss_100C_1v60"
    conditions = library.get_group("operating_conditions", "ss_100C_1v60")
    assert (float(conditions["voltage"]), float(conditions["temperature"])) == (1.6, 100.0)
    rails = {str(item[0].value): float(item[1]) for item in library.get_attributes("voltage_map")}
    assert rails == {"VPWR": 1.6, "VGND": 0.0, "VPB": 1.6, "VNB": 0.0}

    templates = {str(group.args[0].value) for group in library.groups if group.group_name.endswith("template")}
    assert templates == {"delay_template_4x3", "delay_template_3x5", "power_template_4x3", "power_template_3x5"}


def test_pins_and_rails(written):
    library = parse_liberty(written.read_text())
    cell = library.get_group("cell", "sky130_fd_sc_hd__a2bb2oi_1")
    kinds = {str(group.args[0].value): (group["pg_type"], group["voltage_name"]) for group in cell.get_groups("pg_pin")}
    assert kinds == {"VPWR": ("primary_power", "VPWR"), "VGND": ("primary_ground", "VGND"),
                     "VPB": ("nwell", "VPB"), "VNB": ("pwell", "VNB")}
    for pin in cell.get_groups("pin"):
        assert pin["related_power_pin"] == "VPWR" and pin["related_ground_pin"] == "VGND"
    a1 = cell.get_group("pin", "A1_N")
    assert float(a1["capacitance"]) == pytest.approx((0.00251 + 0.00233) / 2, rel=1e-9)

    timing = cell.get_group("pin", "Y").get_groups("timing")
    has_when = [bool(group.get_attributes("when")) for group in timing]
    assert has_when == sorted(has_when), "a timing group with when precedes one without"
    assert timing[0].get_group("cell_rise")["index_1"][0] == "0.015, 0.2, 1.2"


def expected_order(cell, key):
    entries = []
    for pin in cell["pins"]:
        mine = [entry for entry in cell[key] if entry["pin"] == pin]
        entries += [entry for entry in mine if entry["when"] is None] + [entry for entry in mine if entry["when"] is not None]
    return entries


def same(found, expected, where="cell"):
    if isinstance(expected, dict):
        assert set(found) == set(expected), (where, set(found) ^ set(expected))
        for key in expected:
            same(found[key], expected[key], f"{where}.{key}")
    elif isinstance(expected, list):
        assert len(found) == len(expected), where
        for k, (a, b) in enumerate(zip(found, expected)):
            same(a, b, f"{where}[{k}]")
    elif isinstance(expected, float):
        assert found == pytest.approx(expected, rel=1e-9, abs=0.0), where
    else:
        assert found == expected, where


def with_mean(pins):
    """Pins as read back, which keeps the printed mean capacitance beside rise and fall."""
    result = copy.deepcopy(pins)
    for entry in result.values():
        if "rise_capacitance" in entry:
            entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2.0
    return result


def test_read_back(written, cells):
    found = read_back(written)
    assert [cell["cell"] for cell in found] == [cell["cell"] for cell in cells]
    for got, cell in zip(found, cells):
        expected = dict(cell, pins=with_mean(cell["pins"]), timing=expected_order(cell, "timing"),
                        internal_power=expected_order(cell, "internal_power"))
        same(got, expected, cell["cell"])


def test_units_follow_header(tmp_path, header, cells):
    small = dataclasses.replace(header, time_unit="1ps", capacitive_load_unit=(1.0, "ff"), leakage_power_unit="1pW",
                                voltage_unit="1mV")
    path = tmp_path / "small_units.lib"
    write_library(path, LIBRARY, CORNER, small, copy.deepcopy(cells))
    library = parse_liberty(path.read_text())
    inv = library.get_group("cell", "sky130_fd_sc_hd__inv_1")
    arc = inv.get_group("pin", "Y").get_group("timing")
    table = arc.get_group("cell_rise")
    assert table["index_1"][0] == "12, 70, 350, 1400"  # ps
    assert table["index_2"][0] == "0.6, 4.5, 31"  # fF
    assert float(table["values"][0].value.split(",")[0]) == pytest.approx(1e3 * cells[0]["timing"][0]["cell_rise"][0][0])
    power = inv.get_group("pin", "Y").get_group("internal_power").get_group("rise_power")
    # energy is in fF times mV squared, which is 1e-21 J
    assert float(power["values"][0].value.split(",")[0]) == pytest.approx(1e9 * cells[0]["internal_power"][0]["rise_power"][0][0])
    assert float(inv["cell_leakage_power"]) == pytest.approx(1e3 * 0.00273)  # pW
    assert float(library["nom_voltage"]) == pytest.approx(1600.0)
    rails = {str(item[0].value): float(item[1]) for item in library.get_attributes("voltage_map")}
    assert rails == pytest.approx({"VPWR": 1600.0, "VGND": 0.0, "VPB": 1600.0, "VNB": 0.0})
    assert float(library["default_max_transition"]) == header.default_max_transition

    found = read_back(path)
    same(found[0]["timing"], cells[0]["timing"])
    same(found[0]["internal_power"], cells[0]["internal_power"])
    same(found[0]["pins"], with_mean(cells[0]["pins"]))
    run_sta(path, tmp_path)


# ROUND TRIP
COMMITTED = Path(__file__).resolve().parents[1] / "lib" / "tt_025C_1v80" / "effort_tt_025C_1v80.lib"
TT = {"name": "tt_025C_1v80", "process": 1.0, "voltage": 1.8, "temperature": 25.0}
SAMPLE_COMMENT = ["sample: sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2i_2", "*"]


def tristate():
    t, c = INV_T, INV_C
    return {
        "cell": "sky130_fd_sc_hd__ebufn_1",
        "area": 10.0096,
        "index_1": t,
        "index_2": c,
        "pins": {
            "A": {"direction": "input", "rise_capacitance": 0.00175, "fall_capacitance": 0.00168},
            "TE_B": {"direction": "input", "rise_capacitance": 0.00301, "fall_capacitance": 0.00288},
            "Z": {"direction": "output", "function": "A", "three_state": "TE_B", "max_capacitance": 0.118,
                  "max_transition": 1.5, "rise_capacitance": 0.00112, "fall_capacitance": 0.00109},
        },
        "timing": [
            {"pin": "Z", "related_pin": "A", "timing_sense": "positive_unate", "timing_type": "combinational",
             "when": None, "sdf_cond": None,
             "cell_rise": plane(t, c, 0.052, 0.27, 5.9, 0.8),
             "rise_transition": plane(t, c, 0.021, 0.33, 10.8, 1.6),
             "cell_fall": plane(t, c, 0.061, 0.22, 4.1, 0.5),
             "fall_transition": plane(t, c, 0.018, 0.29, 6.6, 1.2)},
            {"pin": "Z", "related_pin": "TE_B", "timing_sense": "negative_unate", "timing_type": "three_state_enable",
             "when": "A", "sdf_cond": "A == 1'b1",
             "cell_rise": plane(t, c, 0.071, 0.31, 6.2, 0.9),
             "rise_transition": plane(t, c, 0.024, 0.35, 11.1, 1.7)},
            {"pin": "Z", "related_pin": "TE_B", "timing_sense": "positive_unate", "timing_type": "three_state_disable",
             "when": None, "sdf_cond": None,
             "cell_fall": plane(t, c, 0.043, 0.18, 0.9, 0.2),
             "fall_transition": 0.0},
        ],
        "internal_power": [{
            "pin": "Z", "related_pin": "A", "when": "!TE_B",
            "rise_power": plane(t, c, 0.0024, 0.0015, 0.019, 0.004),
            "fall_power": plane(t, c, 0.0019, 0.0016, 0.014, 0.002),
        }],
        "leakage": [
            {"when": "A&!TE_B", "value": 0.00622},
            {"when": "TE_B", "value": -0.0},  # printed as 0, because the parser reads "-0" back without its sign
        ],
        "cell_leakage_power": 0.00311,
    }


def times(value, factor):
    return [times(item, factor) for item in value] if isinstance(value, list) else value * factor


def many_digits(cell):
    """The cell with every table value, capacitance and leakage carried to a full double."""
    cell = copy.deepcopy(cell)
    for entry in cell["pins"].values():
        for key, factor in (("rise_capacitance", math.pi / 3.1), ("fall_capacitance", math.e / 2.7),
                            ("max_capacitance", math.sqrt(2.0) / 1.4)):
            if key in entry:
                entry[key] *= factor
    for arc in cell["timing"] + cell["internal_power"]:
        for key in DELAY_TABLES + POWER_TABLES:
            if key in arc:
                arc[key] = times(arc[key], math.sqrt(3.0) / 1.7)
    for entry in cell["leakage"]:
        entry["value"] *= math.log(3.0)
    cell["cell_leakage_power"] *= math.log(3.0)
    return cell


def small_units(header):
    return dataclasses.replace(header, time_unit="1ps", capacitive_load_unit=(1.0, "ff"), leakage_power_unit="1pW",
                               voltage_unit="1mV")


def moved_means(path):
    """Pins whose printed capacitance is not the mean of their printed rise and fall, printed again."""
    moved = []
    for cell in parse_liberty(path.read_text()).get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if pin.get_attributes("capacitance"):
                mean = (float(pin["rise_capacitance"]) + float(pin["fall_capacitance"])) / 2.0
                if f"{mean:.10g}" != f"{float(pin['capacitance']):.10g}":
                    moved.append(pin.args[0].value)
    return moved


@pytest.mark.parametrize("units", ["kit", "small"])
def test_round_trip_is_exact(tmp_path, header, units):
    header = header if units == "kit" else small_units(header)
    first = tmp_path / "first.lib"
    write_library(first, LIBRARY, CORNER, header, [many_digits(aoi()), many_digits(tristate())],
                  comment_lines=SAMPLE_COMMENT)
    assert moved_means(first), "no pin has a mean capacitance that the printed rise and fall do not give"

    again = tmp_path / "again.lib"
    write_library(again, LIBRARY, CORNER, header, read_back(first), comment_lines=read_comment_lines(first))
    assert again.read_text() == first.read_text()


def test_committed_library_round_trip(tmp_path, header):
    again = tmp_path / COMMITTED.name
    write_library(again, "effort_tt_025C_1v80", TT, header, read_back(COMMITTED),
                  comment_lines=read_comment_lines(COMMITTED))
    assert again.read_text() == COMMITTED.read_text()


def test_read_back_keeps_three_state_and_conditions(tmp_path, header):
    path = tmp_path / "tristate.lib"
    write_library(path, LIBRARY, CORNER, header, [tristate()])
    cell = tristate()
    expected = dict(cell, pins=with_mean(cell["pins"]), timing=expected_order(cell, "timing"),
                    internal_power=expected_order(cell, "internal_power"))
    found = read_back(path)
    same(found[0], expected, cell["cell"])
    assert found[0]["pins"]["Z"]["three_state"] == "TE_B"
    assert [arc["sdf_cond"] for arc in found[0]["timing"]] == [None, None, "A == 1'b1"]
    assert [entry["when"] for entry in found[0]["leakage"]] == ["A&!TE_B", "TE_B"]
    run_sta(path, tmp_path)


def test_read_back_keeps_printed_mean(tmp_path, header):
    path = tmp_path / "digits.lib"
    write_library(path, LIBRARY, CORNER, header, [many_digits(aoi())])
    library = parse_liberty(path.read_text())
    printed = {pin.args[0].value: float(pin["capacitance"])
               for pin in library.get_group("cell", "sky130_fd_sc_hd__a2bb2oi_1").get_groups("pin")
               if pin.get_attributes("capacitance")}
    found = read_back(path)[0]["pins"]
    assert {pin: entry["capacitance"] for pin, entry in found.items() if "capacitance" in entry} == printed


def test_kept_capacitance_must_be_the_mean(tmp_path, header):
    cells = [inverter()]
    cells[0]["pins"]["A"]["capacitance"] = 0.00241  # the rise value
    with pytest.raises(ValueError, match=r"sky130_fd_sc_hd__inv_1 pin A: capacitance .* is not the mean"):
        write_library(tmp_path / "bad.lib", LIBRARY, CORNER, header, cells)

    cells[0]["pins"]["A"]["capacitance"] = 0.00234
    del cells[0]["pins"]["A"]["rise_capacitance"]
    with pytest.raises(ValueError, match="sky130_fd_sc_hd__inv_1 pin A: no rise_capacitance"):
        write_library(tmp_path / "bad.lib", LIBRARY, CORNER, header, cells)

    cells = [inverter()]
    cells[0]["pins"]["A"]["capacitance"] = 0.0023400000004  # within the rounding of printed values
    path = write_library(tmp_path / "good.lib", LIBRARY, CORNER, header, cells)
    assert "capacitance : 0.00234;" in path.read_text()


@pytest.mark.parametrize("old, new, message", [
    ('cell ("sky130_fd_sc_hd__inv_1") {\n', 'cell ("sky130_fd_sc_hd__inv_1") {\n        dont_use : true;\n',
     "dont_use"),
    ('direction : "input";\n', 'direction : "input";\n            clock : "false";\n', "clock is written only as true"),
    ('direction : "input";\n', 'direction : "input";\n            is_pad : true;\n', "is_pad"),
    ('timing_type : "combinational";\n', 'timing_type : "combinational";\n                fpga_arc : "x";\n',
     "fpga_arc"),
    ('related_power_pin : "VPWR";', 'related_power_pin : "VPB";', "related_power_pin is not VPWR"),
    ('pg_type : "nwell";', 'pg_type : "pwell";', "pg_pin"),
    ('values ("', 'valuse ("', "valuse"),
    ('area : 3.7536;', 'area : "3.7536";', "area '3.7536' is not a number"),
    ('time_unit : "1ns";', 'time_unit : "1 parsec";', "not a Liberty unit"),
])
def test_read_back_refuses_edited_library(tmp_path, written, old, new, message):
    text = written.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        read_back(path)


# COMMENT LINES
def test_comment_lines(tmp_path, header):
    lines = ["sample: sky130_fd_sc_hd__inv_1", "*", "", "a /* b", "ends in *", "/ starts", "  padded  "]
    path = tmp_path / "commented.lib"
    write_library(path, LIBRARY, CORNER, header, [inverter()], comment_lines=lines)
    top = path.read_text().splitlines()[:len(lines) + 3]
    assert top == [f"/* {LIBRARY}: generated by effort from ngspice runs; do not edit",
                   *("   " + line for line in lines), " */", f'library ("{LIBRARY}") {{']
    assert read_comment_lines(path) == [line.strip() for line in lines]
    assert [cell["cell"] for cell in read_back(path)] == ["sky130_fd_sc_hd__inv_1"]
    run_sta(path, tmp_path)


def test_without_comment_lines_the_first_line_stays(written):
    assert written.read_text().splitlines()[0] == f"/* {LIBRARY}: generated by effort from ngspice runs; do not edit */"
    assert read_comment_lines(written) == []


@pytest.mark.parametrize("line", ["*/", "ends */", "*/ starts", "two\nlines", "carriage\rreturn"])
def test_comment_line_refused(tmp_path, header, line):
    path = tmp_path / "bad.lib"
    with pytest.raises(ValueError, match="comment line"):
        write_library(path, LIBRARY, CORNER, header, [inverter()], comment_lines=["fine", line])
    assert not path.exists()


def test_comment_lines_as_one_string(tmp_path, header):
    with pytest.raises(ValueError, match="comment_lines"):
        write_library(tmp_path / "bad.lib", LIBRARY, CORNER, header, [inverter()], comment_lines="one line")


TITLE = f"/* {LIBRARY}: generated by effort from ngspice runs; do not edit"


@pytest.mark.parametrize("text, message", [
    (f'library ("{LIBRARY}") {{\n}}\n', "does not begin"),
    (f'/* {LIBRARY}: from another generator */\nlibrary ("{LIBRARY}") {{\n}}\n', "does not begin"),
    ("", "does not begin"),
    (f'{TITLE}\n   open\nlibrary ("{LIBRARY}") {{\n}}\n', "never closed"),
    (f'{TITLE}\n   closed inline */\nlibrary ("{LIBRARY}") {{\n}}\n', "not on a line of its own"),
])
def test_read_comment_lines_refuses(tmp_path, text, message):
    path = tmp_path / "other.lib"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_comment_lines(path)


def test_read_comment_lines_of_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="nokit.lib"):
        read_comment_lines(tmp_path / "nokit.lib")


# MISSING AND GARBLED INPUTS
def broken(change):
    cells = [inverter(), aoi()]
    change(cells)
    return cells


def wrong_shape(cells):
    cells[1]["timing"][2]["cell_fall"] = [row[:-1] for row in cells[1]["timing"][2]["cell_fall"]]


def short_table(cells):
    cells[0]["timing"][0]["rise_transition"] = cells[0]["timing"][0]["rise_transition"][:-1]


def no_direction(cells):
    del cells[1]["pins"]["B2"]["direction"]


def nan_value(cells):
    cells[0]["timing"][0]["cell_fall"][2][1] = math.nan


def nan_power(cells):
    cells[1]["internal_power"][0]["fall_power"][0][3] = math.nan


def infinite_capacitance(cells):
    cells[0]["pins"]["A"]["rise_capacitance"] = math.inf


def no_fall_capacitance(cells):
    del cells[1]["pins"]["A2_N"]["fall_capacitance"]


def no_function(cells):
    del cells[0]["pins"]["Y"]["function"]


def unknown_related(cells):
    cells[1]["timing"][3]["related_pin"] = "C1"


def unknown_when(cells):
    cells[1]["timing"][0]["when"] = "A1_N&C1"


def bad_sense(cells):
    cells[0]["timing"][0]["timing_sense"] = "negative"


def no_tables(cells):
    for key in ("cell_rise", "rise_transition"):
        del cells[1]["timing"][3][key]


def misspelt_table(cells):
    cells[0]["timing"][0]["cell_rsie"] = cells[0]["timing"][0].pop("cell_rise")


@pytest.mark.parametrize("change, cell, pin", [
    (wrong_shape, "sky130_fd_sc_hd__a2bb2oi_1", "Y"),
    (short_table, "sky130_fd_sc_hd__inv_1", "Y"),
    (no_direction, "sky130_fd_sc_hd__a2bb2oi_1", "B2"),
    (nan_value, "sky130_fd_sc_hd__inv_1", "Y"),
    (nan_power, "sky130_fd_sc_hd__a2bb2oi_1", "Y"),
    (infinite_capacitance, "sky130_fd_sc_hd__inv_1", "A"),
    (no_fall_capacitance, "sky130_fd_sc_hd__a2bb2oi_1", "A2_N"),
    (no_function, "sky130_fd_sc_hd__inv_1", "Y"),
    (unknown_related, "sky130_fd_sc_hd__a2bb2oi_1", "Y"),
    (unknown_when, "sky130_fd_sc_hd__a2bb2oi_1", "Y"),
    (bad_sense, "sky130_fd_sc_hd__inv_1", "Y"),
    (no_tables, "sky130_fd_sc_hd__a2bb2oi_1", "Y"),
    (misspelt_table, "sky130_fd_sc_hd__inv_1", "Y"),
])
def test_bad_input(tmp_path, header, change, cell, pin):
    path = tmp_path / "bad.lib"
    with pytest.raises(ValueError, match=rf"{cell} pin {pin}\b"):
        write_library(path, LIBRARY, CORNER, header, broken(change))
    assert not path.exists()


def test_bad_index(tmp_path, header):
    cells = [inverter()]
    cells[0]["index_2"] = [0.0006, 0.0045, 0.0045]
    with pytest.raises(ValueError, match="sky130_fd_sc_hd__inv_1 index_2"):
        write_library(tmp_path / "bad.lib", LIBRARY, CORNER, header, cells)


def test_bad_corner(tmp_path, header):
    corner = dict(CORNER)
    del corner["voltage"]
    with pytest.raises(ValueError, match="voltage"):
        write_library(tmp_path / "bad.lib", LIBRARY, corner, header, [inverter()])


def test_cell_without_arcs(tmp_path, header):
    cells = [inverter()]
    cells[0]["timing"] = []
    with pytest.raises(ValueError, match="sky130_fd_sc_hd__inv_1: no timing"):
        write_library(tmp_path / "bad.lib", LIBRARY, CORNER, header, cells)


# A DISABLED OUTPUT'S TRANSITION
def test_disable_transition_is_a_scalar_zero(tmp_path, header):
    path = tmp_path / "tristate.lib"
    write_library(path, LIBRARY, CORNER, header, [tristate()])
    text = path.read_text()
    assert 'fall_transition ("scalar") {' in text and 'values ("0");' in text
    disable = [arc for arc in read_back(path)[0]["timing"] if arc["timing_type"] == "three_state_disable"][0]
    assert disable["fall_transition"] == 0.0 and isinstance(disable["cell_fall"], list)


@pytest.mark.parametrize("value", [0.001, [[0.0] * 3] * 3, "0"])
def test_disable_transition_other_than_zero_is_refused(tmp_path, header, value):
    cell = tristate()
    cell["timing"][2]["fall_transition"] = value
    with pytest.raises(ValueError, match="fall_transition"):
        write_library(tmp_path / "tristate.lib", LIBRARY, CORNER, header, [cell])


def test_scalar_table_with_two_values_is_refused(tmp_path, header):
    path = tmp_path / "tristate.lib"
    write_library(path, LIBRARY, CORNER, header, [tristate()])
    path.write_text(path.read_text().replace('values ("0");', 'values ("0, 0");'))
    with pytest.raises(ValueError, match="one value"):
        read_back(path)


# A FLIP-FLOP
FLOP_T = [0.01, 0.1, 1.5]
FLOP_C = [0.0005, 0.01, 0.16]
CONSTRAINT_CLK = [0.01, 0.5, 1.5]
CONSTRAINT_D = [0.01, 0.3, 1.5]


def flop():
    t, c = FLOP_T, FLOP_C
    constraint = lambda base, per_clk, per_d: [[round(base + per_clk * a + per_d * b + 0.01 * a * b, 7)
                                                for b in CONSTRAINT_D] for a in CONSTRAINT_CLK]
    return {
        "cell": "sky130_fd_sc_hd__dfxtp_1",
        "area": 20.0192,
        "index_1": t,
        "index_2": c,
        "ff": {"state": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"},
        "pins": {
            "CLK": {"direction": "input", "clock": True, "rise_capacitance": 0.00187, "fall_capacitance": 0.00171},
            "D": {"direction": "input", "rise_capacitance": 0.00167, "fall_capacitance": 0.00168},
            "Q": {"direction": "output", "function": "IQ", "max_capacitance": 0.162, "max_transition": 1.5},
        },
        "timing": [
            {"pin": "Q", "related_pin": "CLK", "timing_sense": None, "timing_type": "rising_edge",
             "when": None, "sdf_cond": None,
             "cell_rise": plane(t, c, 0.28, 0.21, 5.1, 0.7), "rise_transition": plane(t, c, 0.03, 0.02, 9.8, 1.1),
             "cell_fall": plane(t, c, 0.31, 0.24, 3.9, 0.4), "fall_transition": plane(t, c, 0.025, 0.018, 6.1, 0.9)},
        ],
        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "when": None, "sdf_cond": None,
             "index_1": CONSTRAINT_CLK, "index_2": CONSTRAINT_D,
             "rise_constraint": constraint(0.08, -0.02, 0.21), "fall_constraint": constraint(0.15, -0.03, 0.27)},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "when": None, "sdf_cond": None,
             "index_1": CONSTRAINT_CLK, "index_2": CONSTRAINT_D,
             "rise_constraint": constraint(-0.04, 0.05, -0.11), "fall_constraint": constraint(-0.07, 0.09, -0.16)},
            {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "when": None, "sdf_cond": None,
             "index_1": CONSTRAINT_CLK, "rise_constraint": [0.21, 0.33, 0.61], "fall_constraint": [0.19, 0.3, 0.57]},
        ],
        "internal_power": [{"pin": "Q", "related_pin": "CLK", "when": None,
                            "rise_power": plane(t, c, 0.0091, 0.0011, 0.011, 0.002),
                            "fall_power": plane(t, c, 0.0087, 0.0013, 0.008, 0.001)}],
        "pin_power": [{"pin": "CLK", "when": None, "index_1": FLOP_T,
                       "rise_power": [0.0021, 0.0023, 0.0031], "fall_power": [0.0033, 0.0035, 0.0042]},
                      {"pin": "D", "when": None, "index_1": FLOP_T,
                       "rise_power": [0.0011, 0.0012, 0.0017], "fall_power": [0.0009, 0.001, 0.0016]}],
        "leakage": [{"when": "!CLK&!D&!Q", "value": 0.0081}, {"when": "CLK&D&Q", "value": 0.0084}],
        "cell_leakage_power": 0.00825,
    }


def test_flop_round_trip_and_tools_read_it(tmp_path, header):
    path = tmp_path / "flop.lib"
    write_library(path, LIBRARY, CORNER, header, [flop()])
    text = path.read_text()
    assert 'ff ("IQ","IQ_N") {' in text and 'clock : "true";' in text
    assert "constraint_template_3x3" in text and "constraint_template_3" in text and "power_template_3" in text
    cell = flop()
    expected = dict(cell, pins=with_mean(cell["pins"]), constraints=expected_order(cell, "constraints"))
    same(read_back(path)[0], expected, cell["cell"])
    output = run_sta(path, tmp_path, [f"report_lib_cell {LIBRARY}/sky130_fd_sc_hd__dfxtp_1"])
    assert "sky130_fd_sc_hd__dfxtp_1" in output
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0 and not complaints(result.stdout + result.stderr), result.stdout + result.stderr


def broken_flop(change):
    cell = flop()
    change(cell)
    return cell


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell["timing"][0].update(timing_sense="positive_unate"), "takes no timing_sense"),
    (lambda cell: cell["constraints"][0].update(pin="Q"), "pin 'Q' is not an input"),
    (lambda cell: cell["constraints"][2].update(index_2=CONSTRAINT_D), "one-dimensional"),
    (lambda cell: cell["constraints"][0].pop("index_2"), "two-dimensional"),
    (lambda cell: cell["constraints"][0].update(related_pin="D"), "relates D to D"),
    (lambda cell: cell["constraints"][0].update(timing_type="recovery_rising"), "is not one of"),
    (lambda cell: cell["constraints"][2].update(rise_constraint=[0.2, 0.3]), "values for index_2"),
    (lambda cell: cell["ff"].update(state=["IQ", "D"]), "names a pin"),
    (lambda cell: cell["ff"].update(next_state="E"), "names E"),
    (lambda cell: cell["pins"]["Q"].update(function="IQX"), "names IQX"),
    (lambda cell: cell["pins"]["Q"].update(clock=True), "clock must be True on an input"),
    (lambda cell: cell["pin_power"][0].update(pin="Q"), "on an input pin"),
])
def test_garbled_flop_is_refused(tmp_path, header, change, message):
    with pytest.raises(ValueError, match=message):
        write_library(tmp_path / "flop.lib", LIBRARY, CORNER, header, [broken_flop(change)])
