// ----------------------------------------------------------------------
// nand_tie.v  NAND onto a21oi_1 and an inverter, Yosys spelling
// ----------------------------------------------------------------------

module nand_tie(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  wire \inner[0] ;
  sky130_fd_sc_hd__a21oi_1 _0_ (
    .A1(a[0]),
    .A2(a[1]),
    .B1(1'b0),
    .Y(\inner[0] )
  );
  sky130_fd_sc_hd__inv_8 _1_ (
    .A(\inner[0] ),
    .Y(y)
  );
endmodule
