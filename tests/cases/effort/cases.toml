# inv_1's rising-input fits, which bend below h = 1.5 (design review G1), run directly at loads of
# h = 1.05 and 1.1 of A's rise capacitance on each netlist. A case whose fit misses there stands on
# signoff/pending under kata-effort:effort_case:NAME.

[[case]]
name = "inv_1_rising_input_extracted"
deck = "inv_1_rising_input.sp"
netlist = "extracted"
h = [1.05, 1.1]

[[case]]
name = "inv_1_rising_input_plain"
deck = "inv_1_rising_input.sp"
netlist = "plain"
h = [1.05, 1.1]
