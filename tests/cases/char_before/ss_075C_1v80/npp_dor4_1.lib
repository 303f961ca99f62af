library ("npp_dor4_1__ss_075C_1v80") {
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
  cell ("npp_dor4_1") {
    area : 31.9056;
    cell_leakage_power : 0.839935;
    leakage_power () {
      value : 1.23906;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 6.03016;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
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
      capacitance : 0.001127;
      rise_capacitance : 0.001127;
      fall_capacitance : 0.001105;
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
            "-0.008, -0.042", \
            "-0.183, -0.277" \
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
            "0.167, 0.347", \
            "0.266, 0.438" \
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
            "0.173, 0.287", \
            "0.355, 0.443" \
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
            "-0.108, -0.205", \
            "-0.194, -0.307" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001228;
      rise_capacitance : 0.001228;
      fall_capacitance : 0.001208;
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
            "-0.008, -0.042", \
            "-0.183, -0.277" \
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
            "0.167, 0.347", \
            "0.266, 0.438" \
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
            "0.173, 0.287", \
            "0.355, 0.443" \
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
            "-0.107, -0.205", \
            "-0.194, -0.307" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001147;
      rise_capacitance : 0.001147;
      fall_capacitance : 0.001125;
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
            "-0.008, -0.042", \
            "-0.183, -0.277" \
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
            "0.167, 0.347", \
            "0.265, 0.438" \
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
            "0.173, 0.287", \
            "0.355, 0.443" \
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
            "-0.108, -0.205", \
            "-0.194, -0.307" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.00125;
      rise_capacitance : 0.00125;
      fall_capacitance : 0.00123;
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
            "-0.008, -0.041", \
            "-0.183, -0.277" \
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
            "0.167, 0.347", \
            "0.265, 0.438" \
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
            "0.173, 0.287", \
            "0.355, 0.443" \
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
            "-0.108, -0.205", \
            "-0.194, -0.307" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005115;
      rise_capacitance : 0.004963;
      fall_capacitance : 0.005115;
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
            "0.087119, 0.085936, 0.090574, 0.107949, 0.129431" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.039394, 0.038701, 0.03774, 0.037236, 0.037429" \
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
            "-0.000819, -0.000813, -0.000806, -0.000797, -0.000784" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008427, 0.00785, 0.00722, 0.006893, 0.006754" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.049452;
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.07548, 0.077965, 0.0844, 0.102643, 0.154286", \
            "0.075406, 0.077803, 0.084146, 0.102335, 0.153971", \
            "0.077345, 0.079709, 0.086003, 0.104158, 0.155812", \
            "0.086467, 0.088803, 0.095045, 0.113141, 0.164779", \
            "0.1026, 0.104876, 0.11098, 0.128808, 0.180123" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.028723, 0.026278, 0.019799, 0.001253, -0.051039", \
            "0.028816, 0.026358, 0.019856, 0.001287, -0.051023", \
            "0.028949, 0.026477, 0.019952, 0.001349, -0.050989", \
            "0.029104, 0.026625, 0.020084, 0.001451, -0.050929", \
            "0.029247, 0.026764, 0.020215, 0.001561, -0.050851" \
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.078562, 0.081117, 0.087724, 0.106437, 0.158982", \
            "0.079072, 0.081533, 0.088049, 0.106722, 0.159277", \
            "0.081367, 0.083794, 0.090258, 0.10887, 0.161432", \
            "0.090566, 0.092938, 0.099275, 0.117644, 0.169963", \
            "0.106336, 0.108632, 0.11479, 0.13277, 0.184519" \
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.078437, 0.080991, 0.087599, 0.106312, 0.158856", \
            "0.07895, 0.081411, 0.087927, 0.106599, 0.159155", \
            "0.081253, 0.08368, 0.090143, 0.108756, 0.161316", \
            "0.090462, 0.092833, 0.09917, 0.117539, 0.169857", \
            "0.106236, 0.108533, 0.11469, 0.13267, 0.184418" \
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.078573, 0.081128, 0.087736, 0.106449, 0.158993", \
            "0.079082, 0.081543, 0.088059, 0.106731, 0.159288", \
            "0.081375, 0.083802, 0.090265, 0.108878, 0.161439", \
            "0.090573, 0.092944, 0.099281, 0.117651, 0.169968", \
            "0.106341, 0.108638, 0.114796, 0.132775, 0.184524" \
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.07843, 0.080985, 0.087592, 0.106306, 0.158851", \
            "0.078938, 0.081399, 0.087915, 0.106588, 0.159144", \
            "0.081234, 0.083661, 0.090124, 0.108737, 0.161298", \
            "0.090436, 0.092808, 0.099145, 0.117514, 0.169832", \
            "0.106208, 0.108505, 0.114662, 0.132642, 0.184391" \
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.158749, 0.161799, 0.169445, 0.189128, 0.236636", \
            "0.166485, 0.169533, 0.177175, 0.196856, 0.24438", \
            "0.19395, 0.196993, 0.204635, 0.224333, 0.271913", \
            "0.263652, 0.26676, 0.274535, 0.294448, 0.342236", \
            "0.363519, 0.366736, 0.374759, 0.39518, 0.443671" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.036425, 0.039882, 0.04903, 0.075002, 0.146656", \
            "0.046118, 0.049581, 0.058751, 0.084817, 0.156634", \
            "0.067502, 0.072082, 0.083256, 0.110414, 0.182267", \
            "0.086275, 0.093566, 0.111235, 0.15318, 0.239637", \
            "0.088267, 0.098887, 0.124497, 0.184707, 0.306867" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.056982, 0.059745, 0.066883, 0.086515, 0.141516", \
            "0.057051, 0.059815, 0.066954, 0.086576, 0.141544", \
            "0.057373, 0.060128, 0.06724, 0.086783, 0.141628", \
            "0.059772, 0.062466, 0.069404, 0.08849, 0.142334", \
            "0.062972, 0.065576, 0.072295, 0.090867, 0.144453" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.046141, 0.050615, 0.062455, 0.096216, 0.190679", \
            "0.046588, 0.050872, 0.062566, 0.0965, 0.190957", \
            "0.061247, 0.064401, 0.073316, 0.10142, 0.191108", \
            "0.094051, 0.098503, 0.109688, 0.138394, 0.211992", \
            "0.13839, 0.1441, 0.15841, 0.19469, 0.27809" \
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.165152, 0.168241, 0.176, 0.19599, 0.243991", \
            "0.17606, 0.179148, 0.186907, 0.206898, 0.254921", \
            "0.207291, 0.210376, 0.218123, 0.238103, 0.286161", \
            "0.283421, 0.286479, 0.294167, 0.31404, 0.36202", \
            "0.3962, 0.39941, 0.40745, 0.42798, 0.47663" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.056726, 0.05944, 0.066476, 0.085928, 0.140959", \
            "0.056729, 0.059444, 0.066478, 0.085931, 0.140952", \
            "0.056782, 0.059504, 0.066543, 0.08599, 0.14097", \
            "0.058131, 0.060789, 0.067676, 0.086822, 0.141384", \
            "0.06505, 0.06761, 0.07417, 0.09227, 0.14463" \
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.165017, 0.168106, 0.175866, 0.195857, 0.243862", \
            "0.175922, 0.17901, 0.186769, 0.206762, 0.254789", \
            "0.207166, 0.21025, 0.217998, 0.23798, 0.286042", \
            "0.283312, 0.28637, 0.294059, 0.31394, 0.36192", \
            "0.3961, 0.39932, 0.40736, 0.42788, 0.47653" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.056729, 0.059446, 0.066479, 0.085936, 0.140967", \
            "0.056731, 0.05945, 0.066484, 0.08594, 0.14096", \
            "0.056788, 0.059509, 0.066549, 0.085996, 0.140979", \
            "0.058132, 0.0608, 0.067686, 0.086832, 0.141392", \
            "0.06506, 0.06762, 0.07418, 0.09226, 0.14463" \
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.16519, 0.168279, 0.176039, 0.19603, 0.244035", \
            "0.176092, 0.17918, 0.18694, 0.206933, 0.25496", \
            "0.207318, 0.210403, 0.218151, 0.238133, 0.286195", \
            "0.283446, 0.286504, 0.294193, 0.31407, 0.36205", \
            "0.39622, 0.39944, 0.40747, 0.428, 0.47666" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.05673, 0.059445, 0.066481, 0.085934, 0.140966", \
            "0.056734, 0.059447, 0.066484, 0.085938, 0.14096", \
            "0.056786, 0.059509, 0.066548, 0.085996, 0.140978", \
            "0.058139, 0.060798, 0.067684, 0.086829, 0.141389", \
            "0.06506, 0.06761, 0.07419, 0.09228, 0.14464" \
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.165145, 0.168234, 0.175994, 0.195985, 0.24399", \
            "0.176039, 0.179128, 0.186888, 0.20688, 0.254907", \
            "0.20727, 0.210354, 0.218102, 0.238084, 0.286146", \
            "0.283408, 0.286466, 0.294155, 0.31403, 0.36201", \
            "0.39619, 0.3994, 0.40744, 0.42797, 0.47663" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.056731, 0.059444, 0.066481, 0.085934, 0.140966", \
            "0.056733, 0.059448, 0.066483, 0.085938, 0.140959", \
            "0.056786, 0.059509, 0.066548, 0.085997, 0.140978", \
            "0.058137, 0.060795, 0.067681, 0.086826, 0.141387", \
            "0.06506, 0.06761, 0.07419, 0.09228, 0.14464" \
          );
        }
      }
    }
  }
}
