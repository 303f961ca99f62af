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
    area : 33.7824;
    cell_leakage_power : 1.23322;
    leakage_power () {
      value : 0.569509;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.03929;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.55854;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.76553;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 0.55854;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.76553;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.569509;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.03929;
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
      capacitance : 0.001138;
      rise_capacitance : 0.001138;
      fall_capacitance : 0.001107;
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
            "-0.017, -0.087", \
            "-0.184, -0.28" \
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
            "0.176, 0.366", \
            "0.258, 0.435" \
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
            "0.175, 0.289", \
            "0.323, 0.431" \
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
            "-0.104, -0.2", \
            "-0.195, -0.275" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001385;
      rise_capacitance : 0.001378;
      fall_capacitance : 0.001385;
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
            "-0.017, -0.087", \
            "-0.184, -0.28" \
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
            "0.176, 0.366", \
            "0.258, 0.435" \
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
            "0.175, 0.289", \
            "0.323, 0.431" \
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
            "-0.104, -0.2", \
            "-0.195, -0.275" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001392;
      rise_capacitance : 0.001392;
      fall_capacitance : 0.001358;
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
            "-0.008, -0.029", \
            "-0.185, -0.264" \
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
            "0.173, 0.342", \
            "0.253, 0.411" \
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
            "0.176, 0.263", \
            "0.324, 0.407" \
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
            "-0.105, -0.169", \
            "-0.197, -0.254" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001325;
      rise_capacitance : 0.001325;
      fall_capacitance : 0.001302;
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
            "-0.007, -0.028", \
            "-0.185, -0.264" \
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
            "0.172, 0.341", \
            "0.252, 0.41" \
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
            "0.177, 0.263", \
            "0.324, 0.407" \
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
            "-0.106, -0.169", \
            "-0.197, -0.254" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005962;
      rise_capacitance : 0.005705;
      fall_capacitance : 0.005962;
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
            "0.117642, 0.11528, 0.117979, 0.133959, 0.157325" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.046224, 0.045064, 0.043357, 0.042421, 0.042675" \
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
            "-0.000431, -0.000423, -0.000416, -0.000405, -0.00039" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.009571, 0.008865, 0.008247, 0.00797, 0.007853" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.06918;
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.095918, 0.09968, 0.108831, 0.134215, 0.206254", \
            "0.096324, 0.099702, 0.108523, 0.133793, 0.205794", \
            "0.098506, 0.10174, 0.110402, 0.135558, 0.207541", \
            "0.10868, 0.111853, 0.120392, 0.145378, 0.21726", \
            "0.128339, 0.131406, 0.139695, 0.164167, 0.235385" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.03165, 0.028227, 0.019151, -0.006777, -0.079808", \
            "0.031762, 0.028317, 0.01921, -0.006744, -0.07979", \
            "0.031917, 0.028452, 0.019312, -0.006682, -0.079761", \
            "0.032099, 0.028621, 0.019457, -0.00658, -0.079705", \
            "0.032263, 0.02878, 0.019601, -0.006466, -0.079633" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.098972, 0.10278, 0.112037, 0.137795, 0.210769", \
            "0.100124, 0.103551, 0.112497, 0.138182, 0.211165", \
            "0.103181, 0.106467, 0.115274, 0.140874, 0.213843", \
            "0.115324, 0.118524, 0.127133, 0.152335, 0.22484", \
            "0.137362, 0.140424, 0.148703, 0.173176, 0.244565" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.098715, 0.102523, 0.11178, 0.137538, 0.210511", \
            "0.099865, 0.103291, 0.112237, 0.137922, 0.210906", \
            "0.102926, 0.106212, 0.115019, 0.140619, 0.213587", \
            "0.115077, 0.118277, 0.126886, 0.152087, 0.224592", \
            "0.137119, 0.140181, 0.148461, 0.172933, 0.244324" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.098655, 0.102495, 0.111778, 0.137541, 0.21052", \
            "0.099742, 0.103172, 0.11212, 0.137807, 0.210792", \
            "0.102024, 0.105311, 0.11412, 0.139728, 0.212702", \
            "0.111003, 0.114215, 0.122855, 0.14813, 0.22074", \
            "0.127489, 0.130591, 0.138971, 0.163678, 0.235462" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.098919, 0.102764, 0.112052, 0.137816, 0.210794", \
            "0.100007, 0.103438, 0.112387, 0.138075, 0.21106", \
            "0.102278, 0.105564, 0.114374, 0.139981, 0.212955", \
            "0.111231, 0.114443, 0.123083, 0.148357, 0.220966", \
            "0.127691, 0.130794, 0.139173, 0.163879, 0.235664" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.16948, 0.172928, 0.181377, 0.202001, 0.248318", \
            "0.174399, 0.177846, 0.186287, 0.206897, 0.253213", \
            "0.195406, 0.198834, 0.207251, 0.227834, 0.274171", \
            "0.252188, 0.255754, 0.264434, 0.285383, 0.332049", \
            "0.335168, 0.338713, 0.347397, 0.368544, 0.415917" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.034293, 0.037956, 0.047654, 0.075219, 0.151604", \
            "0.043424, 0.047088, 0.056809, 0.08448, 0.161055", \
            "0.062097, 0.067153, 0.079382, 0.108624, 0.185232", \
            "0.074208, 0.082283, 0.101673, 0.14703, 0.239447", \
            "0.065577, 0.077327, 0.105407, 0.170487, 0.300977" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.056561, 0.059166, 0.065699, 0.082898, 0.128501", \
            "0.056592, 0.059204, 0.065751, 0.082965, 0.128544", \
            "0.056823, 0.059442, 0.066009, 0.083193, 0.128664", \
            "0.059544, 0.062179, 0.0687, 0.085545, 0.129849", \
            "0.061836, 0.064369, 0.070702, 0.087427, 0.13237" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.040456, 0.045203, 0.05776, 0.093496, 0.193344", \
            "0.041087, 0.045593, 0.057865, 0.093797, 0.193647", \
            "0.056387, 0.060231, 0.069634, 0.099167, 0.193856", \
            "0.088501, 0.093626, 0.106247, 0.137522, 0.215226", \
            "0.13116, 0.13795, 0.15455, 0.19493, 0.28378" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.171677, 0.175131, 0.183617, 0.204389, 0.251025", \
            "0.181732, 0.185185, 0.19367, 0.214442, 0.261091", \
            "0.21221, 0.215662, 0.224137, 0.244896, 0.291559", \
            "0.289781, 0.293189, 0.30157, 0.32218, 0.36872", \
            "0.40805, 0.41159, 0.42026, 0.44137, 0.48847" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.056503, 0.059084, 0.065555, 0.082565, 0.128044", \
            "0.056505, 0.059085, 0.065558, 0.082568, 0.12804", \
            "0.056534, 0.059123, 0.0656, 0.082622, 0.128067", \
            "0.057563, 0.060133, 0.066571, 0.083476, 0.1286", \
            "0.0651, 0.06751, 0.07354, 0.08933, 0.13225" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.171582, 0.175038, 0.183523, 0.204297, 0.250937", \
            "0.181626, 0.18508, 0.193566, 0.21434, 0.260992", \
            "0.212115, 0.215568, 0.224043, 0.244804, 0.29147", \
            "0.289706, 0.293114, 0.3015, 0.32211, 0.36865", \
            "0.40799, 0.41152, 0.4202, 0.44131, 0.4884" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.056506, 0.05909, 0.065558, 0.082571, 0.128052", \
            "0.056507, 0.059091, 0.065561, 0.082574, 0.128049", \
            "0.056538, 0.059127, 0.065605, 0.082628, 0.128076", \
            "0.057567, 0.060137, 0.066566, 0.083481, 0.12862", \
            "0.0651, 0.06751, 0.07353, 0.08934, 0.13225" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.175087, 0.178541, 0.187027, 0.207799, 0.254433", \
            "0.182704, 0.186158, 0.194643, 0.215416, 0.262064", \
            "0.204165, 0.207617, 0.216094, 0.236857, 0.28352", \
            "0.258558, 0.261998, 0.270451, 0.291155, 0.33778", \
            "0.33982, 0.34341, 0.35221, 0.37367, 0.42137" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.056504, 0.059086, 0.065553, 0.082563, 0.128038", \
            "0.056503, 0.059084, 0.065556, 0.082564, 0.128037", \
            "0.056532, 0.05912, 0.065594, 0.082611, 0.128059", \
            "0.058174, 0.060704, 0.067042, 0.083731, 0.128659", \
            "0.06415, 0.06669, 0.07297, 0.08927, 0.13273" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.175549, 0.179004, 0.187489, 0.208263, 0.254902", \
            "0.183172, 0.186628, 0.195113, 0.215888, 0.26254", \
            "0.204611, 0.208061, 0.216541, 0.237304, 0.28397", \
            "0.258926, 0.26237, 0.270824, 0.291532, 0.33817", \
            "0.3401, 0.34369, 0.3525, 0.37395, 0.42167" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.056504, 0.059087, 0.065553, 0.082567, 0.128046", \
            "0.056509, 0.059093, 0.06556, 0.082571, 0.128042", \
            "0.056537, 0.059121, 0.065601, 0.082618, 0.128063", \
            "0.058195, 0.060726, 0.067067, 0.083758, 0.12867", \
            "0.06417, 0.0667, 0.07298, 0.08931, 0.13277" \
          );
        }
      }
    }
  }
}
