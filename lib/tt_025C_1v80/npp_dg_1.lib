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
      fall_capacitance : 0.001231;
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
            "-0.009, -0.051", \
            "0.016, -0.228" \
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
            "0.122, 0.309", \
            "0.193, 0.367" \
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
            "0.117, 0.209", \
            "0.299, 0.356" \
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
            "-0.075, -0.152", \
            "-0.146, -0.219" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001376;
      rise_capacitance : 0.001376;
      fall_capacitance : 0.001349;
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
            "-0.01, -0.053", \
            "0.016, -0.228" \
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
            "0.121, 0.309", \
            "0.193, 0.367" \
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
            "0.118, 0.209", \
            "0.299, 0.356" \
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
            "-0.074, -0.152", \
            "-0.146, -0.219" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005238;
      rise_capacitance : 0.005075;
      fall_capacitance : 0.005238;
      clock : "true";
      min_pulse_width_high : 0.421;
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
            "0.07794, 0.07691, 0.083707, 0.101352, 0.124114" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.040448, 0.039246, 0.038192, 0.037905, 0.038483" \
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
            "-0.007697, -0.0077, -0.007697, -0.007692, -0.007688" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008553, 0.007818, 0.007213, 0.006941, 0.006825" \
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
            "0.071675, 0.075208, 0.084595, 0.111468, 0.187705", \
            "0.071598, 0.075105, 0.084454, 0.111302, 0.187564", \
            "0.074205, 0.0777, 0.087057, 0.113983, 0.190376", \
            "0.083571, 0.087015, 0.096282, 0.123123, 0.199467", \
            "0.099156, 0.102513, 0.111591, 0.138101, 0.214099" \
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
            "0.025591, 0.021971, 0.012367, -0.014994, -0.091976", \
            "0.02564, 0.02201, 0.012398, -0.014976, -0.091971", \
            "0.025725, 0.022083, 0.01245, -0.01494, -0.091955", \
            "0.025823, 0.022175, 0.012534, -0.014886, -0.091923", \
            "0.025917, 0.02227, 0.012617, -0.014818, -0.091879" \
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
            "0.074799, 0.078434, 0.088104, 0.115686, 0.192917", \
            "0.075299, 0.078922, 0.088573, 0.116139, 0.193402", \
            "0.078784, 0.082369, 0.091952, 0.11944, 0.196748", \
            "0.08909, 0.092572, 0.101933, 0.129056, 0.206082", \
            "0.104781, 0.108148, 0.117254, 0.14387, 0.220282" \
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
            "0.074669, 0.078304, 0.087974, 0.115555, 0.192786", \
            "0.075173, 0.078792, 0.088444, 0.11601, 0.193272", \
            "0.078657, 0.082245, 0.091825, 0.119315, 0.19662", \
            "0.088969, 0.09245, 0.101812, 0.128935, 0.205963", \
            "0.104665, 0.108031, 0.117138, 0.143755, 0.220163" \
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
            "0.111415, 0.114964, 0.123757, 0.146549, 0.204384", \
            "0.118719, 0.122244, 0.131045, 0.153836, 0.211699", \
            "0.143528, 0.147073, 0.155926, 0.178829, 0.236809", \
            "0.193262, 0.196973, 0.206145, 0.229549, 0.288078", \
            "0.254145, 0.258069, 0.267627, 0.291606, 0.350446" \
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
            "0.028041, 0.031827, 0.041905, 0.070469, 0.149538", \
            "0.037296, 0.041081, 0.051164, 0.079804, 0.159016", \
            "0.052942, 0.058818, 0.072696, 0.104337, 0.18348", \
            "0.059534, 0.068996, 0.091204, 0.140961, 0.238277", \
            "0.044167, 0.058047, 0.090357, 0.162007, 0.299777" \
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
            "0.043663, 0.047271, 0.056707, 0.083247, 0.160786", \
            "0.043764, 0.047367, 0.056802, 0.083295, 0.160786", \
            "0.044535, 0.048065, 0.057343, 0.083574, 0.16085", \
            "0.046698, 0.050193, 0.059321, 0.085378, 0.161804", \
            "0.050916, 0.054132, 0.062603, 0.086886, 0.162099" \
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
            "0.033569, 0.038479, 0.051585, 0.089064, 0.194318", \
            "0.035092, 0.039527, 0.0519, 0.089296, 0.194561", \
            "0.051837, 0.055959, 0.065971, 0.095813, 0.194639", \
            "0.083015, 0.088608, 0.102329, 0.135643, 0.217069", \
            "0.1245, 0.1319, 0.14995, 0.19316, 0.28723" \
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
            "0.114781, 0.118375, 0.127357, 0.150555, 0.208937", \
            "0.125138, 0.128739, 0.137707, 0.160911, 0.219318", \
            "0.155278, 0.158865, 0.167801, 0.190975, 0.249428", \
            "0.217764, 0.221442, 0.230532, 0.253889, 0.31231", \
            "0.29641, 0.30032, 0.30995, 0.33411, 0.39307" \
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
            "0.043433, 0.046988, 0.056346, 0.082819, 0.16047", \
            "0.043448, 0.047011, 0.056367, 0.082824, 0.160467", \
            "0.043613, 0.047182, 0.056498, 0.082936, 0.160545", \
            "0.047755, 0.051063, 0.059818, 0.084966, 0.161189", \
            "0.05471, 0.05796, 0.06623, 0.08996, 0.16364" \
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
            "0.114731, 0.118324, 0.127304, 0.150504, 0.208888", \
            "0.125087, 0.128676, 0.13765, 0.160857, 0.21927", \
            "0.155221, 0.158813, 0.167747, 0.190923, 0.249374", \
            "0.217719, 0.221376, 0.230482, 0.25384, 0.31227", \
            "0.29638, 0.30027, 0.30991, 0.33407, 0.39303" \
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
            "0.043441, 0.047012, 0.056346, 0.08283, 0.160511", \
            "0.043454, 0.047013, 0.056369, 0.082826, 0.160521", \
            "0.043623, 0.047186, 0.056523, 0.082943, 0.160527", \
            "0.047756, 0.051061, 0.059834, 0.084992, 0.161168", \
            "0.0547, 0.05795, 0.06625, 0.08993, 0.16364" \
          );
        }
      }
    }
  }
}
