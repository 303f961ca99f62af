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
            "-0.037, -0.208" \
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
      capacitance : 0.000914;
      rise_capacitance : 0.000806;
      fall_capacitance : 0.000914;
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
            "-0.037, -0.208" \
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
      capacitance : 0.00084;
      rise_capacitance : 0.000731;
      fall_capacitance : 0.00084;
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
            "-0.037, -0.206" \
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
      capacitance : 0.000936;
      rise_capacitance : 0.000825;
      fall_capacitance : 0.000936;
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
            "-0.037, -0.208" \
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
            "0.030672, 0.030166, 0.030674, 0.034663, 0.041689" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034888, 0.034465, 0.03414, 0.034127, 0.034595" \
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
            "-0.002996, -0.002996, -0.002996, -0.002996, -0.002994" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003362, 0.003249, 0.003184, 0.003156, 0.003139" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.078421;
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
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.028323, 0.032131, 0.042035, 0.070685, 0.152432", \
            "0.028235, 0.032003, 0.041908, 0.070637, 0.152553", \
            "0.02892, 0.032712, 0.042725, 0.07161, 0.153849", \
            "0.032449, 0.036252, 0.04633, 0.075266, 0.157728", \
            "0.038794, 0.042543, 0.052593, 0.081556, 0.163991" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "-0.001291, -0.005152, -0.015349, -0.044536, -0.127182", \
            "-0.001289, -0.005151, -0.01535, -0.044534, -0.12718", \
            "-0.001288, -0.005151, -0.015352, -0.044534, -0.127178", \
            "-0.001289, -0.005151, -0.015349, -0.044534, -0.127176", \
            "-0.001291, -0.00515, -0.015351, -0.044535, -0.127174" \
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
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.030218, 0.034187, 0.044538, 0.073699, 0.155347", \
            "0.030653, 0.03461, 0.044958, 0.074188, 0.156027", \
            "0.033324, 0.037228, 0.047546, 0.076844, 0.159087", \
            "0.039348, 0.04316, 0.053373, 0.082639, 0.165241", \
            "0.048298, 0.05202, 0.062088, 0.091247, 0.173913" \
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
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.030093, 0.034058, 0.044413, 0.073576, 0.155221", \
            "0.030526, 0.034483, 0.044832, 0.074059, 0.155901", \
            "0.033196, 0.037099, 0.047418, 0.076715, 0.158957", \
            "0.039217, 0.043031, 0.053241, 0.082507, 0.165109", \
            "0.048168, 0.051889, 0.061958, 0.091118, 0.173783" \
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
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.030222, 0.034189, 0.044542, 0.073704, 0.155352", \
            "0.030645, 0.034602, 0.04495, 0.074178, 0.15602", \
            "0.033302, 0.037207, 0.047524, 0.076823, 0.159063", \
            "0.039319, 0.043132, 0.053343, 0.082608, 0.165214", \
            "0.048266, 0.051987, 0.062056, 0.091215, 0.173882" \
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
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.030098, 0.034066, 0.044418, 0.07358, 0.155228", \
            "0.030525, 0.03448, 0.044831, 0.07406, 0.155899", \
            "0.033187, 0.037091, 0.047409, 0.076708, 0.15895", \
            "0.039205, 0.043019, 0.05323, 0.082495, 0.165099", \
            "0.048155, 0.051876, 0.061944, 0.091104, 0.173772" \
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
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.091797, 0.105891, 0.137904, 0.22271, 0.462745", \
            "0.100376, 0.114371, 0.146411, 0.231336, 0.471455", \
            "0.119878, 0.134224, 0.166746, 0.252031, 0.492326", \
            "0.154181, 0.170233, 0.20436, 0.29028, 0.530723", \
            "0.192488, 0.210648, 0.24662, 0.333481, 0.57411" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.021057, 0.034213, 0.068892, 0.167279, 0.445353", \
            "0.031881, 0.045101, 0.079887, 0.178344, 0.456403", \
            "0.04815, 0.069685, 0.108914, 0.207211, 0.485257", \
            "0.060693, 0.096397, 0.159064, 0.272137, 0.549547", \
            "0.058477, 0.112107, 0.204357, 0.364437, 0.657217" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.031117, 0.047157, 0.088447, 0.210677, 0.566297", \
            "0.031176, 0.047268, 0.088553, 0.21058, 0.566269", \
            "0.03298, 0.048333, 0.088893, 0.210825, 0.566371", \
            "0.033345, 0.048881, 0.08891, 0.210248, 0.56624", \
            "0.0382, 0.052779, 0.09055, 0.209531, 0.565122" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.018132, 0.035282, 0.081184, 0.213061, 0.585803", \
            "0.020713, 0.035907, 0.081358, 0.213372, 0.585788", \
            "0.034653, 0.050671, 0.086933, 0.213437, 0.585776", \
            "0.058838, 0.081651, 0.124562, 0.228037, 0.58583", \
            "0.09209, 0.1237, 0.18054, 0.29107, 0.59943" \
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
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.081875, 0.096421, 0.129543, 0.2156, 0.455424", \
            "0.09191, 0.106422, 0.139551, 0.225683, 0.465653", \
            "0.120987, 0.135429, 0.168532, 0.254803, 0.49516", \
            "0.169851, 0.184888, 0.218521, 0.30513, 0.54587", \
            "0.22668, 0.24262, 0.27685, 0.36339, 0.60477" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.031006, 0.046899, 0.088017, 0.210462, 0.566368", \
            "0.031038, 0.046935, 0.088107, 0.210416, 0.566366", \
            "0.031591, 0.047326, 0.088225, 0.210581, 0.56637", \
            "0.035966, 0.050627, 0.090261, 0.211278, 0.56638", \
            "0.04195, 0.05538, 0.09267, 0.21207, 0.56698" \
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
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.08188, 0.096417, 0.12954, 0.215593, 0.455416", \
            "0.091902, 0.106426, 0.139551, 0.225684, 0.465653", \
            "0.121001, 0.135431, 0.16853, 0.254801, 0.49516", \
            "0.169864, 0.184891, 0.218518, 0.30513, 0.54587", \
            "0.22668, 0.24262, 0.27686, 0.36339, 0.60475" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.030988, 0.046899, 0.088009, 0.210545, 0.566337", \
            "0.031021, 0.046908, 0.088026, 0.210609, 0.566083", \
            "0.031599, 0.047284, 0.088218, 0.210616, 0.566382", \
            "0.036013, 0.050664, 0.090225, 0.211277, 0.56633", \
            "0.04195, 0.05539, 0.0927, 0.21214, 0.56695" \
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
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.082079, 0.096619, 0.129739, 0.215791, 0.455605", \
            "0.092082, 0.106606, 0.139729, 0.225861, 0.465831", \
            "0.121152, 0.135596, 0.168695, 0.254966, 0.49531", \
            "0.170002, 0.185045, 0.218682, 0.3053, 0.54605", \
            "0.22682, 0.24276, 0.277, 0.36355, 0.60493" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.031014, 0.046897, 0.088015, 0.210215, 0.566304", \
            "0.031016, 0.046914, 0.088013, 0.210634, 0.566133", \
            "0.031603, 0.047318, 0.088249, 0.210612, 0.566319", \
            "0.036074, 0.050677, 0.090244, 0.211112, 0.56619", \
            "0.04196, 0.05539, 0.0927, 0.21214, 0.56698" \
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
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.081973, 0.09652, 0.129642, 0.21569, 0.455515", \
            "0.09199, 0.106515, 0.13964, 0.225773, 0.465736", \
            "0.121078, 0.135514, 0.16861, 0.254881, 0.49524", \
            "0.169937, 0.184967, 0.218595, 0.30521, 0.54594", \
            "0.22675, 0.24269, 0.27693, 0.36347, 0.60485" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000784, 0.00314, 0.00941, 0.0274, 0.0784" \
          );
          values ( \
            "0.031, 0.046898, 0.088032, 0.21035, 0.56633", \
            "0.03103, 0.046926, 0.088015, 0.210411, 0.566265", \
            "0.031609, 0.047306, 0.088212, 0.210624, 0.566331", \
            "0.036023, 0.050642, 0.090216, 0.211148, 0.56633", \
            "0.04195, 0.05539, 0.09271, 0.21204, 0.56681" \
          );
        }
      }
    }
  }
}
