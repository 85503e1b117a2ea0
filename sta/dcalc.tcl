# report_dcalc from A and from TE_B to Z of one driver per run

# set by the caller: ubet_liberty, and ubet_runs as a list of {netlist top slew load}
read_liberty $ubet_liberty

set number 0
foreach run $ubet_runs {
  lassign $run netlist top slew load

  # link_design drops the modules read before it, so each run reads its netlist again
  read_verilog $netlist
  link_design $top
  set_input_transition $slew [get_ports {a te_b}]
  set_load $load [get_ports z]

  foreach pin {A TE_B} {
    puts "ubet: run $number from $pin"
    report_dcalc -from u1/$pin -to u1/Z -digits 6
  }
  incr number
}
puts "ubet: end of runs"
