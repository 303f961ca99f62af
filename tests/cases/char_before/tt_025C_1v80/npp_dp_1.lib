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
            "-0.015, -0.044", \
            "-0.028, -0.009" \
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
            "0.204, 0.358", \
            "0.321, 0.457" \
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
            "0.23, 0.315", \
            "0.358, 0.445" \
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
            "-0.133, -0.22", \
            "-0.254, -0.324" \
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
            "-0.015, -0.044", \
            "-0.028, -0.009" \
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
            "0.204, 0.358", \
            "0.321, 0.457" \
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
            "0.23, 0.315", \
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
            "-0.133, -0.22", \
            "-0.254, -0.324" \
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
            "-0.002, 0.009", \
            "-0.015, -0.003" \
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
            "0.201, 0.348", \
            "0.316, 0.45" \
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
            "0.231, 0.29", \
            "0.361, 0.436" \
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
            "-0.134, -0.196", \
            "-0.255, -0.309" \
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
            "0.001, 0.009", \
            "-0.013, -0.003" \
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
            "0.2, 0.347", \
            "0.315, 0.449" \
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
            "0.232, 0.29", \
            "0.361, 0.436" \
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
            "-0.134, -0.197", \
            "-0.255, -0.309" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004821;
      rise_capacitance : 0.004739;
      fall_capacitance : 0.004821;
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
            "0.085178, 0.083711, 0.089371, 0.111092, 0.136747" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037281, 0.036732, 0.036026, 0.035552, 0.035889" \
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
            "0.000627, 0.000634, 0.000641, 0.000649, 0.000658" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00776, 0.00716, 0.006577, 0.006288, 0.006161" \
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
            "0.074449, 0.077265, 0.084499, 0.104753, 0.161569", \
            "0.074745, 0.077406, 0.084467, 0.104609, 0.161382", \
            "0.077728, 0.080342, 0.087329, 0.107392, 0.164143", \
            "0.090159, 0.09275, 0.099696, 0.11974, 0.176557", \
            "0.112214, 0.114771, 0.121638, 0.141538, 0.198224" \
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
            "0.025323, 0.02265, 0.015512, -0.00492, -0.062335", \
            "0.02539, 0.022707, 0.015555, -0.004895, -0.062324", \
            "0.025494, 0.022802, 0.015632, -0.004845, -0.062299", \
            "0.025622, 0.022923, 0.015739, -0.004766, -0.062253", \
            "0.025738, 0.023036, 0.015843, -0.00468, -0.062196" \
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
            "0.077618, 0.080473, 0.087821, 0.108464, 0.166197", \
            "0.078456, 0.081157, 0.088342, 0.108899, 0.166621", \
            "0.081348, 0.084011, 0.091138, 0.111625, 0.169325", \
            "0.091617, 0.094247, 0.101296, 0.121626, 0.179161", \
            "0.109385, 0.111975, 0.118926, 0.139042, 0.196257" \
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
            "0.07736, 0.080214, 0.087562, 0.108205, 0.165937", \
            "0.078199, 0.080899, 0.088084, 0.108641, 0.166362", \
            "0.081104, 0.083767, 0.090894, 0.11138, 0.16908", \
            "0.091384, 0.094014, 0.101063, 0.121393, 0.178927", \
            "0.109155, 0.111745, 0.118696, 0.138812, 0.196027" \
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
            "0.077309, 0.080181, 0.087548, 0.108198, 0.165934", \
            "0.078035, 0.080737, 0.087924, 0.108483, 0.166207", \
            "0.080133, 0.082797, 0.089927, 0.11042, 0.168124", \
            "0.087882, 0.090516, 0.097575, 0.11793, 0.175498", \
            "0.101457, 0.104056, 0.111032, 0.131206, 0.188519" \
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
            "0.077573, 0.080449, 0.087818, 0.108469, 0.166207", \
            "0.078298, 0.081, 0.088188, 0.108747, 0.166472", \
            "0.080386, 0.08305, 0.09018, 0.110673, 0.168378", \
            "0.088109, 0.090742, 0.097801, 0.118156, 0.175725", \
            "0.101664, 0.104263, 0.111239, 0.131412, 0.188724" \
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
            "0.206387, 0.21118, 0.223432, 0.255841, 0.340498", \
            "0.214696, 0.219481, 0.231716, 0.264092, 0.348732", \
            "0.245883, 0.25065, 0.262847, 0.295184, 0.379822", \
            "0.331254, 0.336018, 0.348227, 0.380632, 0.465391", \
            "0.46767, 0.47247, 0.48476, 0.51731, 0.60211" \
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
            "0.03502, 0.038523, 0.047772, 0.073691, 0.144585", \
            "0.045772, 0.049269, 0.058525, 0.084505, 0.1555", \
            "0.070406, 0.074934, 0.085927, 0.112446, 0.183358", \
            "0.097864, 0.105157, 0.122723, 0.163652, 0.247037", \
            "0.114807, 0.125577, 0.151377, 0.210837, 0.329677" \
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
            "0.080531, 0.085582, 0.099088, 0.138521, 0.25488", \
            "0.080575, 0.085629, 0.099145, 0.138573, 0.254902", \
            "0.080793, 0.085849, 0.099344, 0.138713, 0.25495", \
            "0.082062, 0.087015, 0.100288, 0.139271, 0.255123", \
            "0.083465, 0.088457, 0.10169, 0.14038, 0.25577" \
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
            "0.042735, 0.047187, 0.05897, 0.092175, 0.184301", \
            "0.043071, 0.047337, 0.058988, 0.092349, 0.184468", \
            "0.056954, 0.060018, 0.068745, 0.096505, 0.184503", \
            "0.090236, 0.094559, 0.105438, 0.133024, 0.203907", \
            "0.1359, 0.14161, 0.15588, 0.19138, 0.27026" \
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
            "0.207825, 0.212654, 0.225027, 0.257869, 0.343583", \
            "0.216728, 0.221556, 0.233929, 0.266769, 0.352506", \
            "0.243576, 0.248399, 0.260756, 0.293571, 0.379323", \
            "0.31221, 0.317, 0.32929, 0.36195, 0.44753", \
            "0.42021, 0.42504, 0.43738, 0.47007, 0.55548" \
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
            "0.080412, 0.085436, 0.098878, 0.138178, 0.254587", \
            "0.080415, 0.085439, 0.098883, 0.138181, 0.254585", \
            "0.080456, 0.085484, 0.098928, 0.138223, 0.254603", \
            "0.080945, 0.085955, 0.099349, 0.138532, 0.25473", \
            "0.0838, 0.08869, 0.10181, 0.1404, 0.25558" \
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
            "0.207699, 0.212529, 0.224904, 0.257748, 0.343465", \
            "0.216575, 0.221404, 0.233779, 0.266621, 0.352361", \
            "0.243454, 0.248277, 0.260635, 0.293452, 0.379207", \
            "0.31212, 0.31691, 0.3292, 0.36187, 0.44745", \
            "0.42013, 0.42495, 0.43729, 0.46999, 0.5554" \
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
            "0.080419, 0.085443, 0.098887, 0.138186, 0.254592", \
            "0.080421, 0.085448, 0.098891, 0.13819, 0.254591", \
            "0.080464, 0.085491, 0.098937, 0.138232, 0.254604", \
            "0.080962, 0.085962, 0.099356, 0.138538, 0.25473", \
            "0.0838, 0.0887, 0.10182, 0.14041, 0.25558" \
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
            "0.211206, 0.216037, 0.228409, 0.26125, 0.346964", \
            "0.218351, 0.22318, 0.235553, 0.268394, 0.354131", \
            "0.23731, 0.242134, 0.254496, 0.287317, 0.373073", \
            "0.285539, 0.29034, 0.30265, 0.33535, 0.42098", \
            "0.35936, 0.36423, 0.37668, 0.40959, 0.49522" \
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
            "0.080409, 0.085433, 0.098871, 0.138174, 0.25458", \
            "0.080412, 0.085437, 0.098876, 0.138177, 0.25458", \
            "0.080447, 0.085474, 0.098917, 0.13821, 0.254595", \
            "0.081208, 0.086182, 0.09951, 0.138592, 0.25472", \
            "0.08432, 0.08921, 0.10231, 0.14081, 0.25578" \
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
            "0.211674, 0.216504, 0.228878, 0.261721, 0.347438", \
            "0.218836, 0.223665, 0.236038, 0.268881, 0.354622", \
            "0.237789, 0.242615, 0.254976, 0.2878, 0.37356", \
            "0.285946, 0.290749, 0.30306, 0.33577, 0.42139", \
            "0.35968, 0.36455, 0.37701, 0.40992, 0.49558" \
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
            "0.080414, 0.085439, 0.098882, 0.13818, 0.254585", \
            "0.080418, 0.085444, 0.098885, 0.138185, 0.254586", \
            "0.080457, 0.085483, 0.098923, 0.13822, 0.254594", \
            "0.081231, 0.086204, 0.099528, 0.13861, 0.25473", \
            "0.08434, 0.08925, 0.10235, 0.14085, 0.25584" \
          );
        }
      }
    }
  }
}
