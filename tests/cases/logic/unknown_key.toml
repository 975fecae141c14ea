[case_inv]
inputs = ["A"]
function = "!A"
