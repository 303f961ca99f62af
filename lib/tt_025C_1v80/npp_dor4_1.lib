library ("npp_dor4_1__tt_025C_1v80") {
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
  cell ("npp_dor4_1") {
    area : 31.9056;
    cell_leakage_power : 0.382723;
    leakage_power () {
      value : 0.5549;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 2.69784;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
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
      capacitance : 0.001142;
      rise_capacitance : 0.001142;
      fall_capacitance : 0.001122;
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
            "-0.011, -0.07", \
            "0.007, -0.251" \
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
            "0.132, 0.319", \
            "0.212, 0.385" \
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
            "0.132, 0.23", \
            "0.312, 0.387" \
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
            "-0.085, -0.172", \
            "-0.17, -0.249" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001243;
      rise_capacitance : 0.001243;
      fall_capacitance : 0.001226;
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
            "-0.012, -0.068", \
            "0.007, -0.251" \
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
            "0.133, 0.319", \
            "0.212, 0.385" \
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
            "0.133, 0.23", \
            "0.312, 0.387" \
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
            "-0.084, -0.172", \
            "-0.17, -0.249" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001162;
      rise_capacitance : 0.001162;
      fall_capacitance : 0.001142;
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
            "-0.011, -0.068", \
            "0.007, -0.251" \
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
            "0.132, 0.319", \
            "0.212, 0.385" \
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
            "0.132, 0.23", \
            "0.312, 0.387" \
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
            "-0.085, -0.172", \
            "-0.17, -0.249" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.001265;
      rise_capacitance : 0.001265;
      fall_capacitance : 0.001246;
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
            "-0.01, -0.068", \
            "0.007, -0.251" \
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
            "0.133, 0.319", \
            "0.212, 0.385" \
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
            "0.133, 0.23", \
            "0.312, 0.387" \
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
            "-0.084, -0.172", \
            "-0.17, -0.249" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00515;
      rise_capacitance : 0.004984;
      fall_capacitance : 0.00515;
      clock : "true";
      min_pulse_width_high : 0.42;
      max_transition : 0.15;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A1|A2|A3|A4";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.082459, 0.081405, 0.08852, 0.107302, 0.129285" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.03928, 0.038315, 0.037347, 0.037027, 0.037513" \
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
            "-0.007511, -0.007513, -0.007512, -0.007506, -0.007503" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008399, 0.007663, 0.007057, 0.006785, 0.006671" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.072207;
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.072915, 0.076432, 0.085724, 0.112407, 0.18779", \
            "0.07281, 0.076294, 0.085546, 0.11219, 0.187586", \
            "0.075456, 0.078917, 0.088146, 0.114825, 0.190324", \
            "0.085429, 0.088842, 0.097977, 0.124549, 0.199999", \
            "0.102133, 0.105449, 0.114377, 0.140595, 0.215658" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.027224, 0.02363, 0.014146, -0.012994, -0.089154", \
            "0.027284, 0.023679, 0.014174, -0.012988, -0.089149", \
            "0.027382, 0.02376, 0.01424, -0.012951, -0.089127", \
            "0.027504, 0.023884, 0.014342, -0.012873, -0.089089", \
            "0.027626, 0.023996, 0.014444, -0.012797, -0.089037" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.075995, 0.079594, 0.089126, 0.116462, 0.192871", \
            "0.076464, 0.080044, 0.089556, 0.116873, 0.193312", \
            "0.079754, 0.083305, 0.092754, 0.119995, 0.19646", \
            "0.09067, 0.094113, 0.103337, 0.130195, 0.206329", \
            "0.107561, 0.110888, 0.119853, 0.14618, 0.221641" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.07587, 0.079466, 0.089002, 0.116339, 0.192747", \
            "0.076343, 0.079919, 0.089433, 0.116751, 0.19319", \
            "0.079643, 0.08319, 0.092641, 0.119881, 0.196345", \
            "0.090564, 0.094007, 0.103232, 0.130086, 0.206223", \
            "0.107461, 0.110787, 0.119753, 0.146078, 0.221541" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.076006, 0.079606, 0.089138, 0.116474, 0.192882", \
            "0.076473, 0.080051, 0.089565, 0.116883, 0.193321", \
            "0.079762, 0.083313, 0.092761, 0.120005, 0.196469", \
            "0.090677, 0.094118, 0.103344, 0.1302, 0.206337", \
            "0.107567, 0.110893, 0.119859, 0.146188, 0.221647" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.075865, 0.079462, 0.088995, 0.116332, 0.19274", \
            "0.07633, 0.07991, 0.089421, 0.116741, 0.193177", \
            "0.079623, 0.083171, 0.092621, 0.119862, 0.196329", \
            "0.090539, 0.093982, 0.103207, 0.130062, 0.2062", \
            "0.107433, 0.110761, 0.119727, 0.146051, 0.221515" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.123111, 0.126807, 0.135902, 0.159279, 0.217242", \
            "0.1304, 0.134067, 0.14317, 0.166537, 0.224526", \
            "0.156042, 0.15973, 0.168839, 0.192283, 0.250366", \
            "0.212516, 0.216297, 0.225639, 0.249446, 0.308016", \
            "0.285517, 0.289491, 0.299167, 0.323509, 0.382382" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.028196, 0.032023, 0.042134, 0.070804, 0.149385", \
            "0.037379, 0.041188, 0.051308, 0.080048, 0.158782", \
            "0.052997, 0.058861, 0.072662, 0.104282, 0.182994", \
            "0.059582, 0.06902, 0.091053, 0.140626, 0.237367", \
            "0.044217, 0.058037, 0.090077, 0.161417, 0.298307" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.04642, 0.05001, 0.059326, 0.0854, 0.161183", \
            "0.046492, 0.05008, 0.059417, 0.085459, 0.161219", \
            "0.04704, 0.050593, 0.05982, 0.085734, 0.161265", \
            "0.049128, 0.052685, 0.061865, 0.087452, 0.162184", \
            "0.05273, 0.056053, 0.064626, 0.088933, 0.162778" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.034044, 0.038978, 0.052066, 0.089361, 0.193315", \
            "0.035484, 0.039958, 0.052342, 0.089595, 0.193553", \
            "0.051987, 0.056113, 0.066107, 0.096008, 0.193725", \
            "0.083059, 0.088626, 0.102218, 0.13544, 0.216363", \
            "0.12446, 0.13182, 0.14968, 0.19273, 0.28619" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.128376, 0.132101, 0.141346, 0.165106, 0.22363", \
            "0.138813, 0.142539, 0.151791, 0.175549, 0.234099", \
            "0.169524, 0.173237, 0.182462, 0.20619, 0.264767", \
            "0.238092, 0.241851, 0.251124, 0.274842, 0.33331", \
            "0.32895, 0.33293, 0.34271, 0.36724, 0.42627" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.046212, 0.049786, 0.059, 0.08497, 0.160887", \
            "0.04624, 0.049788, 0.05898, 0.085004, 0.160871", \
            "0.046338, 0.049893, 0.059121, 0.08506, 0.160894", \
            "0.049572, 0.052938, 0.061674, 0.086623, 0.161392", \
            "0.05636, 0.05962, 0.06803, 0.0917, 0.16395" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.128262, 0.131989, 0.141245, 0.165002, 0.223529", \
            "0.138713, 0.142433, 0.151686, 0.17545, 0.233997", \
            "0.169426, 0.173139, 0.182366, 0.206095, 0.264682", \
            "0.238009, 0.241757, 0.251039, 0.274765, 0.33323", \
            "0.32888, 0.33287, 0.34263, 0.36717, 0.42619" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.046216, 0.049783, 0.059008, 0.084962, 0.160893", \
            "0.046238, 0.049793, 0.059015, 0.085005, 0.160887", \
            "0.046345, 0.049889, 0.059111, 0.085069, 0.160918", \
            "0.049571, 0.052928, 0.061659, 0.08664, 0.161363", \
            "0.05635, 0.05964, 0.06802, 0.09168, 0.16396" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.128417, 0.132136, 0.141377, 0.165137, 0.223665", \
            "0.138836, 0.142567, 0.151816, 0.175577, 0.23413", \
            "0.169545, 0.173259, 0.182483, 0.206214, 0.264799", \
            "0.23811, 0.241857, 0.251143, 0.274865, 0.33334", \
            "0.32897, 0.33295, 0.34273, 0.36727, 0.42629" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.046228, 0.04979, 0.059001, 0.084982, 0.160899", \
            "0.046246, 0.049794, 0.059004, 0.085011, 0.160891", \
            "0.046341, 0.049897, 0.059117, 0.085067, 0.160909", \
            "0.049578, 0.052922, 0.061677, 0.086636, 0.161423", \
            "0.05636, 0.05964, 0.06803, 0.09168, 0.16401" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.128362, 0.132086, 0.141344, 0.165104, 0.223629", \
            "0.138797, 0.142535, 0.151782, 0.175536, 0.234086", \
            "0.169514, 0.17324, 0.182446, 0.206177, 0.264765", \
            "0.238085, 0.24183, 0.251114, 0.274838, 0.33331", \
            "0.32895, 0.33293, 0.34271, 0.36724, 0.42627" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.046237, 0.049781, 0.059008, 0.084991, 0.160899", \
            "0.046244, 0.049795, 0.059018, 0.084976, 0.160834", \
            "0.046336, 0.049893, 0.059101, 0.085071, 0.160911", \
            "0.049574, 0.052929, 0.061666, 0.086668, 0.1614", \
            "0.05633, 0.05966, 0.06803, 0.09168, 0.16402" \
          );
        }
      }
    }
  }
}
