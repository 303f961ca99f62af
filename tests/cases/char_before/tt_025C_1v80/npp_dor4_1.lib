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
            "-0.028, -0.085", \
            "-0.034, -0.073" \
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
            "0.125, 0.309", \
            "0.18, 0.358" \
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
            "0.106, 0.188", \
            "0.284, 0.335" \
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
            "-0.057, -0.117", \
            "-0.099, -0.149" \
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
            "-0.028, -0.085", \
            "-0.034, -0.073" \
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
            "0.125, 0.309", \
            "0.18, 0.358" \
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
            "0.106, 0.188", \
            "0.284, 0.335" \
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
            "-0.057, -0.117", \
            "-0.099, -0.149" \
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
            "-0.028, -0.084", \
            "-0.034, -0.073" \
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
            "0.124, 0.309", \
            "0.18, 0.357" \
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
            "0.106, 0.188", \
            "0.284, 0.335" \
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
            "-0.057, -0.117", \
            "-0.099, -0.15" \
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
            "-0.028, -0.085", \
            "-0.034, -0.073" \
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
            "0.124, 0.309", \
            "0.18, 0.357" \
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
            "0.106, 0.188", \
            "0.284, 0.335" \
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
            "-0.057, -0.117", \
            "-0.099, -0.15" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003542;
      rise_capacitance : 0.003542;
      fall_capacitance : 0.003498;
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
            "0.041977, 0.041217, 0.0414, 0.04571, 0.053595" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.038068, 0.037686, 0.037353, 0.037307, 0.037712" \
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
            "-0.003004, -0.003004, -0.003004, -0.003004, -0.003003" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004084, 0.003849, 0.003592, 0.003455, 0.003394" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.089764;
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.042959, 0.047297, 0.058849, 0.091967, 0.186364", \
            "0.04284, 0.047168, 0.058722, 0.091866, 0.18629", \
            "0.043541, 0.04789, 0.059506, 0.092744, 0.187241", \
            "0.047214, 0.051572, 0.063227, 0.09652, 0.191047", \
            "0.05393, 0.058244, 0.069844, 0.103095, 0.19759" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.008328, 0.00386, -0.007952, -0.041462, -0.136184", \
            "0.008336, 0.003865, -0.00795, -0.04146, -0.136182", \
            "0.008339, 0.003868, -0.007948, -0.041458, -0.136177", \
            "0.00834, 0.003869, -0.007948, -0.041457, -0.136174", \
            "0.008341, 0.00387, -0.007947, -0.041456, -0.136172" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.045039, 0.049539, 0.061447, 0.095012, 0.189343", \
            "0.045407, 0.0499, 0.061804, 0.095395, 0.189786", \
            "0.047929, 0.052391, 0.064275, 0.097924, 0.19248", \
            "0.054314, 0.058693, 0.070458, 0.104051, 0.198782", \
            "0.063883, 0.06816, 0.079744, 0.113136, 0.207877" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.044913, 0.049413, 0.061322, 0.094886, 0.189217", \
            "0.04528, 0.049773, 0.061677, 0.095268, 0.18966", \
            "0.0478, 0.052262, 0.064146, 0.097795, 0.192353", \
            "0.054184, 0.058563, 0.070329, 0.103921, 0.198652", \
            "0.063753, 0.06803, 0.079614, 0.113006, 0.207747" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.045044, 0.049544, 0.061453, 0.095017, 0.18935", \
            "0.045402, 0.049895, 0.061799, 0.09539, 0.18978", \
            "0.047909, 0.052372, 0.064256, 0.097905, 0.192462", \
            "0.054285, 0.058664, 0.07043, 0.104023, 0.198755", \
            "0.063852, 0.068128, 0.079713, 0.113104, 0.207846" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.044919, 0.049419, 0.061328, 0.094892, 0.189224", \
            "0.045281, 0.049774, 0.061679, 0.095269, 0.18966", \
            "0.047793, 0.052256, 0.06414, 0.097789, 0.192345", \
            "0.054173, 0.058552, 0.070317, 0.10391, 0.198641", \
            "0.063741, 0.068017, 0.079602, 0.112993, 0.207735" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.110698, 0.118927, 0.138849, 0.189602, 0.327424", \
            "0.119286, 0.127515, 0.14746, 0.19826, 0.336122", \
            "0.140077, 0.148399, 0.168506, 0.219484, 0.357444", \
            "0.179307, 0.188305, 0.20939, 0.261109, 0.399229", \
            "0.224076, 0.234022, 0.256508, 0.30958, 0.4482" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.040212, 0.052866, 0.086601, 0.182104, 0.449823", \
            "0.051058, 0.063734, 0.097525, 0.193101, 0.460853", \
            "0.077644, 0.092473, 0.126496, 0.221998, 0.489727", \
            "0.10949, 0.133375, 0.183787, 0.286807, 0.554077", \
            "0.131707, 0.166797, 0.239897, 0.383457, 0.661657" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.041469, 0.05051, 0.073884, 0.14135, 0.341679", \
            "0.041544, 0.050585, 0.073924, 0.141359, 0.341679", \
            "0.042339, 0.051185, 0.074253, 0.141456, 0.341687", \
            "0.044864, 0.053449, 0.075894, 0.142155, 0.341874", \
            "0.050962, 0.058871, 0.079731, 0.143523, 0.341564" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.045781, 0.062222, 0.106311, 0.232169, 0.587764", \
            "0.04596, 0.062377, 0.106479, 0.232281, 0.587778", \
            "0.058729, 0.071164, 0.10917, 0.232341, 0.5878", \
            "0.093185, 0.108429, 0.143158, 0.24359, 0.58773", \
            "0.13947, 0.15955, 0.20399, 0.30249, 0.59999" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.100952, 0.109392, 0.129744, 0.180967, 0.318696", \
            "0.110825, 0.119262, 0.139619, 0.190888, 0.328698", \
            "0.140156, 0.148582, 0.16895, 0.220324, 0.358352", \
            "0.194329, 0.203071, 0.223899, 0.275729, 0.41396", \
            "0.25743, 0.26676, 0.28837, 0.34066, 0.47934" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.041193, 0.05014, 0.073431, 0.141054, 0.341649", \
            "0.041218, 0.050161, 0.073443, 0.141052, 0.341645", \
            "0.041601, 0.050476, 0.073635, 0.141106, 0.341645", \
            "0.046478, 0.054598, 0.0765, 0.14238, 0.341793", \
            "0.05425, 0.06146, 0.08127, 0.14467, 0.34275" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.100953, 0.109393, 0.129743, 0.180964, 0.318692", \
            "0.110828, 0.119265, 0.139621, 0.190887, 0.328697", \
            "0.140159, 0.148584, 0.16895, 0.220322, 0.358349", \
            "0.194333, 0.203075, 0.223901, 0.275728, 0.41395", \
            "0.25743, 0.26677, 0.28837, 0.34066, 0.47934" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.04119, 0.050136, 0.073426, 0.141051, 0.341649", \
            "0.041214, 0.050157, 0.073439, 0.141049, 0.341646", \
            "0.041597, 0.050472, 0.073631, 0.141102, 0.341647", \
            "0.046475, 0.054595, 0.076494, 0.142367, 0.341794", \
            "0.05426, 0.06146, 0.08126, 0.14467, 0.34274" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.101156, 0.109597, 0.129946, 0.181168, 0.318896", \
            "0.111011, 0.119449, 0.139805, 0.191071, 0.32888", \
            "0.140325, 0.148748, 0.169115, 0.220487, 0.358514", \
            "0.194488, 0.20323, 0.224061, 0.275897, 0.41412", \
            "0.25758, 0.26691, 0.28852, 0.34082, 0.47951" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.041186, 0.050135, 0.073426, 0.141051, 0.341648", \
            "0.041213, 0.050158, 0.073438, 0.141048, 0.341642", \
            "0.041598, 0.050472, 0.07363, 0.141102, 0.341652", \
            "0.046481, 0.054604, 0.076512, 0.142381, 0.341795", \
            "0.05425, 0.06146, 0.08127, 0.14468, 0.34277" \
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
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.101055, 0.109495, 0.129845, 0.181067, 0.318794", \
            "0.11092, 0.119357, 0.139713, 0.190979, 0.328789", \
            "0.140241, 0.148665, 0.169032, 0.220404, 0.358431", \
            "0.19441, 0.203152, 0.22398, 0.275812, 0.41404", \
            "0.2575, 0.26684, 0.28845, 0.34074, 0.47943" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000898, 0.00359, 0.0108, 0.0314, 0.0898" \
          );
          values ( \
            "0.041188, 0.050136, 0.073426, 0.14105, 0.341649", \
            "0.041214, 0.050158, 0.073439, 0.141048, 0.341644", \
            "0.041596, 0.050471, 0.073629, 0.141101, 0.341645", \
            "0.046478, 0.054598, 0.076503, 0.14238, 0.34179", \
            "0.05426, 0.06146, 0.08126, 0.14467, 0.34275" \
          );
        }
      }
    }
  }
}
