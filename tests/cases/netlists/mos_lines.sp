* ----------------------------------------------------------------------
* mos_lines.sp  M and X devices, continuations, shared gate, passives
* ----------------------------------------------------------------------

.subckt mos_lines A B VGND VNB VPB VPWR
+ Y
M0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 net1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65
+ l=0.15
* second pull-up shares gate A
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
m3 Y B net1 VNB SKY130_FD_PR__NFET_01V8 w=0.65 l=0.15
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt
R0 Y net2 10
C0 Y VPB 0.03479f
.ends
