// Test bench of the mapped bus: one phase per run, each holding the inputs and moving one input there and back.
`timescale 1ns/1fs

// Run with +list to print each phase's held inputs and moved input without simulating, or with +phase=N and
// +sdf=FILE to play phase N on that SDF. Times are printed in fs: "<fs> <net> <value>", then "<fs> end".
module bus_tb;
  localparam PHASES = 18;
  localparam SETTLE_NS = 10;

  reg a0, a1, select, b1, b2, c, enable, turn;
  wire bus_z, received;

  reg [8 * 4096 - 1:0] sdf;
  reg [7:0] held;
  integer phase, moved, number;

  bus dut (.a0(a0), .a1(a1), .select(select), .b1(b1), .b2(b2), .c(c), .enable(enable), .turn(turn),
           .bus_z(bus_z), .received(received));

  // Held inputs {a0, a1, select, b1, b2, c, enable, turn} and the moved input (0 is a0, 7 is turn).
  task pick(input integer which, output reg [7:0] state, output integer index);
    case (which)
      // drive_chosen on, drive_term off: mux A0 at A1 0 and 1, A1 at A0 0 and 1, S at (A0, A1) (0, 1) and (1, 0)
      1: begin state = 8'b00000010; index = 0; end
      2: begin state = 8'b01000010; index = 0; end
      3: begin state = 8'b00100010; index = 1; end
      4: begin state = 8'b10100010; index = 1; end
      5: begin state = 8'b01000010; index = 2; end
      6: begin state = 8'b10000010; index = 2; end
      // drive_term on, drive_chosen off: a21oi A1, A2, and B1 at (A1, A2) (0, 0), (0, 1) and (1, 0)
      7: begin state = 8'b00001011; index = 3; end
      8: begin state = 8'b00010011; index = 4; end
      9: begin state = 8'b00000011; index = 5; end
      10: begin state = 8'b00001011; index = 5; end
      11: begin state = 8'b00010011; index = 5; end
      // enable to 0 and back: each driver to Z and from Z at 0 and at 1, the other driver off
      12: begin state = 8'b00000010; index = 6; end
      13: begin state = 8'b10000010; index = 6; end
      14: begin state = 8'b00000011; index = 6; end
      15: begin state = 8'b00000111; index = 6; end
      // turn to 1 and back: the bus handed between the drivers. The pair drive_chosen 0, drive_term 1 is left out
      // because there drive_term's enable comes close to drive_chosen's disable (9.1 ps after it in tt) and a faster
      // enable makes the two contend.
      16: begin state = 8'b00000010; index = 7; end
      17: begin state = 8'b10000010; index = 7; end
      18: begin state = 8'b10000110; index = 7; end
      default: begin state = 8'bx; index = -1; end
    endcase
  endtask

  function [8 * 6 - 1:0] name(input integer index);
    case (index)
      0: name = "a0";
      1: name = "a1";
      2: name = "select";
      3: name = "b1";
      4: name = "b2";
      5: name = "c";
      6: name = "enable";
      7: name = "turn";
      default: name = "?";
    endcase
  endfunction

  task describe(input integer which);
    begin
      pick(which, held, moved);
      $display("phase %0d hold a0=%b a1=%b select=%b b1=%b b2=%b c=%b enable=%b turn=%b move %0s", which, held[7],
               held[6], held[5], held[4], held[3], held[2], held[1], held[0], name(moved));
    end
  endtask

  task toggle(input integer index);
    case (index)
      0: a0 = ~a0;
      1: a1 = ~a1;
      2: select = ~select;
      3: b1 = ~b1;
      4: b2 = ~b2;
      5: c = ~c;
      6: enable = ~enable;
      7: turn = ~turn;
    endcase
  endtask

  always @(a0) $display("%t a0 %b", $realtime, a0);
  always @(a1) $display("%t a1 %b", $realtime, a1);
  always @(select) $display("%t select %b", $realtime, select);
  always @(b1) $display("%t b1 %b", $realtime, b1);
  always @(b2) $display("%t b2 %b", $realtime, b2);
  always @(c) $display("%t c %b", $realtime, c);
  always @(enable) $display("%t enable %b", $realtime, enable);
  always @(turn) $display("%t turn %b", $realtime, turn);
  always @(bus_z) $display("%t bus_z %b", $realtime, bus_z);
  // While both drivers are off, bus_z is z and the inverter's model gives x on received: the playback expects that
  // x and times it like any other event. Any other x is a fault.
  always @(received) $display("%t received %b", $realtime, received);

  initial begin
    $timeformat(-15, 0, "", 0);
    if ($test$plusargs("list")) begin
      for (number = 1; number <= PHASES; number = number + 1)
        describe(number);
      $finish(0);
    end
    if (!$value$plusargs("phase=%d", phase) || phase < 1 || phase > PHASES)
      $fatal(1, "bus_tb: give +list, or +phase=N with N from 1 to %0d", PHASES);
    if (!$value$plusargs("sdf=%s", sdf))
      $fatal(1, "bus_tb: +phase=N needs +sdf=FILE");
    $sdf_annotate(sdf, dut);

    describe(phase);
    {a0, a1, select, b1, b2, c, enable, turn} = held;
    #SETTLE_NS toggle(moved);
    #SETTLE_NS toggle(moved);
    #SETTLE_NS $display("%t end", $realtime);
    $finish(0);
  end
endmodule
