library ("npp_dg_1__tt_025C_1v80") {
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
  cell ("npp_dg_1") {
    area : 18.768;
    cell_leakage_power : 0.486439;
    leakage_power () {
      value : 0.543647;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61348;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.554299;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.023759;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.554299;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.023759;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.554515;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.023759;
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
      capacitance : 0.000783;
      rise_capacitance : 0.00067;
      fall_capacitance : 0.000783;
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
            "-0.069, -0.143", \
            "-0.136, -0.211" \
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
            "0.103, 0.3", \
            "0.157, 0.339" \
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
            "0.089, 0.161", \
            "0.27, 0.307" \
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
            "-0.05, -0.106", \
            "-0.092, -0.145" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000913;
      rise_capacitance : 0.000814;
      fall_capacitance : 0.000913;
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
            "-0.068, -0.143", \
            "-0.136, -0.211" \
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
            "0.104, 0.3", \
            "0.157, 0.339" \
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
            "0.09, 0.161", \
            "0.27, 0.307" \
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
            "-0.05, -0.105", \
            "-0.091, -0.146" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003652;
      rise_capacitance : 0.003652;
      fall_capacitance : 0.00359;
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
            "0.038883, 0.038371, 0.038996, 0.043443, 0.051036" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.032435, 0.032034, 0.031723, 0.031712, 0.03225" \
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
            "-0.00298, -0.002979, -0.00298, -0.00298, -0.002979" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003454, 0.003292, 0.003211, 0.003174, 0.003155" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.110104;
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.036005, 0.041397, 0.05541, 0.095957, 0.211414", \
            "0.035955, 0.041287, 0.055283, 0.095873, 0.211369", \
            "0.036682, 0.042017, 0.056132, 0.096872, 0.212451", \
            "0.040558, 0.045868, 0.060027, 0.100821, 0.216412", \
            "0.047537, 0.052739, 0.066802, 0.10754, 0.223092" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "-0.000803, -0.006286, -0.020633, -0.061685, -0.177558", \
            "-0.000804, -0.006285, -0.02063, -0.061683, -0.177558", \
            "-0.000804, -0.006284, -0.02063, -0.061684, -0.177557", \
            "-0.000805, -0.006283, -0.020628, -0.061686, -0.177555", \
            "-0.000801, -0.006276, -0.020627, -0.06168, -0.177557" \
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.037874, 0.043444, 0.058009, 0.099205, 0.214564", \
            "0.038303, 0.043854, 0.058411, 0.099636, 0.215061", \
            "0.041073, 0.046532, 0.06102, 0.102291, 0.217905", \
            "0.047645, 0.052934, 0.067215, 0.108384, 0.22419", \
            "0.05742, 0.062534, 0.076547, 0.117457, 0.233271" \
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.037751, 0.043324, 0.057887, 0.099084, 0.214442", \
            "0.038177, 0.043727, 0.058285, 0.099506, 0.214933", \
            "0.040939, 0.046398, 0.060886, 0.102157, 0.217772", \
            "0.047507, 0.052795, 0.067076, 0.108245, 0.224051", \
            "0.057279, 0.062394, 0.076407, 0.117316, 0.23313" \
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.085003, 0.096893, 0.121781, 0.18331, 0.351743", \
            "0.093119, 0.104942, 0.129837, 0.191449, 0.359925", \
            "0.11303, 0.125234, 0.150525, 0.212413, 0.381017", \
            "0.14783, 0.162104, 0.189283, 0.252135, 0.420877", \
            "0.186871, 0.20389, 0.233426, 0.297701, 0.46688" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.020617, 0.033951, 0.069245, 0.169747, 0.451283", \
            "0.031398, 0.044844, 0.080233, 0.180814, 0.462353", \
            "0.047495, 0.069453, 0.109363, 0.20981, 0.491347", \
            "0.059932, 0.096286, 0.16015, 0.274917, 0.555897", \
            "0.057677, 0.112237, 0.205977, 0.368587, 0.663777" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.025557, 0.037158, 0.065902, 0.149541, 0.397215", \
            "0.025616, 0.037274, 0.065985, 0.149491, 0.397226", \
            "0.027365, 0.038515, 0.066475, 0.149618, 0.397075", \
            "0.029219, 0.040485, 0.067764, 0.149956, 0.397333", \
            "0.035573, 0.046254, 0.071299, 0.150407, 0.396351" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.016843, 0.034038, 0.080129, 0.213064, 0.586799", \
            "0.019292, 0.034583, 0.080262, 0.212963, 0.58675", \
            "0.032557, 0.048961, 0.085471, 0.213154, 0.5867", \
            "0.055543, 0.079296, 0.122522, 0.22659, 0.58662", \
            "0.0871, 0.12025, 0.17817, 0.28855, 0.59919" \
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.077698, 0.089843, 0.115429, 0.177705, 0.346033", \
            "0.087676, 0.099801, 0.125389, 0.187713, 0.356138", \
            "0.117066, 0.129153, 0.154724, 0.217138, 0.385812", \
            "0.16752, 0.180726, 0.207202, 0.27021, 0.43908", \
            "0.2259, 0.24082, 0.2687, 0.3321, 0.50147" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.025485, 0.03692, 0.065476, 0.149316, 0.396969", \
            "0.025499, 0.036954, 0.065482, 0.149221, 0.397188", \
            "0.026227, 0.037473, 0.065743, 0.149325, 0.39721", \
            "0.032412, 0.042519, 0.068739, 0.150423, 0.397247", \
            "0.04048, 0.04979, 0.07332, 0.15217, 0.39806" \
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.077771, 0.089914, 0.115498, 0.177773, 0.346101", \
            "0.087731, 0.099867, 0.125452, 0.187769, 0.3562", \
            "0.117124, 0.129215, 0.154778, 0.217193, 0.385858", \
            "0.167578, 0.180773, 0.207255, 0.270264, 0.43914", \
            "0.22595, 0.24087, 0.26875, 0.33215, 0.50153" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.02548, 0.036922, 0.065453, 0.149235, 0.396941", \
            "0.025527, 0.036937, 0.065497, 0.149288, 0.396877", \
            "0.026224, 0.037451, 0.065708, 0.149317, 0.397176", \
            "0.032413, 0.04246, 0.068734, 0.150419, 0.397241", \
            "0.04047, 0.04977, 0.07331, 0.15217, 0.39807" \
          );
        }
      }
    }
  }
}
