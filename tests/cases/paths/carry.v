// ----------------------------------------------------------------------
// carry.v  one adder bit on sg13g2 cells, carry through its XOR
// ----------------------------------------------------------------------

module carry(a, b, cin, cout, s);
  input a;
  wire a;
  input b;
  wire b;
  input cin;
  wire cin;
  output cout;
  wire cout;
  output s;
  wire s;
  wire p;
  wire g;
  wire h;
  sg13g2_xor2_1 _0_ (
    .A(a),
    .B(b),
    .X(p)
  );
  sg13g2_nand3_1 _1_ (
    .A(a),
    .B(b),
    .C(1'b1),
    .Y(g)
  );
  sg13g2_nand3_1 _2_ (
    .A(p),
    .B(cin),
    .C(1'b1),
    .Y(h)
  );
  sg13g2_nand3_1 _3_ (
    .A(g),
    .B(h),
    .C(1'b1),
    .Y(cout)
  );
  sg13g2_xor2_1 _4_ (
    .A(p),
    .B(cin),
    .X(s)
  );
endmodule
