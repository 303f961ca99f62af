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
    cell_leakage_power : 1.07446;
    leakage_power () {
      value : 1.21174;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.61656;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.22062;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.035188;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.22062;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.035188;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.22062;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.035188;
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
      capacitance : 0.001243;
      rise_capacitance : 0.001243;
      fall_capacitance : 0.001207;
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
            "-0.004, -0.006", \
            "-0.021, -0.041" \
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
            "0.187, 0.348", \
            "0.299, 0.451" \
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
            "0.198, 0.286", \
            "0.353, 0.433" \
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
            "-0.123, -0.207", \
            "-0.247, -0.327" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001354;
      rise_capacitance : 0.001354;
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
            "-0.003, -0.004", \
            "-0.021, -0.041" \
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
            "0.188, 0.348", \
            "0.301, 0.451" \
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
            "0.199, 0.286", \
            "0.353, 0.433" \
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
            "-0.122, -0.207", \
            "-0.247, -0.327" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00478;
      rise_capacitance : 0.004711;
      fall_capacitance : 0.00478;
      clock : "true";
      min_pulse_width_high : 0.421;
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
            "0.072763, 0.07181, 0.076432, 0.09527, 0.119994" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037624, 0.037064, 0.03641, 0.035997, 0.036222" \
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
            "-0.002639, -0.002636, -0.002635, -0.002628, -0.002624" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007869, 0.007339, 0.006706, 0.006352, 0.006202" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.039984;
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.066613, 0.068615, 0.073846, 0.08864, 0.130288", \
            "0.066696, 0.068633, 0.073778, 0.0885, 0.130128", \
            "0.069033, 0.070952, 0.076059, 0.090738, 0.132365", \
            "0.079042, 0.080951, 0.08605, 0.100758, 0.142464", \
            "0.096487, 0.098373, 0.103421, 0.11804, 0.159665" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.023008, 0.021045, 0.015786, 0.000745, -0.041513", \
            "0.023062, 0.021083, 0.015823, 0.000775, -0.041505", \
            "0.023128, 0.021144, 0.015876, 0.000812, -0.041484", \
            "0.02321, 0.021222, 0.015947, 0.000869, -0.041448", \
            "0.023287, 0.021296, 0.016017, 0.000927, -0.041406" \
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.069728, 0.071785, 0.077169, 0.092394, 0.134905", \
            "0.07023, 0.072224, 0.077526, 0.092684, 0.135186", \
            "0.072319, 0.074291, 0.079554, 0.09466, 0.137149", \
            "0.07987, 0.081821, 0.087024, 0.102017, 0.144401", \
            "0.092835, 0.094753, 0.099884, 0.114719, 0.156875" \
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.069598, 0.071655, 0.07704, 0.092263, 0.134776", \
            "0.070102, 0.072095, 0.077397, 0.092556, 0.135056", \
            "0.072193, 0.074169, 0.079429, 0.094533, 0.137025", \
            "0.079753, 0.081704, 0.086908, 0.1019, 0.144284", \
            "0.092722, 0.094641, 0.099773, 0.114607, 0.156762" \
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.192509, 0.196256, 0.205868, 0.231809, 0.300061", \
            "0.201765, 0.205483, 0.215116, 0.24104, 0.309323", \
            "0.233758, 0.237467, 0.247082, 0.273035, 0.341362", \
            "0.316988, 0.320736, 0.330426, 0.356519, 0.425035", \
            "0.445266, 0.449109, 0.45894, 0.4853, 0.55406" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.038648, 0.041894, 0.05048, 0.074763, 0.141957", \
            "0.0497, 0.05296, 0.061569, 0.085916, 0.153231", \
            "0.076375, 0.080435, 0.090403, 0.115093, 0.182371", \
            "0.107988, 0.114592, 0.130681, 0.168877, 0.247847", \
            "0.129607, 0.139407, 0.163167, 0.218997, 0.332367" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.076598, 0.080808, 0.091951, 0.124097, 0.217889", \
            "0.07666, 0.080872, 0.091991, 0.124173, 0.217944", \
            "0.076952, 0.081116, 0.09224, 0.124295, 0.217979", \
            "0.078392, 0.082452, 0.09332, 0.124935, 0.218198", \
            "0.080177, 0.084168, 0.094936, 0.126264, 0.21883" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.049097, 0.053247, 0.064378, 0.096091, 0.185382", \
            "0.049327, 0.053431, 0.064537, 0.096348, 0.185548", \
            "0.062477, 0.065472, 0.073823, 0.100501, 0.185471", \
            "0.098285, 0.102056, 0.111646, 0.136981, 0.204711", \
            "0.14718, 0.15204, 0.1644, 0.19641, 0.27074" \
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.193848, 0.197643, 0.20747, 0.23396, 0.3033", \
            "0.203165, 0.206967, 0.216811, 0.243283, 0.312667", \
            "0.228499, 0.232308, 0.242112, 0.26858, 0.338008", \
            "0.29015, 0.293924, 0.30368, 0.33006, 0.39939", \
            "0.38305, 0.38691, 0.39681, 0.42342, 0.49283" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.076264, 0.080422, 0.091505, 0.123571, 0.217474", \
            "0.07628, 0.080442, 0.091494, 0.123569, 0.217488", \
            "0.076325, 0.0805, 0.091576, 0.123619, 0.217468", \
            "0.077185, 0.08127, 0.09221, 0.124047, 0.217664", \
            "0.08092, 0.08497, 0.09565, 0.12675, 0.21903" \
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.193776, 0.197573, 0.207404, 0.233893, 0.303237", \
            "0.203077, 0.206876, 0.216701, 0.243199, 0.312574", \
            "0.228407, 0.232216, 0.24202, 0.268495, 0.33792", \
            "0.290081, 0.293845, 0.30361, 0.32999, 0.39933", \
            "0.38298, 0.38683, 0.39675, 0.42336, 0.49277" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.076268, 0.08043, 0.091504, 0.12357, 0.217429", \
            "0.076289, 0.080445, 0.091515, 0.123569, 0.217483", \
            "0.076333, 0.080501, 0.091564, 0.12364, 0.217488", \
            "0.077171, 0.081305, 0.092216, 0.124057, 0.21767", \
            "0.08092, 0.08492, 0.09567, 0.12676, 0.21906" \
          );
        }
      }
    }
  }
}
