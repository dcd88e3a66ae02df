// ----------------------------------------------------------------------------
// adder_side_driver.v        Made-up path with a gate-driven side input
// ----------------------------------------------------------------------------

module driven(a, s);
  input [1:0] a;
  wire [1:0] a;
  output [0:0] s;
  wire [0:0] s;
  wire n1;
  wire n2;
  wire n3;
  sg13g2_nand2_1 u1 (
    .A(a[0]),
    .B(a[1]),
    .Y(n1)
  );
  sg13g2_inv_1 u3 (
    .A(a[1]),
    .Y(n2)
  );
  sg13g2_inv_1 u4 (
    .A(n2),
    .Y(n3)
  );
  sg13g2_nand2_1 u2 (
    .A(n3),
    .B(n1),
    .Y(s[0])
  );
endmodule
