[case_dff]
inputs = ["CLK", "D"]
ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK" }
[case_dff.outputs]
Q = "IQ"
