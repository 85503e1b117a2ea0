# Environment of the bus of mixed_bus.v after mapping, for its timed paths and its OpenSTA modes.
# Input slews are the Liberty's (20-80% over the derate), each off the table grid; capacitances in fF.
design = "mixed_bus"

# the wire capacitance of each net that mapping adds (Yosys names them _0_, _1_ and so on)
added_net_wire_ff = 1.7

[input_slew_ns]
a0 = 0.0791
a1 = 0.0857
select = 0.0903
b = 0.0768
d = 0.0829
enable = 0.1064
turn = 0.1121
park = 0.0977

# every net of mixed_bus.v; with its port load the bus net carries 15 fF beyond the pins
[wire_ff]
a0 = 1.1
a1 = 1.2
select = 1.3
b = 1.05
d = 1.15
enable = 1.6
turn = 1.45
park = 1.25
chosen = 3.2
chosen_off = 2.4
other_off = 2.3
weak_off = 2.1
bus_z = 10.0
received = 1.6

# the load on each output port beyond its wire: the far end of the bus and the receiver's fan-out
[load_ff]
bus_z = 5.0
received = 4.0
