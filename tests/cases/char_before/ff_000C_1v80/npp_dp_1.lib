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
    area : 26.2752;
    cell_leakage_power : 1.67494;
    leakage_power () {
      value : 1.34999;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.33819;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98754;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.33819;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.98754;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.34999;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.024032;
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
      capacitance : 0.000906;
      rise_capacitance : 0.000834;
      fall_capacitance : 0.000906;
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
            "-0.034, -0.128", \
            "-0.027, -0.09" \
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
            "0.127, 0.308", \
            "0.159, 0.338" \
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
            "0.104, 0.184", \
            "0.262, 0.306" \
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
            "-0.044, -0.099", \
            "-0.065, -0.119" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000888;
      rise_capacitance : 0.000769;
      fall_capacitance : 0.000888;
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
            "-0.034, -0.128", \
            "-0.026, -0.088" \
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
            "0.125, 0.308", \
            "0.158, 0.337" \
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
            "0.105, 0.185", \
            "0.262, 0.307" \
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
            "-0.045, -0.099", \
            "-0.066, -0.122" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000764;
      rise_capacitance : 0.00073;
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
            "-0.028, -0.115", \
            "-0.015, -0.045" \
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
            "0.117, 0.297", \
            "0.154, 0.318" \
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
            "0.107, 0.173", \
            "0.266, 0.304" \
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
            "-0.048, -0.09", \
            "-0.076, -0.119" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000942;
      rise_capacitance : 0.000872;
      fall_capacitance : 0.000942;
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
            "-0.027, -0.115", \
            "-0.014, -0.045" \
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
            "0.116, 0.296", \
            "0.153, 0.317" \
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
            "0.107, 0.173", \
            "0.266, 0.304" \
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
            "-0.048, -0.091", \
            "-0.076, -0.119" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003592;
      rise_capacitance : 0.003592;
      fall_capacitance : 0.003552;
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
            "0.046869, 0.045328, 0.044229, 0.048331, 0.057539" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036959, 0.036578, 0.036324, 0.036552, 0.037848" \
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
            "-0.003046, -0.003046, -0.003046, -0.003045, -0.003044" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004138, 0.003851, 0.0036, 0.003481, 0.003428" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.112828;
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.044473, 0.04994, 0.064368, 0.106181, 0.22499", \
            "0.044364, 0.049801, 0.064212, 0.106052, 0.224895", \
            "0.045058, 0.050495, 0.064959, 0.106914, 0.225857", \
            "0.049274, 0.054688, 0.069147, 0.111123, 0.230084", \
            "0.057654, 0.062975, 0.077303, 0.119151, 0.238024" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.007777, 0.002178, -0.012517, -0.054748, -0.173872", \
            "0.00779, 0.002189, -0.012509, -0.054744, -0.173871", \
            "0.007815, 0.00221, -0.012492, -0.054733, -0.173865", \
            "0.007848, 0.002242, -0.012464, -0.054713, -0.173854", \
            "0.00788, 0.002273, -0.012436, -0.05469, -0.173838" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.046492, 0.0521, 0.066894, 0.109221, 0.228009", \
            "0.047064, 0.052661, 0.067446, 0.109798, 0.228648", \
            "0.05065, 0.05618, 0.070893, 0.113263, 0.232269", \
            "0.059695, 0.065061, 0.07952, 0.12168, 0.240776", \
            "0.073377, 0.078562, 0.092691, 0.134424, 0.253351" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.046753, 0.052362, 0.067157, 0.109484, 0.228272", \
            "0.047294, 0.052891, 0.067677, 0.110029, 0.228878", \
            "0.050844, 0.056374, 0.071088, 0.113458, 0.232465", \
            "0.059867, 0.065233, 0.079693, 0.121853, 0.240951", \
            "0.073543, 0.078728, 0.092857, 0.134591, 0.253517" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.046774, 0.052383, 0.067178, 0.109509, 0.228308", \
            "0.047151, 0.052749, 0.067536, 0.109889, 0.228745", \
            "0.049686, 0.055233, 0.06997, 0.112346, 0.23134", \
            "0.056583, 0.061998, 0.07654, 0.118786, 0.237911", \
            "0.0675, 0.072754, 0.087014, 0.12893, 0.24798" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.04651, 0.05212, 0.066915, 0.109246, 0.228047", \
            "0.046873, 0.052472, 0.06726, 0.109613, 0.228468", \
            "0.049389, 0.054937, 0.069674, 0.11205, 0.231045", \
            "0.056268, 0.061683, 0.076225, 0.118471, 0.237597", \
            "0.06718, 0.072435, 0.086694, 0.12861, 0.247661" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.114392, 0.124753, 0.14898, 0.210392, 0.37785", \
            "0.120539, 0.130875, 0.155101, 0.216561, 0.384073", \
            "0.13369, 0.144134, 0.168558, 0.23023, 0.397862", \
            "0.158029, 0.169201, 0.19461, 0.256935, 0.424717", \
            "0.185468, 0.197477, 0.223999, 0.28733, 0.45536" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.033327, 0.046063, 0.079736, 0.176047, 0.445633", \
            "0.043603, 0.056344, 0.090057, 0.186421, 0.456023", \
            "0.065969, 0.082457, 0.117445, 0.213601, 0.483137", \
            "0.08777, 0.114233, 0.167917, 0.274907, 0.543707", \
            "0.096197, 0.134947, 0.212407, 0.362367, 0.645417" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.043407, 0.054048, 0.08124, 0.162142, 0.403916", \
            "0.043511, 0.054159, 0.081314, 0.162162, 0.403918", \
            "0.044816, 0.055124, 0.081809, 0.1623, 0.403926", \
            "0.046358, 0.056638, 0.082928, 0.16274, 0.404089", \
            "0.051984, 0.061463, 0.086062, 0.163474, 0.403501" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.037314, 0.053911, 0.0981, 0.225674, 0.585024", \
            "0.038058, 0.054042, 0.098246, 0.225751, 0.585037", \
            "0.053658, 0.06587, 0.102408, 0.225754, 0.585032", \
            "0.086607, 0.103303, 0.139863, 0.239921, 0.58496", \
            "0.13069, 0.15305, 0.20058, 0.30385, 0.60054" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.101604, 0.112144, 0.136795, 0.19876, 0.366197", \
            "0.110705, 0.121236, 0.145889, 0.207893, 0.375415", \
            "0.13889, 0.149365, 0.173976, 0.236037, 0.40375", \
            "0.191716, 0.202375, 0.227201, 0.289416, 0.45715", \
            "0.2558, 0.26688, 0.29206, 0.35419, 0.52202" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.043254, 0.053783, 0.080852, 0.161884, 0.403898", \
            "0.043281, 0.053811, 0.080869, 0.161884, 0.403898", \
            "0.043796, 0.054255, 0.081158, 0.161977, 0.4039", \
            "0.048739, 0.058322, 0.083851, 0.163083, 0.403988", \
            "0.05637, 0.06489, 0.08804, 0.1649, 0.40469" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.102241, 0.112782, 0.137431, 0.199394, 0.366832", \
            "0.111275, 0.121809, 0.146459, 0.208462, 0.375985", \
            "0.139404, 0.149875, 0.174486, 0.236546, 0.40426", \
            "0.192176, 0.202842, 0.227686, 0.289932, 0.45767", \
            "0.25623, 0.26731, 0.29251, 0.35465, 0.52256" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.043244, 0.053773, 0.080848, 0.161881, 0.403902", \
            "0.043272, 0.0538, 0.080865, 0.161881, 0.403898", \
            "0.043792, 0.054254, 0.081154, 0.161974, 0.4039", \
            "0.048765, 0.058351, 0.083905, 0.163127, 0.403993", \
            "0.05638, 0.0649, 0.08806, 0.16496, 0.40477" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.107057, 0.117595, 0.142244, 0.204209, 0.37165", \
            "0.114731, 0.125264, 0.149916, 0.211917, 0.379445", \
            "0.13657, 0.147067, 0.171703, 0.233766, 0.401468", \
            "0.17745, 0.188234, 0.213248, 0.275633, 0.44345", \
            "0.22567, 0.23694, 0.26253, 0.32511, 0.49309" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.043245, 0.053775, 0.080843, 0.161871, 0.403886", \
            "0.043275, 0.053804, 0.08086, 0.161877, 0.403897", \
            "0.043769, 0.054211, 0.081105, 0.161952, 0.4039", \
            "0.048198, 0.058015, 0.083734, 0.163066, 0.404011", \
            "0.05506, 0.06407, 0.08791, 0.16494, 0.40465" \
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
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.107406, 0.117945, 0.142592, 0.204555, 0.371996", \
            "0.115059, 0.125593, 0.150243, 0.212243, 0.37977", \
            "0.136869, 0.147368, 0.172002, 0.234063, 0.401764", \
            "0.177679, 0.188469, 0.213492, 0.2759, 0.44372", \
            "0.22587, 0.23715, 0.26274, 0.32533, 0.49336" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0395, 0.113" \
          );
          values ( \
            "0.04324, 0.053768, 0.080838, 0.161868, 0.40389", \
            "0.043264, 0.053793, 0.080854, 0.161872, 0.403891", \
            "0.043768, 0.054203, 0.081102, 0.161948, 0.403903", \
            "0.048206, 0.05803, 0.083764, 0.163097, 0.404015", \
            "0.05505, 0.06408, 0.08793, 0.16498, 0.4047" \
          );
        }
      }
    }
  }
}
