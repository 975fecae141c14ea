[case_dff]
inputs = ["CLK", "D"]
ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D", clocked_on_also = "CLK" }
[case_dff.outputs]
Q = "IQ"
