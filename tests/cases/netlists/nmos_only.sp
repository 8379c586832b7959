* ----------------------------------------------------------------------
* nmos_only.sp  pull-down pair without a PMOS
* ----------------------------------------------------------------------

.subckt nmos_only A B VGND VNB Y
X0 Y A net1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 net1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y VGND 0.1f
.ends
