// A mux into one of two tri-state drivers on one net, of the cells of tests/cases/verilog/cells.lib.
module case_bus (a0, a1, s, enable_b, other_b, bus);
  input a0, a1, s, enable_b, other_b;
  output bus;
  wire picked;

  case_mux2_1 pick (.A0(a0), .A1(a1), .S(s), .X(picked));
  case_ebufn_2 drive (.A(picked), .TE_B(enable_b), .Z(bus));
  case_ebufn_2 other (.A(a1), .TE_B(other_b), .Z(bus));
endmodule
