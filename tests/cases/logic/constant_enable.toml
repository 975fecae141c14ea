[case_ebuf]
inputs = ["A", "TE"]
three_state = { Z = "TE & !TE" }
[case_ebuf.outputs]
Z = "A"
