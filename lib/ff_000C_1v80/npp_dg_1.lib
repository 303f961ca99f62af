library ("npp_dg_1__ff_000C_1v80") {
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
  cell ("npp_dg_1") {
    area : 28.152;
    cell_leakage_power : 1.17863;
    leakage_power () {
      value : 1.33233;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98363;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.034484;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.034484;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.034484;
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
      capacitance : 0.00116;
      rise_capacitance : 0.00116;
      fall_capacitance : 0.001128;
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
            "-0.005, -0.012", \
            "0.01, 0.014" \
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
            "0.133, 0.301", \
            "0.226, 0.378" \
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
            "0.138, 0.209", \
            "0.311, 0.364" \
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
            "-0.081, -0.143", \
            "-0.175, -0.232" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001279;
      rise_capacitance : 0.001279;
      fall_capacitance : 0.001251;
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
            "-0.006, -0.012", \
            "0.01, 0.016" \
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
            "0.134, 0.301", \
            "0.226, 0.378" \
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
            "0.139, 0.209", \
            "0.311, 0.364" \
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
            "-0.08, -0.143", \
            "-0.175, -0.232" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004807;
      rise_capacitance : 0.004739;
      fall_capacitance : 0.004807;
      clock : "true";
      min_pulse_width_high : 0.42;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A_N|B_N";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.069905, 0.069265, 0.077233, 0.096893, 0.121265" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037335, 0.036613, 0.036097, 0.03634, 0.038047" \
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
            "-0.003179, -0.003179, -0.003177, -0.003171, -0.003168" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007814, 0.007077, 0.006506, 0.006251, 0.006138" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.074917;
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.062665, 0.066307, 0.075936, 0.10347, 0.181616", \
            "0.062893, 0.066506, 0.076088, 0.10358, 0.181738", \
            "0.066913, 0.070504, 0.080067, 0.107605, 0.18586", \
            "0.079179, 0.082734, 0.092247, 0.119747, 0.198009", \
            "0.098739, 0.102226, 0.1116, 0.138866, 0.216857" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.020695, 0.016975, 0.007129, -0.020956, -0.099998", \
            "0.020717, 0.016993, 0.007142, -0.020947, -0.099996", \
            "0.020756, 0.017027, 0.00717, -0.020932, -0.099985", \
            "0.020808, 0.017076, 0.007213, -0.020903, -0.09997", \
            "0.020854, 0.017124, 0.007251, -0.02087, -0.099947" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.065688, 0.069417, 0.079308, 0.107543, 0.186768", \
            "0.066259, 0.069973, 0.079842, 0.10806, 0.187309", \
            "0.069847, 0.073532, 0.083337, 0.111476, 0.190736", \
            "0.079688, 0.083305, 0.092972, 0.120873, 0.19996", \
            "0.095087, 0.09863, 0.108136, 0.13572, 0.214404" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.06556, 0.069288, 0.079177, 0.107414, 0.186638", \
            "0.066129, 0.069845, 0.079714, 0.10793, 0.18718", \
            "0.069719, 0.073406, 0.083211, 0.11135, 0.190612", \
            "0.079564, 0.083181, 0.092848, 0.120751, 0.199831", \
            "0.094965, 0.098511, 0.108015, 0.1356, 0.214305" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.135556, 0.141309, 0.156004, 0.195824, 0.306161", \
            "0.144389, 0.150124, 0.164774, 0.20457, 0.314928", \
            "0.174273, 0.180015, 0.194672, 0.234561, 0.345037", \
            "0.238938, 0.244695, 0.25952, 0.299601, 0.410039", \
            "0.324423, 0.330368, 0.345393, 0.385566, 0.49569" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.02491, 0.028644, 0.038456, 0.066153, 0.143674", \
            "0.035347, 0.039052, 0.048849, 0.076589, 0.154185", \
            "0.053642, 0.059631, 0.073437, 0.104145, 0.181499", \
            "0.06848, 0.078242, 0.100511, 0.149167, 0.243367", \
            "0.068557, 0.083067, 0.115877, 0.186477, 0.320387" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.061084, 0.067965, 0.086376, 0.140643, 0.300297", \
            "0.061174, 0.068052, 0.08644, 0.140722, 0.300268", \
            "0.061813, 0.068641, 0.086845, 0.140883, 0.30036", \
            "0.063547, 0.070176, 0.088001, 0.141442, 0.30049", \
            "0.06527, 0.071541, 0.088567, 0.140931, 0.299649" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.029228, 0.034066, 0.046852, 0.083559, 0.186735", \
            "0.031133, 0.035384, 0.047288, 0.083722, 0.186875", \
            "0.048043, 0.052013, 0.061601, 0.090394, 0.186965", \
            "0.079407, 0.084864, 0.098162, 0.130266, 0.208479", \
            "0.1217, 0.12902, 0.14674, 0.18891, 0.27788" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.13602, 0.141878, 0.156866, 0.197503, 0.309167", \
            "0.144023, 0.149859, 0.164838, 0.205475, 0.317167", \
            "0.167035, 0.172852, 0.187777, 0.228351, 0.340073", \
            "0.214521, 0.220347, 0.235252, 0.275659, 0.38709", \
            "0.27525, 0.28117, 0.29616, 0.33649, 0.44751" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.060886, 0.067768, 0.086093, 0.140399, 0.300299", \
            "0.060925, 0.067771, 0.086095, 0.14036, 0.300164", \
            "0.061064, 0.067916, 0.086223, 0.140446, 0.300228", \
            "0.063327, 0.069936, 0.087815, 0.141284, 0.30035", \
            "0.06716, 0.07353, 0.09074, 0.14306, 0.30087" \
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
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.135997, 0.141852, 0.156834, 0.197476, 0.309129", \
            "0.14399, 0.149823, 0.164801, 0.205443, 0.317136", \
            "0.166982, 0.172835, 0.18775, 0.228318, 0.340041", \
            "0.21449, 0.220318, 0.235221, 0.275636, 0.38707", \
            "0.27522, 0.28114, 0.29614, 0.33646, 0.44747" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000749, 0.003, 0.00899, 0.0262, 0.0749" \
          );
          values ( \
            "0.06091, 0.067745, 0.086098, 0.140374, 0.300145", \
            "0.060931, 0.067778, 0.086095, 0.14036, 0.300149", \
            "0.061079, 0.067938, 0.086243, 0.140451, 0.30016", \
            "0.063319, 0.069942, 0.087836, 0.141253, 0.30029", \
            "0.06715, 0.07354, 0.09076, 0.14306, 0.30098" \
          );
        }
      }
    }
  }
}
