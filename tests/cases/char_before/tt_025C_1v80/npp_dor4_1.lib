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
      fall_capacitance : 0.001118;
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
            "-0.006, -0.013", \
            "-0.011, -0.01" \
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
            "0.169, 0.333", \
            "0.28, 0.426" \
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
            "0.176, 0.271", \
            "0.349, 0.425" \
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
            "-0.109, -0.189", \
            "-0.23, -0.297" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001242;
      rise_capacitance : 0.001242;
      fall_capacitance : 0.001222;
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
            "-0.006, -0.013", \
            "-0.013, -0.01" \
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
            "0.169, 0.333", \
            "0.28, 0.427" \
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
            "0.175, 0.271", \
            "0.349, 0.425" \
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
            "-0.109, -0.189", \
            "-0.23, -0.297" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001161;
      rise_capacitance : 0.001161;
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
            "-0.006, -0.013", \
            "-0.011, -0.01" \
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
            "0.169, 0.333", \
            "0.28, 0.426" \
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
            "0.176, 0.271", \
            "0.349, 0.425" \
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
            "-0.109, -0.189", \
            "-0.23, -0.297" \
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
            "-0.006, -0.013", \
            "-0.011, -0.01" \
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
            "0.169, 0.333", \
            "0.28, 0.426" \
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
            "0.175, 0.271", \
            "0.349, 0.425" \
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
            "-0.109, -0.189", \
            "-0.23, -0.297" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004763;
      rise_capacitance : 0.004697;
      fall_capacitance : 0.004763;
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
            "0.073217, 0.072295, 0.078873, 0.099621, 0.123946" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036627, 0.036049, 0.035436, 0.035084, 0.035479" \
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
            "-0.001195, -0.001191, -0.001187, -0.001182, -0.001176" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007769, 0.007137, 0.006538, 0.006244, 0.006115" \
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
            "0.065352, 0.068134, 0.075466, 0.096325, 0.155527", \
            "0.065408, 0.068157, 0.075438, 0.096248, 0.15544", \
            "0.068573, 0.071297, 0.078542, 0.099334, 0.158563", \
            "0.080376, 0.083088, 0.09032, 0.111145, 0.170468", \
            "0.099975, 0.102652, 0.109806, 0.130502, 0.189721" \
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
            "0.023463, 0.020656, 0.013216, -0.008008, -0.067907", \
            "0.023511, 0.020697, 0.013248, -0.00799, -0.067903", \
            "0.023585, 0.020765, 0.013302, -0.007954, -0.067885", \
            "0.023678, 0.020853, 0.01338, -0.007896, -0.067851", \
            "0.023765, 0.020937, 0.013458, -0.007832, -0.067809" \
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
            "0.068411, 0.071257, 0.07877, 0.100165, 0.16036", \
            "0.068851, 0.07167, 0.07915, 0.100515, 0.16072", \
            "0.071548, 0.074345, 0.081785, 0.103095, 0.163304", \
            "0.080642, 0.083402, 0.090757, 0.111914, 0.172004", \
            "0.095693, 0.09841, 0.105664, 0.126611, 0.186423" \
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
            "0.068287, 0.071132, 0.078646, 0.100041, 0.160236", \
            "0.06873, 0.071548, 0.079028, 0.100394, 0.160597", \
            "0.071433, 0.074231, 0.081671, 0.102981, 0.163191", \
            "0.080537, 0.083296, 0.090651, 0.111808, 0.171897", \
            "0.095591, 0.098308, 0.105562, 0.126509, 0.18632" \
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
            "0.068423, 0.071268, 0.078782, 0.100177, 0.160372", \
            "0.068861, 0.07168, 0.07916, 0.100525, 0.160729", \
            "0.071557, 0.074354, 0.081794, 0.103105, 0.163313", \
            "0.08065, 0.08341, 0.090764, 0.111921, 0.172011", \
            "0.095699, 0.098416, 0.105671, 0.126617, 0.186428" \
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
            "0.06828, 0.071125, 0.078639, 0.100034, 0.160228", \
            "0.068718, 0.071537, 0.079017, 0.100382, 0.160586", \
            "0.071418, 0.074216, 0.081656, 0.102966, 0.163175", \
            "0.080516, 0.083276, 0.090631, 0.111788, 0.171876", \
            "0.095569, 0.098286, 0.10554, 0.126487, 0.186299" \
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
            "0.167115, 0.171846, 0.183909, 0.216185, 0.303268", \
            "0.176252, 0.180972, 0.193015, 0.225268, 0.312356", \
            "0.20829, 0.212995, 0.225028, 0.257306, 0.344459", \
            "0.288584, 0.29332, 0.305427, 0.337854, 0.425148", \
            "0.406624, 0.411465, 0.423778, 0.45647, 0.54384" \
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
            "0.030486, 0.034074, 0.043503, 0.069955, 0.143311", \
            "0.041322, 0.044896, 0.054331, 0.080844, 0.154299", \
            "0.064348, 0.069412, 0.081411, 0.109276, 0.182614", \
            "0.088119, 0.096357, 0.115716, 0.159513, 0.246887", \
            "0.100397, 0.112637, 0.141207, 0.205047, 0.329837" \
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
            "0.067065, 0.072504, 0.086936, 0.128949, 0.252987", \
            "0.067127, 0.072569, 0.087001, 0.128996, 0.253", \
            "0.067463, 0.072885, 0.087256, 0.129139, 0.253034", \
            "0.069317, 0.074607, 0.088515, 0.129757, 0.253177", \
            "0.070087, 0.07527, 0.089118, 0.130292, 0.253253" \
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
            "0.037215, 0.041798, 0.053906, 0.088249, 0.184647", \
            "0.038016, 0.042279, 0.053983, 0.088432, 0.184803", \
            "0.053321, 0.056823, 0.065423, 0.093413, 0.184839", \
            "0.085929, 0.090551, 0.102058, 0.130909, 0.204536", \
            "0.13056, 0.13665, 0.15178, 0.18904, 0.27124" \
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
            "0.16981, 0.174609, 0.186886, 0.21978, 0.308058", \
            "0.178955, 0.183755, 0.196028, 0.228922, 0.317232", \
            "0.204248, 0.209037, 0.221291, 0.254158, 0.342506", \
            "0.2641, 0.268871, 0.28107, 0.31381, 0.40201", \
            "0.35083, 0.35569, 0.36805, 0.40096, 0.48905" \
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
            "0.06687, 0.072277, 0.086644, 0.128583, 0.252781", \
            "0.066875, 0.072283, 0.08665, 0.128587, 0.252779", \
            "0.066936, 0.072347, 0.086708, 0.128629, 0.252789", \
            "0.068111, 0.073425, 0.087577, 0.129115, 0.252905", \
            "0.07158, 0.07677, 0.09058, 0.13132, 0.2538" \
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
            "0.169707, 0.174507, 0.186784, 0.21968, 0.307959", \
            "0.178842, 0.183641, 0.195916, 0.228811, 0.317121", \
            "0.204144, 0.208934, 0.221189, 0.254057, 0.342406", \
            "0.264012, 0.268783, 0.280982, 0.31372, 0.40193", \
            "0.35075, 0.35561, 0.36797, 0.40088, 0.48897" \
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
            "0.066873, 0.072281, 0.086647, 0.128588, 0.252782", \
            "0.066879, 0.072287, 0.086654, 0.128591, 0.25278", \
            "0.066938, 0.07235, 0.086714, 0.128635, 0.252791", \
            "0.068113, 0.073434, 0.087586, 0.129124, 0.252902", \
            "0.07158, 0.07677, 0.09059, 0.13131, 0.25379" \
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
            "0.169849, 0.174649, 0.186925, 0.219822, 0.308101", \
            "0.178989, 0.18379, 0.196064, 0.228959, 0.31727", \
            "0.204281, 0.209071, 0.221325, 0.254194, 0.342543", \
            "0.264129, 0.2689, 0.2811, 0.31384, 0.40205", \
            "0.35085, 0.35571, 0.36807, 0.40099, 0.48908" \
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
            "0.066874, 0.072282, 0.086649, 0.128588, 0.252782", \
            "0.066879, 0.072288, 0.086654, 0.128591, 0.252781", \
            "0.066941, 0.072351, 0.086714, 0.128635, 0.252794", \
            "0.068119, 0.073431, 0.087583, 0.129128, 0.252904", \
            "0.07158, 0.07677, 0.09059, 0.13133, 0.2538" \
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
            "0.169808, 0.174608, 0.186885, 0.219781, 0.30806", \
            "0.178935, 0.183736, 0.196009, 0.228905, 0.317216", \
            "0.204234, 0.209024, 0.221278, 0.254147, 0.342496", \
            "0.264092, 0.268863, 0.281063, 0.3138, 0.40201", \
            "0.35082, 0.35568, 0.36804, 0.40095, 0.48905" \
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
            "0.066874, 0.072282, 0.086649, 0.128588, 0.252782", \
            "0.066879, 0.072288, 0.086654, 0.128591, 0.252781", \
            "0.06694, 0.072351, 0.086713, 0.128635, 0.252791", \
            "0.068118, 0.073438, 0.08759, 0.129125, 0.252902", \
            "0.07159, 0.07678, 0.09059, 0.13133, 0.2538" \
          );
        }
      }
    }
  }
}
