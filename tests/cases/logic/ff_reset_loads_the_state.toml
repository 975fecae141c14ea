[case_dffr]
inputs = ["CLK", "D", "R_B"]
ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D&R_B", clear = "!R_B" }
[case_dffr.outputs]
Q = "IQ"
