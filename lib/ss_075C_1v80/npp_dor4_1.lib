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
      rise_capacitance : 0.000693;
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
            "-0.068, -0.252" \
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
      capacitance : 0.000913;
      rise_capacitance : 0.000811;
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
            "-0.085, -0.176", \
            "-0.068, -0.252" \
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
      capacitance : 0.000836;
      rise_capacitance : 0.000735;
      fall_capacitance : 0.000836;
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
            "-0.068, -0.252" \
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
      capacitance : 0.000931;
      rise_capacitance : 0.000829;
      fall_capacitance : 0.000931;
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
            "-0.068, -0.252" \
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
            "0.031606, 0.031242, 0.031312, 0.034463, 0.040465" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.035591, 0.035231, 0.034891, 0.034785, 0.035053" \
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
            "-0.002986, -0.002988, -0.002987, -0.002986, -0.002988" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003362, 0.003259, 0.003183, 0.00315, 0.003133" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.058755;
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.028915, 0.031766, 0.03919, 0.060639, 0.121303", \
            "0.028782, 0.031616, 0.03904, 0.060563, 0.121497", \
            "0.029194, 0.03201, 0.039472, 0.061122, 0.122512", \
            "0.031785, 0.034625, 0.042168, 0.063933, 0.125573", \
            "0.037018, 0.039822, 0.047346, 0.069118, 0.130776" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "-0.000863, -0.00376, -0.011416, -0.033415, -0.095354", \
            "-0.000859, -0.00376, -0.011412, -0.033408, -0.095345", \
            "-0.000861, -0.003758, -0.01141, -0.033405, -0.095329", \
            "-0.000857, -0.003757, -0.011411, -0.033402, -0.095316", \
            "-0.000861, -0.003762, -0.011413, -0.033402, -0.095317" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.030798, 0.033764, 0.041549, 0.063506, 0.12417", \
            "0.031054, 0.034014, 0.041793, 0.063844, 0.124766", \
            "0.033024, 0.03595, 0.043705, 0.065823, 0.127262", \
            "0.038327, 0.041185, 0.048845, 0.070927, 0.132764", \
            "0.04624, 0.04902, 0.056558, 0.078516, 0.140432" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.030672, 0.033638, 0.041424, 0.06338, 0.124044", \
            "0.030926, 0.033886, 0.041666, 0.063695, 0.124638", \
            "0.032895, 0.035821, 0.043576, 0.065694, 0.127133", \
            "0.038196, 0.041054, 0.048715, 0.070797, 0.132635", \
            "0.046107, 0.048889, 0.056428, 0.078386, 0.1403" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.030803, 0.03377, 0.041555, 0.06351, 0.124174", \
            "0.031047, 0.034006, 0.041786, 0.063816, 0.124757", \
            "0.033002, 0.035928, 0.043682, 0.0658, 0.127239", \
            "0.038295, 0.041153, 0.048813, 0.070896, 0.132732", \
            "0.046204, 0.048986, 0.056523, 0.078483, 0.140397" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.030677, 0.033644, 0.041429, 0.063385, 0.124048", \
            "0.030926, 0.033887, 0.041666, 0.063716, 0.124638", \
            "0.032886, 0.035814, 0.043568, 0.065686, 0.127124", \
            "0.038184, 0.041042, 0.048701, 0.070785, 0.132622", \
            "0.046094, 0.048876, 0.056414, 0.078373, 0.140288" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.114993, 0.127783, 0.156362, 0.228157, 0.424927", \
            "0.124384, 0.137128, 0.165728, 0.23763, 0.434474", \
            "0.145882, 0.158725, 0.187611, 0.259853, 0.456881", \
            "0.187546, 0.201887, 0.232415, 0.305625, 0.502851", \
            "0.239409, 0.255662, 0.28848, 0.363539, 0.56124" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.025576, 0.038473, 0.072794, 0.170681, 0.444963", \
            "0.036582, 0.049476, 0.08383, 0.181876, 0.456143", \
            "0.056562, 0.075898, 0.113315, 0.211282, 0.485577", \
            "0.07449, 0.106546, 0.166086, 0.277107, 0.550967", \
            "0.078557, 0.126817, 0.214517, 0.372077, 0.660087" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.036204, 0.049867, 0.083741, 0.181917, 0.471262", \
            "0.036299, 0.049938, 0.083821, 0.182131, 0.471281", \
            "0.037387, 0.050725, 0.084244, 0.182211, 0.471411", \
            "0.038445, 0.051962, 0.085334, 0.182592, 0.471429", \
            "0.042139, 0.055417, 0.087191, 0.182253, 0.470596" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.022962, 0.039984, 0.085595, 0.217083, 0.587142", \
            "0.024359, 0.040204, 0.085768, 0.21752, 0.587104", \
            "0.038407, 0.053623, 0.090343, 0.21759, 0.587201", \
            "0.063613, 0.084807, 0.126527, 0.230931, 0.58694", \
            "0.09887, 0.12764, 0.18191, 0.29175, 0.59992" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.101662, 0.114838, 0.14446, 0.217545, 0.414236", \
            "0.111938, 0.125106, 0.154725, 0.227886, 0.424707", \
            "0.14286, 0.155931, 0.185523, 0.258831, 0.45607", \
            "0.2037, 0.217219, 0.247334, 0.32097, 0.51867", \
            "0.27891, 0.29327, 0.32426, 0.39845, 0.59687" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.036127, 0.04951, 0.083151, 0.181518, 0.471219", \
            "0.036164, 0.049536, 0.083166, 0.181491, 0.471309", \
            "0.036372, 0.049736, 0.083259, 0.181476, 0.471219", \
            "0.040326, 0.052997, 0.085454, 0.182412, 0.47133", \
            "0.04645, 0.05821, 0.08893, 0.18408, 0.47199" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.101661, 0.114838, 0.144455, 0.217533, 0.41424", \
            "0.111943, 0.125106, 0.154725, 0.227882, 0.424718", \
            "0.142854, 0.155932, 0.185518, 0.258824, 0.45607", \
            "0.203702, 0.21722, 0.247332, 0.32096, 0.51865", \
            "0.27891, 0.29327, 0.32425, 0.39845, 0.59687" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.036154, 0.04947, 0.08315, 0.181494, 0.471379", \
            "0.036079, 0.049516, 0.083163, 0.181676, 0.471262", \
            "0.036324, 0.049731, 0.083305, 0.181489, 0.471222", \
            "0.040261, 0.05299, 0.085433, 0.18234, 0.47123", \
            "0.04648, 0.05821, 0.08898, 0.18408, 0.47212" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.101936, 0.115103, 0.144721, 0.2178, 0.414498", \
            "0.112192, 0.125343, 0.154964, 0.22812, 0.424956", \
            "0.143058, 0.15614, 0.18573, 0.259035, 0.45629", \
            "0.203893, 0.217421, 0.247539, 0.32118, 0.51887", \
            "0.2791, 0.29347, 0.32445, 0.39865, 0.5971" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.036127, 0.049466, 0.083149, 0.181515, 0.471222", \
            "0.03614, 0.049523, 0.083113, 0.181523, 0.471253", \
            "0.036391, 0.049726, 0.083245, 0.181472, 0.471366", \
            "0.040303, 0.05294, 0.08544, 0.182453, 0.47129", \
            "0.04636, 0.05827, 0.08899, 0.18411, 0.47211" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.101794, 0.114969, 0.144588, 0.217668, 0.41435", \
            "0.112057, 0.125225, 0.154844, 0.228001, 0.424843", \
            "0.142949, 0.156035, 0.185622, 0.258927, 0.45615", \
            "0.203802, 0.217321, 0.247434, 0.32107, 0.51877", \
            "0.279, 0.29337, 0.32435, 0.39855, 0.59699" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.03615, 0.049507, 0.083147, 0.181566, 0.471186", \
            "0.036114, 0.049523, 0.083161, 0.181468, 0.471331", \
            "0.036327, 0.049735, 0.0833, 0.181609, 0.47123", \
            "0.040259, 0.052983, 0.085437, 0.182295, 0.47141", \
            "0.0465, 0.05823, 0.08898, 0.18409, 0.47211" \
          );
        }
      }
    }
  }
}
