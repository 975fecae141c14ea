import tomllib
from pathlib import Path
from string import Template

import pytest

from effort import fit, pending
from effort.characterise import BOUND_PCT, BOUND_PS
from effort.kit import Kit
from effort.standalone import SPICEINIT, run_batch
from ngspice_output import measured

CASES = Path(__file__).parent.parent / "cases" / "effort"
CASE_LIST = tomllib.loads((CASES / "cases.toml").read_text())["case"]
PENDING = Path(__file__).parent.parent.parent / "signoff" / "pending"
INV = "sky130_fd_sc_hd__inv_1"
CAPACITANCE = {"extracted": "capacitance", "plain": "plain_capacitance"}


def listed_key(case):
    return f"kata-effort:effort_case:{case['name']}"


def written_fit(effort_results, netlist):
    """inv_1's rising-input fit on one netlist, or None where the build left it out."""
    found = [arc for arc in effort_results["arcs"] if arc["cell"] == INV and arc["input_edge"] == "rise"
             and arc["netlist"] == netlist]
    left_out = [entry for entry in effort_results["effort_left_out"] if entry["cell"] == INV
                and entry["input_edge"] == "rise" and entry["netlist"] == netlist and entry["slew"] is None]
    assert len(found) + len(left_out) == 1, f"inv_1's rising-input fit on the {netlist} netlist is not built once"
    return found[0] if found else None


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_fit_at_loads_below_h_1_5(case, effort_results, build, tmp_path):
    arc = written_fit(effort_results, case["netlist"])
    cin = effort_results[CAPACITANCE[case["netlist"]]][INV]["A"]["rise"]
    ramp = effort_results["fo4_slew"] / 0.6
    loads = {f"load{index + 1}": f"{h * cin:.6e}" for index, h in enumerate(case["h"])}
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    text = Template((CASES / case["deck"]).read_text()).substitute(
        models=Kit().models, netlist=(build / case["netlist"] / f"{INV}.spice").resolve(), ramp=f"{ramp:.6e}",
        stop=f"{0.1e-9 + ramp + 2e-9:.6e}", step=f"{min(max(ramp / 40, 0.5e-12), 5e-12):.4e}", **loads)
    output = run_batch(text, tmp_path)
    delays = [measured(output, f"fall_delay{index + 1}") for index in range(len(case["h"]))]

    messages, holds = [], arc is not None
    for h, delay in zip(case["h"], delays):
        if arc is None:
            messages.append(f"h={h}: ngspice {delay * 1e12:.2f} ps, fit left out")
            continue
        predicted = fit.effort_delay(h, effort_results["tau"], arc["g"], arc["p"])
        holds &= fit.within(predicted, delay, BOUND_PCT, BOUND_PS)
        messages.append(f"h={h}: fit {predicted * 1e12:.2f} ps, ngspice {delay * 1e12:.2f} ps "
                        f"({100 * (predicted - delay) / delay:+.2f}%, {(predicted - delay) / fit.bound(delay):+.3f} "
                        "of the bound)")
    message = f"{case['name']}: " + "; ".join(messages)
    print(message)
    listed = listed_key(case) in dict(pending.read(PENDING))
    if holds:
        assert not listed, f"{message} holds the bound, so its row on the pending list must go"
    else:
        assert listed, f"{message} misses {BOUND_PCT:g}% or {BOUND_PS:g} ps and is not on the pending list"
