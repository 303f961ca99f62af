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
            "-0.016, -0.044", \
            "-0.028, -0.037" \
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
            "0.2, 0.352", \
            "0.314, 0.457" \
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
            "0.22, 0.315", \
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
            "-0.134, -0.228", \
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
            "-0.015, -0.044", \
            "-0.028, -0.037" \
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
            "0.201, 0.352", \
            "0.314, 0.457" \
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
            "0.219, 0.315", \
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
            "-0.133, -0.228", \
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
            "-0.002, 0.008", \
            "-0.014, -0.017" \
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
            "0.198, 0.344", \
            "0.31, 0.447" \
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
            "0.222, 0.289", \
            "0.358, 0.419" \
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
            "-0.136, -0.2", \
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
            "0.001, 0.01", \
            "-0.012, -0.017" \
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
            "0.197, 0.344", \
            "0.31, 0.445" \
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
            "0.223, 0.289", \
            "0.36, 0.421" \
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
            "-0.135, -0.202", \
            "-0.267, -0.331" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004825;
      rise_capacitance : 0.004738;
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
            "0.085169, 0.083699, 0.089364, 0.11109, 0.136732" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037303, 0.036743, 0.036028, 0.035561, 0.035897" \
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
            "0.000655, 0.000658, 0.000664, 0.000671, 0.000682" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007781, 0.007165, 0.006577, 0.006287, 0.006162" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.054543;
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
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.074443, 0.077259, 0.084486, 0.104734, 0.161542", \
            "0.074741, 0.077401, 0.08446, 0.104599, 0.161365", \
            "0.077724, 0.080338, 0.087324, 0.107384, 0.164123", \
            "0.090162, 0.092752, 0.099697, 0.119738, 0.176544", \
            "0.112207, 0.114762, 0.121633, 0.141533, 0.198215" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.025453, 0.02277, 0.015644, -0.004787, -0.062207", \
            "0.025521, 0.022836, 0.015684, -0.004765, -0.062191", \
            "0.025622, 0.022929, 0.015766, -0.004711, -0.062169", \
            "0.025752, 0.02305, 0.015864, -0.004636, -0.062123", \
            "0.025868, 0.023164, 0.015972, -0.00455, -0.062065" \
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
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.077606, 0.080461, 0.087807, 0.108448, 0.16617", \
            "0.078447, 0.081151, 0.088334, 0.108887, 0.1666", \
            "0.08135, 0.084013, 0.09114, 0.111624, 0.169312", \
            "0.091622, 0.094252, 0.101302, 0.121625, 0.17915", \
            "0.109384, 0.111971, 0.118922, 0.139036, 0.196241" \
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
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.07735, 0.080203, 0.087549, 0.108188, 0.16591", \
            "0.078189, 0.080894, 0.088076, 0.108631, 0.166341", \
            "0.081103, 0.083768, 0.090894, 0.11138, 0.169069", \
            "0.091389, 0.094016, 0.101063, 0.121392, 0.178915", \
            "0.109152, 0.111737, 0.11869, 0.138803, 0.196009" \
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
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.077297, 0.080167, 0.087533, 0.108182, 0.165907", \
            "0.078024, 0.080728, 0.087912, 0.108468, 0.166184", \
            "0.080129, 0.082794, 0.089921, 0.110412, 0.168108", \
            "0.087879, 0.090511, 0.097569, 0.117925, 0.17548", \
            "0.10145, 0.104047, 0.111022, 0.131195, 0.188499" \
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
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.077558, 0.080434, 0.087801, 0.108449, 0.166179", \
            "0.078287, 0.080989, 0.088176, 0.108736, 0.166447", \
            "0.080382, 0.083046, 0.09018, 0.110668, 0.168362", \
            "0.088108, 0.09074, 0.097799, 0.118154, 0.175711", \
            "0.101662, 0.104258, 0.111232, 0.131406, 0.188708" \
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
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.206344, 0.211133, 0.22338, 0.25579, 0.340454", \
            "0.214658, 0.219446, 0.231677, 0.264056, 0.348696", \
            "0.24586, 0.250621, 0.262819, 0.295162, 0.379805", \
            "0.331207, 0.335984, 0.348181, 0.380597, 0.465364", \
            "0.46755, 0.47237, 0.48466, 0.51723, 0.60203" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.035072, 0.038575, 0.047843, 0.073801, 0.144723", \
            "0.045802, 0.049306, 0.058578, 0.084579, 0.155605", \
            "0.070417, 0.074948, 0.08594, 0.112473, 0.183414", \
            "0.097841, 0.105146, 0.122704, 0.163637, 0.247027", \
            "0.114777, 0.125547, 0.151347, 0.210797, 0.329617" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.080592, 0.085655, 0.099148, 0.138606, 0.254902", \
            "0.080622, 0.08571, 0.099219, 0.138629, 0.255009", \
            "0.08086, 0.085923, 0.099411, 0.138764, 0.254994", \
            "0.082142, 0.087088, 0.100375, 0.139339, 0.255175", \
            "0.083533, 0.088537, 0.101772, 0.140456, 0.25591" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.042841, 0.0473, 0.059098, 0.092322, 0.184502", \
            "0.043165, 0.047426, 0.059092, 0.092484, 0.18464", \
            "0.057013, 0.060082, 0.068801, 0.096586, 0.184652", \
            "0.090326, 0.094683, 0.105554, 0.133225, 0.204072", \
            "0.13605, 0.14175, 0.15601, 0.19161, 0.27062" \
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
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.207774, 0.212607, 0.224971, 0.257822, 0.343537", \
            "0.21671, 0.221542, 0.233922, 0.266747, 0.352501", \
            "0.24359, 0.24842, 0.260776, 0.293601, 0.379353", \
            "0.31218, 0.31698, 0.32926, 0.36193, 0.44752", \
            "0.42014, 0.42497, 0.43731, 0.47001, 0.55542" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.080475, 0.085488, 0.098932, 0.138253, 0.254649", \
            "0.080478, 0.085511, 0.098948, 0.13823, 0.254627", \
            "0.080531, 0.085558, 0.098986, 0.138245, 0.254628", \
            "0.081025, 0.08603, 0.099415, 0.138576, 0.25478", \
            "0.08389, 0.08876, 0.1019, 0.14047, 0.25569" \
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
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.207642, 0.212472, 0.224851, 0.257697, 0.343422", \
            "0.216548, 0.221384, 0.233759, 0.266602, 0.352342", \
            "0.243475, 0.248291, 0.260654, 0.293472, 0.379232", \
            "0.31209, 0.31688, 0.32917, 0.36185, 0.44743", \
            "0.42004, 0.42488, 0.43722, 0.46992, 0.55534" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.080477, 0.085508, 0.098922, 0.138252, 0.254642", \
            "0.08049, 0.085532, 0.09893, 0.13824, 0.254644", \
            "0.080527, 0.085575, 0.099007, 0.138273, 0.254731", \
            "0.081029, 0.086035, 0.099421, 0.13859, 0.25477", \
            "0.08386, 0.08877, 0.10191, 0.14045, 0.25566" \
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
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.211147, 0.215985, 0.228352, 0.261201, 0.346919", \
            "0.21832, 0.223141, 0.235519, 0.268358, 0.354103", \
            "0.237323, 0.242157, 0.254521, 0.287339, 0.373094", \
            "0.285538, 0.290332, 0.30264, 0.33535, 0.42098", \
            "0.3593, 0.36418, 0.37663, 0.40954, 0.49518" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.080457, 0.085483, 0.098937, 0.138221, 0.254637", \
            "0.080471, 0.085509, 0.098916, 0.138224, 0.254624", \
            "0.080499, 0.085558, 0.098981, 0.138245, 0.254706", \
            "0.081284, 0.086251, 0.099577, 0.138646, 0.25474", \
            "0.08439, 0.0893, 0.10241, 0.14086, 0.25591" \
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
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.21162, 0.21644, 0.228824, 0.261664, 0.347388", \
            "0.218793, 0.223618, 0.235996, 0.268839, 0.35458", \
            "0.237793, 0.242621, 0.254983, 0.287808, 0.373568", \
            "0.285937, 0.29073, 0.30305, 0.33576, 0.42139", \
            "0.35962, 0.3645, 0.37696, 0.40988, 0.49554" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000545, 0.00218, 0.00655, 0.0191, 0.0545" \
          );
          values ( \
            "0.080479, 0.085508, 0.098946, 0.138258, 0.254712", \
            "0.080474, 0.085501, 0.098919, 0.138228, 0.254694", \
            "0.080512, 0.085568, 0.098989, 0.138274, 0.254621", \
            "0.081297, 0.086276, 0.099568, 0.13868, 0.25486", \
            "0.08442, 0.08931, 0.10244, 0.14091, 0.25594" \
          );
        }
      }
    }
  }
}
