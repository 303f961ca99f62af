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
    cell_leakage_power : 1.67374;
    leakage_power () {
      value : 1.3377;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.33253;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.99038;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.33253;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.99038;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.3377;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.034367;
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
      capacitance : 0.001117;
      rise_capacitance : 0.001117;
      fall_capacitance : 0.001084;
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
            "-0.013, -0.053", \
            "-0.002, -0.002" \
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
            "0.154, 0.314", \
            "0.254, 0.399" \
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
            "0.164, 0.246", \
            "0.321, 0.388" \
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
            "-0.096, -0.172", \
            "-0.204, -0.272" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001414;
      rise_capacitance : 0.001394;
      fall_capacitance : 0.001414;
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
            "-0.012, -0.051", \
            "-0.001, 0" \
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
            "0.155, 0.314", \
            "0.254, 0.399" \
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
            "0.163, 0.246", \
            "0.321, 0.388" \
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
            "-0.097, -0.172", \
            "-0.204, -0.272" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001413;
      rise_capacitance : 0.001413;
      fall_capacitance : 0.001379;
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
            "-0.005, -0.008", \
            "0.009, 0.018" \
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
            "0.152, 0.306", \
            "0.25, 0.389" \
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
            "0.164, 0.22", \
            "0.321, 0.368" \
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
            "-0.096, -0.146", \
            "-0.206, -0.254" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001344;
      rise_capacitance : 0.001344;
      fall_capacitance : 0.001321;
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
            "0.011, 0.018" \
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
            "0.151, 0.304", \
            "0.25, 0.389" \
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
            "0.165, 0.22", \
            "0.323, 0.368" \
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
            "-0.097, -0.148", \
            "-0.206, -0.254" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004877;
      rise_capacitance : 0.004782;
      fall_capacitance : 0.004877;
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
            "0.077457, 0.076308, 0.083762, 0.103671, 0.127889" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037276, 0.036585, 0.035977, 0.036113, 0.037746" \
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
            "0.000438, 0.000444, 0.000444, 0.000452, 0.000463" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007891, 0.007154, 0.006583, 0.006329, 0.006216" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.074774;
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.065145, 0.068789, 0.078431, 0.106038, 0.183988", \
            "0.06531, 0.068915, 0.0785, 0.106043, 0.183982", \
            "0.069233, 0.072799, 0.082319, 0.109835, 0.187828", \
            "0.082517, 0.086044, 0.095495, 0.122957, 0.200945", \
            "0.10411, 0.107569, 0.116883, 0.144076, 0.22177" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.024509, 0.020824, 0.011031, -0.017026, -0.095826", \
            "0.02456, 0.020865, 0.011061, -0.017009, -0.095819", \
            "0.024643, 0.020947, 0.011121, -0.016972, -0.095803", \
            "0.02476, 0.021048, 0.011209, -0.01691, -0.09577", \
            "0.024862, 0.021144, 0.0113, -0.016843, -0.095726" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.068325, 0.072025, 0.081851, 0.11005, 0.189091", \
            "0.068968, 0.072644, 0.08244, 0.110619, 0.189672", \
            "0.072696, 0.07634, 0.086079, 0.11417, 0.193223", \
            "0.083915, 0.087492, 0.097087, 0.124915, 0.203717", \
            "0.101824, 0.105329, 0.114757, 0.142242, 0.220576" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.068065, 0.071766, 0.081593, 0.109795, 0.188837", \
            "0.068715, 0.072391, 0.082185, 0.110362, 0.189418", \
            "0.072452, 0.076096, 0.085835, 0.113927, 0.192978", \
            "0.083679, 0.087255, 0.096851, 0.124678, 0.20348", \
            "0.101591, 0.105096, 0.114525, 0.14201, 0.220348" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.068044, 0.071747, 0.081574, 0.109778, 0.188819", \
            "0.068481, 0.072155, 0.081955, 0.110136, 0.189191", \
            "0.071164, 0.074813, 0.084559, 0.112669, 0.191721", \
            "0.079539, 0.083132, 0.092762, 0.120662, 0.199545", \
            "0.09367, 0.097199, 0.106683, 0.13429, 0.212829" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.068314, 0.072019, 0.081846, 0.110049, 0.189087", \
            "0.068744, 0.072419, 0.082219, 0.110399, 0.189474", \
            "0.071418, 0.075066, 0.084813, 0.112922, 0.191972", \
            "0.079764, 0.083356, 0.092985, 0.120885, 0.199774", \
            "0.093879, 0.097408, 0.106893, 0.1345, 0.213031" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.158373, 0.164482, 0.179914, 0.220877, 0.331374", \
            "0.166501, 0.172604, 0.187995, 0.228923, 0.339406", \
            "0.196333, 0.202396, 0.217749, 0.258681, 0.369231", \
            "0.267532, 0.273669, 0.289126, 0.330184, 0.440724", \
            "0.367682, 0.373901, 0.38953, 0.430755, 0.54115" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.025283, 0.029167, 0.039373, 0.067974, 0.146223", \
            "0.035564, 0.039384, 0.049535, 0.078161, 0.15649", \
            "0.053815, 0.059833, 0.073754, 0.104867, 0.182997", \
            "0.068623, 0.078369, 0.100699, 0.14957, 0.243937", \
            "0.068677, 0.083147, 0.115977, 0.186767, 0.320637" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.066472, 0.073284, 0.091281, 0.144303, 0.301472", \
            "0.06654, 0.073357, 0.091362, 0.144397, 0.301397", \
            "0.067055, 0.073819, 0.091736, 0.144587, 0.301555", \
            "0.069087, 0.075727, 0.093365, 0.145547, 0.301612", \
            "0.069568, 0.076102, 0.093404, 0.145453, 0.301566" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.030473, 0.035456, 0.048567, 0.085476, 0.187787", \
            "0.032119, 0.036535, 0.048781, 0.085583, 0.18785", \
            "0.048452, 0.052458, 0.062246, 0.091528, 0.188038", \
            "0.079582, 0.085025, 0.098369, 0.130684, 0.20911", \
            "0.12176, 0.12906, 0.14675, 0.18905, 0.27829" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.159408, 0.165582, 0.181222, 0.222869, 0.334657", \
            "0.167666, 0.173853, 0.189468, 0.231107, 0.342926", \
            "0.192735, 0.198892, 0.214472, 0.256052, 0.367881", \
            "0.24981, 0.255933, 0.27144, 0.31279, 0.42429", \
            "0.32909, 0.33526, 0.35086, 0.39216, 0.50329" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.066366, 0.073136, 0.091055, 0.143999, 0.301314", \
            "0.066387, 0.07315, 0.091063, 0.144012, 0.301273", \
            "0.066495, 0.073256, 0.091166, 0.144073, 0.30139", \
            "0.068154, 0.074779, 0.09242, 0.144774, 0.301456", \
            "0.07154, 0.07797, 0.0952, 0.14669, 0.30229" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.1593, 0.165477, 0.181133, 0.222767, 0.334552", \
            "0.167534, 0.173706, 0.189346, 0.230989, 0.342816", \
            "0.192638, 0.198795, 0.214389, 0.255955, 0.36779", \
            "0.249733, 0.255857, 0.271367, 0.31271, 0.42422", \
            "0.32902, 0.33519, 0.3508, 0.39209, 0.50322" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.066388, 0.073135, 0.091075, 0.144028, 0.301294", \
            "0.066381, 0.073129, 0.091071, 0.14399, 0.301316", \
            "0.066472, 0.073255, 0.091185, 0.144103, 0.301389", \
            "0.068181, 0.074776, 0.092413, 0.144753, 0.301473", \
            "0.07155, 0.07797, 0.09522, 0.14669, 0.30224" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.162135, 0.168302, 0.183936, 0.225581, 0.337372", \
            "0.168238, 0.174414, 0.190049, 0.231686, 0.343511", \
            "0.185039, 0.191209, 0.20679, 0.248384, 0.360207", \
            "0.222838, 0.228997, 0.244584, 0.286075, 0.39771", \
            "0.27391, 0.28015, 0.29592, 0.33751, 0.44888" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.066374, 0.073138, 0.09103, 0.144035, 0.301274", \
            "0.066362, 0.073127, 0.091067, 0.144042, 0.301366", \
            "0.066478, 0.073241, 0.091133, 0.144093, 0.301259", \
            "0.068282, 0.074932, 0.092524, 0.144859, 0.301443", \
            "0.07159, 0.0781, 0.09542, 0.14687, 0.30222" \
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
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.162502, 0.168681, 0.184315, 0.225959, 0.337746", \
            "0.168638, 0.174786, 0.19043, 0.232081, 0.343885", \
            "0.185408, 0.191556, 0.207169, 0.248757, 0.360594", \
            "0.2231, 0.229277, 0.244889, 0.286389, 0.39803", \
            "0.27415, 0.2804, 0.29616, 0.33777, 0.44916" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000748, 0.00299, 0.00897, 0.0262, 0.0748" \
          );
          values ( \
            "0.066371, 0.073118, 0.091037, 0.144035, 0.30129", \
            "0.0664, 0.07314, 0.091044, 0.144004, 0.301267", \
            "0.06646, 0.073237, 0.091165, 0.144099, 0.301297", \
            "0.068295, 0.074951, 0.092573, 0.144916, 0.301535", \
            "0.0716, 0.07814, 0.09543, 0.1469, 0.30232" \
          );
        }
      }
    }
  }
}
