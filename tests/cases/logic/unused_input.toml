[case_and2]
inputs = ["A", "B", "C"]
[case_and2.outputs]
Y = "A & B | B & A"
