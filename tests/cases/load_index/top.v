// One ebufn_4 driving an output port, for OpenSTA's view of the load of a three-state net
// (written for tests/flow/test_load_index.py)
module top (input a, input te_b, output z);
  sky130_fd_sc_hd__ebufn_4 u (.A(a), .TE_B(te_b), .Z(z));
endmodule
