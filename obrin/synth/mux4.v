// A 4:1 mux tree: the second design OBRIN maps onto its nine characterised
// cells. abc covers its three 2:1 choices with the library's mux2_1 (what a
// library engineer expects of a mux tree); the adder brings the other kinds.
module mux4 (
  input  [3:0] d,
  input  [1:0] s,
  output       y
);
  wire lo = s[0] ? d[1] : d[0];
  wire hi = s[0] ? d[3] : d[2];
  assign y = s[1] ? hi : lo;
endmodule
