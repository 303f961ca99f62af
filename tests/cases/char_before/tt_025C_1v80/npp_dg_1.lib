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
    cell_leakage_power : 0.630711;
    leakage_power () {
      value : 0.554438;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 2.68834;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.561631;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.039339;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.561631;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.039339;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.561631;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.039339;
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
      capacitance : 0.001262;
      rise_capacitance : 0.001262;
      fall_capacitance : 0.00123;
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
            "-0.009, -0.052", \
            "0.021, -0.199" \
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
            "0.125, 0.308", \
            "0.194, 0.368" \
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
            "0.117, 0.208", \
            "0.307, 0.359" \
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
            "-0.071, -0.144", \
            "-0.142, -0.218" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001376;
      rise_capacitance : 0.001376;
      fall_capacitance : 0.001347;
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
            "-0.009, -0.052", \
            "0.021, -0.199" \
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
            "0.125, 0.308", \
            "0.194, 0.368" \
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
            "0.117, 0.208", \
            "0.307, 0.359" \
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
            "-0.071, -0.144", \
            "-0.142, -0.218" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005233;
      rise_capacitance : 0.005075;
      fall_capacitance : 0.005233;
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
            "0.079138, 0.078062, 0.084671, 0.101774, 0.123514" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.040422, 0.039234, 0.038186, 0.037896, 0.038477" \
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
            "-0.002774, -0.00277, -0.002766, -0.00276, -0.002753" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008548, 0.007828, 0.007229, 0.00696, 0.006843" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.072855;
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
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.071668, 0.075201, 0.084591, 0.111467, 0.187706", \
            "0.071591, 0.075099, 0.084449, 0.111299, 0.187566", \
            "0.074194, 0.077692, 0.087048, 0.113974, 0.19037", \
            "0.083553, 0.087004, 0.096276, 0.123116, 0.199463", \
            "0.099145, 0.102504, 0.111579, 0.138087, 0.214091" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.025586, 0.021966, 0.012367, -0.014993, -0.09198", \
            "0.02564, 0.022012, 0.012397, -0.014976, -0.091971", \
            "0.025722, 0.022083, 0.012454, -0.014941, -0.091955", \
            "0.025824, 0.022179, 0.012536, -0.014884, -0.091923", \
            "0.02592, 0.022271, 0.012619, -0.014818, -0.091881" \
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
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.074796, 0.07843, 0.088101, 0.115684, 0.192919", \
            "0.075294, 0.078915, 0.088568, 0.116136, 0.193405", \
            "0.078772, 0.082357, 0.09194, 0.11943, 0.196744", \
            "0.089082, 0.092564, 0.101926, 0.129049, 0.206084", \
            "0.104773, 0.108145, 0.117251, 0.143867, 0.220282" \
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
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.074666, 0.0783, 0.087971, 0.115554, 0.19279", \
            "0.075164, 0.078786, 0.088438, 0.116006, 0.193276", \
            "0.078646, 0.082231, 0.091813, 0.119303, 0.196618", \
            "0.088961, 0.092443, 0.101805, 0.128928, 0.205961", \
            "0.104656, 0.108027, 0.117134, 0.14375, 0.220165" \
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
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.11144, 0.11496, 0.123758, 0.146551, 0.204379", \
            "0.118731, 0.12224, 0.131027, 0.153822, 0.211679", \
            "0.143542, 0.147074, 0.155917, 0.178824, 0.236797", \
            "0.19328, 0.196978, 0.206147, 0.22955, 0.288074", \
            "0.254195, 0.258103, 0.267665, 0.291631, 0.350467" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.028029, 0.031821, 0.041893, 0.070456, 0.149515", \
            "0.0373, 0.04108, 0.051159, 0.079799, 0.158994", \
            "0.052949, 0.058826, 0.072705, 0.104339, 0.183474", \
            "0.059554, 0.069027, 0.091231, 0.140985, 0.238287", \
            "0.044207, 0.058087, 0.090397, 0.162057, 0.299837" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.043637, 0.047242, 0.056662, 0.083209, 0.160706", \
            "0.043738, 0.047341, 0.056764, 0.083273, 0.160724", \
            "0.044507, 0.048033, 0.057301, 0.083554, 0.160801", \
            "0.046649, 0.050135, 0.059269, 0.085321, 0.16176", \
            "0.050869, 0.054104, 0.062517, 0.086831, 0.16206" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.033543, 0.038455, 0.051551, 0.089006, 0.194198", \
            "0.035067, 0.039495, 0.05186, 0.08923, 0.194394", \
            "0.051794, 0.055904, 0.065909, 0.095754, 0.194515", \
            "0.082916, 0.088505, 0.102161, 0.135466, 0.21699", \
            "0.12437, 0.13175, 0.14975, 0.19295, 0.28685" \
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
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.114806, 0.118384, 0.127353, 0.150558, 0.20893", \
            "0.125157, 0.128739, 0.137704, 0.160909, 0.21931", \
            "0.155298, 0.15886, 0.167795, 0.190972, 0.249418", \
            "0.217797, 0.22145, 0.230543, 0.253894, 0.31231", \
            "0.29646, 0.30037, 0.30999, 0.33414, 0.39311" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.043412, 0.046966, 0.056305, 0.082769, 0.160437", \
            "0.043423, 0.046981, 0.056312, 0.082774, 0.160435", \
            "0.043585, 0.047145, 0.056465, 0.082876, 0.160461", \
            "0.047699, 0.051015, 0.059759, 0.084931, 0.161124", \
            "0.05469, 0.05789, 0.06617, 0.08987, 0.16357" \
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
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.114752, 0.118331, 0.127301, 0.150508, 0.208883", \
            "0.1251, 0.12868, 0.137647, 0.160855, 0.219258", \
            "0.155244, 0.158806, 0.167742, 0.190921, 0.24937", \
            "0.217748, 0.2214, 0.230494, 0.253847, 0.31227", \
            "0.29642, 0.30033, 0.30994, 0.3341, 0.39307" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000729, 0.00291, 0.00874, 0.0255, 0.0729" \
          );
          values ( \
            "0.043416, 0.046972, 0.056311, 0.082775, 0.160442", \
            "0.043428, 0.046984, 0.056319, 0.082779, 0.16044", \
            "0.043588, 0.04715, 0.05647, 0.082881, 0.160465", \
            "0.047703, 0.051019, 0.059763, 0.084937, 0.161122", \
            "0.05468, 0.05789, 0.06618, 0.08988, 0.16356" \
          );
        }
      }
    }
  }
}
