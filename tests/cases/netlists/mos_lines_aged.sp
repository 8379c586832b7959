* ----------------------------------------------------------------------
* mos_lines_aged.sp  mos_lines.sp after ageing
* ----------------------------------------------------------------------

.subckt mos_lines A B VGND VNB VPB VPWR Y
M0 Y A_dv0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 net1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
* second pull-up shares gate A
X2 VPWR A_dv1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
m3 Y B net1 VNB SKY130_FD_PR__NFET_01V8 w=0.65 l=0.15
X4 Y B_dv2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt
R0 Y net2 10
C0 Y VPB 0.03479f
Vdvth_0 A_dv0 A dc {dvth_pmos}
Vdvth_1 A_dv1 A dc {dvth_pmos}
Vdvth_2 B_dv2 B dc {dvth_pmos}
.ends
