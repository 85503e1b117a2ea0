// Test bench: drives the case_ebufn_2 model through A and TE_B edges and prints each edge and each change of Z in fs.
`timescale 1ns/1fs

module bench;
  reg A, TE_B;
  wire Z;

  case_ebufn_2 driver (.A(A), .TE_B(TE_B), .Z(Z));

  initial $timeformat(-15, 0, "", 0);
  always @(A) $display("%0t A %b", $realtime, A);
  always @(TE_B) $display("%0t TE_B %b", $realtime, TE_B);
  always @(Z) $display("%0t Z %b", $realtime, Z);

  // enabled A rise and fall, disable from 0 and enable to 0, A rise, disable from 1 and enable to 1
  initial begin
    A = 0;
    TE_B = 0;
    #1 A = 1;
    #1 A = 0;
    #1 TE_B = 1;
    #1 TE_B = 0;
    #1 A = 1;
    #1 TE_B = 1;
    #1 TE_B = 0;
    #1 $finish;
  end
endmodule
