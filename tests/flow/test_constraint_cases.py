"""The points between grid points where the 3 by 3 constraint tables missed (tests/cases/constraints/cases.toml),
each searched afresh with the build's own search in a cache of its own and held to the written table's bilinear
interpolation within 5% or 2 ps. A case that misses must stand on signoff/pending as
kata-effort:constraint_cases:NAME with its figure, and a listed case that holds must leave the list."""
import tomllib
from pathlib import Path

import pytest

from effort import pending, search, sequential, table
from effort.characterise import Characteriser
from effort.fit import within
from effort.kit import Kit
from conftest import CORNER, library_cell, workers

CASES = Path(__file__).parent.parent / "cases" / "constraints" / "cases.toml"
PENDING = Path(__file__).parent.parent.parent / "signoff" / "pending"


def cases():
    return tomllib.loads(CASES.read_text())["case"]


@pytest.mark.parametrize("case", cases(), ids=lambda case: case["name"])
def test_case_searched_afresh_against_the_written_table(case, library_cells, library_path, build, tmp_path):
    cell = library_cell(library_cells, library_path, case["cell"])
    pin, timing_type = case["group"].split()
    found = [item for item in cell["constraints"] if item["pin"] == pin and item["timing_type"] == timing_type]
    listed = {key for key, _ in pending.read(PENDING)}
    key = f"kata-effort:constraint_cases:{case['name']}"
    if not found:
        # a table left out of the library stands on the list with the full build's error, and is not searched
        row = f"kata-effort:constraints:{case['cell']}:{case['group'].replace(' ', '_')}"
        assert row in listed, f"{case['group']} of {case['cell']} is not in the library and {row} is not listed"
        print(f"{case['name']}: {case['group']} is left out of the library and listed as {row}")
        return
    group = found[0]
    clock = case["clock_ps"] * 1e-3
    if "index_2" in group:
        data = case["data_ps"] * 1e-3
        written = table.interpolate(group["index_1"], group["index_2"], group[case["table"]], clock, data) * 1e-9
        point = (search.quantized(clock * 1e-9), search.quantized(data * 1e-9))
    else:
        written = table.interpolate_1d(group["index_1"], group[case["table"]], clock) * 1e-9
        point = (search.quantized(clock * 1e-9), None)
    load = 4 * cell["pins"]["CLK"]["rise_capacitance"] * 1e-12
    pct = sequential.degrade_pct(Kit().liberty(CORNER).read_text(), case["cell"])
    runner = Characteriser(Kit(), build, [case["cell"]], CORNER, workers(), cache_dir=tmp_path / "cache",
                           progress=False)
    try:
        value, each = sequential.entry_search(runner, case["cell"], load, pct, case["group"], case["table"], point,
                                              start=written)
    finally:
        runner.close()
    error = written - value
    holds = within(written, value, 5.0, 2.0)
    print(f"{case['name']}: searched {value * 1e12:.2f} ps, the written table gives {written * 1e12:.2f} ps, "
          f"error {error * 1e12:+.2f} ps ({100 * error / abs(value):+.2f}%); on the 3 by 3 grid "
          f"{case['difference_ps']:+.1f} ps; "
          + ", ".join(f"{name} {found * 1e12:.2f} ps in {probes} probes" for name, (found, probes) in each.items()))
    if holds:
        assert key not in listed, f"{key} holds its bound and must leave signoff/pending"
    else:
        assert key in listed, (f"{case['name']} misses by {error * 1e12:+.2f} ps and is not on signoff/pending "
                               f"as {key}")
