"""ebufn_4's three_state_disable tables, which signoff does not simulate, against a hand calculation and a deck of
their own."""
import math
from pathlib import Path
from string import Template

import pytest

from effort.bench import PULL_RESISTANCE
from effort.characterise import DISABLE_EXCURSION
from effort.kit import Kit
from effort.standalone import SPICEINIT, run_batch
from conftest import library_cell
from ngspice_output import measured

CELL = "sky130_fd_sc_hd__ebufn_4"
DECK = Path(__file__).parent.parent / "cases" / "disable" / "ebufn_4_disable.sp"
VDD = 1.8


@pytest.fixture(scope="module")
def written(library_cells, library_path):
    return library_cell(library_cells, library_path, CELL)


def disable_table(cell, when, key):
    groups = [arc for arc in cell["timing"] if arc["timing_type"] == "three_state_disable" and arc["when"] == when]
    assert len(groups) == 1 and key in groups[0], f"no {key} in the disable group when {when}"
    return groups[0][key]


@pytest.fixture(scope="module")
def deck_run(written, build, tmp_path_factory):
    """The deck at the least transition and the least load index, where the two edges differ most because the
    driver's turn-off is most of the delay, each Z loaded by the index less its own off-state capacitance for its
    edge."""
    work = tmp_path_factory.mktemp("disable")
    slew = written["index_1"][0] * 1e-9
    index = written["index_2"][0] * 1e-12
    z = written["pins"]["Z"]
    ramp = slew / 0.6
    (work / ".spiceinit").write_text(SPICEINIT)
    text = Template(DECK.read_text()).substitute(
        models=Kit().models, netlist=(build / "extracted" / f"{CELL}.spice").resolve(), ramp=f"{ramp:.6e}",
        load_high=f"{index - z['fall_capacitance'] * 1e-12:.6e}", load_low=f"{index - z['rise_capacitance'] * 1e-12:.6e}",
        stop=f"{0.1e-9 + ramp + 3e-9:.6e}", step=f"{0.5e-12:.4e}")
    return run_batch(text, work), 0


def test_disable_delay_against_its_own_deck(written, deck_run):
    output, column = deck_run
    high, low = measured(output, "high_delay"), measured(output, "low_delay")
    table_fall = disable_table(written, "A", "cell_fall")[0][column] * 1e-9
    table_rise = disable_table(written, "!A", "cell_rise")[0][column] * 1e-9
    print(f"1 to Z: table {table_fall * 1e12:.2f} ps, deck {high * 1e12:.2f} ps; "
          f"0 to Z: table {table_rise * 1e12:.2f} ps, deck {low * 1e12:.2f} ps")
    assert table_fall == pytest.approx(high, rel=0.02)
    assert table_rise == pytest.approx(low, rel=0.02)
    # the two edges differ by more than the tolerance, so written the other way round they would fail
    assert abs(high - low) > 0.05 * max(high, low)


def test_disable_delay_grows_with_the_pull_and_the_net(written, deck_run):
    """Once the driver is off, Z moves as R·C: the delay rises by R·ln(V0/(V0 - 0.1·VDD)) per unit of net
    capacitance, V0 being Z's distance from the pull's rail before the edge. The two largest load indices of the least
    transition row give that slope, and the intercept is the driver's turn-off time."""
    output, _ = deck_run
    loads = [value * 1e-12 for value in written["index_2"]]
    for when, key, start in (("A", "cell_fall", measured(output, "high_start")),
                             ("!A", "cell_rise", VDD - measured(output, "low_start"))):
        row = [value * 1e-9 for value in disable_table(written, when, key)[0]]
        slope = (row[-1] - row[-2]) / (loads[-1] - loads[-2])
        hand = PULL_RESISTANCE * math.log(start / (start - DISABLE_EXCURSION * VDD))
        turn_off = row[-1] - hand * loads[-1]
        print(f"{key} when {when}: slope {slope * 1e-3:.4f} ps/fF against R·ln {hand * 1e-3:.4f} ps/fF, "
              f"turn-off {turn_off * 1e12:.2f} ps")
        assert slope == pytest.approx(hand, rel=0.05)
        assert 0 < turn_off < 100e-12
