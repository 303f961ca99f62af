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
      fall_capacitance : 0.001066;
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
            "-0.022, -0.064", \
            "-0.048, -0.072" \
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
            "0.272, 0.414", \
            "0.39, 0.526" \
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
            "0.3, 0.401", \
            "0.419, 0.514" \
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
            "-0.189, -0.289", \
            "-0.331, -0.43" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.00137;
      rise_capacitance : 0.001356;
      fall_capacitance : 0.00137;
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
            "-0.021, -0.064", \
            "-0.048, -0.072" \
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
            "0.273, 0.414", \
            "0.39, 0.526" \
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
            "0.301, 0.401", \
            "0.419, 0.514" \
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
            "-0.188, -0.289", \
            "-0.329, -0.43" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001376;
      rise_capacitance : 0.001376;
      fall_capacitance : 0.001342;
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
            "-0.034, -0.052" \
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
            "0.268, 0.406", \
            "0.386, 0.516" \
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
            "0.304, 0.379", \
            "0.423, 0.492" \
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
            "-0.191, -0.265", \
            "-0.333, -0.406" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001305;
      rise_capacitance : 0.001305;
      fall_capacitance : 0.001283;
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
            "0.005, 0.003", \
            "-0.032, -0.051" \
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
            "0.267, 0.404", \
            "0.384, 0.514" \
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
            "0.305, 0.379", \
            "0.423, 0.494" \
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
            "-0.192, -0.267", \
            "-0.335, -0.406" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004797;
      rise_capacitance : 0.004718;
      fall_capacitance : 0.004797;
      clock : "true";
      min_pulse_width_high : 0.42;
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
            "0.096281, 0.09487, 0.098078, 0.115277, 0.139911" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037433, 0.03703, 0.036382, 0.035823, 0.035898" \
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
            "0.000795, 0.000801, 0.000808, 0.000819, 0.00083" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007814, 0.007311, 0.006696, 0.006349, 0.006199" \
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
            "0.082091, 0.083915, 0.086461, 0.101895, 0.141608", \
            "0.080572, 0.082615, 0.087793, 0.10192, 0.141349", \
            "0.083322, 0.085129, 0.089945, 0.103765, 0.143056", \
            "0.093104, 0.094887, 0.099652, 0.113407, 0.152678", \
            "0.114238, 0.115999, 0.120718, 0.134372, 0.173537" \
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
            "0.026477, 0.024629, 0.019736, 0.005652, -0.034242", \
            "0.026581, 0.024734, 0.019804, 0.005692, -0.034225", \
            "0.026709, 0.024857, 0.019914, 0.005762, -0.034184", \
            "0.026873, 0.025011, 0.02005, 0.005871, -0.034113", \
            "0.027015, 0.025149, 0.020182, 0.00599, -0.034033" \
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
            "0.085284, 0.087114, 0.089629, 0.105344, 0.14571", \
            "0.084266, 0.086343, 0.091605, 0.10597, 0.146075", \
            "0.087242, 0.089069, 0.09395, 0.108009, 0.147999", \
            "0.095565, 0.097369, 0.102202, 0.116159, 0.156012", \
            "0.112385, 0.114164, 0.118932, 0.132727, 0.172296" \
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
            "0.085024, 0.086851, 0.089376, 0.105081, 0.145451", \
            "0.084011, 0.086086, 0.091346, 0.105713, 0.145816", \
            "0.086992, 0.088823, 0.093705, 0.10776, 0.147745", \
            "0.095331, 0.097137, 0.10197, 0.115925, 0.15578", \
            "0.112153, 0.113933, 0.1187, 0.132495, 0.172064" \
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
            "0.085026, 0.086855, 0.089156, 0.105049, 0.145451", \
            "0.083836, 0.085931, 0.091219, 0.105608, 0.145715", \
            "0.086318, 0.088146, 0.09303, 0.107086, 0.147078", \
            "0.09298, 0.094784, 0.09962, 0.113575, 0.153432", \
            "0.106096, 0.107874, 0.112643, 0.126448, 0.166047" \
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
            "0.085297, 0.087125, 0.089395, 0.105313, 0.145725", \
            "0.084084, 0.086184, 0.091477, 0.105873, 0.145978", \
            "0.086571, 0.088403, 0.093285, 0.107342, 0.147331", \
            "0.093231, 0.095039, 0.09987, 0.113825, 0.153683", \
            "0.106319, 0.108098, 0.11287, 0.126674, 0.16627" \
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
            "0.282012, 0.2859, 0.295878, 0.322345, 0.3898", \
            "0.290095, 0.293984, 0.30395, 0.330408, 0.397859", \
            "0.320949, 0.324813, 0.33477, 0.361209, 0.428619", \
            "0.411275, 0.41514, 0.425042, 0.451447, 0.518883", \
            "0.57589, 0.57974, 0.58965, 0.61601, 0.68337" \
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
            "0.044867, 0.048047, 0.05643, 0.079972, 0.144628", \
            "0.055848, 0.059024, 0.06743, 0.091035, 0.155812", \
            "0.083412, 0.087016, 0.096005, 0.119402, 0.18416", \
            "0.119083, 0.124853, 0.13912, 0.173907, 0.248417", \
            "0.145857, 0.154347, 0.175277, 0.225877, 0.332337" \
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
            "0.097154, 0.100982, 0.111057, 0.140078, 0.225151", \
            "0.097191, 0.101009, 0.111081, 0.140094, 0.225184", \
            "0.09728, 0.101102, 0.111193, 0.140237, 0.225248", \
            "0.097823, 0.101612, 0.111624, 0.140556, 0.225423", \
            "0.09955, 0.10321, 0.11308, 0.1416, 0.22598" \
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
            "0.057163, 0.061196, 0.07185, 0.101963, 0.18573", \
            "0.057175, 0.061271, 0.071998, 0.102154, 0.185993", \
            "0.067593, 0.070598, 0.079056, 0.105137, 0.18599", \
            "0.1035, 0.106987, 0.115984, 0.139803, 0.204479", \
            "0.1533, 0.1578, 0.16924, 0.19903, 0.26972" \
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
            "0.283905, 0.2878, 0.297851, 0.324577, 0.392769", \
            "0.293326, 0.297237, 0.307277, 0.333988, 0.402216", \
            "0.320675, 0.324559, 0.334592, 0.361323, 0.429565", \
            "0.39449, 0.39837, 0.40838, 0.43502, 0.50315", \
            "0.52455, 0.52842, 0.53836, 0.56487, 0.63267" \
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
            "0.097093, 0.100852, 0.110881, 0.139758, 0.224711", \
            "0.097082, 0.100866, 0.110883, 0.139775, 0.224702", \
            "0.097088, 0.100866, 0.110893, 0.139768, 0.224751", \
            "0.0973, 0.10106, 0.1111, 0.13999, 0.22483", \
            "0.0988, 0.10253, 0.11236, 0.14102, 0.22543" \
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
            "0.283739, 0.287648, 0.297696, 0.324414, 0.392621", \
            "0.293108, 0.29703, 0.30706, 0.333782, 0.402018", \
            "0.320462, 0.324373, 0.334414, 0.361149, 0.429353", \
            "0.39437, 0.39825, 0.40825, 0.4349, 0.50304", \
            "0.52444, 0.52832, 0.53826, 0.56475, 0.63256" \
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
            "0.097115, 0.100873, 0.110889, 0.139785, 0.224718", \
            "0.097091, 0.100874, 0.110872, 0.139746, 0.224752", \
            "0.097093, 0.100885, 0.11091, 0.139818, 0.224739", \
            "0.0973, 0.10107, 0.11108, 0.13995, 0.2249", \
            "0.09881, 0.10254, 0.11238, 0.141, 0.22543" \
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
            "0.288298, 0.292203, 0.302238, 0.328956, 0.397155", \
            "0.296396, 0.300283, 0.310332, 0.337057, 0.405271", \
            "0.316488, 0.320381, 0.33042, 0.357149, 0.42537", \
            "0.37074, 0.37462, 0.38463, 0.41126, 0.47939", \
            "0.46392, 0.4678, 0.47783, 0.50448, 0.57243" \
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
            "0.09708, 0.100858, 0.110875, 0.139762, 0.224701", \
            "0.097094, 0.100829, 0.110847, 0.139731, 0.224734", \
            "0.097091, 0.100847, 0.110876, 0.139795, 0.224733", \
            "0.0973, 0.1011, 0.11112, 0.13998, 0.22483", \
            "0.09962, 0.10336, 0.11321, 0.14169, 0.22581" \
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
            "0.288903, 0.292804, 0.302851, 0.329553, 0.397775", \
            "0.297014, 0.300918, 0.310946, 0.337687, 0.405893", \
            "0.317106, 0.321024, 0.331054, 0.357776, 0.426008", \
            "0.37134, 0.37522, 0.38522, 0.41189, 0.48", \
            "0.46443, 0.4683, 0.47835, 0.505, 0.57296" \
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
            "0.097077, 0.10086, 0.110883, 0.139781, 0.224717", \
            "0.097087, 0.100868, 0.110832, 0.139738, 0.224739", \
            "0.097118, 0.100882, 0.11089, 0.139765, 0.224754", \
            "0.09734, 0.10108, 0.11111, 0.14002, 0.22487", \
            "0.09964, 0.10339, 0.11328, 0.14174, 0.22586" \
          );
        }
      }
    }
  }
}
