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
    cell_leakage_power : 1.52245;
    leakage_power () {
      value : 1.34475;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 6.63457;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.35605;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.044032;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.35605;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.044032;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.35605;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.044032;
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
      capacitance : 0.001285;
      rise_capacitance : 0.001285;
      fall_capacitance : 0.001252;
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
            "-0.011, -0.115", \
            "0.046, -0.176" \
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
            "0.102, 0.293", \
            "0.153, 0.328" \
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
            "0.097, 0.171", \
            "0.282, 0.31" \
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
            "-0.058, -0.112", \
            "-0.102, -0.156" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001398;
      rise_capacitance : 0.001398;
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
            "-0.01, -0.115", \
            "0.045, -0.176" \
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
            "0.103, 0.293", \
            "0.153, 0.328" \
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
            "0.098, 0.171", \
            "0.282, 0.31" \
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
            "-0.059, -0.112", \
            "-0.102, -0.156" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005288;
      rise_capacitance : 0.005117;
      fall_capacitance : 0.005288;
      clock : "true";
      min_pulse_width_high : 0.42;
      max_transition : 0.15;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A_N|B_N";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.077051, 0.07632, 0.084148, 0.101896, 0.124635" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.04069, 0.039304, 0.038469, 0.038883, 0.040957" \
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
            "-0.007635, -0.007634, -0.007634, -0.007631, -0.007621" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008591, 0.007745, 0.007181, 0.006947, 0.006845" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.098168;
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
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.070201, 0.074945, 0.087556, 0.123745, 0.226451", \
            "0.070264, 0.07498, 0.087548, 0.123726, 0.226496", \
            "0.073335, 0.078028, 0.0906, 0.126874, 0.229782", \
            "0.083603, 0.088177, 0.10054, 0.136521, 0.239179", \
            "0.100241, 0.104663, 0.116688, 0.152095, 0.254128" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.024343, 0.019444, 0.006499, -0.03034, -0.133874", \
            "0.024382, 0.019472, 0.006522, -0.030325, -0.133869", \
            "0.024451, 0.019534, 0.006565, -0.030298, -0.133857", \
            "0.02454, 0.019617, 0.006633, -0.030257, -0.133832", \
            "0.02463, 0.019697, 0.006702, -0.030201, -0.133795" \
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
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.073304, 0.078185, 0.091173, 0.128227, 0.231961", \
            "0.073995, 0.078864, 0.09183, 0.128873, 0.232657", \
            "0.078563, 0.083342, 0.096152, 0.133012, 0.236802", \
            "0.089952, 0.09455, 0.106968, 0.143192, 0.246469", \
            "0.106865, 0.111276, 0.123281, 0.158694, 0.26099" \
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
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.073176, 0.078058, 0.091044, 0.128099, 0.231833", \
            "0.073865, 0.078729, 0.091702, 0.128743, 0.232528", \
            "0.078435, 0.083218, 0.096025, 0.132886, 0.236674", \
            "0.08983, 0.094426, 0.106846, 0.14307, 0.246346", \
            "0.106746, 0.111158, 0.123165, 0.158577, 0.260871" \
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
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.092016, 0.096279, 0.106881, 0.134616, 0.207728", \
            "0.098508, 0.102757, 0.113332, 0.141077, 0.21424", \
            "0.119131, 0.123449, 0.134152, 0.162049, 0.235302", \
            "0.153322, 0.157842, 0.168904, 0.197246, 0.270695", \
            "0.188463, 0.193274, 0.204771, 0.23349, 0.306935" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.023051, 0.027161, 0.038065, 0.068927, 0.154408", \
            "0.031493, 0.035666, 0.046543, 0.077462, 0.163052", \
            "0.040704, 0.047875, 0.064231, 0.09997, 0.185421", \
            "0.03488, 0.04651, 0.072757, 0.129042, 0.235597", \
            "0.000717, 0.017807, 0.056097, 0.137177, 0.287827" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.039085, 0.043713, 0.055813, 0.090414, 0.192864", \
            "0.039206, 0.043824, 0.055931, 0.090463, 0.192926", \
            "0.040676, 0.045233, 0.056952, 0.0909, 0.192988", \
            "0.042462, 0.04686, 0.058379, 0.091953, 0.193556", \
            "0.047521, 0.051657, 0.062304, 0.093561, 0.193298" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.026974, 0.032339, 0.046612, 0.08737, 0.201798", \
            "0.029767, 0.034329, 0.047287, 0.087577, 0.201963", \
            "0.047257, 0.052086, 0.063785, 0.095533, 0.202062", \
            "0.077522, 0.084276, 0.100271, 0.137721, 0.22641", \
            "0.11792, 0.12684, 0.14817, 0.19728, 0.30033" \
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
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.094921, 0.099261, 0.110079, 0.138303, 0.212026", \
            "0.104627, 0.108962, 0.119767, 0.147993, 0.221752", \
            "0.132296, 0.136578, 0.147308, 0.17544, 0.249186", \
            "0.180832, 0.185296, 0.196296, 0.224591, 0.298134", \
            "0.23473, 0.23955, 0.25113, 0.28005, 0.35344" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.038924, 0.043503, 0.055513, 0.090116, 0.192793", \
            "0.03894, 0.043506, 0.055537, 0.090102, 0.192796", \
            "0.039404, 0.043958, 0.055862, 0.090271, 0.192782", \
            "0.044915, 0.049158, 0.060202, 0.092769, 0.193466", \
            "0.05184, 0.05603, 0.06668, 0.09728, 0.19501" \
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
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.094876, 0.099227, 0.110035, 0.13826, 0.211977", \
            "0.104577, 0.108911, 0.119722, 0.14795, 0.221708", \
            "0.132242, 0.136543, 0.147265, 0.175398, 0.249154", \
            "0.18079, 0.185256, 0.196255, 0.224552, 0.298097", \
            "0.23471, 0.2395, 0.25109, 0.28002, 0.3534" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000982, 0.00393, 0.0118, 0.0344, 0.0982" \
          );
          values ( \
            "0.038924, 0.04349, 0.055518, 0.090092, 0.192745", \
            "0.038943, 0.043519, 0.05553, 0.090099, 0.19279", \
            "0.039413, 0.043946, 0.055886, 0.090307, 0.192821", \
            "0.044919, 0.049153, 0.060208, 0.092765, 0.193449", \
            "0.05185, 0.05604, 0.06669, 0.0973, 0.19505" \
          );
        }
      }
    }
  }
}
