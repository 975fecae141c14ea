[case_dffsr]
inputs = ["CLK", "D", "R_B", "S_B"]
ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D", clear = "!R_B", preset = "!S_B" }
[case_dffsr.outputs]
Q = "IQ"
