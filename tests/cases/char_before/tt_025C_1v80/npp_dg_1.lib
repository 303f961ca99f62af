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
    area : 28.152;
    cell_leakage_power : 0.487405;
    leakage_power () {
      value : 0.543847;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61629;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.547124;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032575;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.547124;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032575;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.547124;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032575;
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
      capacitance : 0.001259;
      rise_capacitance : 0.001259;
      fall_capacitance : 0.001222;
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
            "-0.004, -0.003", \
            "-0.005, 0" \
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
            "0.149, 0.319", \
            "0.255, 0.405" \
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
            "0.159, 0.247", \
            "0.327, 0.399" \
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
            "-0.091, -0.157", \
            "-0.186, -0.271" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001371;
      rise_capacitance : 0.001371;
      fall_capacitance : 0.001338;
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
            "-0.004, -0.003", \
            "-0.005, -0.011" \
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
            "0.15, 0.319", \
            "0.255, 0.405" \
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
            "0.159, 0.247", \
            "0.327, 0.399" \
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
            "-0.091, -0.157", \
            "-0.186, -0.271" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004803;
      rise_capacitance : 0.004733;
      fall_capacitance : 0.004803;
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
            "0.067919, 0.067082, 0.073642, 0.092901, 0.118293" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037425, 0.03673, 0.036086, 0.035772, 0.036256" \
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
            "-0.002804, -0.002801, -0.002799, -0.002795, -0.002791" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007821, 0.007189, 0.00659, 0.006296, 0.006166" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.056705;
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.063722, 0.066484, 0.073781, 0.094593, 0.153795", \
            "0.063785, 0.066523, 0.07378, 0.094555, 0.153762", \
            "0.067029, 0.069754, 0.076998, 0.097799, 0.15708", \
            "0.078156, 0.080876, 0.088124, 0.108975, 0.168346", \
            "0.096263, 0.098949, 0.106125, 0.126864, 0.18614" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.021872, 0.019059, 0.011609, -0.009638, -0.06957", \
            "0.021906, 0.019088, 0.01163, -0.009625, -0.069569", \
            "0.021958, 0.019136, 0.011668, -0.009599, -0.069556", \
            "0.022024, 0.019199, 0.011724, -0.009558, -0.069532", \
            "0.022086, 0.019259, 0.01178, -0.009512, -0.069501" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.06685, 0.069693, 0.077214, 0.098625, 0.15881", \
            "0.067301, 0.070129, 0.077627, 0.099014, 0.159213", \
            "0.070171, 0.072978, 0.080436, 0.101773, 0.161992", \
            "0.078832, 0.081602, 0.088978, 0.110174, 0.170302", \
            "0.092808, 0.095535, 0.102813, 0.123809, 0.183688" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.06672, 0.069563, 0.077085, 0.098495, 0.15868", \
            "0.067173, 0.07, 0.077498, 0.098885, 0.159083", \
            "0.070047, 0.072854, 0.080312, 0.101649, 0.161868", \
            "0.078714, 0.081484, 0.08886, 0.110056, 0.170183", \
            "0.092694, 0.095421, 0.102699, 0.123695, 0.183575" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.150246, 0.15484, 0.166611, 0.198423, 0.285255", \
            "0.159445, 0.164027, 0.17578, 0.207577, 0.294431", \
            "0.190733, 0.195317, 0.207093, 0.238974, 0.32594", \
            "0.263793, 0.268453, 0.280375, 0.312469, 0.399575", \
            "0.3653, 0.370069, 0.382222, 0.414675, 0.50189" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.030253, 0.033773, 0.043044, 0.069159, 0.142118", \
            "0.041146, 0.044664, 0.053944, 0.080123, 0.153178", \
            "0.064218, 0.069261, 0.081209, 0.108903, 0.181818", \
            "0.087989, 0.096218, 0.115556, 0.159299, 0.246517", \
            "0.100257, 0.112497, 0.141067, 0.204887, 0.329617" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.064566, 0.070059, 0.084656, 0.127158, 0.252118", \
            "0.064652, 0.070146, 0.084732, 0.127207, 0.25213", \
            "0.065101, 0.07056, 0.085054, 0.127371, 0.252166", \
            "0.066773, 0.072098, 0.086308, 0.128238, 0.252334", \
            "0.067702, 0.072841, 0.086659, 0.127939, 0.252032" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.036553, 0.041075, 0.053075, 0.087347, 0.184007", \
            "0.037447, 0.041644, 0.053215, 0.087544, 0.184162", \
            "0.053076, 0.05654, 0.065037, 0.0928, 0.184176", \
            "0.085849, 0.090457, 0.101928, 0.130691, 0.204108", \
            "0.13056, 0.13664, 0.15174, 0.18894, 0.27102" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.151491, 0.156181, 0.168221, 0.200737, 0.288774", \
            "0.160206, 0.164896, 0.176932, 0.209447, 0.29752", \
            "0.184799, 0.189477, 0.201489, 0.233979, 0.322107", \
            "0.239355, 0.244037, 0.256052, 0.288469, 0.37648", \
            "0.31408, 0.31884, 0.331, 0.36357, 0.45148" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.06431, 0.069776, 0.084311, 0.126782, 0.251938", \
            "0.064316, 0.069781, 0.08432, 0.126788, 0.251938", \
            "0.064412, 0.069873, 0.084403, 0.126841, 0.251947", \
            "0.066101, 0.071438, 0.085671, 0.127565, 0.2521", \
            "0.06955, 0.07475, 0.0886, 0.12964, 0.25299" \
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
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.151433, 0.156124, 0.168164, 0.200681, 0.28872", \
            "0.160134, 0.164825, 0.176862, 0.209377, 0.297451", \
            "0.184734, 0.189412, 0.201425, 0.233916, 0.322045", \
            "0.239299, 0.243981, 0.255997, 0.288414, 0.37643", \
            "0.31403, 0.31879, 0.33095, 0.36352, 0.45144" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000567, 0.00227, 0.0068, 0.0198, 0.0567" \
          );
          values ( \
            "0.064314, 0.06978, 0.084315, 0.126787, 0.25194", \
            "0.064319, 0.069784, 0.084325, 0.126793, 0.251939", \
            "0.064415, 0.069878, 0.084407, 0.126845, 0.25195", \
            "0.066107, 0.071443, 0.085675, 0.127562, 0.252096", \
            "0.06957, 0.07475, 0.0886, 0.12964, 0.25298" \
          );
        }
      }
    }
  }
}
