[case_ebuf]
inputs = ["A", "TE_B"]
three_state = { X = "TE_B" }
[case_ebuf.outputs]
Z = "A"
