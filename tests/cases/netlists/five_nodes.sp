* ----------------------------------------------------------------------
* five_nodes.sp  inverter whose pull-up carries a fifth node
* ----------------------------------------------------------------------

.subckt five_nodes A VDD VSS Y
XP0 Y A VDD VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
