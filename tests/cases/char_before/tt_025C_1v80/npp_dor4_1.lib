library ("npp_dor4_1__tt_025C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dor4_1.spice";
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
  cell ("npp_dor4_1") {
    area : 31.9056;
    cell_leakage_power : 0.382723;
    leakage_power () {
      value : 0.5549;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 2.69784;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&A3&A4&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "A1|A2|A3|A4";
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
    pin ("A1") {
      direction : "input";
      capacitance : 0.001142;
      rise_capacitance : 0.001142;
      fall_capacitance : 0.001121;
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
            "-0.011, -0.067", \
            "0.007, -0.249" \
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
            "0.136, 0.318", \
            "0.215, 0.389" \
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
            "0.138, 0.246", \
            "0.322, 0.397" \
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
            "-0.082, -0.165", \
            "-0.17, -0.246" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001243;
      rise_capacitance : 0.001243;
      fall_capacitance : 0.001224;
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
            "-0.011, -0.067", \
            "0.007, -0.249" \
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
            "0.136, 0.319", \
            "0.215, 0.389" \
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
            "0.138, 0.246", \
            "0.322, 0.396" \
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
            "-0.082, -0.165", \
            "-0.17, -0.246" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001163;
      rise_capacitance : 0.001163;
      fall_capacitance : 0.001141;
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
            "-0.011, -0.067", \
            "0.007, -0.249" \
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
            "0.136, 0.318", \
            "0.215, 0.389" \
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
            "0.138, 0.246", \
            "0.322, 0.397" \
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
            "-0.082, -0.165", \
            "-0.17, -0.247" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.001266;
      rise_capacitance : 0.001266;
      fall_capacitance : 0.001246;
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
            "-0.011, -0.067", \
            "0.009, -0.249" \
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
            "0.136, 0.318", \
            "0.215, 0.389" \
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
            "0.138, 0.246", \
            "0.322, 0.397" \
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
            "-0.082, -0.165", \
            "-0.17, -0.247" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005145;
      rise_capacitance : 0.004984;
      fall_capacitance : 0.005145;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A1|A2|A3|A4";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.083574, 0.082489, 0.089346, 0.107192, 0.128304" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.039257, 0.038306, 0.03734, 0.037017, 0.037505" \
          );
        }
      }
      internal_power () {
        when : "!(A1|A2|A3|A4)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.001111, -0.001105, -0.0011, -0.001093, -0.001085" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008392, 0.007673, 0.007075, 0.006806, 0.006689" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.072796;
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.07292, 0.076458, 0.085851, 0.112725, 0.188762", \
            "0.072814, 0.076322, 0.08567, 0.112507, 0.188555", \
            "0.075453, 0.078939, 0.088266, 0.115139, 0.191289", \
            "0.085428, 0.088861, 0.098094, 0.124866, 0.200965", \
            "0.102134, 0.105473, 0.114496, 0.140903, 0.216621" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.027207, 0.023592, 0.014005, -0.013337, -0.090135", \
            "0.027273, 0.023647, 0.014043, -0.013315, -0.090123", \
            "0.027373, 0.023735, 0.014111, -0.013272, -0.090103", \
            "0.027498, 0.023852, 0.014211, -0.013202, -0.090064", \
            "0.027614, 0.023964, 0.014313, -0.013122, -0.090013" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.076002, 0.079623, 0.089257, 0.116791, 0.193854", \
            "0.076467, 0.080069, 0.089681, 0.117198, 0.194288", \
            "0.079753, 0.083323, 0.092872, 0.120314, 0.197434", \
            "0.09067, 0.094136, 0.103459, 0.13051, 0.207305", \
            "0.107565, 0.110918, 0.119978, 0.146497, 0.222615" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.075878, 0.079499, 0.089132, 0.116666, 0.193728", \
            "0.076345, 0.079948, 0.089559, 0.117077, 0.194165", \
            "0.07964, 0.08321, 0.092759, 0.1202, 0.197321", \
            "0.090565, 0.094031, 0.103354, 0.130404, 0.207199", \
            "0.107464, 0.110817, 0.119877, 0.146396, 0.222513" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.076014, 0.079635, 0.089268, 0.116803, 0.193865", \
            "0.076477, 0.080079, 0.089691, 0.117208, 0.194297", \
            "0.079761, 0.083331, 0.09288, 0.120322, 0.197443", \
            "0.090676, 0.094142, 0.103465, 0.130516, 0.207312", \
            "0.10757, 0.110924, 0.119984, 0.146503, 0.222621" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.075871, 0.079493, 0.089126, 0.116661, 0.193723", \
            "0.076334, 0.079936, 0.089548, 0.117065, 0.194154", \
            "0.07962, 0.08319, 0.09274, 0.120181, 0.197303", \
            "0.09054, 0.094006, 0.103329, 0.130379, 0.207175", \
            "0.107437, 0.11079, 0.11985, 0.146369, 0.222487" \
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.123149, 0.126842, 0.136026, 0.159548, 0.21796", \
            "0.13042, 0.134104, 0.143276, 0.166792, 0.225223", \
            "0.156069, 0.159759, 0.168953, 0.192542, 0.251068", \
            "0.212544, 0.216346, 0.225767, 0.249719, 0.30873", \
            "0.285584, 0.28957, 0.299338, 0.323823, 0.383134" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.028201, 0.032053, 0.042266, 0.071121, 0.150347", \
            "0.037391, 0.041223, 0.051438, 0.08038, 0.159755", \
            "0.053018, 0.058918, 0.072846, 0.104621, 0.183971", \
            "0.059632, 0.069123, 0.091356, 0.141166, 0.238417", \
            "0.044307, 0.058197, 0.090537, 0.162207, 0.299787" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.046388, 0.050002, 0.059402, 0.085685, 0.16212", \
            "0.046468, 0.050088, 0.059488, 0.085747, 0.162142", \
            "0.047007, 0.050589, 0.059902, 0.085975, 0.162208", \
            "0.049093, 0.052663, 0.061946, 0.087686, 0.163118", \
            "0.052679, 0.056022, 0.064652, 0.089155, 0.163738" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.034046, 0.039014, 0.052206, 0.089727, 0.194497", \
            "0.035466, 0.039967, 0.052456, 0.089962, 0.194708", \
            "0.05195, 0.056094, 0.066181, 0.096258, 0.194872", \
            "0.082966, 0.088568, 0.10225, 0.135639, 0.217192", \
            "0.12435, 0.13174, 0.14975, 0.19301, 0.28684" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.128408, 0.13215, 0.141481, 0.165385, 0.224346", \
            "0.138852, 0.14259, 0.15192, 0.175823, 0.23481", \
            "0.169557, 0.173282, 0.182584, 0.20646, 0.265485", \
            "0.238145, 0.241906, 0.251259, 0.275125, 0.33404", \
            "0.32904, 0.33304, 0.34289, 0.36756, 0.42703" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.046205, 0.049775, 0.059077, 0.08524, 0.161812", \
            "0.046203, 0.049778, 0.05908, 0.085248, 0.161808", \
            "0.046302, 0.049878, 0.059184, 0.085326, 0.161833", \
            "0.04952, 0.052902, 0.061723, 0.086875, 0.162324", \
            "0.05629, 0.05961, 0.06806, 0.0919, 0.1649" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.128302, 0.132045, 0.141376, 0.165283, 0.224246", \
            "0.138745, 0.142484, 0.151816, 0.17572, 0.23471", \
            "0.169462, 0.173186, 0.182491, 0.206368, 0.265396", \
            "0.23806, 0.241821, 0.251174, 0.275042, 0.33396", \
            "0.32896, 0.33296, 0.34281, 0.36749, 0.42695" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.046208, 0.04978, 0.059082, 0.085247, 0.161817", \
            "0.04621, 0.049783, 0.059087, 0.085253, 0.161814", \
            "0.046306, 0.049884, 0.059192, 0.085332, 0.161838", \
            "0.049522, 0.052903, 0.061728, 0.086881, 0.162329", \
            "0.0563, 0.0596, 0.06806, 0.0919, 0.16491" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.128437, 0.132179, 0.141511, 0.165417, 0.224381", \
            "0.138876, 0.142615, 0.151946, 0.175851, 0.234841", \
            "0.169578, 0.173303, 0.182606, 0.206485, 0.265512", \
            "0.238163, 0.241924, 0.251278, 0.275148, 0.33406", \
            "0.32905, 0.33306, 0.3429, 0.36758, 0.42705" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.046209, 0.04978, 0.059082, 0.085247, 0.161817", \
            "0.046207, 0.049782, 0.059084, 0.085254, 0.161814", \
            "0.046306, 0.049881, 0.059189, 0.085332, 0.161838", \
            "0.049526, 0.052908, 0.06173, 0.086888, 0.162334", \
            "0.05629, 0.05961, 0.06807, 0.0919, 0.16492" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.128401, 0.132144, 0.141476, 0.165382, 0.224346", \
            "0.138837, 0.142575, 0.151906, 0.175812, 0.234801", \
            "0.169543, 0.173268, 0.182571, 0.206449, 0.265477", \
            "0.238134, 0.241895, 0.251249, 0.275118, 0.33404", \
            "0.32903, 0.33303, 0.34288, 0.36756, 0.42702" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.046209, 0.04978, 0.059083, 0.085246, 0.161818", \
            "0.046207, 0.049782, 0.059085, 0.085254, 0.161814", \
            "0.046306, 0.049883, 0.059189, 0.085332, 0.161838", \
            "0.049526, 0.052907, 0.06173, 0.086888, 0.162333", \
            "0.0563, 0.05961, 0.06807, 0.09191, 0.16491" \
          );
        }
      }
    }
  }
}
