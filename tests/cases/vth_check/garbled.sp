* ----------------------------------------------------------------------
* garbled.sp  aged inverter whose pull-up lost its bulk node
* ----------------------------------------------------------------------

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A_dv0 Y sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Vdvth_0 A_dv0 A dc {dvth_pmos}
.ends
