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
    area : 33.7824;
    cell_leakage_power : 3.01233;
    leakage_power () {
      value : 1.3667;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.043915;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.34957;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 9.28912;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.34957;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 9.28912;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.3667;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.043915;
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
      capacitance : 0.001155;
      rise_capacitance : 0.001155;
      fall_capacitance : 0.001122;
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
            "-0.017, -0.134", \
            "0.027, -0.243" \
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
            "0.141, 0.328", \
            "0.199, 0.374" \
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
            "0.133, 0.231", \
            "0.288, 0.353" \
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
            "-0.077, -0.152", \
            "-0.137, -0.204" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001411;
      rise_capacitance : 0.0014;
      fall_capacitance : 0.001411;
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
            "-0.016, -0.134", \
            "0.027, -0.243" \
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
            "0.142, 0.328", \
            "0.199, 0.374" \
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
            "0.134, 0.231", \
            "0.288, 0.353" \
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
            "-0.076, -0.152", \
            "-0.137, -0.204" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001414;
      rise_capacitance : 0.001414;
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
            "-0.011, -0.088", \
            "0.029, -0.211" \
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
            "0.135, 0.31", \
            "0.193, 0.358" \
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
            "0.135, 0.201", \
            "0.288, 0.337" \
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
            "-0.077, -0.128", \
            "-0.137, -0.186" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001348;
      rise_capacitance : 0.001348;
      fall_capacitance : 0.001324;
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
            "-0.01, -0.086", \
            "0.031, -0.211" \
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
            "0.136, 0.31", \
            "0.193, 0.358" \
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
            "0.134, 0.201", \
            "0.288, 0.337" \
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
            "-0.076, -0.128", \
            "-0.139, -0.186" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.006023;
      rise_capacitance : 0.005741;
      fall_capacitance : 0.006023;
      clock : "true";
      min_pulse_width_high : 0.421;
      max_transition : 0.15;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.113298, 0.110632, 0.115295, 0.13306, 0.158173" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.046606, 0.045093, 0.043438, 0.043207, 0.044958" \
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
            "-0.008621, -0.008622, -0.008611, -0.008601, -0.008589" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.009626, 0.008784, 0.008194, 0.007963, 0.007861" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.095757;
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
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.093924, 0.098514, 0.110607, 0.145466, 0.245195", \
            "0.093904, 0.098372, 0.110373, 0.145158, 0.244872", \
            "0.096749, 0.101137, 0.113024, 0.147722, 0.247474", \
            "0.108258, 0.112537, 0.124185, 0.1585, 0.25789", \
            "0.129288, 0.133388, 0.14462, 0.178079, 0.276346" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.030262, 0.02551, 0.01291, -0.022929, -0.123979", \
            "0.030343, 0.025569, 0.012945, -0.02291, -0.123972", \
            "0.030471, 0.025678, 0.013025, -0.022864, -0.123952", \
            "0.030629, 0.025822, 0.013147, -0.022789, -0.123915", \
            "0.030781, 0.025956, 0.013271, -0.02269, -0.123851" \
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
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.097008, 0.101645, 0.113888, 0.149309, 0.250137", \
            "0.097704, 0.102236, 0.114421, 0.149818, 0.250672", \
            "0.101608, 0.106077, 0.118178, 0.153449, 0.254278", \
            "0.116895, 0.121168, 0.13281, 0.16719, 0.267009", \
            "0.140773, 0.144821, 0.155936, 0.18916, 0.287252" \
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
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.096755, 0.101391, 0.113634, 0.149051, 0.249882", \
            "0.097446, 0.101978, 0.114163, 0.14956, 0.250414", \
            "0.101353, 0.105825, 0.117929, 0.153197, 0.254024", \
            "0.11665, 0.120919, 0.132562, 0.16694, 0.266761", \
            "0.14053, 0.144577, 0.155693, 0.188917, 0.287009" \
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
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.096735, 0.101378, 0.113625, 0.149046, 0.249876", \
            "0.097269, 0.101802, 0.113989, 0.149389, 0.250243", \
            "0.10017, 0.104643, 0.116755, 0.152044, 0.252874", \
            "0.111393, 0.115711, 0.127465, 0.162087, 0.262218", \
            "0.130216, 0.134337, 0.145633, 0.179267, 0.278031" \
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
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.097007, 0.101652, 0.113899, 0.14932, 0.25015", \
            "0.097541, 0.102069, 0.114257, 0.149658, 0.250511", \
            "0.100426, 0.104899, 0.117008, 0.152299, 0.253128", \
            "0.111616, 0.115935, 0.12769, 0.162312, 0.262441", \
            "0.130423, 0.134542, 0.14584, 0.179474, 0.278238" \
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
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.132456, 0.136487, 0.146249, 0.169926, 0.224397", \
            "0.136875, 0.140867, 0.150639, 0.174285, 0.22877", \
            "0.155594, 0.15959, 0.169322, 0.192969, 0.247512", \
            "0.197244, 0.201349, 0.211314, 0.235517, 0.291086", \
            "0.250513, 0.254733, 0.26488, 0.289214, 0.344702" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.028051, 0.03211, 0.042889, 0.073443, 0.158174", \
            "0.036417, 0.040456, 0.051239, 0.081889, 0.166775", \
            "0.049013, 0.05532, 0.07017, 0.103977, 0.188826", \
            "0.048289, 0.058431, 0.082089, 0.134906, 0.238527", \
            "0.020347, 0.035157, 0.069517, 0.145367, 0.291507" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.048148, 0.051535, 0.060026, 0.082256, 0.143408", \
            "0.048163, 0.05158, 0.060085, 0.082337, 0.143444", \
            "0.048705, 0.052091, 0.060561, 0.08268, 0.143566", \
            "0.050695, 0.054197, 0.062969, 0.085537, 0.145753", \
            "0.055643, 0.058756, 0.066603, 0.087488, 0.146944" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.032487, 0.037779, 0.051831, 0.091724, 0.203281", \
            "0.034087, 0.03887, 0.052157, 0.091946, 0.20359", \
            "0.051075, 0.055642, 0.066769, 0.098679, 0.203761", \
            "0.082343, 0.088677, 0.103848, 0.139851, 0.226635", \
            "0.12385, 0.13229, 0.15244, 0.19949, 0.29917" \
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
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.134304, 0.13833, 0.148155, 0.172037, 0.226886", \
            "0.143709, 0.147747, 0.15756, 0.181446, 0.236308", \
            "0.172651, 0.176666, 0.18646, 0.210307, 0.265176", \
            "0.240063, 0.24406, 0.253831, 0.277523, 0.3322", \
            "0.32843, 0.33266, 0.3429, 0.36744, 0.42285" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.04808, 0.05147, 0.059877, 0.081922, 0.143059", \
            "0.04809, 0.051466, 0.059881, 0.081939, 0.143055", \
            "0.048159, 0.051547, 0.059994, 0.082049, 0.143105", \
            "0.051809, 0.055029, 0.063086, 0.084319, 0.144137", \
            "0.06041, 0.0635, 0.07127, 0.09136, 0.14839" \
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
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.134219, 0.138259, 0.148077, 0.171962, 0.226817", \
            "0.143628, 0.147661, 0.157484, 0.181368, 0.236235", \
            "0.172575, 0.176598, 0.186389, 0.210231, 0.265111", \
            "0.240004, 0.244005, 0.253778, 0.27747, 0.33214", \
            "0.32837, 0.3326, 0.34285, 0.36739, 0.4228" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.048092, 0.051463, 0.059884, 0.081919, 0.143052", \
            "0.048096, 0.051461, 0.059884, 0.081941, 0.143062", \
            "0.048164, 0.051559, 0.059999, 0.082066, 0.143115", \
            "0.0518, 0.055049, 0.063075, 0.084315, 0.144162", \
            "0.06043, 0.06351, 0.07127, 0.0914, 0.1484" \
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
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.137011, 0.141048, 0.150866, 0.174751, 0.2296", \
            "0.14378, 0.147821, 0.157639, 0.181525, 0.236386", \
            "0.163665, 0.167689, 0.177489, 0.201346, 0.256217", \
            "0.209329, 0.213382, 0.223291, 0.247271, 0.30222", \
            "0.26864, 0.27286, 0.28315, 0.30794, 0.36389" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.0481, 0.051456, 0.059875, 0.081927, 0.143044", \
            "0.04809, 0.05147, 0.059881, 0.081934, 0.14305", \
            "0.048184, 0.051559, 0.059985, 0.082034, 0.143085", \
            "0.051444, 0.054751, 0.062954, 0.084391, 0.14426", \
            "0.0582, 0.06147, 0.06953, 0.09041, 0.14833" \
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
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.137377, 0.14141, 0.151238, 0.175123, 0.229976", \
            "0.144155, 0.148178, 0.158011, 0.181903, 0.236765", \
            "0.164015, 0.168043, 0.177839, 0.201697, 0.256572", \
            "0.209609, 0.213652, 0.223568, 0.247554, 0.30251", \
            "0.26886, 0.27308, 0.28337, 0.30816, 0.36413" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000958, 0.00383, 0.0115, 0.0335, 0.0958" \
          );
          values ( \
            "0.048101, 0.051465, 0.059875, 0.081905, 0.143051", \
            "0.048093, 0.051465, 0.059878, 0.081933, 0.143058", \
            "0.048184, 0.051561, 0.059988, 0.082025, 0.143088", \
            "0.051436, 0.054768, 0.06297, 0.084452, 0.144276", \
            "0.05818, 0.06147, 0.06955, 0.09042, 0.14838" \
          );
        }
      }
    }
  }
}
