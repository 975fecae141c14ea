import re
import tomllib
from pathlib import Path
from string import Template

import pytest

from effort import fit, liberty, pending, table
from effort.characterise import BOUND_PCT, BOUND_PS
from effort.kit import Kit
from effort.standalone import SPICEINIT, run_batch

CASES = Path(__file__).parent.parent / "cases" / "settled"
LIBRARY = Path("lib") / "tt_025C_1v80" / "effort_tt_025C_1v80.lib"
PENDING = Path("signoff") / "pending"
CASE_LIST = tomllib.loads((CASES / "cases.toml").read_text())["case"]


def figure(output):
    found = re.findall(r"^figure\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    if len(found) != 1:
        pytest.fail(f"expected one figure line in the ngspice output, found {len(found)}")
    return float(found[0])


def table_value(path, case):
    cells = {cell["cell"]: cell for cell in liberty.read_back(path)}
    cell = cells[case["cell"]]
    groups = [arc for arc in cell["timing"] if arc["pin"] == case["pin"]
              and arc["related_pin"] == case["related_pin"] and arc["when"] == case["when"]]
    assert len(groups) == 1, f"{case['cell']}: {len(groups)} timing groups when {case['when']}"
    return table.interpolate(cell["index_1"], cell["index_2"], groups[0][case["table"]],
                             case["transition_ps"] * 1e-3, case["load_ff"] * 1e-3) * 1e-9


def listed_key(case):
    return f"kata-effort:settled:{Path(case['deck']).stem}"


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["deck"] for case in CASE_LIST])
def test_dc_point_against_the_built_library(case, build, tmp_path):
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    netlist = (build / "extracted" / f"{case['cell']}.spice").resolve()
    text = Template((CASES / case["deck"]).read_text()).substitute(models=Kit().models, netlist=netlist)
    simulated = figure(run_batch(text, tmp_path))
    written = table_value(build / LIBRARY, case)
    error = 100 * (written - simulated) / simulated
    listed = listed_key(case) in dict(pending.read(PENDING))
    message = (f"{case['cell']} {case['related_pin']}>{case['pin']} when {case['when']} {case['table']}: table "
               f"{written * 1e12:.2f} ps, ngspice {simulated * 1e12:.2f} ps ({error:+.2f}%)")
    print(message)
    if fit.within(written, simulated, BOUND_PCT, BOUND_PS):
        assert not listed, f"{message} is within the bound, so its row on the pending list must go"
    else:
        assert listed, f"{message} misses {BOUND_PCT:g}% or {BOUND_PS:g} ps and is not on the pending list"
