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
      max_capacitance : 0.038184;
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.097122, 0.100282, 0.107247, 0.122804, 0.16238", \
            "0.100273, 0.102534, 0.108045, 0.122461, 0.16186", \
            "0.10321, 0.105005, 0.109766, 0.123571, 0.162815", \
            "0.111983, 0.113719, 0.118367, 0.13201, 0.171129", \
            "0.130647, 0.132331, 0.136851, 0.150195, 0.188833" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.033429, 0.03156, 0.02659, 0.012223, -0.028037", \
            "0.033594, 0.031704, 0.026697, 0.01228, -0.028009", \
            "0.033813, 0.031902, 0.026854, 0.012387, -0.027953", \
            "0.03404, 0.03212, 0.027051, 0.012542, -0.027855", \
            "0.034242, 0.032318, 0.027239, 0.012706, -0.027735" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.100034, 0.103254, 0.110335, 0.126114, 0.166272", \
            "0.103926, 0.106255, 0.111899, 0.126565, 0.166581", \
            "0.107829, 0.109653, 0.11449, 0.128524, 0.168422", \
            "0.116727, 0.118491, 0.12321, 0.137057, 0.176727", \
            "0.136874, 0.138571, 0.143123, 0.156557, 0.195457" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.099783, 0.103001, 0.110078, 0.125856, 0.166013", \
            "0.103667, 0.105995, 0.111638, 0.126303, 0.166318", \
            "0.107571, 0.109395, 0.114233, 0.128266, 0.168164", \
            "0.11648, 0.118243, 0.122962, 0.136809, 0.176479", \
            "0.136631, 0.138328, 0.14288, 0.156314, 0.195214" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.099434, 0.102745, 0.109964, 0.125852, 0.166025", \
            "0.103536, 0.105882, 0.111554, 0.126241, 0.166261", \
            "0.106981, 0.108802, 0.113635, 0.127667, 0.16757", \
            "0.113929, 0.115689, 0.120404, 0.134243, 0.17391", \
            "0.128623, 0.13033, 0.134908, 0.148415, 0.187475" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.099658, 0.102981, 0.110221, 0.126125, 0.166299", \
            "0.103785, 0.106136, 0.111815, 0.126509, 0.166531", \
            "0.107235, 0.109057, 0.11389, 0.127923, 0.167826", \
            "0.114171, 0.115932, 0.120645, 0.134484, 0.174149", \
            "0.128835, 0.130541, 0.135119, 0.148626, 0.187686" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.226775, 0.229175, 0.235238, 0.25078, 0.286089", \
            "0.231868, 0.234269, 0.240331, 0.255871, 0.291177", \
            "0.253766, 0.256161, 0.262208, 0.277718, 0.313005", \
            "0.320725, 0.323114, 0.329152, 0.344664, 0.379998", \
            "0.431989, 0.434428, 0.440583, 0.45638, 0.49238" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.044333, 0.047002, 0.05407, 0.074337, 0.130398", \
            "0.053995, 0.056674, 0.063767, 0.084121, 0.140365", \
            "0.077595, 0.080804, 0.088874, 0.109667, 0.165934", \
            "0.102305, 0.107367, 0.120035, 0.152014, 0.222037", \
            "0.111547, 0.118877, 0.137147, 0.182967, 0.281977" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.072138, 0.073779, 0.077971, 0.089168, 0.117444", \
            "0.072163, 0.073807, 0.078009, 0.08922, 0.117496", \
            "0.072291, 0.07395, 0.078165, 0.089397, 0.117645", \
            "0.0737, 0.075331, 0.079469, 0.090506, 0.118369", \
            "0.077271, 0.078935, 0.08316, 0.094362, 0.122258" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.054512, 0.057979, 0.067165, 0.093516, 0.166647", \
            "0.054573, 0.058046, 0.067338, 0.093844, 0.167036", \
            "0.066328, 0.069005, 0.076296, 0.098664, 0.16743", \
            "0.100505, 0.10385, 0.112385, 0.134924, 0.191458", \
            "0.14604, 0.15034, 0.16127, 0.18977, 0.25642" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.22935, 0.231757, 0.237834, 0.253446, 0.288987", \
            "0.239824, 0.242228, 0.248305, 0.26392, 0.299468", \
            "0.270671, 0.273075, 0.27915, 0.294761, 0.330315", \
            "0.35137, 0.35376, 0.35981, 0.37536, 0.41084", \
            "0.49181, 0.4942, 0.50026, 0.51579, 0.55117" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.072062, 0.073695, 0.077834, 0.08888, 0.116884", \
            "0.072067, 0.073692, 0.077838, 0.088885, 0.116879", \
            "0.07208, 0.073711, 0.07786, 0.088915, 0.1169", \
            "0.07235, 0.074, 0.07818, 0.08929, 0.11726", \
            "0.07719, 0.07874, 0.08268, 0.09319, 0.12001" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.229225, 0.231631, 0.237709, 0.253323, 0.288867", \
            "0.239679, 0.242084, 0.248162, 0.263777, 0.299328", \
            "0.270537, 0.27294, 0.279015, 0.294627, 0.330184", \
            "0.35126, 0.35366, 0.3597, 0.37526, 0.41075", \
            "0.49172, 0.49412, 0.50017, 0.5157, 0.55109" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.072062, 0.073699, 0.077839, 0.088885, 0.116891", \
            "0.07207, 0.073698, 0.07784, 0.088889, 0.116887", \
            "0.072085, 0.073712, 0.077864, 0.08892, 0.116909", \
            "0.07236, 0.07401, 0.07818, 0.08928, 0.11727", \
            "0.07719, 0.07875, 0.08268, 0.09319, 0.12001" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.233817, 0.236221, 0.242298, 0.257911, 0.293451", \
            "0.24222, 0.244626, 0.250704, 0.266317, 0.301866", \
            "0.264257, 0.266663, 0.272738, 0.28835, 0.323905", \
            "0.32205, 0.32444, 0.33049, 0.34604, 0.38153", \
            "0.41906, 0.42152, 0.4277, 0.44358, 0.4796" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.07206, 0.073686, 0.077831, 0.088877, 0.116875", \
            "0.072059, 0.073694, 0.077834, 0.088879, 0.116873", \
            "0.072079, 0.073708, 0.077852, 0.088905, 0.116892", \
            "0.072544, 0.074187, 0.078336, 0.089403, 0.11732", \
            "0.07823, 0.07982, 0.08383, 0.09447, 0.12125" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.234424, 0.236831, 0.242908, 0.25852, 0.294063", \
            "0.242839, 0.245242, 0.25132, 0.266937, 0.302487", \
            "0.264853, 0.267258, 0.273335, 0.288947, 0.324506", \
            "0.32259, 0.32498, 0.33103, 0.34658, 0.38207", \
            "0.41948, 0.42193, 0.42812, 0.444, 0.48004" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.07206, 0.073692, 0.077831, 0.088879, 0.116882", \
            "0.072067, 0.073694, 0.077839, 0.088886, 0.116881", \
            "0.072076, 0.073712, 0.077857, 0.088908, 0.116897", \
            "0.072553, 0.074194, 0.078354, 0.089413, 0.11733", \
            "0.07828, 0.07986, 0.08387, 0.0945, 0.12129" \
          );
        }
      }
    }
  }
}
