[case_dffr]
inputs = ["CLK", "D", "R_B"]
ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D", clear = "!R_B", preset = "R_B", clear_preset_var1 = "L", clear_preset_var2 = "H" }
[case_dffr.outputs]
Q = "IQ"
