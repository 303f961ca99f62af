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
    cell_leakage_power : 0.819904;
    leakage_power () {
      value : 1.34235;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 4.00253;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35963;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35963;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35963;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.36019;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35963;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.36019;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35998;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.36019;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.36019;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.36034;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032832;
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
      capacitance : 0.000808;
      rise_capacitance : 0.000682;
      fall_capacitance : 0.000808;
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
            "-0.029, -0.114", \
            "-0.016, -0.038" \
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
            "0.123, 0.303", \
            "0.174, 0.339" \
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
            "0.114, 0.187", \
            "0.273, 0.307" \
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
            "-0.057, -0.11", \
            "-0.09, -0.135" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.000916;
      rise_capacitance : 0.000797;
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
            "-0.029, -0.113", \
            "-0.015, -0.038" \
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
            "0.124, 0.303", \
            "0.174, 0.339" \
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
            "0.113, 0.187", \
            "0.273, 0.307" \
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
            "-0.056, -0.11", \
            "-0.09, -0.135" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.000841;
      rise_capacitance : 0.000725;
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
            "-0.028, -0.113", \
            "-0.015, -0.038" \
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
            "0.123, 0.303", \
            "0.174, 0.339" \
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
            "0.114, 0.187", \
            "0.273, 0.307" \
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
            "-0.057, -0.11", \
            "-0.09, -0.135" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000935;
      rise_capacitance : 0.000815;
      fall_capacitance : 0.000935;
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
            "-0.029, -0.115", \
            "-0.015, -0.038" \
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
            "0.122, 0.303", \
            "0.174, 0.339" \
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
            "0.113, 0.187", \
            "0.273, 0.307" \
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
            "-0.056, -0.11", \
            "-0.09, -0.135" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005084;
      rise_capacitance : 0.005084;
      fall_capacitance : 0.005032;
      clock : "true";
      min_pulse_width_high : 0.42;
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
            "0.065469, 0.063076, 0.061846, 0.066984, 0.077698" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.045926, 0.045334, 0.044903, 0.045042, 0.046203" \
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
            "-0.003683, -0.003684, -0.003683, -0.003682, -0.003681" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006088, 0.005395, 0.004837, 0.004582, 0.004469" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.073667;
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.061759, 0.065348, 0.074827, 0.101962, 0.178807", \
            "0.061633, 0.06519, 0.074621, 0.101728, 0.17862", \
            "0.062137, 0.065686, 0.07514, 0.102367, 0.179485", \
            "0.066538, 0.070076, 0.079522, 0.106788, 0.183983", \
            "0.075113, 0.07861, 0.087971, 0.115102, 0.192174" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.019518, 0.015881, 0.006239, -0.021405, -0.099176", \
            "0.019522, 0.015883, 0.006237, -0.021405, -0.099175", \
            "0.019525, 0.015884, 0.006238, -0.021404, -0.099172", \
            "0.019528, 0.015888, 0.006241, -0.021402, -0.099171", \
            "0.019528, 0.015889, 0.006242, -0.021399, -0.099168" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064018, 0.067699, 0.077448, 0.105297, 0.183215", \
            "0.064552, 0.068219, 0.077945, 0.105776, 0.183719", \
            "0.067917, 0.071541, 0.081193, 0.108933, 0.186912", \
            "0.075943, 0.079494, 0.088989, 0.116461, 0.194219", \
            "0.088022, 0.091496, 0.100819, 0.127946, 0.205244" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.063894, 0.067575, 0.07732, 0.10517, 0.183075", \
            "0.064425, 0.068092, 0.077821, 0.10565, 0.1836", \
            "0.067788, 0.071415, 0.081065, 0.108805, 0.186784", \
            "0.075814, 0.079364, 0.088859, 0.116332, 0.194081", \
            "0.087893, 0.091368, 0.100689, 0.127816, 0.205123" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064025, 0.067707, 0.077455, 0.105304, 0.183208", \
            "0.064547, 0.068215, 0.077942, 0.105775, 0.183714", \
            "0.0679, 0.071525, 0.081177, 0.108918, 0.186889", \
            "0.075921, 0.079469, 0.088964, 0.116436, 0.194187", \
            "0.087995, 0.091469, 0.100791, 0.127915, 0.205217" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.063898, 0.067581, 0.07733, 0.105179, 0.183084", \
            "0.064425, 0.068093, 0.077821, 0.105652, 0.183589", \
            "0.067782, 0.071409, 0.08106, 0.1088, 0.186766", \
            "0.075804, 0.079355, 0.088849, 0.116322, 0.194072", \
            "0.087881, 0.091356, 0.100678, 0.127804, 0.205103" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.129997, 0.135506, 0.149657, 0.188624, 0.29712", \
            "0.137461, 0.142933, 0.157055, 0.196013, 0.304569", \
            "0.155262, 0.160778, 0.174991, 0.214151, 0.322983", \
            "0.187552, 0.193276, 0.207862, 0.247236, 0.35634", \
            "0.220869, 0.226824, 0.24185, 0.281945, 0.391251" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.027724, 0.031297, 0.040749, 0.067722, 0.143548", \
            "0.038185, 0.041749, 0.051195, 0.078186, 0.15409", \
            "0.058424, 0.063872, 0.076712, 0.106136, 0.181829", \
            "0.076423, 0.085284, 0.10599, 0.152608, 0.244297", \
            "0.080477, 0.093587, 0.124017, 0.191617, 0.322057" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.065136, 0.072019, 0.090401, 0.144439, 0.30212", \
            "0.065234, 0.072086, 0.090481, 0.144503, 0.302034", \
            "0.066199, 0.072939, 0.091069, 0.144765, 0.302158", \
            "0.066417, 0.073076, 0.091001, 0.144443, 0.301869", \
            "0.069751, 0.075967, 0.092842, 0.144253, 0.300315" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.032345, 0.037012, 0.049456, 0.085367, 0.187082", \
            "0.03389, 0.038092, 0.049796, 0.085534, 0.187219", \
            "0.051042, 0.054781, 0.063832, 0.092151, 0.187348", \
            "0.083826, 0.088983, 0.101595, 0.132355, 0.208907", \
            "0.12774, 0.13471, 0.15147, 0.1918, 0.27848" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.121455, 0.127079, 0.141544, 0.181362, 0.291164", \
            "0.13064, 0.136264, 0.150722, 0.190538, 0.300396", \
            "0.157637, 0.163223, 0.177607, 0.217335, 0.32723", \
            "0.203845, 0.209451, 0.223828, 0.263457, 0.37301", \
            "0.25352, 0.25917, 0.2736, 0.31295, 0.42207" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064988, 0.071846, 0.09018, 0.144256, 0.302083", \
            "0.065003, 0.071869, 0.090195, 0.144263, 0.302116", \
            "0.065323, 0.072129, 0.090418, 0.144382, 0.302099", \
            "0.068545, 0.075099, 0.092793, 0.145688, 0.302427", \
            "0.07365, 0.07971, 0.09636, 0.14773, 0.30331" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.12147, 0.127075, 0.141539, 0.181364, 0.291165", \
            "0.130652, 0.13627, 0.150722, 0.19054, 0.300399", \
            "0.157643, 0.163211, 0.177602, 0.217339, 0.327224", \
            "0.203852, 0.209449, 0.223829, 0.263456, 0.37301", \
            "0.25353, 0.25918, 0.2736, 0.31295, 0.42207" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064998, 0.071848, 0.090175, 0.144199, 0.302074", \
            "0.064998, 0.071854, 0.090175, 0.144216, 0.30211", \
            "0.065319, 0.072128, 0.090394, 0.144331, 0.302088", \
            "0.068547, 0.075095, 0.092772, 0.145665, 0.302319", \
            "0.07365, 0.07971, 0.09636, 0.14773, 0.30331" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.121628, 0.127249, 0.141711, 0.18153, 0.291331", \
            "0.130793, 0.136418, 0.150873, 0.190693, 0.300547", \
            "0.157772, 0.163367, 0.177741, 0.217475, 0.327373", \
            "0.203991, 0.209573, 0.223959, 0.263597, 0.37315", \
            "0.25365, 0.2593, 0.27372, 0.31308, 0.42222" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064992, 0.071843, 0.090187, 0.14423, 0.302076", \
            "0.065012, 0.071863, 0.090181, 0.144216, 0.302008", \
            "0.065322, 0.072133, 0.090407, 0.144351, 0.302138", \
            "0.068563, 0.075111, 0.092794, 0.145694, 0.302389", \
            "0.07366, 0.07971, 0.09636, 0.1477, 0.30334" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.121541, 0.127162, 0.141625, 0.181446, 0.291248", \
            "0.130725, 0.136335, 0.150795, 0.190615, 0.300467", \
            "0.157719, 0.163295, 0.177672, 0.217408, 0.32729", \
            "0.20391, 0.209505, 0.223896, 0.263526, 0.37307", \
            "0.25358, 0.25924, 0.27366, 0.31302, 0.42214" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064999, 0.071842, 0.090166, 0.144219, 0.302014", \
            "0.065002, 0.071852, 0.090197, 0.144257, 0.30208", \
            "0.065318, 0.072128, 0.090379, 0.144331, 0.302099", \
            "0.068556, 0.075105, 0.092771, 0.14566, 0.30237", \
            "0.07362, 0.07972, 0.09636, 0.14774, 0.30331" \
          );
        }
      }
    }
  }
}
