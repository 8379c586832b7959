// ----------------------------------------------------------------------
// garbled.v  inverter whose connections lost their comma
// ----------------------------------------------------------------------

module garbled(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_8 _0_ (
    .A(a)
    .Y(y)
  );
endmodule
