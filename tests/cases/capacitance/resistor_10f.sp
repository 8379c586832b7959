* test_capacitance_windows.py input: 10 fF and 100 kohm from the pin to ground
.subckt cap_case A Y VPWR VGND
C1 A VGND 10f
R1 A VGND 100k
B1 Y VGND V = (V(VPWR) - V(A)) * (V(VPWR) - V(A)) / V(VPWR)
.ends cap_case
