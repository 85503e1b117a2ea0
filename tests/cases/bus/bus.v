// Two tri-state drivers share bus_z and an inverter receives it; turn picks the driver, a low enable releases the bus.
module bus (a0, a1, select, b1, b2, c, enable, turn, bus_z, received);
  input a0, a1, select, b1, b2, c, enable, turn;
  output bus_z, received;
  tri bus_z;

  wire chosen = select ? a1 : a0;
  wire term = ~((b1 & b2) | c);
  wire chosen_off = ~(enable & ~turn);
  wire term_off = ~(enable & turn);

  sg13g2_ebufn_2 drive_chosen (.Z(bus_z), .A(chosen), .TE_B(chosen_off));
  sg13g2_einvn_2 drive_term (.Z(bus_z), .A(term), .TE_B(term_off));
  sg13g2_inv_1 receiver (.A(bus_z), .Y(received));
endmodule
