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
    area : 22.5216;
    cell_leakage_power : 1.34436;
    leakage_power () {
      value : 1.34971;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.023808;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.33791;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 2.66602;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.33791;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 2.66602;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.34971;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.023808;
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
      rise_capacitance : 0.000827;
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
            "-0.073, -0.149", \
            "-0.118, -0.194" \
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
            "0.105, 0.295", \
            "0.14, 0.322" \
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
            "0.085, 0.159", \
            "0.229, 0.268" \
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
            "-0.042, -0.098", \
            "-0.055, -0.114" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000888;
      rise_capacitance : 0.000769;
      fall_capacitance : 0.000888;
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
            "-0.072, -0.147", \
            "-0.118, -0.194" \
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
            "0.104, 0.295", \
            "0.138, 0.32" \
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
            "0.086, 0.159", \
            "0.229, 0.27" \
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
            "-0.043, -0.098", \
            "-0.058, -0.116" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000762;
      rise_capacitance : 0.000735;
      fall_capacitance : 0.000762;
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
            "-0.065, -0.125", \
            "-0.11, -0.17" \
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
            "0.101, 0.281", \
            "0.134, 0.294" \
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
            "0.089, 0.147", \
            "0.239, 0.27" \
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
            "-0.047, -0.089", \
            "-0.069, -0.111" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000943;
      rise_capacitance : 0.000872;
      fall_capacitance : 0.000943;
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
            "-0.066, -0.125", \
            "-0.11, -0.17" \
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
            "0.1, 0.281", \
            "0.134, 0.292" \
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
            "0.09, 0.147", \
            "0.239, 0.27" \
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
            "-0.047, -0.088", \
            "-0.07, -0.112" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003476;
      rise_capacitance : 0.003476;
      fall_capacitance : 0.003429;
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
            "0.032378, 0.032006, 0.032203, 0.036422, 0.044753" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.033679, 0.033258, 0.033023, 0.033335, 0.034734" \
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
            "-0.00304, -0.003039, -0.003039, -0.003042, -0.003036" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003394, 0.003274, 0.003215, 0.003191, 0.003178" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.087432;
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.029028, 0.033314, 0.04446, 0.076521, 0.167838", \
            "0.028988, 0.033218, 0.044321, 0.076447, 0.167903", \
            "0.029693, 0.033905, 0.045096, 0.077396, 0.169112", \
            "0.033821, 0.038006, 0.049211, 0.081546, 0.173401", \
            "0.041742, 0.045836, 0.05695, 0.089243, 0.181035" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "-0.001568, -0.005869, -0.017241, -0.049814, -0.141809", \
            "-0.001557, -0.00586, -0.017233, -0.049809, -0.141806", \
            "-0.001534, -0.005838, -0.017214, -0.049796, -0.141801", \
            "-0.001502, -0.005807, -0.017188, -0.049775, -0.141786", \
            "-0.001468, -0.005775, -0.017157, -0.049751, -0.141769" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.030993, 0.035373, 0.046908, 0.079557, 0.170884", \
            "0.031687, 0.036053, 0.047577, 0.080254, 0.171748", \
            "0.035458, 0.039737, 0.05118, 0.083884, 0.175668", \
            "0.04382, 0.04796, 0.059205, 0.091758, 0.183774", \
            "0.056336, 0.060349, 0.071369, 0.103694, 0.195624" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.031251, 0.035631, 0.047166, 0.079817, 0.171143", \
            "0.031907, 0.036274, 0.0478, 0.080486, 0.171967", \
            "0.035646, 0.039925, 0.051368, 0.084073, 0.175858", \
            "0.043988, 0.048128, 0.059373, 0.091938, 0.183947", \
            "0.056502, 0.060514, 0.071534, 0.10386, 0.195789" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.031281, 0.035661, 0.047195, 0.079846, 0.171175", \
            "0.031729, 0.036096, 0.047624, 0.080299, 0.171791", \
            "0.034378, 0.038679, 0.050148, 0.082859, 0.174638", \
            "0.040864, 0.045043, 0.056349, 0.08897, 0.180991", \
            "0.050918, 0.054974, 0.06608, 0.098512, 0.19051" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.031013, 0.035392, 0.046927, 0.079581, 0.170907", \
            "0.031441, 0.03581, 0.047338, 0.080026, 0.171506", \
            "0.034074, 0.038373, 0.049843, 0.082556, 0.174334", \
            "0.040545, 0.044722, 0.056029, 0.088651, 0.180671", \
            "0.050594, 0.05465, 0.065757, 0.09819, 0.190186" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.093264, 0.109047, 0.144008, 0.235482, 0.493867", \
            "0.099484, 0.115116, 0.150001, 0.241584, 0.500061", \
            "0.111134, 0.127214, 0.162634, 0.254641, 0.513385", \
            "0.131469, 0.149143, 0.186031, 0.278563, 0.537469", \
            "0.153771, 0.173142, 0.211374, 0.304565, 0.5634" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.017329, 0.0289, 0.059439, 0.146173, 0.391034", \
            "0.026791, 0.039153, 0.069694, 0.156487, 0.401343", \
            "0.037676, 0.058985, 0.096921, 0.183451, 0.428127", \
            "0.040714, 0.075821, 0.136503, 0.244387, 0.488127", \
            "0.025117, 0.077877, 0.166567, 0.319937, 0.589177" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.03224, 0.049036, 0.092378, 0.222516, 0.60104", \
            "0.032345, 0.049193, 0.092452, 0.222319, 0.601211", \
            "0.03414, 0.050903, 0.093034, 0.222363, 0.601157", \
            "0.033573, 0.050185, 0.092405, 0.221843, 0.60109", \
            "0.038257, 0.053783, 0.0937, 0.220564, 0.599736" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.01443, 0.029622, 0.070386, 0.187461, 0.517465", \
            "0.018642, 0.031102, 0.070571, 0.187775, 0.517554", \
            "0.032048, 0.047471, 0.079184, 0.187852, 0.517528", \
            "0.055296, 0.07791, 0.118941, 0.209436, 0.51734", \
            "0.08708, 0.11875, 0.17411, 0.27934, 0.54192" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.080477, 0.096506, 0.132404, 0.225267, 0.48373", \
            "0.089866, 0.105866, 0.141745, 0.23466, 0.49328", \
            "0.117886, 0.133712, 0.16945, 0.262383, 0.52135", \
            "0.16553, 0.181662, 0.217554, 0.31049, 0.56964", \
            "0.22343, 0.24009, 0.27608, 0.36847, 0.62776" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.032201, 0.048899, 0.09205, 0.221998, 0.601047", \
            "0.032216, 0.048921, 0.092072, 0.22237, 0.601047", \
            "0.032938, 0.049395, 0.092308, 0.222347, 0.601002", \
            "0.036966, 0.052442, 0.094142, 0.223001, 0.60115", \
            "0.04212, 0.05651, 0.09608, 0.22369, 0.60161" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.081117, 0.097134, 0.13303, 0.225886, 0.484318", \
            "0.09043, 0.106418, 0.142298, 0.235228, 0.493831", \
            "0.118406, 0.134226, 0.16996, 0.262892, 0.52183", \
            "0.165975, 0.182115, 0.218035, 0.31103, 0.57013", \
            "0.22386, 0.24052, 0.27653, 0.36895, 0.62833" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.032239, 0.04885, 0.092045, 0.222266, 0.601151", \
            "0.032244, 0.048922, 0.092061, 0.222133, 0.60102", \
            "0.032926, 0.049406, 0.092298, 0.222328, 0.601155", \
            "0.036991, 0.052455, 0.094193, 0.222962, 0.60119", \
            "0.04205, 0.05648, 0.09606, 0.22373, 0.60157" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.085939, 0.101967, 0.137856, 0.230728, 0.489156", \
            "0.093764, 0.109761, 0.145651, 0.238566, 0.497184", \
            "0.115342, 0.131246, 0.167051, 0.26001, 0.51896", \
            "0.152253, 0.168643, 0.204797, 0.297887, 0.55705", \
            "0.19511, 0.21221, 0.24877, 0.34152, 0.60096" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.032179, 0.048895, 0.09202, 0.222226, 0.60118", \
            "0.032244, 0.048902, 0.092009, 0.222357, 0.600975", \
            "0.033028, 0.049423, 0.092243, 0.222051, 0.600968", \
            "0.036902, 0.052556, 0.094099, 0.222889, 0.6012", \
            "0.04197, 0.0568, 0.09646, 0.22366, 0.60143" \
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
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.086281, 0.102298, 0.138187, 0.231054, 0.489497", \
            "0.094079, 0.110076, 0.145963, 0.238877, 0.497515", \
            "0.11563, 0.131529, 0.167334, 0.260288, 0.51924", \
            "0.152472, 0.168869, 0.205037, 0.29816, 0.55736", \
            "0.1953, 0.2124, 0.24897, 0.34175, 0.60124" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000874, 0.0035, 0.0105, 0.0306, 0.0874" \
          );
          values ( \
            "0.032206, 0.048888, 0.092033, 0.222112, 0.601137", \
            "0.03225, 0.048891, 0.092031, 0.22207, 0.600951", \
            "0.032982, 0.049402, 0.092233, 0.222216, 0.600976", \
            "0.036867, 0.052539, 0.094136, 0.222756, 0.601168", \
            "0.04195, 0.05679, 0.09647, 0.22363, 0.60144" \
          );
        }
      }
    }
  }
}
