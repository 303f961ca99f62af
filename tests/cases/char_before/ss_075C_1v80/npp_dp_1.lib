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
      fall_capacitance : 0.001102;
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
            "-0.255, -0.365" \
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
            "0.236, 0.415", \
            "0.323, 0.493" \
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
            "0.247, 0.344", \
            "0.391, 0.496" \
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
            "-0.14, -0.245", \
            "-0.23, -0.345" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001366;
      rise_capacitance : 0.001363;
      fall_capacitance : 0.001366;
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
            "-0.02, -0.086", \
            "-0.255, -0.365" \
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
            "0.236, 0.415", \
            "0.323, 0.494" \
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
            "0.247, 0.344", \
            "0.39, 0.495" \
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
            "-0.14, -0.244", \
            "-0.23, -0.345" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001376;
      rise_capacitance : 0.001376;
      fall_capacitance : 0.001341;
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
            "-0.004, -0.014", \
            "-0.256, -0.297" \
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
            "0.224, 0.387", \
            "0.316, 0.473" \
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
            "0.25, 0.32", \
            "0.395, 0.456" \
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
            "-0.143, -0.216", \
            "-0.231, -0.329" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.00131;
      rise_capacitance : 0.00131;
      fall_capacitance : 0.001285;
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
            "-0.001, -0.016", \
            "-0.257, -0.297" \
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
            "0.316, 0.472" \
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
            "0.25, 0.32", \
            "0.396, 0.456" \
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
            "-0.143, -0.216", \
            "-0.232, -0.329" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005931;
      rise_capacitance : 0.005689;
      fall_capacitance : 0.005931;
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
            "0.124816, 0.122842, 0.123775, 0.137838, 0.160751" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.046411, 0.045689, 0.044187, 0.043002, 0.04288" \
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
            "-0.00017, -0.00016, -0.00015, -0.000135, -0.000115" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00959, 0.009031, 0.008388, 0.008048, 0.007908" \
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
            "0.097104, 0.100205, 0.107104, 0.122314, 0.161423", \
            "0.100261, 0.102476, 0.107924, 0.121983, 0.160904", \
            "0.103201, 0.104958, 0.109657, 0.1231, 0.161859", \
            "0.111974, 0.113674, 0.11826, 0.131543, 0.170175", \
            "0.130638, 0.132287, 0.136746, 0.149736, 0.187886" \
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
            "0.033439, 0.031608, 0.026703, 0.012712, -0.027064", \
            "0.033604, 0.031753, 0.026812, 0.012769, -0.027036", \
            "0.033823, 0.031952, 0.026969, 0.012877, -0.026979", \
            "0.03405, 0.032171, 0.027167, 0.013034, -0.02688", \
            "0.034252, 0.032368, 0.027355, 0.013198, -0.02676" \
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
            "0.100016, 0.103175, 0.110189, 0.125618, 0.165302", \
            "0.103914, 0.106196, 0.111776, 0.126079, 0.165611", \
            "0.107819, 0.109606, 0.114379, 0.128045, 0.167454", \
            "0.116718, 0.118445, 0.123101, 0.136582, 0.17576", \
            "0.136865, 0.138526, 0.143017, 0.156095, 0.194504" \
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
            "0.099765, 0.102922, 0.109932, 0.125359, 0.165044", \
            "0.103654, 0.105936, 0.111515, 0.125818, 0.16535", \
            "0.107561, 0.109348, 0.114122, 0.127786, 0.167194", \
            "0.116471, 0.118197, 0.122853, 0.136334, 0.175512", \
            "0.136622, 0.138283, 0.142774, 0.155852, 0.194261" \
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
            "0.099415, 0.102663, 0.109817, 0.125354, 0.165055", \
            "0.103523, 0.105823, 0.11143, 0.125755, 0.165293", \
            "0.106971, 0.108754, 0.113524, 0.127188, 0.1666", \
            "0.11392, 0.115643, 0.120295, 0.133769, 0.172943", \
            "0.128614, 0.130285, 0.134802, 0.147951, 0.186521" \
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
            "0.099639, 0.1029, 0.110073, 0.125627, 0.165331", \
            "0.103772, 0.106076, 0.111691, 0.126023, 0.165561", \
            "0.107226, 0.109009, 0.113779, 0.127444, 0.166858", \
            "0.114162, 0.115886, 0.120537, 0.13401, 0.173185", \
            "0.128826, 0.130497, 0.135013, 0.148161, 0.18673" \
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
            "0.226762, 0.229113, 0.235104, 0.250288, 0.285322", \
            "0.231856, 0.234207, 0.240197, 0.255379, 0.290411", \
            "0.253753, 0.256099, 0.262073, 0.277228, 0.312239", \
            "0.320713, 0.323052, 0.329018, 0.344173, 0.37923", \
            "0.431976, 0.434365, 0.440446, 0.45588, 0.4916" \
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
            "0.044319, 0.046932, 0.053907, 0.073651, 0.129055", \
            "0.053981, 0.056604, 0.063605, 0.083433, 0.139018", \
            "0.077578, 0.080721, 0.088695, 0.108983, 0.164584", \
            "0.102278, 0.107237, 0.119755, 0.151013, 0.220557", \
            "0.111507, 0.118687, 0.136747, 0.181537, 0.279907" \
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
            "0.07213, 0.073738, 0.077875, 0.088802, 0.116785", \
            "0.072154, 0.073766, 0.077913, 0.088853, 0.116838", \
            "0.072283, 0.073906, 0.078071, 0.089028, 0.116987", \
            "0.073692, 0.075288, 0.079378, 0.090145, 0.117717", \
            "0.07726, 0.078899, 0.083067, 0.093996, 0.12161" \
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
            "0.054493, 0.057888, 0.066954, 0.092625, 0.164888", \
            "0.054555, 0.057955, 0.067125, 0.092949, 0.165276", \
            "0.066314, 0.068935, 0.076127, 0.097878, 0.165703", \
            "0.100487, 0.103765, 0.112192, 0.134194, 0.190047", \
            "0.14603, 0.15023, 0.16103, 0.18886, 0.25495" \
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
            "0.229337, 0.231694, 0.237699, 0.252953, 0.288216", \
            "0.239811, 0.242166, 0.248171, 0.263426, 0.298698", \
            "0.270658, 0.273013, 0.279015, 0.294267, 0.329544", \
            "0.35135, 0.3537, 0.35967, 0.37487, 0.41007", \
            "0.4918, 0.49414, 0.50012, 0.5153, 0.5504" \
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
            "0.072053, 0.073653, 0.077743, 0.088523, 0.116226", \
            "0.072058, 0.073652, 0.077744, 0.088524, 0.116223", \
            "0.072072, 0.073667, 0.077767, 0.088552, 0.116247", \
            "0.07235, 0.07397, 0.07808, 0.08893, 0.1166", \
            "0.07719, 0.07871, 0.08259, 0.09285, 0.11937" \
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
            "0.229212, 0.231569, 0.237574, 0.25283, 0.288095", \
            "0.239666, 0.242022, 0.248027, 0.263283, 0.298557", \
            "0.270524, 0.272878, 0.278881, 0.294133, 0.329412", \
            "0.35125, 0.35359, 0.35957, 0.37476, 0.40997", \
            "0.49171, 0.49406, 0.50004, 0.51522, 0.55032" \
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
            "0.072054, 0.073655, 0.077748, 0.088527, 0.116233", \
            "0.072062, 0.073656, 0.077745, 0.088529, 0.11623", \
            "0.072076, 0.073672, 0.07777, 0.088558, 0.116254", \
            "0.07236, 0.07396, 0.07809, 0.08893, 0.11662", \
            "0.07718, 0.0787, 0.08259, 0.09285, 0.11938" \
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
            "0.233804, 0.236159, 0.242163, 0.257417, 0.29268", \
            "0.242207, 0.244564, 0.250568, 0.265825, 0.301095", \
            "0.264245, 0.266601, 0.272604, 0.287856, 0.323134", \
            "0.32204, 0.32438, 0.33035, 0.34554, 0.38075", \
            "0.41905, 0.42145, 0.42756, 0.44308, 0.47882" \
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
            "0.072052, 0.073645, 0.077737, 0.088516, 0.116219", \
            "0.072051, 0.073651, 0.077743, 0.08852, 0.116217", \
            "0.072069, 0.073667, 0.077758, 0.088545, 0.116235", \
            "0.072533, 0.07414, 0.078251, 0.089042, 0.11667", \
            "0.07822, 0.07978, 0.08375, 0.09412, 0.12062" \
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
            "0.234411, 0.236768, 0.242773, 0.258027, 0.293292", \
            "0.242826, 0.245181, 0.251186, 0.266442, 0.301716", \
            "0.26484, 0.267196, 0.2732, 0.288454, 0.323734", \
            "0.32258, 0.32492, 0.33089, 0.34608, 0.3813", \
            "0.41946, 0.42187, 0.42798, 0.4435, 0.47926" \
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
            "0.072051, 0.07365, 0.07774, 0.08852, 0.116224", \
            "0.072059, 0.073653, 0.077746, 0.088525, 0.116226", \
            "0.072067, 0.07367, 0.077765, 0.088548, 0.116241", \
            "0.072542, 0.074148, 0.078258, 0.08906, 0.11668", \
            "0.07827, 0.07981, 0.08378, 0.09416, 0.12066" \
          );
        }
      }
    }
  }
}
