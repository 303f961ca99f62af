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
    area : 26.2752;
    cell_leakage_power : 1.67494;
    leakage_power () {
      value : 1.34999;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.024032;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.33819;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98754;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.33819;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.98754;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.34999;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.024032;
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
            "-0.035, -0.147", \
            "-0.028, -0.091" \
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
            "0.121, 0.308", \
            "0.159, 0.339" \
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
            "0.101, 0.181", \
            "0.26, 0.303" \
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
            "-0.048, -0.104", \
            "-0.066, -0.12" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000896;
      rise_capacitance : 0.000769;
      fall_capacitance : 0.000896;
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
            "-0.035, -0.146", \
            "-0.027, -0.09" \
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
            "0.12, 0.306", \
            "0.159, 0.339" \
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
            "0.102, 0.181", \
            "0.26, 0.305" \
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
            "-0.048, -0.103", \
            "-0.067, -0.121" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000764;
      rise_capacitance : 0.00073;
      fall_capacitance : 0.000764;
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
            "-0.028, -0.114", \
            "-0.015, -0.046" \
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
            "0.117, 0.292", \
            "0.155, 0.315" \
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
            "0.105, 0.167", \
            "0.264, 0.301" \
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
            "-0.052, -0.096", \
            "-0.078, -0.118" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000944;
      rise_capacitance : 0.000875;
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
            "-0.028, -0.115", \
            "-0.014, -0.047" \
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
            "0.118, 0.292", \
            "0.153, 0.313" \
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
            "0.106, 0.167", \
            "0.266, 0.301" \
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
            "-0.052, -0.095", \
            "-0.077, -0.119" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003592;
      rise_capacitance : 0.003592;
      fall_capacitance : 0.003556;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.046861, 0.045331, 0.044229, 0.048332, 0.057533" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036974, 0.036586, 0.036327, 0.036563, 0.03786" \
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
            "-0.003046, -0.003046, -0.003046, -0.003045, -0.003044" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004151, 0.003854, 0.003599, 0.003482, 0.003427" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.112687;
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
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.04447, 0.049935, 0.064361, 0.106006, 0.224888", \
            "0.044368, 0.049803, 0.064213, 0.105889, 0.224805", \
            "0.045062, 0.050498, 0.06496, 0.106751, 0.225769", \
            "0.049277, 0.054693, 0.069148, 0.110962, 0.229994", \
            "0.057657, 0.062976, 0.077301, 0.118982, 0.237934" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.007777, 0.002183, -0.01252, -0.054587, -0.173872", \
            "0.00779, 0.002188, -0.012509, -0.054582, -0.173868", \
            "0.007814, 0.00221, -0.012491, -0.05457, -0.173865", \
            "0.00785, 0.002242, -0.012464, -0.05455, -0.173852", \
            "0.00788, 0.002274, -0.012437, -0.054527, -0.173834" \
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
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.046499, 0.052107, 0.066899, 0.10906, 0.227922", \
            "0.04707, 0.052668, 0.067452, 0.109639, 0.228563", \
            "0.050665, 0.056193, 0.070905, 0.113109, 0.232188", \
            "0.059706, 0.065071, 0.07953, 0.121523, 0.240697", \
            "0.073391, 0.078571, 0.092702, 0.134271, 0.253274" \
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
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.04676, 0.052368, 0.067161, 0.109323, 0.228183", \
            "0.0473, 0.052897, 0.067682, 0.109869, 0.228792", \
            "0.050858, 0.056387, 0.0711, 0.113304, 0.232384", \
            "0.059879, 0.065244, 0.079703, 0.121698, 0.240868", \
            "0.073556, 0.078737, 0.092869, 0.134438, 0.253439" \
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
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.046779, 0.052387, 0.06718, 0.109347, 0.228218", \
            "0.047154, 0.052754, 0.06754, 0.109727, 0.228653", \
            "0.049694, 0.055241, 0.069978, 0.112187, 0.231254", \
            "0.056591, 0.062006, 0.076548, 0.118629, 0.237826", \
            "0.067507, 0.072759, 0.087021, 0.128774, 0.247897" \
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
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.046518, 0.052125, 0.066919, 0.109085, 0.227955", \
            "0.046876, 0.052475, 0.067261, 0.109449, 0.228376", \
            "0.049399, 0.054946, 0.069681, 0.111891, 0.230958", \
            "0.056274, 0.061689, 0.076231, 0.11831, 0.237509", \
            "0.067184, 0.072437, 0.086698, 0.12845, 0.247575" \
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
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.114381, 0.12475, 0.148982, 0.210165, 0.377849", \
            "0.120529, 0.130876, 0.155105, 0.216339, 0.384093", \
            "0.1337, 0.14414, 0.168561, 0.230013, 0.397893", \
            "0.158026, 0.169198, 0.194611, 0.256704, 0.424735", \
            "0.185439, 0.197452, 0.22398, 0.287089, 0.45543" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.033337, 0.046075, 0.079748, 0.1757, 0.445703", \
            "0.043603, 0.056341, 0.090065, 0.186091, 0.456033", \
            "0.065953, 0.082442, 0.117447, 0.213259, 0.483127", \
            "0.087735, 0.114202, 0.167897, 0.274547, 0.543717", \
            "0.096147, 0.134897, 0.212357, 0.361877, 0.645447" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.043421, 0.054085, 0.081304, 0.161857, 0.403977", \
            "0.043532, 0.054204, 0.081369, 0.161872, 0.40409", \
            "0.044839, 0.055167, 0.081853, 0.162084, 0.404071", \
            "0.046392, 0.056712, 0.082981, 0.162538, 0.404284", \
            "0.052048, 0.061544, 0.086134, 0.163276, 0.403759" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.037343, 0.053958, 0.098185, 0.225319, 0.5854", \
            "0.03808, 0.054091, 0.098315, 0.225389, 0.585433", \
            "0.053728, 0.06593, 0.102512, 0.225375, 0.585416", \
            "0.086686, 0.103472, 0.139996, 0.239797, 0.58533", \
            "0.13083, 0.15321, 0.20091, 0.30374, 0.60115" \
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
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.101607, 0.112143, 0.136798, 0.198538, 0.366218", \
            "0.110698, 0.121249, 0.145902, 0.20768, 0.375441", \
            "0.138889, 0.149374, 0.173978, 0.235819, 0.403771", \
            "0.191693, 0.202361, 0.22719, 0.289183, 0.45715", \
            "0.25574, 0.26682, 0.29201, 0.35392, 0.52198" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.043299, 0.053838, 0.080893, 0.161637, 0.403973", \
            "0.043301, 0.05384, 0.08092, 0.161582, 0.404114", \
            "0.043826, 0.054285, 0.081201, 0.161756, 0.404116", \
            "0.048781, 0.058359, 0.083925, 0.162884, 0.404068", \
            "0.05644, 0.06499, 0.08812, 0.16466, 0.40479" \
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
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.10224, 0.112783, 0.137435, 0.199174, 0.366858", \
            "0.111278, 0.121817, 0.146471, 0.208246, 0.376023", \
            "0.139396, 0.14988, 0.174491, 0.236327, 0.404282", \
            "0.192154, 0.202827, 0.227673, 0.289698, 0.45767", \
            "0.25617, 0.26725, 0.29246, 0.35438, 0.52251" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.043288, 0.053809, 0.08089, 0.161654, 0.404079", \
            "0.043293, 0.053858, 0.080898, 0.161637, 0.404075", \
            "0.043824, 0.05431, 0.081204, 0.161757, 0.404136", \
            "0.048807, 0.058407, 0.083971, 0.162908, 0.404198", \
            "0.05646, 0.065, 0.08811, 0.16471, 0.4049" \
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
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.107037, 0.117587, 0.142238, 0.203978, 0.371676", \
            "0.114737, 0.125281, 0.149931, 0.211705, 0.379481", \
            "0.136572, 0.147068, 0.171704, 0.233547, 0.401484", \
            "0.177424, 0.18822, 0.213238, 0.275394, 0.44346", \
            "0.22562, 0.2369, 0.26249, 0.32484, 0.49309" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.043276, 0.053832, 0.080897, 0.161646, 0.404059", \
            "0.043308, 0.053832, 0.080893, 0.161598, 0.404023", \
            "0.04382, 0.054265, 0.081148, 0.161729, 0.404098", \
            "0.048245, 0.058092, 0.083783, 0.162809, 0.404066", \
            "0.05511, 0.06413, 0.08801, 0.16465, 0.40484" \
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
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.107405, 0.11794, 0.142586, 0.204322, 0.37202", \
            "0.115065, 0.125604, 0.150257, 0.212036, 0.379799", \
            "0.13686, 0.14737, 0.172004, 0.233843, 0.401776", \
            "0.177658, 0.188455, 0.21348, 0.275665, 0.44373", \
            "0.22582, 0.23711, 0.2627, 0.32507, 0.49333" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00113, 0.00451, 0.0135, 0.0394, 0.113" \
          );
          values ( \
            "0.043287, 0.0538, 0.080876, 0.161641, 0.404094", \
            "0.043311, 0.053831, 0.080894, 0.161651, 0.404086", \
            "0.043805, 0.054244, 0.081141, 0.161731, 0.404051", \
            "0.048275, 0.05811, 0.083813, 0.162828, 0.40421", \
            "0.05512, 0.06415, 0.08798, 0.16473, 0.40475" \
          );
        }
      }
    }
  }
}
