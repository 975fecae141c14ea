import json
from pathlib import Path
from string import Template

import pytest

from effort import fit, table
from effort.kit import Kit
from effort.standalone import SPICEINIT, run_batch
from ngspice_output import measured

CASES = Path(__file__).parent.parent / "cases" / "second"
INV = "sky130_fd_sc_hd__inv_1"


def run_case(name, tmp_path, build, kind="extracted", **values):
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    text = Template((CASES / name).read_text()).substitute(
        models=Kit().models, netlist=(build / kind / f"{INV}.spice").resolve(), **values)
    return run_batch(text, tmp_path)


def rising_delays(tmp_path, build, kind, slew, loads):
    """Rising-output delays of six inv_1 on one falling input, each into its own capacitor."""
    ramp = slew / 0.6
    second = 0.1e-9 + ramp + 3e-9
    values = {f"load{index + 1}": f"{load:.6e}" for index, load in enumerate(loads)}
    output = run_case("delay.sp", tmp_path, build, kind, ramp=f"{ramp:.6e}", second=f"{second:.6e}",
                      stop=f"{second + ramp + 3e-9:.6e}", step=f"{min(max(ramp / 40, 0.5e-12), 5e-12):.4e}",
                      **values)
    return [measured(output, f"rise_delay{index + 1}") for index in range(len(loads))]


def straight_line(h, delay, tau):
    """g and p of d = tau(g h + p) by least squares, each squared residual weighted by the inverse square of its
    bound (5% of the delay or 2 ps, whichever is larger), written out."""
    weight = [1 / max(0.05 * value, 2e-12) ** 2 for value in delay]
    total = sum(weight)
    mean_h = sum(w * x for w, x in zip(weight, h)) / total
    mean_d = sum(w * y for w, y in zip(weight, delay)) / total
    slope = (sum(w * (x - mean_h) * (y - mean_d) for w, x, y in zip(weight, h, delay))
             / sum(w * (x - mean_h) ** 2 for w, x in zip(weight, h)))
    return slope / tau, (mean_d - slope * mean_h) / tau


def inverter_arc(effort_results, netlist, output_edge, key="arcs"):
    return next(arc for arc in effort_results[key] if arc["cell"] == INV and arc["output_edge"] == output_edge
                and arc.get("netlist", "extracted") == netlist)


def test_pin_capacitance_against_ngspice_integral(effort_results, build, tmp_path):
    """Charge to the threshold from ngspice's own integral, in a deck of its own, against the build's figures."""
    pin = effort_results["capacitance"][INV]["A"]
    ramp = effort_results["fo4_slew"] / 0.6
    second = 0.1e-9 + ramp + 1.5e-9
    output = run_case("pin_cap.sp", tmp_path, build, ramp=f"{ramp:.6e}", second=f"{second:.6e}",
                      stop=f"{second + ramp + 1.5e-9:.6e}", load=f"{pin['load']:.6e}")
    rise = -measured(output, "rise_charge") / 0.9
    fall = measured(output, "fall_charge") / 0.9
    assert rise == pytest.approx(pin["rise"], rel=0.01)
    assert fall == pytest.approx(pin["fall"], rel=0.01)
    # rise and fall differ by more than the tolerance, so a swapped edge fails
    assert abs(pin["rise"] - pin["fall"]) > 0.03 * pin["rise"]


def test_fo4_slew_is_a_fixed_point(effort_results, build, tmp_path):
    """inv_1 driven at the FO4 slew into four copies gives that slew back, measured by ngspice's own meas."""
    load = effort_results["capacitance"][INV]["A"]["load"]
    slew = effort_results["fo4_slew"]
    output = run_case("fo4_point.sp", tmp_path, build, load=f"{load:.6e}", ramp=f"{slew / 0.6:.6e}")
    rise = measured(output, "rise_high") - measured(output, "rise_low")
    fall = measured(output, "fall_low") - measured(output, "fall_high")
    assert (rise + fall) / 2 == pytest.approx(slew, rel=0.01)


def test_tau_against_real_copies(effort_results):
    """Slope of inv_1's delay into 2 and 4 real copies, per output edge, against tau of that edge."""
    checks = [check for check in effort_results["fanout"] if check["cell"] == INV]
    for output_rising, edge in ((False, "fall"), (True, "rise")):
        # inv_1 inverts, so a rising input gives a falling output
        runs = {check["copies"]: check for check in checks if check["input_rising"] != output_rising}
        slope = (runs[4]["measured"] - runs[2]["measured"]) / (runs[4]["h"] - runs[2]["h"])
        assert slope == pytest.approx(effort_results["tau_edges"][edge], rel=0.1)
    assert effort_results["tau_edges"]["rise"] > 1.3 * effort_results["tau_edges"]["fall"]


def test_fit_against_liberty_tables(effort_results, build):
    """g and p played back at h = 4 against the written tables, which come from other runs."""
    tau = effort_results["tau"]
    slew = effort_results["fo4_slew"] * 1e9
    for arc in (arc for arc in effort_results["arcs"] if arc["netlist"] == "extracted"):
        record = json.loads((build / "char" / "tt_025C_1v80" / f"{arc['cell']}.json").read_text())
        pin, output = arc["state"].split(":")[0].split(">")
        # a cell with two outputs (fa_1) has groups of the same pin and side state on each
        # a flip-flop's clock states share one rising_edge group without when
        group = next(item for item in record["timing"] if item["related_pin"] == pin and item["pin"] == output
                     and item["timing_type"] != "three_state_disable"
                     and (item["timing_type"] == "rising_edge" or state_matches(item, arc["state"])))
        cin = effort_results["capacitance"][arc["cell"]][pin][arc["input_edge"]]
        name = f"cell_{arc['output_edge']}"
        # a three-state output's index is the total net capacitance: the external load plus the output's own
        own = record["pins"][output].get(f"{arc['output_edge']}_capacitance", 0.0) \
            if "three_state" in record["pins"][output] else 0.0
        lookup = table.interpolate(record["index_1"], record["index_2"], group[name], slew, 4 * cin * 1e12 + own) * 1e-9
        predicted = fit.effort_delay(4, tau, arc["g"], arc["p"])
        assert fit.within(predicted, lookup, 5.0, 2.0), (arc["cell"], arc["state"], arc["input_edge"], predicted, lookup)


def state_matches(group, key):
    side = key.split(":", 1)[1] if ":" in key else ""
    expected = "&".join(name if level == "1" else f"!{name}" for name, level in
                        (item.split("=") for item in side.split(",") if item)) or None
    return group["when"] == expected


def test_energy_and_leakage_against_ngspice_integral(build, tmp_path):
    """inv_1 at one grid point: supply charge integrated by ngspice, less the load's CV2 on the rising output."""
    record = json.loads((build / "char" / "tt_025C_1v80" / f"{INV}.json").read_text())
    i, j = 3, 4
    slew, load = record["index_1"][i] * 1e-9, record["index_2"][j] * 1e-12
    ramp = slew / 0.6
    window = 5e-9
    second = 0.1e-9 + ramp + window
    stop = second + ramp + window
    output = run_case("energy.sp", tmp_path, build, ramp=f"{ramp:.6e}", second=f"{second:.6e}", stop=f"{stop:.6e}",
                      load=f"{load:.6e}", step=f"{min(max(ramp / 40, 0.5e-12), 5e-12):.4e}")
    leakage = {item["when"]: item["value"] * 1e-9 for item in record["leakage"]}
    vdd = 1.8

    currents = run_case("leakage.sp", tmp_path, build)
    assert -measured(currents, "high_current") * vdd == pytest.approx(leakage["A"], rel=0.01)
    assert -measured(currents, "low_current") * vdd == pytest.approx(leakage["!A"], rel=0.01)
    assert abs(leakage["A"] - leakage["!A"]) > 0.05 * leakage["A"]

    power = record["internal_power"][0]
    mean_leakage = sum(leakage.values()) / len(leakage)
    fall = -measured(output, "fall_charge") * vdd - mean_leakage * (ramp + window)
    rise = -measured(output, "rise_charge") * vdd - mean_leakage * (ramp + window) - load * vdd ** 2
    assert fall == pytest.approx(power["fall_power"][i][j] * 1e-12, rel=0.02)
    assert rise == pytest.approx(power["rise_power"][i][j] * 1e-12, rel=0.02)
    assert abs(rise - fall) > 0.1 * abs(rise)


def test_plain_and_extracted_delays_against_their_own_runs(effort_results, build, tmp_path):
    """Training delays of each netlist's fit against a deck of its own, the fit redone by least squares, and the
    two netlists apart by more than the tolerance."""
    tau = effort_results["tau"]
    h = [1, 2, 3, 4, 6, 8]
    fits = {}
    for netlist, capacitance in (("extracted", "capacitance"), ("plain", "plain_capacitance")):
        # a rising output comes from a falling input, so its h is taken on the fall capacitance
        cin = effort_results[capacitance][INV]["A"]["fall"]
        delays = rising_delays(tmp_path, build, netlist, effort_results["fo4_slew"], [value * cin for value in h])
        arc = inverter_arc(effort_results, netlist, "rise")
        assert delays == pytest.approx([arc["training"][str(value)] for value in h], rel=0.01)
        fits[netlist] = straight_line(h, delays, tau)
        assert fits[netlist][0] == pytest.approx(arc["g"], rel=0.02)
        assert fits[netlist][1] == pytest.approx(arc["p"], rel=0.02)
    share = fits["extracted"][1] - fits["plain"][1]
    fitted = inverter_arc(effort_results, "extracted", "rise")["p"] - inverter_arc(effort_results, "plain", "rise")["p"]
    assert share == pytest.approx(fitted, rel=0.05)
    assert fitted > 0.1


def test_effort_at_the_largest_slew_by_least_squares(effort_results, build, tmp_path):
    slew = max(entry["slew"] for entry in effort_results["per_slew"])
    entry = next(item for item in effort_results["per_slew"] if item["cell"] == INV and item["slew"] == slew
                 and item["output_edge"] == "rise")
    h = [1, 2, 3, 4, 6, 8]
    cin = effort_results["capacitance"][INV]["A"]["fall"]
    delays = rising_delays(tmp_path, build, "extracted", slew, [value * cin for value in h])
    g, p = straight_line(h, delays, effort_results["tau"])
    assert g == pytest.approx(entry["g"], rel=0.02)
    assert p == pytest.approx(entry["p"], rel=0.02)
    fo4 = inverter_arc(effort_results, "extracted", "rise")
    assert entry["p"] > 2 * fo4["p"]
