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
    cell_leakage_power : 0.691552;
    leakage_power () {
      value : 0.563134;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.552778;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61802;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 0.552778;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 1.61802;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.563134;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032276;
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
      capacitance : 0.000908;
      rise_capacitance : 0.000839;
      fall_capacitance : 0.000908;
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
            "-0.046, -0.192", \
            "-0.052, -0.142" \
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
            "0.191, 0.354", \
            "0.237, 0.394" \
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
            "0.166, 0.273", \
            "0.288, 0.361" \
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
            "-0.081, -0.165", \
            "-0.125, -0.198" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000886;
      rise_capacitance : 0.000775;
      fall_capacitance : 0.000886;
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
            "-0.045, -0.192", \
            "-0.05, -0.14" \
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
            "0.191, 0.353", \
            "0.235, 0.394" \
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
            "0.167, 0.274", \
            "0.288, 0.362" \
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
            "-0.083, -0.166", \
            "-0.126, -0.198" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000766;
      rise_capacitance : 0.000736;
      fall_capacitance : 0.000766;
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
            "-0.03, -0.179", \
            "-0.023, -0.095" \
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
            "0.187, 0.34", \
            "0.23, 0.382" \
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
            "0.174, 0.246", \
            "0.293, 0.356" \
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
            "-0.089, -0.156", \
            "-0.131, -0.195" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000939;
      rise_capacitance : 0.000881;
      fall_capacitance : 0.000939;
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
            "-0.029, -0.178", \
            "-0.022, -0.094" \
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
            "0.186, 0.338", \
            "0.23, 0.381" \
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
            "0.174, 0.246", \
            "0.294, 0.356" \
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
            "-0.09, -0.156", \
            "-0.131, -0.195" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005004;
      rise_capacitance : 0.005004;
      fall_capacitance : 0.004953;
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
            "0.077278, 0.074975, 0.069632, 0.069953, 0.077872" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.044485, 0.044053, 0.043601, 0.043424, 0.043674" \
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
            "-0.003642, -0.003641, -0.003641, -0.003641, -0.00364" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006045, 0.005446, 0.00486, 0.004565, 0.004434" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.055511;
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.063941, 0.066766, 0.074095, 0.094689, 0.15265", \
            "0.064027, 0.06675, 0.073958, 0.094462, 0.152405", \
            "0.064301, 0.066968, 0.074077, 0.094473, 0.152439", \
            "0.066178, 0.068853, 0.075992, 0.09649, 0.154663", \
            "0.072207, 0.074866, 0.081974, 0.10244, 0.160615" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.02023, 0.0175, 0.010243, -0.010508, -0.069111", \
            "0.020255, 0.017522, 0.010258, -0.010499, -0.069114", \
            "0.020289, 0.017554, 0.010284, -0.010481, -0.069103", \
            "0.020328, 0.017591, 0.010319, -0.010453, -0.069085", \
            "0.020364, 0.017627, 0.010353, -0.010423, -0.069062" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.066153, 0.068973, 0.076377, 0.097362, 0.156271", \
            "0.06665, 0.069411, 0.076745, 0.097682, 0.15659", \
            "0.068955, 0.071687, 0.078971, 0.099841, 0.158743", \
            "0.076564, 0.079252, 0.086437, 0.107121, 0.165847", \
            "0.088402, 0.091043, 0.098115, 0.118558, 0.176943" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.066414, 0.069235, 0.076641, 0.097627, 0.156536", \
            "0.066886, 0.069646, 0.076981, 0.097919, 0.156829", \
            "0.06915, 0.071883, 0.079167, 0.100037, 0.158941", \
            "0.076733, 0.079421, 0.086606, 0.10729, 0.166018", \
            "0.088561, 0.091202, 0.098274, 0.118717, 0.177101" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.066405, 0.069238, 0.076656, 0.097649, 0.156565", \
            "0.066808, 0.06957, 0.076908, 0.097849, 0.156763", \
            "0.068452, 0.071186, 0.078475, 0.099355, 0.158262", \
            "0.073987, 0.076686, 0.083896, 0.104633, 0.16342", \
            "0.083242, 0.0859, 0.093014, 0.113548, 0.17207" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.066144, 0.068978, 0.076397, 0.097391, 0.156307", \
            "0.066533, 0.069295, 0.076633, 0.097575, 0.156489", \
            "0.068157, 0.070891, 0.078181, 0.099061, 0.157969", \
            "0.07367, 0.076369, 0.08358, 0.104316, 0.163105", \
            "0.082917, 0.085575, 0.092689, 0.113223, 0.171745" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.191188, 0.196031, 0.208377, 0.241075, 0.327255", \
            "0.198548, 0.20338, 0.215707, 0.248375, 0.334565", \
            "0.214118, 0.218919, 0.231189, 0.263811, 0.350072", \
            "0.246758, 0.251705, 0.264366, 0.297582, 0.384344", \
            "0.292115, 0.297316, 0.310452, 0.344582, 0.432372" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.033473, 0.036793, 0.045618, 0.070771, 0.141652", \
            "0.044435, 0.047757, 0.056593, 0.081791, 0.152756", \
            "0.069209, 0.073751, 0.084755, 0.111094, 0.181961", \
            "0.096381, 0.10379, 0.121616, 0.163117, 0.247467", \
            "0.112907, 0.123887, 0.150167, 0.210687, 0.331447" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.078163, 0.08348, 0.097574, 0.138229, 0.257772", \
            "0.078208, 0.083527, 0.097628, 0.138278, 0.257788", \
            "0.078752, 0.084062, 0.098116, 0.138636, 0.257905", \
            "0.080325, 0.085583, 0.099493, 0.139716, 0.258436", \
            "0.080717, 0.085923, 0.099681, 0.139422, 0.257853" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.040084, 0.044429, 0.056029, 0.089411, 0.184249", \
            "0.040787, 0.044887, 0.056176, 0.089596, 0.184412", \
            "0.056425, 0.059456, 0.067784, 0.094956, 0.184498", \
            "0.0909, 0.095224, 0.106032, 0.133306, 0.204558", \
            "0.13752, 0.14323, 0.15743, 0.19265, 0.27172" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.173676, 0.178563, 0.191054, 0.224242, 0.311557", \
            "0.183077, 0.187963, 0.20045, 0.233635, 0.320976", \
            "0.212296, 0.21717, 0.229635, 0.262785, 0.350155", \
            "0.280256, 0.285098, 0.297488, 0.33048, 0.41765", \
            "0.37113, 0.37603, 0.38851, 0.42161, 0.50877" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.078077, 0.083367, 0.097399, 0.137917, 0.257511", \
            "0.07808, 0.083374, 0.097406, 0.137927, 0.257511", \
            "0.078163, 0.083457, 0.097489, 0.137995, 0.257532", \
            "0.07956, 0.084756, 0.09859, 0.138696, 0.25776", \
            "0.08359, 0.08862, 0.10205, 0.1414, 0.25919" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.174481, 0.179368, 0.191859, 0.225047, 0.312361", \
            "0.183811, 0.188695, 0.201182, 0.234366, 0.321707", \
            "0.212926, 0.217801, 0.230264, 0.263415, 0.350784", \
            "0.280857, 0.285702, 0.29809, 0.33108, 0.41825", \
            "0.37167, 0.37657, 0.38907, 0.42217, 0.50939" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.078071, 0.083363, 0.097393, 0.137914, 0.257509", \
            "0.078077, 0.083369, 0.097402, 0.137921, 0.257507", \
            "0.078158, 0.083451, 0.097484, 0.137992, 0.25753", \
            "0.079581, 0.084787, 0.098605, 0.138699, 0.25776", \
            "0.08362, 0.08865, 0.10209, 0.14146, 0.25926" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.180761, 0.185646, 0.198135, 0.231319, 0.318632", \
            "0.189008, 0.193894, 0.20638, 0.239565, 0.326907", \
            "0.21232, 0.217196, 0.229666, 0.262826, 0.350198", \
            "0.265442, 0.270316, 0.282768, 0.31586, 0.40313", \
            "0.33724, 0.3422, 0.35483, 0.38818, 0.4756" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.078068, 0.083358, 0.097389, 0.137904, 0.257493", \
            "0.078074, 0.083368, 0.097399, 0.137917, 0.257502", \
            "0.078152, 0.083445, 0.097473, 0.137976, 0.257518", \
            "0.079726, 0.084919, 0.098731, 0.138787, 0.257768", \
            "0.08373, 0.0888, 0.10229, 0.1416, 0.25928" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.181214, 0.1861, 0.198589, 0.231773, 0.319085", \
            "0.189435, 0.19432, 0.206809, 0.239992, 0.327333", \
            "0.212709, 0.217587, 0.230054, 0.263214, 0.350586", \
            "0.265776, 0.270652, 0.283105, 0.3162, 0.40347", \
            "0.3375, 0.34247, 0.3551, 0.38847, 0.47591" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.078062, 0.083352, 0.097382, 0.137901, 0.257492", \
            "0.078072, 0.083363, 0.097394, 0.137912, 0.257499", \
            "0.078144, 0.083437, 0.097468, 0.137972, 0.257517", \
            "0.079753, 0.084944, 0.098743, 0.13879, 0.25776", \
            "0.08375, 0.08882, 0.10231, 0.14163, 0.25934" \
          );
        }
      }
    }
  }
}
