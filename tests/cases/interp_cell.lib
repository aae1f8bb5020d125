/* test input for tests/test_interp.py: one buffer-like cell whose table values are made up */
library ("egris_interp_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template ("del_1_3_4") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3, 4");
  }
  cell ("interp_buf") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      capacitance : 0.0021;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        cell_rise ("del_1_3_4") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ("0.031, 0.052, 0.118, 0.371", \
            "0.047, 0.069, 0.137, 0.392", \
            "0.161, 0.193, 0.275, 0.548");
        }
        cell_fall ("del_1_3_4") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ("0.028, 0.044, 0.101, 0.322", \
            "0.043, 0.061, 0.122, 0.349", \
            "0.152, 0.177, 0.249, 0.497");
        }
        rise_transition ("del_1_3_4") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ("0.011, 0.03, 0.12, 0.47", \
            "0.021, 0.04, 0.13, 0.48", \
            "0.09, 0.11, 0.19, 0.52");
        }
        fall_transition ("del_1_3_4") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ("0.009, 0.025, 0.1, 0.4", \
            "0.019, 0.035, 0.11, 0.41", \
            "0.08, 0.1, 0.17, 0.45");
        }
      }
    }
  }
}
