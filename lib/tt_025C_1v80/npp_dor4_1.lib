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
    area : 26.2752;
    cell_leakage_power : 0.344685;
    leakage_power () {
      value : 0.550449;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 1.6283;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566131;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.566131;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566431;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.566131;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566431;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.566431;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566609;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.566131;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566431;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.566431;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566609;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.566431;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566609;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.566609;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.566735;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.02366;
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
      rise_capacitance : 0.000689;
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
            "-0.029, -0.09", \
            "-0.04, -0.073" \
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
            "0.119, 0.309", \
            "0.179, 0.356" \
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
            "0.106, 0.185", \
            "0.284, 0.334" \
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
            "-0.057, -0.118", \
            "-0.098, -0.154" \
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
            "-0.03, -0.09", \
            "-0.04, -0.073" \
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
            "0.12, 0.309", \
            "0.179, 0.358" \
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
            "0.107, 0.185", \
            "0.284, 0.334" \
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
            "-0.056, -0.118", \
            "-0.098, -0.154" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.000837;
      rise_capacitance : 0.000731;
      fall_capacitance : 0.000837;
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
            "-0.029, -0.088", \
            "-0.039, -0.073" \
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
            "0.119, 0.309", \
            "0.179, 0.356" \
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
            "0.106, 0.185", \
            "0.284, 0.334" \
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
            "-0.057, -0.118", \
            "-0.098, -0.154" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000934;
      rise_capacitance : 0.000825;
      fall_capacitance : 0.000934;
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
            "-0.03, -0.088", \
            "-0.04, -0.073" \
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
            "0.12, 0.309", \
            "0.179, 0.356" \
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
            "0.107, 0.185", \
            "0.284, 0.334" \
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
            "-0.056, -0.118", \
            "-0.098, -0.154" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003542;
      rise_capacitance : 0.003542;
      fall_capacitance : 0.003502;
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
            "0.041974, 0.04122, 0.0414, 0.045711, 0.053593" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.038083, 0.037694, 0.037357, 0.037316, 0.03772" \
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
            "-0.003004, -0.003004, -0.003001, -0.003007, -0.003001" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004097, 0.003852, 0.003591, 0.003454, 0.003395" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.089651;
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.042956, 0.047292, 0.058846, 0.091962, 0.186116", \
            "0.042842, 0.04717, 0.058724, 0.091864, 0.186045", \
            "0.043546, 0.047893, 0.059509, 0.092748, 0.186999", \
            "0.047219, 0.051578, 0.063232, 0.096521, 0.19081", \
            "0.053935, 0.058248, 0.069848, 0.103097, 0.197356" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.008327, 0.00386, -0.007952, -0.041461, -0.136022", \
            "0.008336, 0.003864, -0.00795, -0.04146, -0.136019", \
            "0.008339, 0.003866, -0.007947, -0.041458, -0.136013", \
            "0.00834, 0.003868, -0.007949, -0.041458, -0.13601", \
            "0.008339, 0.003866, -0.00795, -0.041459, -0.136008" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.045041, 0.049543, 0.061449, 0.095012, 0.189104", \
            "0.045411, 0.049906, 0.061809, 0.095395, 0.189555", \
            "0.047939, 0.052403, 0.064283, 0.097933, 0.192252", \
            "0.054326, 0.058706, 0.07047, 0.104057, 0.19855", \
            "0.063897, 0.068174, 0.079758, 0.113145, 0.207652" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.044915, 0.049418, 0.061326, 0.094886, 0.188987", \
            "0.045284, 0.049778, 0.061681, 0.095272, 0.189422", \
            "0.047809, 0.052274, 0.064156, 0.097804, 0.192117", \
            "0.054197, 0.058577, 0.07034, 0.103928, 0.198416", \
            "0.063767, 0.068044, 0.079628, 0.113015, 0.207519" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.045048, 0.049549, 0.061456, 0.09502, 0.189111", \
            "0.045405, 0.049899, 0.061804, 0.095393, 0.18955", \
            "0.04792, 0.052383, 0.064266, 0.097912, 0.192232", \
            "0.054297, 0.058677, 0.070442, 0.104028, 0.198521", \
            "0.063866, 0.068142, 0.079725, 0.113114, 0.20762" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.044922, 0.049424, 0.061329, 0.094895, 0.188983", \
            "0.045285, 0.049779, 0.061683, 0.095268, 0.189422", \
            "0.047803, 0.052268, 0.06415, 0.097797, 0.192115", \
            "0.054183, 0.058565, 0.070329, 0.103917, 0.198406", \
            "0.063754, 0.068031, 0.079615, 0.113002, 0.20751" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.110691, 0.118926, 0.138848, 0.189607, 0.327188", \
            "0.119284, 0.127518, 0.147465, 0.198267, 0.335901", \
            "0.140073, 0.148398, 0.168506, 0.219488, 0.357212", \
            "0.179285, 0.188298, 0.209384, 0.261107, 0.398998", \
            "0.22403, 0.23399, 0.256484, 0.309563, 0.447988" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.040208, 0.052868, 0.086613, 0.182143, 0.449433", \
            "0.051044, 0.063724, 0.097525, 0.193126, 0.460413", \
            "0.077609, 0.092448, 0.126491, 0.222001, 0.489297", \
            "0.109407, 0.133307, 0.183737, 0.286807, 0.553647", \
            "0.131577, 0.166687, 0.239807, 0.383367, 0.661217" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.041497, 0.050544, 0.073911, 0.141436, 0.341536", \
            "0.041567, 0.050624, 0.073943, 0.141437, 0.341427", \
            "0.042368, 0.051231, 0.074306, 0.141536, 0.341538", \
            "0.044918, 0.053503, 0.075964, 0.142244, 0.341697", \
            "0.051033, 0.058947, 0.079809, 0.143579, 0.341233" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.045805, 0.062272, 0.106413, 0.232342, 0.587533", \
            "0.045998, 0.062425, 0.106589, 0.232527, 0.587569", \
            "0.058778, 0.071249, 0.109343, 0.232581, 0.587397", \
            "0.093353, 0.108674, 0.143354, 0.24398, 0.58739", \
            "0.13963, 0.15975, 0.20433, 0.30285, 0.60009" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.100937, 0.10939, 0.129742, 0.180972, 0.318474", \
            "0.110814, 0.119265, 0.139623, 0.190898, 0.328482", \
            "0.140144, 0.148582, 0.168949, 0.220331, 0.358127", \
            "0.194313, 0.203064, 0.223891, 0.275727, 0.41372", \
            "0.25738, 0.26672, 0.28833, 0.34062, 0.47907" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.04122, 0.050175, 0.073473, 0.141133, 0.341483", \
            "0.041247, 0.050203, 0.073493, 0.141109, 0.341449", \
            "0.041643, 0.050512, 0.073661, 0.141165, 0.341495", \
            "0.046548, 0.054647, 0.076588, 0.142446, 0.341655", \
            "0.05433, 0.06155, 0.08135, 0.1447, 0.34242" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.100939, 0.109395, 0.129743, 0.180967, 0.318476", \
            "0.110816, 0.119268, 0.139625, 0.190897, 0.328472", \
            "0.140151, 0.148588, 0.168949, 0.220327, 0.358127", \
            "0.194317, 0.203067, 0.223892, 0.275726, 0.41372", \
            "0.25738, 0.26673, 0.28833, 0.34062, 0.47906" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.041216, 0.050179, 0.073484, 0.141135, 0.341447", \
            "0.041247, 0.050187, 0.073494, 0.141108, 0.341489", \
            "0.04163, 0.050507, 0.073667, 0.141193, 0.341376", \
            "0.046543, 0.054652, 0.076573, 0.142461, 0.341477", \
            "0.05429, 0.06154, 0.08134, 0.1447, 0.34259" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.101142, 0.109594, 0.129942, 0.181173, 0.318669", \
            "0.111001, 0.119455, 0.139806, 0.19108, 0.328662", \
            "0.140317, 0.148749, 0.169118, 0.220495, 0.358289", \
            "0.194463, 0.203222, 0.224055, 0.275895, 0.41389", \
            "0.25753, 0.26687, 0.28848, 0.34078, 0.47923" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.041222, 0.050171, 0.073452, 0.141119, 0.341503", \
            "0.041241, 0.0502, 0.073458, 0.14111, 0.341395", \
            "0.041625, 0.050508, 0.073689, 0.141153, 0.341501", \
            "0.046531, 0.054662, 0.076589, 0.142475, 0.341646", \
            "0.05429, 0.06157, 0.08134, 0.14477, 0.34249" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.101042, 0.109493, 0.129841, 0.181073, 0.318578", \
            "0.110909, 0.119362, 0.139714, 0.190988, 0.328566", \
            "0.140243, 0.148666, 0.169029, 0.220407, 0.358201", \
            "0.194385, 0.203143, 0.22397, 0.275809, 0.4138", \
            "0.25745, 0.2668, 0.2884, 0.3407, 0.47915" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.041216, 0.050174, 0.073459, 0.141105, 0.341449", \
            "0.041246, 0.050195, 0.073459, 0.141116, 0.341487", \
            "0.04162, 0.05052, 0.073654, 0.141184, 0.341495", \
            "0.046536, 0.054679, 0.076572, 0.142465, 0.341482", \
            "0.05429, 0.06151, 0.08135, 0.14475, 0.34249" \
          );
        }
      }
    }
  }
}
