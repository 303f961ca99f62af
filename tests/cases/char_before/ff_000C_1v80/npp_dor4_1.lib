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
      fall_capacitance : 0.001141;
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
            "-0.059, -0.114", \
            "0.049, -0.191" \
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
            "0.112, 0.3", \
            "0.169, 0.342" \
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
            "0.108, 0.19", \
            "0.299, 0.336" \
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
            "-0.064, -0.126", \
            "-0.118, -0.172" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001264;
      rise_capacitance : 0.001264;
      fall_capacitance : 0.001244;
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
            "-0.059, -0.114", \
            "0.049, -0.191" \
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
            "0.113, 0.3", \
            "0.169, 0.342" \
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
            "0.108, 0.19", \
            "0.299, 0.336" \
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
            "-0.064, -0.126", \
            "-0.118, -0.172" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001183;
      rise_capacitance : 0.001183;
      fall_capacitance : 0.001161;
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
            "-0.059, -0.114", \
            "0.049, -0.191" \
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
            "0.112, 0.3", \
            "0.169, 0.342" \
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
            "0.108, 0.19", \
            "0.299, 0.336" \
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
            "-0.064, -0.126", \
            "-0.118, -0.172" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.001286;
      rise_capacitance : 0.001286;
      fall_capacitance : 0.001266;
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
            "-0.059, -0.114", \
            "0.049, -0.191" \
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
            "0.112, 0.3", \
            "0.169, 0.342" \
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
            "0.108, 0.19", \
            "0.299, 0.336" \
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
            "-0.064, -0.126", \
            "-0.118, -0.172" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005201;
      rise_capacitance : 0.005028;
      fall_capacitance : 0.005201;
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
            "0.081847, 0.08108, 0.089204, 0.106715, 0.127935" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.039531, 0.038388, 0.037603, 0.03795, 0.039901" \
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
            "-0.00142, -0.001414, -0.00141, -0.001403, -0.001394" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008422, 0.007593, 0.007035, 0.006804, 0.006703" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.093417;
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
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.071036, 0.075545, 0.087491, 0.121888, 0.219517", \
            "0.071073, 0.075548, 0.087445, 0.121813, 0.219481", \
            "0.074266, 0.078713, 0.09059, 0.125021, 0.222814", \
            "0.085061, 0.089392, 0.101045, 0.135166, 0.232687", \
            "0.102519, 0.106698, 0.118015, 0.15153, 0.248374" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.026026, 0.021369, 0.009107, -0.025928, -0.124421", \
            "0.02608, 0.021413, 0.009137, -0.025911, -0.124412", \
            "0.026165, 0.021487, 0.009193, -0.025878, -0.124397", \
            "0.026276, 0.021589, 0.009278, -0.025821, -0.124367", \
            "0.026382, 0.02169, 0.009367, -0.025753, -0.124325" \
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
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.074107, 0.078721, 0.090979, 0.126182, 0.224897", \
            "0.074738, 0.079339, 0.091577, 0.126764, 0.225518", \
            "0.079181, 0.08371, 0.095809, 0.130819, 0.229555", \
            "0.091333, 0.095681, 0.107389, 0.141723, 0.239854", \
            "0.109339, 0.113514, 0.12482, 0.158332, 0.255403" \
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
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.073982, 0.078596, 0.090855, 0.126057, 0.224773", \
            "0.074617, 0.079218, 0.091456, 0.126643, 0.225398", \
            "0.079068, 0.083596, 0.095695, 0.130704, 0.22944", \
            "0.091227, 0.095575, 0.107282, 0.141617, 0.239748", \
            "0.109236, 0.113411, 0.124717, 0.15823, 0.255299" \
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
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.074119, 0.078733, 0.090991, 0.126194, 0.22491", \
            "0.074748, 0.079349, 0.091588, 0.126774, 0.225529", \
            "0.07919, 0.083719, 0.095817, 0.130826, 0.229562", \
            "0.09134, 0.095688, 0.107395, 0.14173, 0.239861", \
            "0.109346, 0.113521, 0.124826, 0.15834, 0.255409" \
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
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.073976, 0.078591, 0.090849, 0.126051, 0.224768", \
            "0.074606, 0.079207, 0.091445, 0.126632, 0.225387", \
            "0.07905, 0.083578, 0.095677, 0.130688, 0.229422", \
            "0.091204, 0.095552, 0.107259, 0.141593, 0.239725", \
            "0.109212, 0.113386, 0.124692, 0.158205, 0.255274" \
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
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.099994, 0.104208, 0.114619, 0.141653, 0.211625", \
            "0.106526, 0.110729, 0.121118, 0.148147, 0.218146", \
            "0.128578, 0.132808, 0.14326, 0.170407, 0.240504", \
            "0.168853, 0.173248, 0.18399, 0.211484, 0.281801", \
            "0.213806, 0.218433, 0.229545, 0.257441, 0.327755" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.023095, 0.027066, 0.037533, 0.067185, 0.148847", \
            "0.031467, 0.035487, 0.045911, 0.075625, 0.157418", \
            "0.04063, 0.047502, 0.063196, 0.097834, 0.179539", \
            "0.034763, 0.045886, 0.071056, 0.125558, 0.229117", \
            "0.000537, 0.016887, 0.053597, 0.132127, 0.278627" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.041057, 0.045462, 0.056885, 0.0894, 0.18579", \
            "0.041149, 0.045562, 0.056977, 0.089459, 0.185804", \
            "0.042347, 0.04661, 0.057744, 0.089811, 0.185883", \
            "0.044002, 0.048299, 0.059355, 0.091185, 0.186574", \
            "0.048524, 0.052586, 0.062919, 0.092716, 0.186507" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.027242, 0.032394, 0.046012, 0.084852, 0.193465", \
            "0.029929, 0.034313, 0.046696, 0.085037, 0.193637", \
            "0.047209, 0.051829, 0.063037, 0.093247, 0.193929", \
            "0.07734, 0.083776, 0.099036, 0.135124, 0.219546", \
            "0.11761, 0.12618, 0.14648, 0.19376, 0.29317" \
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
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.104383, 0.10866, 0.119249, 0.146733, 0.217317", \
            "0.114143, 0.118416, 0.129002, 0.156484, 0.2271", \
            "0.142707, 0.146939, 0.15745, 0.184842, 0.255452", \
            "0.197468, 0.201819, 0.21251, 0.239988, 0.31033", \
            "0.2616, 0.26625, 0.27749, 0.30563, 0.37596" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.040914, 0.045279, 0.056602, 0.089058, 0.18562", \
            "0.040926, 0.045288, 0.056616, 0.089066, 0.185619", \
            "0.041201, 0.045559, 0.056862, 0.089217, 0.185658", \
            "0.046188, 0.050297, 0.060879, 0.091605, 0.186316", \
            "0.05296, 0.05705, 0.06734, 0.0964, 0.18826" \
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
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.104296, 0.108573, 0.119164, 0.14665, 0.217235", \
            "0.114058, 0.11833, 0.128918, 0.156401, 0.227019", \
            "0.142629, 0.146861, 0.157373, 0.184767, 0.255377", \
            "0.197394, 0.201747, 0.212438, 0.239917, 0.31026", \
            "0.26153, 0.26618, 0.27743, 0.30557, 0.3759" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.040919, 0.045282, 0.056608, 0.089063, 0.185623", \
            "0.040929, 0.04529, 0.05662, 0.089071, 0.185621", \
            "0.041204, 0.045563, 0.056867, 0.089222, 0.185661", \
            "0.046189, 0.050302, 0.060882, 0.091606, 0.186317", \
            "0.05295, 0.05706, 0.06733, 0.09641, 0.18825" \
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
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.104406, 0.108683, 0.119273, 0.14676, 0.217345", \
            "0.114163, 0.118436, 0.129024, 0.156508, 0.227125", \
            "0.142725, 0.146957, 0.15747, 0.184863, 0.255475", \
            "0.197482, 0.201833, 0.212525, 0.240007, 0.31035", \
            "0.26161, 0.26626, 0.27751, 0.30565, 0.37598" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.040917, 0.045283, 0.056606, 0.089063, 0.185623", \
            "0.040929, 0.045293, 0.05662, 0.089071, 0.185622", \
            "0.041205, 0.045564, 0.056867, 0.089223, 0.185661", \
            "0.046192, 0.050302, 0.060884, 0.091613, 0.186318", \
            "0.05296, 0.05706, 0.06734, 0.09641, 0.18826" \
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
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.104378, 0.108655, 0.119245, 0.146731, 0.217317", \
            "0.114132, 0.118405, 0.128993, 0.156477, 0.227094", \
            "0.142697, 0.146929, 0.157441, 0.184835, 0.255446", \
            "0.197457, 0.201809, 0.212501, 0.239982, 0.31033", \
            "0.26159, 0.26624, 0.27748, 0.30563, 0.37596" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000934, 0.00374, 0.0112, 0.0327, 0.0934" \
          );
          values ( \
            "0.040917, 0.045282, 0.056606, 0.089064, 0.185622", \
            "0.040929, 0.045291, 0.05662, 0.089071, 0.185622", \
            "0.041204, 0.045563, 0.056866, 0.089222, 0.185661", \
            "0.046192, 0.050302, 0.060885, 0.091612, 0.186323", \
            "0.05296, 0.05706, 0.06734, 0.09641, 0.18826" \
          );
        }
      }
    }
  }
}
