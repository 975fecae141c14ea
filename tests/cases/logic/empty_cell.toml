[case_inv]
inputs = ["A"]
[case_inv.outputs]
Y = "!A"

[case_empty]
inputs = ["A", "B"]
