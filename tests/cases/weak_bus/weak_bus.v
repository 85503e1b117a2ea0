// Three tri-state drivers share bus_z and a buffer receives it. The mux feeds the weakest driver, which enable_b
// turns on; the largest buffer and inverter of the library stand on the same net, each off by its own enable.
module weak_bus (a0, a1, select, b, d, enable_b, buffer_enable_b, inverter_enable_b, bus_z, received);
  input a0, a1, select, b, d, enable_b, buffer_enable_b, inverter_enable_b;
  output bus_z, received;
  tri bus_z;

  wire chosen = select ? a1 : a0;

  sg13g2_einvn_2 drive_chosen (.Z(bus_z), .A(chosen), .TE_B(enable_b));
  sg13g2_ebufn_8 drive_buffer (.Z(bus_z), .A(b), .TE_B(buffer_enable_b));
  sg13g2_einvn_8 drive_inverter (.Z(bus_z), .A(d), .TE_B(inverter_enable_b));
  sg13g2_buf_1 receiver (.A(bus_z), .X(received));
endmodule
