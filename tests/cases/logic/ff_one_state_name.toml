[case_dff]
inputs = ["CLK", "D"]
ff = { state = "IQ", clocked_on = "CLK", next_state = "D" }
[case_dff.outputs]
Q = "IQ"
