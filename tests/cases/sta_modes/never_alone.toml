# Environment of never_alone.v; slews in ns, capacitances in fF.
design = "never_alone"
added_net_wire_ff = 1.5

[input_slew_ns]
a = 0.0811
b = 0.0842
c = 0.0873
enable = 0.1041
turn = 0.1092
park = 0.0968

[wire_ff]
a = 1.1
b = 1.2
c = 1.3
enable = 1.4
turn = 1.45
park = 1.25
a_off = 2.2
b_off = 2.3
c_off = 2.1
bus_z = 9.0
received = 1.6

[load_ff]
bus_z = 4.0
received = 4.0
