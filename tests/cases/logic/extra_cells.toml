[case_xnor3]
inputs = ["A", "B", "C"]
[case_xnor3.outputs]
Y = "(A ^ B ^ C)'"

[case_pair]
inputs = ["A", "B"]
[case_pair.outputs]
X = "A"
Y = "B"

[case_einv]
inputs = ["A", "TE"]
three_state = { Z = "!TE" }
[case_einv.outputs]
Z = "!A"
