# Environment of shared_enable.v; slews in ns, capacitances in fF.
design = "shared_enable"
added_net_wire_ff = 1.5

[input_slew_ns]
a = 0.0811
b = 0.0842
c = 0.0873
enable_b = 0.1041
sel = 0.1092

[wire_ff]
a = 1.1
b = 1.2
c = 1.3
enable_b = 1.4
sel = 1.45
hold_off = 2.1
bus_z = 9.0
received = 1.6

[load_ff]
bus_z = 4.0
received = 4.0
