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
      fall_capacitance : 0.001106;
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
            "-0.008, -0.044", \
            "-0.214, -0.306" \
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
            "0.164, 0.346", \
            "0.26, 0.432" \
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
            "0.168, 0.276", \
            "0.344, 0.439" \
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
            "-0.109, -0.209", \
            "-0.215, -0.307" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001227;
      rise_capacitance : 0.001227;
      fall_capacitance : 0.00121;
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
            "-0.009, -0.043", \
            "-0.214, -0.306" \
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
            "0.165, 0.346", \
            "0.26, 0.432" \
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
            "0.167, 0.276", \
            "0.344, 0.439" \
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
            "-0.108, -0.209", \
            "-0.215, -0.307" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001147;
      rise_capacitance : 0.001147;
      fall_capacitance : 0.001126;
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
            "-0.008, -0.043", \
            "-0.212, -0.306" \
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
            "0.164, 0.346", \
            "0.26, 0.432" \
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
            "0.168, 0.276", \
            "0.344, 0.439" \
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
            "-0.109, -0.209", \
            "-0.215, -0.307" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.00125;
      rise_capacitance : 0.00125;
      fall_capacitance : 0.001231;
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
            "-0.009, -0.042", \
            "-0.214, -0.306" \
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
            "0.165, 0.346", \
            "0.26, 0.432" \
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
            "0.167, 0.276", \
            "0.344, 0.439" \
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
            "-0.108, -0.209", \
            "-0.215, -0.307" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005119;
      rise_capacitance : 0.004962;
      fall_capacitance : 0.005119;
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
            "0.085987, 0.084817, 0.08963, 0.107824, 0.130245" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.039424, 0.038712, 0.037749, 0.037245, 0.037438" \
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
            "-0.007647, -0.00765, -0.007646, -0.007642, -0.007633" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008428, 0.007835, 0.007198, 0.006867, 0.006727" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.0471;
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.075447, 0.077801, 0.083948, 0.101365, 0.15042", \
            "0.075374, 0.077645, 0.0837, 0.101056, 0.150112", \
            "0.077316, 0.079557, 0.085563, 0.102887, 0.151958", \
            "0.086439, 0.088651, 0.094605, 0.111867, 0.160918", \
            "0.102568, 0.104724, 0.110544, 0.127545, 0.176282" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.028827, 0.026441, 0.020252, 0.002552, -0.047148", \
            "0.028859, 0.026523, 0.020316, 0.002591, -0.047128", \
            "0.028989, 0.026644, 0.02041, 0.002652, -0.047093", \
            "0.029142, 0.026791, 0.020543, 0.002754, -0.047032", \
            "0.029275, 0.02693, 0.020672, 0.002868, -0.046952" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.078519, 0.080948, 0.087256, 0.10512, 0.155073", \
            "0.079038, 0.081373, 0.087588, 0.105409, 0.155368", \
            "0.081338, 0.08364, 0.089811, 0.107571, 0.157526", \
            "0.090541, 0.09279, 0.098839, 0.116359, 0.166066", \
            "0.106307, 0.108481, 0.114358, 0.131503, 0.180645" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.078395, 0.080823, 0.087132, 0.104996, 0.154947", \
            "0.078916, 0.081251, 0.087469, 0.105288, 0.155247", \
            "0.081228, 0.083528, 0.089696, 0.107456, 0.15741", \
            "0.090438, 0.092685, 0.09873, 0.116253, 0.165962", \
            "0.106209, 0.108382, 0.114257, 0.131404, 0.180546" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.078529, 0.080958, 0.087268, 0.105131, 0.155085", \
            "0.079046, 0.081382, 0.087602, 0.105418, 0.155378", \
            "0.081342, 0.083646, 0.089818, 0.107577, 0.157533", \
            "0.090549, 0.092796, 0.098845, 0.116365, 0.166071", \
            "0.106313, 0.108487, 0.114364, 0.131509, 0.180651" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.078386, 0.080814, 0.087125, 0.104989, 0.154939", \
            "0.078901, 0.081239, 0.087454, 0.105276, 0.155234", \
            "0.081203, 0.083508, 0.089679, 0.107433, 0.157392", \
            "0.090411, 0.092661, 0.098709, 0.116229, 0.165935", \
            "0.106181, 0.108354, 0.114231, 0.131374, 0.180517" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.158682, 0.161575, 0.168898, 0.187805, 0.233302", \
            "0.166418, 0.169314, 0.176642, 0.195552, 0.241062", \
            "0.193889, 0.19678, 0.20411, 0.223031, 0.2686", \
            "0.26355, 0.26651, 0.273975, 0.293114, 0.338896", \
            "0.363372, 0.366446, 0.374157, 0.393782, 0.440269" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.036385, 0.039663, 0.048407, 0.073217, 0.141415", \
            "0.046072, 0.049361, 0.058118, 0.083018, 0.151379", \
            "0.067422, 0.071776, 0.0825, 0.108607, 0.177004", \
            "0.086136, 0.093067, 0.11003, 0.150513, 0.234107", \
            "0.088047, 0.098147, 0.122737, 0.180887, 0.299087" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.057006, 0.059636, 0.06646, 0.085237, 0.137397", \
            "0.057078, 0.0597, 0.066543, 0.085266, 0.137435", \
            "0.057381, 0.059984, 0.066841, 0.085487, 0.137543", \
            "0.059804, 0.062344, 0.069012, 0.08723, 0.138268", \
            "0.063024, 0.065516, 0.071934, 0.089692, 0.140403" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.046105, 0.050343, 0.061713, 0.093932, 0.18383", \
            "0.046578, 0.050666, 0.061819, 0.094221, 0.184064", \
            "0.061246, 0.064237, 0.072777, 0.099394, 0.184366", \
            "0.094095, 0.098356, 0.109048, 0.136717, 0.20642", \
            "0.13847, 0.14385, 0.15763, 0.19256, 0.27292" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.165061, 0.168004, 0.175434, 0.194633, 0.24063", \
            "0.17598, 0.178907, 0.186332, 0.205542, 0.251556", \
            "0.207218, 0.21015, 0.217582, 0.236771, 0.282816", \
            "0.283311, 0.286247, 0.293621, 0.3127, 0.35865", \
            "0.39606, 0.39912, 0.40684, 0.42657, 0.47321" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.05673, 0.059303, 0.066075, 0.084633, 0.136845", \
            "0.056718, 0.059339, 0.066076, 0.084651, 0.136817", \
            "0.056779, 0.059384, 0.066146, 0.084698, 0.136865", \
            "0.058151, 0.060654, 0.067259, 0.085575, 0.137276", \
            "0.06507, 0.06753, 0.07385, 0.09108, 0.14064" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.164929, 0.167878, 0.175292, 0.194504, 0.2405", \
            "0.175827, 0.178763, 0.186194, 0.205407, 0.251418", \
            "0.207097, 0.210028, 0.217448, 0.236638, 0.282697", \
            "0.283212, 0.286134, 0.293494, 0.3126, 0.35855", \
            "0.39598, 0.39902, 0.40675, 0.42648, 0.47312" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.056731, 0.059323, 0.066031, 0.084649, 0.136862", \
            "0.056731, 0.059335, 0.066032, 0.084652, 0.136834", \
            "0.056813, 0.05936, 0.066129, 0.084725, 0.136852", \
            "0.05816, 0.060664, 0.067245, 0.085577, 0.137309", \
            "0.06506, 0.06753, 0.07385, 0.09114, 0.14064" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.165091, 0.168039, 0.175478, 0.194679, 0.240673", \
            "0.175989, 0.178945, 0.186369, 0.205576, 0.251597", \
            "0.207272, 0.210201, 0.217608, 0.236801, 0.282847", \
            "0.283357, 0.286258, 0.29363, 0.31273, 0.35869", \
            "0.39608, 0.39914, 0.40686, 0.42659, 0.47324" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.056751, 0.05931, 0.066034, 0.084654, 0.136857", \
            "0.05674, 0.059343, 0.066083, 0.084669, 0.13686", \
            "0.056805, 0.059393, 0.066145, 0.08473, 0.136881", \
            "0.058176, 0.060652, 0.067274, 0.085548, 0.137297", \
            "0.06507, 0.06753, 0.07385, 0.09114, 0.14064" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.165073, 0.16799, 0.17542, 0.194634, 0.240624", \
            "0.175959, 0.178877, 0.186316, 0.20553, 0.251535", \
            "0.207204, 0.21013, 0.21755, 0.236753, 0.282799", \
            "0.283322, 0.286245, 0.293591, 0.31269, 0.35865", \
            "0.39607, 0.39914, 0.40684, 0.42656, 0.47321" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.056745, 0.059294, 0.066034, 0.084661, 0.136873", \
            "0.056737, 0.059301, 0.066072, 0.084655, 0.136828", \
            "0.056814, 0.059358, 0.066127, 0.084715, 0.136873", \
            "0.058157, 0.060658, 0.067256, 0.085546, 0.1373", \
            "0.06507, 0.06756, 0.07386, 0.09112, 0.14065" \
          );
        }
      }
    }
  }
}
