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
    area : 22.5216;
    cell_leakage_power : 0.70815;
    leakage_power () {
      value : 1.21724;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 2.45331;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23818;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23818;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23818;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23895;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23818;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23895;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23867;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23895;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23895;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23916;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027372;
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
      capacitance : 0.000801;
      rise_capacitance : 0.000701;
      fall_capacitance : 0.000801;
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
            "-0.084, -0.176", \
            "-0.065, -0.252" \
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
            "0.129, 0.318", \
            "0.194, 0.373" \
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
            "0.11, 0.198", \
            "0.284, 0.341" \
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
            "-0.062, -0.139", \
            "-0.113, -0.182" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.000912;
      rise_capacitance : 0.000811;
      fall_capacitance : 0.000912;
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
            "-0.083, -0.176", \
            "-0.065, -0.252" \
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
            "0.13, 0.318", \
            "0.194, 0.373" \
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
            "0.111, 0.198", \
            "0.284, 0.341" \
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
            "-0.061, -0.139", \
            "-0.113, -0.182" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.000842;
      rise_capacitance : 0.000735;
      fall_capacitance : 0.000842;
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
            "-0.084, -0.176", \
            "-0.065, -0.252" \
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
            "0.129, 0.318", \
            "0.194, 0.373" \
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
            "0.112, 0.198", \
            "0.284, 0.343" \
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
            "-0.062, -0.139", \
            "-0.113, -0.182" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000936;
      rise_capacitance : 0.000829;
      fall_capacitance : 0.000936;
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
            "-0.085, -0.176", \
            "-0.065, -0.252" \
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
            "0.13, 0.318", \
            "0.194, 0.373" \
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
            "0.111, 0.198", \
            "0.284, 0.341" \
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
            "-0.061, -0.139", \
            "-0.113, -0.182" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003398;
      rise_capacitance : 0.003398;
      fall_capacitance : 0.003343;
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
            "0.031613, 0.031245, 0.031313, 0.034463, 0.040466" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.03559, 0.035231, 0.034892, 0.034786, 0.035056" \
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
            "-0.002987, -0.002987, -0.002987, -0.002986, -0.002988" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00336, 0.003259, 0.003181, 0.003149, 0.003133" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.058811;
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
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.028911, 0.031766, 0.039206, 0.060634, 0.121297", \
            "0.028781, 0.031616, 0.039056, 0.060564, 0.121497", \
            "0.029194, 0.032009, 0.039486, 0.061126, 0.122512", \
            "0.031784, 0.034625, 0.042183, 0.063933, 0.125573", \
            "0.037021, 0.039823, 0.047361, 0.06912, 0.130776" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "-0.000861, -0.003765, -0.011435, -0.03341, -0.095354", \
            "-0.00086, -0.00376, -0.01143, -0.033408, -0.095345", \
            "-0.000858, -0.003759, -0.011429, -0.033406, -0.095327", \
            "-0.000857, -0.003757, -0.011428, -0.033402, -0.095318", \
            "-0.000862, -0.003761, -0.011429, -0.033402, -0.095318" \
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
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.030798, 0.033763, 0.041566, 0.06353, 0.12417", \
            "0.031054, 0.034014, 0.041811, 0.063844, 0.124766", \
            "0.033024, 0.035951, 0.043722, 0.065824, 0.12726", \
            "0.038327, 0.041184, 0.048861, 0.070928, 0.132764", \
            "0.046238, 0.04902, 0.056574, 0.078516, 0.140432" \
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
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.030672, 0.033639, 0.041441, 0.063404, 0.124044", \
            "0.030927, 0.033886, 0.041682, 0.063717, 0.124638", \
            "0.032895, 0.035822, 0.043592, 0.065694, 0.127134", \
            "0.038196, 0.041055, 0.048732, 0.070798, 0.132635", \
            "0.046107, 0.048889, 0.056443, 0.078386, 0.1403" \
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
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.030803, 0.03377, 0.04157, 0.063514, 0.124174", \
            "0.031047, 0.034006, 0.041803, 0.063837, 0.124759", \
            "0.033002, 0.035928, 0.043699, 0.0658, 0.127241", \
            "0.038295, 0.041153, 0.04883, 0.070896, 0.132732", \
            "0.046205, 0.048986, 0.056539, 0.078483, 0.140397" \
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
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.030678, 0.033644, 0.041445, 0.063389, 0.124048", \
            "0.030926, 0.033886, 0.041683, 0.063717, 0.124638", \
            "0.032887, 0.035814, 0.043584, 0.065687, 0.127124", \
            "0.038185, 0.041042, 0.048719, 0.070786, 0.132622", \
            "0.046093, 0.048876, 0.05643, 0.078373, 0.140288" \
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
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.115002, 0.127782, 0.156417, 0.228157, 0.424926", \
            "0.124386, 0.137134, 0.165785, 0.237625, 0.434473", \
            "0.145878, 0.158726, 0.187667, 0.259854, 0.456886", \
            "0.187549, 0.201886, 0.232475, 0.30562, 0.502843", \
            "0.239434, 0.255665, 0.28854, 0.363537, 0.56122" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.025572, 0.03847, 0.072837, 0.170697, 0.444963", \
            "0.036582, 0.049471, 0.083878, 0.181844, 0.456163", \
            "0.056554, 0.075884, 0.113381, 0.211322, 0.485577", \
            "0.074479, 0.106544, 0.16619, 0.277107, 0.550977", \
            "0.078547, 0.126817, 0.214647, 0.372077, 0.660077" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.036254, 0.049872, 0.083848, 0.181911, 0.471275", \
            "0.036323, 0.04988, 0.083897, 0.182091, 0.471363", \
            "0.03739, 0.050713, 0.084315, 0.182223, 0.471404", \
            "0.038506, 0.051943, 0.085354, 0.182577, 0.471341", \
            "0.04218, 0.055283, 0.087244, 0.182274, 0.470381" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.022969, 0.03998, 0.085536, 0.217374, 0.587058", \
            "0.024395, 0.040198, 0.085873, 0.217517, 0.58719", \
            "0.038393, 0.053638, 0.090407, 0.217597, 0.586975", \
            "0.06362, 0.084786, 0.126603, 0.230903, 0.5871", \
            "0.09885, 0.1277, 0.18203, 0.29175, 0.59987" \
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
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.101664, 0.11484, 0.144519, 0.217545, 0.414226", \
            "0.111944, 0.125104, 0.154785, 0.227885, 0.424733", \
            "0.142846, 0.155933, 0.185578, 0.258826, 0.45606", \
            "0.203706, 0.217219, 0.247393, 0.32097, 0.51867", \
            "0.27891, 0.29327, 0.32432, 0.39845, 0.59687" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.036156, 0.049511, 0.083194, 0.181609, 0.471239", \
            "0.036111, 0.049529, 0.083239, 0.181505, 0.471339", \
            "0.036317, 0.049733, 0.083366, 0.181622, 0.471358", \
            "0.040304, 0.052997, 0.085518, 0.182207, 0.47133", \
            "0.04644, 0.05821, 0.08899, 0.18408, 0.47199" \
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
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.101658, 0.114838, 0.144511, 0.217538, 0.414226", \
            "0.111944, 0.125107, 0.154783, 0.227886, 0.424726", \
            "0.142861, 0.155932, 0.185578, 0.258826, 0.45606", \
            "0.20371, 0.217224, 0.247391, 0.32097, 0.51865", \
            "0.27891, 0.29327, 0.32432, 0.39845, 0.59687" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.036158, 0.049494, 0.083227, 0.181485, 0.47122", \
            "0.036076, 0.04953, 0.083255, 0.181636, 0.47137", \
            "0.036366, 0.049724, 0.083375, 0.181712, 0.471213", \
            "0.04025, 0.052936, 0.0855, 0.182358, 0.47123", \
            "0.04656, 0.05821, 0.089, 0.18408, 0.47212" \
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
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.101925, 0.115103, 0.144777, 0.217806, 0.414485", \
            "0.112183, 0.125342, 0.155025, 0.228118, 0.424959", \
            "0.143068, 0.15614, 0.185784, 0.259036, 0.45627", \
            "0.203902, 0.217422, 0.247598, 0.32118, 0.51887", \
            "0.27911, 0.29347, 0.32451, 0.39865, 0.5971" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.03615, 0.049494, 0.083242, 0.181709, 0.471322", \
            "0.036072, 0.049523, 0.083213, 0.181635, 0.471271", \
            "0.036378, 0.049727, 0.083358, 0.18172, 0.471215", \
            "0.040349, 0.052926, 0.085506, 0.182345, 0.47129", \
            "0.04636, 0.05827, 0.08905, 0.18411, 0.47211" \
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
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.101794, 0.114969, 0.144645, 0.21767, 0.41437", \
            "0.112059, 0.125225, 0.154903, 0.228001, 0.424835", \
            "0.14295, 0.156034, 0.185682, 0.258927, 0.45618", \
            "0.203792, 0.217318, 0.24749, 0.32107, 0.51877", \
            "0.27901, 0.29337, 0.32441, 0.39855, 0.59699" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.036075, 0.049509, 0.08325, 0.181643, 0.471325", \
            "0.036127, 0.049517, 0.083202, 0.181681, 0.471223", \
            "0.036324, 0.049719, 0.083351, 0.181499, 0.471383", \
            "0.040285, 0.052924, 0.085498, 0.182368, 0.47141", \
            "0.04651, 0.05823, 0.08904, 0.18409, 0.47211" \
          );
        }
      }
    }
  }
}
