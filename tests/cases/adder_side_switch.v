// ----------------------------------------------------------------------------
// adder_side_switch.v        Made-up path whose side input follows the launch
// ----------------------------------------------------------------------------

module side(a, s);
  input [1:0] a;
  wire [1:0] a;
  output [0:0] s;
  wire [0:0] s;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  sg13g2_nand2_1 u1 (
    .A(a[0]),
    .B(a[1]),
    .Y(n1)
  );
  sg13g2_inv_1 u4 (
    .A(a[0]),
    .Y(n2)
  );
  sg13g2_inv_1 u5 (
    .A(n2),
    .Y(n3)
  );
  sg13g2_inv_1 u6 (
    .A(n3),
    .Y(n4)
  );
  sg13g2_nand2_1 u2 (
    .A(n4),
    .B(n1),
    .Y(s[0])
  );
endmodule
