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
    index_2 ("0.0032537, 0.0106732, 0.0527016");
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
      capacitance : 0.00275;
      rise_capacitance : 0.0027;
      fall_capacitance : 0.0028;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.282311");
          index_2 ("0.0032537, 0.0106732, 0.0527016");
          values ("0.24253, 0.31193, 0.55653", \
                  "0.28024, 0.34960, 0.59429", \
                  "0.49940, 0.56864, 0.81417");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.282311");
          index_2 ("0.0032537, 0.0106732, 0.0527016");
          values ("0.05433, 0.11769, 0.47556", \
                  "0.07555, 0.13892, 0.49682", \
                  "0.15938, 0.23604, 0.59513");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.282311");
          index_2 ("0.0032537, 0.0106732, 0.0527016");
          values ("0.04658, 0.04658, 0.04658", \
                  "0.06230, 0.06230, 0.06230", \
                  "0.10020, 0.10017, 0.10019");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.0531329, 0.282311");
          index_2 ("0.0032537, 0.0106732, 0.0527016");
          values ("0.03720, 0.03720, 0.03720", \
                  "0.03257, 0.03257, 0.03257", \
                  "0.00183, 0.00183, 0.00183");
        }
      }
    }
  }
}
