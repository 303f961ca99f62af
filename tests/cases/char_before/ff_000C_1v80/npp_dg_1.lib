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
            "-0.012, -0.107", \
            "0.044, -0.148" \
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
            "0.156, 0.328" \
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
            "0.099, 0.175", \
            "0.288, 0.313" \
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
            "-0.057, -0.111", \
            "-0.099, -0.157" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001399;
      rise_capacitance : 0.001399;
      fall_capacitance : 0.001368;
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
            "-0.012, -0.107", \
            "0.043, -0.148" \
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
            "0.156, 0.328" \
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
            "0.099, 0.175", \
            "0.288, 0.313" \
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
            "-0.057, -0.111", \
            "-0.099, -0.157" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005284;
      rise_capacitance : 0.005117;
      fall_capacitance : 0.005284;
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
            "0.078164, 0.077366, 0.08497, 0.102109, 0.123948" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.040664, 0.039289, 0.038461, 0.03887, 0.040948" \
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
            "-0.003068, -0.003063, -0.00306, -0.003054, -0.003045" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008583, 0.007753, 0.007195, 0.006964, 0.006863" \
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
            "0.070192, 0.074938, 0.087553, 0.12374, 0.226453", \
            "0.070262, 0.074973, 0.087542, 0.123721, 0.226496", \
            "0.073323, 0.078016, 0.090591, 0.126865, 0.229775", \
            "0.083588, 0.088166, 0.100525, 0.136514, 0.239172", \
            "0.100222, 0.104645, 0.116666, 0.152075, 0.254114" \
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
            "0.024336, 0.019438, 0.006497, -0.030338, -0.133876", \
            "0.024381, 0.019474, 0.006521, -0.030325, -0.133869", \
            "0.024451, 0.019535, 0.006566, -0.030299, -0.133857", \
            "0.024542, 0.019618, 0.006634, -0.030254, -0.133833", \
            "0.024628, 0.0197, 0.006707, -0.030199, -0.1338" \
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
            "0.073298, 0.078178, 0.091167, 0.128223, 0.231957", \
            "0.073989, 0.078855, 0.091823, 0.128867, 0.232659", \
            "0.078553, 0.083332, 0.096141, 0.133003, 0.236798", \
            "0.089945, 0.09454, 0.106959, 0.143187, 0.246471", \
            "0.106853, 0.111268, 0.123272, 0.158685, 0.260988" \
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
            "0.073169, 0.078049, 0.091038, 0.128094, 0.231827", \
            "0.07386, 0.078726, 0.091695, 0.128738, 0.232531", \
            "0.078426, 0.083206, 0.096014, 0.132876, 0.236672", \
            "0.089823, 0.094419, 0.106837, 0.143064, 0.246348", \
            "0.106735, 0.11115, 0.123154, 0.158566, 0.260869" \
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
            "0.092026, 0.096283, 0.106878, 0.134612, 0.207727", \
            "0.098497, 0.102743, 0.113318, 0.141061, 0.214216", \
            "0.119139, 0.123453, 0.134144, 0.162042, 0.235295", \
            "0.15333, 0.157843, 0.1689, 0.197242, 0.270688", \
            "0.188498, 0.193297, 0.20479, 0.23351, 0.306949" \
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
            "0.023045, 0.027158, 0.038052, 0.06891, 0.154378", \
            "0.031492, 0.035668, 0.046539, 0.077456, 0.163039", \
            "0.040711, 0.047883, 0.064236, 0.099971, 0.185406", \
            "0.034908, 0.04653, 0.072785, 0.129067, 0.235607", \
            "0.000757, 0.017847, 0.056147, 0.137227, 0.287887" \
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
            "0.039072, 0.043685, 0.05578, 0.090387, 0.192851", \
            "0.039193, 0.043808, 0.055885, 0.090444, 0.192863", \
            "0.040654, 0.045205, 0.056922, 0.090863, 0.19294", \
            "0.042422, 0.046822, 0.058331, 0.091922, 0.193509", \
            "0.047483, 0.051613, 0.062249, 0.093524, 0.193208" \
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
            "0.026956, 0.032315, 0.046577, 0.087328, 0.201658", \
            "0.029747, 0.034295, 0.047262, 0.087506, 0.201807", \
            "0.047201, 0.052016, 0.063705, 0.09543, 0.20195", \
            "0.07743, 0.084163, 0.100123, 0.137566, 0.226234", \
            "0.11778, 0.12675, 0.14801, 0.19702, 0.29989" \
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
            "0.094929, 0.099262, 0.110073, 0.138297, 0.212002", \
            "0.104625, 0.108957, 0.119762, 0.147985, 0.221731", \
            "0.132296, 0.136585, 0.147307, 0.175438, 0.249183", \
            "0.180848, 0.185311, 0.196298, 0.224596, 0.298134", \
            "0.23478, 0.23957, 0.25116, 0.28008, 0.35347" \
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
            "0.038903, 0.043471, 0.055479, 0.090065, 0.192718", \
            "0.038919, 0.043487, 0.055494, 0.090072, 0.192719", \
            "0.039393, 0.043924, 0.05584, 0.090251, 0.192755", \
            "0.044874, 0.049106, 0.060149, 0.092714, 0.193386", \
            "0.05179, 0.05599, 0.06661, 0.0972, 0.19499" \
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
            "0.094885, 0.099219, 0.11003, 0.138256, 0.211963", \
            "0.104578, 0.108912, 0.119716, 0.147942, 0.221689", \
            "0.13225, 0.136541, 0.147263, 0.175397, 0.249143", \
            "0.180806, 0.185269, 0.196257, 0.224557, 0.298095", \
            "0.23474, 0.23953, 0.25112, 0.28005, 0.35343" \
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
            "0.038907, 0.043476, 0.055484, 0.090071, 0.19272", \
            "0.038923, 0.043492, 0.055499, 0.090076, 0.192721", \
            "0.039396, 0.043928, 0.055844, 0.090255, 0.192758", \
            "0.044875, 0.049109, 0.060153, 0.092719, 0.193387", \
            "0.0518, 0.056, 0.06662, 0.0972, 0.19498" \
          );
        }
      }
    }
  }
}
