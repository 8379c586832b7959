/* test_capacitance.py input: pin capacitances in pF for the unit conversion */
library (capacitance_case) {
  capacitive_load_unit (1, pf);
  cell ("sky130_fd_sc_hd__inv_8") {
    pin (A) {
      direction : input;
      capacitance : 0.01911783;
      rise_capacitance : 0.01913233;
      fall_capacitance : 0.01910333;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
    }
  }
}
