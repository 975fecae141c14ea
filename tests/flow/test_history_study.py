from pathlib import Path
from string import Template

import pytest

from effort.bench import HISTORY_GAP
from effort.kit import Kit
from effort.standalone import SPICEINIT, run_batch
from ngspice_output import measured

DECK = Path(__file__).parent.parent / "cases" / "history" / "mux2i_2_a0_fall.sp"
CELL = "sky130_fd_sc_hd__mux2i_2"
STATE = "A0>Y:A1=0,S=0"


def test_largest_slew_spread_of_mux2i_2_a0_against_its_own_deck(effort_results, build, tmp_path):
    """Both runs of the study's largest slew spread on this edge, in a deck with two cells and ngspice's meas."""
    entries = [entry for entry in effort_results["history"] if entry["cell"] == CELL and entry["state"] == STATE
               and entry["input_edge"] == "fall"]
    assert len(entries) == 4
    entry = max(entries, key=lambda item: abs(item["slew_spread_pct"]))
    ramp = entry["slew"] / 0.6
    stop = 0.1e-9 + 2 * ramp + HISTORY_GAP + 2e-9
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    text = Template(DECK.read_text()).substitute(
        models=Kit().models, netlist=(build / "extracted" / f"{CELL}.spice").resolve(), ramp=f"{ramp:.6e}",
        gap=f"{HISTORY_GAP:.6e}", load=f"{entry['load']:.6e}", stop=f"{stop:.6e}",
        step=f"{min(ramp / 40, 1e-12):.4e}")
    output = run_batch(text, tmp_path)
    dc = measured(output, "dc_high") - measured(output, "dc_low")
    moved = measured(output, "moved_high") - measured(output, "moved_low")
    spread = 100 * (moved - dc) / dc
    print(f"{entry['place']}: DC {dc * 1e12:.2f} ps, after the opposite edge {moved * 1e12:.2f} ps, "
          f"spread {spread:+.2f}% against the study's {entry['slew_spread_pct']:+.2f}%")
    assert dc == pytest.approx(entry["dc_slew"], rel=0.01)
    assert moved == pytest.approx(entry["history_slew"], rel=0.01)
    assert spread == pytest.approx(entry["slew_spread_pct"], abs=1.0)
    # a spread of more than two points is needed for a halved or swapped figure to show
    assert abs(entry["slew_spread_pct"]) > 2.0
    assert measured(output, "dc_delay") == pytest.approx(entry["dc_delay"], rel=0.01)
