// A cell that the design declares itself, outside the library under check.
(* blackbox *)
module sg13g2_nor2_1 (Y, A, B);
  output Y;
  input A, B;
endmodule

module bus (a, b, y);
  input a, b;
  output y;

  sg13g2_nor2_1 gate (.Y(y), .A(a), .B(b));
endmodule
