library ("npp_dg_1__ss_075C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dg_1.spice";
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
  cell ("npp_dg_1") {
    area : 28.152;
    cell_leakage_power : 1.39827;
    leakage_power () {
      value : 1.23768;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 6.01299;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.25803;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.0538;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.25803;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.0538;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.25803;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.0538;
      when : "A_N&B_N&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "A_N|B_N";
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
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001246;
      rise_capacitance : 0.001246;
      fall_capacitance : 0.001214;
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
            "-0.006, -0.029", \
            "-0.174, -0.027" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.152, 0.33", \
            "0.241, 0.413" \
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
            "0.153, 0.263", \
            "0.333, 0.416" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.091, -0.179", \
            "-0.182, -0.255" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.00136;
      rise_capacitance : 0.00136;
      fall_capacitance : 0.001331;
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
            "-0.006, -0.029", \
            "-0.174, -0.026" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.152, 0.33", \
            "0.241, 0.413" \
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
            "0.153, 0.263", \
            "0.333, 0.416" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.091, -0.179", \
            "-0.182, -0.255" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005205;
      rise_capacitance : 0.005055;
      fall_capacitance : 0.005205;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A_N|B_N";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.081439, 0.080273, 0.085053, 0.101495, 0.123431" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.040628, 0.03971, 0.038621, 0.038133, 0.038411" \
          );
        }
      }
      internal_power () {
        when : "!(A_N|B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.002514, -0.002509, -0.002504, -0.002496, -0.002484" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008577, 0.007999, 0.007369, 0.007041, 0.006902" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.04752;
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.073695, 0.07603, 0.082177, 0.099662, 0.149252", \
            "0.073554, 0.075849, 0.081947, 0.099396, 0.148988", \
            "0.07558, 0.077857, 0.083932, 0.101377, 0.151019", \
            "0.084178, 0.086434, 0.092469, 0.109875, 0.159507", \
            "0.099044, 0.101245, 0.107156, 0.124325, 0.173674" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.027131, 0.024777, 0.018527, 0.000722, -0.049495", \
            "0.027207, 0.024842, 0.018575, 0.000751, -0.049481", \
            "0.027315, 0.02494, 0.018654, 0.000803, -0.049452", \
            "0.027443, 0.025062, 0.018764, 0.000887, -0.0494", \
            "0.027561, 0.025177, 0.018872, 0.00098, -0.049336" \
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.076861, 0.079267, 0.085605, 0.103596, 0.154082", \
            "0.077267, 0.079636, 0.085933, 0.103899, 0.154398", \
            "0.079733, 0.082079, 0.088335, 0.106245, 0.156758", \
            "0.088712, 0.091001, 0.097128, 0.114797, 0.165077", \
            "0.103246, 0.105465, 0.111423, 0.128731, 0.178496" \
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.076731, 0.079137, 0.085474, 0.103465, 0.15395", \
            "0.077137, 0.079506, 0.085803, 0.103768, 0.154267", \
            "0.079607, 0.081953, 0.088208, 0.106119, 0.156632", \
            "0.088591, 0.090881, 0.097007, 0.114676, 0.164956", \
            "0.10313, 0.105349, 0.111307, 0.128615, 0.178379" \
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.140772, 0.143534, 0.150514, 0.168605, 0.213199", \
            "0.148583, 0.151343, 0.158319, 0.176412, 0.221029", \
            "0.17564, 0.178406, 0.185399, 0.203541, 0.248242", \
            "0.238555, 0.241412, 0.248606, 0.267267, 0.312385", \
            "0.323283, 0.326301, 0.333831, 0.352963, 0.398863" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.036132, 0.039399, 0.048067, 0.072682, 0.141104", \
            "0.045895, 0.049169, 0.057861, 0.08256, 0.151133", \
            "0.067337, 0.071717, 0.082457, 0.108474, 0.177043", \
            "0.086073, 0.093066, 0.110111, 0.150635, 0.234657", \
            "0.088007, 0.098207, 0.122937, 0.181207, 0.300167" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.052917, 0.055549, 0.062407, 0.081372, 0.13475", \
            "0.053004, 0.055632, 0.062492, 0.08144, 0.134778", \
            "0.053446, 0.056062, 0.062869, 0.081694, 0.13488", \
            "0.056284, 0.058853, 0.065496, 0.083813, 0.136108", \
            "0.059989, 0.062395, 0.06867, 0.08622, 0.137619" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.045361, 0.049612, 0.06092, 0.093206, 0.184048", \
            "0.04589, 0.049945, 0.061061, 0.09348, 0.184316", \
            "0.060916, 0.063891, 0.072324, 0.098914, 0.184484", \
            "0.093864, 0.09813, 0.108894, 0.13648, 0.206657", \
            "0.13827, 0.14376, 0.15756, 0.19253, 0.27317" \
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.144697, 0.147509, 0.154619, 0.173041, 0.218132", \
            "0.155435, 0.158247, 0.165357, 0.183781, 0.228895", \
            "0.186231, 0.189036, 0.196135, 0.214548, 0.259702", \
            "0.25734, 0.260155, 0.267265, 0.285669, 0.33081", \
            "0.3556, 0.3586, 0.36614, 0.38537, 0.43146" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.05259, 0.055175, 0.061943, 0.080757, 0.134218", \
            "0.052597, 0.055185, 0.061945, 0.080761, 0.134214", \
            "0.052687, 0.055274, 0.062039, 0.080837, 0.13424", \
            "0.055252, 0.057725, 0.064186, 0.082329, 0.134862", \
            "0.06267, 0.06504, 0.07122, 0.08836, 0.13866" \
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.144629, 0.147441, 0.154552, 0.172977, 0.218071", \
            "0.155359, 0.158171, 0.165282, 0.183708, 0.228825", \
            "0.18616, 0.188966, 0.196065, 0.21448, 0.259637", \
            "0.257278, 0.260093, 0.267203, 0.285609, 0.33075", \
            "0.35554, 0.35855, 0.36609, 0.38532, 0.43141" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.052593, 0.055179, 0.061948, 0.080762, 0.134225", \
            "0.052601, 0.055191, 0.06195, 0.080768, 0.134222", \
            "0.052691, 0.055281, 0.062044, 0.080843, 0.134248", \
            "0.055256, 0.05773, 0.064192, 0.082333, 0.134874", \
            "0.06267, 0.06505, 0.07122, 0.08836, 0.13866" \
          );
        }
      }
    }
  }
}
