[case_dff]
inputs = ["CLK", "D"]
ff = { state = ["IQ", "D"], clocked_on = "CLK", next_state = "D" }
[case_dff.outputs]
Q = "IQ"
