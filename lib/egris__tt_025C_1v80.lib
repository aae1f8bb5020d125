/* egris liberty merge at tt_025C_1v80 of 2 cells */
/* sky130_fd_sc_hd__lpflow_clkinvkapwr_2: run egris characterise tt_025C_1v80 at 3faa0d1, 2026-12-19 23:18 UTC */
/* sky130_fd_sc_hd__lpflow_isobufsrc_1: run egris characterise tt_025C_1v80 at 3faa0d1, 2026-12-19 23:18 UTC */
library ("egris__tt_025C_1v80") {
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
  default_operating_conditions : "tt_025C_1v80";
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
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  lu_table_template ("del_1_10_12") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  power_lut_template ("power_outputs_10_12") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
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
  lu_table_template ("del_1_11_12") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  power_lut_template ("power_outputs_11_12") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  power_lut_template ("power_inputs_11") {
    variable_1 : "input_transition_time";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    always_on : "true";
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    driver_waveform_fall : "ramp";
    driver_waveform_rise : "ramp";
    cell_leakage_power : 0.004167364;
    leakage_power () {
      when : "!A";
      value : 0.000151308;
    }
    leakage_power () {
      when : "A";
      value : 0.00818342;
    }
    pg_pin ("KAPWR") {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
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
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      clock : "false";
      max_transition : 1.5;
      capacitance : 0.004493178;
      rise_capacitance : 0.004493178;
      fall_capacitance : 0.004479428;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.395518;
      max_transition : 1.498576;
      power_down_function : "(!KAPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("del_1_10_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00152056, 0.002651671, 0.00462419, 0.008064031, 0.0140627, 0.02452363, 0.0427662, 0.07457911, 0.130057, 0.2268036, 0.395518");
          values ("0.0122257, 0.0152103, 0.0183202, 0.0234829, 0.0321648, 0.0469849, 0.0725577, 0.1169897, 0.1949667, 0.3311517, 0.5684657, 0.9823567", \
            "0.0180389, 0.0210884, 0.0240861, 0.0292189, 0.0379667, 0.0529297, 0.0786932, 0.1232822, 0.2007092, 0.3363012, 0.5739342, 0.9878212", \
            "0.0269218, 0.0320926, 0.0366046, 0.0429306, 0.0517256, 0.0666966, 0.0925826, 0.1374326, 0.2152266, 0.3503916, 0.5867276, 1.001383", \
            "0.040925, 0.049398, 0.056742, 0.066919, 0.080616, 0.09882, 0.12482, 0.169732, 0.247811, 0.38357, 0.61956, 1.031028", \
            "0.050635, 0.06147, 0.070885, 0.083926, 0.101404, 0.124399, 0.154557, 0.199399, 0.277513, 0.413448, 0.649906, 1.061055", \
            "0.062948, 0.076639, 0.088645, 0.105342, 0.127729, 0.157042, 0.195049, 0.244638, 0.322667, 0.458645, 0.695466, 1.107451", \
            "0.078877, 0.095931, 0.111062, 0.132287, 0.160925, 0.198438, 0.246815, 0.309048, 0.391408, 0.527301, 0.76424, 1.17689", \
            "0.099933, 0.120896, 0.139704, 0.166374, 0.20274, 0.2507, 0.312566, 0.391594, 0.492934, 0.631744, 0.868624, 1.281544", \
            "0.128307, 0.153805, 0.176899, 0.209999, 0.255659, 0.316589, 0.395669, 0.496609, 0.624999, 0.789599, 1.027219, 1.440119", \
            "0.16728, 0.198, 0.22608, 0.26668, 0.32334, 0.39995, 0.50049, 0.62958, 0.7933, 1.00117, 1.26843, 1.68101");
        }
        cell_fall ("del_1_10_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00152056, 0.002651671, 0.00462419, 0.008064031, 0.0140627, 0.02452363, 0.0427662, 0.07457911, 0.130057, 0.2268036, 0.395518");
          values ("0.0128901, 0.0161669, 0.0195721, 0.0251612, 0.0344216, 0.0500651, 0.0769197, 0.1235827, 0.2051017, 0.3473747, 0.5954957, 1.028347", \
            "0.0168657, 0.0203212, 0.0236584, 0.0292901, 0.0387214, 0.0546124, 0.0817452, 0.1285412, 0.2097022, 0.3514322, 0.5995182, 1.032381", \
            "0.022315, 0.0276801, 0.0325571, 0.0395516, 0.0493406, 0.0653236, 0.0926866, 0.1398096, 0.2214056, 0.3630246, 0.6096586, 1.041493", \
            "0.028288, 0.036635, 0.044172, 0.054967, 0.069963, 0.09031, 0.118446, 0.165692, 0.247594, 0.389825, 0.637052, 1.066898", \
            "0.030628, 0.041086, 0.050518, 0.064006, 0.082691, 0.108015, 0.141861, 0.189651, 0.271557, 0.413968, 0.661628, 1.092335", \
            "0.03165, 0.04472, 0.056523, 0.073391, 0.096747, 0.128336, 0.170459, 0.22622, 0.308161, 0.450579, 0.6985, 1.129961", \
            "0.030221, 0.046488, 0.061195, 0.082261, 0.111454, 0.150929, 0.203463, 0.272829, 0.36424, 0.506352, 0.7543, 1.18623", \
            "0.024697, 0.044788, 0.062996, 0.08917, 0.125556, 0.174876, 0.240515, 0.326976, 0.440494, 0.591614, 0.839164, 1.271174", \
            "0.012545, 0.037148, 0.059546, 0.09182, 0.136948, 0.198369, 0.280339, 0.388329, 0.529739, 0.714869, 0.968649, 1.400179", \
            "-0.01015, 0.01974, 0.04705, 0.08661, 0.14218, 0.21828, 0.32037, 0.45521, 0.63174, 0.8622, 1.16357, 1.59676");
        }
        rise_transition ("del_1_10_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00152056, 0.002651671, 0.00462419, 0.008064031, 0.0140627, 0.02452363, 0.0427662, 0.07457911, 0.130057, 0.2268036, 0.395518");
          values ("0.0062786, 0.0098634, 0.013845, 0.0207458, 0.0327899, 0.0537785, 0.0903701, 0.1541702, 0.26542, 0.459441, 0.797792, 1.38766", \
            "0.0081656, 0.0107335, 0.0141105, 0.0207523, 0.0327766, 0.0537806, 0.0903685, 0.1541648, 0.265411, 0.459433, 0.797797, 1.387786", \
            "0.0136457, 0.017066, 0.0198777, 0.0245156, 0.034389, 0.053881, 0.090372, 0.154175, 0.265402, 0.459458, 0.797747, 1.387755", \
            "0.023125, 0.028051, 0.032445, 0.038765, 0.047816, 0.062402, 0.093328, 0.154188, 0.265445, 0.459394, 0.797806, 1.387699", \
            "0.030381, 0.036719, 0.042184, 0.049877, 0.060615, 0.075617, 0.102066, 0.157434, 0.265444, 0.459426, 0.797739, 1.387728", \
            "0.039795, 0.048009, 0.055059, 0.064782, 0.077907, 0.095874, 0.121032, 0.169245, 0.268508, 0.45948, 0.797782, 1.387629", \
            "0.052077, 0.062627, 0.071805, 0.084372, 0.101026, 0.123056, 0.152837, 0.195973, 0.283663, 0.461707, 0.797829, 1.387813", \
            "0.068399, 0.081637, 0.093417, 0.109746, 0.131346, 0.159255, 0.195606, 0.244781, 0.320785, 0.480051, 0.79868, 1.38786", \
            "0.090632, 0.106855, 0.121628, 0.142526, 0.17057, 0.20669, 0.25267, 0.31235, 0.39342, 0.5303, 0.81937, 1.38775", \
            "0.12171, 0.14103, 0.15915, 0.18531, 0.22122, 0.26816, 0.32757, 0.40252, 0.50026, 0.63458, 0.88545, 1.40739");
        }
        fall_transition ("del_1_10_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00152056, 0.002651671, 0.00462419, 0.008064031, 0.0140627, 0.02452363, 0.0427662, 0.07457911, 0.130057, 0.2268036, 0.395518");
          values ("0.0056306, 0.0090611, 0.0129004, 0.0195562, 0.0312001, 0.0515033, 0.0869018, 0.1486368, 0.256301, 0.444035, 0.771358, 1.342437", \
            "0.0071309, 0.0097852, 0.0131371, 0.0195698, 0.0312024, 0.0514901, 0.0868876, 0.1486288, 0.256305, 0.444001, 0.771347, 1.342432", \
            "0.0118652, 0.0155237, 0.0188409, 0.0236373, 0.0330538, 0.051733, 0.086885, 0.148647, 0.256307, 0.444027, 0.771482, 1.342461", \
            "0.020291, 0.025914, 0.030852, 0.03789, 0.047771, 0.062239, 0.091213, 0.148922, 0.256261, 0.443994, 0.771478, 1.342414", \
            "0.026646, 0.033749, 0.039928, 0.048603, 0.060612, 0.077177, 0.102337, 0.154107, 0.256409, 0.444089, 0.771413, 1.342472", \
            "0.035048, 0.044033, 0.05182, 0.062654, 0.077449, 0.097533, 0.125084, 0.169669, 0.26237, 0.444072, 0.771428, 1.342256", \
            "0.046305, 0.057545, 0.067356, 0.080986, 0.099446, 0.124166, 0.15745, 0.202894, 0.283416, 0.4499, 0.771551, 1.34226", \
            "0.061646, 0.075535, 0.08776, 0.104866, 0.128034, 0.158855, 0.199743, 0.254554, 0.330582, 0.477181, 0.77574, 1.34227", \
            "0.082856, 0.099776, 0.114847, 0.136153, 0.165235, 0.203895, 0.254725, 0.32184, 0.41186, 0.5426, 0.80926, 1.34413", \
            "0.11275, 0.13295, 0.15134, 0.1776, 0.21384, 0.26237, 0.3261, 0.40935, 0.51915, 0.66693, 0.89839, 1.38215");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_10_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00152056, 0.002651671, 0.00462419, 0.008064031, 0.0140627, 0.02452363, 0.0427662, 0.07457911, 0.130057, 0.2268036, 0.395518");
          values ("0.0117819, 0.01212309, 0.01235839, 0.01258872, 0.01277544, 0.01290825, 0.01299104, 0.01303651, 0.01306468, 0.01308332, 0.01309334, 0.01310168", \
            "0.0115963, 0.01181509, 0.01200129, 0.01223222, 0.01247404, 0.01268535, 0.01284434, 0.01295251, 0.01302168, 0.01305232, 0.01307734, 0.01309168", \
            "0.0115299, 0.01164119, 0.01174979, 0.01190852, 0.01211854, 0.01235895, 0.01258844, 0.01277351, 0.01290468, 0.01299232, 0.01304134, 0.01307168", \
            "0.0116355, 0.01165999, 0.01169609, 0.01176382, 0.01187694, 0.01204495, 0.01226164, 0.01249351, 0.01269768, 0.01285232, 0.01295834, 0.01303168", \
            "0.0118002, 0.01178239, 0.01178239, 0.01180222, 0.01185744, 0.01196335, 0.01212874, 0.01234151, 0.01256168, 0.01275032, 0.01288934, 0.01298168", \
            "0.0121021, 0.01203439, 0.01199369, 0.01196002, 0.01194894, 0.01197955, 0.01206924, 0.01222551, 0.01242768, 0.01263232, 0.01280234, 0.01292168", \
            "0.0126297, 0.01249549, 0.01240309, 0.01230372, 0.01221204, 0.01214905, 0.01213844, 0.01219951, 0.01233668, 0.01252132, 0.01270534, 0.01285168", \
            "0.0135216, 0.01329609, 0.01313269, 0.01294552, 0.01274944, 0.01256515, 0.01242074, 0.01234551, 0.01236268, 0.01246832, 0.01262434, 0.01278168", \
            "0.0149902, 0.01464339, 0.01438119, 0.01407082, 0.01373084, 0.01338315, 0.01305674, 0.01278851, 0.01261768, 0.01256632, 0.01262334, 0.01274168", \
            "0.0173567, 0.01685869, 0.01646419, 0.01598092, 0.01543574, 0.01485875, 0.01427974, 0.01373851, 0.01328768, 0.01297632, 0.01282534, 0.01281168");
        }
        fall_power ("power_outputs_10_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00152056, 0.002651671, 0.00462419, 0.008064031, 0.0140627, 0.02452363, 0.0427662, 0.07457911, 0.130057, 0.2268036, 0.395518");
          values ("-0.00573789, -0.0053099, -0.00498678, -0.00464764, -0.00436243, -0.00416338, -0.00404209, -0.00397927, -0.00394173, -0.00391758, -0.00390444, -0.00389695", \
            "-0.00629038, -0.00595263, -0.00564827, -0.00525988, -0.00485287, -0.00450762, -0.00425993, -0.00410039, -0.00400932, -0.00397013, -0.00392809, -0.00391055", \
            "-0.00662544, -0.00642584, -0.0062225, -0.00591522, -0.00550819, -0.00506313, -0.0046677, -0.00437081, -0.00417069, -0.00404713, -0.00398126, -0.00394548", \
            "-0.00668022, -0.00659921, -0.00650527, -0.00634361, -0.00608362, -0.0057113, -0.00526706, -0.00483887, -0.00449579, -0.00425401, -0.00409619, -0.00400535", \
            "-0.00657776, -0.00654954, -0.00650385, -0.00641108, -0.00624154, -0.00596449, -0.0055761, -0.00513447, -0.00472989, -0.0044174, -0.00420139, -0.00406213", \
            "-0.0063392, -0.00636829, -0.00637218, -0.00634816, -0.00626963, -0.00610288, -0.00581835, -0.00542571, -0.00499853, -0.00462375, -0.00434279, -0.00415148", \
            "-0.00587817, -0.00597983, -0.00604303, -0.00609721, -0.00611798, -0.00607248, -0.00592306, -0.00564369, -0.00526049, -0.00485903, -0.00451942, -0.00427044", \
            "-0.00504943, -0.00524951, -0.00539237, -0.00554811, -0.00569212, -0.00579112, -0.00580506, -0.00569299, -0.00543586, -0.00507834, -0.00471425, -0.0044145", \
            "-0.0036318, -0.00396097, -0.0042126, -0.00450885, -0.00482124, -0.00511162, -0.00533577, -0.00544596, -0.00539904, -0.00518734, -0.00487514, -0.00456069", \
            "-0.00130075, -0.00178711, -0.00217936, -0.00266622, -0.00321479, -0.00377526, -0.00429181, -0.00470714, -0.00496502, -0.00502218, -0.00488724, -0.00464413");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    driver_waveform_fall : "ramp";
    driver_waveform_rise : "ramp";
    is_isolation_cell : "true";
    cell_leakage_power : 0.00359509;
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.00280352;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.0028018;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.00452306;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.00425198;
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
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : "false";
      isolation_cell_data_pin : "true";
      max_transition : 1.5;
      capacitance : 0.0010874;
      rise_capacitance : 0.0010874;
      fall_capacitance : 0.0009945167;
      internal_power () {
        when : "SLEEP";
        rise_power ("power_inputs_11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          values ("0.00115493, 0.00108958, 0.00102645, 0.000976567, 0.000935839, 0.000915788, 0.000929866, 0.000995595, 0.0011404, 0.00140932, 0.001874");
        }
        fall_power ("power_inputs_11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          values ("0.00540162, 0.00527272, 0.00518919, 0.00516702, 0.00516024, 0.00517273, 0.00521202, 0.00529217, 0.00543738, 0.0056873, 0.00610687");
        }
      }
    }
    pin ("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : "false";
      isolation_cell_enable_pin : "true";
      max_transition : 1.5;
      capacitance : 0.002015911;
      rise_capacitance : 0.002015911;
      fall_capacitance : 0.001982844;
      internal_power () {
        when : "!A";
        rise_power ("power_inputs_11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          values ("-0.00306345, -0.00312042, -0.00316799, -0.00318149, -0.00319052, -0.00319697, -0.00320197, -0.00320613, -0.00320975, -0.00321299, -0.00321593");
        }
        fall_power ("power_inputs_11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          values ("0.00325096, 0.00325101, 0.00325109, 0.0032511, 0.00325111, 0.00325111, 0.00325111, 0.00325111, 0.00325111, 0.00325112, 0.00325112");
        }
      }
    }
    pin ("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.082407;
      max_transition : 1.496919;
      power_down_function : "(!VPWR+VGND)";
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        cell_rise ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("0.0530869, 0.0646988, 0.0750677, 0.0904977, 0.1135027, 0.1479887, 0.2000517, 0.2791047, 0.3999897, 0.5855747, 0.8680357, 1.300067", \
            "0.0577836, 0.0692592, 0.0795352, 0.0948922, 0.1178972, 0.1524772, 0.2047262, 0.2840672, 0.4047092, 0.5893062, 0.8716822, 1.303671", \
            "0.0675966, 0.0788536, 0.0890086, 0.1042726, 0.1272426, 0.1618996, 0.2143086, 0.2938276, 0.4139306, 0.5972136, 0.8773436, 1.310613", \
            "0.0746423, 0.0857843, 0.0958683, 0.1110633, 0.1339903, 0.1686393, 0.2211163, 0.3007863, 0.4216903, 0.6061943, 0.8882283, 1.319346", \
            "0.082612, 0.093728, 0.103832, 0.118984, 0.141825, 0.176421, 0.228892, 0.308616, 0.429985, 0.614777, 0.897548, 1.327788", \
            "0.091589, 0.102574, 0.112562, 0.12767, 0.150545, 0.185123, 0.237539, 0.317266, 0.438686, 0.623857, 0.906185, 1.339185", \
            "0.101058, 0.111951, 0.121835, 0.136814, 0.159554, 0.194092, 0.246608, 0.32628, 0.447717, 0.633109, 0.915891, 1.348041", \
            "0.109948, 0.120869, 0.130657, 0.145492, 0.168071, 0.202454, 0.25482, 0.334611, 0.456077, 0.64135, 0.92456, 1.35643", \
            "0.116161, 0.127435, 0.137221, 0.151916, 0.174294, 0.208475, 0.260662, 0.340289, 0.461814, 0.647184, 0.930194, 1.363014", \
            "0.115909, 0.128221, 0.138315, 0.153016, 0.175169, 0.209079, 0.261019, 0.340439, 0.461789, 0.647169, 0.930329, 1.363089", \
            "0.10306, 0.11717, 0.12822, 0.14348, 0.16563, 0.19921, 0.25081, 0.32995, 0.45106, 0.63625, 0.91936, 1.35212");
        }
        cell_fall ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("0.0735667, 0.0785807, 0.0824757, 0.0876457, 0.0945067, 0.1037227, 0.1163807, 0.1342667, 0.1603777, 0.1998827, 0.2590267, 0.3511667", \
            "0.0785632, 0.0835602, 0.0874512, 0.0926182, 0.0994852, 0.1087112, 0.1214002, 0.1393652, 0.1655692, 0.2047382, 0.2641202, 0.3549412", \
            "0.0919476, 0.0969126, 0.1007846, 0.1059396, 0.1128046, 0.1220436, 0.1347616, 0.1527836, 0.1790786, 0.2183956, 0.2780906, 0.3693246", \
            "0.1047353, 0.1096853, 0.1135503, 0.1187003, 0.1255693, 0.1348243, 0.1475673, 0.1656273, 0.1919903, 0.2314523, 0.2914473, 0.3830993", \
            "0.124359, 0.129291, 0.133145, 0.138302, 0.145186, 0.154475, 0.16726, 0.185364, 0.211792, 0.251349, 0.31143, 0.403103", \
            "0.15279, 0.15793, 0.161882, 0.167134, 0.174117, 0.183498, 0.196362, 0.214519, 0.240951, 0.280444, 0.340369, 0.431716", \
            "0.189604, 0.195311, 0.199649, 0.205339, 0.212776, 0.222639, 0.23599, 0.254502, 0.281118, 0.320722, 0.380787, 0.472443", \
            "0.23658, 0.243055, 0.247948, 0.254275, 0.262372, 0.272856, 0.286789, 0.305884, 0.333064, 0.373129, 0.433299, 0.525083", \
            "0.296433, 0.30386, 0.309472, 0.316688, 0.325785, 0.337295, 0.352112, 0.371955, 0.399662, 0.439964, 0.500524, 0.592664", \
            "0.373259, 0.381749, 0.388199, 0.396469, 0.406909, 0.419909, 0.436149, 0.457169, 0.485739, 0.526509, 0.587079, 0.679169", \
            "0.47345, 0.48314, 0.49049, 0.49996, 0.51199, 0.52683, 0.54504, 0.56793, 0.59789, 0.63952, 0.70036, 0.7923");
        }
        rise_transition ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("0.0327265, 0.0469186, 0.059974, 0.0798633, 0.1102029, 0.156514, 0.227288, 0.335497, 0.501094, 0.754358, 1.141831, 1.734781", \
            "0.0327226, 0.0469126, 0.0599751, 0.079866, 0.110197, 0.156515, 0.227288, 0.335498, 0.501065, 0.754332, 1.141863, 1.734794", \
            "0.0327, 0.046896, 0.059966, 0.079867, 0.110204, 0.156517, 0.227286, 0.335503, 0.501073, 0.754371, 1.141834, 1.734791", \
            "0.032936, 0.04701, 0.059988, 0.079858, 0.1102, 0.15652, 0.22729, 0.335504, 0.501109, 0.754367, 1.14186, 1.734787", \
            "0.033174, 0.047318, 0.060285, 0.080101, 0.110343, 0.156521, 0.227285, 0.335503, 0.50102, 0.754386, 1.141884, 1.734806", \
            "0.033568, 0.047464, 0.060453, 0.080402, 0.110627, 0.156815, 0.227441, 0.335505, 0.501032, 0.754349, 1.141865, 1.734798", \
            "0.034465, 0.047955, 0.06075, 0.080492, 0.110791, 0.157117, 0.227722, 0.335763, 0.501102, 0.75434, 1.141853, 1.734775", \
            "0.036275, 0.049076, 0.061451, 0.080877, 0.111003, 0.15726, 0.228041, 0.336081, 0.501393, 0.75443, 1.141947, 1.734888", \
            "0.039675, 0.051485, 0.063171, 0.081863, 0.111487, 0.157495, 0.228201, 0.336354, 0.501732, 0.754733, 1.141949, 1.7349", \
            "0.045166, 0.056165, 0.066669, 0.084302, 0.112824, 0.158108, 0.22854, 0.3366, 0.50203, 0.75508, 1.1423, 1.73512", \
            "0.05264, 0.0637, 0.07354, 0.08941, 0.11603, 0.15974, 0.22932, 0.33708, 0.50239, 0.75542, 1.14269, 1.73529");
        }
        fall_transition ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("0.0153814, 0.0184503, 0.0211169, 0.025073, 0.030974, 0.03983, 0.053211, 0.073884, 0.106098, 0.156422, 0.234584, 0.35499", \
            "0.015384, 0.018455, 0.021131, 0.025096, 0.031001, 0.039842, 0.053228, 0.073894, 0.106079, 0.156404, 0.234592, 0.355028", \
            "0.015403, 0.018489, 0.021167, 0.02514, 0.031037, 0.039855, 0.053263, 0.073901, 0.106113, 0.156384, 0.234535, 0.355037", \
            "0.015432, 0.018542, 0.021216, 0.025184, 0.031096, 0.03988, 0.053263, 0.073898, 0.106116, 0.156416, 0.234547, 0.355034", \
            "0.015587, 0.01868, 0.02138, 0.025331, 0.031187, 0.039986, 0.053309, 0.073917, 0.106102, 0.156455, 0.234511, 0.355039", \
            "0.017184, 0.020092, 0.0226, 0.026349, 0.032008, 0.040584, 0.053764, 0.074185, 0.106302, 0.156525, 0.234581, 0.355042", \
            "0.02034, 0.02328, 0.02579, 0.029416, 0.034879, 0.043175, 0.055968, 0.075828, 0.107294, 0.157028, 0.234811, 0.355093", \
            "0.024565, 0.027739, 0.030319, 0.033892, 0.039035, 0.047007, 0.059368, 0.078834, 0.109834, 0.158792, 0.235721, 0.355421", \
            "0.029941, 0.033593, 0.036324, 0.040031, 0.045197, 0.052696, 0.064377, 0.082948, 0.112996, 0.161343, 0.237618, 0.356675", \
            "0.03664, 0.04075, 0.04386, 0.04799, 0.05344, 0.06083, 0.07187, 0.08937, 0.11796, 0.16461, 0.2398, 0.35828", \
            "0.04455, 0.04934, 0.05282, 0.05763, 0.06366, 0.07142, 0.08228, 0.09868, 0.12537, 0.16994, 0.24319, 0.36024");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("0.0479619, 0.0591785, 0.0692436, 0.0843127, 0.1069487, 0.1411197, 0.1929537, 0.2718907, 0.3923787, 0.5768017, 0.8589127, 1.290787", \
            "0.0530435, 0.0640182, 0.0739932, 0.0890552, 0.1118132, 0.1462292, 0.1983952, 0.2776932, 0.3985352, 0.5818662, 0.8635332, 1.295521", \
            "0.0654616, 0.0762236, 0.0860256, 0.1008996, 0.1235016, 0.1578736, 0.2101546, 0.2897176, 0.4109436, 0.5948506, 0.8759506, 1.306553", \
            "0.0761873, 0.0870013, 0.0967553, 0.1115463, 0.1340433, 0.1683023, 0.2205113, 0.3000863, 0.4214163, 0.6060173, 0.8878853, 1.318786", \
            "0.090112, 0.102553, 0.112735, 0.127558, 0.149987, 0.184147, 0.236249, 0.315752, 0.437086, 0.622122, 0.904488, 1.335738", \
            "0.108171, 0.122357, 0.134212, 0.150963, 0.174118, 0.20826, 0.260297, 0.339712, 0.46099, 0.646107, 0.928915, 1.360705", \
            "0.131606, 0.148681, 0.162548, 0.1817, 0.208157, 0.244748, 0.296896, 0.376305, 0.497535, 0.682671, 0.965571, 1.397871", \
            "0.161032, 0.182524, 0.199578, 0.222538, 0.253351, 0.294986, 0.351942, 0.431927, 0.553245, 0.73843, 1.02139, 1.45386", \
            "0.197984, 0.225359, 0.246909, 0.275507, 0.312979, 0.362056, 0.427137, 0.515094, 0.637834, 0.823274, 1.106334, 1.538944", \
            "0.246619, 0.280879, 0.307929, 0.343809, 0.390479, 0.450449, 0.527619, 0.628609, 0.763929, 0.951959, 1.235479, 1.668309", \
            "0.3157, 0.35711, 0.39011, 0.43423, 0.49193, 0.56609, 0.66031, 0.78028, 0.93599, 1.14354, 1.43126, 1.8648");
        }
        cell_fall ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("0.0137835, 0.0164732, 0.0188085, 0.0222251, 0.0272469, 0.0346928, 0.0458385, 0.0626362, 0.0882497, 0.1273037, 0.1871877, 0.2791967", \
            "0.0189992, 0.021488, 0.0237415, 0.0271212, 0.032145, 0.039622, 0.0508218, 0.0677142, 0.0933222, 0.1322732, 0.1917472, 0.2830032", \
            "0.0274058, 0.0311153, 0.03413, 0.0382006, 0.0436326, 0.0511046, 0.0622946, 0.0792386, 0.1049556, 0.1440956, 0.2037536, 0.2947306", \
            "0.0324633, 0.0371043, 0.0408223, 0.0459053, 0.0525863, 0.0613603, 0.0727863, 0.0897973, 0.1155263, 0.1547183, 0.2144983, 0.3057003", \
            "0.037805, 0.043564, 0.048234, 0.054614, 0.062984, 0.0739, 0.087891, 0.105813, 0.131605, 0.170801, 0.230643, 0.322025", \
            "0.042985, 0.050176, 0.056027, 0.064, 0.074491, 0.088206, 0.105737, 0.127968, 0.156011, 0.195263, 0.255089, 0.34655", \
            "0.047198, 0.056211, 0.063556, 0.07348, 0.086771, 0.103958, 0.126012, 0.153894, 0.188793, 0.232299, 0.292274, 0.383689", \
            "0.048993, 0.060189, 0.069463, 0.081423, 0.098124, 0.120323, 0.148129, 0.183127, 0.226836, 0.281143, 0.348575, 0.440188", \
            "0.045664, 0.059812, 0.071428, 0.087216, 0.108221, 0.135592, 0.170639, 0.214862, 0.269801, 0.337871, 0.421965, 0.526124", \
            "0.033409, 0.051196, 0.065865, 0.085595, 0.112121, 0.146712, 0.191009, 0.246789, 0.316039, 0.401709, 0.506979, 0.636289", \
            "0.00586, 0.02821, 0.04651, 0.07139, 0.10477, 0.14847, 0.20432, 0.27471, 0.36233, 0.47021, 0.60263, 0.76468");
        }
        rise_transition ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("0.0328542, 0.04697, 0.0599908, 0.0798724, 0.1102023, 0.156514, 0.227285, 0.3355, 0.501027, 0.754261, 1.141865, 1.734749", \
            "0.0328759, 0.0469758, 0.0599956, 0.0798742, 0.110199, 0.156517, 0.227288, 0.335499, 0.501027, 0.754363, 1.141873, 1.734821", \
            "0.033096, 0.047061, 0.060029, 0.079879, 0.110201, 0.156514, 0.227288, 0.335503, 0.501029, 0.754374, 1.141816, 1.734822", \
            "0.034759, 0.047846, 0.060394, 0.079985, 0.110213, 0.156517, 0.227291, 0.335501, 0.501027, 0.754363, 1.141862, 1.734792", \
            "0.039399, 0.051653, 0.063431, 0.081876, 0.110767, 0.156545, 0.22729, 0.335508, 0.501028, 0.754335, 1.141843, 1.734843", \
            "0.046631, 0.05961, 0.070363, 0.087564, 0.11504, 0.158592, 0.227431, 0.335508, 0.501034, 0.754374, 1.141867, 1.734848", \
            "0.057039, 0.070527, 0.082364, 0.099833, 0.124966, 0.165884, 0.231652, 0.336174, 0.501032, 0.754347, 1.141852, 1.734857", \
            "0.073033, 0.087444, 0.099896, 0.117986, 0.144345, 0.182688, 0.243806, 0.343331, 0.502584, 0.754397, 1.141946, 1.73489", \
            "0.096125, 0.112124, 0.125712, 0.145134, 0.172807, 0.212744, 0.271175, 0.363041, 0.51409, 0.75705, 1.14189, 1.73492", \
            "0.12767, 0.14592, 0.16139, 0.18326, 0.21369, 0.2563, 0.31721, 0.40623, 0.54526, 0.7752, 1.14666, 1.73492", \
            "0.16812, 0.18919, 0.20747, 0.2332, 0.26856, 0.31672, 0.38287, 0.47616, 0.61196, 0.82352, 1.17434, 1.74206");
        }
        fall_transition ("del_1_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("0.0093241, 0.0123452, 0.0150463, 0.0190997, 0.0252038, 0.0345529, 0.0488163, 0.0707557, 0.1043677, 0.15584, 0.234739, 0.355493", \
            "0.010175, 0.0127324, 0.0151569, 0.0190158, 0.0250658, 0.0344813, 0.0488091, 0.0707486, 0.104341, 0.1558429, 0.23476, 0.355417", \
            "0.0156995, 0.0184438, 0.0206271, 0.023465, 0.028431, 0.0361116, 0.049288, 0.070709, 0.10437, 0.155857, 0.234697, 0.355499", \
            "0.019856, 0.023099, 0.02581, 0.029418, 0.034091, 0.040983, 0.052808, 0.072042, 0.104421, 0.155854, 0.234773, 0.355503", \
            "0.025283, 0.029456, 0.032678, 0.037044, 0.042878, 0.050418, 0.060729, 0.078074, 0.107157, 0.156058, 0.234786, 0.355465", \
            "0.032702, 0.037712, 0.041731, 0.047121, 0.054294, 0.063524, 0.075561, 0.090906, 0.117082, 0.160888, 0.2353, 0.355401", \
            "0.042376, 0.048926, 0.053973, 0.060713, 0.06951, 0.080848, 0.095367, 0.113917, 0.137627, 0.176622, 0.243105, 0.356485", \
            "0.055518, 0.063795, 0.07017, 0.0793, 0.090411, 0.10376, 0.121556, 0.14408, 0.172559, 0.208802, 0.267767, 0.368885", \
            "0.072992, 0.083592, 0.091793, 0.102655, 0.11661, 0.134126, 0.156204, 0.183741, 0.218488, 0.262143, 0.317453, 0.404895", \
            "0.096568, 0.110164, 0.120794, 0.134645, 0.15237, 0.174485, 0.20212, 0.236327, 0.278717, 0.33205, 0.39891, 0.48335", \
            "0.12813, 0.14589, 0.15961, 0.17736, 0.2, 0.22816, 0.26306, 0.30588, 0.3585, 0.42369, 0.50512, 0.60715");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("0.00501484, 0.005157938, 0.005256217, 0.005364729, 0.005470893, 0.00556157, 0.005629183, 0.005672027, 0.005653582, 0.005686764, 0.005712494, 0.005728024", \
            "0.00493105, 0.005056968, 0.005143517, 0.005242029, 0.005345493, 0.00544167, 0.005521206, 0.005579156, 0.005605882, 0.005654764, 0.005670494, 0.005680024", \
            "0.00475311, 0.004855078, 0.004928317, 0.005016629, 0.005117193, 0.005223054, 0.005324253, 0.005410674, 0.005493282, 0.005536764, 0.005576494, 0.005586024", \
            "0.00466161, 0.004751948, 0.004818117, 0.004899429, 0.004994593, 0.005098954, 0.005204099, 0.005300062, 0.005388782, 0.005457764, 0.005523494, 0.005572024", \
            "0.00458342, 0.004662168, 0.004721017, 0.004794629, 0.004882818, 0.004982939, 0.005088645, 0.00519098, 0.005280454, 0.005361764, 0.005436494, 0.005465024", \
            "0.00453104, 0.004598168, 0.004649517, 0.004715029, 0.004795218, 0.004889023, 0.004992092, 0.005096957, 0.005194528, 0.005291764, 0.005351494, 0.005421024", \
            "0.00451913, 0.004574598, 0.004618217, 0.004675229, 0.004746518, 0.004832208, 0.004929961, 0.005034134, 0.005136474, 0.005236764, 0.005326494, 0.005380024", \
            "0.00456689, 0.004610508, 0.004646117, 0.004694029, 0.004755718, 0.004831908, 0.004921985, 0.00502191, 0.005125506, 0.005224737, 0.005323494, 0.005409024", \
            "0.00470402, 0.004735378, 0.004762617, 0.004800629, 0.004851718, 0.004917308, 0.004997508, 0.005090399, 0.00519158, 0.005293334, 0.005387901, 0.005488024", \
            "0.00497778, 0.004996798, 0.005015217, 0.005042829, 0.005082218, 0.005135608, 0.005204108, 0.005287128, 0.00538211, 0.005482466, 0.005581636, 0.005690024", \
            "0.00546306, 0.005469798, 0.005479217, 0.005495629, 0.005522318, 0.005562008, 0.005616708, 0.005687228, 0.005772082, 0.005867031, 0.005967157, 0.006062974");
        }
        fall_power ("power_outputs_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("0.00732487, 0.00750162, 0.00762525, 0.00776035, 0.00789031, 0.00800144, 0.00808856, 0.00815211, 0.00819466, 0.00825293, 0.00822765, 0.00826219", \
            "0.00719111, 0.00736425, 0.00748623, 0.00762028, 0.00774974, 0.00785991, 0.00794505, 0.00800876, 0.00805733, 0.00809599, 0.00813038, 0.00812986", \
            "0.00707275, 0.00723518, 0.0073518, 0.00748272, 0.00761238, 0.00772544, 0.0078146, 0.00788147, 0.00792988, 0.00796473, 0.00799201, 0.00802588", \
            "0.00700657, 0.00715913, 0.0072711, 0.00740012, 0.00753218, 0.00765145, 0.00774821, 0.00782255, 0.00787681, 0.0079153, 0.0079428, 0.00796504", \
            "0.00692699, 0.00706486, 0.0071705, 0.00729736, 0.00743396, 0.00756436, 0.00767544, 0.00776272, 0.00782809, 0.00787354, 0.00790233, 0.00791655", \
            "0.00687288, 0.00699071, 0.00708561, 0.00720549, 0.00734229, 0.00748131, 0.00760721, 0.00771046, 0.00779038, 0.00784882, 0.00788944, 0.00791468", \
            "0.00685989, 0.00695511, 0.00703642, 0.00714471, 0.00727582, 0.00741796, 0.00755521, 0.00767416, 0.00776915, 0.00784127, 0.00789333, 0.00793011", \
            "0.00690545, 0.00697613, 0.00704198, 0.0071347, 0.00725447, 0.00739326, 0.0075364, 0.0076683, 0.00777857, 0.00786479, 0.00792902, 0.0079753", \
            "0.00703686, 0.00708098, 0.00712953, 0.00720403, 0.00730734, 0.00743616, 0.00757859, 0.00771857, 0.00784214, 0.00794239, 0.0080193, 0.00807601", \
            "0.00729608, 0.00731075, 0.00734008, 0.0073936, 0.00747673, 0.00758935, 0.00772393, 0.00786567, 0.00799858, 0.00811161, 0.00820112, 0.00826858", \
            "0.00774836, 0.0077298, 0.00773732, 0.00776692, 0.00782597, 0.00791729, 0.00803694, 0.00817333, 0.00831015, 0.00843305, 0.0085344, 0.00861309");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("power_outputs_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("0.00789743, 0.008001638, 0.008070317, 0.008143629, 0.008214093, 0.00827557, 0.008324606, 0.008359585, 0.008379163, 0.008398747, 0.008409494, 0.008417024", \
            "0.00775426, 0.007829138, 0.007886017, 0.007956829, 0.008038293, 0.00812267, 0.008200829, 0.008266515, 0.008318349, 0.008350764, 0.008376494, 0.008395024", \
            "0.00766105, 0.007710238, 0.007747617, 0.007796729, 0.007859693, 0.007937154, 0.008025353, 0.008114603, 0.008195893, 0.008273764, 0.008324494, 0.008353024", \
            "0.00762581, 0.007666938, 0.007697517, 0.007737229, 0.007788293, 0.007853254, 0.007932699, 0.008022262, 0.008112851, 0.008202764, 0.008274494, 0.008324024", \
            "0.00759422, 0.007630138, 0.007656017, 0.007688729, 0.007730318, 0.007782939, 0.007849322, 0.007930051, 0.008020582, 0.008116764, 0.008202494, 0.008273024", \
            "0.00756433, 0.007596938, 0.007619717, 0.007647829, 0.007682518, 0.007725523, 0.007779469, 0.007846868, 0.007928084, 0.008022764, 0.008117494, 0.008203024", \
            "0.00753826, 0.007567538, 0.007587917, 0.007612629, 0.007642418, 0.007678523, 0.007722815, 0.007777516, 0.007845272, 0.007929764, 0.008023494, 0.008118024", \
            "0.00753295, 0.007554138, 0.007570117, 0.007590129, 0.007614518, 0.007644108, 0.007680061, 0.007724063, 0.007778446, 0.007847764, 0.007931494, 0.008025024", \
            "0.00759791, 0.007598338, 0.007602417, 0.007610529, 0.007623218, 0.007641108, 0.007665085, 0.00769591, 0.007735906, 0.007787104, 0.007855494, 0.007938024", \
            "0.00784576, 0.007800238, 0.007775917, 0.007754129, 0.007737218, 0.007726608, 0.007723608, 0.007729099, 0.007744794, 0.007771601, 0.007816494, 0.007876024", \
            "0.0084661, 0.008341238, 0.008263617, 0.008181829, 0.008101718, 0.008027908, 0.007964008, 0.007912428, 0.00787521, 0.007855366, 0.007852483, 0.007876024");
        }
        fall_power ("power_outputs_11_12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
          index_2 ("0.0005, 0.00117076, 0.001791507, 0.00274138, 0.004194871, 0.00641901, 0.009822405, 0.0150303, 0.02299945, 0.0351939, 0.05385386, 0.0824074");
          values ("-0.000342716, -0.000324625, -0.000313339, -0.000301039, -0.000288019, -0.000274195, -0.000259677, -0.000246582, -0.000242963, -0.000219628, -0.000244243, -0.000221595", \
            "-0.00049161, -0.000456515, -0.000433881, -0.000409498, -0.000385194, -0.000362147, -0.000340907, -0.000321658, -0.000304665, -0.000292958, -0.000292088, -0.000285896", \
            "-0.000641958, -0.000592623, -0.000557522, -0.000516893, -0.000473845, -0.000461305, -0.000422233, -0.000388372, -0.000359825, -0.000336275, -0.000317593, -0.000309845", \
            "-0.000733602, -0.000682834, -0.000644888, -0.000598532, -0.000546603, -0.000493522, -0.000443914, -0.000427835, -0.000390224, -0.00035944, -0.000334821, -0.000316211", \
            "-0.000806616, -0.000761824, -0.000725451, -0.000678853, -0.000622937, -0.000561788, -0.000501152, -0.00044601, -0.000425666, -0.000385971, -0.000354175, -0.000329279", \
            "-0.000842219, -0.000810668, -0.000782393, -0.000742484, -0.000690441, -0.000628418, -0.000561687, -0.000496796, -0.000438977, -0.000416696, -0.000376627, -0.000345045", \
            "-0.000818876, -0.000804771, -0.000789549, -0.0007647, -0.000727005, -0.000675359, -0.000612706, -0.000545116, -0.000480142, -0.000422965, -0.000401392, -0.000362728", \
            "-0.000705429, -0.000712045, -0.00071339, -0.000677117, -0.00066473, -0.000670112, -0.00062729, -0.000571464, -0.000509639, -0.00044962, -0.000396954, -0.000379225", \
            "-0.000451992, -0.000483156, -0.000504645, -0.00052804, -0.000549153, -0.000561565, -0.000558481, -0.000536291, -0.000497588, -0.000449838, -0.000401447, -0.000385059", \
            "2.23717e-05, -3.84107e-05, -8.46673e-05, -0.000141845, -0.000206991, -0.000273529, -0.000331771, -0.000371454, -0.000386631, -0.000379166, -0.000356921, -0.000328945", \
            "0.000842815, 0.000747052, 0.000670928, 0.000572035, 0.000450786, 0.000312533, 0.000168398, 3.35165e-05, -7.68602e-05, -0.000153563, -0.000197363, -0.00021663");
        }
      }
    }
  }
}
