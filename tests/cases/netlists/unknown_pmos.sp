* ----------------------------------------------------------------------
* unknown_pmos.sp  inverter whose pull-up is a 5 V PMOS
* ----------------------------------------------------------------------

.subckt unknown_pmos A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
