# Points held to the fine reference (a quarter of the step, reltol 1e-5). Transitions are the table's own
# input_net_transition in ps, "greatest" is the last index; loads are in fF, "greatest" is the last load index.
# state is the arc state key of cells.toml's functions.

[[point]]
cell = "sky130_fd_sc_hd__inv_1"
state = "A>Y"
input_edge = "rise"
transition = 10
load = 0.5

[[point]]
cell = "sky130_fd_sc_hd__inv_1"
state = "A>Y"
input_edge = "fall"
transition = 78
load = 9

[[point]]
cell = "sky130_fd_sc_hd__inv_1"
state = "A>Y"
input_edge = "fall"
transition = "greatest"
load = "greatest"

[[point]]
cell = "sky130_fd_sc_hd__inv_1"
state = "A>Y"
input_edge = "rise"
transition = "greatest"
load = 0.5

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
state = "A0>Y:A1=0,S=0"
input_edge = "fall"
transition = 45.6
load = 0.96

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
state = "A0>Y:A1=0,S=0"
input_edge = "rise"
transition = 10
load = "greatest"

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
state = "A1>Y:A0=1,S=1"
input_edge = "fall"
transition = "greatest"
load = "greatest"

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
state = "S>Y:A0=0,A1=1"
input_edge = "rise"
transition = 200
load = 20

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
state = "S>Y:A0=1,A1=0"
input_edge = "fall"
transition = "greatest"
load = 0.5

[[point]]
cell = "sky130_fd_sc_hd__a2bb2oi_1"
state = "B2>Y:A1_N=1,A2_N=1,B1=1"
input_edge = "fall"
transition = 200
load = 0.5

[[point]]
cell = "sky130_fd_sc_hd__a2bb2oi_1"
state = "A1_N>Y:A2_N=0,B1=0,B2=1"
input_edge = "rise"
transition = "greatest"
load = "greatest"

[[point]]
cell = "sky130_fd_sc_hd__a2bb2oi_1"
state = "A2_N>Y:A1_N=0,B1=1,B2=0"
input_edge = "fall"
transition = 30
load = 40
