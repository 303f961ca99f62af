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
    area : 31.9056;
    cell_leakage_power : 0.350408;
    leakage_power () {
      value : 0.553817;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 1.6283;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.569498;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.569498;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.569799;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.569498;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.569799;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.569799;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.569977;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.569498;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.569799;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.569799;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.569977;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.569799;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.569977;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.569977;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.570103;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032276;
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
      capacitance : 0.000802;
      rise_capacitance : 0.000688;
      fall_capacitance : 0.000802;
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
            "-0.035, -0.132", \
            "-0.041, -0.087" \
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
            "0.147, 0.321", \
            "0.21, 0.375" \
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
            "0.131, 0.22", \
            "0.29, 0.348" \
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
            "-0.071, -0.144", \
            "-0.122, -0.181" \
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
            "-0.035, -0.131", \
            "-0.041, -0.086" \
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
            "0.148, 0.321", \
            "0.21, 0.375" \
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
            "0.132, 0.22", \
            "0.29, 0.348" \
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
            "-0.07, -0.144", \
            "-0.122, -0.181" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.000839;
      rise_capacitance : 0.000731;
      fall_capacitance : 0.000839;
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
            "-0.034, -0.133", \
            "-0.041, -0.086" \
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
            "0.147, 0.321", \
            "0.21, 0.375" \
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
            "0.131, 0.22", \
            "0.29, 0.348" \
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
            "-0.071, -0.144", \
            "-0.122, -0.181" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000933;
      rise_capacitance : 0.000825;
      fall_capacitance : 0.000933;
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
            "-0.034, -0.132", \
            "-0.041, -0.087" \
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
            "0.146, 0.321", \
            "0.21, 0.375" \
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
            "0.132, 0.22", \
            "0.29, 0.348" \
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
            "-0.07, -0.144", \
            "-0.122, -0.181" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005008;
      rise_capacitance : 0.005008;
      fall_capacitance : 0.004957;
      clock : "true";
      min_pulse_width_high : 0.421;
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
            "0.065672, 0.063895, 0.061917, 0.065958, 0.075236" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.045801, 0.045296, 0.044811, 0.044658, 0.044927" \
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
            "-0.00364, -0.003642, -0.00364, -0.003641, -0.003638" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006053, 0.005451, 0.004862, 0.004567, 0.004438" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.055667;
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.061945, 0.064678, 0.071876, 0.09243, 0.150474", \
            "0.061827, 0.064529, 0.071683, 0.092203, 0.150269", \
            "0.062088, 0.064772, 0.071907, 0.092462, 0.150668", \
            "0.065046, 0.067739, 0.074911, 0.095562, 0.153933", \
            "0.071647, 0.074319, 0.081458, 0.102074, 0.160429" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.020181, 0.017433, 0.010155, -0.010751, -0.069562", \
            "0.020191, 0.017442, 0.010154, -0.010752, -0.069563", \
            "0.020197, 0.017446, 0.010156, -0.010751, -0.069563", \
            "0.020199, 0.017449, 0.010158, -0.010748, -0.069563", \
            "0.020199, 0.017448, 0.010158, -0.010752, -0.069559" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.064199, 0.066998, 0.074393, 0.095513, 0.154544", \
            "0.064575, 0.067356, 0.074727, 0.09582, 0.15487", \
            "0.066963, 0.069721, 0.077047, 0.098087, 0.157163", \
            "0.073582, 0.076295, 0.083532, 0.104412, 0.163367", \
            "0.083518, 0.086184, 0.093316, 0.113981, 0.172658" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.064073, 0.066872, 0.074269, 0.095388, 0.15442", \
            "0.06445, 0.067229, 0.0746, 0.095694, 0.154742", \
            "0.066834, 0.069593, 0.07692, 0.097958, 0.157035", \
            "0.07345, 0.076165, 0.083403, 0.104285, 0.163236", \
            "0.083387, 0.086055, 0.093187, 0.113852, 0.172527" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.064206, 0.067005, 0.074403, 0.095521, 0.154553", \
            "0.064572, 0.067352, 0.074725, 0.095818, 0.154866", \
            "0.066946, 0.069703, 0.077031, 0.09807, 0.157148", \
            "0.073554, 0.076269, 0.083505, 0.104386, 0.163338", \
            "0.083486, 0.086153, 0.093285, 0.113952, 0.17263" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.06408, 0.066879, 0.074277, 0.095395, 0.154427", \
            "0.06445, 0.067232, 0.074604, 0.095696, 0.154742", \
            "0.066829, 0.069587, 0.076914, 0.097952, 0.157031", \
            "0.07344, 0.076155, 0.083393, 0.104274, 0.163225", \
            "0.083375, 0.086042, 0.093174, 0.113839, 0.172518" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.153398, 0.157871, 0.169388, 0.200746, 0.285977", \
            "0.161871, 0.166345, 0.177834, 0.209189, 0.294467", \
            "0.182197, 0.186678, 0.198201, 0.229667, 0.315159", \
            "0.223664, 0.228311, 0.240133, 0.272108, 0.358018", \
            "0.273671, 0.278559, 0.290945, 0.323763, 0.410391" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.033505, 0.036845, 0.045691, 0.071007, 0.142073", \
            "0.044427, 0.047777, 0.056634, 0.081986, 0.15314", \
            "0.069171, 0.073736, 0.08476, 0.111257, 0.182319", \
            "0.096303, 0.103741, 0.1216, 0.163331, 0.247817", \
            "0.112767, 0.123817, 0.150157, 0.211007, 0.331907" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.070792, 0.076227, 0.090635, 0.132683, 0.255222", \
            "0.070864, 0.076283, 0.090724, 0.132713, 0.255297", \
            "0.071522, 0.076865, 0.091209, 0.132993, 0.255362", \
            "0.072576, 0.077945, 0.092098, 0.13354, 0.25562", \
            "0.074725, 0.079861, 0.093442, 0.133761, 0.254628" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.040148, 0.044512, 0.056152, 0.089719, 0.184798", \
            "0.040832, 0.044962, 0.056262, 0.089899, 0.184933", \
            "0.056493, 0.059526, 0.067871, 0.095253, 0.185067", \
            "0.091065, 0.095407, 0.106206, 0.133698, 0.205107", \
            "0.13769, 0.14346, 0.1577, 0.19315, 0.27245" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.142684, 0.14725, 0.15901, 0.191056, 0.277518", \
            "0.15243, 0.156995, 0.168755, 0.200797, 0.287297", \
            "0.181591, 0.186135, 0.197863, 0.229883, 0.31645", \
            "0.240215, 0.244794, 0.256551, 0.288527, 0.37494", \
            "0.30976, 0.31441, 0.3263, 0.3584, 0.4448" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.070609, 0.076032, 0.090386, 0.132349, 0.255032", \
            "0.070641, 0.07603, 0.090385, 0.132357, 0.255139", \
            "0.070788, 0.076183, 0.090521, 0.132431, 0.255064", \
            "0.073345, 0.078552, 0.092499, 0.133699, 0.255459", \
            "0.07811, 0.08308, 0.09638, 0.13639, 0.25684" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.142679, 0.147247, 0.159007, 0.19105, 0.277516", \
            "0.152436, 0.157003, 0.168753, 0.2008, 0.287299", \
            "0.181588, 0.186144, 0.197864, 0.229883, 0.316441", \
            "0.240222, 0.244795, 0.256552, 0.288522, 0.37493", \
            "0.30976, 0.31441, 0.32631, 0.3584, 0.4448" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.070618, 0.076019, 0.090376, 0.13235, 0.255025", \
            "0.070623, 0.076007, 0.09038, 0.132381, 0.255103", \
            "0.070764, 0.076171, 0.090522, 0.132459, 0.255144", \
            "0.07333, 0.078552, 0.0925, 0.133645, 0.25539", \
            "0.07811, 0.08308, 0.09639, 0.13638, 0.25689" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.142883, 0.147453, 0.15921, 0.191259, 0.277723", \
            "0.15262, 0.157184, 0.168944, 0.200987, 0.287485", \
            "0.181752, 0.186302, 0.198028, 0.230048, 0.316611", \
            "0.24038, 0.244956, 0.256723, 0.288693, 0.3751", \
            "0.30991, 0.31456, 0.32646, 0.35855, 0.44497" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.070614, 0.076026, 0.090391, 0.132387, 0.255064", \
            "0.070617, 0.076029, 0.090401, 0.132358, 0.255137", \
            "0.070781, 0.07618, 0.090516, 0.132439, 0.255156", \
            "0.073338, 0.078529, 0.092494, 0.133665, 0.255411", \
            "0.07812, 0.08309, 0.09639, 0.1364, 0.25688" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.142782, 0.14735, 0.159112, 0.191154, 0.27762", \
            "0.152529, 0.157091, 0.168845, 0.200894, 0.287394", \
            "0.181666, 0.186217, 0.197946, 0.229965, 0.316525", \
            "0.240301, 0.244877, 0.256639, 0.288609, 0.37501", \
            "0.30984, 0.31448, 0.32638, 0.35848, 0.44488" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.070621, 0.076027, 0.090383, 0.132348, 0.255134", \
            "0.070618, 0.076041, 0.090404, 0.132378, 0.25504", \
            "0.070775, 0.076178, 0.090513, 0.132427, 0.25514", \
            "0.073344, 0.078553, 0.092513, 0.133687, 0.255418", \
            "0.07811, 0.08309, 0.0964, 0.13639, 0.25689" \
          );
        }
      }
    }
  }
}
