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
    cell_leakage_power : 0.90486;
    leakage_power () {
      value : 1.34532;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 6.64573;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35372;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.043914;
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
      capacitance : 0.001163;
      rise_capacitance : 0.001163;
      fall_capacitance : 0.001141;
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
            "-0.059, -0.114", \
            "0.049, -0.191" \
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
            "0.112, 0.3", \
            "0.169, 0.342" \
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
            "0.108, 0.19", \
            "0.299, 0.336" \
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
            "-0.064, -0.126", \
            "-0.118, -0.172" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001264;
      rise_capacitance : 0.001264;
      fall_capacitance : 0.001244;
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
            "-0.059, -0.114", \
            "0.049, -0.191" \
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
            "0.113, 0.3", \
            "0.169, 0.342" \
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
            "0.108, 0.19", \
            "0.299, 0.336" \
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
            "-0.064, -0.126", \
            "-0.118, -0.172" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001183;
      rise_capacitance : 0.001183;
      fall_capacitance : 0.001161;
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
            "-0.059, -0.114", \
            "0.049, -0.191" \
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
            "0.112, 0.3", \
            "0.169, 0.342" \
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
            "0.108, 0.19", \
            "0.299, 0.336" \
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
            "-0.064, -0.126", \
            "-0.118, -0.172" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.001286;
      rise_capacitance : 0.001286;
      fall_capacitance : 0.001266;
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
            "-0.059, -0.114", \
            "0.049, -0.191" \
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
            "0.112, 0.3", \
            "0.169, 0.342" \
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
            "0.108, 0.19", \
            "0.299, 0.336" \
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
            "-0.064, -0.126", \
            "-0.118, -0.172" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005201;
      rise_capacitance : 0.005028;
      fall_capacitance : 0.005201;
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
            "0.081847, 0.08108, 0.089204, 0.106715, 0.127935" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.039531, 0.038388, 0.037603, 0.03795, 0.039901" \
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
            "-0.00142, -0.001414, -0.00141, -0.001403, -0.001394" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008422, 0.007593, 0.007035, 0.006804, 0.006703" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.091912;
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.071012, 0.075448, 0.087171, 0.121087, 0.217098", \
            "0.071049, 0.075453, 0.087126, 0.121012, 0.21706", \
            "0.074243, 0.078618, 0.090271, 0.124218, 0.220393", \
            "0.085038, 0.089299, 0.10073, 0.134368, 0.230267", \
            "0.102497, 0.106608, 0.117708, 0.150744, 0.245966" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.026051, 0.021468, 0.009435, -0.025116, -0.121989", \
            "0.026105, 0.021512, 0.009465, -0.025098, -0.121981", \
            "0.026191, 0.021587, 0.009521, -0.025065, -0.121965", \
            "0.026301, 0.021689, 0.009606, -0.025008, -0.121935", \
            "0.026407, 0.021789, 0.009696, -0.024939, -0.121892" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.074082, 0.078622, 0.090651, 0.125365, 0.222465", \
            "0.074713, 0.07924, 0.091249, 0.125947, 0.223085", \
            "0.079157, 0.083613, 0.095484, 0.130004, 0.227118", \
            "0.09131, 0.095588, 0.107072, 0.14092, 0.237424", \
            "0.109317, 0.113424, 0.124513, 0.157544, 0.252988" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.073958, 0.078498, 0.090527, 0.12524, 0.222339", \
            "0.074592, 0.079119, 0.091128, 0.125826, 0.222964", \
            "0.079044, 0.083499, 0.09537, 0.12989, 0.227005", \
            "0.091204, 0.095481, 0.106966, 0.140812, 0.237318", \
            "0.109214, 0.113321, 0.12441, 0.15744, 0.252883" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.074094, 0.078634, 0.090663, 0.125377, 0.222476", \
            "0.074723, 0.07925, 0.09126, 0.125957, 0.223095", \
            "0.079165, 0.083622, 0.095492, 0.130013, 0.227127", \
            "0.091317, 0.095595, 0.107079, 0.140927, 0.237431", \
            "0.109324, 0.113431, 0.12452, 0.157549, 0.252993" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.073952, 0.078492, 0.090521, 0.125235, 0.222334", \
            "0.074581, 0.079108, 0.091117, 0.125815, 0.222953", \
            "0.079025, 0.083481, 0.095352, 0.129872, 0.226987", \
            "0.091181, 0.095458, 0.106943, 0.140789, 0.237295", \
            "0.10919, 0.113297, 0.124386, 0.157416, 0.25286" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.099971, 0.10412, 0.11435, 0.141053, 0.209918", \
            "0.106503, 0.110641, 0.120851, 0.147546, 0.21644", \
            "0.128555, 0.13272, 0.14299, 0.169804, 0.238797", \
            "0.168828, 0.173156, 0.183715, 0.210877, 0.280091", \
            "0.213781, 0.218336, 0.229264, 0.256829, 0.326049" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.023073, 0.02698, 0.037254, 0.066502, 0.146846", \
            "0.031444, 0.035404, 0.045632, 0.074941, 0.155416", \
            "0.040591, 0.047362, 0.062812, 0.097135, 0.177536", \
            "0.0347, 0.04566, 0.070443, 0.124473, 0.226977", \
            "0.000447, 0.016557, 0.052707, 0.130577, 0.275647" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.041033, 0.045366, 0.056579, 0.088635, 0.183352", \
            "0.041125, 0.045469, 0.056678, 0.088695, 0.183367", \
            "0.042323, 0.046518, 0.057444, 0.089053, 0.183448", \
            "0.043979, 0.048209, 0.059063, 0.090427, 0.18415", \
            "0.048501, 0.052504, 0.062653, 0.091995, 0.184091" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.027215, 0.032283, 0.04565, 0.083954, 0.190785", \
            "0.029906, 0.034219, 0.046351, 0.084136, 0.19096", \
            "0.047183, 0.051734, 0.062749, 0.092498, 0.191293", \
            "0.077303, 0.083644, 0.098653, 0.134367, 0.217387", \
            "0.11756, 0.126, 0.14597, 0.19278, 0.29101" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.104359, 0.10857, 0.118976, 0.146124, 0.215603", \
            "0.11412, 0.118326, 0.128729, 0.155875, 0.225385", \
            "0.142684, 0.146851, 0.157178, 0.184234, 0.253736", \
            "0.197443, 0.201728, 0.212235, 0.239381, 0.30862", \
            "0.26157, 0.26615, 0.27721, 0.30502, 0.37426" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.040891, 0.045186, 0.056304, 0.088293, 0.183177", \
            "0.040902, 0.045193, 0.056314, 0.0883, 0.183177", \
            "0.041177, 0.045464, 0.05656, 0.088454, 0.183218", \
            "0.046165, 0.050214, 0.060598, 0.090871, 0.183894", \
            "0.05293, 0.05696, 0.06706, 0.09571, 0.18587" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.104273, 0.108483, 0.118891, 0.146041, 0.215522", \
            "0.114034, 0.118241, 0.128644, 0.155793, 0.225304", \
            "0.142606, 0.146773, 0.1571, 0.184159, 0.253662", \
            "0.19737, 0.201657, 0.212163, 0.23931, 0.30855", \
            "0.26151, 0.26608, 0.27714, 0.30496, 0.37419" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.040895, 0.045189, 0.056309, 0.088298, 0.183179", \
            "0.040905, 0.045196, 0.056319, 0.088304, 0.18318", \
            "0.04118, 0.045468, 0.056564, 0.088459, 0.183221", \
            "0.046167, 0.050218, 0.060601, 0.090873, 0.183896", \
            "0.05293, 0.05697, 0.06707, 0.09572, 0.18587" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.104383, 0.108594, 0.119001, 0.146151, 0.215632", \
            "0.11414, 0.118347, 0.128751, 0.155899, 0.22541", \
            "0.142702, 0.146869, 0.157197, 0.184256, 0.253759", \
            "0.197458, 0.201743, 0.21225, 0.2394, 0.30864", \
            "0.26158, 0.26616, 0.27722, 0.30504, 0.37428" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.040894, 0.04519, 0.05631, 0.088298, 0.183179", \
            "0.040905, 0.045198, 0.05632, 0.088305, 0.183179", \
            "0.041181, 0.045468, 0.056564, 0.088459, 0.183221", \
            "0.046168, 0.050217, 0.060604, 0.090878, 0.183897", \
            "0.05293, 0.05697, 0.06707, 0.09572, 0.18588" \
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
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.104354, 0.108565, 0.118972, 0.146122, 0.215603", \
            "0.114109, 0.118316, 0.12872, 0.155868, 0.22538", \
            "0.142674, 0.146841, 0.157169, 0.184227, 0.25373", \
            "0.197433, 0.201719, 0.212226, 0.239376, 0.30862", \
            "0.26156, 0.26614, 0.2772, 0.30502, 0.37426" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000919, 0.00368, 0.011, 0.0322, 0.0919" \
          );
          values ( \
            "0.040894, 0.04519, 0.056309, 0.088297, 0.183179", \
            "0.040905, 0.045197, 0.056319, 0.088305, 0.18318", \
            "0.041181, 0.045468, 0.056565, 0.088458, 0.183221", \
            "0.046168, 0.050218, 0.060604, 0.090877, 0.183902", \
            "0.05293, 0.05697, 0.06707, 0.09572, 0.18588" \
          );
        }
      }
    }
  }
}
