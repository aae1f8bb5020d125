/* egris liberty merge at tt_025C_1v80_lowlv1v20 of 1 cells */
/* sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4: run egris characterise tt_025C_1v80_lowlv1v20 at 1da0b3e, 2026-12-21 06:38 UTC */
library ("egris__tt_025C_1v80_lowlv1v20") {
  define (default_arc_mode, library, string);
  define (default_constraint_arc_mode, library, string);
  define (driver_model, library, string);
  define (min_pulse_width_mode, library, string);
  define (switching_power_split_model, library, string);
  technology ("cmos");
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_max_transition : 1.5;
  default_output_pin_cap : 0;
  default_arc_mode : "worst_edges";
  default_constraint_arc_mode : "worst";
  default_leakage_power_density : 0;
  default_operating_conditions : "tt_025C_1v80_lowlv1v20";
  driver_model : "ramp";
  in_place_swap_mode : "match_footprint";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  min_pulse_width_mode : "max";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  switching_power_split_model : "true";
  capacitive_load_unit (1, "pf");
  operating_conditions ("tt_025C_1v80_lowlv1v20") {
    voltage : 1.8;
    process : 1;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.2);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  lu_table_template ("del_1_7_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("power_outputs_7_7") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
    index_2 ("0, 0.5, 1");
    driver_waveform_name : "ramp";
    values ("0, 0.008333333, 0.01666667", \
      "0, 0.01920883, 0.03841767", \
      "0, 0.04427742, 0.08855483", \
      "0, 0.1020621, 0.2041242", \
      "0, 0.235259, 0.470518", \
      "0, 0.4166667, 0.8333333", \
      "0, 0.5422857, 1.084571", \
      "0, 1.25, 2.5");
  }
  cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4") {
    area : 40.0384;
    cell_footprint : "sky130_fd_sc_hd__lsbuf_lh_isowell_tap";
    input_voltage_range (1.2, 2.1);
    output_voltage_range (1.2, 2.1);
    driver_waveform_fall : "ramp";
    driver_waveform_rise : "ramp";
    is_level_shifter : "true";
    level_shifter_type : "LH";
    cell_leakage_power : 0.01045647;
    leakage_power () {
      when : "!A";
      value : 0.0145535;
    }
    leakage_power () {
      when : "A";
      value : 0.00635944;
    }
    pg_pin ("LOWLVPWR") {
      pg_type : "primary_power";
      voltage_name : "LOWLVPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "LOWLVPWR";
      related_ground_pin : "VGND";
      clock : "false";
      input_signal_level : "LOWLVPWR";
      level_shifter_data_pin : "true";
      max_transition : 1.5;
      capacitance : 0.005048875;
      rise_capacitance : 0.005048875;
      fall_capacitance : 0.004065392;
    }
    pin ("X") {
      direction : "output";
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.549326;
      max_transition : 1.506164;
      power_down_function : "(!LOWLVPWR+!VPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160613, 0.00515929, 0.016573, 0.0532366, 0.17101, 0.549326");
          values ("0.1527997, 0.1561967, 0.1647257, 0.1858657, 0.2458057, 0.4335557, 1.033937", \
            "0.1600162, 0.1634132, 0.1719402, 0.1930832, 0.2530432, 0.4409282, 1.041451", \
            "0.1769096, 0.1803066, 0.1888316, 0.2099756, 0.2699456, 0.4579036, 1.058903", \
            "0.216793, 0.220186, 0.22871, 0.249855, 0.309835, 0.497886, 1.099808", \
            "0.306465, 0.309862, 0.31839, 0.339537, 0.399519, 0.587567, 1.189421", \
            "0.507824, 0.511224, 0.519764, 0.540914, 0.600894, 0.788864, 1.390144", \
            "0.9941, 0.99748, 1.006, 1.02713, 1.08708, 1.27498, 1.87588");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160613, 0.00515929, 0.016573, 0.0532366, 0.17101, 0.549326");
          values ("0.3167257, 0.3206187, 0.3300897, 0.3499547, 0.3916657, 0.4968157, 0.8183667", \
            "0.3222032, 0.3260972, 0.3355652, 0.3554362, 0.3971502, 0.5023572, 0.8242842", \
            "0.3376376, 0.3415446, 0.3509976, 0.3708766, 0.4125956, 0.5178926, 0.8404506", \
            "0.376625, 0.380522, 0.389976, 0.409868, 0.451581, 0.55693, 0.879908", \
            "0.470175, 0.474072, 0.483524, 0.503419, 0.545135, 0.650506, 0.973711", \
            "0.687974, 0.691874, 0.701324, 0.721214, 0.762934, 0.868324, 1.191804", \
            "1.12948, 1.13338, 1.14283, 1.16271, 1.20442, 1.30979, 1.63303");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160613, 0.00515929, 0.016573, 0.0532366, 0.17101, 0.549326");
          values ("0.013586, 0.016081, 0.023561, 0.047606, 0.129625, 0.398846, 1.264452", \
            "0.013586, 0.016084, 0.023561, 0.047606, 0.129625, 0.398846, 1.264452", \
            "0.013588, 0.016085, 0.02356, 0.047605, 0.129625, 0.398846, 1.264451", \
            "0.013589, 0.01607, 0.023556, 0.047603, 0.129624, 0.398847, 1.264448", \
            "0.013591, 0.016089, 0.023569, 0.047609, 0.129627, 0.398843, 1.264453", \
            "0.01361, 0.01611, 0.02359, 0.04762, 0.12963, 0.39885, 1.26446", \
            "0.0135, 0.01602, 0.02352, 0.0476, 0.12963, 0.39886, 1.26446");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160613, 0.00515929, 0.016573, 0.0532366, 0.17101, 0.549326");
          values ("0.018756, 0.02112, 0.026913, 0.040584, 0.078515, 0.203451, 0.624968", \
            "0.018758, 0.021119, 0.026912, 0.040582, 0.078513, 0.203452, 0.624966", \
            "0.018761, 0.021112, 0.026913, 0.040583, 0.078513, 0.203451, 0.624961", \
            "0.018754, 0.021114, 0.026914, 0.040575, 0.078514, 0.20345, 0.624959", \
            "0.018761, 0.02112, 0.02692, 0.040577, 0.078513, 0.203455, 0.624977", \
            "0.01876, 0.02113, 0.02694, 0.04058, 0.07852, 0.20346, 0.62498", \
            "0.01877, 0.02114, 0.02696, 0.04064, 0.07857, 0.20347, 0.62498");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160613, 0.00515929, 0.016573, 0.0532366, 0.17101, 0.549326");
          values ("0.04357298, 0.04369871, 0.04406624, 0.044912, 0.04613312, 0.04700314, 0.04709715", \
            "0.04351948, 0.04364511, 0.04401304, 0.0448584, 0.04607712, 0.04693214, 0.04708715", \
            "0.04384278, 0.04396841, 0.04433664, 0.0451822, 0.04640012, 0.04724814, 0.04751715", \
            "0.04578028, 0.04590551, 0.04627444, 0.0471212, 0.04834212, 0.04922314, 0.04978715", \
            "0.05093858, 0.05106421, 0.05143234, 0.0522772, 0.05349812, 0.05436514, 0.05468715", \
            "0.06394168, 0.06406819, 0.06443924, 0.0652912, 0.06651112, 0.06734714, 0.06752715", \
            "0.1035392, 0.1036688, 0.1040414, 0.1048751, 0.1060821, 0.1068881, 0.1069471");
        }
        fall_power ("power_outputs_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160613, 0.00515929, 0.016573, 0.0532366, 0.17101, 0.549326");
          values ("0.0667473, 0.0667704, 0.0670476, 0.0679851, 0.0693345, 0.0701993, 0.0700117", \
            "0.065439, 0.0654612, 0.0657436, 0.0666793, 0.0680286, 0.0688491, 0.068753", \
            "0.0642088, 0.0642341, 0.0645139, 0.0654537, 0.0668057, 0.0676353, 0.0676414", \
            "0.0631843, 0.0632071, 0.0634874, 0.0644325, 0.0657842, 0.0666198, 0.0666945", \
            "0.0623152, 0.0623381, 0.0626186, 0.0635666, 0.064919, 0.065752, 0.0658148", \
            "0.063443, 0.0634657, 0.0637454, 0.0646936, 0.0660441, 0.0668795, 0.0670427", \
            "0.0712598, 0.0712815, 0.0715576, 0.0724814, 0.0738084, 0.0746444, 0.0747318");
        }
      }
    }
  }
}
