library ("npp_dp_1__ss_075C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dp_1.spice";
  technology (cmos);
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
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
  nom_voltage : 1.8;
  nom_temperature : 75;
  default_operating_conditions : "ss_075C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("ss_075C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 75;
  }
  lu_table_template ("constraint_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "1, 2" \
    );
    index_2 ( \
      "1, 2" \
    );
  }
  power_lut_template ("energy_inputs_5") {
    variable_1 : input_transition_time;
    index_1 ( \
      "1, 2, 3, 4, 5" \
    );
  }
  power_lut_template ("energy_5x5") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5" \
    );
  }
  lu_table_template ("delay_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5" \
    );
  }
  cell ("npp_dp_1") {
    area : 31.9056;
    cell_leakage_power : 1.52821;
    leakage_power () {
      value : 1.23608;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.22042;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.61964;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.22041;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.61962;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.23608;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "A&!A_N&B&!B_N&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "(A&B)|(A_N&B_N)";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00091;
      rise_capacitance : 0.000844;
      fall_capacitance : 0.00091;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.089, -0.244", \
            "-0.082, -0.206" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.241, 0.391", \
            "0.295, 0.444" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.208, 0.312", \
            "0.318, 0.407" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.106, -0.206", \
            "-0.156, -0.243" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000884;
      rise_capacitance : 0.00078;
      fall_capacitance : 0.000884;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.122, -0.244", \
            "-0.081, -0.204" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.238, 0.389", \
            "0.293, 0.442" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.209, 0.312", \
            "0.318, 0.407" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.107, -0.206", \
            "-0.156, -0.245" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000765;
      rise_capacitance : 0.000738;
      fall_capacitance : 0.000765;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.051, -0.207", \
            "-0.065, -0.151" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.235, 0.377", \
            "0.289, 0.43" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.216, 0.298", \
            "0.326, 0.397" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.116, -0.194", \
            "-0.168, -0.239" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.00094;
      rise_capacitance : 0.000892;
      fall_capacitance : 0.00094;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.051, -0.206", \
            "-0.064, -0.15" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.232, 0.377", \
            "0.287, 0.428" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.217, 0.298", \
            "0.326, 0.397" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.117, -0.194", \
            "-0.168, -0.241" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004954;
      rise_capacitance : 0.004954;
      fall_capacitance : 0.004906;
      clock : "true";
      min_pulse_width_high : 0.421;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.080991, 0.079691, 0.075243, 0.073926, 0.079922" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.044849, 0.044496, 0.04409, 0.043851, 0.043943" \
          );
        }
      }
      internal_power () {
        when : "!((A&B)|(A_N&B_N))";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.003628, -0.003627, -0.003629, -0.003629, -0.003631" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006064, 0.005568, 0.004953, 0.004596, 0.004447" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.038682;
      power_down_function : "(!VPWR + VGND)";
      max_transition : 0.6;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.063686, 0.06619, 0.072065, 0.086969, 0.127564", \
            "0.06539, 0.067374, 0.072527, 0.086922, 0.127393", \
            "0.065974, 0.067841, 0.072797, 0.086983, 0.127339", \
            "0.067317, 0.069175, 0.074118, 0.08831, 0.128781", \
            "0.071768, 0.073618, 0.078546, 0.092731, 0.133235" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.021403, 0.019497, 0.014455, 2.6e-05, -0.040886", \
            "0.021443, 0.019538, 0.014488, 5.3e-05, -0.040875", \
            "0.021493, 0.019586, 0.014528, 8.2e-05, -0.04086", \
            "0.021545, 0.019636, 0.014574, 0.000118, -0.040834", \
            "0.021589, 0.019678, 0.014616, 0.000159, -0.040801" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.066788, 0.06903, 0.074589, 0.089507, 0.130785", \
            "0.068026, 0.070001, 0.075173, 0.089799, 0.131002", \
            "0.069798, 0.071702, 0.076767, 0.091276, 0.132433", \
            "0.07594, 0.077818, 0.082818, 0.097201, 0.138208", \
            "0.086581, 0.088424, 0.093341, 0.107531, 0.14823" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.067021, 0.069272, 0.074845, 0.089771, 0.131051", \
            "0.06826, 0.070236, 0.075411, 0.09004, 0.131245", \
            "0.069994, 0.0719, 0.076963, 0.091475, 0.132631", \
            "0.076109, 0.077987, 0.082987, 0.09737, 0.138375", \
            "0.086736, 0.088577, 0.093494, 0.107686, 0.148385" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.06675, 0.069088, 0.074779, 0.089783, 0.131089", \
            "0.06819, 0.070175, 0.075368, 0.090009, 0.131224", \
            "0.06952, 0.071428, 0.076492, 0.091008, 0.132173", \
            "0.073882, 0.075764, 0.080779, 0.095186, 0.136233", \
            "0.081841, 0.083695, 0.08864, 0.102899, 0.143711" \
          );
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.066464, 0.068809, 0.074508, 0.08952, 0.130822", \
            "0.067908, 0.069897, 0.07509, 0.089733, 0.130946", \
            "0.069222, 0.071132, 0.076197, 0.090713, 0.131875", \
            "0.073568, 0.075451, 0.080462, 0.094872, 0.13592", \
            "0.08151, 0.083366, 0.088309, 0.102567, 0.143383" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.245068, 0.249032, 0.259173, 0.286001, 0.354772", \
            "0.25352, 0.257459, 0.267602, 0.294419, 0.36321", \
            "0.271162, 0.275104, 0.28517, 0.311923, 0.38069", \
            "0.308754, 0.312737, 0.322961, 0.35001, 0.419164", \
            "0.364763, 0.368965, 0.379676, 0.407721, 0.47803" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.042808, 0.045829, 0.053842, 0.076698, 0.141263", \
            "0.053858, 0.056889, 0.064905, 0.087772, 0.152421", \
            "0.081851, 0.085463, 0.094417, 0.117447, 0.182064", \
            "0.117215, 0.123086, 0.137579, 0.172927, 0.248517", \
            "0.143517, 0.152207, 0.173577, 0.225267, 0.333977" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.093347, 0.097451, 0.108145, 0.138664, 0.227077", \
            "0.093395, 0.097477, 0.108175, 0.138714, 0.227075", \
            "0.093653, 0.097778, 0.108471, 0.138994, 0.227265", \
            "0.096491, 0.1004, 0.11076, 0.14052, 0.227911", \
            "0.096559, 0.100573, 0.11119, 0.141246, 0.228708" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.053667, 0.057685, 0.068247, 0.098567, 0.185285", \
            "0.053776, 0.05773, 0.068345, 0.098764, 0.185294", \
            "0.066278, 0.06922, 0.07732, 0.102966, 0.185385", \
            "0.103981, 0.107515, 0.116518, 0.140149, 0.205138", \
            "0.15504, 0.15955, 0.17108, 0.20096, 0.27169" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.221507, 0.225476, 0.235713, 0.262893, 0.332602", \
            "0.231139, 0.235154, 0.245375, 0.272548, 0.342275", \
            "0.260781, 0.264769, 0.274972, 0.302135, 0.371894", \
            "0.33574, 0.33969, 0.34984, 0.3769, 0.44652", \
            "0.44845, 0.45244, 0.46266, 0.48979, 0.55936" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.093265, 0.097316, 0.107966, 0.138294, 0.226607", \
            "0.09324, 0.097291, 0.107967, 0.138338, 0.226597", \
            "0.093312, 0.097366, 0.108023, 0.138385, 0.226627", \
            "0.093851, 0.097912, 0.108522, 0.13882, 0.22688", \
            "0.0977, 0.10162, 0.11201, 0.14166, 0.22855" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.222582, 0.226562, 0.236793, 0.263979, 0.333677", \
            "0.232145, 0.236127, 0.246355, 0.273534, 0.343273", \
            "0.261624, 0.265603, 0.275811, 0.302983, 0.372734", \
            "0.33651, 0.34046, 0.35061, 0.37766, 0.44729", \
            "0.44918, 0.45318, 0.46338, 0.49054, 0.56013" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.093273, 0.097319, 0.107961, 0.138332, 0.226614", \
            "0.093245, 0.09732, 0.107966, 0.138331, 0.226597", \
            "0.093306, 0.097363, 0.108019, 0.138384, 0.226615", \
            "0.09385, 0.097898, 0.10852, 0.13882, 0.22691", \
            "0.09774, 0.10172, 0.11208, 0.14174, 0.2286" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.231355, 0.235323, 0.245571, 0.272733, 0.342436", \
            "0.240176, 0.244163, 0.254396, 0.28156, 0.351284", \
            "0.263859, 0.267854, 0.278046, 0.305219, 0.374981", \
            "0.32191, 0.32588, 0.33606, 0.36315, 0.43284", \
            "0.40977, 0.41382, 0.42414, 0.45151, 0.52145" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.09325, 0.097284, 0.10794, 0.138304, 0.226548", \
            "0.093247, 0.097302, 0.107951, 0.138328, 0.226634", \
            "0.093297, 0.097336, 0.107989, 0.138337, 0.226619", \
            "0.093969, 0.097996, 0.108564, 0.138817, 0.22686", \
            "0.09813, 0.10212, 0.11244, 0.1421, 0.22878" \
          );
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.231946, 0.235936, 0.246171, 0.27334, 0.343035", \
            "0.240739, 0.244739, 0.25496, 0.282137, 0.351863", \
            "0.26438, 0.268357, 0.278566, 0.305744, 0.375494", \
            "0.32237, 0.32635, 0.33653, 0.36362, 0.4333", \
            "0.41015, 0.4142, 0.42453, 0.45191, 0.52188" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.093243, 0.097281, 0.10793, 0.138273, 0.226571", \
            "0.093266, 0.097287, 0.107948, 0.138324, 0.226544", \
            "0.093293, 0.097356, 0.107985, 0.13836, 0.226578", \
            "0.093969, 0.097955, 0.108565, 0.138813, 0.22682", \
            "0.09815, 0.10216, 0.11246, 0.14215, 0.22883" \
          );
        }
      }
    }
  }
}
