[case_inv]
inputs = ["A"]
[case_inv.outputs]
Y = "!A"

[case_buf]
inputs = ["A"]
[case_buf.outputs]
X = "A"

[build]
library = ["case_inv", "case_inv"]
[build.sample]
tt_025C_1v80 = ["case_inv"]
