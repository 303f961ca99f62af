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
      rise_capacitance : 0.000675;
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
            "-0.023, -0.075", \
            "-0.015, -0.035" \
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
            "0.102, 0.294", \
            "0.149, 0.323" \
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
            "0.091, 0.153", \
            "0.27, 0.298" \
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
            "-0.045, -0.085", \
            "-0.069, -0.108" \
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
            "-0.022, -0.073", \
            "-0.015, -0.036" \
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
            "0.103, 0.294", \
            "0.149, 0.323" \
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
            "0.092, 0.153", \
            "0.27, 0.298" \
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
            "-0.045, -0.084", \
            "-0.068, -0.107" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.000842;
      rise_capacitance : 0.000725;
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
            "-0.023, -0.073", \
            "-0.015, -0.035" \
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
            "0.102, 0.294", \
            "0.149, 0.323" \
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
            "0.091, 0.153", \
            "0.27, 0.298" \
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
            "-0.045, -0.085", \
            "-0.069, -0.108" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000935;
      rise_capacitance : 0.000816;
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
            "-0.022, -0.073", \
            "-0.015, -0.035" \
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
            "0.103, 0.294", \
            "0.149, 0.323" \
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
            "0.092, 0.153", \
            "0.27, 0.298" \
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
            "-0.045, -0.084", \
            "-0.068, -0.107" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003596;
      rise_capacitance : 0.003596;
      fall_capacitance : 0.003555;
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
            "0.041813, 0.040918, 0.041833, 0.047231, 0.056726" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.038025, 0.03758, 0.037314, 0.037577, 0.038909" \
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
            "-0.003046, -0.003046, -0.003046, -0.003045, -0.003043" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004143, 0.003853, 0.003603, 0.003484, 0.003431" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.112765;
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
            "0.042845, 0.048281, 0.062679, 0.104523, 0.223311", \
            "0.042793, 0.048214, 0.062624, 0.104509, 0.223331", \
            "0.044005, 0.049465, 0.06396, 0.105963, 0.224855", \
            "0.048948, 0.054377, 0.068855, 0.110855, 0.229745", \
            "0.05751, 0.062845, 0.07719, 0.119062, 0.237873" \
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
            "0.007747, 0.00214, -0.012568, -0.05483, -0.173996", \
            "0.00775, 0.002142, -0.012568, -0.05483, -0.173996", \
            "0.007753, 0.002142, -0.012567, -0.05483, -0.173998", \
            "0.007754, 0.002144, -0.012565, -0.054827, -0.173995", \
            "0.007756, 0.002147, -0.012563, -0.054826, -0.173989" \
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
            "0.04496, 0.050598, 0.065408, 0.107713, 0.226382", \
            "0.045534, 0.051165, 0.065976, 0.108318, 0.227052", \
            "0.048969, 0.054534, 0.069287, 0.111672, 0.230572", \
            "0.056638, 0.062056, 0.076601, 0.118845, 0.23788", \
            "0.068206, 0.073454, 0.087709, 0.129605, 0.248555" \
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
            "0.044836, 0.050473, 0.065283, 0.107588, 0.226254", \
            "0.045408, 0.051039, 0.065848, 0.10819, 0.226926", \
            "0.04884, 0.054404, 0.069159, 0.111546, 0.230446", \
            "0.056508, 0.061927, 0.076473, 0.118715, 0.23775", \
            "0.068077, 0.073325, 0.087578, 0.129475, 0.248427" \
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
            "0.044966, 0.050604, 0.065415, 0.10772, 0.226386", \
            "0.045529, 0.05116, 0.065971, 0.108314, 0.227044", \
            "0.04895, 0.054513, 0.069269, 0.111655, 0.230556", \
            "0.056612, 0.062032, 0.076576, 0.118818, 0.237856", \
            "0.068179, 0.073426, 0.08768, 0.129578, 0.248529" \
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
            "0.044842, 0.050479, 0.065289, 0.107598, 0.226261", \
            "0.045408, 0.051039, 0.065848, 0.108193, 0.226927", \
            "0.048834, 0.054398, 0.069152, 0.111539, 0.230439", \
            "0.056498, 0.061917, 0.076461, 0.118705, 0.237743", \
            "0.068066, 0.073313, 0.087566, 0.129464, 0.248418" \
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
            "0.092537, 0.101857, 0.124407, 0.184457, 0.351878", \
            "0.100124, 0.10944, 0.132018, 0.19213, 0.359585", \
            "0.118358, 0.127837, 0.150647, 0.210944, 0.378494", \
            "0.147556, 0.157853, 0.181661, 0.242481, 0.410056", \
            "0.175639, 0.187074, 0.212203, 0.273825, 0.441596" \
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
            "0.033355, 0.046098, 0.079767, 0.176042, 0.445603", \
            "0.043602, 0.056341, 0.090056, 0.186406, 0.455993", \
            "0.065937, 0.082424, 0.117427, 0.213574, 0.483057", \
            "0.087704, 0.114171, 0.167867, 0.274887, 0.543667", \
            "0.096097, 0.134857, 0.212337, 0.362277, 0.645437" \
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
            "0.037838, 0.048472, 0.076274, 0.159317, 0.403244", \
            "0.03794, 0.048573, 0.076342, 0.159375, 0.403382", \
            "0.039268, 0.049615, 0.076796, 0.159499, 0.403376", \
            "0.042317, 0.052088, 0.07819, 0.1597, 0.40335", \
            "0.049745, 0.058521, 0.082228, 0.160452, 0.402703" \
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
            "0.037348, 0.053944, 0.098117, 0.225738, 0.585347", \
            "0.038073, 0.054068, 0.098281, 0.225795, 0.585096", \
            "0.053715, 0.065921, 0.102475, 0.225807, 0.585343", \
            "0.086713, 0.103506, 0.140012, 0.240214, 0.58532", \
            "0.13091, 0.15329, 0.20087, 0.30434, 0.60091" \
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
            "0.084804, 0.094361, 0.11738, 0.177956, 0.345248", \
            "0.094132, 0.10369, 0.126716, 0.187347, 0.354721", \
            "0.120658, 0.130191, 0.153203, 0.213897, 0.381456", \
            "0.161918, 0.171838, 0.195268, 0.256235, 0.42389", \
            "0.20539, 0.21601, 0.2401, 0.30095, 0.46871" \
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
            "0.037605, 0.048159, 0.075926, 0.159169, 0.403211", \
            "0.037639, 0.048183, 0.075919, 0.159232, 0.403229", \
            "0.038661, 0.048921, 0.076293, 0.159242, 0.403373", \
            "0.044688, 0.053882, 0.079344, 0.160501, 0.403521", \
            "0.05304, 0.0612, 0.084, 0.162, 0.40398" \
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
            "0.084805, 0.094362, 0.117379, 0.177957, 0.345241", \
            "0.09414, 0.103691, 0.126718, 0.187342, 0.35472", \
            "0.120672, 0.130192, 0.153204, 0.213896, 0.381463", \
            "0.161922, 0.17184, 0.19527, 0.256231, 0.42389", \
            "0.20539, 0.21602, 0.2401, 0.30096, 0.46871" \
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
            "0.037607, 0.048143, 0.075909, 0.159158, 0.403375", \
            "0.037643, 0.048203, 0.075938, 0.159179, 0.40322", \
            "0.03867, 0.048948, 0.076318, 0.159228, 0.403212", \
            "0.044685, 0.053883, 0.079344, 0.160471, 0.403415", \
            "0.05306, 0.0612, 0.084, 0.16205, 0.40396" \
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
            "0.084968, 0.094524, 0.117542, 0.178121, 0.345412", \
            "0.094289, 0.103842, 0.126867, 0.187495, 0.354866", \
            "0.1208, 0.130333, 0.153346, 0.214034, 0.381603", \
            "0.16204, 0.171967, 0.195402, 0.256376, 0.42403", \
            "0.20551, 0.21614, 0.24022, 0.30108, 0.46885" \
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
            "0.037607, 0.048172, 0.07592, 0.159229, 0.403328", \
            "0.037641, 0.048195, 0.075944, 0.159142, 0.40335", \
            "0.038657, 0.048932, 0.076318, 0.159241, 0.403353", \
            "0.044695, 0.05389, 0.079358, 0.16047, 0.403498", \
            "0.05307, 0.06121, 0.08401, 0.16204, 0.40403" \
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
            "0.08489, 0.094444, 0.117461, 0.17804, 0.34533", \
            "0.094212, 0.103765, 0.126792, 0.187421, 0.354781", \
            "0.120738, 0.130261, 0.153273, 0.213963, 0.381528", \
            "0.161984, 0.171903, 0.195332, 0.256301, 0.42396", \
            "0.20546, 0.21608, 0.24016, 0.30102, 0.46879" \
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
            "0.037602, 0.048151, 0.075911, 0.159162, 0.403312", \
            "0.037648, 0.048189, 0.07595, 0.159213, 0.403274", \
            "0.03866, 0.048947, 0.076302, 0.159259, 0.403364", \
            "0.044686, 0.053886, 0.079333, 0.160507, 0.403472", \
            "0.05307, 0.0612, 0.08401, 0.16203, 0.40421" \
          );
        }
      }
    }
  }
}
