# Environment of the bus of weak_bus.v after mapping, for its timed paths and its OpenSTA modes.
# Input slews are the Liberty's (20-80% over the derate), each off the table grid; capacitances in fF.
design = "weak_bus"

# the wire capacitance of each net that mapping adds (Yosys names them _0_, _1_ and so on)
added_net_wire_ff = 1.8

[input_slew_ns]
a0 = 0.0806
a1 = 0.0868
select = 0.0917
b = 0.0797
d = 0.0843
enable_b = 0.1052
buffer_enable_b = 0.1109
inverter_enable_b = 0.0994

# every net of weak_bus.v; with its port load the bus net carries 25 fF beyond the pins
[wire_ff]
a0 = 1.15
a1 = 1.25
select = 1.35
b = 1.1
d = 1.2
enable_b = 1.7
buffer_enable_b = 1.55
inverter_enable_b = 1.5
chosen = 3.3
bus_z = 18.5
received = 1.7

# the load on each output port beyond its wire: the far end of the bus and the receiver's fan-out
[load_ff]
bus_z = 6.5
received = 4.0
