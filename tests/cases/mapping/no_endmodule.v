// ----------------------------------------------------------------------
// no_endmodule.v  inverter cut off before endmodule
// ----------------------------------------------------------------------

module no_endmodule(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_8 _0_ (
    .A(a),
    .Y(y)
  );
