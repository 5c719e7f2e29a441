// A 4-bit ripple adder: the design OBRIN maps onto its three characterised
// cells (sg13g2_buf_2, sg13g2_inv_1, sg13g2_nor2_1) to show that Yosys and
// ABC read OBRIN's Liberty and build a correct netlist from it.
module adder4 (
  input  [3:0] a,
  input  [3:0] b,
  input        cin,
  output [3:0] sum,
  output       cout
);
  assign {cout, sum} = a + b + cin;
endmodule
