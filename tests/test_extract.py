import os
import re
import stat
from collections import Counter

import pytest

from effort.extract import (
    ExtractError,
    _reorder_ports,
    check_netlists,
    compare,
    extract_all,
    extract_cell,
    read_netlist,
    run_netgen,
    spice_number,
    write_plain,
)
from effort.kit import Kit, KitError

CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__mux2i_2"]
MUX = "sky130_fd_sc_hd__mux2i_2"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    """Both cells extracted once, with the .ext files of the kit's mag folder listed before and after."""
    build = tmp_path_factory.mktemp("build")
    before = set(kit.mag_dir.glob("*.ext"))
    extracted = {cell: extract_cell(cell, build, kit) for cell in CELLS}
    plain = {cell: write_plain(cell, build, kit) for cell in CELLS}
    after = set(kit.mag_dir.glob("*.ext"))
    return build, extracted, plain, after - before


def fake_tool(folder, name, body):
    """An executable shell script standing in for a tool on PATH."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return path


# EXTRACTION OF REAL CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_ports_follow_the_kit(built, kit, cell):
    _, extracted, _, _ = built
    netlist = read_netlist(extracted[cell], cell)
    assert netlist.ports == kit.ports(cell)
    first = extracted[cell].read_text().splitlines()
    subckt = next(line for line in first if line.startswith(".subckt"))
    assert subckt.split() == [".subckt", cell] + kit.ports(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_netlist_is_self_contained(built, cell):
    _, extracted, _, _ = built
    text = extracted[cell].read_text()
    assert len(re.findall(r"^\.subckt ", text, re.MULTILINE | re.IGNORECASE)) == 1
    assert len(re.findall(r"^\.ends", text, re.MULTILINE | re.IGNORECASE)) == 1
    assert not re.search(r"^\.(include|inc|lib)\b", text, re.MULTILINE | re.IGNORECASE)
    assert "$" not in text.replace("#", "")  # Magic's '$ **FLOATING' comments are gone


@pytest.mark.parametrize("cell", CELLS)
def test_capacitors_present_and_small(built, cell):
    # the 'extract no all' + 'extract do capacitance' mistake gave ~8.8 fF per node on inv_1
    _, extracted, _, _ = built
    netlist = read_netlist(extracted[cell], cell)
    assert len(netlist.capacitors) >= 5
    values = [farads for _, _, _, farads in netlist.capacitors]
    assert all(0 <= value < 5e-15 for value in values), max(values)
    assert any(value > 0 for value in values)


@pytest.mark.parametrize("cell", CELLS)
def test_devices_and_widths_match_the_kit(built, cell):
    _, extracted, plain, _ = built
    ext = read_netlist(extracted[cell], cell)
    ref = read_netlist(plain[cell], cell)
    assert ext.device_counts() == ref.device_counts()
    assert ext.device_counts() == Counter({
        "sky130_fd_sc_hd__inv_1": {"sky130_fd_pr__nfet_01v8": 1, "sky130_fd_pr__pfet_01v8_hvt": 1},
        MUX: {"sky130_fd_pr__nfet_01v8": 9, "sky130_fd_pr__pfet_01v8_hvt": 9},
    }[cell])
    ext_w, ref_w = ext.total_widths(), ref.total_widths()
    assert ext_w.keys() == ref_w.keys()
    for model in ext_w:
        assert ext_w[model] == pytest.approx(ref_w[model], abs=1e-9)
    if cell == "sky130_fd_sc_hd__inv_1":
        assert ref_w == pytest.approx({"sky130_fd_pr__nfet_01v8": 0.65, "sky130_fd_pr__pfet_01v8_hvt": 1.0})


@pytest.mark.parametrize("cell", CELLS)
def test_compare_passes(built, kit, cell, tmp_path):
    _, extracted, plain, _ = built
    compare(cell, extracted[cell], plain[cell], kit, tmp_path / "lvs")
    report = (tmp_path / "lvs" / f"{cell}.lvs.report").read_text()
    assert "Circuits match uniquely." in report


def test_no_ext_file_next_to_the_kit_layouts(built):
    build, _, _, new_ext = built
    assert new_ext == set()
    assert sorted(p.name for p in (build / "scratch" / str(os.getpid()) / "sky130_fd_sc_hd__inv_1").glob("*.ext")) == [
        "sky130_fd_sc_hd__inv_1.ext"]


def test_extract_all(kit, tmp_path):
    paths = extract_all(["sky130_fd_sc_hd__inv_1"], tmp_path, kit)
    assert paths == {"sky130_fd_sc_hd__inv_1": tmp_path / "extracted" / "sky130_fd_sc_hd__inv_1.spice"}
    assert (tmp_path / "plain" / "sky130_fd_sc_hd__inv_1.spice").read_text() == kit.plain_netlist(
        "sky130_fd_sc_hd__inv_1")


# FAULTS CAUGHT BY THE COMPARISON
def _modified_plain(plain, tmp_path, edit):
    lines = plain.read_text().splitlines()
    lines = edit(lines)
    path = tmp_path / "modified" / plain.name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _drop_device(lines):
    # X4 is in parallel with X7: netgen alone would only see a width (property) error
    return [line for line in lines if not line.startswith("X4 ")]


def _change_width(lines):
    return [re.sub(r"w=650000u", "w=700000u", line) if line.startswith("X0 ") else line for line in lines]


def _swap_ports(lines):
    tokens = lines[0].split()
    tokens[2], tokens[3] = tokens[3], tokens[2]
    return [" ".join(tokens)] + lines[1:]


@pytest.mark.parametrize("edit", [_drop_device, _change_width], ids=["device removed", "width changed"])
def test_compare_rejects_a_modified_kit_netlist(built, kit, tmp_path, edit):
    _, extracted, plain, _ = built
    modified = _modified_plain(plain[MUX], tmp_path, edit)
    assert modified.read_text() != plain[MUX].read_text()
    with pytest.raises(ExtractError, match=MUX):
        compare(MUX, extracted[MUX], modified, kit, tmp_path / "lvs")
    # each of the two checks catches it on its own
    with pytest.raises(ExtractError, match="sky130_fd_pr__"):
        check_netlists(MUX, extracted[MUX], modified, kit)
    with pytest.raises(ExtractError, match="netgen"):
        run_netgen(MUX, extracted[MUX], modified, kit, tmp_path / "netgen")


def test_compare_rejects_a_port_order_change(built, kit, tmp_path):
    _, extracted, plain, _ = built
    modified = _modified_plain(plain[MUX], tmp_path, _swap_ports)
    with pytest.raises(ExtractError, match="ports"):
        compare(MUX, extracted[MUX], modified, kit, tmp_path / "lvs")


def test_compare_rejects_another_cell(built, kit, tmp_path):
    _, extracted, plain, _ = built
    with pytest.raises(ExtractError):
        compare(MUX, extracted["sky130_fd_sc_hd__inv_1"], plain[MUX], kit, tmp_path / "lvs")


# TOOLS AND KIT MISSING OR FAILING
def test_unknown_cell_raises(kit, tmp_path):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1"):
        extract_cell("sky130_fd_sc_hd__nokit_1", tmp_path, kit)
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1"):
        write_plain("sky130_fd_sc_hd__nokit_1", tmp_path, kit)
    assert not (tmp_path / "extracted" / "sky130_fd_sc_hd__nokit_1.spice").exists()


def test_magic_missing_raises(kit, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ExtractError, match="sky130_fd_sc_hd__inv_1.*Magic"):
        extract_cell("sky130_fd_sc_hd__inv_1", tmp_path / "build", kit)


def test_magic_failure_quotes_its_log(kit, tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    fake_tool(tools, "magic", 'echo "line one"; echo "EFFORT ERROR: something broke"; exit 3')
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(ExtractError, match=r"(?s)status 3.*something broke"):
        extract_cell("sky130_fd_sc_hd__inv_1", tmp_path / "build", kit)


def test_magic_without_output_raises(kit, tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    fake_tool(tools, "magic", 'echo "pretending"; exit 0')
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(ExtractError, match="wrote no netlist"):
        extract_cell("sky130_fd_sc_hd__inv_1", tmp_path / "build", kit)


def test_netgen_missing_raises(built, kit, tmp_path, monkeypatch):
    _, extracted, plain, _ = built
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ExtractError, match="netgen not found"):
        compare(MUX, extracted[MUX], plain[MUX], kit, tmp_path / "lvs")


@pytest.mark.parametrize("report", ["", "garbage\n", None], ids=["empty", "garbage", "absent"])
def test_unreadable_netgen_report_raises(built, kit, tmp_path, monkeypatch, report):
    _, extracted, plain, _ = built
    tools = tmp_path / "tools"
    body = "exit 0" if report is None else f'printf "{report}" > "$6"; exit 0'
    fake_tool(tools, "netgen", body)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(ExtractError, match="report"):
        compare(MUX, extracted[MUX], plain[MUX], kit, tmp_path / "lvs")


# PIECES
def test_spice_numbers():
    assert spice_number("650000u") == pytest.approx(0.65)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("0.65") == pytest.approx(0.65)
    assert spice_number("0.01774f") == pytest.approx(0.01774e-15)
    assert spice_number("2meg") == pytest.approx(2e6)


def test_reorder_ports():
    text = ".subckt cell Y A\n+ VGND\nX0 Y A VGND VGND nfet w=1 l=0.15\n.ends\n"
    lines = _reorder_ports(text, "cell", ["A", "VGND", "Y"], "test")
    assert lines[0] == ".subckt cell A VGND Y"
    assert lines[1].startswith("X0 Y A")
    with pytest.raises(ExtractError, match="differ"):
        _reorder_ports(text, "cell", ["A", "VGND", "Y", "VPWR"], "test")


def test_capacitors_written_in_one_order_whatever_magic_gives():
    from effort import extract
    header = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    lines = ["C0 Y VPWR 0.12f", "C1 A Y 0.04f", "C2 VGND A 0.05f"]
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    first = extract._clean_extracted(header + "\n".join(lines) + "\n.ends\n", "sky130_fd_sc_hd__inv_1", ports, "a")
    second = extract._clean_extracted(header + "\n".join(reversed(lines)) + "\n.ends\n", "sky130_fd_sc_hd__inv_1",
                                      ports, "b")
    assert first == second
    assert "C0 A VGND 0.05f" in first and "C2 VPWR Y 0.12f" in first
