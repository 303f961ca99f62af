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
    cell_leakage_power : 0.90486;
    leakage_power () {
      value : 1.34532;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 6.64573;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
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
      capacitance : 0.001163;
      rise_capacitance : 0.001163;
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
            "-0.059, -0.126", \
            "0.038, -0.195" \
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
            "0.11, 0.3", \
            "0.168, 0.343" \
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
            "0.109, 0.188", \
            "0.292, 0.336" \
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
            "-0.066, -0.129", \
            "-0.122, -0.182" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001264;
      rise_capacitance : 0.001264;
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
            "-0.06, -0.126", \
            "0.038, -0.195" \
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
            "0.111, 0.3", \
            "0.168, 0.343" \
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
            "0.108, 0.188", \
            "0.292, 0.336" \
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
            "-0.065, -0.129", \
            "-0.122, -0.182" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001183;
      rise_capacitance : 0.001183;
      fall_capacitance : 0.001162;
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
            "-0.059, -0.126", \
            "0.038, -0.193" \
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
            "0.11, 0.3", \
            "0.168, 0.343" \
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
            "0.109, 0.188", \
            "0.292, 0.336" \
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
            "-0.066, -0.129", \
            "-0.122, -0.182" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.001286;
      rise_capacitance : 0.001286;
      fall_capacitance : 0.001267;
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
            "-0.06, -0.126", \
            "0.038, -0.195" \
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
            "0.109, 0.3", \
            "0.168, 0.343" \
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
            "0.11, 0.188", \
            "0.292, 0.336" \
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
            "-0.065, -0.129", \
            "-0.122, -0.182" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005206;
      rise_capacitance : 0.005027;
      fall_capacitance : 0.005206;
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
            "0.080821, 0.080107, 0.088565, 0.106998, 0.128942" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.039558, 0.038399, 0.03761, 0.037961, 0.039911" \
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
            "-0.007452, -0.007448, -0.007446, -0.007441, -0.007433" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008429, 0.00759, 0.007019, 0.006791, 0.006685" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.091912;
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.071024, 0.075459, 0.087175, 0.12109, 0.217098", \
            "0.071053, 0.07546, 0.08713, 0.121017, 0.217062", \
            "0.074254, 0.078629, 0.090281, 0.124228, 0.220393", \
            "0.085047, 0.089311, 0.100748, 0.134384, 0.230275", \
            "0.102519, 0.106624, 0.11772, 0.150758, 0.245977" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.026057, 0.021473, 0.009442, -0.025109, -0.121984", \
            "0.026107, 0.021512, 0.009466, -0.025097, -0.121979", \
            "0.026189, 0.021587, 0.009521, -0.025063, -0.121964", \
            "0.0263, 0.021686, 0.009604, -0.025007, -0.121934", \
            "0.026408, 0.021785, 0.009693, -0.024938, -0.121891" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.074089, 0.078629, 0.090656, 0.125367, 0.22246", \
            "0.074718, 0.079249, 0.091256, 0.125951, 0.223081", \
            "0.079168, 0.083625, 0.095495, 0.130013, 0.227118", \
            "0.091316, 0.095593, 0.10708, 0.140927, 0.237422", \
            "0.109327, 0.113428, 0.124517, 0.157549, 0.252984" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.073964, 0.078504, 0.090531, 0.125241, 0.222334", \
            "0.074596, 0.079126, 0.091134, 0.12583, 0.222962", \
            "0.079054, 0.083513, 0.095381, 0.129899, 0.227005", \
            "0.091211, 0.095488, 0.106973, 0.140819, 0.237314", \
            "0.109223, 0.113327, 0.124415, 0.157447, 0.252883" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.0741, 0.078641, 0.090667, 0.125381, 0.222471", \
            "0.074727, 0.079258, 0.091266, 0.125962, 0.223092", \
            "0.079176, 0.083633, 0.095504, 0.130022, 0.227125", \
            "0.091323, 0.095601, 0.107086, 0.140933, 0.237428", \
            "0.109333, 0.113436, 0.124525, 0.157557, 0.252993" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.073957, 0.078499, 0.090527, 0.125235, 0.22233", \
            "0.074585, 0.079117, 0.091124, 0.125819, 0.22295", \
            "0.079036, 0.083493, 0.095364, 0.129881, 0.226987", \
            "0.091188, 0.095464, 0.10695, 0.140796, 0.237291", \
            "0.109198, 0.113302, 0.124391, 0.157423, 0.252856" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.099959, 0.104113, 0.114352, 0.141057, 0.209928", \
            "0.106507, 0.110646, 0.120864, 0.147562, 0.216467", \
            "0.128549, 0.132717, 0.142998, 0.169809, 0.238806", \
            "0.168806, 0.17314, 0.183712, 0.210881, 0.280096", \
            "0.213728, 0.218293, 0.229233, 0.256803, 0.326022" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.02308, 0.026992, 0.037264, 0.066515, 0.146879", \
            "0.031445, 0.035401, 0.04564, 0.074954, 0.155435", \
            "0.040582, 0.047353, 0.062805, 0.097133, 0.177548", \
            "0.03468, 0.045643, 0.07042, 0.12445, 0.226967", \
            "0.000397, 0.016517, 0.052667, 0.130517, 0.275597" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.041045, 0.045402, 0.056621, 0.088695, 0.183415", \
            "0.041141, 0.045501, 0.056724, 0.088716, 0.183408", \
            "0.042338, 0.046545, 0.057487, 0.089109, 0.183522", \
            "0.044024, 0.048251, 0.059126, 0.090467, 0.184213", \
            "0.048552, 0.052553, 0.062711, 0.092058, 0.184161" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.027219, 0.032314, 0.045683, 0.084013, 0.190847", \
            "0.02991, 0.034252, 0.046388, 0.084174, 0.191032", \
            "0.047241, 0.05178, 0.062818, 0.092572, 0.191463", \
            "0.077391, 0.083759, 0.098744, 0.134514, 0.217608", \
            "0.1177, 0.12616, 0.14614, 0.19296, 0.29131" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.104364, 0.108567, 0.118978, 0.146128, 0.215625", \
            "0.114128, 0.118325, 0.128734, 0.155885, 0.225401", \
            "0.142682, 0.146847, 0.157179, 0.184235, 0.253741", \
            "0.197413, 0.201708, 0.212225, 0.239377, 0.30862", \
            "0.26152, 0.26612, 0.27717, 0.30499, 0.37422" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.040907, 0.045218, 0.056345, 0.08834, 0.183251", \
            "0.040922, 0.045228, 0.056355, 0.088357, 0.183243", \
            "0.041196, 0.045482, 0.056604, 0.088495, 0.183229", \
            "0.046192, 0.050262, 0.060626, 0.090906, 0.183952", \
            "0.05296, 0.057, 0.06712, 0.0958, 0.18595" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.104271, 0.108482, 0.118893, 0.146044, 0.215541", \
            "0.114043, 0.118241, 0.128649, 0.155803, 0.225323", \
            "0.142603, 0.146778, 0.157104, 0.18416, 0.253665", \
            "0.197346, 0.201637, 0.212151, 0.239304, 0.30854", \
            "0.26145, 0.26604, 0.27711, 0.30492, 0.37416" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.040919, 0.045222, 0.056355, 0.088353, 0.183257", \
            "0.040923, 0.045232, 0.056359, 0.088361, 0.183214", \
            "0.041191, 0.045489, 0.05659, 0.088487, 0.183282", \
            "0.046214, 0.050267, 0.060674, 0.09093, 0.183959", \
            "0.05294, 0.05702, 0.06712, 0.09579, 0.18589" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.104374, 0.10859, 0.119004, 0.146155, 0.215655", \
            "0.114139, 0.118346, 0.128756, 0.155907, 0.225426", \
            "0.142708, 0.146873, 0.157199, 0.184256, 0.253771", \
            "0.197428, 0.201721, 0.212239, 0.239393, 0.30864", \
            "0.26152, 0.26612, 0.27718, 0.305, 0.37424" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.040907, 0.045222, 0.056353, 0.088338, 0.183255", \
            "0.040924, 0.04523, 0.05636, 0.088337, 0.183238", \
            "0.041202, 0.045482, 0.056613, 0.088501, 0.18326", \
            "0.0462, 0.050268, 0.060658, 0.090934, 0.183972", \
            "0.05294, 0.05702, 0.06712, 0.09579, 0.1859" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.104361, 0.108563, 0.118974, 0.146125, 0.215619", \
            "0.114119, 0.118315, 0.128725, 0.155876, 0.225395", \
            "0.142677, 0.146835, 0.157169, 0.184228, 0.253737", \
            "0.197406, 0.201698, 0.212212, 0.239368, 0.30862", \
            "0.2615, 0.26609, 0.27717, 0.30498, 0.37422" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.040914, 0.045221, 0.056348, 0.08832, 0.183214", \
            "0.040922, 0.045224, 0.056365, 0.088338, 0.183255", \
            "0.041199, 0.045495, 0.056613, 0.088487, 0.183295", \
            "0.046213, 0.05027, 0.060676, 0.090924, 0.183975", \
            "0.05295, 0.05702, 0.06713, 0.0958, 0.18596" \
          );
        }
      }
    }
  }
}
