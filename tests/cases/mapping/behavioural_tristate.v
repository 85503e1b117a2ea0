// A behavioural tri-state driver, which leaves $_TBUF_ unmapped.
module bus (a, turn, bus_z);
  input a, turn;
  output bus_z;

  assign bus_z = turn ? 1'bz : ~a;
endmodule
