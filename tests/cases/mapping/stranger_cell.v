// ----------------------------------------------------------------------
// stranger_cell.v  mux2_1 beside inv_8, for a library without mux2_1
// ----------------------------------------------------------------------

module stranger_cell(a, b, s, y);
  input a;
  input b;
  input s;
  output y;
  wire inner;
  sky130_fd_sc_hd__mux2_1 _0_ (
    .A0(a),
    .A1(b),
    .S(s),
    .X(inner)
  );
  sky130_fd_sc_hd__inv_8 _1_ (
    .A(inner),
    .Y(y)
  );
endmodule
