// ----------------------------------------------------------------------------
// adder_two_cell.v        Made-up two-cell path with one load cell
// ----------------------------------------------------------------------------

module two(a, s);
  input [1:0] a;
  wire [1:0] a;
  output [1:0] s;
  wire [1:0] s;
  wire n1;
  sg13g2_nand2_1 u1 (
    .A(a[0]),
    .B(a[1]),
    .Y(n1)
  );
  sg13g2_inv_1 u2 (
    .A(n1),
    .Y(s[0])
  );
  sg13g2_inv_1 u3 (
    .A(n1),
    .Y(s[1])
  );
endmodule
