* test_capacitance_windows.py input: a plain 10 fF capacitor on the pin
* Y is the square of the inverted input, so the two output edges end at
* different, hand-calculated shares of the ramp.
.subckt cap_case A Y VPWR VGND
C1 A VGND 10f
B1 Y VGND V = (V(VPWR) - V(A)) * (V(VPWR) - V(A)) / V(VPWR)
.ends cap_case
