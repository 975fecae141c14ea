# Points off every grid line where the tables of the 8d8d0c8 build missed ngspice once each edge started from DC.
# Each deck drives one edge from the DC operating point and prints the table's figure as "figure".

[[case]]
deck = "mux2i_2_a0_rise_transition.sp"
cell = "sky130_fd_sc_hd__mux2i_2"
related_pin = "A0"
pin = "Y"
when = "!A1&!S"
table = "rise_transition"
transition_ps = 45.6
load_ff = 0.96
error_8d8d0c8_pct = -8.2

[[case]]
deck = "a2bb2oi_1_b2_cell_rise.sp"
cell = "sky130_fd_sc_hd__a2bb2oi_1"
related_pin = "B2"
pin = "Y"
when = "A1_N&A2_N&B1"
table = "cell_rise"
transition_ps = 200.0
load_ff = 0.50
error_8d8d0c8_pct = -5.3
