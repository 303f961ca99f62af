library ("npp_dp_1__tt_025C_1v80") {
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
  nom_temperature : 25;
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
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
    area : 26.2752;
    cell_leakage_power : 0.687713;
    leakage_power () {
      value : 0.559766;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.54941;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61802;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 0.54941;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 1.61802;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.559766;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.02366;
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
      capacitance : 0.000908;
      rise_capacitance : 0.000839;
      fall_capacitance : 0.000908;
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
            "-0.041, -0.155", \
            "-0.047, -0.12" \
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
            "0.148, 0.328", \
            "0.196, 0.38" \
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
            "0.122, 0.215", \
            "0.281, 0.345" \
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
            "-0.06, -0.139", \
            "-0.096, -0.165" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000886;
      rise_capacitance : 0.000775;
      fall_capacitance : 0.000886;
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
            "-0.04, -0.155", \
            "-0.046, -0.118" \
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
            "0.146, 0.327", \
            "0.195, 0.378" \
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
            "0.122, 0.217", \
            "0.282, 0.346" \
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
            "-0.061, -0.139", \
            "-0.097, -0.166" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000766;
      rise_capacitance : 0.000736;
      fall_capacitance : 0.000766;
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
            "-0.03, -0.138", \
            "-0.039, -0.082" \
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
            "0.149, 0.318", \
            "0.192, 0.355" \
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
            "0.126, 0.203", \
            "0.286, 0.34" \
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
            "-0.069, -0.131", \
            "-0.109, -0.166" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000939;
      rise_capacitance : 0.000881;
      fall_capacitance : 0.000939;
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
            "-0.029, -0.137", \
            "-0.038, -0.08" \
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
            "0.148, 0.317", \
            "0.192, 0.354" \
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
            "0.127, 0.203", \
            "0.287, 0.34" \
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
            "-0.069, -0.131", \
            "-0.111, -0.166" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003538;
      rise_capacitance : 0.003538;
      fall_capacitance : 0.003499;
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
            "0.047408, 0.046269, 0.044676, 0.047259, 0.054554" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036762, 0.036426, 0.036121, 0.036066, 0.036458" \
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
            "-0.003004, -0.003004, -0.003003, -0.003003, -0.003003" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004091, 0.003849, 0.00359, 0.003452, 0.00339" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.089754;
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.044747, 0.04913, 0.060732, 0.093843, 0.188174", \
            "0.044634, 0.048988, 0.060571, 0.093694, 0.188053", \
            "0.045058, 0.049388, 0.060974, 0.094162, 0.188602", \
            "0.047866, 0.052211, 0.063846, 0.097114, 0.191613", \
            "0.054199, 0.058501, 0.070084, 0.103314, 0.197786" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.008379, 0.003917, -0.007883, -0.041364, -0.13604", \
            "0.008399, 0.003932, -0.007872, -0.041356, -0.136036", \
            "0.008427, 0.003959, -0.00785, -0.04134, -0.136024", \
            "0.008464, 0.003994, -0.007819, -0.041316, -0.136006", \
            "0.0085, 0.004029, -0.007787, -0.04129, -0.135988" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.046746, 0.051233, 0.063136, 0.096727, 0.191103", \
            "0.047142, 0.051613, 0.063503, 0.097112, 0.191542", \
            "0.049641, 0.054082, 0.065939, 0.09958, 0.194162", \
            "0.057105, 0.06145, 0.073159, 0.106697, 0.201425", \
            "0.068506, 0.072737, 0.084236, 0.117516, 0.212194" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.047008, 0.051496, 0.063399, 0.096991, 0.191367", \
            "0.047372, 0.051844, 0.063734, 0.097343, 0.191772", \
            "0.049831, 0.054271, 0.066129, 0.099772, 0.194353", \
            "0.057271, 0.061615, 0.073324, 0.106863, 0.201592", \
            "0.068664, 0.072894, 0.084394, 0.117674, 0.212352" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.04704, 0.05153, 0.063435, 0.097033, 0.191425", \
            "0.047289, 0.051762, 0.063654, 0.097266, 0.191704", \
            "0.049018, 0.053465, 0.06533, 0.09897, 0.19354", \
            "0.054478, 0.058852, 0.07061, 0.104196, 0.198928", \
            "0.063443, 0.067718, 0.079302, 0.112696, 0.207442" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.046776, 0.051266, 0.063171, 0.09677, 0.191162", \
            "0.047008, 0.051481, 0.063373, 0.096986, 0.191423", \
            "0.048718, 0.053165, 0.065031, 0.098671, 0.193241", \
            "0.054158, 0.058532, 0.07029, 0.103876, 0.19861", \
            "0.063116, 0.067391, 0.078976, 0.11237, 0.207114" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.139846, 0.149166, 0.171071, 0.224084, 0.362589", \
            "0.147303, 0.156615, 0.178523, 0.231573, 0.370121", \
            "0.163174, 0.172512, 0.19451, 0.247721, 0.386382", \
            "0.195216, 0.205151, 0.228028, 0.282016, 0.420899", \
            "0.236856, 0.247545, 0.271655, 0.327088, 0.46674" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.040217, 0.052877, 0.086629, 0.182171, 0.449933", \
            "0.051083, 0.063769, 0.097581, 0.193193, 0.460983", \
            "0.077693, 0.092527, 0.126563, 0.222093, 0.489847", \
            "0.109569, 0.133459, 0.183867, 0.286867, 0.554167", \
            "0.131817, 0.166917, 0.240007, 0.383517, 0.661717" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.048239, 0.057349, 0.080442, 0.146099, 0.343345", \
            "0.0483, 0.057423, 0.080497, 0.146114, 0.343345", \
            "0.049036, 0.05804, 0.080891, 0.146259, 0.343362", \
            "0.05078, 0.059714, 0.082355, 0.147036, 0.34356", \
            "0.054775, 0.063311, 0.084972, 0.148253, 0.343612" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.045781, 0.062241, 0.106377, 0.232294, 0.587876", \
            "0.045973, 0.062411, 0.106554, 0.232399, 0.587894", \
            "0.058716, 0.071167, 0.109219, 0.23244, 0.587893", \
            "0.093138, 0.108388, 0.143133, 0.24363, 0.58781", \
            "0.13938, 0.15946, 0.20392, 0.30248, 0.60003" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.12369, 0.133165, 0.155447, 0.208954, 0.347472", \
            "0.133268, 0.142743, 0.165025, 0.218567, 0.35716", \
            "0.163187, 0.172636, 0.194909, 0.248535, 0.387332", \
            "0.228159, 0.237726, 0.260199, 0.31396, 0.45294", \
            "0.31271, 0.32263, 0.34557, 0.39982, 0.53925" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.048054, 0.057051, 0.079976, 0.145698, 0.343277", \
            "0.048064, 0.057067, 0.079994, 0.145694, 0.343274", \
            "0.048275, 0.057267, 0.080141, 0.145744, 0.343273", \
            "0.051711, 0.060222, 0.082176, 0.146625, 0.34338", \
            "0.0585, 0.06609, 0.0864, 0.14906, 0.34433" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.12449, 0.133967, 0.156247, 0.209753, 0.348271", \
            "0.133988, 0.143459, 0.165742, 0.219282, 0.357875", \
            "0.163805, 0.173253, 0.195527, 0.249151, 0.387948", \
            "0.228732, 0.238307, 0.260799, 0.31457, 0.45355", \
            "0.31324, 0.32316, 0.3461, 0.40038, 0.53988" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.048045, 0.057042, 0.079975, 0.145694, 0.343276", \
            "0.048064, 0.057065, 0.079987, 0.14569, 0.343278", \
            "0.048271, 0.057264, 0.080136, 0.145739, 0.343276", \
            "0.051747, 0.060267, 0.08222, 0.146647, 0.34338", \
            "0.05851, 0.06611, 0.08642, 0.14913, 0.34441" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.130806, 0.140279, 0.162558, 0.216066, 0.354588", \
            "0.139138, 0.148612, 0.170895, 0.224437, 0.363036", \
            "0.162755, 0.172212, 0.194494, 0.248109, 0.386888", \
            "0.213421, 0.223088, 0.245712, 0.299659, 0.43867", \
            "0.27967, 0.28977, 0.31308, 0.36776, 0.50734" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.048051, 0.057047, 0.079969, 0.145682, 0.343259", \
            "0.048062, 0.057063, 0.079986, 0.145684, 0.343273", \
            "0.048264, 0.057247, 0.080115, 0.145726, 0.343271", \
            "0.051588, 0.060178, 0.082252, 0.146698, 0.343389", \
            "0.05763, 0.06563, 0.08648, 0.14923, 0.34436" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.131246, 0.140722, 0.162999, 0.216505, 0.355026", \
            "0.139551, 0.149025, 0.171306, 0.224846, 0.363444", \
            "0.163133, 0.172591, 0.194871, 0.248485, 0.387264", \
            "0.213721, 0.223396, 0.24603, 0.29999, 0.43901", \
            "0.27992, 0.29003, 0.31334, 0.36804, 0.50766" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.048036, 0.057037, 0.079966, 0.145676, 0.343259", \
            "0.048058, 0.057054, 0.079978, 0.14568, 0.343274", \
            "0.048257, 0.057238, 0.080109, 0.145722, 0.343265", \
            "0.051612, 0.060205, 0.082285, 0.146717, 0.343398", \
            "0.05763, 0.06564, 0.0865, 0.14927, 0.34442" \
          );
        }
      }
    }
  }
}
