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
    cell_leakage_power : 1.52243;
    leakage_power () {
      value : 1.22062;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.21196;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.62189;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.21195;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.62189;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.22062;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.03528;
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
      capacitance : 0.001093;
      rise_capacitance : 0.001093;
      fall_capacitance : 0.001064;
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
            "-0.02, -0.065", \
            "-0.048, -0.073" \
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
            "0.275, 0.42", \
            "0.395, 0.531" \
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
            "0.3, 0.42", \
            "0.432, 0.517" \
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
            "-0.186, -0.277", \
            "-0.304, -0.43" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001368;
      rise_capacitance : 0.001356;
      fall_capacitance : 0.001368;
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
            "-0.02, -0.064", \
            "-0.048, -0.073" \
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
            "0.276, 0.42", \
            "0.395, 0.531" \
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
            "0.3, 0.419", \
            "0.431, 0.516" \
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
            "-0.186, -0.277", \
            "-0.304, -0.43" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001376;
      rise_capacitance : 0.001376;
      fall_capacitance : 0.001341;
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
            "0, 0.001", \
            "-0.034, -0.014" \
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
            "0.269, 0.411", \
            "0.39, 0.515" \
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
            "0.303, 0.396", \
            "0.436, 0.494" \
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
            "-0.19, -0.256", \
            "-0.307, -0.357" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001305;
      rise_capacitance : 0.001305;
      fall_capacitance : 0.001281;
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
            "0.008, 0.002", \
            "-0.031, -0.013" \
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
            "0.267, 0.409", \
            "0.389, 0.513" \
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
            "0.303, 0.397", \
            "0.437, 0.495" \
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
            "-0.19, -0.256", \
            "-0.307, -0.357" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004793;
      rise_capacitance : 0.004718;
      fall_capacitance : 0.004793;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.0963, 0.094888, 0.098089, 0.115279, 0.139936" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.03741, 0.037021, 0.036374, 0.035813, 0.035891" \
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
            "0.000794, 0.0008, 0.000809, 0.000819, 0.000832" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007793, 0.007302, 0.006696, 0.00635, 0.0062" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.037753;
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
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.08212, 0.083932, 0.086478, 0.101921, 0.141642", \
            "0.080592, 0.082634, 0.087811, 0.101948, 0.141383", \
            "0.08334, 0.085146, 0.089961, 0.103784, 0.14308", \
            "0.09311, 0.094892, 0.09966, 0.113415, 0.152694", \
            "0.11425, 0.11601, 0.120728, 0.134381, 0.173553" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.026483, 0.024646, 0.019739, 0.00565, -0.034246", \
            "0.02658, 0.024733, 0.019804, 0.00569, -0.034225", \
            "0.026716, 0.024858, 0.019911, 0.005765, -0.034185", \
            "0.026875, 0.025011, 0.02005, 0.005875, -0.034115", \
            "0.027017, 0.02515, 0.020182, 0.00599, -0.034032" \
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
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.085319, 0.087147, 0.089653, 0.10537, 0.145748", \
            "0.084292, 0.086369, 0.091628, 0.105999, 0.146108", \
            "0.087257, 0.089085, 0.093967, 0.108023, 0.148019", \
            "0.095564, 0.09737, 0.102204, 0.11616, 0.156023", \
            "0.112394, 0.114174, 0.118942, 0.132739, 0.172316" \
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
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.085058, 0.086886, 0.089399, 0.10511, 0.145487", \
            "0.084036, 0.086112, 0.09137, 0.105739, 0.145847", \
            "0.08701, 0.088837, 0.093719, 0.107775, 0.147771", \
            "0.095332, 0.097138, 0.101972, 0.115928, 0.15579", \
            "0.112165, 0.113945, 0.118713, 0.132511, 0.172086" \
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
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.085061, 0.086889, 0.089179, 0.105078, 0.145489", \
            "0.083862, 0.085959, 0.091246, 0.105637, 0.145753", \
            "0.086343, 0.08817, 0.093052, 0.107111, 0.14711", \
            "0.092995, 0.0948, 0.099632, 0.113587, 0.153454", \
            "0.106115, 0.107896, 0.112665, 0.126471, 0.166076" \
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
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.085332, 0.087161, 0.089417, 0.105344, 0.145761", \
            "0.08411, 0.086211, 0.091504, 0.1059, 0.146018", \
            "0.086597, 0.088425, 0.093307, 0.107365, 0.147366", \
            "0.093242, 0.095048, 0.099879, 0.113834, 0.153699", \
            "0.106335, 0.108115, 0.112885, 0.126691, 0.166293" \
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
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.282142, 0.28602, 0.295997, 0.322482, 0.389937", \
            "0.290212, 0.294089, 0.304062, 0.330536, 0.397981", \
            "0.321027, 0.324894, 0.334845, 0.361277, 0.42868", \
            "0.411355, 0.415205, 0.425123, 0.451521, 0.518944", \
            "0.57604, 0.57988, 0.58978, 0.61613, 0.68349" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.044853, 0.048024, 0.056403, 0.079952, 0.144594", \
            "0.055833, 0.05901, 0.067413, 0.091034, 0.155793", \
            "0.083414, 0.08702, 0.096005, 0.119399, 0.184139", \
            "0.119102, 0.124867, 0.139137, 0.173937, 0.248427", \
            "0.145897, 0.154387, 0.175327, 0.225927, 0.332397" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.097084, 0.100872, 0.110942, 0.140005, 0.225115", \
            "0.097109, 0.1009, 0.110975, 0.140042, 0.225139", \
            "0.097206, 0.101, 0.11108, 0.140141, 0.225201", \
            "0.097712, 0.101492, 0.111531, 0.140476, 0.225346", \
            "0.09945, 0.10314, 0.11298, 0.14153, 0.22588" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.057122, 0.061141, 0.071781, 0.101843, 0.185632", \
            "0.057124, 0.061192, 0.071913, 0.10208, 0.185855", \
            "0.067516, 0.070563, 0.079001, 0.105028, 0.185853", \
            "0.10337, 0.106863, 0.115846, 0.139612, 0.204305", \
            "0.15315, 0.15761, 0.16903, 0.19882, 0.26938" \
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
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.284059, 0.287955, 0.297989, 0.324704, 0.392897", \
            "0.293455, 0.29735, 0.307385, 0.334102, 0.402315", \
            "0.320685, 0.32458, 0.33461, 0.361319, 0.429548", \
            "0.39452, 0.3984, 0.4084, 0.43504, 0.50316", \
            "0.52466, 0.52852, 0.53847, 0.56495, 0.63275" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.09698, 0.100747, 0.110763, 0.139687, 0.224659", \
            "0.096983, 0.10075, 0.110765, 0.139687, 0.224652", \
            "0.097, 0.100766, 0.110786, 0.139712, 0.224661", \
            "0.09718, 0.10095, 0.11097, 0.1399, 0.2248", \
            "0.09869, 0.1024, 0.1123, 0.14092, 0.22536" \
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
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.283899, 0.287795, 0.29783, 0.324547, 0.392745", \
            "0.293243, 0.297139, 0.307175, 0.333895, 0.402112", \
            "0.320507, 0.324401, 0.334433, 0.361144, 0.429377", \
            "0.3944, 0.39828, 0.40828, 0.43492, 0.50304", \
            "0.52455, 0.52841, 0.53836, 0.56484, 0.63264" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.096991, 0.100755, 0.110773, 0.139698, 0.224669", \
            "0.09699, 0.100759, 0.110775, 0.139698, 0.224662", \
            "0.09701, 0.100775, 0.110795, 0.139724, 0.22468", \
            "0.09719, 0.10096, 0.11099, 0.13991, 0.22481", \
            "0.09869, 0.10242, 0.1123, 0.14094, 0.22536" \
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
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.28845, 0.292345, 0.302379, 0.329093, 0.397284", \
            "0.296542, 0.300437, 0.310472, 0.337188, 0.4054", \
            "0.316556, 0.32045, 0.330482, 0.357192, 0.425422", \
            "0.37075, 0.37463, 0.38462, 0.41125, 0.47938", \
            "0.46401, 0.4679, 0.47791, 0.50454, 0.57249" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.096974, 0.100742, 0.110755, 0.139676, 0.224643", \
            "0.09698, 0.100745, 0.110759, 0.13968, 0.224639", \
            "0.096993, 0.100758, 0.110775, 0.139699, 0.224656", \
            "0.09721, 0.10098, 0.111, 0.13992, 0.2248", \
            "0.09953, 0.10324, 0.1131, 0.14161, 0.22573" \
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
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.289059, 0.292955, 0.302989, 0.329705, 0.397901", \
            "0.297169, 0.301065, 0.3111, 0.337819, 0.406036", \
            "0.317198, 0.321093, 0.331125, 0.357839, 0.426074", \
            "0.37137, 0.37525, 0.38524, 0.41187, 0.48", \
            "0.46451, 0.4684, 0.47842, 0.50506, 0.57303" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000378, 0.00151, 0.00453, 0.0132, 0.0378" \
          );
          values ( \
            "0.096981, 0.100748, 0.110764, 0.139687, 0.224654", \
            "0.096984, 0.100753, 0.11077, 0.139691, 0.224651", \
            "0.097002, 0.10077, 0.110786, 0.139709, 0.224663", \
            "0.09722, 0.10099, 0.11101, 0.13993, 0.22481", \
            "0.09958, 0.10329, 0.11315, 0.14166, 0.22578" \
          );
        }
      }
    }
  }
}
