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
    cell_leakage_power : 0.339215;
    leakage_power () {
      value : 0.544178;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 1.62565;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.032526;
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
      capacitance : 0.001141;
      rise_capacitance : 0.001141;
      fall_capacitance : 0.001119;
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
            "-0.007, -0.012", \
            "-0.011, -0.026" \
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
            "0.165, 0.329", \
            "0.274, 0.427" \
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
            "0.176, 0.262", \
            "0.338, 0.413" \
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
            "-0.11, -0.192", \
            "-0.231, -0.306" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001241;
      rise_capacitance : 0.001241;
      fall_capacitance : 0.001223;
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
            "-0.011, -0.028" \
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
            "0.164, 0.329", \
            "0.274, 0.427" \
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
            "0.175, 0.262", \
            "0.338, 0.413" \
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
            "-0.109, -0.192", \
            "-0.229, -0.306" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.00116;
      rise_capacitance : 0.00116;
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
            "-0.007, -0.012", \
            "-0.011, -0.027" \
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
            "0.165, 0.329", \
            "0.274, 0.427" \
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
            "0.176, 0.262", \
            "0.338, 0.413" \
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
            "-0.11, -0.192", \
            "-0.231, -0.306" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.001261;
      rise_capacitance : 0.001261;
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
            "-0.011, -0.027" \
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
            "0.164, 0.329", \
            "0.274, 0.427" \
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
            "0.175, 0.262", \
            "0.338, 0.413" \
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
            "-0.109, -0.192", \
            "-0.231, -0.306" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004768;
      rise_capacitance : 0.004696;
      fall_capacitance : 0.004768;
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
            "0.073219, 0.072302, 0.078872, 0.099613, 0.123934" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036652, 0.036063, 0.035437, 0.035093, 0.035485" \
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
            "-0.001195, -0.00119, -0.001187, -0.001182, -0.001174" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007789, 0.007141, 0.006538, 0.006243, 0.006118" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.056659;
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.06535, 0.068131, 0.07546, 0.096317, 0.155503", \
            "0.065408, 0.068157, 0.075438, 0.096243, 0.155426", \
            "0.068577, 0.071303, 0.078545, 0.099333, 0.158554", \
            "0.080374, 0.083089, 0.09032, 0.111143, 0.170452", \
            "0.099976, 0.102646, 0.109803, 0.130498, 0.189704" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.023467, 0.020658, 0.013218, -0.008009, -0.067909", \
            "0.023511, 0.020697, 0.013248, -0.00799, -0.067904", \
            "0.023586, 0.020767, 0.013305, -0.007953, -0.067886", \
            "0.023678, 0.020852, 0.013379, -0.007893, -0.067853", \
            "0.023762, 0.020937, 0.013457, -0.007834, -0.06781" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.068407, 0.071252, 0.078766, 0.100156, 0.160345", \
            "0.068853, 0.07167, 0.079149, 0.100513, 0.160705", \
            "0.071556, 0.074354, 0.081792, 0.103101, 0.163299", \
            "0.080646, 0.083406, 0.09076, 0.111916, 0.171995", \
            "0.095694, 0.098405, 0.105661, 0.126606, 0.186409" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.068283, 0.071128, 0.078639, 0.100032, 0.160219", \
            "0.06873, 0.071548, 0.079028, 0.100392, 0.160588", \
            "0.071441, 0.074241, 0.081678, 0.102987, 0.163186", \
            "0.08054, 0.0833, 0.090656, 0.111811, 0.171887", \
            "0.095593, 0.098305, 0.105559, 0.126506, 0.186308" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.06842, 0.071263, 0.078777, 0.100168, 0.160353", \
            "0.068863, 0.07168, 0.079159, 0.100523, 0.16072", \
            "0.071566, 0.074363, 0.0818, 0.10311, 0.163312", \
            "0.080654, 0.083414, 0.09077, 0.111924, 0.172002", \
            "0.095701, 0.098413, 0.105668, 0.126614, 0.186414" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.068275, 0.07112, 0.078633, 0.100024, 0.16021", \
            "0.068719, 0.071538, 0.079018, 0.100378, 0.160576", \
            "0.071427, 0.074225, 0.081665, 0.102972, 0.163173", \
            "0.080521, 0.083281, 0.090635, 0.111789, 0.171867", \
            "0.095571, 0.098283, 0.105536, 0.126484, 0.186284" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.167097, 0.171823, 0.183894, 0.216159, 0.303232", \
            "0.176241, 0.180964, 0.193011, 0.225258, 0.312346", \
            "0.208289, 0.212991, 0.22502, 0.257301, 0.344458", \
            "0.288546, 0.293289, 0.305394, 0.337824, 0.425125", \
            "0.406516, 0.411382, 0.423709, 0.4564, 0.54377" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.030498, 0.034085, 0.043517, 0.06997, 0.143337", \
            "0.041325, 0.044903, 0.05433, 0.08085, 0.15431", \
            "0.064341, 0.069408, 0.081407, 0.109271, 0.182631", \
            "0.088097, 0.096337, 0.115692, 0.159492, 0.246867", \
            "0.100357, 0.112597, 0.141167, 0.204997, 0.329797" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.067121, 0.072557, 0.086971, 0.128999, 0.253042", \
            "0.067148, 0.072611, 0.087033, 0.129061, 0.253059", \
            "0.067519, 0.072939, 0.087303, 0.129198, 0.253097", \
            "0.069363, 0.074638, 0.088569, 0.129818, 0.25323", \
            "0.070161, 0.075361, 0.089211, 0.13036, 0.253316" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.037258, 0.041831, 0.053956, 0.088317, 0.184793", \
            "0.038065, 0.042322, 0.054016, 0.088528, 0.184989", \
            "0.053393, 0.056867, 0.065475, 0.093503, 0.184966", \
            "0.086011, 0.090625, 0.102193, 0.131083, 0.204727", \
            "0.13064, 0.13678, 0.15192, 0.18934, 0.2716" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.169787, 0.174585, 0.18687, 0.21976, 0.308041", \
            "0.178959, 0.183765, 0.196031, 0.228929, 0.317238", \
            "0.20427, 0.209062, 0.221321, 0.254185, 0.342542", \
            "0.264089, 0.268861, 0.281056, 0.3138, 0.402", \
            "0.35077, 0.35563, 0.368, 0.40091, 0.48901" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.066896, 0.072317, 0.086672, 0.128637, 0.252901", \
            "0.066932, 0.07233, 0.086702, 0.128643, 0.252833", \
            "0.066967, 0.072387, 0.086742, 0.128683, 0.252853", \
            "0.068173, 0.073476, 0.087632, 0.129171, 0.253022", \
            "0.07166, 0.07681, 0.09064, 0.13137, 0.25391" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.169683, 0.174483, 0.186759, 0.219658, 0.307941", \
            "0.178842, 0.183648, 0.195915, 0.228813, 0.317134", \
            "0.204164, 0.208962, 0.221213, 0.25408, 0.342441", \
            "0.263998, 0.268772, 0.280976, 0.31371, 0.40192", \
            "0.3507, 0.35556, 0.36793, 0.40084, 0.48893" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.066901, 0.072326, 0.08669, 0.128641, 0.252911", \
            "0.066932, 0.072331, 0.086704, 0.128641, 0.252891", \
            "0.067, 0.072399, 0.086759, 0.128684, 0.252827", \
            "0.068163, 0.073475, 0.087608, 0.12917, 0.25295", \
            "0.07166, 0.07683, 0.09065, 0.13138, 0.25391" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.169831, 0.174631, 0.186912, 0.219804, 0.308084", \
            "0.178994, 0.183795, 0.196067, 0.228965, 0.317282", \
            "0.204305, 0.209091, 0.221353, 0.254224, 0.342582", \
            "0.26412, 0.268891, 0.281084, 0.31383, 0.40203", \
            "0.35079, 0.35566, 0.36802, 0.40094, 0.48904" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.066924, 0.072328, 0.086671, 0.128652, 0.252824", \
            "0.066935, 0.072327, 0.086691, 0.128642, 0.252848", \
            "0.066974, 0.072402, 0.086739, 0.128704, 0.252814", \
            "0.068184, 0.073476, 0.087644, 0.129144, 0.253022", \
            "0.07166, 0.07685, 0.09066, 0.13138, 0.25386" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.169786, 0.17458, 0.186859, 0.219758, 0.308045", \
            "0.178935, 0.183739, 0.196018, 0.228904, 0.317222", \
            "0.204256, 0.209039, 0.221302, 0.254171, 0.342531", \
            "0.26407, 0.26885, 0.281049, 0.31379, 0.402", \
            "0.35076, 0.35563, 0.36799, 0.40091, 0.489" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.066923, 0.072333, 0.086692, 0.128639, 0.252813", \
            "0.066923, 0.072329, 0.086706, 0.128655, 0.252843", \
            "0.066999, 0.072406, 0.08676, 0.128689, 0.252865", \
            "0.068178, 0.073494, 0.08764, 0.129172, 0.25301", \
            "0.07167, 0.07684, 0.09066, 0.13138, 0.25389" \
          );
        }
      }
    }
  }
}
