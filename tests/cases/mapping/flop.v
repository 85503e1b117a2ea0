// One flip-flop, which the mapping check does not map.
module bus (clock, d, q);
  input clock, d;
  output reg q;

  always @(posedge clock)
    q <= d;
endmodule
