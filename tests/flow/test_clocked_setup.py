"""dfxtp_1's setup of a falling D as a flop in a clocked design meets it: a clock pulse with PULSE_RAMP edges has
loaded Q high with D high, the measured clock edge comes AFTER_PULSE after the pulse's fall, and D falls offset before
it. The setup boundary is found by halving to the search's resolution in runs of the deck, and the written table's
bilinear value at the case's transitions must hold it within 5% or 2 ps. A miss must stand on signoff/pending as
kata-effort:clocked_setup:dfxtp_1_d_setup_fall, and a listed case that holds must leave the list."""
from clocked import PULSE_START, boundary, case_of, clocked_run, judged, pulse_then_edge, violated
from sweep import VDD

KEY = "kata-effort:clocked_setup:dfxtp_1_d_setup_fall"
CLOCK, DATA = 600e-12, 20e-12  # the case's clock and D transitions, 20% to 80%
PULSE_RAMP, PULSE_HIGH = 50e-12, 1.0e-9
AFTER_PULSE = 3.7e-9  # from the pulse's falling 50% point to the measured edge's
RELAXED = 3e-9  # D falls this long before the measured edge in the relaxed run, 50% to 50%
BRACKET = 50e-12  # halving starts this far either side of the written value


def test_setup_of_a_falling_d_in_clocked_use(library_cells, library_path, build, tmp_path):
    written, netlist, load, degrade = case_of(library_cells, library_path, build, "setup_rising", CLOCK, DATA)
    clock_ramp, data_ramp = CLOCK / 0.6, DATA / 0.6
    edge = PULSE_START + PULSE_RAMP + PULSE_HIGH + PULSE_RAMP / 2 + AFTER_PULSE
    clock = pulse_then_edge(PULSE_RAMP, PULSE_HIGH, clock_ramp, edge)

    def run(name, setup):
        """D falls setup before the clock edge, 50% to 50%."""
        data = [(0, VDD), (edge - setup - data_ramp / 2, VDD), (edge - setup + data_ramp / 2, 0)]
        return clocked_run(tmp_path / name, netlist, load, clock, data, 1, edge,
                           f"setup of a falling D {setup:.6e} s before the edge")

    relaxed, last = run("relaxed", RELAXED)
    assert relaxed is not None and last <= 0.02 * VDD, "Q does not take D in the relaxed run"
    passing, runs = boundary(lambda setup, name: violated(run(name, setup), relaxed, degrade, 0),
                             written - BRACKET, written + BRACKET)

    judged(KEY, "setup_rising fall_constraint", CLOCK, DATA, written, passing, runs, relaxed)
