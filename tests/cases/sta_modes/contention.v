// Three tri-state drivers of the fixed bus views' cells on bus_z, in the form that Yosys writes: drive_a and drive_b
// hand the bus over by turn while enable is high, and drive_c is on while park is high, so it is on together with
// drive_a or drive_b while enable and park are high; each driver is alone on the bus at some levels.
module contention(a, b, c, enable, turn, park, bus_z, received);
  input a;
  input b;
  input c;
  input enable;
  input turn;
  input park;
  output bus_z;
  output received;
  wire a_off;
  wire b_off;
  wire c_off;
  wire _0_;
  sg13g2_inv_1 _2_ (
    .A(turn),
    .Y(_0_)
  );
  sg13g2_inv_1 _3_ (
    .A(park),
    .Y(c_off)
  );
  sg13g2_nand2_1 _4_ (
    .A(enable),
    .B(_0_),
    .Y(a_off)
  );
  sg13g2_nand2_1 _5_ (
    .A(enable),
    .B(turn),
    .Y(b_off)
  );
  sg13g2_ebufn_2 drive_a (
    .A(a),
    .TE_B(a_off),
    .Z(bus_z)
  );
  sg13g2_einvn_2 drive_b (
    .A(b),
    .TE_B(b_off),
    .Z(bus_z)
  );
  sg13g2_einvn_2 drive_c (
    .A(c),
    .TE_B(c_off),
    .Z(bus_z)
  );
  sg13g2_inv_1 receiver (
    .A(bus_z),
    .Y(received)
  );
endmodule
