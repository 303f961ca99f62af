library ("npp_dp_1__ss_075C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dp_1.spice";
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
  cell ("npp_dp_1") {
    area : 31.9056;
    cell_leakage_power : 1.52243;
    leakage_power () {
      value : 1.22062;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.21196;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.62189;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.21195;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.62189;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.22062;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "A&!A_N&B&!B_N&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "(A&B)|(A_N&B_N)";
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
    pin ("A") {
      direction : "input";
      capacitance : 0.001093;
      rise_capacitance : 0.001093;
      fall_capacitance : 0.001064;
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
            "-0.022, -0.065", \
            "-0.043, -0.099" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.273, 0.418", \
            "0.392, 0.531" \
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
            "0.294, 0.41", \
            "0.433, 0.516" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.186, -0.277", \
            "-0.303, -0.427" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001368;
      rise_capacitance : 0.001356;
      fall_capacitance : 0.001368;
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
            "-0.022, -0.064", \
            "-0.043, -0.098" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.273, 0.418", \
            "0.392, 0.531" \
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
            "0.294, 0.41", \
            "0.433, 0.516" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.186, -0.277", \
            "-0.303, -0.427" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001376;
      rise_capacitance : 0.001376;
      fall_capacitance : 0.001341;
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
            "-0.006, -0.01", \
            "-0.035, -0.083" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.266, 0.409", \
            "0.388, 0.514" \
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
            "0.296, 0.38", \
            "0.437, 0.494" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.19, -0.255", \
            "-0.306, -0.355" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001305;
      rise_capacitance : 0.001305;
      fall_capacitance : 0.001281;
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
            "-0.002, -0.009", \
            "-0.033, -0.081" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.265, 0.408", \
            "0.387, 0.512" \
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
            "0.297, 0.381", \
            "0.438, 0.495" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.191, -0.255", \
            "-0.307, -0.355" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004792;
      rise_capacitance : 0.004718;
      fall_capacitance : 0.004792;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.09455, 0.093357, 0.096362, 0.111484, 0.135144" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037191, 0.036799, 0.03616, 0.035633, 0.035747" \
          );
        }
      }
      internal_power () {
        when : "!((A&B)|(A_N&B_N))";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.000794, 0.0008, 0.000809, 0.000819, 0.000832" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00787, 0.007349, 0.006724, 0.006373, 0.006222" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.039478;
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.07702, 0.078916, 0.082392, 0.097913, 0.139259", \
            "0.075743, 0.077822, 0.083143, 0.097822, 0.138985", \
            "0.07825, 0.080139, 0.085175, 0.099615, 0.140669", \
            "0.088019, 0.089884, 0.09487, 0.109242, 0.150282", \
            "0.109167, 0.111009, 0.115941, 0.130206, 0.171137" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.026535, 0.024603, 0.019454, 0.004708, -0.036989", \
            "0.02663, 0.024688, 0.019518, 0.004747, -0.036969", \
            "0.026766, 0.024814, 0.019623, 0.004821, -0.03693", \
            "0.026925, 0.024966, 0.019762, 0.00493, -0.036862", \
            "0.027067, 0.025105, 0.019893, 0.005044, -0.03678" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.080212, 0.082124, 0.085593, 0.101369, 0.143392", \
            "0.079457, 0.081567, 0.086962, 0.101876, 0.143737", \
            "0.082158, 0.084069, 0.089173, 0.103856, 0.145637", \
            "0.090462, 0.092352, 0.097407, 0.111988, 0.153636", \
            "0.107302, 0.109164, 0.114149, 0.128565, 0.169919" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.079951, 0.081863, 0.085336, 0.10111, 0.143131", \
            "0.0792, 0.081309, 0.086703, 0.101616, 0.143476", \
            "0.081911, 0.083821, 0.088925, 0.103609, 0.145391", \
            "0.09023, 0.09212, 0.097174, 0.111756, 0.153403", \
            "0.107074, 0.108935, 0.113921, 0.128336, 0.16969" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.079954, 0.081866, 0.085196, 0.10109, 0.143134", \
            "0.079051, 0.081175, 0.086589, 0.101517, 0.143384", \
            "0.081243, 0.083154, 0.088258, 0.102944, 0.144728", \
            "0.087893, 0.089782, 0.094835, 0.109415, 0.151067", \
            "0.101024, 0.102885, 0.107873, 0.122297, 0.16368" \
          );
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.080226, 0.082138, 0.085446, 0.101358, 0.143406", \
            "0.079304, 0.08143, 0.08685, 0.10178, 0.143647", \
            "0.081497, 0.083408, 0.088512, 0.103198, 0.144984", \
            "0.088141, 0.090029, 0.095082, 0.109662, 0.151312", \
            "0.101243, 0.103105, 0.108092, 0.122516, 0.163898" \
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.277915, 0.282077, 0.292728, 0.320698, 0.391253", \
            "0.285986, 0.290146, 0.300793, 0.328751, 0.399296", \
            "0.316803, 0.320954, 0.331578, 0.359492, 0.429994", \
            "0.407131, 0.411264, 0.421852, 0.449732, 0.52026", \
            "0.5718, 0.57592, 0.5865, 0.61433, 0.6848" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.039242, 0.042586, 0.051421, 0.076157, 0.143776", \
            "0.050218, 0.053563, 0.062416, 0.087228, 0.154974", \
            "0.076673, 0.080747, 0.090749, 0.115619, 0.183318", \
            "0.108239, 0.114801, 0.130792, 0.168727, 0.247597", \
            "0.129827, 0.139537, 0.163087, 0.218387, 0.331227" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.089657, 0.093741, 0.104507, 0.135182, 0.224379", \
            "0.089681, 0.093767, 0.104539, 0.135219, 0.224403", \
            "0.089775, 0.093864, 0.104643, 0.135317, 0.224462", \
            "0.090277, 0.094358, 0.105098, 0.13565, 0.224603", \
            "0.09205, 0.09604, 0.10657, 0.1367, 0.22512" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.051032, 0.055275, 0.066486, 0.098011, 0.185592", \
            "0.051153, 0.0553, 0.066574, 0.098241, 0.185816", \
            "0.063424, 0.06647, 0.074991, 0.101702, 0.185807", \
            "0.098586, 0.102326, 0.111914, 0.137062, 0.20447", \
            "0.14726, 0.15202, 0.16421, 0.19576, 0.26972" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.279827, 0.284005, 0.294715, 0.322924, 0.394244", \
            "0.289221, 0.293401, 0.304111, 0.332321, 0.403664", \
            "0.316453, 0.320631, 0.331336, 0.359539, 0.430899", \
            "0.39029, 0.39446, 0.40513, 0.43325, 0.50451", \
            "0.52042, 0.52457, 0.53519, 0.56316, 0.63408" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.089562, 0.093627, 0.104334, 0.134864, 0.223925", \
            "0.089564, 0.093629, 0.104337, 0.134864, 0.223916", \
            "0.089578, 0.093645, 0.104358, 0.13489, 0.223933", \
            "0.08975, 0.09383, 0.10454, 0.13507, 0.22407", \
            "0.09127, 0.09529, 0.10588, 0.13611, 0.2246" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.279665, 0.283846, 0.294555, 0.322767, 0.394092", \
            "0.28901, 0.29319, 0.303901, 0.332114, 0.403461", \
            "0.316273, 0.320452, 0.331158, 0.359364, 0.430728", \
            "0.39017, 0.39433, 0.405, 0.43313, 0.50439", \
            "0.52031, 0.52446, 0.53508, 0.56305, 0.63398" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.089569, 0.093635, 0.104346, 0.134875, 0.223934", \
            "0.089573, 0.093636, 0.104346, 0.134874, 0.223927", \
            "0.089587, 0.093655, 0.104368, 0.1349, 0.223942", \
            "0.08976, 0.09384, 0.10455, 0.13509, 0.22407", \
            "0.09129, 0.0953, 0.10589, 0.13611, 0.22461" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.284217, 0.288396, 0.299105, 0.327313, 0.398631", \
            "0.292308, 0.296488, 0.307198, 0.335408, 0.406749", \
            "0.312322, 0.316502, 0.327207, 0.355412, 0.426773", \
            "0.36652, 0.37068, 0.38135, 0.40947, 0.48073", \
            "0.45973, 0.46391, 0.47461, 0.50274, 0.57383" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.089556, 0.09362, 0.104328, 0.134853, 0.22391", \
            "0.089559, 0.093624, 0.104332, 0.134858, 0.223914", \
            "0.089572, 0.093638, 0.104349, 0.134876, 0.223918", \
            "0.08979, 0.09386, 0.10458, 0.13509, 0.22406", \
            "0.0921, 0.09611, 0.10668, 0.13678, 0.22497" \
          );
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.284826, 0.289005, 0.299715, 0.327925, 0.399248", \
            "0.292936, 0.297115, 0.307827, 0.336039, 0.407385", \
            "0.312964, 0.317143, 0.327851, 0.356059, 0.427425", \
            "0.36714, 0.3713, 0.38197, 0.41009, 0.48135", \
            "0.46023, 0.46441, 0.47512, 0.50326, 0.57436" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.089563, 0.093628, 0.104336, 0.134864, 0.223919", \
            "0.089568, 0.093631, 0.104341, 0.134868, 0.223916", \
            "0.089581, 0.093648, 0.104359, 0.134887, 0.223924", \
            "0.0898, 0.09387, 0.10459, 0.13511, 0.22407", \
            "0.09214, 0.09616, 0.10672, 0.13682, 0.22501" \
          );
        }
      }
    }
  }
}
