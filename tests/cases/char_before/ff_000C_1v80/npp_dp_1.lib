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
      fall_capacitance : 0.001121;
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
            "-0.017, -0.116", \
            "0.031, -0.208" \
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
            "0.14, 0.334", \
            "0.202, 0.379" \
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
            "0.139, 0.243", \
            "0.29, 0.354" \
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
            "-0.076, -0.148", \
            "-0.134, -0.195" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.00141;
      rise_capacitance : 0.001401;
      fall_capacitance : 0.00141;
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
            "-0.016, -0.116", \
            "0.031, -0.208" \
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
            "0.14, 0.334", \
            "0.202, 0.379" \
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
            "0.139, 0.243", \
            "0.29, 0.354" \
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
            "-0.076, -0.148", \
            "-0.134, -0.195" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001414;
      rise_capacitance : 0.001414;
      fall_capacitance : 0.001378;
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
            "-0.012, -0.087", \
            "0.029, -0.195" \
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
            "0.14, 0.312", \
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
            "0.139, 0.201", \
            "0.291, 0.337" \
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
            "-0.076, -0.128", \
            "-0.136, -0.178" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001348;
      rise_capacitance : 0.001348;
      fall_capacitance : 0.001323;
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
            "-0.011, -0.086", \
            "0.03, -0.195" \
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
            "0.139, 0.312", \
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
            "0.14, 0.201", \
            "0.291, 0.337" \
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
            "-0.077, -0.128", \
            "-0.136, -0.178" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.006018;
      rise_capacitance : 0.005741;
      fall_capacitance : 0.006018;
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
            "0.113939, 0.111567, 0.115921, 0.132605, 0.157028" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.046575, 0.045081, 0.043427, 0.043191, 0.044941" \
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
            "-0.000756, -0.000747, -0.00074, -0.00073, -0.000716" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.009623, 0.008799, 0.008219, 0.007985, 0.007886" \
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
            "0.093922, 0.098515, 0.110604, 0.145464, 0.245195", \
            "0.093904, 0.098375, 0.110371, 0.145154, 0.244868", \
            "0.096736, 0.101129, 0.113015, 0.147711, 0.247463", \
            "0.108248, 0.112527, 0.124171, 0.158484, 0.257878", \
            "0.129272, 0.133379, 0.144606, 0.178057, 0.276328" \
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
            "0.030255, 0.025503, 0.012902, -0.022934, -0.123984", \
            "0.030343, 0.025571, 0.012945, -0.022911, -0.123973", \
            "0.030472, 0.02568, 0.013025, -0.022865, -0.123952", \
            "0.030631, 0.025825, 0.013144, -0.022788, -0.123912", \
            "0.030778, 0.025965, 0.013268, -0.022694, -0.123857" \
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
            "0.097008, 0.101645, 0.113887, 0.149303, 0.250136", \
            "0.097702, 0.102231, 0.114416, 0.149811, 0.25067", \
            "0.101604, 0.106074, 0.11817, 0.15344, 0.254271", \
            "0.116889, 0.121161, 0.132799, 0.167178, 0.267", \
            "0.140766, 0.144818, 0.155925, 0.189147, 0.287241" \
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
            "0.096752, 0.101389, 0.113631, 0.149048, 0.249878", \
            "0.097444, 0.101973, 0.114158, 0.149553, 0.250411", \
            "0.10135, 0.105821, 0.117916, 0.153187, 0.254017", \
            "0.116642, 0.120914, 0.132552, 0.166931, 0.266752", \
            "0.140523, 0.144574, 0.155682, 0.188902, 0.286998" \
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
            "0.096737, 0.101381, 0.113627, 0.149044, 0.249885", \
            "0.097269, 0.1018, 0.113986, 0.149384, 0.250243", \
            "0.100169, 0.104642, 0.116745, 0.152033, 0.252869", \
            "0.111393, 0.115711, 0.12746, 0.16208, 0.262214", \
            "0.130217, 0.134341, 0.145627, 0.179263, 0.278027" \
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
            "0.09701, 0.101656, 0.113902, 0.14932, 0.250161", \
            "0.097537, 0.102067, 0.114254, 0.149652, 0.250511", \
            "0.100425, 0.104898, 0.117, 0.152288, 0.253122", \
            "0.111615, 0.115933, 0.127682, 0.162302, 0.262437", \
            "0.13042, 0.134544, 0.145831, 0.179467, 0.278231" \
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
            "0.132484, 0.136499, 0.146271, 0.169932, 0.224407", \
            "0.13687, 0.140878, 0.150631, 0.174268, 0.228747", \
            "0.155599, 0.159586, 0.169314, 0.192955, 0.247494", \
            "0.197274, 0.201364, 0.211333, 0.235517, 0.291076", \
            "0.250568, 0.254776, 0.264926, 0.289238, 0.344719" \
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
            "0.028043, 0.032106, 0.042884, 0.073434, 0.158147", \
            "0.036424, 0.040458, 0.051234, 0.081876, 0.166766", \
            "0.049031, 0.055339, 0.070184, 0.103983, 0.188818", \
            "0.048328, 0.058468, 0.082126, 0.134938, 0.238537", \
            "0.020407, 0.035227, 0.069587, 0.145437, 0.291567" \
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
            "0.04811, 0.0515, 0.059987, 0.082193, 0.14334", \
            "0.048155, 0.051553, 0.060049, 0.082268, 0.143376", \
            "0.048668, 0.052062, 0.060521, 0.082612, 0.143518", \
            "0.050646, 0.054159, 0.062898, 0.085484, 0.1457", \
            "0.055587, 0.05871, 0.066527, 0.087393, 0.146905" \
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
            "0.032466, 0.037758, 0.051807, 0.091659, 0.203209", \
            "0.034071, 0.038847, 0.052115, 0.091908, 0.20345", \
            "0.05101, 0.055578, 0.066705, 0.098612, 0.203641", \
            "0.082248, 0.088555, 0.103684, 0.13965, 0.226506", \
            "0.12368, 0.13213, 0.15229, 0.19918, 0.29893" \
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
            "0.134312, 0.13834, 0.148167, 0.172041, 0.226877", \
            "0.143723, 0.147749, 0.157573, 0.181445, 0.236301", \
            "0.172661, 0.176674, 0.186473, 0.210305, 0.26517", \
            "0.240097, 0.244097, 0.253854, 0.277542, 0.3322", \
            "0.3285, 0.33272, 0.34295, 0.36749, 0.42289" \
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
            "0.048064, 0.051432, 0.059839, 0.081862, 0.142993", \
            "0.048072, 0.051437, 0.059841, 0.081871, 0.142992", \
            "0.048149, 0.051524, 0.059949, 0.081986, 0.143048", \
            "0.051765, 0.054987, 0.063029, 0.084249, 0.144093", \
            "0.06036, 0.06348, 0.0712, 0.0913, 0.14836" \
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
            "0.134239, 0.138266, 0.148095, 0.17197, 0.22681", \
            "0.143642, 0.147669, 0.157494, 0.181368, 0.236227", \
            "0.17259, 0.176604, 0.186402, 0.210236, 0.265105", \
            "0.240038, 0.244038, 0.253795, 0.277484, 0.33215", \
            "0.32845, 0.33267, 0.3429, 0.36744, 0.42284" \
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
            "0.048068, 0.051435, 0.059842, 0.081867, 0.143", \
            "0.048073, 0.051438, 0.059846, 0.081876, 0.142999", \
            "0.048151, 0.051527, 0.059951, 0.081991, 0.143055", \
            "0.051767, 0.054988, 0.063032, 0.084259, 0.144093", \
            "0.06036, 0.06348, 0.0712, 0.0913, 0.14836" \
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
            "0.137034, 0.141061, 0.150889, 0.174761, 0.229598", \
            "0.14379, 0.147816, 0.15764, 0.181513, 0.236369", \
            "0.163671, 0.167686, 0.177488, 0.201327, 0.256193", \
            "0.209354, 0.21341, 0.223298, 0.247279, 0.30221", \
            "0.2687, 0.27291, 0.2832, 0.30797, 0.36391" \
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
            "0.048066, 0.05143, 0.059833, 0.081857, 0.142986", \
            "0.048071, 0.051434, 0.059837, 0.081866, 0.142989", \
            "0.048151, 0.051524, 0.059943, 0.081971, 0.143039", \
            "0.051398, 0.054701, 0.062922, 0.084342, 0.144195", \
            "0.05815, 0.0614, 0.06947, 0.09032, 0.14826" \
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
            "0.137404, 0.141432, 0.151259, 0.175134, 0.229975", \
            "0.144164, 0.148191, 0.158018, 0.181892, 0.236751", \
            "0.164023, 0.168038, 0.17784, 0.201682, 0.256551", \
            "0.209625, 0.213681, 0.223575, 0.247563, 0.30251", \
            "0.26892, 0.27313, 0.28342, 0.30819, 0.36415" \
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
            "0.048061, 0.05143, 0.059839, 0.081864, 0.142994", \
            "0.048071, 0.051437, 0.059844, 0.081868, 0.142993", \
            "0.048147, 0.051526, 0.059951, 0.081977, 0.143044", \
            "0.051418, 0.054724, 0.062943, 0.084369, 0.144217", \
            "0.05815, 0.06142, 0.06948, 0.09035, 0.1483" \
          );
        }
      }
    }
  }
}
