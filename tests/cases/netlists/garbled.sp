* ----------------------------------------------------------------------
* garbled.sp  NAND2 whose second pull-up lost its bulk node
* ----------------------------------------------------------------------

.subckt garbled Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP1 Y B VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
