// ----------------------------------------------------------------------------
// rca8.v        8-bit ripple-carry adder of full adders
// ----------------------------------------------------------------------------

module full_adder (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire s,
    output wire co
);
    assign s  = a ^ b ^ c;
    assign co = (a & b) | (c & (a ^ b));
endmodule

// s[8] is the carry out.  The carry into bit 0 is tied low.
module rca8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire [8:0] s
);
    wire [8:0] carry;

    assign carry[0] = 1'b0;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : stage
            full_adder add (
                .a  (a[i]),
                .b  (b[i]),
                .c  (carry[i]),
                .s  (s[i]),
                .co (carry[i + 1])
            );
        end
    endgenerate

    assign s[8] = carry[8];
endmodule
