// Three tri-state drivers of the fixed bus views' cells on bus_z, in the form that Yosys writes: drive and idle share
// enable_b, so they are on together whenever it is low and neither is ever alone on the bus; hold is alone on it while
// enable_b and sel are high.
module shared_enable(a, b, c, enable_b, sel, bus_z, received);
  input a;
  input b;
  input c;
  input enable_b;
  input sel;
  output bus_z;
  output received;
  wire hold_off;
  sg13g2_nand2_1 _0_ (
    .A(enable_b),
    .B(sel),
    .Y(hold_off)
  );
  sg13g2_ebufn_2 drive (
    .A(a),
    .TE_B(enable_b),
    .Z(bus_z)
  );
  sg13g2_einvn_2 idle (
    .A(b),
    .TE_B(enable_b),
    .Z(bus_z)
  );
  sg13g2_einvn_2 hold (
    .A(c),
    .TE_B(hold_off),
    .Z(bus_z)
  );
  sg13g2_inv_1 receiver (
    .A(bus_z),
    .Y(received)
  );
endmodule
