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
    area : 31.9056;
    cell_leakage_power : 1.52243;
    leakage_power () {
      value : 1.22062;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.03528;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.21196;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.62189;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.21195;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.62189;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.22062;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.03528;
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
      capacitance : 0.001093;
      rise_capacitance : 0.001093;
      fall_capacitance : 0.001066;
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
            "-0.022, -0.077", \
            "-0.046, -0.1" \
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
            "0.269, 0.413", \
            "0.388, 0.525" \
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
            "0.292, 0.392", \
            "0.419, 0.515" \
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
            "-0.188, -0.288", \
            "-0.331, -0.43" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.00137;
      rise_capacitance : 0.001356;
      fall_capacitance : 0.00137;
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
            "-0.021, -0.077", \
            "-0.046, -0.098" \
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
            "0.27, 0.413", \
            "0.388, 0.525" \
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
            "0.291, 0.392", \
            "0.419, 0.515" \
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
            "-0.187, -0.288", \
            "-0.329, -0.43" \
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
            "-0.006, -0.011", \
            "-0.035, -0.082" \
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
            "0.265, 0.405", \
            "0.382, 0.515" \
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
            "0.296, 0.368", \
            "0.423, 0.493" \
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
            "-0.19, -0.264", \
            "-0.333, -0.406" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001305;
      rise_capacitance : 0.001305;
      fall_capacitance : 0.001283;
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
            "-0.003, -0.013", \
            "-0.032, -0.078" \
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
            "0.264, 0.403", \
            "0.382, 0.513" \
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
            "0.295, 0.37", \
            "0.423, 0.493" \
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
            "-0.191, -0.266", \
            "-0.333, -0.408" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004797;
      rise_capacitance : 0.004718;
      fall_capacitance : 0.004797;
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
            "0.094535, 0.093342, 0.09635, 0.111482, 0.135123" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037216, 0.036808, 0.036167, 0.035641, 0.035753" \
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
            "0.000796, 0.0008, 0.000808, 0.000821, 0.000825" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007888, 0.007358, 0.006725, 0.006373, 0.006221" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.039478;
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.076993, 0.0789, 0.082375, 0.097877, 0.139214", \
            "0.075725, 0.077802, 0.083124, 0.097795, 0.138953", \
            "0.078231, 0.08012, 0.085156, 0.099596, 0.140644", \
            "0.088014, 0.089875, 0.094862, 0.109234, 0.150266", \
            "0.109155, 0.110995, 0.11593, 0.130198, 0.171125" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.026541, 0.024612, 0.019444, 0.00471, -0.036986", \
            "0.026631, 0.024686, 0.019519, 0.00475, -0.036968", \
            "0.026772, 0.024812, 0.019624, 0.004822, -0.036936", \
            "0.026923, 0.024964, 0.019758, 0.004931, -0.036865", \
            "0.027065, 0.025104, 0.019893, 0.005043, -0.036777" \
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.080175, 0.08209, 0.085568, 0.101341, 0.143356", \
            "0.079428, 0.081539, 0.086936, 0.101849, 0.143703", \
            "0.082142, 0.084054, 0.089158, 0.103839, 0.145614", \
            "0.090465, 0.092351, 0.097406, 0.111985, 0.153625", \
            "0.107295, 0.109153, 0.114138, 0.128555, 0.169901" \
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.079915, 0.081828, 0.085311, 0.101082, 0.143095", \
            "0.079173, 0.081281, 0.086677, 0.101591, 0.143444", \
            "0.081893, 0.083802, 0.088909, 0.103594, 0.145364", \
            "0.09023, 0.092117, 0.097172, 0.111753, 0.153391", \
            "0.107061, 0.108923, 0.113909, 0.12832, 0.16967" \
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.079918, 0.081831, 0.08517, 0.101059, 0.143096", \
            "0.079022, 0.081145, 0.086561, 0.101489, 0.143343", \
            "0.081217, 0.083126, 0.088235, 0.102919, 0.144696", \
            "0.087879, 0.089765, 0.094822, 0.109403, 0.151051", \
            "0.101003, 0.102862, 0.107852, 0.122277, 0.163651" \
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.08019, 0.082105, 0.085419, 0.101326, 0.14337", \
            "0.079275, 0.081401, 0.08682, 0.101749, 0.143609", \
            "0.081474, 0.083384, 0.088489, 0.103176, 0.144952", \
            "0.088133, 0.09002, 0.095074, 0.109652, 0.151294", \
            "0.101226, 0.103088, 0.108075, 0.122498, 0.163872" \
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.277773, 0.281962, 0.292629, 0.32055, 0.391107", \
            "0.285874, 0.290041, 0.300694, 0.328627, 0.399176", \
            "0.316725, 0.320864, 0.331485, 0.359417, 0.429929", \
            "0.407054, 0.411185, 0.421765, 0.44966, 0.520198", \
            "0.57165, 0.57579, 0.58637, 0.61421, 0.68469" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.039269, 0.042613, 0.051443, 0.076177, 0.143804", \
            "0.050226, 0.053577, 0.062427, 0.087232, 0.154979", \
            "0.076673, 0.080745, 0.090748, 0.115625, 0.183331", \
            "0.108227, 0.114786, 0.130778, 0.168717, 0.247587", \
            "0.129777, 0.139497, 0.163037, 0.218347, 0.331197" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.089727, 0.093837, 0.104592, 0.135269, 0.224464", \
            "0.089755, 0.093847, 0.104638, 0.135295, 0.224491", \
            "0.089861, 0.093979, 0.10474, 0.135408, 0.224546", \
            "0.090378, 0.094438, 0.105204, 0.13573, 0.224681", \
            "0.09214, 0.09613, 0.10665, 0.13678, 0.22523" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.051085, 0.055344, 0.066562, 0.098073, 0.185818", \
            "0.051185, 0.055373, 0.066676, 0.098332, 0.186046", \
            "0.063487, 0.066548, 0.075039, 0.101833, 0.185987", \
            "0.098702, 0.102453, 0.112041, 0.137247, 0.204748", \
            "0.14744, 0.15219, 0.16436, 0.19604, 0.27011" \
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.279662, 0.283845, 0.294562, 0.322787, 0.394121", \
            "0.289093, 0.293283, 0.303977, 0.33221, 0.403561", \
            "0.316437, 0.32061, 0.331342, 0.359531, 0.430904", \
            "0.39026, 0.39442, 0.4051, 0.43324, 0.5045", \
            "0.5203, 0.52445, 0.53509, 0.56306, 0.634" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.089658, 0.093713, 0.104456, 0.134948, 0.224001", \
            "0.089661, 0.093711, 0.104441, 0.134941, 0.223997", \
            "0.089677, 0.093721, 0.104431, 0.134954, 0.224005", \
            "0.08985, 0.09394, 0.10466, 0.13516, 0.22416", \
            "0.09135, 0.09542, 0.106, 0.13617, 0.22467" \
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.279506, 0.283704, 0.294394, 0.322634, 0.393964", \
            "0.288891, 0.293073, 0.303774, 0.332009, 0.403358", \
            "0.316226, 0.320406, 0.331121, 0.359355, 0.430702", \
            "0.39014, 0.39431, 0.40497, 0.43311, 0.50438", \
            "0.52018, 0.52434, 0.53498, 0.56297, 0.6339" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.089668, 0.093722, 0.104449, 0.134964, 0.223995", \
            "0.08966, 0.093718, 0.104451, 0.134957, 0.224007", \
            "0.089691, 0.093767, 0.104464, 0.134983, 0.224035", \
            "0.08983, 0.09392, 0.10466, 0.13518, 0.22416", \
            "0.09141, 0.09543, 0.10599, 0.13619, 0.22469" \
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.284055, 0.288239, 0.298943, 0.327175, 0.398503", \
            "0.292157, 0.296334, 0.307047, 0.335293, 0.406615", \
            "0.312269, 0.316427, 0.327142, 0.355365, 0.426719", \
            "0.36652, 0.37066, 0.38134, 0.40948, 0.48074", \
            "0.45964, 0.46382, 0.47452, 0.50269, 0.57377" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.089633, 0.093687, 0.104422, 0.134925, 0.224002", \
            "0.089659, 0.093689, 0.10443, 0.134933, 0.223994", \
            "0.089661, 0.093744, 0.10446, 0.134952, 0.224008", \
            "0.08989, 0.0939, 0.10469, 0.13518, 0.22414", \
            "0.09223, 0.09621, 0.10676, 0.13686, 0.22509" \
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
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.284667, 0.288848, 0.299563, 0.327777, 0.399122", \
            "0.292772, 0.296966, 0.307661, 0.335893, 0.407251", \
            "0.312877, 0.317055, 0.327767, 0.356, 0.427363", \
            "0.36711, 0.37128, 0.38194, 0.41009, 0.48135", \
            "0.46014, 0.46434, 0.47503, 0.50319, 0.5743" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000395, 0.00158, 0.00474, 0.0138, 0.0395" \
          );
          values ( \
            "0.089648, 0.093743, 0.10442, 0.134943, 0.224011", \
            "0.089668, 0.093714, 0.104443, 0.134946, 0.223983", \
            "0.089704, 0.093711, 0.104464, 0.134964, 0.223992", \
            "0.08991, 0.09395, 0.10468, 0.1352, 0.22415", \
            "0.09227, 0.09625, 0.10684, 0.13692, 0.22513" \
          );
        }
      }
    }
  }
}
