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
    cell_leakage_power : 0.809135;
    leakage_power () {
      value : 1.33284;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 3.99605;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.034367;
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
      capacitance : 0.001162;
      rise_capacitance : 0.001162;
      fall_capacitance : 0.001138;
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
            "-0.006, -0.012", \
            "0.013, 0.013" \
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
            "0.131, 0.305", \
            "0.225, 0.379" \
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
            "0.145, 0.223", \
            "0.32, 0.375" \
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
            "-0.08, -0.138", \
            "-0.177, -0.223" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001262;
      rise_capacitance : 0.001262;
      fall_capacitance : 0.001241;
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
            "-0.006, -0.012", \
            "0.013, 0.013" \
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
            "0.131, 0.305", \
            "0.225, 0.379" \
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
            "0.145, 0.223", \
            "0.32, 0.375" \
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
            "-0.08, -0.138", \
            "-0.177, -0.223" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001181;
      rise_capacitance : 0.001181;
      fall_capacitance : 0.001157;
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
            "-0.006, -0.012", \
            "0.014, 0.015" \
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
            "0.131, 0.305", \
            "0.225, 0.379" \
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
            "0.145, 0.223", \
            "0.32, 0.375" \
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
            "-0.08, -0.138", \
            "-0.177, -0.223" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.001282;
      rise_capacitance : 0.001282;
      fall_capacitance : 0.001261;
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
            "-0.006, -0.012", \
            "0.014, 0.015" \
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
            "0.131, 0.305", \
            "0.225, 0.379" \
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
            "0.145, 0.223", \
            "0.32, 0.375" \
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
            "-0.08, -0.138", \
            "-0.177, -0.223" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004815;
      rise_capacitance : 0.004741;
      fall_capacitance : 0.004815;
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
            "0.068951, 0.068326, 0.076389, 0.096011, 0.120251" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036805, 0.036112, 0.035613, 0.035845, 0.037519" \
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
            "-0.001418, -0.001414, -0.001411, -0.001406, -0.0014" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007802, 0.007079, 0.006516, 0.006263, 0.006149" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.074941;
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.062217, 0.065858, 0.075486, 0.10302, 0.181232", \
            "0.062428, 0.066039, 0.075619, 0.10311, 0.181334", \
            "0.066396, 0.069987, 0.079553, 0.107094, 0.18542", \
            "0.078507, 0.082067, 0.091583, 0.119092, 0.197411", \
            "0.097791, 0.101288, 0.110666, 0.137941, 0.216004" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.022535, 0.018823, 0.008993, -0.019062, -0.098062", \
            "0.022574, 0.018857, 0.009018, -0.019048, -0.098055", \
            "0.022637, 0.018913, 0.009062, -0.01902, -0.098042", \
            "0.02272, 0.01899, 0.009128, -0.018974, -0.098016", \
            "0.022797, 0.019065, 0.009196, -0.01892, -0.097982" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.065295, 0.069025, 0.078917, 0.107159, 0.186441", \
            "0.065843, 0.06956, 0.079432, 0.107654, 0.186959", \
            "0.069342, 0.073028, 0.082837, 0.110985, 0.190309", \
            "0.079058, 0.082679, 0.092349, 0.120258, 0.199405", \
            "0.094276, 0.097828, 0.10734, 0.13493, 0.21368" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.06517, 0.068901, 0.078792, 0.107034, 0.186317", \
            "0.065721, 0.069439, 0.07931, 0.107533, 0.186837", \
            "0.069228, 0.072913, 0.082723, 0.11087, 0.190193", \
            "0.078952, 0.082573, 0.092242, 0.120151, 0.199299", \
            "0.094173, 0.097725, 0.107236, 0.134826, 0.213578" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.065306, 0.069037, 0.078929, 0.10717, 0.186453", \
            "0.065853, 0.06957, 0.079442, 0.107664, 0.186968", \
            "0.069352, 0.073037, 0.082847, 0.110994, 0.190318", \
            "0.079066, 0.082687, 0.092356, 0.120266, 0.199412", \
            "0.094283, 0.097835, 0.107347, 0.134937, 0.213687" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.065164, 0.068895, 0.078786, 0.107028, 0.186311", \
            "0.065711, 0.069428, 0.0793, 0.107523, 0.186826", \
            "0.069213, 0.072899, 0.082708, 0.110855, 0.190179", \
            "0.078932, 0.082553, 0.092222, 0.120132, 0.199279", \
            "0.094152, 0.097704, 0.107215, 0.134805, 0.213556" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.134641, 0.140392, 0.155061, 0.19488, 0.305219", \
            "0.143444, 0.149177, 0.16381, 0.203597, 0.313955", \
            "0.173286, 0.179017, 0.193678, 0.233564, 0.344043", \
            "0.237553, 0.243324, 0.258115, 0.298197, 0.408657", \
            "0.322253, 0.328185, 0.343185, 0.383357, 0.49352" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.025105, 0.028907, 0.038897, 0.066963, 0.144863", \
            "0.035469, 0.039228, 0.049184, 0.077287, 0.155268", \
            "0.053748, 0.059761, 0.073619, 0.104474, 0.18223", \
            "0.068595, 0.078364, 0.100666, 0.149376, 0.243707", \
            "0.068697, 0.083197, 0.116027, 0.186657, 0.320647" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.060996, 0.067899, 0.086311, 0.140602, 0.300223", \
            "0.061088, 0.06799, 0.086391, 0.140648, 0.300229", \
            "0.061714, 0.06855, 0.086794, 0.140823, 0.300252", \
            "0.063292, 0.06997, 0.087836, 0.141376, 0.300396", \
            "0.064789, 0.071111, 0.088261, 0.140776, 0.299553" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.029798, 0.034694, 0.04762, 0.084318, 0.187149", \
            "0.031559, 0.035872, 0.047933, 0.084465, 0.187274", \
            "0.048166, 0.052151, 0.061846, 0.090788, 0.187341", \
            "0.079377, 0.084845, 0.098142, 0.13027, 0.208658", \
            "0.1216, 0.1289, 0.14662, 0.1887, 0.27777" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.136855, 0.142709, 0.157675, 0.198312, 0.309956", \
            "0.145107, 0.150961, 0.165923, 0.206555, 0.31824", \
            "0.168191, 0.174017, 0.188929, 0.2295, 0.34122", \
            "0.21577, 0.221604, 0.236491, 0.276899, 0.38835", \
            "0.27644, 0.28235, 0.29735, 0.3377, 0.44873" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.060817, 0.067685, 0.086045, 0.140321, 0.300147", \
            "0.06083, 0.067696, 0.086051, 0.140325, 0.300146", \
            "0.06097, 0.067831, 0.086167, 0.140387, 0.300154", \
            "0.063206, 0.069872, 0.087761, 0.141206, 0.300278", \
            "0.06713, 0.07352, 0.09078, 0.14304, 0.30087" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.136769, 0.142624, 0.157591, 0.198228, 0.309873", \
            "0.145016, 0.15087, 0.165832, 0.206465, 0.31815", \
            "0.168107, 0.173934, 0.188846, 0.229418, 0.341138", \
            "0.215698, 0.221532, 0.236419, 0.276825, 0.38827", \
            "0.27638, 0.28229, 0.29729, 0.33763, 0.44866" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.060821, 0.067689, 0.086049, 0.140323, 0.300148", \
            "0.060832, 0.067699, 0.086055, 0.140328, 0.300147", \
            "0.060975, 0.067836, 0.086169, 0.14039, 0.300156", \
            "0.063207, 0.069873, 0.087762, 0.141209, 0.300282", \
            "0.06712, 0.07353, 0.09078, 0.14304, 0.30086" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.136886, 0.142741, 0.157708, 0.198345, 0.30999", \
            "0.145135, 0.150989, 0.165952, 0.206585, 0.318271", \
            "0.168218, 0.174044, 0.188957, 0.229529, 0.341249", \
            "0.21579, 0.221625, 0.236514, 0.276924, 0.38837", \
            "0.27646, 0.28237, 0.29737, 0.33772, 0.44875" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.06082, 0.067688, 0.086048, 0.140323, 0.300147", \
            "0.060833, 0.0677, 0.086056, 0.140327, 0.300147", \
            "0.060973, 0.067835, 0.08617, 0.14039, 0.300156", \
            "0.063213, 0.069879, 0.087768, 0.141206, 0.300284", \
            "0.06713, 0.07353, 0.09079, 0.14305, 0.30088" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.136852, 0.142706, 0.157673, 0.19831, 0.309955", \
            "0.145093, 0.150947, 0.165909, 0.206543, 0.318228", \
            "0.168181, 0.174007, 0.18892, 0.229491, 0.341212", \
            "0.215759, 0.221593, 0.236482, 0.276892, 0.38834", \
            "0.27643, 0.28234, 0.29734, 0.33769, 0.44872" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.06082, 0.067689, 0.086048, 0.140323, 0.300148", \
            "0.060833, 0.0677, 0.086055, 0.140327, 0.300148", \
            "0.060974, 0.067835, 0.08617, 0.14039, 0.300153", \
            "0.063212, 0.069879, 0.087768, 0.141208, 0.300276", \
            "0.06713, 0.07352, 0.09079, 0.14304, 0.30088" \
          );
        }
      }
    }
  }
}
