* ----------------------------------------------------------------------
* no_subckt.sp  devices outside any subcircuit
* ----------------------------------------------------------------------

XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
