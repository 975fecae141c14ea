import dataclasses
import re
import time

import pytest

from effort.header import Header, HeaderError, read_header
from effort.kit import Kit

CORNER = "tt_025C_1v80"
HEADER_LINES = 162  # the kit's first cell group starts on line 163


@pytest.fixture(scope="module")
def kit_lib():
    return Kit().liberty(CORNER)


@pytest.fixture(scope="module")
def head_lines(kit_lib):
    with open(kit_lib) as stream:
        lines = [next(stream) for _ in range(HEADER_LINES)]
    assert not any(re.match(r"\s*cell\s*\(", line) for line in lines)
    return lines


def copy_without(tmp_path, lines, attribute):
    kept = [line for line in lines if not re.match(rf"\s*{attribute}\b", line)]
    assert len(kept) == len(lines) - 1, f"{attribute} is not on exactly one header line"
    path = tmp_path / f"no_{attribute}.lib"
    path.write_text("".join(kept))
    return path


def copy_with(tmp_path, lines, attribute, replacement):
    changed = [replacement + "\n" if re.match(rf"\s*{attribute}\b", line) else line for line in lines]
    assert changed != lines
    path = tmp_path / f"bad_{attribute}.lib"
    path.write_text("".join(changed))
    return path


def text_value(lines, attribute):
    for line in lines:
        match = re.match(rf"\s*{attribute}\s*:\s*\"?([^\";]+)\"?\s*;", line)
        if match:
            return match.group(1).strip()
    raise AssertionError(f"{attribute} not in the header text")


# KIT HEADER
def test_kit_header(kit_lib, head_lines, record_property):
    start = time.perf_counter()
    header = read_header(kit_lib)
    elapsed = time.perf_counter() - start
    record_property("header_read_s", elapsed)
    print(f"header of {kit_lib.name} read in {elapsed * 1e3:.1f} ms")

    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert getattr(header, name) == 50.0
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.default_max_transition == 1.5
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 25.0, 1.0)
    assert header.time_unit == "1ns"
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.leakage_power_unit == "1nW"
    assert header.pulling_resistance_unit == "1kohm"
    assert header.capacitive_load_unit == (1.0, "pf")

    # every parsed field against the kit's own text
    for field in dataclasses.fields(Header):
        value = getattr(header, field.name)
        if field.name == "capacitive_load_unit":
            line = next(line for line in head_lines if line.strip().startswith("capacitive_load_unit"))
            number, unit = re.search(r"\(\s*([\d.]+)\s*,\s*\"(\w+)\"\s*\)", line).groups()
            assert value == (float(number), unit)
        elif isinstance(value, str):
            assert value == text_value(head_lines, field.name)
        else:
            assert value == float(text_value(head_lines, field.name)), field.name


def test_scales(kit_lib):
    header = read_header(kit_lib)
    assert header.time_scale == pytest.approx(1e-9, rel=1e-12)
    assert header.capacitance_scale == pytest.approx(1e-12, rel=1e-12)
    assert header.leakage_power_scale == pytest.approx(1e-9, rel=1e-12)
    assert header.voltage_scale == 1.0
    assert header.current_scale == pytest.approx(1e-3, rel=1e-12)
    assert header.resistance_scale == pytest.approx(1e3, rel=1e-12)
    assert header.energy_scale == pytest.approx(1e-12, rel=1e-12)


def test_other_units(tmp_path, head_lines):
    lines = [line.replace('"1ns"', '"10ps"').replace('"1nW"', '"100pW"').replace('(1.0000000000, "pf")', '(10, "ff")')
             for line in head_lines]
    path = tmp_path / "units.lib"
    path.write_text("".join(lines))
    header = read_header(path)
    assert header.time_scale == pytest.approx(1e-11, rel=1e-12)
    assert header.leakage_power_scale == pytest.approx(1e-10, rel=1e-12)
    assert header.capacitance_scale == pytest.approx(1e-14, rel=1e-12)


def test_header_only_file(tmp_path, head_lines):
    path = tmp_path / "closed.lib"
    path.write_text("".join(head_lines) + "}\n")
    assert read_header(path).slew_derate_from_library == 1.0


# MISSING AND GARBLED
@pytest.mark.parametrize("attribute", [field.name for field in dataclasses.fields(Header)])
def test_missing_attribute(tmp_path, head_lines, attribute):
    path = copy_without(tmp_path, head_lines, attribute)
    with pytest.raises(HeaderError, match=attribute) as caught:
        read_header(path)
    assert path.name in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "nokit.lib"
    with pytest.raises(HeaderError, match="nokit.lib"):
        read_header(path)


@pytest.mark.parametrize("line", [
    'capacitive_load_unit(1.0000000000, "furlong");',
    'capacitive_load_unit("pf");',
    'capacitive_load_unit(0, "pf");',
    'capacitive_load_unit(1.0, "pf", 2);',
])
def test_garbled_load_unit(tmp_path, head_lines, line):
    path = copy_with(tmp_path, head_lines, "capacitive_load_unit", line)
    with pytest.raises(HeaderError, match="capacitive_load_unit"):
        read_header(path)


@pytest.mark.parametrize("attribute, line", [
    ("time_unit", 'time_unit : "7ns";'),
    ("leakage_power_unit", 'leakage_power_unit : "1nV";'),
    ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_rise : 100.5;"),
    ("slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_fall : -0.5;"),
    ("slew_derate_from_library", "slew_derate_from_library : 1.01;"),
    ("slew_derate_from_library", "slew_derate_from_library : 0.0;"),
    ("input_threshold_pct_rise", 'input_threshold_pct_rise : "half";'),
    ("default_max_transition", "default_max_transition : 0;"),
])
def test_bad_value(tmp_path, head_lines, attribute, line):
    path = copy_with(tmp_path, head_lines, attribute, line)
    with pytest.raises(HeaderError, match=attribute):
        read_header(path)


def test_limits_inclusive(tmp_path, head_lines):
    lines = [re.sub(r"slew_upper_threshold_pct_rise : .*;", "slew_upper_threshold_pct_rise : 100;", line)
             for line in head_lines]
    path = tmp_path / "edge.lib"
    path.write_text("".join(lines))
    assert read_header(path).slew_upper_threshold_pct_rise == 100.0


def test_crossed_slew_thresholds(tmp_path, head_lines):
    path = copy_with(tmp_path, head_lines, "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_rise : 80.0;")
    with pytest.raises(HeaderError, match="slew_lower_threshold_pct_rise"):
        read_header(path)


def test_repeated_attribute(tmp_path, head_lines):
    path = tmp_path / "twice.lib"
    path.write_text("".join(head_lines + ["    nom_voltage : 1.6;\n"]))
    with pytest.raises(HeaderError, match="nom_voltage"):
        read_header(path)


def test_unparsable_header(tmp_path, head_lines):
    path = tmp_path / "broken.lib"
    path.write_text("".join(head_lines[:40] + ["    time_unit : ;\n", "    }\n"] + head_lines[40:]))
    with pytest.raises(HeaderError, match="broken.lib"):
        read_header(path)
