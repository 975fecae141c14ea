[case_dffr]
inputs = ["CLK", "D", "R_B"]
ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D", clear = "!R_B", clear_preset_var1 = "L" }
[case_dffr.outputs]
Q = "IQ"
