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
    cell_leakage_power : 1.52821;
    leakage_power () {
      value : 1.23608;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.22042;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.61964;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.22041;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.61962;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.23608;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.036729;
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
      capacitance : 0.000909;
      rise_capacitance : 0.000843;
      fall_capacitance : 0.000909;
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
            "-0.122, -0.233", \
            "-0.079, -0.204" \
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
            "0.241, 0.396", \
            "0.3, 0.444" \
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
            "0.213, 0.328", \
            "0.321, 0.413" \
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
            "-0.107, -0.201", \
            "-0.15, -0.23" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000883;
      rise_capacitance : 0.00078;
      fall_capacitance : 0.000883;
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
            "-0.122, -0.233", \
            "-0.077, -0.202" \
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
            "0.238, 0.395", \
            "0.298, 0.442" \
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
            "0.213, 0.329", \
            "0.322, 0.414" \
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
            "-0.108, -0.201", \
            "-0.151, -0.231" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000764;
      rise_capacitance : 0.000738;
      fall_capacitance : 0.000764;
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
            "-0.095, -0.183", \
            "-0.048, -0.144" \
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
            "0.235, 0.383", \
            "0.293, 0.433" \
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
            "0.221, 0.314", \
            "0.33, 0.404" \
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
            "-0.115, -0.189", \
            "-0.159, -0.225" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000938;
      rise_capacitance : 0.000892;
      fall_capacitance : 0.000938;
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
            "-0.096, -0.182", \
            "-0.046, -0.143" \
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
            "0.234, 0.382", \
            "0.291, 0.433" \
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
            "0.221, 0.314", \
            "0.331, 0.404" \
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
            "-0.116, -0.189", \
            "-0.16, -0.225" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004955;
      rise_capacitance : 0.004955;
      fall_capacitance : 0.0049;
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
            "0.080988, 0.079685, 0.075242, 0.073935, 0.079926" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.04483, 0.044486, 0.044085, 0.043851, 0.04394" \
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
            "-0.003631, -0.00363, -0.00363, -0.003629, -0.003628" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00605, 0.00556, 0.004953, 0.004601, 0.004445" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.038682;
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
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.063681, 0.066186, 0.072061, 0.08697, 0.127575", \
            "0.065386, 0.067371, 0.072523, 0.086924, 0.1274", \
            "0.065973, 0.067842, 0.072799, 0.086984, 0.127344", \
            "0.067317, 0.069175, 0.074117, 0.088312, 0.128788", \
            "0.071764, 0.073616, 0.078545, 0.092732, 0.133238" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.021402, 0.019501, 0.01446, 4e-05, -0.040882", \
            "0.021445, 0.019539, 0.014488, 5.6e-05, -0.040875", \
            "0.021498, 0.019589, 0.01453, 8.4e-05, -0.040859", \
            "0.021548, 0.019637, 0.014576, 0.000123, -0.040831", \
            "0.021593, 0.019682, 0.014619, 0.000162, -0.040799" \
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
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.06678, 0.069022, 0.074583, 0.089502, 0.130786", \
            "0.068019, 0.069992, 0.075167, 0.089794, 0.131004", \
            "0.069786, 0.071692, 0.076756, 0.091267, 0.132431", \
            "0.075925, 0.077804, 0.082805, 0.097187, 0.138199", \
            "0.086568, 0.088413, 0.093331, 0.107524, 0.148229" \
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
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.067015, 0.069266, 0.07484, 0.089767, 0.131055", \
            "0.068253, 0.070228, 0.075404, 0.090033, 0.131245", \
            "0.069983, 0.071889, 0.076953, 0.091465, 0.132629", \
            "0.076092, 0.077971, 0.082972, 0.097355, 0.138368", \
            "0.086722, 0.088567, 0.093485, 0.107678, 0.148382" \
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
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.066747, 0.069084, 0.074775, 0.089781, 0.131094", \
            "0.068186, 0.070172, 0.075365, 0.090007, 0.131227", \
            "0.069513, 0.07142, 0.076487, 0.091004, 0.132173", \
            "0.073874, 0.075758, 0.080771, 0.095181, 0.136233", \
            "0.081829, 0.083686, 0.088632, 0.102891, 0.143709" \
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
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.066462, 0.068806, 0.074506, 0.089518, 0.130833", \
            "0.067905, 0.069892, 0.075086, 0.089731, 0.130952", \
            "0.069216, 0.071123, 0.076189, 0.090707, 0.131876", \
            "0.07356, 0.075443, 0.080456, 0.094866, 0.135918", \
            "0.081501, 0.083357, 0.088303, 0.102562, 0.143381" \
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
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.245117, 0.249071, 0.259193, 0.286025, 0.354799", \
            "0.253556, 0.257508, 0.267624, 0.294449, 0.363238", \
            "0.271196, 0.275125, 0.285192, 0.311934, 0.380687", \
            "0.308778, 0.312765, 0.322968, 0.350002, 0.41916", \
            "0.364803, 0.369007, 0.379711, 0.407741, 0.47804" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.042803, 0.045822, 0.053826, 0.076675, 0.141257", \
            "0.053866, 0.056888, 0.0649, 0.087774, 0.152411", \
            "0.08187, 0.085478, 0.094432, 0.117462, 0.18205", \
            "0.117258, 0.123131, 0.137624, 0.172977, 0.248557", \
            "0.143587, 0.152287, 0.173657, 0.225347, 0.334037" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.09329, 0.097364, 0.108087, 0.138607, 0.226999", \
            "0.093315, 0.09739, 0.108118, 0.138637, 0.227012", \
            "0.093599, 0.097681, 0.108419, 0.138923, 0.227177", \
            "0.096454, 0.100357, 0.110689, 0.140455, 0.227833", \
            "0.096432, 0.100483, 0.111096, 0.141191, 0.228621" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.053641, 0.057609, 0.06817, 0.098516, 0.185042", \
            "0.053744, 0.057698, 0.06828, 0.098647, 0.185162", \
            "0.066217, 0.069134, 0.077258, 0.102868, 0.185241", \
            "0.103862, 0.107382, 0.116362, 0.139941, 0.204872", \
            "0.15486, 0.15939, 0.17088, 0.20063, 0.27127" \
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
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.221526, 0.225513, 0.235735, 0.262912, 0.332608", \
            "0.231163, 0.23515, 0.24537, 0.272547, 0.342268", \
            "0.260775, 0.264757, 0.274967, 0.302126, 0.371869", \
            "0.33575, 0.33971, 0.34986, 0.3769, 0.44652", \
            "0.44853, 0.45251, 0.46271, 0.48983, 0.55939" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.09318, 0.09723, 0.107895, 0.138257, 0.226534", \
            "0.093183, 0.097235, 0.1079, 0.138264, 0.226531", \
            "0.093228, 0.097282, 0.107949, 0.138314, 0.226551", \
            "0.093764, 0.097812, 0.10845, 0.13875, 0.22681", \
            "0.0976, 0.10155, 0.11193, 0.14158, 0.22842" \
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
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.222605, 0.226592, 0.236814, 0.263991, 0.333687", \
            "0.232152, 0.236139, 0.246359, 0.273536, 0.343257", \
            "0.261618, 0.2656, 0.275809, 0.302968, 0.372712", \
            "0.33652, 0.34047, 0.35062, 0.37767, 0.44728", \
            "0.44925, 0.45323, 0.46344, 0.49058, 0.56016" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.093175, 0.097225, 0.10789, 0.138253, 0.226532", \
            "0.09318, 0.097231, 0.107895, 0.13826, 0.226528", \
            "0.093222, 0.097278, 0.107943, 0.13831, 0.226546", \
            "0.093762, 0.09781, 0.108448, 0.13874, 0.2268", \
            "0.09766, 0.10159, 0.11199, 0.14165, 0.22848" \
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
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.231384, 0.23537, 0.245589, 0.272761, 0.34245", \
            "0.240197, 0.244183, 0.254403, 0.281578, 0.351296", \
            "0.263833, 0.267816, 0.278029, 0.305192, 0.374936", \
            "0.32194, 0.32591, 0.33608, 0.36317, 0.43284", \
            "0.40984, 0.41388, 0.42419, 0.45155, 0.52149" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.093163, 0.097211, 0.107875, 0.138233, 0.226497", \
            "0.093177, 0.097228, 0.107891, 0.13825, 0.226512", \
            "0.093217, 0.097269, 0.107934, 0.138292, 0.226526", \
            "0.093873, 0.097895, 0.1085, 0.138742, 0.22676", \
            "0.09805, 0.10199, 0.11237, 0.14202, 0.22872" \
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
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.231989, 0.235975, 0.246193, 0.273365, 0.343054", \
            "0.240771, 0.244757, 0.254976, 0.28215, 0.351869", \
            "0.264352, 0.268335, 0.278547, 0.30571, 0.375454", \
            "0.32241, 0.32637, 0.33654, 0.36363, 0.4333", \
            "0.41022, 0.41426, 0.42458, 0.45194, 0.52191" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000387, 0.00155, 0.00464, 0.0135, 0.0387" \
          );
          values ( \
            "0.093154, 0.097207, 0.107868, 0.138228, 0.226493", \
            "0.093169, 0.097222, 0.107883, 0.138245, 0.226509", \
            "0.09321, 0.097263, 0.107927, 0.138286, 0.226525", \
            "0.09387, 0.097894, 0.108508, 0.138739, 0.22677", \
            "0.09809, 0.10203, 0.11241, 0.14206, 0.22878" \
          );
        }
      }
    }
  }
}
