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
    cell_leakage_power : 1.17925;
    leakage_power () {
      value : 1.33239;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98511;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.3377;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.034484;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.3377;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.034484;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.3377;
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
      capacitance : 0.001282;
      rise_capacitance : 0.001282;
      fall_capacitance : 0.001244;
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
            "-0.004, 0", \
            "0.016, 0.026" \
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
            "0.121, 0.29", \
            "0.206, 0.358" \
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
            "0.125, 0.19", \
            "0.3, 0.343" \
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
            "-0.073, -0.127", \
            "-0.153, -0.202" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001393;
      rise_capacitance : 0.001393;
      fall_capacitance : 0.001361;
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
            "-0.003, 0", \
            "0.016, 0.026" \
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
            "0.122, 0.29", \
            "0.206, 0.358" \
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
            "0.124, 0.19", \
            "0.3, 0.343" \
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
            "-0.072, -0.127", \
            "-0.153, -0.202" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004857;
      rise_capacitance : 0.004777;
      fall_capacitance : 0.004857;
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
            "0.064816, 0.064275, 0.071838, 0.089663, 0.11443" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037608, 0.036795, 0.036284, 0.036587, 0.038381" \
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
            "-0.003, -0.002997, -0.002998, -0.002995, -0.002986" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007878, 0.00714, 0.00657, 0.006317, 0.0062" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.07499;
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.061199, 0.064825, 0.074442, 0.101927, 0.180271", \
            "0.061438, 0.065038, 0.074609, 0.102071, 0.180448", \
            "0.065348, 0.068942, 0.078534, 0.106089, 0.184586", \
            "0.076743, 0.080312, 0.08986, 0.117381, 0.19586", \
            "0.094867, 0.098368, 0.107786, 0.1351, 0.213344" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.020931, 0.017215, 0.007359, -0.020701, -0.099898", \
            "0.020956, 0.017235, 0.007372, -0.020694, -0.099895", \
            "0.021001, 0.017275, 0.007402, -0.020676, -0.099885", \
            "0.021058, 0.017329, 0.007449, -0.020642, -0.099866", \
            "0.021114, 0.017383, 0.0075, -0.020603, -0.099842" \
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.06434, 0.068079, 0.078006, 0.106245, 0.185619", \
            "0.064946, 0.068674, 0.07858, 0.106804, 0.186215", \
            "0.068541, 0.072236, 0.082081, 0.110238, 0.189676", \
            "0.077745, 0.081373, 0.091083, 0.119016, 0.198315", \
            "0.09201, 0.095567, 0.105122, 0.132755, 0.211704" \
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.064211, 0.067949, 0.077875, 0.106114, 0.18549", \
            "0.064819, 0.068545, 0.078454, 0.106676, 0.186087", \
            "0.068416, 0.072112, 0.081957, 0.11011, 0.189554", \
            "0.077625, 0.081254, 0.090965, 0.1189, 0.198186", \
            "0.091894, 0.095452, 0.105006, 0.13264, 0.211564" \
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.12362, 0.12923, 0.143697, 0.183213, 0.293773", \
            "0.132385, 0.137992, 0.152425, 0.191932, 0.302524", \
            "0.16091, 0.166532, 0.181027, 0.220686, 0.331441", \
            "0.217531, 0.22327, 0.237896, 0.277729, 0.388477", \
            "0.288693, 0.294569, 0.309453, 0.349417, 0.46008" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.024937, 0.028676, 0.038521, 0.066243, 0.143973", \
            "0.035356, 0.039071, 0.048899, 0.076664, 0.154468", \
            "0.053644, 0.059637, 0.073473, 0.104179, 0.181745", \
            "0.068475, 0.078239, 0.100554, 0.149184, 0.243557", \
            "0.068567, 0.083057, 0.115917, 0.186497, 0.320637" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.059215, 0.066155, 0.084804, 0.139637, 0.300316", \
            "0.059325, 0.066282, 0.08491, 0.139687, 0.300296", \
            "0.060104, 0.06695, 0.085366, 0.139865, 0.300367", \
            "0.061145, 0.067928, 0.086095, 0.140026, 0.300498", \
            "0.063223, 0.06952, 0.08661, 0.139253, 0.299127" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.029296, 0.034122, 0.046966, 0.083643, 0.186984", \
            "0.031198, 0.035439, 0.047371, 0.083816, 0.187111", \
            "0.048056, 0.052027, 0.061671, 0.090385, 0.1872", \
            "0.079436, 0.084896, 0.098182, 0.130295, 0.208695", \
            "0.12176, 0.12906, 0.14679, 0.18891, 0.27817" \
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.124689, 0.130436, 0.14525, 0.185656, 0.297488", \
            "0.132646, 0.138423, 0.153216, 0.193622, 0.305491", \
            "0.15478, 0.160508, 0.175272, 0.215608, 0.327542", \
            "0.196912, 0.202671, 0.217408, 0.25764, 0.36933", \
            "0.24746, 0.25328, 0.26814, 0.30822, 0.4195" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.058994, 0.065936, 0.084515, 0.139345, 0.300154", \
            "0.058996, 0.065945, 0.084535, 0.139349, 0.300223", \
            "0.059189, 0.066128, 0.08469, 0.139417, 0.300275", \
            "0.061688, 0.068378, 0.086438, 0.140278, 0.300394", \
            "0.0656, 0.07196, 0.08934, 0.14194, 0.3009" \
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.124627, 0.13039, 0.145204, 0.185608, 0.297445", \
            "0.132597, 0.138365, 0.153165, 0.193562, 0.305433", \
            "0.154724, 0.160463, 0.175215, 0.21556, 0.327481", \
            "0.196869, 0.202624, 0.217369, 0.257589, 0.36928", \
            "0.24741, 0.25324, 0.2681, 0.30819, 0.41946" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.058985, 0.06592, 0.084524, 0.139325, 0.300128", \
            "0.059007, 0.065948, 0.084529, 0.139327, 0.300229", \
            "0.0592, 0.066132, 0.084667, 0.139414, 0.300247", \
            "0.061692, 0.068381, 0.086439, 0.140339, 0.300371", \
            "0.06558, 0.07196, 0.08934, 0.14194, 0.30094" \
          );
        }
      }
    }
  }
}
