* ----------------------------------------------------------------------
* mixed_sizes.sp  aged inverter with two pull-up widths
* ----------------------------------------------------------------------

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A_dv0 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A_dv1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Vdvth_0 A_dv0 A dc {dvth_pmos}
Vdvth_1 A_dv1 A dc {dvth_pmos}
.ends
