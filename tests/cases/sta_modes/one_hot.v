// Four tri-state drivers of the fixed bus views' cells on bus_z, in the form that Yosys writes: sel1 and sel0 are
// decoded one-hot, so exactly one driver is on the bus at each of their levels.
module one_hot(a, b, c, d, sel0, sel1, bus_z, received);
  input a;
  input b;
  input c;
  input d;
  input sel0;
  input sel1;
  output bus_z;
  output received;
  wire off_0;
  wire off_1;
  wire off_2;
  wire off_3;
  wire _0_;
  wire _1_;
  sg13g2_inv_1 _2_ (
    .A(sel0),
    .Y(_0_)
  );
  sg13g2_inv_1 _3_ (
    .A(sel1),
    .Y(_1_)
  );
  sg13g2_nand2_1 _4_ (
    .A(_1_),
    .B(_0_),
    .Y(off_0)
  );
  sg13g2_nand2_1 _5_ (
    .A(_1_),
    .B(sel0),
    .Y(off_1)
  );
  sg13g2_nand2_1 _6_ (
    .A(sel1),
    .B(_0_),
    .Y(off_2)
  );
  sg13g2_nand2_1 _7_ (
    .A(sel1),
    .B(sel0),
    .Y(off_3)
  );
  sg13g2_ebufn_2 drive_0 (
    .A(a),
    .TE_B(off_0),
    .Z(bus_z)
  );
  sg13g2_einvn_2 drive_1 (
    .A(b),
    .TE_B(off_1),
    .Z(bus_z)
  );
  sg13g2_ebufn_2 drive_2 (
    .A(c),
    .TE_B(off_2),
    .Z(bus_z)
  );
  sg13g2_einvn_2 drive_3 (
    .A(d),
    .TE_B(off_3),
    .Z(bus_z)
  );
  sg13g2_inv_1 receiver (
    .A(bus_z),
    .Y(received)
  );
endmodule
