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
      fall_capacitance : 0.001069;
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
            "-0.016, -0.062", \
            "-0.025, -0.05" \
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
            "0.197, 0.351", \
            "0.311, 0.457" \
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
            "0.212, 0.307", \
            "0.356, 0.445" \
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
            "-0.134, -0.227", \
            "-0.265, -0.353" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001389;
      rise_capacitance : 0.001372;
      fall_capacitance : 0.001389;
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
            "-0.017, -0.06", \
            "-0.025, -0.052" \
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
            "0.198, 0.351", \
            "0.311, 0.457" \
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
            "0.211, 0.307", \
            "0.356, 0.445" \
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
            "-0.133, -0.227", \
            "-0.265, -0.353" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001392;
      rise_capacitance : 0.001392;
      fall_capacitance : 0.001359;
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
            "-0.006, -0.008", \
            "-0.013, -0.029" \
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
            "0.195, 0.343", \
            "0.307, 0.447" \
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
            "0.214, 0.281", \
            "0.358, 0.421" \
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
            "-0.134, -0.199", \
            "-0.267, -0.331" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001321;
      rise_capacitance : 0.001321;
      fall_capacitance : 0.001299;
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
            "-0.005, -0.008", \
            "-0.011, -0.029" \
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
            "0.194, 0.343", \
            "0.307, 0.445" \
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
            "0.215, 0.281", \
            "0.358, 0.421" \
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
            "-0.135, -0.201", \
            "-0.267, -0.331" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004825;
      rise_capacitance : 0.004739;
      fall_capacitance : 0.004825;
      clock : "true";
      min_pulse_width_high : 0.42;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.083996, 0.082644, 0.08809, 0.107503, 0.131981" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037086, 0.036523, 0.035823, 0.035391, 0.03576" \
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
            "0.000632, 0.000633, 0.000641, 0.000648, 0.000655" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007856, 0.007208, 0.006605, 0.006311, 0.006185" \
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
            "0.069473, 0.072315, 0.079688, 0.100417, 0.158982", \
            "0.069653, 0.072383, 0.07963, 0.100275, 0.158802", \
            "0.072628, 0.075311, 0.082485, 0.103058, 0.161565", \
            "0.085068, 0.087723, 0.094859, 0.115412, 0.173984", \
            "0.107122, 0.109746, 0.116799, 0.137203, 0.195652" \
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
            "0.025385, 0.022634, 0.015278, -0.005703, -0.064918", \
            "0.025452, 0.022684, 0.015316, -0.00568, -0.064911", \
            "0.025556, 0.022781, 0.015385, -0.005632, -0.064884", \
            "0.025682, 0.0229, 0.015497, -0.005553, -0.06484", \
            "0.025797, 0.023009, 0.015601, -0.005468, -0.064785" \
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
            "0.072634, 0.075512, 0.082998, 0.104129, 0.163632", \
            "0.073354, 0.076121, 0.083494, 0.104563, 0.164062", \
            "0.076237, 0.07897, 0.086291, 0.107295, 0.166776", \
            "0.086518, 0.089213, 0.096452, 0.117298, 0.176609", \
            "0.104289, 0.106943, 0.114084, 0.134705, 0.19369" \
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
            "0.072375, 0.075255, 0.08274, 0.103872, 0.163372", \
            "0.073095, 0.075862, 0.083234, 0.104305, 0.163803", \
            "0.075992, 0.078726, 0.086047, 0.10705, 0.166529", \
            "0.086281, 0.088977, 0.096218, 0.11706, 0.176375", \
            "0.104056, 0.106713, 0.11385, 0.134479, 0.193456" \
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
            "0.072339, 0.075229, 0.082727, 0.103862, 0.163367", \
            "0.07293, 0.075697, 0.083071, 0.104147, 0.163644", \
            "0.075016, 0.077751, 0.085076, 0.106084, 0.165566", \
            "0.082772, 0.085473, 0.092722, 0.113593, 0.17294", \
            "0.096354, 0.099016, 0.106179, 0.126864, 0.185954" \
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
            "0.072604, 0.075498, 0.082997, 0.104132, 0.163639", \
            "0.073193, 0.075961, 0.083334, 0.104408, 0.163909", \
            "0.075268, 0.078004, 0.085327, 0.106338, 0.165824", \
            "0.082999, 0.085705, 0.092952, 0.113823, 0.173171", \
            "0.096563, 0.099227, 0.106391, 0.127076, 0.186161" \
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
            "0.202797, 0.207829, 0.220613, 0.254073, 0.341423", \
            "0.211109, 0.216138, 0.228914, 0.262341, 0.349685", \
            "0.242314, 0.247324, 0.260055, 0.293451, 0.380795", \
            "0.327653, 0.332665, 0.345405, 0.378889, 0.466351", \
            "0.46392, 0.46899, 0.48186, 0.5155, 0.60301" \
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
            "0.030701, 0.034329, 0.043901, 0.070579, 0.143753", \
            "0.041474, 0.045078, 0.05464, 0.081389, 0.154652", \
            "0.064424, 0.069452, 0.08145, 0.109352, 0.182512", \
            "0.088145, 0.09629, 0.115561, 0.159158, 0.246157", \
            "0.100347, 0.112457, 0.140867, 0.204327, 0.328387" \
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
            "0.073914, 0.079236, 0.093317, 0.133937, 0.254106", \
            "0.073956, 0.079262, 0.093343, 0.133994, 0.254118", \
            "0.074175, 0.079492, 0.093551, 0.134131, 0.254181", \
            "0.075448, 0.080657, 0.094527, 0.134681, 0.254287", \
            "0.076773, 0.082011, 0.095881, 0.135795, 0.25496" \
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
            "0.038052, 0.042677, 0.054864, 0.089055, 0.184141", \
            "0.038774, 0.043074, 0.054881, 0.089215, 0.18432", \
            "0.053715, 0.057206, 0.065867, 0.093884, 0.184374", \
            "0.086191, 0.09075, 0.102238, 0.130983, 0.203981", \
            "0.13078, 0.13675, 0.15181, 0.18894, 0.27065" \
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
            "0.204212, 0.209276, 0.222189, 0.256111, 0.344548", \
            "0.213151, 0.218221, 0.231139, 0.265044, 0.353508", \
            "0.240039, 0.245103, 0.257997, 0.291892, 0.380363", \
            "0.30862, 0.31367, 0.32648, 0.36022, 0.44853", \
            "0.41651, 0.42159, 0.4345, 0.46829, 0.55643" \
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
            "0.073793, 0.079088, 0.093097, 0.133594, 0.253839", \
            "0.073804, 0.079097, 0.093111, 0.1336, 0.253835", \
            "0.073852, 0.079146, 0.093146, 0.133623, 0.253835", \
            "0.074338, 0.079623, 0.093561, 0.133951, 0.25397", \
            "0.07715, 0.08234, 0.09606, 0.13582, 0.25476" \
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
            "0.20408, 0.209145, 0.222065, 0.255991, 0.344427", \
            "0.212998, 0.218063, 0.230976, 0.264895, 0.353357", \
            "0.239911, 0.244977, 0.257882, 0.291773, 0.380251", \
            "0.30854, 0.31357, 0.3264, 0.36014, 0.44844", \
            "0.41643, 0.42151, 0.43441, 0.4682, 0.55634" \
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
            "0.073789, 0.079081, 0.093102, 0.133604, 0.253838", \
            "0.073799, 0.079112, 0.093113, 0.133587, 0.253772", \
            "0.073849, 0.079151, 0.093143, 0.133656, 0.253832", \
            "0.074361, 0.079628, 0.093576, 0.133937, 0.25397", \
            "0.07722, 0.08234, 0.09606, 0.13582, 0.25471" \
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
            "0.207592, 0.212652, 0.225572, 0.259485, 0.347929", \
            "0.21476, 0.219821, 0.232736, 0.26666, 0.355107", \
            "0.233768, 0.238833, 0.251732, 0.285632, 0.37411", \
            "0.28197, 0.287008, 0.299862, 0.33364, 0.422", \
            "0.35565, 0.36078, 0.3738, 0.40781, 0.49618" \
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
            "0.073806, 0.079087, 0.093079, 0.13359, 0.25376", \
            "0.073799, 0.079083, 0.093097, 0.133595, 0.253827", \
            "0.073842, 0.079141, 0.093146, 0.133622, 0.253841", \
            "0.074609, 0.079849, 0.093736, 0.133983, 0.25391", \
            "0.07769, 0.08282, 0.09655, 0.13622, 0.25491" \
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
            "0.208056, 0.213127, 0.226032, 0.259953, 0.348398", \
            "0.215236, 0.220289, 0.233206, 0.267124, 0.355595", \
            "0.234224, 0.239297, 0.252201, 0.286106, 0.374583", \
            "0.282367, 0.287413, 0.30026, 0.33405, 0.4224", \
            "0.35597, 0.36109, 0.37412, 0.40815, 0.49654" \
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
            "0.073795, 0.079104, 0.093102, 0.133606, 0.253827", \
            "0.07379, 0.079093, 0.093113, 0.133601, 0.253826", \
            "0.073841, 0.079133, 0.093159, 0.13363, 0.253824", \
            "0.074605, 0.079869, 0.093764, 0.134023, 0.25399", \
            "0.07772, 0.08285, 0.09658, 0.13625, 0.25498" \
          );
        }
      }
    }
  }
}
