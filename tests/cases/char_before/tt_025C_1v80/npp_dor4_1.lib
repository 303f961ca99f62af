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
      capacitance : 0.000803;
      rise_capacitance : 0.000688;
      fall_capacitance : 0.000803;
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
            "-0.06, -0.141", \
            "-0.035, -0.175" \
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
            "0.105, 0.299", \
            "0.16, 0.337" \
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
            "0.094, 0.17", \
            "0.268, 0.308" \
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
            "-0.051, -0.112", \
            "-0.09, -0.141" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.000913;
      rise_capacitance : 0.000806;
      fall_capacitance : 0.000913;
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
            "-0.06, -0.141", \
            "-0.035, -0.175" \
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
            "0.105, 0.297", \
            "0.16, 0.338" \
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
            "0.094, 0.17", \
            "0.268, 0.308" \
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
            "-0.051, -0.112", \
            "-0.09, -0.141" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.000838;
      rise_capacitance : 0.000731;
      fall_capacitance : 0.000838;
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
            "-0.06, -0.141", \
            "-0.035, -0.175" \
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
            "0.105, 0.297", \
            "0.16, 0.337" \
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
            "0.094, 0.17", \
            "0.268, 0.308" \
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
            "-0.051, -0.112", \
            "-0.091, -0.141" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000932;
      rise_capacitance : 0.000825;
      fall_capacitance : 0.000932;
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
            "-0.06, -0.141", \
            "-0.035, -0.175" \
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
            "0.105, 0.299", \
            "0.16, 0.337" \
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
            "0.094, 0.17", \
            "0.268, 0.308" \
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
            "-0.051, -0.112", \
            "-0.091, -0.141" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003429;
      rise_capacitance : 0.003429;
      fall_capacitance : 0.003374;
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
            "0.030674, 0.030164, 0.03067, 0.034663, 0.04169" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034872, 0.034457, 0.034135, 0.034122, 0.03459" \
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
            "-0.002996, -0.002997, -0.002996, -0.002996, -0.002996" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003352, 0.003246, 0.003184, 0.003155, 0.003141" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.078482;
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
            "0.028327, 0.032131, 0.042055, 0.070893, 0.152618", \
            "0.028233, 0.032, 0.041923, 0.070834, 0.152738", \
            "0.028917, 0.032708, 0.042738, 0.071793, 0.154032", \
            "0.032447, 0.036248, 0.046343, 0.075463, 0.157913", \
            "0.038791, 0.042541, 0.052607, 0.081717, 0.164178" \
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
            "-0.00129, -0.005152, -0.015366, -0.044697, -0.127346", \
            "-0.00129, -0.005152, -0.015367, -0.044696, -0.127342", \
            "-0.001289, -0.005151, -0.015366, -0.044696, -0.127339", \
            "-0.001289, -0.005151, -0.015366, -0.044696, -0.127338", \
            "-0.001288, -0.00515, -0.015365, -0.044695, -0.127337" \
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
            "0.030218, 0.034184, 0.044554, 0.073892, 0.155527", \
            "0.030651, 0.034606, 0.044971, 0.074368, 0.156207", \
            "0.033317, 0.037218, 0.047554, 0.077024, 0.159269", \
            "0.039341, 0.043152, 0.05338, 0.082818, 0.165423", \
            "0.04829, 0.052009, 0.062094, 0.091402, 0.174098" \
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
            "0.030092, 0.034058, 0.044428, 0.073766, 0.155402", \
            "0.030523, 0.034478, 0.044844, 0.074241, 0.156081", \
            "0.033188, 0.037089, 0.047425, 0.076895, 0.159139", \
            "0.039211, 0.043022, 0.05325, 0.082689, 0.165293", \
            "0.04816, 0.051879, 0.061964, 0.091272, 0.173969" \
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
            "0.030222, 0.034188, 0.044558, 0.073896, 0.155532", \
            "0.030642, 0.034597, 0.044963, 0.07436, 0.1562", \
            "0.033295, 0.037196, 0.047532, 0.077002, 0.159245", \
            "0.039311, 0.043122, 0.05335, 0.082789, 0.165394", \
            "0.048258, 0.051977, 0.062062, 0.09137, 0.174066" \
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
            "0.030097, 0.034064, 0.044433, 0.073772, 0.155408", \
            "0.030523, 0.034478, 0.044844, 0.07424, 0.156079", \
            "0.03318, 0.037081, 0.047417, 0.076887, 0.159132", \
            "0.039199, 0.04301, 0.053238, 0.082677, 0.165282", \
            "0.048146, 0.051866, 0.061951, 0.091259, 0.173954" \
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
            "0.091812, 0.105889, 0.137951, 0.223185, 0.463216", \
            "0.100369, 0.114367, 0.146455, 0.231799, 0.47191", \
            "0.119891, 0.13423, 0.166798, 0.2525, 0.492787", \
            "0.154201, 0.170241, 0.204418, 0.290766, 0.531186", \
            "0.192548, 0.210681, 0.2467, 0.333992, 0.5746" \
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
            "0.021059, 0.034203, 0.06893, 0.167797, 0.445863", \
            "0.031896, 0.045107, 0.07989, 0.178837, 0.456923", \
            "0.048188, 0.069716, 0.10898, 0.207753, 0.485777", \
            "0.060795, 0.09647, 0.159311, 0.272677, 0.550107", \
            "0.058647, 0.112287, 0.204497, 0.365307, 0.657737" \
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
            "0.031051, 0.04713, 0.088482, 0.211051, 0.56675", \
            "0.031156, 0.047241, 0.088536, 0.211058, 0.56675", \
            "0.032961, 0.04832, 0.088913, 0.211111, 0.56675", \
            "0.033312, 0.048807, 0.088957, 0.21076, 0.566764", \
            "0.038129, 0.052716, 0.090542, 0.209844, 0.565518" \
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
            "0.018125, 0.035236, 0.081119, 0.213559, 0.586196", \
            "0.02071, 0.035836, 0.081291, 0.213663, 0.58621", \
            "0.034591, 0.050593, 0.086847, 0.213692, 0.586217", \
            "0.058755, 0.081531, 0.124273, 0.228168, 0.58617", \
            "0.09195, 0.12348, 0.17996, 0.29117, 0.5996" \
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
            "0.081883, 0.096417, 0.129592, 0.216065, 0.455858", \
            "0.091906, 0.106417, 0.139593, 0.226144, 0.466091", \
            "0.120995, 0.135427, 0.168579, 0.255273, 0.49561", \
            "0.169874, 0.184896, 0.218572, 0.30561, 0.54633", \
            "0.22674, 0.24267, 0.27695, 0.36391, 0.60527" \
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
            "0.030967, 0.046845, 0.088061, 0.210889, 0.566744", \
            "0.030984, 0.046868, 0.088072, 0.210887, 0.566751", \
            "0.031576, 0.047262, 0.088234, 0.210905, 0.566747", \
            "0.035899, 0.050576, 0.090245, 0.211563, 0.56676", \
            "0.04176, 0.05528, 0.09266, 0.21252, 0.56736" \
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
            "0.081884, 0.096416, 0.129589, 0.216061, 0.455853", \
            "0.091909, 0.106418, 0.139593, 0.226142, 0.466089", \
            "0.120998, 0.135428, 0.168578, 0.25527, 0.49561", \
            "0.169879, 0.184899, 0.218572, 0.30561, 0.54633", \
            "0.22674, 0.24267, 0.27695, 0.36391, 0.60527" \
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
            "0.030963, 0.046841, 0.088057, 0.210887, 0.566749", \
            "0.030981, 0.046863, 0.088069, 0.210885, 0.566743", \
            "0.031572, 0.047258, 0.08823, 0.210904, 0.566749", \
            "0.035897, 0.050572, 0.090239, 0.211563, 0.56676", \
            "0.04175, 0.05528, 0.09266, 0.21252, 0.56735" \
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
            "0.082082, 0.096618, 0.12979, 0.216261, 0.456055", \
            "0.092085, 0.106597, 0.139772, 0.226321, 0.466268", \
            "0.121163, 0.135592, 0.168743, 0.255436, 0.49577", \
            "0.170027, 0.185052, 0.218733, 0.30578, 0.54651", \
            "0.22689, 0.24281, 0.2771, 0.36407, 0.60545" \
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
            "0.030968, 0.046843, 0.088058, 0.210886, 0.566747", \
            "0.030986, 0.046865, 0.08807, 0.210885, 0.566744", \
            "0.031571, 0.047259, 0.08823, 0.210904, 0.566754", \
            "0.035901, 0.050582, 0.090259, 0.211573, 0.56676", \
            "0.04176, 0.05528, 0.09267, 0.21254, 0.56738" \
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
            "0.081983, 0.096517, 0.12969, 0.216161, 0.455954", \
            "0.091997, 0.106508, 0.139682, 0.226231, 0.466178", \
            "0.12108, 0.13551, 0.168659, 0.255352, 0.49569", \
            "0.169952, 0.184975, 0.218652, 0.30569, 0.54642", \
            "0.22682, 0.24274, 0.27703, 0.36399, 0.60536" \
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
            "0.030966, 0.046841, 0.088058, 0.210887, 0.566748", \
            "0.030983, 0.046863, 0.088068, 0.210885, 0.566744", \
            "0.031571, 0.047257, 0.088229, 0.210904, 0.566748", \
            "0.035898, 0.050575, 0.090249, 0.211564, 0.56676", \
            "0.04176, 0.05528, 0.09267, 0.21252, 0.56736" \
          );
        }
      }
    }
  }
}
