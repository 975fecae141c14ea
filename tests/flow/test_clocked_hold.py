"""dfxtp_1's hold on a falling D as a flop in a clocked design meets it: a clock pulse has loaded Q low with D low,
D moves up LEAD before the measured clock edge and falls offset after it. The hold boundary is found by halving to
the search's resolution in runs of the deck, and the written table's bilinear value at the case's transitions must
hold it within 5% or 2 ps. A miss must stand on signoff/pending as kata-effort:clocked_hold:dfxtp_1_d_hold_fall,
and a listed case that holds must leave the list."""
from clocked import boundary, case_of, clocked_run, judged, pulse_then_edge, violated
from sweep import VDD

KEY = "kata-effort:clocked_hold:dfxtp_1_d_hold_fall"
CLOCK, DATA = 40e-12, 60e-12  # the case's clock and D transitions
PULSE_HIGH = 1.0e-9
LEAD = 3e-9  # from D's rise to the measured clock edge, 50% to 50%
EDGE = 5e-9  # the measured clock edge's 50% point
BRACKET = 50e-12  # halving starts this far either side of the written value


def test_hold_of_a_falling_d_in_clocked_use(library_cells, library_path, build, tmp_path):
    written, netlist, load, degrade = case_of(library_cells, library_path, build, "hold_rising", CLOCK, DATA)
    clock_ramp, data_ramp = CLOCK / 0.6, DATA / 0.6
    clock = pulse_then_edge(clock_ramp, PULSE_HIGH, clock_ramp, EDGE)
    rise = EDGE - LEAD - data_ramp / 2

    def run(name, offset):
        """D held high to the end (offset None) or falling offset after the clock edge."""
        data = [(0, 0), (rise, 0), (rise + data_ramp, VDD)]
        if offset is not None:
            data += [(EDGE + offset - data_ramp / 2, VDD), (EDGE + offset + data_ramp / 2, 0)]
        return clocked_run(tmp_path / name, netlist, load, clock, data, 0, EDGE,
                           f"hold of a falling D {offset if offset is not None else 'no'} s after the edge")

    relaxed, last = run("relaxed", None)
    assert relaxed is not None and last >= 0.98 * VDD, "Q does not take D in the relaxed run"
    passing, runs = boundary(lambda offset, name: violated(run(name, offset), relaxed, degrade, 1),
                             written - BRACKET, written + BRACKET)

    judged(KEY, "hold_rising fall_constraint", CLOCK, DATA, written, passing, runs, relaxed)
