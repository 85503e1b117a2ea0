# OpenSTA's arrival time of each timed path of a netlist, each path under its own case analysis

# set by the caller: ubet_liberty, ubet_netlist, ubet_top, ubet_environment, and ubet_paths as a list of
# {label start edge through end end_edge cases disabled detached load}, with cases a list of {port level}, disabled
# a list of arcs {instance from_pin to_pin} taken out of timing for that path, detached a list of {net pin} taken off
# their net for that path, and load {} or {net capacitance wire}: the net's load for the path, and its own wire after
read_liberty $ubet_liberty
read_verilog $ubet_netlist
link_design $ubet_top
source $ubet_environment

foreach path $ubet_paths {
  lassign $path label start edge through end end_edge cases disabled detached load
  foreach case $cases {
    lassign $case port level
    set_case_analysis $level [get_ports $port]
  }
  foreach arc $disabled {
    lassign $arc instance pin output
    set_disable_timing -from $pin -to $output [get_cells $instance]
  }
  foreach pair $detached {
    lassign $pair net pin
    disconnect_pin $net [get_pins $pin]
  }
  if {$load ne {}} {
    lassign $load load_net capacitance wire
    set_load $capacitance [get_nets $load_net]
  }
  # Every path is calculated afresh: OpenSTA 3.1.0 kept the delays calculated before an arc was disabled when no
  # case changed with it (the einvn after two disabled a21oi arcs stayed 10 ps late).
  sta::delays_invalid
  puts "ubet: path $label"
  report_checks -unconstrained -${edge}_from [get_ports $start] -through [get_pins $through] \
    -${end_edge}_to [get_ports $end] -fields {slew input_pins} -digits 6
  foreach case $cases {
    lassign $case port level
    unset_case_analysis [get_ports $port]
  }
  foreach arc $disabled {
    lassign $arc instance pin output
    unset_disable_timing -from $pin -to $output [get_cells $instance]
  }
  foreach pair $detached {
    lassign $pair net pin
    connect_pin $net [get_pins $pin]
  }
  if {$load ne {}} {
    set_load $wire [get_nets $load_net]
  }
}
puts "ubet: end of report"
