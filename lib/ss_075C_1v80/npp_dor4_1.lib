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
    area : 26.2752;
    cell_leakage_power : 0.745387;
    leakage_power () {
      value : 1.21715;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 3.64784;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23808;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23808;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23808;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23886;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23808;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23886;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23857;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23886;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.23886;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.23907;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.027275;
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
      capacitance : 0.0008;
      rise_capacitance : 0.000693;
      fall_capacitance : 0.0008;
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
            "-0.037, -0.11", \
            "-0.063, -0.119" \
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
            "0.148, 0.332", \
            "0.216, 0.392" \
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
            "0.128, 0.22", \
            "0.301, 0.37" \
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
            "-0.067, -0.146", \
            "-0.123, -0.19" \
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
            "-0.037, -0.109", \
            "-0.062, -0.118" \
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
            "0.149, 0.332", \
            "0.216, 0.392" \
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
            "0.129, 0.22", \
            "0.301, 0.37" \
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
            "-0.068, -0.146", \
            "-0.123, -0.19" \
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
            "-0.037, -0.108", \
            "-0.061, -0.119" \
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
            "0.148, 0.332", \
            "0.216, 0.392" \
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
            "0.128, 0.22", \
            "0.301, 0.37" \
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
            "-0.067, -0.146", \
            "-0.123, -0.19" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.00093;
      rise_capacitance : 0.000829;
      fall_capacitance : 0.00093;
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
            "-0.037, -0.107", \
            "-0.062, -0.118" \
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
            "0.149, 0.332", \
            "0.216, 0.392" \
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
            "0.129, 0.22", \
            "0.301, 0.37" \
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
            "-0.068, -0.146", \
            "-0.123, -0.19" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003509;
      rise_capacitance : 0.003509;
      fall_capacitance : 0.003467;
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
            "0.043256, 0.04275, 0.042403, 0.045752, 0.052675" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.038792, 0.038465, 0.038134, 0.038007, 0.038208" \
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
            "-0.002993, -0.002994, -0.002994, -0.00299, -0.002993" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004076, 0.003889, 0.003627, 0.003467, 0.003395" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.066529;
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.043662, 0.046886, 0.055416, 0.080005, 0.149708", \
            "0.043551, 0.046759, 0.05528, 0.079882, 0.149609", \
            "0.04396, 0.047161, 0.055698, 0.080343, 0.150126", \
            "0.046645, 0.049868, 0.058448, 0.083162, 0.152991", \
            "0.052196, 0.055388, 0.063939, 0.088629, 0.158422" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.009047, 0.00573, -0.003012, -0.027978, -0.098127", \
            "0.009067, 0.005747, -0.002995, -0.027955, -0.098101", \
            "0.009077, 0.005755, -0.002985, -0.027937, -0.09806", \
            "0.009081, 0.005759, -0.002984, -0.027933, -0.098032", \
            "0.009082, 0.00576, -0.002981, -0.027929, -0.098027" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.04575, 0.049091, 0.0579, 0.082905, 0.152621", \
            "0.045983, 0.049311, 0.058111, 0.083132, 0.152894", \
            "0.04775, 0.051062, 0.059845, 0.084908, 0.154811", \
            "0.053318, 0.056571, 0.065262, 0.090271, 0.160331", \
            "0.061807, 0.06498, 0.073525, 0.098353, 0.168403" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.045624, 0.048966, 0.057775, 0.08278, 0.152495", \
            "0.045856, 0.049185, 0.057982, 0.083006, 0.152768", \
            "0.047621, 0.050932, 0.059716, 0.084777, 0.154681", \
            "0.053189, 0.05644, 0.06513, 0.090141, 0.160202", \
            "0.061676, 0.064848, 0.073395, 0.098221, 0.168274" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.045757, 0.049099, 0.057908, 0.082912, 0.152628", \
            "0.045978, 0.049307, 0.058107, 0.083129, 0.152889", \
            "0.047731, 0.051041, 0.059825, 0.084888, 0.154791", \
            "0.053288, 0.056539, 0.065231, 0.090241, 0.160301", \
            "0.061772, 0.064945, 0.073492, 0.098317, 0.168373" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.045631, 0.048972, 0.057782, 0.082786, 0.1525", \
            "0.045857, 0.049186, 0.057984, 0.083007, 0.152768", \
            "0.047616, 0.050926, 0.059711, 0.084772, 0.154674", \
            "0.053176, 0.056428, 0.065119, 0.090128, 0.160189", \
            "0.061663, 0.064834, 0.073381, 0.098208, 0.168258" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.139059, 0.146373, 0.164032, 0.208174, 0.321165", \
            "0.148475, 0.155801, 0.173472, 0.217657, 0.330685", \
            "0.170654, 0.178009, 0.195768, 0.240091, 0.353217", \
            "0.216725, 0.224576, 0.243099, 0.288196, 0.401552", \
            "0.275312, 0.283995, 0.304005, 0.351023, 0.4655" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.050975, 0.063192, 0.0957, 0.18882, 0.448363", \
            "0.061934, 0.074179, 0.106756, 0.199954, 0.459523", \
            "0.090881, 0.103648, 0.13617, 0.229328, 0.488927", \
            "0.131125, 0.151675, 0.196897, 0.295117, 0.554417", \
            "0.163397, 0.193597, 0.259267, 0.394947, 0.663587" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.049501, 0.057041, 0.076153, 0.129938, 0.288335", \
            "0.049539, 0.057066, 0.076145, 0.129932, 0.288364", \
            "0.05007, 0.057487, 0.076468, 0.130017, 0.288262", \
            "0.052636, 0.059921, 0.07847, 0.131128, 0.288588", \
            "0.058013, 0.064929, 0.082565, 0.13362, 0.28933" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.060091, 0.076117, 0.11886, 0.242041, 0.58788", \
            "0.060219, 0.076288, 0.119013, 0.242117, 0.587928", \
            "0.069289, 0.082376, 0.120784, 0.24239, 0.588008", \
            "0.105653, 0.119461, 0.151623, 0.25208, 0.58786", \
            "0.15575, 0.17331, 0.21398, 0.30841, 0.59947" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.125964, 0.13347, 0.151505, 0.19609, 0.309014", \
            "0.136133, 0.143626, 0.161674, 0.206298, 0.319285", \
            "0.166632, 0.174127, 0.192186, 0.236916, 0.350128", \
            "0.231983, 0.239658, 0.258045, 0.30308, 0.41657", \
            "0.31406, 0.32225, 0.34147, 0.38756, 0.50186" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.049123, 0.05653, 0.07554, 0.129393, 0.28821", \
            "0.049155, 0.05657, 0.07555, 0.12942, 0.288221", \
            "0.049326, 0.056719, 0.075679, 0.129418, 0.288115", \
            "0.053271, 0.060196, 0.07818, 0.130628, 0.288293", \
            "0.06125, 0.06762, 0.08408, 0.13424, 0.28997" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.125962, 0.133461, 0.1515, 0.196086, 0.30901", \
            "0.136131, 0.14363, 0.161672, 0.206299, 0.319297", \
            "0.166635, 0.174127, 0.192184, 0.236912, 0.350112", \
            "0.231975, 0.23966, 0.258046, 0.30308, 0.41657", \
            "0.31407, 0.32226, 0.34147, 0.38756, 0.50185" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.04912, 0.056556, 0.075511, 0.12942, 0.2882", \
            "0.049137, 0.056572, 0.07553, 0.129357, 0.28813", \
            "0.049329, 0.056716, 0.075675, 0.129451, 0.288209", \
            "0.053243, 0.060198, 0.078171, 0.130596, 0.288298", \
            "0.06125, 0.06762, 0.0841, 0.13427, 0.28991" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.12623, 0.133733, 0.151775, 0.196353, 0.309281", \
            "0.136378, 0.143879, 0.16192, 0.206542, 0.319533", \
            "0.166846, 0.174338, 0.192396, 0.237127, 0.35033", \
            "0.232175, 0.239862, 0.25825, 0.30329, 0.41678", \
            "0.31425, 0.32244, 0.34166, 0.38775, 0.50207" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.049116, 0.056532, 0.075534, 0.129423, 0.288214", \
            "0.049153, 0.056544, 0.075543, 0.129415, 0.288252", \
            "0.049323, 0.056721, 0.075667, 0.129408, 0.288207", \
            "0.053251, 0.060208, 0.078187, 0.130592, 0.288329", \
            "0.06126, 0.0676, 0.08412, 0.13429, 0.28994" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.126097, 0.133599, 0.151638, 0.19622, 0.30914", \
            "0.136251, 0.143752, 0.161797, 0.206423, 0.319419", \
            "0.166745, 0.174233, 0.192289, 0.237015, 0.350221", \
            "0.232085, 0.239758, 0.258147, 0.30318, 0.41667", \
            "0.31416, 0.32235, 0.34156, 0.38765, 0.50196" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.049131, 0.056556, 0.075534, 0.129424, 0.288255", \
            "0.049147, 0.056571, 0.075537, 0.129378, 0.288216", \
            "0.049345, 0.056724, 0.075656, 0.129448, 0.288245", \
            "0.053247, 0.060192, 0.078183, 0.130623, 0.288385", \
            "0.06125, 0.06762, 0.08412, 0.13429, 0.28997" \
          );
        }
      }
    }
  }
}
