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
            "0.071048, 0.075554, 0.087497, 0.121892, 0.219515", \
            "0.071077, 0.075554, 0.087452, 0.121814, 0.219481", \
            "0.07428, 0.078723, 0.0906, 0.125031, 0.222818", \
            "0.085071, 0.089403, 0.101058, 0.135178, 0.23269", \
            "0.102539, 0.106714, 0.118029, 0.151546, 0.248385" \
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
            "0.026032, 0.021374, 0.009113, -0.025926, -0.124416", \
            "0.026082, 0.021414, 0.009135, -0.025911, -0.124412", \
            "0.026164, 0.021488, 0.009194, -0.025879, -0.124397", \
            "0.026275, 0.021588, 0.009276, -0.025818, -0.124366", \
            "0.026382, 0.021684, 0.009366, -0.025751, -0.124326" \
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
            "0.074112, 0.078727, 0.090986, 0.126184, 0.224892", \
            "0.074743, 0.079346, 0.091582, 0.126768, 0.225515", \
            "0.079191, 0.083722, 0.095821, 0.130826, 0.229553", \
            "0.091339, 0.095687, 0.107395, 0.14173, 0.239851", \
            "0.109348, 0.11352, 0.124824, 0.15834, 0.255402" \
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
            "0.073988, 0.078603, 0.09086, 0.126061, 0.224768", \
            "0.074622, 0.079225, 0.091461, 0.126645, 0.225394", \
            "0.079078, 0.083609, 0.095706, 0.130713, 0.22944", \
            "0.091233, 0.095582, 0.107289, 0.141622, 0.239744", \
            "0.109245, 0.113417, 0.124721, 0.158237, 0.255297" \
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
            "0.074126, 0.078739, 0.090997, 0.1262, 0.224904", \
            "0.074754, 0.079357, 0.091592, 0.126779, 0.225524", \
            "0.079199, 0.08373, 0.095829, 0.130835, 0.229561", \
            "0.091346, 0.095694, 0.107401, 0.141737, 0.239858", \
            "0.109356, 0.113525, 0.12483, 0.158347, 0.255409" \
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
            "0.073981, 0.078597, 0.090854, 0.126054, 0.22476", \
            "0.07461, 0.079214, 0.091452, 0.126636, 0.225383", \
            "0.079062, 0.083591, 0.095688, 0.130695, 0.229422", \
            "0.091209, 0.095558, 0.107266, 0.141599, 0.239721", \
            "0.109222, 0.113392, 0.124694, 0.158212, 0.255272" \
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
            "0.099994, 0.104203, 0.11462, 0.141654, 0.211627", \
            "0.10653, 0.110733, 0.121134, 0.148163, 0.218176", \
            "0.128567, 0.132807, 0.143265, 0.170412, 0.240515", \
            "0.168829, 0.173234, 0.183989, 0.211484, 0.281808", \
            "0.213752, 0.218388, 0.229518, 0.257414, 0.32773" \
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
            "0.023099, 0.027075, 0.037545, 0.067204, 0.14888", \
            "0.031469, 0.035484, 0.045916, 0.075636, 0.157436", \
            "0.040621, 0.047494, 0.063189, 0.097833, 0.179553", \
            "0.034743, 0.04586, 0.071036, 0.125536, 0.229107", \
            "0.000497, 0.016837, 0.053557, 0.132077, 0.278577" \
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
            "0.041072, 0.045491, 0.056929, 0.089418, 0.185837", \
            "0.041165, 0.045596, 0.057024, 0.089505, 0.185879", \
            "0.042363, 0.046623, 0.057787, 0.089831, 0.185954", \
            "0.044038, 0.048353, 0.059402, 0.091235, 0.186605", \
            "0.048575, 0.052639, 0.062982, 0.092778, 0.186564" \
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
            "0.027247, 0.032402, 0.046052, 0.084927, 0.193545", \
            "0.029934, 0.034328, 0.046738, 0.08508, 0.193734", \
            "0.047267, 0.051892, 0.063128, 0.093344, 0.194028", \
            "0.077418, 0.083849, 0.099116, 0.135308, 0.219797", \
            "0.11774, 0.12635, 0.14661, 0.19395, 0.29349" \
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
            "0.104375, 0.108656, 0.119251, 0.146737, 0.217336", \
            "0.114154, 0.118421, 0.129008, 0.156493, 0.227117", \
            "0.142698, 0.146936, 0.157451, 0.184844, 0.255464", \
            "0.197437, 0.2018, 0.212499, 0.239983, 0.31032", \
            "0.26155, 0.26622, 0.27746, 0.3056, 0.37593" \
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
            "0.040928, 0.04531, 0.056649, 0.089081, 0.185695", \
            "0.040941, 0.045322, 0.056659, 0.089124, 0.185653", \
            "0.041219, 0.045571, 0.056905, 0.089275, 0.185731", \
            "0.046217, 0.050347, 0.060933, 0.091654, 0.186332", \
            "0.05301, 0.05709, 0.0674, 0.09648, 0.18833" \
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
            "0.10429, 0.108572, 0.119167, 0.146655, 0.21725", \
            "0.114053, 0.11833, 0.128927, 0.156411, 0.227032", \
            "0.142629, 0.146854, 0.157376, 0.184769, 0.255386", \
            "0.197371, 0.201733, 0.212427, 0.239912, 0.31026", \
            "0.26148, 0.26615, 0.27739, 0.30553, 0.37586" \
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
            "0.040929, 0.045314, 0.056645, 0.089123, 0.185666", \
            "0.040944, 0.045325, 0.056647, 0.089131, 0.185647", \
            "0.041217, 0.045596, 0.056892, 0.089277, 0.185736", \
            "0.046237, 0.05034, 0.060906, 0.091641, 0.186356", \
            "0.05299, 0.05709, 0.0674, 0.0965, 0.18833" \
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
            "0.104404, 0.10868, 0.119277, 0.146763, 0.217369", \
            "0.11416, 0.118443, 0.12903, 0.156516, 0.227148", \
            "0.142725, 0.14696, 0.157471, 0.184865, 0.255487", \
            "0.197451, 0.201811, 0.212514, 0.240001, 0.31035", \
            "0.26155, 0.26623, 0.27747, 0.30561, 0.37595" \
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
            "0.040937, 0.045315, 0.056648, 0.089118, 0.185678", \
            "0.040942, 0.045304, 0.056665, 0.089101, 0.185697", \
            "0.041215, 0.045576, 0.056895, 0.089281, 0.185736", \
            "0.04622, 0.050361, 0.060943, 0.09165, 0.186396", \
            "0.053, 0.05709, 0.0674, 0.09649, 0.18833" \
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
            "0.104378, 0.108655, 0.119248, 0.146736, 0.217334", \
            "0.114142, 0.118405, 0.128999, 0.156485, 0.227114", \
            "0.142694, 0.146932, 0.157442, 0.184838, 0.255451", \
            "0.197427, 0.201789, 0.212491, 0.239977, 0.31033", \
            "0.26154, 0.26621, 0.27745, 0.3056, 0.37593" \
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
            "0.040933, 0.045296, 0.056639, 0.089114, 0.185698", \
            "0.040945, 0.045324, 0.05666, 0.089101, 0.185695", \
            "0.041211, 0.045573, 0.056912, 0.089285, 0.18573", \
            "0.046221, 0.050352, 0.060916, 0.091665, 0.186401", \
            "0.053, 0.05709, 0.0674, 0.0965, 0.18834" \
          );
        }
      }
    }
  }
}
