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
    area : 33.7824;
    cell_leakage_power : 2.74614;
    leakage_power () {
      value : 1.27409;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.053892;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.24211;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 8.41448;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.2421;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 8.41448;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.27409;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.053892;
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
      capacitance : 0.001133;
      rise_capacitance : 0.001133;
      fall_capacitance : 0.001103;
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
            "-0.02, -0.087", \
            "-0.273, -0.379" \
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
            "0.231, 0.406", \
            "0.317, 0.49" \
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
            "0.234, 0.345", \
            "0.377, 0.482" \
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
            "-0.14, -0.248", \
            "-0.253, -0.354" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001369;
      rise_capacitance : 0.001362;
      fall_capacitance : 0.001369;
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
            "-0.019, -0.087", \
            "-0.273, -0.379" \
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
            "0.23, 0.406", \
            "0.317, 0.49" \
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
            "0.233, 0.345", \
            "0.377, 0.482" \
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
            "-0.141, -0.248", \
            "-0.251, -0.354" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001376;
      rise_capacitance : 0.001376;
      fall_capacitance : 0.001342;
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
            "-0.004, -0.017", \
            "-0.263, -0.341" \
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
            "0.223, 0.388", \
            "0.311, 0.468" \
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
            "0.236, 0.317", \
            "0.381, 0.456" \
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
            "-0.142, -0.218", \
            "-0.255, -0.33" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.00131;
      rise_capacitance : 0.00131;
      fall_capacitance : 0.001287;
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
            "-0.003, -0.017", \
            "-0.263, -0.341" \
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
            "0.224, 0.386", \
            "0.309, 0.468" \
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
            "0.237, 0.317", \
            "0.381, 0.456" \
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
            "-0.143, -0.218", \
            "-0.255, -0.33" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005936;
      rise_capacitance : 0.005688;
      fall_capacitance : 0.005936;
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
            "0.124316, 0.122051, 0.122991, 0.138099, 0.161842" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.046442, 0.045701, 0.044198, 0.043015, 0.042888" \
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
            "-0.008779, -0.008773, -0.008765, -0.008748, -0.008735" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.009578, 0.009, 0.008349, 0.008006, 0.007863" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.037568;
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
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.097101, 0.100202, 0.107094, 0.122302, 0.161408", \
            "0.100252, 0.102468, 0.10791, 0.121975, 0.160902", \
            "0.103194, 0.104952, 0.109646, 0.123099, 0.161866", \
            "0.111987, 0.113682, 0.118269, 0.131556, 0.170188", \
            "0.130642, 0.132286, 0.136744, 0.149736, 0.187897" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.033457, 0.031601, 0.026702, 0.012741, -0.027057", \
            "0.033607, 0.031752, 0.02681, 0.01277, -0.027032", \
            "0.033814, 0.031958, 0.02697, 0.012875, -0.026977", \
            "0.034048, 0.032171, 0.027167, 0.013032, -0.026876", \
            "0.034249, 0.032365, 0.027354, 0.013194, -0.02676" \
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
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.100006, 0.103163, 0.110174, 0.12561, 0.165291", \
            "0.103904, 0.106183, 0.111763, 0.126075, 0.165602", \
            "0.107816, 0.109597, 0.114372, 0.128042, 0.167454", \
            "0.116722, 0.118442, 0.123099, 0.13659, 0.175768", \
            "0.136868, 0.138522, 0.14301, 0.156091, 0.194506" \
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
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.099753, 0.102909, 0.109919, 0.125349, 0.165032", \
            "0.103642, 0.105927, 0.111506, 0.125813, 0.165341", \
            "0.107558, 0.109341, 0.114113, 0.127787, 0.167194", \
            "0.116477, 0.118201, 0.122853, 0.136341, 0.175519", \
            "0.136625, 0.138279, 0.142767, 0.15585, 0.194261" \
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
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.099405, 0.102648, 0.109803, 0.125349, 0.165044", \
            "0.103509, 0.105811, 0.111417, 0.125749, 0.165284", \
            "0.106962, 0.108743, 0.113511, 0.127181, 0.166599", \
            "0.113923, 0.115642, 0.120299, 0.133774, 0.172951", \
            "0.128605, 0.130273, 0.134785, 0.147944, 0.186518" \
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
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.099628, 0.102883, 0.110057, 0.125618, 0.16532", \
            "0.10376, 0.106061, 0.11168, 0.126016, 0.165554", \
            "0.107217, 0.108998, 0.113772, 0.127441, 0.166852", \
            "0.114166, 0.115888, 0.120542, 0.134016, 0.17319", \
            "0.128824, 0.130486, 0.135, 0.148156, 0.186732" \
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
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.226645, 0.229044, 0.235021, 0.250215, 0.285261", \
            "0.231755, 0.234117, 0.240117, 0.255321, 0.290375", \
            "0.253712, 0.256042, 0.262028, 0.277202, 0.312249", \
            "0.320677, 0.322998, 0.328995, 0.344145, 0.379219", \
            "0.43188, 0.434253, 0.440341, 0.45582, 0.49155" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.044326, 0.046951, 0.05393, 0.073676, 0.129087", \
            "0.053987, 0.056606, 0.06361, 0.083431, 0.139039", \
            "0.077565, 0.08071, 0.088684, 0.108974, 0.164577", \
            "0.102233, 0.107188, 0.119711, 0.15097, 0.220537", \
            "0.111427, 0.118607, 0.136667, 0.181467, 0.279847" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.07222, 0.073822, 0.077941, 0.088887, 0.116889", \
            "0.072243, 0.073858, 0.078004, 0.088968, 0.116959", \
            "0.072377, 0.073981, 0.078169, 0.089141, 0.117105", \
            "0.073738, 0.075366, 0.079456, 0.090255, 0.117889", \
            "0.077393, 0.079011, 0.083185, 0.094053, 0.121726" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.054563, 0.057968, 0.067028, 0.09266, 0.165016", \
            "0.054616, 0.058021, 0.067165, 0.093059, 0.165425", \
            "0.066375, 0.068979, 0.076179, 0.097998, 0.16589", \
            "0.100661, 0.103916, 0.112325, 0.134387, 0.190279", \
            "0.14627, 0.15044, 0.16128, 0.18915, 0.25543" \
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
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.229216, 0.231595, 0.237612, 0.252897, 0.288168", \
            "0.239694, 0.242081, 0.248079, 0.263373, 0.298651", \
            "0.270592, 0.272935, 0.278971, 0.294227, 0.329524", \
            "0.35127, 0.3536, 0.35961, 0.37483, 0.41005", \
            "0.49164, 0.494, 0.50005, 0.51522, 0.55033" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.072103, 0.073737, 0.077804, 0.088607, 0.116371", \
            "0.072134, 0.073714, 0.077822, 0.088625, 0.116366", \
            "0.072117, 0.073748, 0.07783, 0.088666, 0.116411", \
            "0.07244, 0.07403, 0.07819, 0.08903, 0.1167", \
            "0.07725, 0.07877, 0.08268, 0.09299, 0.11954" \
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
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.229107, 0.231502, 0.237503, 0.252772, 0.288043", \
            "0.239568, 0.241931, 0.247949, 0.263215, 0.298511", \
            "0.27045, 0.272817, 0.278851, 0.294108, 0.3294", \
            "0.35119, 0.35351, 0.35951, 0.37471, 0.40994", \
            "0.49156, 0.49392, 0.49995, 0.51511, 0.55025" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.072152, 0.073719, 0.077827, 0.088613, 0.116368", \
            "0.072145, 0.073749, 0.077834, 0.088607, 0.116362", \
            "0.072153, 0.073765, 0.077815, 0.08862, 0.116419", \
            "0.07243, 0.07406, 0.07815, 0.08905, 0.11677", \
            "0.07729, 0.07876, 0.08268, 0.09292, 0.11954" \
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
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.233694, 0.236038, 0.242059, 0.257342, 0.292627", \
            "0.242088, 0.244465, 0.250481, 0.265756, 0.301035", \
            "0.264203, 0.266571, 0.272575, 0.287844, 0.323152", \
            "0.32202, 0.32436, 0.33035, 0.34553, 0.38077", \
            "0.41893, 0.42135, 0.42746, 0.44301, 0.47878" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.07214, 0.073731, 0.07782, 0.088596, 0.116342", \
            "0.072138, 0.073744, 0.077803, 0.088587, 0.116382", \
            "0.07216, 0.073755, 0.077851, 0.088612, 0.116325", \
            "0.072627, 0.074224, 0.0783, 0.089144, 0.11683", \
            "0.07834, 0.07988, 0.08387, 0.09426, 0.12077" \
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
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.234298, 0.236646, 0.242668, 0.257951, 0.293241", \
            "0.242702, 0.245052, 0.25109, 0.266361, 0.301651", \
            "0.264822, 0.267125, 0.273162, 0.288444, 0.323725", \
            "0.32253, 0.32487, 0.33087, 0.34609, 0.3813", \
            "0.41931, 0.42174, 0.4279, 0.44343, 0.47921" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000376, 0.0015, 0.00451, 0.0131, 0.0376" \
          );
          values ( \
            "0.072143, 0.07373, 0.077819, 0.088583, 0.116368", \
            "0.072147, 0.073702, 0.077849, 0.088606, 0.116392", \
            "0.072127, 0.073728, 0.077828, 0.088652, 0.116407", \
            "0.072634, 0.07425, 0.078322, 0.089133, 0.11684", \
            "0.07831, 0.0799, 0.08386, 0.09427, 0.12081" \
          );
        }
      }
    }
  }
}
