[case_buf]
inputs = ["A", "Y"]
[case_buf.outputs]
Y = "A & Y"
