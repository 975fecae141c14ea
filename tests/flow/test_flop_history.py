"""The flip-flop history figure against a deck of its own: edfxtp_1's falling Q, whose floating stack nodes keep the
earlier edge's charge. The study drives the clock as the sum of two sources (decks/flop_history.sp); this deck
drives it from one source with every edge, with no pulse source and no sum."""
from pathlib import Path
from string import Template

import pytest

from effort import characterise
from effort.bench import HISTORY_GAP, SETTLE_START
from effort.kit import Kit
from effort.standalone import SPICEINIT, run_batch
from ngspice_output import measured
from sweep import flop_netlist

DECK = Path(__file__).parent.parent / "cases" / "history" / "edfxtp_1_clock_q_fall.sp"
CELL = "sky130_fd_sc_hd__edfxtp_1"
STATE = "CLK>Q:D=0,DE=1"


def test_largest_spread_of_edfxtp_1_falling_q_against_its_own_deck(assembled_results, build, tmp_path):
    entries = [entry for entry in assembled_results["flop_history"] if entry["cell"] == CELL
               and entry["state"] == STATE]
    assert len(entries) == 4
    entry = max(entries, key=lambda item: abs(item["delay_spread_pct"]))
    ramp = entry["slew"] / 0.6
    high, lead = characterise.FLOP_HISTORY_HIGH, characterise.FLOP_HISTORY_LEAD
    assert SETTLE_START == 0.1e-9, "the deck's pulse starts at 0.1 ns"
    # the measured edge, as effort.characterise.flop_history_point places it
    start = SETTLE_START + 3 * ramp + high + HISTORY_GAP + lead
    path, nodes = flop_netlist(build, CELL)
    # xdc: Q high, master at the D=0 it will load; xmoved: Q low, master at the D=1 the pulse loads
    levels = {"dc": (1, 0), "moved": (0, 1)}
    initial = [f".ic v(x{name}.{nodes[0]})={q * 1.8:g} v(x{name}.{nodes[1]})={(1 - q) * 1.8:g} "
               f"v(x{name}.{nodes[2]})={m * 1.8:g} v(x{name}.{nodes[3]})={(1 - m) * 1.8:g}"
               for name, (q, m) in levels.items()]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    text = Template(DECK.read_text()).substitute(
        models=Kit().models, netlist=path, ramp=f"{ramp:.6e}", high=f"{high:.6e}", gap=f"{HISTORY_GAP:.6e}",
        start=f"{start:.6e}", load=f"{entry['load']:.6e}", stop=f"{start + ramp + 2e-9:.6e}",
        step=f"{min(ramp / 40, 1e-12):.4e}", initial="\n".join(initial))
    output = run_batch(text, tmp_path)
    dc, moved = measured(output, "dc_delay"), measured(output, "moved_delay")
    # the pulse moved Q up before the measured edge
    assert measured(output, "moved_rise") < start
    spread = 100 * (moved - dc) / dc
    print(f"{entry['place']}: from DC {dc * 1e12:.2f} ps, after a pulse {moved * 1e12:.2f} ps, spread {spread:+.2f}% "
          f"against the study's {entry['dc_delay'] * 1e12:.2f} ps, {entry['history_delay'] * 1e12:.2f} ps and "
          f"{entry['delay_spread_pct']:+.2f}%")
    assert dc == pytest.approx(entry["dc_delay"], rel=0.0025)
    assert moved == pytest.approx(entry["history_delay"], rel=0.0025)
    assert spread == pytest.approx(entry["delay_spread_pct"], abs=0.4)
    # a spread of more than one point is needed for a swapped or halved figure to show
    assert abs(entry["delay_spread_pct"]) > 1.0
