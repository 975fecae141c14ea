import pytest

import spice_host as host
from effort import characterise, cli, extract, logic
from effort.cache import Cache
from effort.extract import extract_cell
from effort.header import header_text
from effort.kit import Kit
from effort.pool import Pool, SimulationError

CELL = host.CELL


def run_cli(build, *arguments):
    return cli.main(["--build", str(build), "--jobs", "1", *arguments])


def liberty_files(folder):
    return sorted(folder.rglob("*.lib"))


@pytest.fixture
def skip_extraction(monkeypatch):
    # these cases fail after extraction, which is exercised in test_extract
    monkeypatch.setattr(extract, "extract_all", lambda cells, build_dir, kit=None: {})


# KIT, TOOLS AND CELLS
def test_missing_kit(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert run_cli(tmp_path / "build", "build", CELL) == 2
    assert f"PDK not found: {empty / 'sky130A'}" in capsys.readouterr().err
    assert liberty_files(tmp_path) == []


def test_missing_magic(tmp_path, monkeypatch, capsys):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", str(bin_dir))
    assert run_cli(tmp_path / "build", "extract", CELL) == 2
    error = capsys.readouterr().err
    assert f"{CELL}: Magic (magic) not found on PATH" in error
    assert liberty_files(tmp_path) == []


def test_cell_missing_from_the_kit(tmp_path, capsys):
    assert run_cli(tmp_path / "build", "build", "sky130_fd_sc_hd__nokit_1") == 2
    error = capsys.readouterr().err
    assert "layout of sky130_fd_sc_hd__nokit_1 not found" in error
    assert "sky130_fd_sc_hd__nokit_1.mag" in error
    assert liberty_files(tmp_path) == []


# GARBLED INPUT FILES
def test_unknown_pin_in_cells_file(tmp_path, monkeypatch, capsys, skip_extraction):
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[{CELL}]\ninputs = ["A"]\n[{CELL}.outputs]\nY = "!B"\n')
    monkeypatch.setattr(logic, "CELLS_FILE", cells)
    assert run_cli(tmp_path / "build", "build", CELL) == 2
    error = capsys.readouterr().err
    assert str(cells) in error
    assert f"cell {CELL} pin Y" in error and "unknown pin 'B'" in error
    assert liberty_files(tmp_path) == []


def test_header_without_a_threshold(tmp_path, monkeypatch, capsys, skip_extraction):
    kit = Kit()
    lines = header_text(kit.liberty("tt_025C_1v80")).splitlines(keepends=True)
    garbled = [line for line in lines if "slew_upper_threshold_pct_rise" not in line]
    assert len(garbled) == len(lines) - 1
    copy = tmp_path / "nokit.lib.header"
    copy.write_text("".join(garbled))
    monkeypatch.setattr(Kit, "liberty", lambda self, corner: copy)
    assert run_cli(tmp_path / "build", "build", CELL) == 2
    error = capsys.readouterr().err
    assert f"{copy}: header has no slew_upper_threshold_pct_rise" in error
    assert liberty_files(tmp_path / "build") == []


# POINTS THROUGH THE POOL
@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    kit = Kit()
    build = tmp_path_factory.mktemp("build")
    spec = host.arc_spec(kit, extract_cell(CELL, build, kit))
    cache = Cache(build / "cache")
    workers = Pool(1, build / "run", cache, "bad input", host.thresholds(kit), progress=False)
    yield workers, spec, cache
    workers.close()


def measured(figures):
    return {name: value for name, value in figures.items() if name != "solve_seconds"}


def test_corrupt_cache_entry_is_simulated_again(pool):
    workers, spec, cache = pool
    point = host.arc_point(spec, 30e-12, 5e-15, 0.5e-9, "cached arc")
    first = workers.run([point])[0]
    simulated = workers.transients
    cache.path(point.key(workers.environment)).write_text("{ garbage")
    second = workers.run([point])[0]
    assert workers.transients == simulated + 1
    assert measured(second) == measured(first)
    assert measured(workers.run([point])[0]) == measured(first)
    assert workers.transients == simulated + 1


def test_ngspice_error_in_a_point(pool):
    workers, spec, _ = pool
    point = host.arc_point(spec, 30e-12, 5e-15, 0.5e-9, "arc starting after its stop")
    point.analysis = "tran 1e-12 1.2e-9 2e-9 1e-12"
    with pytest.raises(SimulationError) as caught:
        workers.run([point])
    message = str(caught.value)
    assert f"{CELL} (extracted) point {point.key(workers.environment)[:12]} arc starting after its stop" in message
    assert "TSTART is invalid" in message


def test_output_that_never_crosses(pool):
    workers, spec, _ = pool
    point = host.arc_point(spec, 30e-12, 1e-12, 0.3e-9, "arc into 1 pF")
    with pytest.raises(SimulationError) as caught:
        workers.run([point])
    message = str(caught.value)
    assert f"{CELL} (extracted) point {point.key(workers.environment)[:12]} arc into 1 pF" in message
    assert "not settled after 2 extensions" in message


# SAMPLE BUILD AGAINST THE COMMITTED LIBRARY
def committed_copy(tmp_path, monkeypatch, text):
    library = tmp_path / "lib" / "tt_025C_1v80" / "effort_tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    if text is not None:
        library.write_text(text)
    monkeypatch.setattr(cli, "COMMITTED", tmp_path / "lib")
    return library


def test_sample_build_stops_on_another_method(tmp_path, monkeypatch, capsys):
    from effort import digest
    current = digest.method_digest(Kit(), list(logic.load_builds().library), "tt")
    changed = dict(current, **{"effort/decks/arc.sp": "0" * 64})
    lines = "\n".join(f"   {line}" for line in digest.header_lines(changed))
    library = committed_copy(tmp_path, monkeypatch, f"/* effort_tt_025C_1v80: generated\n{lines}\n */\nlibrary (x) {{}}\n")
    assert run_cli(tmp_path / "build", "build", "--sample") == 2
    error = capsys.readouterr().err
    assert f"the committed library {library} was built by another method" in error
    assert "effort/decks/arc.sp" in error
    # stopped before any extraction or simulation
    assert not (tmp_path / "build").exists()


def test_sample_build_without_a_committed_library(tmp_path, monkeypatch, capsys):
    library = committed_copy(tmp_path, monkeypatch, None)
    assert run_cli(tmp_path / "build", "build", "--sample") == 2
    assert str(library) in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_sample_build_takes_no_cells(tmp_path, capsys):
    assert run_cli(tmp_path / "build", "build", "--sample", CELL) == 2
    assert "--sample builds the sample of cells.toml and takes no cell names" in capsys.readouterr().err


# COMMAND LINE
@pytest.mark.parametrize("arguments", [["build", CELL], ["report"], ["plots"], ["check-fanout", CELL]])
def test_unknown_corner_is_one_line(tmp_path, capsys, arguments):
    assert cli.main(["--build", str(tmp_path / "build"), "--corner", "ss_100C_1v60", *arguments]) == 2
    error = capsys.readouterr().err.strip()
    assert error == "effort: unknown corner ss_100C_1v60; the corners are tt_025C_1v80"
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("jobs, message", [("0", "0 workers: at least one is needed"),
                                           ("-3", "-3 workers: at least one is needed"),
                                           ("two", "'two' is not a whole number")])
def test_worker_count_below_one(tmp_path, capsys, jobs, message):
    with pytest.raises(SystemExit) as caught:
        cli.main(["--build", str(tmp_path / "build"), "--jobs", jobs, "build", CELL])
    assert caught.value.code == 2
    assert f"argument --jobs: {message}" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_build_folder_that_is_a_file(tmp_path, capsys):
    folder = tmp_path / "build"
    folder.write_text("")
    assert run_cli(folder, "build", CELL) == 2
    assert capsys.readouterr().err.strip() == f"effort: build folder {folder} is a file"


def test_cell_without_an_entry_in_cells_file(tmp_path, capsys):
    assert run_cli(tmp_path / "build", "build", "sky130_fd_sc_hd__nand2_1") == 2
    assert "sky130_fd_sc_hd__nand2_1 has no entry in cells.toml" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("arguments, message", [
    (["check-fanout", "sky130_fd_sc_hd__nokit_1"], "sky130_fd_sc_hd__nokit_1 has no entry in cells.toml"),
    (["check-fanout", CELL, "--pin", "Y"], f"Y is not an input of {CELL}; its inputs are A"),
])
def test_fanout_check_of_an_unknown_cell_or_pin(tmp_path, capsys, arguments, message):
    assert run_cli(tmp_path / "build", *arguments) == 2
    assert message in capsys.readouterr().err
    # refused before any simulation
    assert not (tmp_path / "build").exists()


def test_report_into_a_folder(tmp_path, capsys):
    assert run_cli(tmp_path / "build", "report", "--output", str(tmp_path)) == 2
    assert f"report output {tmp_path} is a folder" in capsys.readouterr().err


def test_partial_build_leaves_the_library_alone(tmp_path, monkeypatch, capsys, skip_extraction):
    library = tmp_path / "build" / "lib" / "tt_025C_1v80" / "effort_tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    library.write_text("full library")
    roots = []

    def stop(kit, root, cells, corner, jobs, committed_flops):
        roots.append(root)
        raise characterise.CharacteriseError("stopped after the build folder was chosen")

    monkeypatch.setattr(characterise, "build", stop)
    assert run_cli(tmp_path / "build", "build", CELL) == 2
    assert roots == [tmp_path / "build" / "partial"]
    assert library.read_text() == "full library"
