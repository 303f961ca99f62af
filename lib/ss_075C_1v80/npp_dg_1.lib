library ("npp_dg_1__ss_075C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dg_1.spice";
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
  cell ("npp_dg_1") {
    area : 28.152;
    cell_leakage_power : 1.39827;
    leakage_power () {
      value : 1.23768;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 6.01299;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.25803;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.0538;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.25803;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.0538;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.25803;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.0538;
      when : "A_N&B_N&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "A_N|B_N";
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
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001246;
      rise_capacitance : 0.001246;
      fall_capacitance : 0.001215;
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
            "-0.006, -0.029", \
            "-0.194, -0.061" \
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
            "0.148, 0.331", \
            "0.236, 0.408" \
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
            "0.146, 0.248", \
            "0.323, 0.406" \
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
            "-0.093, -0.184", \
            "-0.185, -0.268" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.00136;
      rise_capacitance : 0.00136;
      fall_capacitance : 0.001332;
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
            "-0.007, -0.028", \
            "-0.194, -0.061" \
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
            "0.149, 0.331", \
            "0.236, 0.408" \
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
            "0.147, 0.248", \
            "0.323, 0.406" \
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
            "-0.092, -0.184", \
            "-0.185, -0.268" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00521;
      rise_capacitance : 0.005055;
      fall_capacitance : 0.00521;
      clock : "true";
      min_pulse_width_high : 0.421;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A_N|B_N";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.080192, 0.07906, 0.083987, 0.100856, 0.123748" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.040657, 0.039721, 0.03863, 0.038142, 0.038421" \
          );
        }
      }
      internal_power () {
        when : "!(A_N|B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.007833, -0.007834, -0.007833, -0.007829, -0.007818" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008577, 0.007985, 0.007347, 0.007016, 0.006877" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.050711;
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.073755, 0.076245, 0.082809, 0.101423, 0.154397", \
            "0.073611, 0.076065, 0.082577, 0.101161, 0.154141", \
            "0.075644, 0.078077, 0.084565, 0.103151, 0.15618", \
            "0.084238, 0.086651, 0.093099, 0.111643, 0.164666", \
            "0.099102, 0.101452, 0.107773, 0.126074, 0.178812" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.027092, 0.024568, 0.017883, -0.00109, -0.054687", \
            "0.027155, 0.024627, 0.017934, -0.001042, -0.054673", \
            "0.027262, 0.024721, 0.018012, -0.00099, -0.054647", \
            "0.027387, 0.024844, 0.01812, -0.000908, -0.054596", \
            "0.0275, 0.024959, 0.018228, -0.000818, -0.054533" \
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.076918, 0.079488, 0.086253, 0.105401, 0.159277", \
            "0.077324, 0.079858, 0.086584, 0.105707, 0.159602", \
            "0.079796, 0.082305, 0.088989, 0.108061, 0.161976", \
            "0.088777, 0.091222, 0.097769, 0.116593, 0.170289", \
            "0.10331, 0.105676, 0.112046, 0.130499, 0.183678" \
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.076787, 0.079358, 0.086123, 0.105271, 0.159145", \
            "0.077197, 0.079728, 0.086454, 0.105578, 0.159473", \
            "0.079671, 0.082178, 0.088862, 0.107934, 0.16185", \
            "0.088659, 0.091101, 0.097648, 0.116473, 0.170169", \
            "0.103193, 0.10556, 0.111929, 0.130384, 0.183561" \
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.14081, 0.143769, 0.151189, 0.170317, 0.217536", \
            "0.148634, 0.151587, 0.159009, 0.178141, 0.225388", \
            "0.175693, 0.17865, 0.186104, 0.205273, 0.252605", \
            "0.238592, 0.241642, 0.249315, 0.269021, 0.316753", \
            "0.323281, 0.326498, 0.334531, 0.354731, 0.403252" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.036226, 0.039704, 0.048964, 0.075158, 0.148136", \
            "0.045982, 0.049462, 0.058755, 0.085051, 0.158176", \
            "0.06743, 0.072098, 0.083488, 0.110943, 0.184095", \
            "0.086208, 0.093659, 0.111721, 0.154221, 0.241947", \
            "0.088197, 0.099067, 0.125257, 0.186327, 0.310337" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.053042, 0.055863, 0.063148, 0.083308, 0.140402", \
            "0.053122, 0.055947, 0.063264, 0.08338, 0.14049", \
            "0.05357, 0.056357, 0.063643, 0.083632, 0.140584", \
            "0.056413, 0.059139, 0.066216, 0.085708, 0.141753", \
            "0.060127, 0.062715, 0.069426, 0.088109, 0.143219" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.045514, 0.050024, 0.062171, 0.096551, 0.193553", \
            "0.046035, 0.050356, 0.062313, 0.096776, 0.193836", \
            "0.061039, 0.064226, 0.073327, 0.101913, 0.193964", \
            "0.094089, 0.098665, 0.110137, 0.139279, 0.214565", \
            "0.13856, 0.14444, 0.15917, 0.19602, 0.28098" \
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.144727, 0.147743, 0.155314, 0.174778, 0.2225", \
            "0.155485, 0.158476, 0.166036, 0.185524, 0.233263", \
            "0.186285, 0.189276, 0.196824, 0.216299, 0.264091", \
            "0.257369, 0.260376, 0.267941, 0.2874, 0.33517", \
            "0.35558, 0.35881, 0.36685, 0.38714, 0.43586" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.052697, 0.055446, 0.062703, 0.082691, 0.139949", \
            "0.052705, 0.055477, 0.062697, 0.082692, 0.139947", \
            "0.052801, 0.055559, 0.062781, 0.082769, 0.13997", \
            "0.055349, 0.058007, 0.06493, 0.08421, 0.140553", \
            "0.06282, 0.06536, 0.07195, 0.09018, 0.14414" \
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.144663, 0.147666, 0.155231, 0.174712, 0.222437", \
            "0.155394, 0.158397, 0.165956, 0.185436, 0.233187", \
            "0.186215, 0.189203, 0.196758, 0.216229, 0.264026", \
            "0.257307, 0.260312, 0.267879, 0.287337, 0.33512", \
            "0.35553, 0.35875, 0.36677, 0.38709, 0.4358" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.052717, 0.055481, 0.062689, 0.082707, 0.139956", \
            "0.052704, 0.055478, 0.062679, 0.082712, 0.139917", \
            "0.052804, 0.055583, 0.062812, 0.082775, 0.139976", \
            "0.055392, 0.058026, 0.064912, 0.084239, 0.140551", \
            "0.06281, 0.06536, 0.07193, 0.09021, 0.14415" \
          );
        }
      }
    }
  }
}
