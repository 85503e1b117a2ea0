# Environment of receiver.v: slews in ns, capacitances in fF. The slow enable makes the disable transitions the
# greatest into the shared net.
design = "receiver"
added_net_wire_ff = 0.5

[input_slew_ns]
a = 0.05
enable_b = 0.4

[wire_ff]
a = 1.0
enable_b = 1.0
shared = 4.0
y = 1.0

[load_ff]
y = 2.0
