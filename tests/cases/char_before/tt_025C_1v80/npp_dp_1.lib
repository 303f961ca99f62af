library ("npp_dp_1__tt_025C_1v80") {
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
  cell ("npp_dp_1") {
    area : 31.9056;
    cell_leakage_power : 0.686284;
    leakage_power () {
      value : 0.547124;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.543962;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.62153;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 0.543962;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 1.62153;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.547124;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032526;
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
      capacitance : 0.001098;
      rise_capacitance : 0.001098;
      fall_capacitance : 0.001068;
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
            "-0.017, -0.05", \
            "-0.025, -0.019" \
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
            "0.201, 0.357", \
            "0.319, 0.457" \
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
            "0.224, 0.309", \
            "0.362, 0.445" \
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
            "-0.132, -0.218", \
            "-0.252, -0.322" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001388;
      rise_capacitance : 0.001372;
      fall_capacitance : 0.001388;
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
            "-0.017, -0.05", \
            "-0.025, -0.018" \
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
            "0.201, 0.357", \
            "0.319, 0.457" \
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
            "0.224, 0.309", \
            "0.362, 0.445" \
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
            "-0.132, -0.218", \
            "-0.251, -0.322" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001392;
      rise_capacitance : 0.001392;
      fall_capacitance : 0.001357;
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
            "-0.007, -0.007", \
            "-0.015, -0.015" \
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
            "0.199, 0.347", \
            "0.314, 0.448" \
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
            "0.226, 0.286", \
            "0.365, 0.42" \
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
            "-0.133, -0.198", \
            "-0.253, -0.307" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001321;
      rise_capacitance : 0.001321;
      fall_capacitance : 0.001298;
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
            "-0.004, -0.006", \
            "-0.013, -0.015" \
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
            "0.198, 0.346", \
            "0.313, 0.447" \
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
            "0.226, 0.287", \
            "0.366, 0.42" \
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
            "-0.133, -0.198", \
            "-0.253, -0.307" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00482;
      rise_capacitance : 0.004739;
      fall_capacitance : 0.00482;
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
            "0.083995, 0.082644, 0.088097, 0.107504, 0.131994" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037064, 0.036513, 0.03582, 0.035383, 0.035754" \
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
            "0.000628, 0.000634, 0.000641, 0.000649, 0.000658" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007836, 0.007203, 0.006605, 0.006312, 0.006183" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.056111;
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
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.069482, 0.072324, 0.0797, 0.100438, 0.159009", \
            "0.06966, 0.072388, 0.079637, 0.100286, 0.158822", \
            "0.07263, 0.075315, 0.082492, 0.103065, 0.161581", \
            "0.085065, 0.087725, 0.094859, 0.115412, 0.173995", \
            "0.107131, 0.109754, 0.116805, 0.137209, 0.195661" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.025383, 0.022626, 0.015273, -0.005706, -0.064915", \
            "0.02545, 0.022683, 0.015315, -0.005681, -0.06491", \
            "0.025554, 0.022778, 0.015392, -0.005632, -0.064885", \
            "0.025682, 0.022899, 0.015498, -0.005554, -0.064841", \
            "0.025797, 0.023011, 0.015601, -0.005469, -0.064784" \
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
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.072647, 0.075526, 0.083014, 0.104147, 0.163657", \
            "0.07336, 0.076127, 0.083501, 0.104574, 0.164082", \
            "0.076235, 0.078969, 0.086289, 0.107296, 0.166785", \
            "0.086511, 0.08921, 0.09645, 0.117296, 0.176618", \
            "0.104291, 0.106948, 0.114087, 0.134712, 0.193708" \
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
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.072388, 0.075267, 0.082755, 0.103888, 0.163398", \
            "0.073103, 0.07587, 0.083243, 0.104316, 0.163824", \
            "0.075991, 0.078725, 0.086045, 0.107052, 0.16654", \
            "0.086278, 0.088977, 0.096216, 0.117063, 0.176384", \
            "0.104061, 0.106718, 0.113856, 0.134482, 0.193478" \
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
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.072353, 0.075244, 0.082743, 0.103882, 0.163396", \
            "0.07294, 0.075708, 0.083083, 0.104159, 0.163668", \
            "0.075019, 0.077754, 0.085077, 0.106091, 0.165584", \
            "0.082775, 0.085478, 0.092728, 0.113599, 0.172957", \
            "0.096359, 0.099027, 0.10619, 0.126876, 0.185972" \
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
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.07262, 0.075513, 0.083014, 0.104153, 0.163668", \
            "0.073203, 0.075971, 0.083347, 0.104423, 0.163932", \
            "0.075272, 0.078007, 0.08533, 0.106344, 0.165838", \
            "0.083001, 0.085704, 0.092954, 0.113826, 0.173182", \
            "0.096566, 0.099234, 0.106397, 0.127082, 0.186177" \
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
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.202839, 0.207867, 0.220658, 0.254133, 0.341486", \
            "0.211147, 0.216168, 0.228943, 0.262384, 0.349719", \
            "0.24234, 0.24734, 0.260074, 0.293475, 0.38081", \
            "0.327693, 0.332693, 0.345442, 0.378919, 0.46638", \
            "0.46403, 0.46909, 0.48193, 0.51558, 0.60309" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.030691, 0.034316, 0.043883, 0.07057, 0.143725", \
            "0.041472, 0.045072, 0.054631, 0.081376, 0.154639", \
            "0.064426, 0.069454, 0.081451, 0.109349, 0.182497", \
            "0.088158, 0.096307, 0.11558, 0.159178, 0.246167", \
            "0.100397, 0.112487, 0.140897, 0.204377, 0.328447" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.073844, 0.079162, 0.093247, 0.133874, 0.253998", \
            "0.073889, 0.079209, 0.093298, 0.133924, 0.25402", \
            "0.074099, 0.079422, 0.093498, 0.134065, 0.254067", \
            "0.075388, 0.080606, 0.094452, 0.134623, 0.254234", \
            "0.076678, 0.081932, 0.09582, 0.135727, 0.25488" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.038034, 0.042642, 0.05482, 0.088969, 0.183988", \
            "0.038744, 0.04304, 0.054826, 0.089136, 0.184156", \
            "0.053671, 0.05717, 0.065823, 0.093789, 0.184185", \
            "0.086091, 0.090661, 0.102107, 0.130812, 0.203807", \
            "0.13064, 0.13665, 0.15166, 0.18866, 0.27031" \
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
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.204263, 0.209329, 0.222244, 0.256161, 0.344594", \
            "0.213167, 0.218231, 0.231145, 0.265061, 0.353518", \
            "0.240016, 0.245074, 0.257973, 0.291862, 0.380336", \
            "0.30866, 0.31368, 0.32651, 0.36025, 0.44855", \
            "0.4166, 0.42167, 0.43456, 0.46835, 0.55649" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.073739, 0.079026, 0.093039, 0.133531, 0.25371", \
            "0.073742, 0.07903, 0.093042, 0.133536, 0.253709", \
            "0.073781, 0.07907, 0.093089, 0.133577, 0.253721", \
            "0.074281, 0.079543, 0.093507, 0.133889, 0.25385", \
            "0.07711, 0.08227, 0.09597, 0.13575, 0.25468" \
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
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.204138, 0.209203, 0.22212, 0.25604, 0.344476", \
            "0.213015, 0.21808, 0.230995, 0.264913, 0.353373", \
            "0.239893, 0.244952, 0.257852, 0.291744, 0.380221", \
            "0.30857, 0.31359, 0.32642, 0.36016, 0.44846", \
            "0.41651, 0.42158, 0.43447, 0.46827, 0.55641" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.073746, 0.079034, 0.093045, 0.13354, 0.253715", \
            "0.073748, 0.079039, 0.093051, 0.133543, 0.253715", \
            "0.073788, 0.079079, 0.093096, 0.133586, 0.253732", \
            "0.074288, 0.07955, 0.093513, 0.133894, 0.25385", \
            "0.07712, 0.08228, 0.09597, 0.13576, 0.25468" \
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
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.207648, 0.212713, 0.225627, 0.259542, 0.347975", \
            "0.214793, 0.219858, 0.232771, 0.266686, 0.355144", \
            "0.233751, 0.238811, 0.251713, 0.285609, 0.374087", \
            "0.281977, 0.287014, 0.299863, 0.33364, 0.42199", \
            "0.35571, 0.36083, 0.37385, 0.40786, 0.49622" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.073733, 0.079021, 0.093037, 0.133526, 0.253704", \
            "0.073735, 0.079026, 0.09304, 0.133529, 0.253704", \
            "0.073774, 0.079064, 0.093077, 0.133564, 0.253713", \
            "0.074536, 0.079771, 0.093675, 0.133949, 0.25385", \
            "0.0776, 0.08277, 0.09646, 0.13615, 0.25488" \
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
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.208113, 0.213179, 0.226095, 0.260013, 0.348449", \
            "0.215274, 0.220339, 0.233254, 0.267173, 0.355634", \
            "0.23423, 0.23929, 0.252193, 0.286092, 0.374574", \
            "0.282386, 0.287425, 0.30027, 0.33406, 0.42241", \
            "0.35603, 0.36115, 0.37417, 0.40819, 0.49659" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000561, 0.00224, 0.00673, 0.0196, 0.0561" \
          );
          values ( \
            "0.073743, 0.07903, 0.09304, 0.133534, 0.253709", \
            "0.073746, 0.079033, 0.093047, 0.133538, 0.25371", \
            "0.073779, 0.079069, 0.093088, 0.133572, 0.253722", \
            "0.07456, 0.079803, 0.093701, 0.133966, 0.25385", \
            "0.07763, 0.0828, 0.0965, 0.1362, 0.25493" \
          );
        }
      }
    }
  }
}
