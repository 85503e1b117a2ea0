// A tri-state driver whose net feeds a receiver, of the bus's cells: the receiver's input slew merges the
// driver's disable transitions.
module receiver (a, enable_b, y);
  input a, enable_b;
  output y;
  wire shared;

  sg13g2_ebufn_2 drive (.A(a), .TE_B(enable_b), .Z(shared));
  sg13g2_inv_1 listen (.A(shared), .Y(y));
endmodule
