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
    cell_leakage_power : 0.382723;
    leakage_power () {
      value : 0.5549;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 2.69784;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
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
      capacitance : 0.001142;
      rise_capacitance : 0.001142;
      fall_capacitance : 0.001121;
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
            "-0.011, -0.067", \
            "0.007, -0.249" \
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
            "0.136, 0.318", \
            "0.215, 0.389" \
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
            "0.138, 0.246", \
            "0.322, 0.397" \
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
            "-0.082, -0.165", \
            "-0.17, -0.246" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001243;
      rise_capacitance : 0.001243;
      fall_capacitance : 0.001224;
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
            "-0.011, -0.067", \
            "0.007, -0.249" \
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
            "0.136, 0.319", \
            "0.215, 0.389" \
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
            "0.138, 0.246", \
            "0.322, 0.396" \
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
            "-0.082, -0.165", \
            "-0.17, -0.246" \
          );
        }
      }
    }
    pin ("A3") {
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
            "-0.011, -0.067", \
            "0.007, -0.249" \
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
            "0.136, 0.318", \
            "0.215, 0.389" \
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
            "0.138, 0.246", \
            "0.322, 0.397" \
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
            "-0.082, -0.165", \
            "-0.17, -0.247" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.001266;
      rise_capacitance : 0.001266;
      fall_capacitance : 0.001246;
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
            "-0.011, -0.067", \
            "0.007, -0.249" \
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
            "0.136, 0.318", \
            "0.215, 0.389" \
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
            "0.138, 0.246", \
            "0.322, 0.397" \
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
            "-0.082, -0.165", \
            "-0.17, -0.247" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005145;
      rise_capacitance : 0.004984;
      fall_capacitance : 0.005145;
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
            "0.083574, 0.082489, 0.089346, 0.107192, 0.128304" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.039257, 0.038306, 0.03734, 0.037017, 0.037505" \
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
            "-0.001111, -0.001105, -0.0011, -0.001093, -0.001085" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008392, 0.007673, 0.007075, 0.006806, 0.006689" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.072207;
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.072911, 0.076426, 0.085722, 0.112405, 0.187795", \
            "0.072804, 0.07629, 0.085542, 0.112187, 0.187588", \
            "0.075444, 0.078907, 0.088138, 0.114818, 0.19032", \
            "0.085419, 0.08883, 0.097967, 0.124545, 0.199997", \
            "0.102125, 0.105442, 0.114371, 0.140586, 0.215656" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.027217, 0.023625, 0.014136, -0.013012, -0.089162", \
            "0.027283, 0.02368, 0.014174, -0.01299, -0.08915", \
            "0.027383, 0.023768, 0.014243, -0.012947, -0.08913", \
            "0.027508, 0.023885, 0.014343, -0.012876, -0.089091", \
            "0.027624, 0.023997, 0.014444, -0.012796, -0.08904" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.075992, 0.07959, 0.089124, 0.116464, 0.19288", \
            "0.076457, 0.080036, 0.089549, 0.116871, 0.193312", \
            "0.079743, 0.08329, 0.092741, 0.119987, 0.196458", \
            "0.09066, 0.094104, 0.103331, 0.130186, 0.206331", \
            "0.107555, 0.110887, 0.119853, 0.146177, 0.221645" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.075868, 0.079466, 0.089, 0.116339, 0.192754", \
            "0.076335, 0.079915, 0.089428, 0.116749, 0.193191", \
            "0.07963, 0.083177, 0.092628, 0.119873, 0.196345", \
            "0.090555, 0.093999, 0.103225, 0.13008, 0.206225", \
            "0.107454, 0.110786, 0.119752, 0.146076, 0.221544" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.076004, 0.079602, 0.089136, 0.116476, 0.192891", \
            "0.076467, 0.080046, 0.089559, 0.116881, 0.193323", \
            "0.079751, 0.083298, 0.092749, 0.119995, 0.196467", \
            "0.090667, 0.094111, 0.103337, 0.130192, 0.206337", \
            "0.107561, 0.110893, 0.119859, 0.146184, 0.22165" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.075861, 0.079459, 0.088994, 0.116333, 0.192749", \
            "0.076324, 0.079903, 0.089416, 0.116738, 0.193179", \
            "0.079611, 0.083158, 0.092609, 0.119854, 0.196327", \
            "0.09053, 0.093974, 0.1032, 0.130055, 0.2062", \
            "0.107428, 0.110759, 0.119725, 0.146049, 0.221517" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.123139, 0.126809, 0.135905, 0.159283, 0.217245", \
            "0.130409, 0.134071, 0.143155, 0.166526, 0.224507", \
            "0.156059, 0.159726, 0.168832, 0.192276, 0.250352", \
            "0.212533, 0.216312, 0.225644, 0.24945, 0.308014", \
            "0.285573, 0.289534, 0.299211, 0.323549, 0.382415" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.02819, 0.032018, 0.042127, 0.07078, 0.149353", \
            "0.037381, 0.041188, 0.051299, 0.080038, 0.158759", \
            "0.053001, 0.058866, 0.072669, 0.104282, 0.182975", \
            "0.059605, 0.06904, 0.091075, 0.14065, 0.237387", \
            "0.044267, 0.058077, 0.090127, 0.161467, 0.298347" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.046377, 0.049969, 0.059276, 0.08537, 0.161125", \
            "0.046458, 0.050055, 0.05936, 0.085432, 0.161147", \
            "0.046998, 0.050557, 0.059774, 0.085664, 0.161214", \
            "0.049084, 0.05263, 0.06182, 0.087378, 0.16213", \
            "0.05267, 0.055993, 0.064534, 0.088863, 0.16276" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.034033, 0.038967, 0.052026, 0.089284, 0.193172", \
            "0.035454, 0.039925, 0.052283, 0.089516, 0.193382", \
            "0.051939, 0.056057, 0.066047, 0.095877, 0.193555", \
            "0.082951, 0.088519, 0.102073, 0.135274, 0.216093", \
            "0.12434, 0.13168, 0.14952, 0.19253, 0.28579" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.128398, 0.132116, 0.141358, 0.165116, 0.223627", \
            "0.138842, 0.142556, 0.151797, 0.175554, 0.23409", \
            "0.169547, 0.173248, 0.182462, 0.206191, 0.264764", \
            "0.238134, 0.241873, 0.251135, 0.274857, 0.33332", \
            "0.32902, 0.333, 0.34276, 0.36729, 0.42631" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.046194, 0.049743, 0.05895, 0.08493, 0.160815", \
            "0.046193, 0.049745, 0.058957, 0.084932, 0.160813", \
            "0.046292, 0.049847, 0.059061, 0.08501, 0.160838", \
            "0.049512, 0.05287, 0.061604, 0.086574, 0.16134", \
            "0.05629, 0.05958, 0.06794, 0.0916, 0.16393" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.128292, 0.132011, 0.141253, 0.165014, 0.223527", \
            "0.138734, 0.14245, 0.151692, 0.175451, 0.233991", \
            "0.169452, 0.173153, 0.182367, 0.206099, 0.264676", \
            "0.238049, 0.241788, 0.251051, 0.274773, 0.33324", \
            "0.32895, 0.33293, 0.34268, 0.36721, 0.42623" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.046199, 0.049747, 0.058954, 0.084936, 0.16082", \
            "0.0462, 0.049751, 0.058964, 0.084938, 0.160817", \
            "0.046297, 0.049852, 0.059067, 0.085017, 0.160842", \
            "0.049512, 0.052873, 0.061608, 0.086581, 0.161344", \
            "0.05629, 0.05958, 0.06795, 0.09161, 0.16393" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.128426, 0.132145, 0.141388, 0.165148, 0.223662", \
            "0.138866, 0.142581, 0.151823, 0.175582, 0.234122", \
            "0.169567, 0.173269, 0.182484, 0.206215, 0.264792", \
            "0.238152, 0.241891, 0.251155, 0.274879, 0.33335", \
            "0.32904, 0.33302, 0.34277, 0.36731, 0.42633" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.046199, 0.049747, 0.058956, 0.084935, 0.16082", \
            "0.046197, 0.049749, 0.058961, 0.084938, 0.160818", \
            "0.046296, 0.04985, 0.059066, 0.085017, 0.160842", \
            "0.049517, 0.052876, 0.061611, 0.086587, 0.161349", \
            "0.05628, 0.05958, 0.06795, 0.0916, 0.16395" \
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
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.128391, 0.13211, 0.141353, 0.165113, 0.223627", \
            "0.138826, 0.142542, 0.151783, 0.175543, 0.234082", \
            "0.169533, 0.173234, 0.182449, 0.20618, 0.264756", \
            "0.238123, 0.241862, 0.251126, 0.27485, 0.33331", \
            "0.32902, 0.33299, 0.34275, 0.36728, 0.4263" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000722, 0.00289, 0.00866, 0.0253, 0.0722" \
          );
          values ( \
            "0.046199, 0.049748, 0.058956, 0.084936, 0.160821", \
            "0.046198, 0.04975, 0.058962, 0.084938, 0.160818", \
            "0.046295, 0.049851, 0.059067, 0.085016, 0.160842", \
            "0.049516, 0.052875, 0.061611, 0.086586, 0.161349", \
            "0.05629, 0.05958, 0.06795, 0.09161, 0.16394" \
          );
        }
      }
    }
  }
}
