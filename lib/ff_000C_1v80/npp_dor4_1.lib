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
    area : 22.5216;
    cell_leakage_power : 0.772617;
    leakage_power () {
      value : 1.33883;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 2.68101;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35612;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35612;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35612;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35667;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35612;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35667;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35647;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35667;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.35667;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.35682;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.023808;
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
      capacitance : 0.000805;
      rise_capacitance : 0.000682;
      fall_capacitance : 0.000805;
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
            "-0.061, -0.118", \
            "-0.107, -0.165" \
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
            "0.09, 0.285", \
            "0.131, 0.307" \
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
            "0.08, 0.134", \
            "0.253, 0.269" \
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
            "-0.04, -0.08", \
            "-0.06, -0.102" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.000916;
      rise_capacitance : 0.0008;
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
            "-0.06, -0.118", \
            "-0.107, -0.165" \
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
            "0.091, 0.285", \
            "0.131, 0.307" \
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
            "0.079, 0.134", \
            "0.253, 0.269" \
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
            "-0.04, -0.079", \
            "-0.061, -0.103" \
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
            "-0.061, -0.118", \
            "-0.107, -0.165" \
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
            "0.09, 0.285", \
            "0.131, 0.307" \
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
            "0.08, 0.134", \
            "0.255, 0.269" \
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
            "-0.04, -0.08", \
            "-0.06, -0.102" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000935;
      rise_capacitance : 0.000819;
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
            "-0.06, -0.118", \
            "-0.107, -0.165" \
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
            "0.091, 0.285", \
            "0.131, 0.307" \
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
            "0.081, 0.134", \
            "0.253, 0.269" \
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
            "-0.04, -0.079", \
            "-0.061, -0.103" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003481;
      rise_capacitance : 0.003481;
      fall_capacitance : 0.003429;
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
            "0.030368, 0.02988, 0.031036, 0.036016, 0.044566" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034713, 0.034239, 0.034009, 0.034344, 0.035772" \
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
            "-0.003038, -0.003039, -0.003039, -0.003036, -0.00304" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00339, 0.003274, 0.003219, 0.003195, 0.003185" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.087504;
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.027961, 0.032198, 0.043263, 0.075359, 0.166932", \
            "0.027966, 0.032145, 0.043212, 0.075376, 0.167083", \
            "0.029122, 0.033346, 0.044549, 0.076877, 0.168793", \
            "0.03379, 0.037976, 0.04919, 0.081541, 0.173564", \
            "0.041833, 0.045934, 0.05706, 0.089348, 0.181332" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "-0.001582, -0.005888, -0.01727, -0.049873, -0.14207", \
            "-0.001581, -0.005888, -0.017272, -0.049873, -0.142069", \
            "-0.001582, -0.005887, -0.017272, -0.04987, -0.142068", \
            "-0.001579, -0.005886, -0.017269, -0.04987, -0.142066", \
            "-0.001579, -0.005885, -0.017265, -0.049866, -0.142066" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.029885, 0.034303, 0.045848, 0.078483, 0.169969", \
            "0.030571, 0.034969, 0.04651, 0.079189, 0.170831", \
            "0.034007, 0.038314, 0.049789, 0.082508, 0.174447", \
            "0.041136, 0.045315, 0.05662, 0.089237, 0.181418", \
            "0.051785, 0.055836, 0.066935, 0.099354, 0.191504" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.029759, 0.034178, 0.045723, 0.07836, 0.169843", \
            "0.030443, 0.034842, 0.046384, 0.079068, 0.170703", \
            "0.033878, 0.038185, 0.049661, 0.082376, 0.174319", \
            "0.041006, 0.045185, 0.056491, 0.089108, 0.181288", \
            "0.051655, 0.055706, 0.066805, 0.099225, 0.191373" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.029889, 0.034307, 0.045852, 0.078487, 0.169972", \
            "0.030562, 0.034961, 0.046502, 0.079171, 0.17082", \
            "0.033985, 0.038295, 0.049769, 0.082486, 0.174429", \
            "0.04111, 0.045287, 0.056591, 0.08921, 0.181391", \
            "0.051758, 0.05581, 0.066907, 0.099326, 0.191474" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.029765, 0.034182, 0.045727, 0.078364, 0.169846", \
            "0.030442, 0.03484, 0.046384, 0.079061, 0.170703", \
            "0.033871, 0.038177, 0.049653, 0.08237, 0.174312", \
            "0.040996, 0.045174, 0.05648, 0.089097, 0.181276", \
            "0.051643, 0.055694, 0.066794, 0.099212, 0.19136" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.076267, 0.090545, 0.123775, 0.214813, 0.473805", \
            "0.083818, 0.097953, 0.131215, 0.222397, 0.481535", \
            "0.099899, 0.114741, 0.148612, 0.240165, 0.499468", \
            "0.124048, 0.140558, 0.175774, 0.267588, 0.527023", \
            "0.146104, 0.164882, 0.201623, 0.29393, 0.55312" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.017351, 0.02894, 0.05949, 0.146211, 0.391436", \
            "0.026801, 0.039161, 0.069732, 0.156475, 0.401713", \
            "0.037675, 0.058969, 0.096937, 0.183431, 0.428497", \
            "0.040714, 0.075704, 0.136529, 0.244417, 0.488507", \
            "0.025077, 0.077657, 0.166307, 0.319757, 0.589527" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.028205, 0.045037, 0.089379, 0.221316, 0.601617", \
            "0.02834, 0.045208, 0.089447, 0.221457, 0.601385", \
            "0.029638, 0.046239, 0.090004, 0.221433, 0.601582", \
            "0.031294, 0.046945, 0.089165, 0.2205, 0.601475", \
            "0.037346, 0.051857, 0.091016, 0.219508, 0.599881" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.014476, 0.029657, 0.07041, 0.187433, 0.518032", \
            "0.018662, 0.03112, 0.070463, 0.187716, 0.51785", \
            "0.032077, 0.047474, 0.079175, 0.187709, 0.517963", \
            "0.05532, 0.077943, 0.119097, 0.20945, 0.51801", \
            "0.08715, 0.11872, 0.17441, 0.2795, 0.54254" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.068365, 0.0831, 0.117479, 0.209828, 0.46871", \
            "0.077883, 0.092573, 0.126952, 0.219378, 0.478397", \
            "0.103253, 0.117895, 0.15218, 0.244649, 0.50405", \
            "0.139316, 0.154528, 0.189111, 0.281714, 0.54133", \
            "0.1771, 0.19327, 0.22818, 0.32016, 0.58017" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.02815, 0.044804, 0.089138, 0.221272, 0.601475", \
            "0.028177, 0.044852, 0.089153, 0.221277, 0.601596", \
            "0.029589, 0.045739, 0.089443, 0.221449, 0.601503", \
            "0.034392, 0.049282, 0.091321, 0.221928, 0.601638", \
            "0.04056, 0.05423, 0.09351, 0.22263, 0.6022" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.068362, 0.083101, 0.117478, 0.209822, 0.468676", \
            "0.07789, 0.092575, 0.126952, 0.219372, 0.478425", \
            "0.103255, 0.117896, 0.152181, 0.244653, 0.50403", \
            "0.139317, 0.154533, 0.18911, 0.281722, 0.54137", \
            "0.17711, 0.19327, 0.22818, 0.32016, 0.58016" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.028134, 0.044808, 0.089087, 0.221373, 0.601569", \
            "0.028175, 0.044845, 0.089103, 0.221388, 0.601422", \
            "0.02958, 0.045742, 0.089436, 0.221333, 0.601598", \
            "0.034552, 0.04927, 0.091322, 0.221987, 0.601401", \
            "0.04054, 0.05423, 0.09352, 0.22268, 0.602" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.068532, 0.08326, 0.117638, 0.209984, 0.46887", \
            "0.078037, 0.092719, 0.127098, 0.219513, 0.478584", \
            "0.103397, 0.118034, 0.152323, 0.244795, 0.50419", \
            "0.139443, 0.154656, 0.189244, 0.281862, 0.54149", \
            "0.17723, 0.19339, 0.22831, 0.3203, 0.58031" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.028142, 0.044803, 0.089156, 0.221301, 0.601376", \
            "0.028158, 0.044847, 0.089139, 0.221459, 0.601376", \
            "0.029562, 0.045726, 0.089439, 0.221327, 0.601458", \
            "0.034446, 0.049297, 0.091302, 0.222055, 0.601592", \
            "0.0405, 0.05423, 0.09353, 0.22255, 0.60207" \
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
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.068456, 0.08318, 0.117557, 0.209893, 0.468788", \
            "0.077956, 0.092646, 0.127027, 0.219442, 0.478489", \
            "0.103328, 0.117965, 0.15225, 0.244709, 0.50414", \
            "0.139385, 0.154596, 0.189173, 0.2818, 0.54145", \
            "0.17717, 0.19333, 0.22824, 0.32023, 0.58024" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000875, 0.0035, 0.0105, 0.0306, 0.0875" \
          );
          values ( \
            "0.028117, 0.044804, 0.089103, 0.221271, 0.6015", \
            "0.028181, 0.044847, 0.089139, 0.221442, 0.601625", \
            "0.02959, 0.045727, 0.08943, 0.221424, 0.601422", \
            "0.034528, 0.049263, 0.091247, 0.22211, 0.6015", \
            "0.04054, 0.05423, 0.09346, 0.2227, 0.60204" \
          );
        }
      }
    }
  }
}
