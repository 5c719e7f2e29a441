// A 4:1 mux tree with an active-low strobe, like one section of a 74x153:
// the second design OBRIN maps onto its nine characterised cells.
//
// Why the strobe: a plain 4:1 mux (no strobe) is exactly three 2:1 choices,
// and abc covers it with three sg13g2_mux2_1, whatever the writing (this
// tree, a case, a decoded AND-OR, d[s]) or the delay target; a heavy output
// load only adds a buffer. One or two cell kinds say little about how abc
// reads the library.
// The strobe gates the tree's last choice, and abc builds that gated choice
// from other cells (a21oi_1, nand2_2 and inv_1 around two mux2_1 on the
// libraries tried): at least four kinds, asserted by obrin.synth.
module mux4 (
  input  [3:0] d,
  input  [1:0] s,
  input        g_n,   // strobe, active low: y is 0 while g_n is 1
  output       y
);
  wire lo  = s[0] ? d[1] : d[0];
  wire hi  = s[0] ? d[3] : d[2];
  wire sel = s[1] ? hi : lo;
  assign y = ~g_n & sel;
endmodule
