[case_inv]
inputs = ["A"]
[case_inv.outputs]
Y = "!A"

[case_nor2]
inputs = ["A", "B"
[case_nor2.outputs]
Y = "!(A | B)"
