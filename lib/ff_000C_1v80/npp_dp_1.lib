library ("npp_dp_1__ff_000C_1v80") {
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
  nom_temperature : 0;
  default_operating_conditions : "ff_000C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("ff_000C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 0;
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
    cell_leakage_power : 1.67374;
    leakage_power () {
      value : 1.3377;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.33253;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.99038;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.33253;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.99038;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.3377;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.034367;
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
      capacitance : 0.001117;
      rise_capacitance : 0.001117;
      fall_capacitance : 0.001084;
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
            "-0.011, -0.017", \
            "-0.006, 0.005" \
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
            "0.157, 0.313", \
            "0.256, 0.4" \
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
            "0.171, 0.254", \
            "0.32, 0.389" \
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
            "-0.097, -0.173", \
            "-0.205, -0.272" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001414;
      rise_capacitance : 0.001394;
      fall_capacitance : 0.001414;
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
            "-0.01, -0.017", \
            "-0.006, 0.005" \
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
            "0.156, 0.313", \
            "0.256, 0.4" \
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
            "0.17, 0.254", \
            "0.32, 0.389" \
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
            "-0.096, -0.173", \
            "-0.203, -0.272" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001413;
      rise_capacitance : 0.001413;
      fall_capacitance : 0.001379;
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
            "-0.001, 0.017", \
            "0.008, 0.021" \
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
            "0.153, 0.305", \
            "0.252, 0.39" \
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
            "0.171, 0.226", \
            "0.322, 0.369" \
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
            "-0.097, -0.147", \
            "-0.205, -0.254" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001344;
      rise_capacitance : 0.001344;
      fall_capacitance : 0.001321;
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
            "0, 0.017", \
            "0.008, 0.021" \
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
            "0.154, 0.305", \
            "0.252, 0.39" \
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
            "0.172, 0.226", \
            "0.322, 0.369" \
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
            "-0.098, -0.147", \
            "-0.207, -0.254" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004878;
      rise_capacitance : 0.004782;
      fall_capacitance : 0.004878;
      clock : "true";
      min_pulse_width_high : 0.421;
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
            "0.078523, 0.077281, 0.085018, 0.106898, 0.132472" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037488, 0.036799, 0.03617, 0.03627, 0.037868" \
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
            "0.000438, 0.000441, 0.000445, 0.000452, 0.000461" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007817, 0.007114, 0.006555, 0.006304, 0.006193" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.073357;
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.070257, 0.073834, 0.083306, 0.110388, 0.186896", \
            "0.070435, 0.073969, 0.083377, 0.110394, 0.186885", \
            "0.074356, 0.077849, 0.087199, 0.114187, 0.190739", \
            "0.08763, 0.091089, 0.100374, 0.127312, 0.203852", \
            "0.109211, 0.112603, 0.121753, 0.14843, 0.224671" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.024449, 0.020851, 0.011263, -0.016232, -0.093562", \
            "0.024501, 0.020895, 0.011293, -0.016217, -0.093555", \
            "0.024586, 0.020974, 0.011351, -0.016179, -0.093543", \
            "0.024702, 0.021076, 0.011443, -0.016117, -0.093506", \
            "0.024801, 0.021172, 0.011533, -0.016049, -0.093461" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.073448, 0.077084, 0.086738, 0.114405, 0.191983", \
            "0.074111, 0.077713, 0.087333, 0.114974, 0.192563", \
            "0.077837, 0.081409, 0.09097, 0.118528, 0.196114", \
            "0.089044, 0.092551, 0.101972, 0.12927, 0.206615", \
            "0.106939, 0.110373, 0.119634, 0.146598, 0.22348" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.073191, 0.076826, 0.086479, 0.114148, 0.191724", \
            "0.073854, 0.077457, 0.087075, 0.114717, 0.192307", \
            "0.077593, 0.081165, 0.090727, 0.118282, 0.195869", \
            "0.088808, 0.092313, 0.101735, 0.129032, 0.206381", \
            "0.106702, 0.110139, 0.1194, 0.146366, 0.223235" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.073168, 0.076805, 0.086463, 0.114129, 0.191719", \
            "0.073623, 0.077225, 0.086846, 0.114488, 0.192077", \
            "0.076307, 0.079882, 0.089452, 0.117024, 0.194611", \
            "0.084672, 0.088192, 0.097651, 0.125019, 0.202443", \
            "0.098788, 0.102248, 0.111563, 0.138645, 0.215723" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.073439, 0.077075, 0.086732, 0.114401, 0.191981", \
            "0.073888, 0.07749, 0.08711, 0.114753, 0.192345", \
            "0.07656, 0.080135, 0.089706, 0.117277, 0.194872", \
            "0.084894, 0.088417, 0.097872, 0.12524, 0.202664", \
            "0.098998, 0.102459, 0.111773, 0.138854, 0.215934" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.16163, 0.167518, 0.182473, 0.222469, 0.330886", \
            "0.169763, 0.175636, 0.190544, 0.230512, 0.338919", \
            "0.199586, 0.205411, 0.220296, 0.260277, 0.368738", \
            "0.270844, 0.276725, 0.291705, 0.331781, 0.440238", \
            "0.371081, 0.377044, 0.392159, 0.432366, 0.54066" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.028773, 0.032559, 0.042526, 0.070498, 0.147243", \
            "0.039002, 0.042745, 0.05268, 0.080686, 0.157533", \
            "0.059269, 0.064732, 0.077642, 0.107359, 0.184023", \
            "0.077488, 0.086281, 0.106899, 0.153298, 0.244977", \
            "0.081847, 0.094827, 0.125037, 0.192127, 0.322077" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.072807, 0.07934, 0.096855, 0.148767, 0.302963", \
            "0.072869, 0.079409, 0.096891, 0.148869, 0.302968", \
            "0.073363, 0.079857, 0.097253, 0.149013, 0.303021", \
            "0.075409, 0.081769, 0.098911, 0.149993, 0.303211", \
            "0.075952, 0.082167, 0.098974, 0.149949, 0.303041" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.034343, 0.039178, 0.051971, 0.088062, 0.188436", \
            "0.03542, 0.039859, 0.052058, 0.088206, 0.188606", \
            "0.051297, 0.055144, 0.064468, 0.093681, 0.188706", \
            "0.08335, 0.088543, 0.101305, 0.1325, 0.209611", \
            "0.12656, 0.13357, 0.15055, 0.19134, 0.27835" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.162691, 0.168635, 0.183787, 0.224461, 0.334159", \
            "0.170957, 0.176882, 0.192039, 0.232704, 0.342423", \
            "0.196016, 0.201918, 0.217042, 0.25764, 0.367371", \
            "0.253098, 0.258977, 0.274013, 0.31438, 0.42379", \
            "0.33244, 0.33837, 0.35346, 0.39376, 0.50279" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.072688, 0.079176, 0.096584, 0.148438, 0.302732", \
            "0.07269, 0.07918, 0.096583, 0.148457, 0.302791", \
            "0.072802, 0.079287, 0.096712, 0.148549, 0.302843", \
            "0.074449, 0.080786, 0.097922, 0.14921, 0.302983", \
            "0.07787, 0.08403, 0.10072, 0.15113, 0.30375" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.162586, 0.168525, 0.183689, 0.22437, 0.334043", \
            "0.170812, 0.176758, 0.191908, 0.232584, 0.34231", \
            "0.195918, 0.201828, 0.216947, 0.257551, 0.367283", \
            "0.253021, 0.258898, 0.273936, 0.3143, 0.42371", \
            "0.33238, 0.33829, 0.35339, 0.39369, 0.50272" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.072672, 0.079179, 0.09659, 0.148445, 0.302738", \
            "0.072681, 0.079178, 0.096601, 0.14845, 0.302788", \
            "0.072808, 0.079295, 0.096701, 0.148539, 0.302832", \
            "0.074448, 0.080794, 0.097932, 0.149229, 0.302951", \
            "0.07787, 0.08404, 0.10073, 0.15114, 0.30373" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.165402, 0.171345, 0.186514, 0.227172, 0.336873", \
            "0.171513, 0.177458, 0.192612, 0.233278, 0.343006", \
            "0.188319, 0.19423, 0.209361, 0.249973, 0.359701", \
            "0.226111, 0.232038, 0.247163, 0.287678, 0.39721", \
            "0.27727, 0.28328, 0.29853, 0.33911, 0.44838" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.072667, 0.07917, 0.09661, 0.148439, 0.302824", \
            "0.072671, 0.079176, 0.096578, 0.148494, 0.302782", \
            "0.072789, 0.079264, 0.096677, 0.14854, 0.302733", \
            "0.074604, 0.080938, 0.098088, 0.149303, 0.30301", \
            "0.07794, 0.08417, 0.10093, 0.15132, 0.30378" \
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
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.165787, 0.171722, 0.186886, 0.227556, 0.337242", \
            "0.171896, 0.177832, 0.193002, 0.233664, 0.34339", \
            "0.188676, 0.194597, 0.209728, 0.250347, 0.360094", \
            "0.226402, 0.23233, 0.247463, 0.287989, 0.39752", \
            "0.27752, 0.28355, 0.29878, 0.33936, 0.44866" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000734, 0.00293, 0.0088, 0.0257, 0.0734" \
          );
          values ( \
            "0.072687, 0.079171, 0.096616, 0.148453, 0.302721", \
            "0.072677, 0.079156, 0.096604, 0.148498, 0.302798", \
            "0.072777, 0.079254, 0.096679, 0.148536, 0.302841", \
            "0.07463, 0.08099, 0.098126, 0.14933, 0.303005", \
            "0.07796, 0.08418, 0.10098, 0.15138, 0.3038" \
          );
        }
      }
    }
  }
}
