# Environment of case.v: slews in ns, capacitances in fF.
design = "case_bus"
added_net_wire_ff = 0.9

[input_slew_ns]
a0 = 0.05
a1 = 0.06
s = 0.09
enable_b = 0.12
other_b = 0.13

[wire_ff]
a0 = 1.0
a1 = 1.0
s = 1.0
enable_b = 1.0
other_b = 1.0
picked = 1.5
bus = 10.5

[load_ff]
bus = 3.0
