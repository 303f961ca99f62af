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
    area : 26.2752;
    cell_leakage_power : 1.52362;
    leakage_power () {
      value : 1.23163;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.21596;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.61964;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.21596;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.61964;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.23162;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.027275;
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
      capacitance : 0.000909;
      rise_capacitance : 0.000843;
      fall_capacitance : 0.000909;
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
            "-0.044, -0.188", \
            "-0.07, -0.171" \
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
            "0.189, 0.365", \
            "0.251, 0.427" \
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
            "0.156, 0.274", \
            "0.306, 0.386" \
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
            "-0.08, -0.168", \
            "-0.124, -0.201" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000883;
      rise_capacitance : 0.00078;
      fall_capacitance : 0.000883;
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
            "-0.041, -0.189", \
            "-0.069, -0.169" \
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
            "0.188, 0.362", \
            "0.25, 0.425" \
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
            "0.158, 0.274", \
            "0.307, 0.387" \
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
            "-0.081, -0.168", \
            "-0.124, -0.202" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000764;
      rise_capacitance : 0.000738;
      fall_capacitance : 0.000764;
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
            "-0.026, -0.175", \
            "-0.063, -0.124" \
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
            "0.186, 0.35", \
            "0.242, 0.396" \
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
            "0.169, 0.254", \
            "0.313, 0.378" \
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
            "-0.088, -0.158", \
            "-0.133, -0.198" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000938;
      rise_capacitance : 0.000892;
      fall_capacitance : 0.000938;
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
            "-0.042, -0.175", \
            "-0.061, -0.124" \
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
            "0.186, 0.349", \
            "0.241, 0.394" \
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
            "0.169, 0.255", \
            "0.314, 0.379" \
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
            "-0.088, -0.158", \
            "-0.134, -0.198" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003505;
      rise_capacitance : 0.003505;
      fall_capacitance : 0.003464;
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
            "0.049657, 0.048946, 0.047281, 0.048619, 0.0544" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037207, 0.036917, 0.036628, 0.036502, 0.036704" \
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
            "-0.002993, -0.002992, -0.002992, -0.002992, -0.002991" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004077, 0.003889, 0.003628, 0.003465, 0.003392" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.066592;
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.045759, 0.049121, 0.057797, 0.082391, 0.152229", \
            "0.045841, 0.049086, 0.057667, 0.082247, 0.152104", \
            "0.046151, 0.049342, 0.057871, 0.082449, 0.152349", \
            "0.048128, 0.051327, 0.059889, 0.084541, 0.154515", \
            "0.053022, 0.056197, 0.06473, 0.089365, 0.159323" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.009106, 0.005795, -0.002947, -0.02787, -0.098134", \
            "0.009138, 0.005825, -0.00292, -0.02784, -0.098104", \
            "0.009179, 0.005863, -0.002887, -0.027802, -0.098053", \
            "0.009225, 0.005908, -0.002846, -0.027767, -0.098005", \
            "0.009269, 0.00595, -0.002805, -0.027731, -0.097974" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.047837, 0.051224, 0.060082, 0.085091, 0.155046", \
            "0.048214, 0.051529, 0.060326, 0.085334, 0.155332", \
            "0.049917, 0.053199, 0.06196, 0.086984, 0.157104", \
            "0.056178, 0.059397, 0.068051, 0.092988, 0.163238", \
            "0.066416, 0.069548, 0.07803, 0.102729, 0.172906" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.048099, 0.051488, 0.060348, 0.085358, 0.155314", \
            "0.048448, 0.051763, 0.060561, 0.08557, 0.155568", \
            "0.050107, 0.053389, 0.062151, 0.087176, 0.157297", \
            "0.056341, 0.059561, 0.068215, 0.093152, 0.163403", \
            "0.066568, 0.0697, 0.078183, 0.102881, 0.173059" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.048117, 0.051525, 0.060399, 0.08542, 0.15539", \
            "0.048422, 0.05174, 0.060542, 0.085557, 0.155566", \
            "0.049565, 0.052849, 0.061615, 0.08664, 0.156757", \
            "0.053952, 0.057188, 0.065875, 0.090847, 0.161098", \
            "0.061701, 0.064866, 0.073417, 0.098217, 0.168465" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.047848, 0.051256, 0.060133, 0.085154, 0.155123", \
            "0.048138, 0.051457, 0.060259, 0.085274, 0.155283", \
            "0.049261, 0.052546, 0.061313, 0.086338, 0.156455", \
            "0.053632, 0.056868, 0.065555, 0.090527, 0.160779", \
            "0.06137, 0.064535, 0.073086, 0.097887, 0.168134" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.180508, 0.188959, 0.208919, 0.256425, 0.371921", \
            "0.189067, 0.197516, 0.217486, 0.265024, 0.38056", \
            "0.207015, 0.215448, 0.235424, 0.28305, 0.398678", \
            "0.244472, 0.253264, 0.273841, 0.322061, 0.437953", \
            "0.296777, 0.306301, 0.328183, 0.378307, 0.49544" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.050926, 0.063162, 0.095772, 0.188881, 0.449073", \
            "0.061935, 0.074201, 0.106871, 0.200057, 0.460273", \
            "0.090936, 0.10371, 0.136319, 0.229493, 0.489707", \
            "0.131245, 0.151808, 0.197127, 0.295257, 0.555137", \
            "0.163597, 0.193797, 0.259607, 0.395197, 0.664287" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.058648, 0.066267, 0.085358, 0.137839, 0.292647", \
            "0.058685, 0.066309, 0.085389, 0.137844, 0.292642", \
            "0.059108, 0.066719, 0.085719, 0.138001, 0.292676", \
            "0.061643, 0.069047, 0.087548, 0.139069, 0.292901", \
            "0.064703, 0.072054, 0.090311, 0.141056, 0.293874" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.060033, 0.076059, 0.118938, 0.24197, 0.588524", \
            "0.060202, 0.076248, 0.119132, 0.242097, 0.588545", \
            "0.069235, 0.082323, 0.120762, 0.242178, 0.58855", \
            "0.105539, 0.119217, 0.151444, 0.25171, 0.58846", \
            "0.15548, 0.173, 0.21352, 0.30786, 0.59971" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.158637, 0.167213, 0.187499, 0.23546, 0.350989", \
            "0.168437, 0.177013, 0.197302, 0.245298, 0.360893", \
            "0.198874, 0.207439, 0.227723, 0.275796, 0.391581", \
            "0.273277, 0.281817, 0.30207, 0.3502, 0.46623", \
            "0.37933, 0.38819, 0.40897, 0.45778, 0.57436" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.058408, 0.065913, 0.084785, 0.13723, 0.292448", \
            "0.058418, 0.065924, 0.084796, 0.137219, 0.292432", \
            "0.05853, 0.066035, 0.084896, 0.137246, 0.292418", \
            "0.060471, 0.06774, 0.086128, 0.137865, 0.29255", \
            "0.06734, 0.07401, 0.09119, 0.14112, 0.29377" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.159713, 0.168288, 0.188574, 0.236534, 0.352064", \
            "0.169408, 0.177984, 0.198272, 0.246268, 0.361863", \
            "0.199694, 0.208257, 0.228543, 0.276614, 0.392399", \
            "0.274034, 0.282577, 0.30283, 0.35096, 0.467", \
            "0.38002, 0.38888, 0.40967, 0.45852, 0.57515" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.058403, 0.065908, 0.084779, 0.137226, 0.292446", \
            "0.058412, 0.065917, 0.08479, 0.137214, 0.29243", \
            "0.058527, 0.066033, 0.084888, 0.137241, 0.292418", \
            "0.060498, 0.067762, 0.086137, 0.137864, 0.29255", \
            "0.06736, 0.07405, 0.09124, 0.1412, 0.29383" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.168565, 0.177138, 0.197421, 0.245382, 0.360908", \
            "0.177449, 0.186025, 0.206313, 0.254311, 0.36991", \
            "0.201528, 0.210094, 0.230384, 0.278449, 0.394217", \
            "0.258822, 0.267458, 0.287838, 0.33606, 0.4521", \
            "0.34109, 0.35012, 0.37127, 0.42056, 0.53748" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.0584, 0.065902, 0.08477, 0.137198, 0.292405", \
            "0.058415, 0.065919, 0.084787, 0.137201, 0.292419", \
            "0.058521, 0.066023, 0.084869, 0.137223, 0.292398", \
            "0.060807, 0.068043, 0.086339, 0.137894, 0.29253", \
            "0.0669, 0.07386, 0.09141, 0.14143, 0.29399" \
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
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.169153, 0.177727, 0.198009, 0.245968, 0.361492", \
            "0.178001, 0.186575, 0.206863, 0.254859, 0.370457", \
            "0.202028, 0.210596, 0.230884, 0.278948, 0.394716", \
            "0.259263, 0.267899, 0.288282, 0.3365, 0.45254", \
            "0.34144, 0.35047, 0.37163, 0.42094, 0.5379" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000666, 0.00266, 0.00799, 0.0233, 0.0666" \
          );
          values ( \
            "0.058391, 0.06589, 0.084764, 0.137191, 0.292403", \
            "0.05841, 0.06591, 0.084779, 0.137195, 0.29241", \
            "0.058512, 0.066014, 0.084866, 0.137218, 0.292397", \
            "0.060834, 0.068066, 0.08635, 0.137893, 0.29253", \
            "0.06691, 0.07388, 0.09143, 0.14148, 0.29403" \
          );
        }
      }
    }
  }
}
