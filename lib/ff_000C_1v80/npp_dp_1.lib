library ("npp_dp_1__ff_000C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dp_1.spice";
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
  cell ("npp_dp_1") {
    area : 31.9056;
    cell_leakage_power : 1.67876;
    leakage_power () {
      value : 1.35323;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.34143;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98754;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.34143;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.98754;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.35323;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "A&!A_N&B&!B_N&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "(A&B)|(A_N&B_N)";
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
    pin ("A") {
      direction : "input";
      capacitance : 0.000907;
      rise_capacitance : 0.000834;
      fall_capacitance : 0.000907;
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
            "-0.044, -0.179", \
            "-0.028, -0.09" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.153, 0.32", \
            "0.192, 0.354" \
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
            "0.136, 0.222", \
            "0.26, 0.31" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.063, -0.133", \
            "-0.092, -0.15" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000887;
      rise_capacitance : 0.000769;
      fall_capacitance : 0.000887;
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
            "-0.043, -0.177", \
            "-0.027, -0.086" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.152, 0.32", \
            "0.19, 0.354" \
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
            "0.137, 0.224", \
            "0.262, 0.312" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.064, -0.133", \
            "-0.092, -0.15" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000766;
      rise_capacitance : 0.00073;
      fall_capacitance : 0.000766;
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
            "-0.035, -0.152", \
            "-0.016, -0.049" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.149, 0.306", \
            "0.188, 0.336" \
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
            "0.14, 0.208", \
            "0.264, 0.308" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.067, -0.123", \
            "-0.1, -0.146" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000944;
      rise_capacitance : 0.000872;
      fall_capacitance : 0.000944;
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
            "-0.035, -0.151", \
            "-0.015, -0.049" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.148, 0.306", \
            "0.188, 0.334" \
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
            "0.141, 0.208", \
            "0.264, 0.308" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.068, -0.123", \
            "-0.1, -0.146" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005079;
      rise_capacitance : 0.005079;
      fall_capacitance : 0.005032;
      clock : "true";
      min_pulse_width_high : 0.421;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.076318, 0.072999, 0.06778, 0.069986, 0.079972" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.044889, 0.044372, 0.043942, 0.044031, 0.045152" \
          );
        }
      }
      internal_power () {
        when : "!((A&B)|(A_N&B_N))";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.003683, -0.003682, -0.003683, -0.003683, -0.003681" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006095, 0.005397, 0.004835, 0.00458, 0.004464" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.073936;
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.063752, 0.067391, 0.076979, 0.10434, 0.181342", \
            "0.063666, 0.06726, 0.076778, 0.104068, 0.181079", \
            "0.063918, 0.067467, 0.076917, 0.104198, 0.18137", \
            "0.067227, 0.07077, 0.080232, 0.107584, 0.184897", \
            "0.075511, 0.07901, 0.088385, 0.115603, 0.192809" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.019552, 0.015906, 0.00624, -0.021492, -0.099384", \
            "0.019567, 0.01592, 0.006249, -0.021485, -0.09938", \
            "0.019592, 0.015943, 0.006269, -0.021471, -0.099371", \
            "0.019628, 0.015974, 0.006296, -0.021448, -0.09936", \
            "0.019658, 0.016006, 0.006328, -0.021422, -0.09934" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.065903, 0.069584, 0.079331, 0.107254, 0.185339", \
            "0.066448, 0.070107, 0.079824, 0.107724, 0.185831", \
            "0.069812, 0.073433, 0.083077, 0.110874, 0.188967", \
            "0.079255, 0.082795, 0.092268, 0.119749, 0.197549", \
            "0.093553, 0.097012, 0.106302, 0.133399, 0.210656" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.066165, 0.069847, 0.079595, 0.107519, 0.185604", \
            "0.066683, 0.070342, 0.08006, 0.10796, 0.186065", \
            "0.07001, 0.073631, 0.083277, 0.111076, 0.189176", \
            "0.07943, 0.082971, 0.092442, 0.119926, 0.197718", \
            "0.09372, 0.09718, 0.10647, 0.133565, 0.210818" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.066171, 0.069855, 0.079604, 0.107529, 0.185618", \
            "0.066556, 0.070216, 0.079937, 0.107839, 0.185942", \
            "0.068984, 0.072611, 0.08227, 0.110089, 0.188199", \
            "0.076108, 0.079668, 0.089188, 0.116763, 0.194665", \
            "0.087491, 0.090978, 0.100334, 0.127577, 0.205049" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.065912, 0.069598, 0.079348, 0.107273, 0.185365", \
            "0.066284, 0.069943, 0.079665, 0.107567, 0.185672", \
            "0.068694, 0.072321, 0.08198, 0.1098, 0.187904", \
            "0.075792, 0.079353, 0.088873, 0.116449, 0.194356", \
            "0.08717, 0.090656, 0.100013, 0.127257, 0.204727" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.158432, 0.164327, 0.179314, 0.219553, 0.32864", \
            "0.164482, 0.170359, 0.185306, 0.22549, 0.334593", \
            "0.177251, 0.183124, 0.198065, 0.23832, 0.347627", \
            "0.203025, 0.209118, 0.224471, 0.265138, 0.374896", \
            "0.234368, 0.240682, 0.256522, 0.298036, 0.408251" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.027715, 0.031292, 0.040761, 0.067851, 0.14385", \
            "0.038187, 0.041756, 0.051235, 0.078346, 0.154423", \
            "0.058437, 0.063905, 0.076779, 0.106301, 0.182177", \
            "0.076458, 0.085344, 0.106109, 0.152857, 0.244637", \
            "0.080537, 0.093677, 0.124187, 0.191987, 0.322527" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.071116, 0.077845, 0.095796, 0.148645, 0.3044", \
            "0.071185, 0.077923, 0.095876, 0.148708, 0.304463", \
            "0.072139, 0.078839, 0.096576, 0.1491, 0.304392", \
            "0.072303, 0.079012, 0.096943, 0.149302, 0.304697", \
            "0.073946, 0.080462, 0.097625, 0.148786, 0.303224" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.032322, 0.037016, 0.049512, 0.085624, 0.187584", \
            "0.03388, 0.038103, 0.049845, 0.08579, 0.187715", \
            "0.051025, 0.054763, 0.063851, 0.092379, 0.187825", \
            "0.083818, 0.08901, 0.101589, 0.13255, 0.209344", \
            "0.12771, 0.13468, 0.15152, 0.192, 0.27881" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.144515, 0.150489, 0.165661, 0.206557, 0.316943", \
            "0.153428, 0.159389, 0.174563, 0.21545, 0.325885", \
            "0.181352, 0.187289, 0.202406, 0.243212, 0.353638", \
            "0.23854, 0.244478, 0.259534, 0.30007, 0.41008", \
            "0.30861, 0.31456, 0.32962, 0.36999, 0.47956" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.071029, 0.077756, 0.095636, 0.14844, 0.304289", \
            "0.071043, 0.077741, 0.095641, 0.148429, 0.304326", \
            "0.071209, 0.07792, 0.095803, 0.148515, 0.304303", \
            "0.073683, 0.080205, 0.097686, 0.149612, 0.304579", \
            "0.0779, 0.08414, 0.10093, 0.15179, 0.30562" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.14515, 0.151118, 0.166303, 0.207201, 0.317585", \
            "0.154008, 0.159967, 0.175151, 0.216039, 0.326459", \
            "0.181868, 0.187803, 0.20292, 0.243721, 0.354155", \
            "0.239051, 0.244965, 0.260037, 0.30058, 0.41058", \
            "0.30905, 0.31501, 0.33007, 0.37045, 0.48008" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.071022, 0.077739, 0.095628, 0.148394, 0.304269", \
            "0.071034, 0.07775, 0.095659, 0.148402, 0.304329", \
            "0.071207, 0.077914, 0.095795, 0.148513, 0.304357", \
            "0.073715, 0.080234, 0.097728, 0.149692, 0.304531", \
            "0.07792, 0.08412, 0.10096, 0.15184, 0.3056" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.149958, 0.155907, 0.171089, 0.211978, 0.322376", \
            "0.15754, 0.1635, 0.17868, 0.219571, 0.329986", \
            "0.17938, 0.185334, 0.200464, 0.241286, 0.351736", \
            "0.22379, 0.229765, 0.24489, 0.285627, 0.39581", \
            "0.27754, 0.28358, 0.2988, 0.3395, 0.44939" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.071036, 0.077734, 0.095621, 0.148415, 0.304286", \
            "0.071037, 0.077752, 0.095642, 0.148396, 0.304289", \
            "0.071195, 0.07789, 0.095773, 0.148501, 0.30433", \
            "0.073625, 0.080197, 0.097695, 0.149634, 0.304561", \
            "0.07779, 0.0841, 0.10098, 0.15185, 0.30551" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.150303, 0.156265, 0.171447, 0.212339, 0.32273", \
            "0.157891, 0.163841, 0.179017, 0.219905, 0.330328", \
            "0.179693, 0.18564, 0.200775, 0.241599, 0.352038", \
            "0.224043, 0.230018, 0.245164, 0.285908, 0.39609", \
            "0.27778, 0.28379, 0.29902, 0.33973, 0.44965" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.071019, 0.077727, 0.095635, 0.148383, 0.304225", \
            "0.071042, 0.077753, 0.095628, 0.148442, 0.304227", \
            "0.071191, 0.077895, 0.095768, 0.148515, 0.304297", \
            "0.07365, 0.080212, 0.097691, 0.149644, 0.304593", \
            "0.0778, 0.08409, 0.101, 0.15191, 0.30566" \
          );
        }
      }
    }
  }
}
