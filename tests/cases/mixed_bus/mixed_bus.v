// Three tri-state drivers share bus_z and an inverter receives it. The strong pair hands the bus over by turn; the weak
// driver holds the bus while park is high and enable low, so it is off in both directions of the handover.
module mixed_bus (a0, a1, select, b, d, enable, turn, park, bus_z, received);
  input a0, a1, select, b, d, enable, turn, park;
  output bus_z, received;
  tri bus_z;

  wire chosen = select ? a1 : a0;
  wire chosen_off = ~(enable & ~turn);
  wire other_off = ~(enable & turn);
  wire weak_off = ~(park & ~enable);

  sg13g2_ebufn_4 drive_chosen (.Z(bus_z), .A(chosen), .TE_B(chosen_off));
  sg13g2_einvn_4 drive_other (.Z(bus_z), .A(b), .TE_B(other_off));
  sg13g2_einvn_2 drive_weak (.Z(bus_z), .A(d), .TE_B(weak_off));
  sg13g2_inv_1 receiver (.A(bus_z), .Y(received));
endmodule
