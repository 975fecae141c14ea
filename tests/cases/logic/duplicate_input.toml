[case_and2]
inputs = ["A", "B", "A"]
[case_and2.outputs]
Y = "A & B"
