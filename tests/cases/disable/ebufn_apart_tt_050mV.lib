/* Test input of cinder-shift three-state-check, made by the project: values chosen to test the check,
   not characterised. dVth 0.05 V.
*/
library (ebufn_apart_tt_050mV) {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0531329");
    index_2 ("0.0046537, 0.0120732");
  }
  cell ("sky130_fd_sc_hd__ebufn_2") {
    pin ("Z") {
      direction : output;
      function : "(A)";
      three_state : "(TE_B)";
      capacitance : 0.0043;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.004;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.0531329");
          index_2 ("0.0046537, 0.0120732");
          values ("0.12267, 0.15674", \
                  "0.14153, 0.17558");
        }
      }
    }
  }
}
