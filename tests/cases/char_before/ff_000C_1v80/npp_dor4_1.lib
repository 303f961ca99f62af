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
    area : 26.2752;
    cell_leakage_power : 0.814161;
    leakage_power () {
      value : 1.33912;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 4.00253;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.3564;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.3564;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35675;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.3564;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35675;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35675;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35696;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.3564;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35675;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35675;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35696;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35675;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35696;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35696;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35711;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.024032;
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
      capacitance : 0.000804;
      rise_capacitance : 0.000682;
      fall_capacitance : 0.000804;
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
            "-0.02, -0.072", \
            "-0.016, -0.035" \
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
            "0.101, 0.294", \
            "0.148, 0.324" \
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
            "0.093, 0.159", \
            "0.271, 0.301" \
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
            "-0.041, -0.082", \
            "-0.068, -0.107" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.000915;
      rise_capacitance : 0.000801;
      fall_capacitance : 0.000915;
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
            "-0.02, -0.072", \
            "-0.016, -0.035" \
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
            "0.101, 0.294", \
            "0.148, 0.324" \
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
            "0.093, 0.159", \
            "0.271, 0.3" \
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
            "-0.041, -0.082", \
            "-0.068, -0.107" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.00084;
      rise_capacitance : 0.000725;
      fall_capacitance : 0.00084;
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
            "-0.02, -0.071", \
            "-0.015, -0.034" \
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
            "0.101, 0.294", \
            "0.147, 0.324" \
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
            "0.093, 0.16", \
            "0.271, 0.301" \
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
            "-0.041, -0.082", \
            "-0.068, -0.107" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000934;
      rise_capacitance : 0.000819;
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
            "-0.02, -0.071", \
            "-0.016, -0.035" \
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
            "0.101, 0.294", \
            "0.148, 0.324" \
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
            "0.093, 0.159", \
            "0.271, 0.301" \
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
            "-0.041, -0.082", \
            "-0.068, -0.107" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003596;
      rise_capacitance : 0.003596;
      fall_capacitance : 0.003551;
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
            "0.041809, 0.040915, 0.041829, 0.047232, 0.056725" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.038009, 0.037572, 0.037309, 0.03757, 0.038898" \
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
            "-0.003047, -0.003047, -0.003046, -0.003045, -0.003044" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004131, 0.003851, 0.003602, 0.003484, 0.003432" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.112836;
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.04284, 0.048278, 0.062678, 0.104525, 0.223398", \
            "0.042788, 0.048212, 0.062621, 0.104509, 0.223419", \
            "0.044001, 0.04946, 0.063959, 0.105962, 0.224949", \
            "0.048943, 0.054371, 0.06885, 0.110852, 0.229835", \
            "0.057503, 0.062838, 0.077189, 0.119062, 0.23796" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.007747, 0.002141, -0.012568, -0.05483, -0.173996", \
            "0.00775, 0.002143, -0.012568, -0.05483, -0.173998", \
            "0.007752, 0.002144, -0.012567, -0.05483, -0.173997", \
            "0.007754, 0.002146, -0.012566, -0.054828, -0.173996", \
            "0.007757, 0.002148, -0.012563, -0.054825, -0.173993" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.044953, 0.050592, 0.065403, 0.107711, 0.226465", \
            "0.045529, 0.051159, 0.065969, 0.108314, 0.227138", \
            "0.048957, 0.054521, 0.069276, 0.111666, 0.230657", \
            "0.056625, 0.062043, 0.076589, 0.118838, 0.237961", \
            "0.06819, 0.073441, 0.087692, 0.129594, 0.248632" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.044828, 0.050466, 0.065278, 0.107586, 0.226341", \
            "0.045402, 0.051032, 0.065842, 0.108187, 0.22701", \
            "0.048829, 0.054392, 0.069148, 0.111538, 0.230527", \
            "0.056495, 0.061913, 0.07646, 0.118708, 0.237833", \
            "0.06806, 0.073311, 0.087562, 0.129464, 0.248502" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.04496, 0.050599, 0.06541, 0.107718, 0.226472", \
            "0.045523, 0.051153, 0.065964, 0.108309, 0.227133", \
            "0.048939, 0.054503, 0.069259, 0.111649, 0.230639", \
            "0.056599, 0.062017, 0.076563, 0.118813, 0.237935", \
            "0.068161, 0.073412, 0.087664, 0.129565, 0.248605" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.044834, 0.050473, 0.065284, 0.107592, 0.226346", \
            "0.045402, 0.051033, 0.065843, 0.108188, 0.227012", \
            "0.048823, 0.054386, 0.069142, 0.111532, 0.230522", \
            "0.056485, 0.061903, 0.07645, 0.118699, 0.237822", \
            "0.068048, 0.073299, 0.087551, 0.129453, 0.248492" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.092539, 0.101853, 0.1244, 0.184449, 0.351845", \
            "0.100122, 0.109429, 0.132005, 0.192113, 0.359561", \
            "0.118358, 0.127837, 0.150644, 0.210939, 0.378477", \
            "0.147571, 0.157857, 0.18166, 0.242476, 0.41004", \
            "0.17567, 0.187099, 0.212228, 0.273836, 0.441517" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.033348, 0.046086, 0.079754, 0.17603, 0.445573", \
            "0.043607, 0.056347, 0.09005, 0.186381, 0.455953", \
            "0.06596, 0.082446, 0.117429, 0.213559, 0.483057", \
            "0.087752, 0.114214, 0.167897, 0.274887, 0.543657", \
            "0.096167, 0.134917, 0.212377, 0.362347, 0.645387" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.037808, 0.048454, 0.076233, 0.159297, 0.403161", \
            "0.037931, 0.048554, 0.07629, 0.159309, 0.403161", \
            "0.039227, 0.049594, 0.076747, 0.159408, 0.403163", \
            "0.042275, 0.052017, 0.078128, 0.159635, 0.403143", \
            "0.049692, 0.058446, 0.082157, 0.160343, 0.402432" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.037324, 0.053904, 0.098053, 0.225584, 0.58495", \
            "0.038053, 0.054022, 0.098193, 0.225668, 0.584965", \
            "0.053653, 0.065857, 0.102367, 0.225685, 0.584963", \
            "0.08661, 0.103303, 0.139849, 0.239877, 0.5849", \
            "0.13072, 0.15306, 0.20059, 0.30382, 0.60051" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.0848, 0.094356, 0.117376, 0.177948, 0.34521", \
            "0.094126, 0.103681, 0.12671, 0.187333, 0.354688", \
            "0.120665, 0.130186, 0.153198, 0.213885, 0.381434", \
            "0.161927, 0.171845, 0.195275, 0.256244, 0.42389", \
            "0.20544, 0.21606, 0.24014, 0.30099, 0.46873" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.037578, 0.048136, 0.075887, 0.159129, 0.403156", \
            "0.037622, 0.048167, 0.075906, 0.159129, 0.403157", \
            "0.038643, 0.0489, 0.076267, 0.159213, 0.403156", \
            "0.044635, 0.053796, 0.079288, 0.160405, 0.403297", \
            "0.053, 0.06114, 0.08394, 0.16196, 0.40394" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.084802, 0.094357, 0.117375, 0.177947, 0.345208", \
            "0.09413, 0.103684, 0.126711, 0.187333, 0.354688", \
            "0.120667, 0.130188, 0.153198, 0.213884, 0.381433", \
            "0.161931, 0.171849, 0.195277, 0.256243, 0.42388", \
            "0.20545, 0.21606, 0.24014, 0.30099, 0.46873" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.037574, 0.048133, 0.075883, 0.159127, 0.403158", \
            "0.037619, 0.048163, 0.075902, 0.159128, 0.403157", \
            "0.038639, 0.048896, 0.076262, 0.15921, 0.403157", \
            "0.044634, 0.053792, 0.079283, 0.160392, 0.403297", \
            "0.053, 0.06114, 0.08394, 0.16196, 0.40394" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.084964, 0.094521, 0.117539, 0.17811, 0.345372", \
            "0.094278, 0.103833, 0.126859, 0.187481, 0.354836", \
            "0.120806, 0.130327, 0.153338, 0.214024, 0.381573", \
            "0.162057, 0.171976, 0.195408, 0.256387, 0.42403", \
            "0.20557, 0.21618, 0.24026, 0.30112, 0.46887" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.037577, 0.048129, 0.075884, 0.159127, 0.403154", \
            "0.037618, 0.048165, 0.075903, 0.159127, 0.403159", \
            "0.038641, 0.048899, 0.076263, 0.159211, 0.403157", \
            "0.044637, 0.053797, 0.079295, 0.160412, 0.403305", \
            "0.053, 0.06115, 0.08394, 0.16197, 0.40396" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.084884, 0.094439, 0.117458, 0.178029, 0.34529", \
            "0.094204, 0.103759, 0.126785, 0.187407, 0.354762", \
            "0.120736, 0.130257, 0.153267, 0.213954, 0.381502", \
            "0.161994, 0.171912, 0.195342, 0.256314, 0.42396", \
            "0.20551, 0.21612, 0.2402, 0.30105, 0.4688" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.037575, 0.048131, 0.075883, 0.159127, 0.403155", \
            "0.037618, 0.048164, 0.075903, 0.159127, 0.403153", \
            "0.038639, 0.048897, 0.076262, 0.15921, 0.403158", \
            "0.044634, 0.053795, 0.079289, 0.160408, 0.403296", \
            "0.053, 0.06114, 0.08394, 0.16196, 0.40396" \
          );
        }
      }
    }
  }
}
