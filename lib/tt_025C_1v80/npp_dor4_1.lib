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
    area : 22.5216;
    cell_leakage_power : 0.327903;
    leakage_power () {
      value : 0.55031;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 1.09542;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.565992;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.565992;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566293;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.565992;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566293;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.566293;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566471;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.565992;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566293;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.566293;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566471;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.566293;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566471;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.566471;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566597;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02353;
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
      capacitance : 0.000802;
      rise_capacitance : 0.000688;
      fall_capacitance : 0.000802;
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
            "-0.071, -0.147", \
            "-0.034, -0.208" \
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
            "0.105, 0.298", \
            "0.161, 0.338" \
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
            "0.092, 0.164", \
            "0.268, 0.305" \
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
            "-0.052, -0.111", \
            "-0.09, -0.146" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.000916;
      rise_capacitance : 0.0008;
      fall_capacitance : 0.000916;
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
            "-0.07, -0.147", \
            "-0.034, -0.208" \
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
            "0.106, 0.298", \
            "0.161, 0.338" \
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
            "0.093, 0.164", \
            "0.268, 0.305" \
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
            "-0.052, -0.112", \
            "-0.089, -0.147" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.000841;
      rise_capacitance : 0.000731;
      fall_capacitance : 0.000841;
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
            "-0.069, -0.147", \
            "-0.033, -0.206" \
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
            "0.105, 0.298", \
            "0.161, 0.338" \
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
            "0.092, 0.164", \
            "0.268, 0.305" \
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
            "-0.052, -0.111", \
            "-0.09, -0.146" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000933;
      rise_capacitance : 0.000819;
      fall_capacitance : 0.000933;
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
            "-0.07, -0.147", \
            "-0.034, -0.208" \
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
            "0.106, 0.298", \
            "0.161, 0.338" \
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
            "0.093, 0.164", \
            "0.268, 0.305" \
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
            "-0.052, -0.112", \
            "-0.089, -0.147" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003429;
      rise_capacitance : 0.003429;
      fall_capacitance : 0.003377;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A1|A2|A3|A4";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.030673, 0.030167, 0.03067, 0.034664, 0.04169" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034886, 0.034465, 0.034141, 0.034128, 0.034594" \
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
            "-0.002996, -0.002998, -0.002996, -0.002996, -0.002994" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003362, 0.003249, 0.003185, 0.003156, 0.003139" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.07849;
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.028325, 0.032128, 0.042051, 0.070854, 0.152594", \
            "0.028236, 0.032005, 0.041924, 0.070794, 0.152717", \
            "0.028921, 0.032711, 0.042743, 0.07177, 0.154011", \
            "0.032452, 0.036253, 0.046347, 0.07544, 0.157888", \
            "0.038798, 0.042544, 0.05261, 0.081718, 0.16415" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "-0.00129, -0.005152, -0.015366, -0.044697, -0.127345", \
            "-0.00129, -0.005152, -0.015367, -0.044696, -0.127343", \
            "-0.00129, -0.005152, -0.015368, -0.044696, -0.12734", \
            "-0.00129, -0.005151, -0.015365, -0.044695, -0.127338", \
            "-0.001293, -0.005154, -0.015364, -0.044697, -0.127339" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.03022, 0.034186, 0.044555, 0.073868, 0.155507", \
            "0.030655, 0.034608, 0.044977, 0.074339, 0.156185", \
            "0.033326, 0.037227, 0.047563, 0.076996, 0.159249", \
            "0.039349, 0.043164, 0.053389, 0.082801, 0.165401", \
            "0.0483, 0.05202, 0.062104, 0.09141, 0.174075" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.030094, 0.034063, 0.044429, 0.073738, 0.155381", \
            "0.030527, 0.034481, 0.044848, 0.074211, 0.156059", \
            "0.033197, 0.037098, 0.047435, 0.076879, 0.159119", \
            "0.039219, 0.043032, 0.053258, 0.08266, 0.165271", \
            "0.04817, 0.051889, 0.061974, 0.09128, 0.173945" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.030224, 0.034191, 0.044559, 0.073873, 0.155514", \
            "0.030647, 0.034601, 0.044967, 0.074341, 0.156178", \
            "0.033303, 0.037205, 0.04754, 0.076985, 0.159227", \
            "0.039318, 0.043132, 0.053358, 0.08276, 0.165376", \
            "0.048268, 0.051987, 0.062071, 0.091378, 0.174044" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.0301, 0.034067, 0.044433, 0.073745, 0.155386", \
            "0.030526, 0.034481, 0.044848, 0.07421, 0.156058", \
            "0.033189, 0.037091, 0.047427, 0.076871, 0.15911", \
            "0.039208, 0.04302, 0.053247, 0.082648, 0.165259", \
            "0.048156, 0.051876, 0.061961, 0.091267, 0.173934" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.09181, 0.105891, 0.137953, 0.223182, 0.463233", \
            "0.10037, 0.11437, 0.14646, 0.2318, 0.471934", \
            "0.119887, 0.134228, 0.166794, 0.2525, 0.492796", \
            "0.154182, 0.170233, 0.204411, 0.29076, 0.531192", \
            "0.192499, 0.210649, 0.246674, 0.333953, 0.57457" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.021061, 0.034212, 0.068969, 0.167856, 0.445903", \
            "0.031888, 0.045101, 0.079937, 0.178886, 0.456923", \
            "0.048152, 0.069668, 0.108968, 0.207755, 0.485797", \
            "0.0607, 0.096303, 0.15915, 0.272677, 0.550127", \
            "0.058507, 0.112107, 0.204477, 0.365137, 0.657767" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.031104, 0.04716, 0.088493, 0.211139, 0.567068", \
            "0.031192, 0.047297, 0.088613, 0.211116, 0.567066", \
            "0.032972, 0.048387, 0.089001, 0.211349, 0.567069", \
            "0.033347, 0.04889, 0.088977, 0.211014, 0.567093", \
            "0.038224, 0.052776, 0.090609, 0.210223, 0.565808" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.01812, 0.035274, 0.081284, 0.213813, 0.586604", \
            "0.020731, 0.03588, 0.081427, 0.214103, 0.586602", \
            "0.034645, 0.050682, 0.087012, 0.214167, 0.586356", \
            "0.05887, 0.081684, 0.124603, 0.228699, 0.58642", \
            "0.09211, 0.12371, 0.18062, 0.29154, 0.60005" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.081888, 0.096418, 0.129593, 0.216069, 0.455897", \
            "0.091906, 0.106424, 0.139601, 0.226156, 0.466124", \
            "0.120995, 0.135431, 0.168583, 0.255277, 0.49563", \
            "0.169856, 0.184895, 0.218571, 0.3056, 0.54635", \
            "0.22668, 0.24262, 0.2769, 0.36387, 0.60524" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.031025, 0.04691, 0.088084, 0.21129, 0.567022", \
            "0.031031, 0.046929, 0.088091, 0.211229, 0.567066", \
            "0.031601, 0.047321, 0.088278, 0.211306, 0.566915", \
            "0.036087, 0.050642, 0.090329, 0.211969, 0.56708", \
            "0.04196, 0.05538, 0.09275, 0.21274, 0.56767" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.081877, 0.096417, 0.129589, 0.216066, 0.455888", \
            "0.091917, 0.106428, 0.139601, 0.226156, 0.466109", \
            "0.121, 0.135431, 0.16858, 0.255271, 0.49563", \
            "0.169871, 0.184892, 0.218566, 0.3056, 0.54634", \
            "0.22669, 0.24262, 0.2769, 0.36387, 0.60522" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.031021, 0.046905, 0.088072, 0.211139, 0.567065", \
            "0.031039, 0.046917, 0.088165, 0.211198, 0.567048", \
            "0.031595, 0.047299, 0.088289, 0.21108, 0.567077", \
            "0.036013, 0.050635, 0.090306, 0.211849, 0.56709", \
            "0.04197, 0.05539, 0.09271, 0.21273, 0.56766" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.08208, 0.096616, 0.129788, 0.216268, 0.456094", \
            "0.092096, 0.106605, 0.139779, 0.226332, 0.466303", \
            "0.12117, 0.135597, 0.168744, 0.25544, 0.49579", \
            "0.170009, 0.185051, 0.21873, 0.30578, 0.54652", \
            "0.22683, 0.24276, 0.27705, 0.36403, 0.60541" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.031003, 0.046908, 0.088095, 0.211322, 0.566942", \
            "0.031037, 0.046905, 0.088119, 0.211323, 0.56684", \
            "0.031599, 0.047319, 0.088313, 0.211237, 0.566953", \
            "0.036082, 0.050645, 0.090312, 0.211854, 0.56709", \
            "0.04196, 0.05539, 0.09278, 0.21276, 0.56769" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.081978, 0.096521, 0.12969, 0.216162, 0.455977", \
            "0.091997, 0.106513, 0.139689, 0.226241, 0.466212", \
            "0.121084, 0.135514, 0.168661, 0.255358, 0.49571", \
            "0.169946, 0.184969, 0.218645, 0.30568, 0.54641", \
            "0.22676, 0.24269, 0.27698, 0.36395, 0.60532" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.031018, 0.046891, 0.088077, 0.211091, 0.567063", \
            "0.031029, 0.046925, 0.08811, 0.211109, 0.567062", \
            "0.031601, 0.047322, 0.088284, 0.211147, 0.567077", \
            "0.036019, 0.050655, 0.090273, 0.21191, 0.56703", \
            "0.04196, 0.05539, 0.09276, 0.21275, 0.56754" \
          );
        }
      }
    }
  }
}
