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
    area : 31.9056;
    cell_leakage_power : 0.839935;
    leakage_power () {
      value : 1.23906;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 6.03016;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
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
      capacitance : 0.001127;
      rise_capacitance : 0.001127;
      fall_capacitance : 0.001105;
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
            "-0.008, -0.042", \
            "-0.183, -0.277" \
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
            "0.167, 0.347", \
            "0.266, 0.438" \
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
            "0.173, 0.287", \
            "0.355, 0.443" \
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
            "-0.108, -0.205", \
            "-0.194, -0.307" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001228;
      rise_capacitance : 0.001228;
      fall_capacitance : 0.001208;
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
            "-0.008, -0.042", \
            "-0.183, -0.277" \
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
            "0.167, 0.347", \
            "0.266, 0.438" \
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
            "0.173, 0.287", \
            "0.355, 0.443" \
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
            "-0.107, -0.205", \
            "-0.194, -0.307" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001147;
      rise_capacitance : 0.001147;
      fall_capacitance : 0.001125;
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
            "-0.008, -0.042", \
            "-0.183, -0.277" \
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
            "0.167, 0.347", \
            "0.265, 0.438" \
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
            "0.173, 0.287", \
            "0.355, 0.443" \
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
            "-0.108, -0.205", \
            "-0.194, -0.307" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.00125;
      rise_capacitance : 0.00125;
      fall_capacitance : 0.00123;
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
            "-0.008, -0.041", \
            "-0.183, -0.277" \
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
            "0.167, 0.347", \
            "0.265, 0.438" \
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
            "0.173, 0.287", \
            "0.355, 0.443" \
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
            "-0.108, -0.205", \
            "-0.194, -0.307" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005115;
      rise_capacitance : 0.004963;
      fall_capacitance : 0.005115;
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
            "0.087119, 0.085936, 0.090574, 0.107949, 0.129431" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.039394, 0.038701, 0.03774, 0.037236, 0.037429" \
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
            "-0.000819, -0.000813, -0.000806, -0.000797, -0.000784" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008427, 0.00785, 0.00722, 0.006893, 0.006754" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.0471;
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.075439, 0.0778, 0.083948, 0.101362, 0.150429", \
            "0.075367, 0.077642, 0.083697, 0.101055, 0.150112", \
            "0.077307, 0.07955, 0.085557, 0.102879, 0.151953", \
            "0.08643, 0.088646, 0.094601, 0.111864, 0.16092", \
            "0.102564, 0.104722, 0.110545, 0.127545, 0.176278" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.028763, 0.026442, 0.020257, 0.002555, -0.047146", \
            "0.028856, 0.026523, 0.020316, 0.00259, -0.04713", \
            "0.028989, 0.026643, 0.020412, 0.002654, -0.047094", \
            "0.029144, 0.026791, 0.020546, 0.002757, -0.047031", \
            "0.029287, 0.026931, 0.020677, 0.002869, -0.046952" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.07852, 0.080946, 0.08726, 0.105125, 0.15508", \
            "0.079032, 0.081368, 0.087588, 0.10541, 0.155373", \
            "0.081328, 0.083631, 0.089799, 0.107562, 0.157522", \
            "0.090528, 0.092778, 0.098824, 0.116348, 0.166061", \
            "0.106299, 0.108477, 0.114351, 0.131496, 0.180642" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.078395, 0.080821, 0.087135, 0.105, 0.154956", \
            "0.07891, 0.081246, 0.087465, 0.105288, 0.155251", \
            "0.081214, 0.083517, 0.089685, 0.107447, 0.157409", \
            "0.090423, 0.092674, 0.09872, 0.116243, 0.165954", \
            "0.106199, 0.108378, 0.114252, 0.131396, 0.180543" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.078531, 0.080958, 0.087272, 0.105137, 0.155092", \
            "0.079042, 0.081378, 0.087598, 0.10542, 0.155384", \
            "0.081335, 0.083638, 0.089807, 0.107569, 0.157529", \
            "0.090534, 0.092784, 0.098831, 0.116354, 0.166066", \
            "0.106304, 0.108483, 0.114357, 0.131501, 0.180649" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.078388, 0.080815, 0.087128, 0.104994, 0.154948", \
            "0.078898, 0.081234, 0.087454, 0.105276, 0.15524", \
            "0.081194, 0.083497, 0.089666, 0.107428, 0.157389", \
            "0.090398, 0.092648, 0.098694, 0.116218, 0.165929", \
            "0.106171, 0.10835, 0.114224, 0.131368, 0.180514" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.158698, 0.161596, 0.168922, 0.187822, 0.233314", \
            "0.166435, 0.16933, 0.176652, 0.195548, 0.241057", \
            "0.1939, 0.196792, 0.20411, 0.223024, 0.268587", \
            "0.263601, 0.266556, 0.274002, 0.293128, 0.338904", \
            "0.363467, 0.366524, 0.374212, 0.393831, 0.440308" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.036369, 0.039651, 0.048385, 0.07319, 0.14138", \
            "0.046062, 0.049348, 0.058104, 0.082998, 0.151352", \
            "0.067426, 0.071781, 0.082504, 0.108605, 0.176976", \
            "0.086154, 0.093087, 0.110052, 0.150535, 0.234117", \
            "0.088087, 0.098187, 0.122787, 0.180937, 0.299137" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.056938, 0.059562, 0.066384, 0.085155, 0.13735", \
            "0.057007, 0.059627, 0.066454, 0.08522, 0.137379", \
            "0.057328, 0.05994, 0.066747, 0.085431, 0.137469", \
            "0.05973, 0.062285, 0.068921, 0.087166, 0.138214", \
            "0.06293, 0.0654, 0.071818, 0.089573, 0.140348" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.046068, 0.050311, 0.061619, 0.093852, 0.183664", \
            "0.04652, 0.050582, 0.061721, 0.094131, 0.183946", \
            "0.061198, 0.064184, 0.072666, 0.099348, 0.184132", \
            "0.093979, 0.098208, 0.108924, 0.136494, 0.206221", \
            "0.1383, 0.14372, 0.15743, 0.19231, 0.27244" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.165102, 0.168037, 0.175468, 0.194664, 0.240647", \
            "0.176009, 0.178944, 0.186374, 0.205571, 0.251575", \
            "0.20724, 0.21017, 0.217592, 0.236777, 0.282811", \
            "0.28337, 0.286275, 0.29364, 0.31272, 0.35867", \
            "0.39615, 0.3992, 0.4069, 0.42662, 0.47326" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.056681, 0.059261, 0.065986, 0.084578, 0.136781", \
            "0.056683, 0.059266, 0.065988, 0.084581, 0.136776", \
            "0.056738, 0.059321, 0.066052, 0.084639, 0.136796", \
            "0.058085, 0.060615, 0.067192, 0.085487, 0.13723", \
            "0.06501, 0.06744, 0.07371, 0.091, 0.1406" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.164967, 0.167903, 0.175333, 0.19453, 0.240518", \
            "0.175871, 0.178806, 0.186237, 0.205435, 0.251442", \
            "0.207115, 0.210045, 0.217469, 0.236655, 0.282692", \
            "0.283261, 0.286167, 0.293533, 0.31261, 0.35857", \
            "0.39605, 0.39911, 0.40681, 0.42652, 0.47316" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.056683, 0.059267, 0.065989, 0.084584, 0.136789", \
            "0.056684, 0.059271, 0.065992, 0.084587, 0.136784", \
            "0.056744, 0.059326, 0.066058, 0.084645, 0.136804", \
            "0.058096, 0.060625, 0.067203, 0.085497, 0.137238", \
            "0.06502, 0.06745, 0.07372, 0.09101, 0.1406" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.165139, 0.168075, 0.175507, 0.194704, 0.240691", \
            "0.176041, 0.178977, 0.186407, 0.205606, 0.251614", \
            "0.207267, 0.210198, 0.21762, 0.236807, 0.282844", \
            "0.283395, 0.2863, 0.293666, 0.31275, 0.3587", \
            "0.39617, 0.39922, 0.40693, 0.42664, 0.47329" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.056686, 0.059265, 0.065992, 0.084585, 0.136789", \
            "0.056688, 0.05927, 0.065994, 0.084587, 0.136782", \
            "0.056742, 0.059326, 0.066056, 0.084645, 0.136803", \
            "0.058093, 0.060623, 0.0672, 0.085494, 0.137234", \
            "0.06501, 0.06745, 0.07371, 0.09101, 0.14061" \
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
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.165094, 0.16803, 0.175462, 0.194659, 0.240646", \
            "0.175989, 0.178924, 0.186355, 0.205554, 0.251561", \
            "0.207219, 0.210149, 0.217572, 0.236758, 0.282796", \
            "0.283357, 0.286262, 0.293628, 0.31271, 0.35867", \
            "0.39614, 0.39919, 0.40689, 0.42661, 0.47325" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000471, 0.00188, 0.00565, 0.0165, 0.0471" \
          );
          values ( \
            "0.056685, 0.059266, 0.065991, 0.084585, 0.136788", \
            "0.056687, 0.059271, 0.065994, 0.084586, 0.136783", \
            "0.056742, 0.059326, 0.066057, 0.084646, 0.136804", \
            "0.058091, 0.06062, 0.067197, 0.085501, 0.137232", \
            "0.06501, 0.06745, 0.07371, 0.09102, 0.14061" \
          );
        }
      }
    }
  }
}
