// A 4-bit ripple adder: one of the two designs (with mux4.v) OBRIN maps onto
// its nine characterised cells to show that Yosys and ABC read OBRIN's
// Liberty and build a correct netlist from it.
module adder4 (
  input  [3:0] a,
  input  [3:0] b,
  input        cin,
  output [3:0] sum,
  output       cout
);
  assign {cout, sum} = a + b + cin;
endmodule
