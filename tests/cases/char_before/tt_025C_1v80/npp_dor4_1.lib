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
            "-0.031, -0.13", \
            "-0.038, -0.086" \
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
            "0.146, 0.328", \
            "0.213, 0.377" \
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
            "0.134, 0.224", \
            "0.294, 0.353" \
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
            "-0.069, -0.144", \
            "-0.116, -0.182" \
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
            "-0.031, -0.13", \
            "-0.038, -0.087" \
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
            "0.146, 0.328", \
            "0.213, 0.377" \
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
            "0.134, 0.224", \
            "0.294, 0.353" \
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
            "-0.069, -0.144", \
            "-0.116, -0.182" \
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
            "-0.031, -0.129", \
            "-0.037, -0.086" \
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
            "0.146, 0.328", \
            "0.213, 0.376" \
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
            "0.134, 0.224", \
            "0.294, 0.353" \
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
            "-0.069, -0.144", \
            "-0.117, -0.182" \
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
            "-0.031, -0.129", \
            "-0.038, -0.086" \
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
            "0.146, 0.328", \
            "0.213, 0.377" \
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
            "0.134, 0.224", \
            "0.294, 0.353" \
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
            "-0.069, -0.144", \
            "-0.116, -0.182" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005008;
      rise_capacitance : 0.005008;
      fall_capacitance : 0.004952;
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
            "0.06567, 0.063885, 0.061923, 0.065962, 0.075242" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.045781, 0.045287, 0.044806, 0.044654, 0.044924" \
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
            "-0.003643, -0.003642, -0.003642, -0.003641, -0.003641" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006037, 0.005446, 0.004862, 0.004568, 0.004437" \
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
            "0.061942, 0.064675, 0.071875, 0.092433, 0.150483", \
            "0.061822, 0.064525, 0.071681, 0.092201, 0.150271", \
            "0.062079, 0.064765, 0.071902, 0.092455, 0.15067", \
            "0.065036, 0.067732, 0.074904, 0.095559, 0.153937", \
            "0.071635, 0.074313, 0.081451, 0.102069, 0.160435" \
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
            "0.020179, 0.017433, 0.010151, -0.010751, -0.069559", \
            "0.020192, 0.017443, 0.010155, -0.010751, -0.069563", \
            "0.0202, 0.017449, 0.010158, -0.01075, -0.069562", \
            "0.020202, 0.01745, 0.01016, -0.010749, -0.069562", \
            "0.020203, 0.017452, 0.01016, -0.010748, -0.069561" \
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
            "0.064191, 0.06699, 0.074388, 0.09551, 0.154549", \
            "0.064567, 0.067348, 0.07472, 0.095816, 0.15487", \
            "0.066948, 0.069706, 0.077033, 0.098075, 0.157159", \
            "0.073564, 0.07628, 0.083516, 0.104398, 0.163364", \
            "0.083496, 0.086168, 0.0933, 0.113967, 0.172655" \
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
            "0.064066, 0.066865, 0.074263, 0.095384, 0.154423", \
            "0.064441, 0.067222, 0.074593, 0.095689, 0.154744", \
            "0.06682, 0.069577, 0.076904, 0.097946, 0.157031", \
            "0.073434, 0.076151, 0.083386, 0.104268, 0.163234", \
            "0.083366, 0.086038, 0.09317, 0.113837, 0.172525" \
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
            "0.064198, 0.066997, 0.074395, 0.095517, 0.154556", \
            "0.064564, 0.067345, 0.074717, 0.095813, 0.154868", \
            "0.066931, 0.069689, 0.077016, 0.098058, 0.157143", \
            "0.073537, 0.076253, 0.083489, 0.104371, 0.163337", \
            "0.083465, 0.086137, 0.093269, 0.113936, 0.172624" \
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
            "0.064072, 0.066871, 0.074269, 0.095391, 0.15443", \
            "0.064443, 0.067224, 0.074595, 0.095691, 0.154745", \
            "0.066814, 0.069572, 0.076899, 0.097941, 0.157026", \
            "0.073424, 0.07614, 0.083376, 0.104258, 0.163223", \
            "0.083353, 0.086025, 0.093158, 0.113825, 0.172513" \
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
            "0.153399, 0.157878, 0.169386, 0.200744, 0.285977", \
            "0.161872, 0.166338, 0.177831, 0.209182, 0.29446", \
            "0.182196, 0.186671, 0.198195, 0.229661, 0.31515", \
            "0.223689, 0.228322, 0.24014, 0.272109, 0.358017", \
            "0.273722, 0.278596, 0.290966, 0.323782, 0.410407" \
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
            "0.033497, 0.036834, 0.045684, 0.071002, 0.142055", \
            "0.044439, 0.047778, 0.056636, 0.081993, 0.153127", \
            "0.069192, 0.073756, 0.08478, 0.111272, 0.182314", \
            "0.096349, 0.103792, 0.121651, 0.163371, 0.247837", \
            "0.112857, 0.123897, 0.150227, 0.211067, 0.331977" \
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
            "0.070763, 0.076187, 0.090617, 0.132656, 0.255186", \
            "0.070826, 0.076255, 0.090679, 0.132697, 0.255195", \
            "0.071471, 0.07685, 0.091161, 0.132977, 0.255261", \
            "0.072517, 0.077886, 0.092045, 0.13347, 0.255596", \
            "0.074685, 0.079785, 0.093402, 0.133711, 0.254596" \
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
            "0.040116, 0.044478, 0.056093, 0.089649, 0.184664", \
            "0.040803, 0.04492, 0.056225, 0.089818, 0.184824", \
            "0.056436, 0.059481, 0.067821, 0.095152, 0.184928", \
            "0.090928, 0.09527, 0.10609, 0.133503, 0.204948", \
            "0.13756, 0.14331, 0.15754, 0.19292, 0.2721" \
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
            "0.142685, 0.147252, 0.159011, 0.191057, 0.277514", \
            "0.152429, 0.156995, 0.168749, 0.200793, 0.287289", \
            "0.181585, 0.186134, 0.19786, 0.229877, 0.316437", \
            "0.24022, 0.244789, 0.256553, 0.288524, 0.37493", \
            "0.3098, 0.31444, 0.32633, 0.35843, 0.44484" \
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
            "0.070584, 0.075984, 0.090355, 0.132325, 0.255009", \
            "0.070598, 0.075996, 0.090368, 0.132334, 0.255009", \
            "0.07074, 0.076136, 0.090489, 0.132414, 0.255025", \
            "0.073272, 0.078497, 0.092457, 0.133632, 0.255337", \
            "0.07804, 0.083, 0.09634, 0.13637, 0.25678" \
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
            "0.142685, 0.147251, 0.159009, 0.191054, 0.27751", \
            "0.152431, 0.156997, 0.168751, 0.200794, 0.287289", \
            "0.181586, 0.186135, 0.19786, 0.229876, 0.316436", \
            "0.240221, 0.244791, 0.256553, 0.288523, 0.37492", \
            "0.3098, 0.31444, 0.32633, 0.35843, 0.44484" \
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
            "0.07058, 0.075979, 0.09035, 0.132322, 0.255007", \
            "0.070594, 0.075991, 0.090363, 0.13233, 0.255008", \
            "0.070735, 0.076131, 0.090485, 0.132411, 0.255026", \
            "0.073267, 0.078492, 0.092453, 0.133619, 0.255327", \
            "0.07804, 0.08299, 0.09634, 0.13636, 0.25676" \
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
            "0.142891, 0.147457, 0.159215, 0.19126, 0.277716", \
            "0.152619, 0.157184, 0.168939, 0.200982, 0.287477", \
            "0.181752, 0.186302, 0.198027, 0.230042, 0.316602", \
            "0.240385, 0.244954, 0.256719, 0.288692, 0.37509", \
            "0.30995, 0.31459, 0.32648, 0.35859, 0.445" \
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
            "0.070577, 0.075979, 0.090349, 0.13232, 0.255007", \
            "0.070592, 0.075991, 0.090363, 0.132329, 0.255007", \
            "0.070736, 0.076129, 0.090485, 0.132409, 0.255028", \
            "0.073281, 0.078504, 0.092467, 0.13364, 0.255329", \
            "0.07805, 0.083, 0.09635, 0.13637, 0.25679" \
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
            "0.142789, 0.147354, 0.159112, 0.191158, 0.277614", \
            "0.152525, 0.157091, 0.168845, 0.200888, 0.287383", \
            "0.181668, 0.186217, 0.197943, 0.229958, 0.316518", \
            "0.240302, 0.244871, 0.256635, 0.288607, 0.37501", \
            "0.30987, 0.31452, 0.3264, 0.35851, 0.44492" \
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
            "0.070578, 0.075979, 0.090349, 0.132321, 0.255006", \
            "0.070592, 0.075991, 0.090362, 0.13233, 0.255007", \
            "0.070735, 0.07613, 0.090483, 0.132409, 0.255023", \
            "0.073274, 0.078497, 0.092456, 0.13363, 0.255334", \
            "0.07805, 0.083, 0.09635, 0.13636, 0.25678" \
          );
        }
      }
    }
  }
}
