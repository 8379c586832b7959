// ----------------------------------------------------------------------
// adder4.v  4-bit ripple-carry adder, carry in and out
// ----------------------------------------------------------------------

module adder4 (
  input  [3:0] a,
  input  [3:0] b,
  input        cin,
  output [3:0] sum,
  output       cout
);

  wire [4:0] carry;

  assign carry[0] = cin;

  // full adder a bit
  genvar bit;
  generate
    for (bit = 0; bit < 4; bit = bit + 1) begin : stage
      assign sum[bit]       = a[bit] ^ b[bit] ^ carry[bit];
      assign carry[bit + 1] = (a[bit] & b[bit]) | (carry[bit] & (a[bit] ^ b[bit]));
    end
  endgenerate

  assign cout = carry[4];

endmodule
