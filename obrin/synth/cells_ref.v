// What each characterised cell must compute, written independently of any
// Liberty: the Liberty's `function` of the same cell is proven equal to it.
// Pin names are the kit's (sg13g2_stdcell.spice / .lef).
module ref_sg13g2_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule

module ref_sg13g2_inv_4 (input A, output Y);
  assign Y = ~A;
endmodule

module ref_sg13g2_buf_2 (input A, output X);
  assign X = A;
endmodule

module ref_sg13g2_buf_8 (input A, output X);
  assign X = A;
endmodule

module ref_sg13g2_nand2_2 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule

module ref_sg13g2_nor2_1 (input A, input B, output Y);
  assign Y = ~(A | B);
endmodule

module ref_sg13g2_a21oi_1 (input A1, input A2, input B1, output Y);
  assign Y = ~((A1 & A2) | B1);
endmodule

module ref_sg13g2_mux2_1 (input A0, input A1, input S, output X);
  assign X = S ? A1 : A0;
endmodule

// a delay line cell: logically a buffer
module ref_sg13g2_dlygate4sd3_1 (input A, output X);
  assign X = A;
endmodule
