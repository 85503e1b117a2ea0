# Environment of one_hot.v; slews in ns, capacitances in fF.
design = "one_hot"
added_net_wire_ff = 1.5

[input_slew_ns]
a = 0.0811
b = 0.0842
c = 0.0873
d = 0.0904
sel0 = 0.1041
sel1 = 0.1092

[wire_ff]
a = 1.1
b = 1.2
c = 1.3
d = 1.35
sel0 = 1.4
sel1 = 1.45
off_0 = 2.2
off_1 = 2.3
off_2 = 2.1
off_3 = 2.4
bus_z = 9.0
received = 1.6

[load_ff]
bus_z = 4.0
received = 4.0
