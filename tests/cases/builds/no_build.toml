[case_inv]
inputs = ["A"]
[case_inv.outputs]
Y = "!A"

[case_buf]
inputs = ["A"]
[case_buf.outputs]
X = "A"
