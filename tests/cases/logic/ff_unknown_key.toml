[case_dff]
inputs = ["CLK", "D"]
ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D", clear = "R" }
[case_dff.outputs]
Q = "IQ"
