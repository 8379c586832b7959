/* Test input of cinder-shift three-state-check, made by the project: values chosen to test the check,
   not characterised. dVth 0.05 V.
*/
library (ebufn_doubled_tt_050mV) {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.8;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0531329, 0.282311");
    index_2 ("0.0046537, 0.0120732, 0.0541016");
  }
  cell ("sky130_fd_sc_hd__ebufn_2") {
    pin ("A") {
      direction : input;
      capacitance : 0.0018;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.0041;
    }
    pin ("Z") {
      direction : output;
      function : "(A)";
      three_state : "(TE_B)";
      capacitance : 0.004057386;
      rise_capacitance : 0.004125285;
      fall_capacitance : 0.003989487;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.282311");
          index_2 ("0.0046537, 0.0120732, 0.0541016");
          values ("0.24535, 0.31347, 0.55767", \
                  "0.28306, 0.35116, 0.59544", \
                  "0.50225, 0.57015, 0.81528");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.282311");
          index_2 ("0.0046537, 0.0120732, 0.0541016");
          values ("0.05410, 0.11747, 0.47535", \
                  "0.07531, 0.13871, 0.49661", \
                  "0.15905, 0.23582, 0.59491");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.282311");
          index_2 ("0.0046537, 0.0120732, 0.0541016");
          values ("0.04658, 0.04658, 0.04658", \
                  "0.06231, 0.06231, 0.06231", \
                  "0.10014, 0.10014, 0.10014");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.282311");
          index_2 ("0.0046537, 0.0120732, 0.0541016");
          values ("0.03524, 0.03524, 0.03524", \
                  "0.03115, 0.03115, 0.03115", \
                  "-0.00200, -0.00200, -0.00200");
        }
      }
    }
  }
}
