library ("npp_dor4_1__ff_000C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dor4_1.spice";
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
  nom_temperature : 0;
  default_operating_conditions : "ff_000C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("ff_000C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 0;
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
  cell ("npp_dor4_1") {
    area : 31.9056;
    cell_leakage_power : 0.809135;
    leakage_power () {
      value : 1.33284;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 3.99605;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&A2&A3&A4&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "A1|A2|A3|A4";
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
    pin ("A1") {
      direction : "input";
      capacitance : 0.001161;
      rise_capacitance : 0.001161;
      fall_capacitance : 0.001139;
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
            "-0.006, -0.012", \
            "0.011, 0.013" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.132, 0.3", \
            "0.225, 0.377" \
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
            "0.14, 0.212", \
            "0.312, 0.367" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.083, -0.145", \
            "-0.177, -0.234" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001262;
      rise_capacitance : 0.001262;
      fall_capacitance : 0.001243;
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
            "-0.007, -0.01", \
            "0.011, 0.015" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.133, 0.3", \
            "0.225, 0.377" \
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
            "0.139, 0.212", \
            "0.312, 0.367" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.082, -0.145", \
            "-0.177, -0.234" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001181;
      rise_capacitance : 0.001181;
      fall_capacitance : 0.001159;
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
            "-0.006, -0.01", \
            "0.011, 0.015" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.132, 0.3", \
            "0.225, 0.377" \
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
            "0.14, 0.212", \
            "0.312, 0.367" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.083, -0.145", \
            "-0.177, -0.234" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.001282;
      rise_capacitance : 0.001282;
      fall_capacitance : 0.001262;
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
            "-0.005, -0.01", \
            "0.011, 0.013" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.131, 0.3", \
            "0.225, 0.377" \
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
            "0.139, 0.212", \
            "0.312, 0.367" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.082, -0.145", \
            "-0.177, -0.234" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00482;
      rise_capacitance : 0.004741;
      fall_capacitance : 0.00482;
      clock : "true";
      min_pulse_width_high : 0.421;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A1|A2|A3|A4";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.068957, 0.068334, 0.076387, 0.096007, 0.120248" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036829, 0.036123, 0.035616, 0.035854, 0.037524" \
          );
        }
      }
      internal_power () {
        when : "!(A1|A2|A3|A4)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.001413, -0.001414, -0.001411, -0.001406, -0.0014" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007823, 0.007086, 0.006516, 0.006261, 0.006146" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.074941;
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.06222, 0.06586, 0.075486, 0.103015, 0.181174", \
            "0.062431, 0.066042, 0.075621, 0.10311, 0.181276", \
            "0.066405, 0.069997, 0.079561, 0.107099, 0.185371", \
            "0.078521, 0.082076, 0.09159, 0.119092, 0.197348", \
            "0.097797, 0.101293, 0.110667, 0.137948, 0.215959" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.022538, 0.018827, 0.008995, -0.019061, -0.098065", \
            "0.022576, 0.018856, 0.009018, -0.019048, -0.098054", \
            "0.022638, 0.018913, 0.009064, -0.019024, -0.098041", \
            "0.022718, 0.018988, 0.009127, -0.018973, -0.098015", \
            "0.022795, 0.019066, 0.009197, -0.018924, -0.097982" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.065296, 0.069026, 0.078916, 0.107156, 0.186372", \
            "0.065847, 0.069564, 0.079435, 0.107655, 0.186903", \
            "0.06935, 0.073035, 0.082846, 0.110989, 0.190253", \
            "0.079064, 0.082683, 0.092352, 0.120258, 0.199346", \
            "0.094281, 0.097829, 0.107339, 0.134928, 0.213639" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.065172, 0.068903, 0.078792, 0.107032, 0.186255", \
            "0.065727, 0.069442, 0.079313, 0.107535, 0.186774", \
            "0.069235, 0.072924, 0.082732, 0.110874, 0.190143", \
            "0.078957, 0.082576, 0.092245, 0.120152, 0.199236", \
            "0.094178, 0.097726, 0.107236, 0.134823, 0.213534" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.065307, 0.069038, 0.078928, 0.107167, 0.18639", \
            "0.065857, 0.069574, 0.079445, 0.107666, 0.186905", \
            "0.06936, 0.073045, 0.082855, 0.110999, 0.190267", \
            "0.079072, 0.082691, 0.092358, 0.120266, 0.199358", \
            "0.094288, 0.097836, 0.107346, 0.134935, 0.21365" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.065165, 0.068894, 0.078785, 0.107024, 0.186248", \
            "0.065716, 0.069433, 0.079303, 0.107523, 0.186768", \
            "0.069221, 0.072907, 0.082716, 0.11086, 0.190121", \
            "0.078939, 0.082556, 0.092225, 0.120132, 0.199216", \
            "0.094158, 0.097705, 0.107216, 0.134803, 0.213515" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.134632, 0.140372, 0.155052, 0.194866, 0.305212", \
            "0.143432, 0.149176, 0.163808, 0.203603, 0.313975", \
            "0.173288, 0.179013, 0.193676, 0.233562, 0.344047", \
            "0.237504, 0.243294, 0.258096, 0.298179, 0.408636", \
            "0.32217, 0.328128, 0.34313, 0.383302, 0.49349" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.025114, 0.028922, 0.038904, 0.066973, 0.14489", \
            "0.035464, 0.039225, 0.049188, 0.077299, 0.15528", \
            "0.053741, 0.059756, 0.073614, 0.104472, 0.182231", \
            "0.068572, 0.078346, 0.100642, 0.14936, 0.243697", \
            "0.068647, 0.083157, 0.115987, 0.186617, 0.320587" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.061037, 0.067925, 0.086325, 0.140671, 0.30035", \
            "0.061125, 0.068038, 0.086419, 0.140705, 0.300337", \
            "0.061763, 0.068578, 0.086822, 0.140871, 0.300376", \
            "0.063318, 0.070047, 0.087893, 0.141438, 0.300489", \
            "0.064878, 0.071192, 0.088326, 0.140814, 0.299707" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.029826, 0.034722, 0.047662, 0.084393, 0.18732", \
            "0.031589, 0.035898, 0.047982, 0.084528, 0.187424", \
            "0.048211, 0.052214, 0.061907, 0.090913, 0.187464", \
            "0.079453, 0.084961, 0.098229, 0.130425, 0.208885", \
            "0.12168, 0.12906, 0.14678, 0.18898, 0.27815" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.136837, 0.14269, 0.15767, 0.198306, 0.30996", \
            "0.145135, 0.150985, 0.16595, 0.206578, 0.318279", \
            "0.168185, 0.174015, 0.188935, 0.229512, 0.341242", \
            "0.215741, 0.221578, 0.23648, 0.276889, 0.38834", \
            "0.27637, 0.28231, 0.29732, 0.33766, 0.4487" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.060865, 0.067714, 0.086087, 0.140348, 0.300237", \
            "0.06086, 0.067748, 0.086099, 0.140341, 0.300178", \
            "0.061008, 0.067861, 0.08619, 0.140413, 0.300171", \
            "0.063263, 0.069903, 0.087805, 0.141252, 0.300298", \
            "0.06715, 0.0736, 0.09085, 0.14309, 0.30099" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.136752, 0.142623, 0.157587, 0.198226, 0.309883", \
            "0.145028, 0.15089, 0.165853, 0.206488, 0.318183", \
            "0.168102, 0.173938, 0.188858, 0.229428, 0.341165", \
            "0.21567, 0.221512, 0.236412, 0.276817, 0.38827", \
            "0.27631, 0.28223, 0.29725, 0.33759, 0.44862" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.060857, 0.067735, 0.086092, 0.14035, 0.300195", \
            "0.060881, 0.067732, 0.086071, 0.140404, 0.300229", \
            "0.061008, 0.067881, 0.086212, 0.140423, 0.300306", \
            "0.063265, 0.069906, 0.087802, 0.141252, 0.300359", \
            "0.06718, 0.07356, 0.09083, 0.1431, 0.301" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.136868, 0.14274, 0.157702, 0.198342, 0.310009", \
            "0.145147, 0.151018, 0.165971, 0.20661, 0.318305", \
            "0.16821, 0.17404, 0.188962, 0.229538, 0.341278", \
            "0.215755, 0.221601, 0.236503, 0.276909, 0.38836", \
            "0.27638, 0.28232, 0.29733, 0.33768, 0.44872" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.060871, 0.067735, 0.086088, 0.140345, 0.300272", \
            "0.060866, 0.067751, 0.086079, 0.140384, 0.300231", \
            "0.060998, 0.067865, 0.086193, 0.140417, 0.300284", \
            "0.063235, 0.069906, 0.087834, 0.141263, 0.300384", \
            "0.06717, 0.0736, 0.09083, 0.14309, 0.30094" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.136829, 0.142695, 0.157661, 0.198306, 0.309959", \
            "0.145106, 0.150955, 0.165929, 0.206568, 0.318262", \
            "0.168179, 0.174002, 0.188925, 0.2295, 0.341238", \
            "0.215724, 0.221571, 0.236476, 0.276885, 0.38834", \
            "0.27636, 0.2823, 0.29731, 0.33764, 0.44869" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.060867, 0.067741, 0.086071, 0.140367, 0.300214", \
            "0.060873, 0.067735, 0.08608, 0.140353, 0.300212", \
            "0.061022, 0.067866, 0.086193, 0.140407, 0.300232", \
            "0.063264, 0.069906, 0.087824, 0.141261, 0.300383", \
            "0.06716, 0.0736, 0.09085, 0.14308, 0.30102" \
          );
        }
      }
    }
  }
}
