# OpenSTA's load of a net that ebufn_4 drives: report_net gives the driver's pin capacitance and the net's
# total, and report_dcalc the capacitance at which each table is looked up (tests/flow/test_load_index.py)
read_liberty $::env(EFFORT_LIBERTY)
read_verilog $::env(EFFORT_CASE)/top.v
link_design top
set_load $::env(EFFORT_LOAD) [get_ports z]
set_input_transition 0.1 [get_ports {a te_b}]
report_net -digits 6 z
report_dcalc -from u/A -to u/Z -digits 6
exit
