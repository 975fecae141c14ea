# Points between the grid points of the 3 by 3 constraint tables where a check of the written library (a bench and a
# search of its own, 12 points off the grid in each setup and hold table of dfxtp_1 and edfxtp_1) found the table's
# interpolation outside 5% or 2 ps. difference_ps is that check's searched value less the 3 by 3 table's
# interpolation. tests/flow/test_constraint_cases.py searches each point afresh and holds the written table to it.
# Transitions are in ps: the clock's, then the constrained pin's (none for a pulse width).

[[case]]
name = "dfxtp_1_d_setup_rise"
cell = "sky130_fd_sc_hd__dfxtp_1"
group = "D setup_rising"
table = "rise_constraint"
clock_ps = 30.2
data_ps = 612.6
difference_ps = 34.1

[[case]]
name = "dfxtp_1_d_hold_fall"
cell = "sky130_fd_sc_hd__dfxtp_1"
group = "D hold_rising"
table = "fall_constraint"
clock_ps = 94.9
data_ps = 515.0
difference_ps = -37.4

[[case]]
name = "edfxtp_1_d_setup_rise"
cell = "sky130_fd_sc_hd__edfxtp_1"
group = "D setup_rising"
table = "rise_constraint"
clock_ps = 31.6
data_ps = 759.2
difference_ps = 42.5

[[case]]
name = "edfxtp_1_d_hold_fall"
cell = "sky130_fd_sc_hd__edfxtp_1"
group = "D hold_rising"
table = "fall_constraint"
clock_ps = 504.1
data_ps = 23.9
difference_ps = 29.4

# DE falling before the clock must leave Q where it was (a keep probe)
[[case]]
name = "edfxtp_1_de_setup_fall"
cell = "sky130_fd_sc_hd__edfxtp_1"
group = "DE setup_rising"
table = "fall_constraint"
clock_ps = 490.0
data_ps = 12.8
difference_ps = -49.6

[[case]]
name = "edfxtp_1_clk_low_pulse"
cell = "sky130_fd_sc_hd__edfxtp_1"
group = "CLK min_pulse_width"
table = "fall_constraint"
clock_ps = 665.3
difference_ps = 59.2
