# OpenSTA's own delays of every cell arc of a netlist, then our SDF read back

# set by the caller: ubet_liberty, ubet_netlist, ubet_top, ubet_environment, ubet_sdf, and ubet_edges as a list of
# {instance pin output}
read_liberty $ubet_liberty
read_verilog $ubet_netlist
link_design $ubet_top
source $ubet_environment

# report_edges calculates delays only up to the levels already found, and its first call printed 0 for the
# tri-state enable arcs on the bus; find_delays is called first so that every edge holds its calculated delay.
sta::find_delays
puts "ubet: own calculation"
foreach edge $ubet_edges {
  lassign $edge instance pin output
  puts "ubet: edges $instance $pin $output"
  report_edges -from $instance/$pin -to $instance/$output -digits 6
}

read_sdf $ubet_sdf
sta::find_delays
puts "ubet: annotation"
report_annotated_delay -cell -report_unannotated

puts "ubet: annotated"
foreach edge $ubet_edges {
  lassign $edge instance pin output
  puts "ubet: edges $instance $pin $output"
  report_edges -from $instance/$pin -to $instance/$output -digits 6
}
puts "ubet: end of report"
