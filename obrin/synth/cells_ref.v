// What each characterised cell must compute, written independently of any
// Liberty: the Liberty's `function` of the same cell is proven equal to it.
module ref_sg13g2_buf_2 (input A, output X);
  assign X = A;
endmodule

module ref_sg13g2_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule

module ref_sg13g2_nor2_1 (input A, input B, output Y);
  assign Y = ~(A | B);
endmodule
