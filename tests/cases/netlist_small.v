// Made-up four-cell netlist in the form that Yosys writes

module tiny(a, b, c, y);
  input [1:0] a;
  wire [1:0] a;
  input b;
  wire b;
  input c;
  wire c;
  output [0:1] y;
  wire [0:1] y;
  wire _0_;
  wire \mid ;
  sg13g2_a21oi_1 _4_ (
    .A1(_0_),
    .A2(c),
    .B1(\mid ),
    .Y(y[1])
  );
  sg13g2_nand2_1 _1_ (
    .A(a[1]),
    .B(a[0]),
    .Y(_0_)
  );
  sg13g2_nor2_1 _2_ (
    .A(_0_),
    .B(b),
    .Y(\mid )
  );
  sg13g2_xor2_1 _3_ (
    .A(\mid ),
    .B(c),
    .X(y[0])
  );
endmodule
