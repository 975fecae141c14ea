[case_nand2]
inputs = ["A", "B"]
[case_nand2.outputs]
Y = "!(A & C)"
