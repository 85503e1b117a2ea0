# Environment of the bus of bus.v after mapping, stated once for its SDF, the Icarus playback and the timed paths.
# Input slews are the Liberty's (20-80% over the derate), each off the table grid; capacitances in fF.
design = "bus"

# the wire capacitance of each net that mapping adds (Yosys names them _0_, _1_ and so on)
added_net_wire_ff = 1.9

[input_slew_ns]
a0 = 0.0813
a1 = 0.0874
select = 0.0932
b1 = 0.0751
b2 = 0.0789
c = 0.0846
enable = 0.1037
turn = 0.1118

# every net of bus.v; the bus net carries the wire of a shared bus across a macro
[wire_ff]
a0 = 1.1
a1 = 1.2
select = 1.3
b1 = 1.0
b2 = 1.05
c = 1.15
enable = 1.4
turn = 1.45
chosen = 3.1
term = 2.7
chosen_off = 2.3
term_off = 2.2
bus_z = 12.4
received = 1.6

# the load on each output port beyond its wire: the far end of the bus and the receiver's fan-out
[load_ff]
bus_z = 5.0
received = 4.0
