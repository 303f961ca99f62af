library ("npp_dp_1__tt_025C_1v80") {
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
  cell ("npp_dp_1") {
    area : 26.2752;
    cell_leakage_power : 0.687713;
    leakage_power () {
      value : 0.559766;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.02366;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.54941;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61802;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 0.54941;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 1.61802;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.559766;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.02366;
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
      capacitance : 0.00091;
      rise_capacitance : 0.000831;
      fall_capacitance : 0.00091;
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
            "-0.042, -0.167", \
            "-0.052, -0.123" \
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
            "0.148, 0.329", \
            "0.196, 0.373" \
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
            "0.121, 0.217", \
            "0.278, 0.343" \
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
            "-0.062, -0.14", \
            "-0.098, -0.169" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000887;
      rise_capacitance : 0.000775;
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
            "-0.041, -0.163", \
            "-0.051, -0.121" \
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
            "0.147, 0.329", \
            "0.196, 0.371" \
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
            "0.122, 0.217", \
            "0.28, 0.343" \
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
            "-0.063, -0.14", \
            "-0.1, -0.169" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000768;
      rise_capacitance : 0.000736;
      fall_capacitance : 0.000768;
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
            "-0.034, -0.137", \
            "-0.039, -0.081" \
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
            "0.144, 0.315", \
            "0.19, 0.353" \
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
            "0.127, 0.203", \
            "0.284, 0.339" \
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
            "-0.068, -0.13", \
            "-0.11, -0.165" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000941;
      rise_capacitance : 0.000881;
      fall_capacitance : 0.000941;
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
            "-0.034, -0.136", \
            "-0.038, -0.08" \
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
            "0.143, 0.313", \
            "0.19, 0.351" \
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
            "0.128, 0.203", \
            "0.284, 0.339" \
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
            "-0.069, -0.13", \
            "-0.11, -0.165" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003538;
      rise_capacitance : 0.003538;
      fall_capacitance : 0.003502;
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
            "0.04741, 0.046267, 0.044674, 0.047254, 0.054547" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036778, 0.036433, 0.036126, 0.036074, 0.036464" \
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
            "-0.003003, -0.003003, -0.003005, -0.003003, -0.003" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004103, 0.003853, 0.003589, 0.003451, 0.003391" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.089684;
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.044747, 0.049131, 0.060731, 0.093839, 0.187928", \
            "0.044634, 0.048988, 0.060569, 0.093689, 0.187812", \
            "0.045058, 0.04939, 0.060973, 0.094161, 0.188359", \
            "0.047867, 0.052213, 0.063847, 0.09711, 0.191374", \
            "0.054197, 0.058501, 0.070084, 0.103312, 0.197549" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.008383, 0.003923, -0.007884, -0.041365, -0.135878", \
            "0.0084, 0.003931, -0.007871, -0.041356, -0.135873", \
            "0.008425, 0.003957, -0.007852, -0.04134, -0.135861", \
            "0.008465, 0.003995, -0.00782, -0.041317, -0.135842", \
            "0.008501, 0.004028, -0.007785, -0.04129, -0.135825" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.046749, 0.051238, 0.063139, 0.096728, 0.190872", \
            "0.047145, 0.051619, 0.063506, 0.097114, 0.191304", \
            "0.04965, 0.054092, 0.065949, 0.099587, 0.193927", \
            "0.057115, 0.061461, 0.07317, 0.106703, 0.201191", \
            "0.068515, 0.072747, 0.084243, 0.117521, 0.21196" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.047012, 0.0515, 0.063402, 0.096993, 0.191128", \
            "0.047375, 0.051848, 0.063738, 0.097346, 0.19154", \
            "0.04984, 0.054283, 0.066138, 0.09978, 0.194117", \
            "0.057282, 0.061627, 0.073335, 0.10687, 0.201358", \
            "0.068673, 0.072905, 0.084402, 0.11768, 0.21212" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.047042, 0.051532, 0.063436, 0.097032, 0.191178", \
            "0.04729, 0.051764, 0.063656, 0.097266, 0.191463", \
            "0.049023, 0.053471, 0.065335, 0.098974, 0.1933", \
            "0.054484, 0.05886, 0.070616, 0.1042, 0.198696", \
            "0.063448, 0.067723, 0.079308, 0.112699, 0.207202" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.046777, 0.051269, 0.063172, 0.096768, 0.190916", \
            "0.047009, 0.051484, 0.063375, 0.096985, 0.19118", \
            "0.048723, 0.053173, 0.065037, 0.098674, 0.193003", \
            "0.054163, 0.058538, 0.070296, 0.103879, 0.19837", \
            "0.063119, 0.067394, 0.078979, 0.11237, 0.206876" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.139831, 0.149155, 0.171059, 0.224082, 0.362346", \
            "0.147275, 0.156606, 0.178517, 0.231568, 0.36988", \
            "0.163171, 0.172521, 0.194519, 0.247736, 0.386168", \
            "0.195199, 0.205143, 0.228016, 0.282013, 0.420662", \
            "0.236803, 0.247519, 0.271626, 0.327073, 0.46652" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.040217, 0.052888, 0.086649, 0.182202, 0.449543", \
            "0.051075, 0.063766, 0.097587, 0.193218, 0.460543", \
            "0.077667, 0.09251, 0.126565, 0.222092, 0.489397", \
            "0.109514, 0.133417, 0.183827, 0.286877, 0.553747", \
            "0.131737, 0.166847, 0.239937, 0.383457, 0.661287" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.048275, 0.057393, 0.080506, 0.146192, 0.34318", \
            "0.048342, 0.057473, 0.080571, 0.146195, 0.34312", \
            "0.049088, 0.05811, 0.08094, 0.146343, 0.343172", \
            "0.050847, 0.059785, 0.082403, 0.147129, 0.343423", \
            "0.054817, 0.063414, 0.085022, 0.14835, 0.343319" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.045803, 0.062301, 0.106477, 0.232531, 0.587634", \
            "0.045987, 0.062446, 0.106625, 0.232642, 0.587588", \
            "0.058789, 0.071238, 0.109371, 0.232561, 0.587625", \
            "0.093267, 0.108542, 0.143279, 0.24401, 0.58756", \
            "0.13951, 0.15964, 0.20419, 0.30283, 0.59975" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.12367, 0.133155, 0.15544, 0.208956, 0.347252", \
            "0.133275, 0.142745, 0.165026, 0.218581, 0.356946", \
            "0.163188, 0.172635, 0.194911, 0.248543, 0.387114", \
            "0.228134, 0.237714, 0.26019, 0.31396, 0.45269", \
            "0.31265, 0.32258, 0.34552, 0.39977, 0.53897" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.048095, 0.057102, 0.080011, 0.145788, 0.343076", \
            "0.048109, 0.05711, 0.080063, 0.145785, 0.343136", \
            "0.048316, 0.05731, 0.080193, 0.145796, 0.343112", \
            "0.051799, 0.06029, 0.08226, 0.146656, 0.34323", \
            "0.0586, 0.06621, 0.08649, 0.14915, 0.3442" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.124484, 0.133964, 0.156243, 0.209751, 0.348042", \
            "0.133983, 0.143466, 0.165748, 0.219296, 0.357661", \
            "0.163793, 0.173257, 0.195528, 0.24916, 0.387731", \
            "0.228709, 0.238295, 0.260785, 0.31457, 0.45331", \
            "0.31316, 0.32311, 0.34604, 0.40033, 0.5396" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.048071, 0.057108, 0.080048, 0.145783, 0.343135", \
            "0.048102, 0.057112, 0.080054, 0.145784, 0.343011", \
            "0.048312, 0.057319, 0.080198, 0.145833, 0.343073", \
            "0.05182, 0.060316, 0.082296, 0.146738, 0.34322", \
            "0.05855, 0.06621, 0.08651, 0.14915, 0.34428" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.130781, 0.140261, 0.162543, 0.216057, 0.354358", \
            "0.13914, 0.148614, 0.170897, 0.224449, 0.362816", \
            "0.162745, 0.172218, 0.194499, 0.248124, 0.386665", \
            "0.213396, 0.223074, 0.245694, 0.29965, 0.43843", \
            "0.27961, 0.28973, 0.31304, 0.36772, 0.50706" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.048093, 0.057087, 0.080001, 0.145778, 0.343085", \
            "0.048105, 0.057107, 0.080015, 0.145775, 0.343137", \
            "0.048305, 0.057298, 0.080159, 0.145814, 0.343098", \
            "0.051651, 0.06024, 0.08232, 0.146784, 0.343108", \
            "0.05766, 0.06573, 0.08659, 0.14932, 0.34419" \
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
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.131234, 0.140709, 0.162989, 0.216497, 0.354791", \
            "0.139553, 0.149023, 0.171307, 0.224851, 0.363216", \
            "0.163135, 0.172596, 0.194875, 0.248497, 0.387043", \
            "0.213698, 0.223382, 0.246014, 0.299981, 0.43876", \
            "0.27987, 0.28999, 0.3133, 0.36799, 0.50738" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000897, 0.00359, 0.0108, 0.0314, 0.0897" \
          );
          values ( \
            "0.048083, 0.057093, 0.080038, 0.145769, 0.343126", \
            "0.048097, 0.057104, 0.080044, 0.145771, 0.343113", \
            "0.048291, 0.057297, 0.08015, 0.145779, 0.343101", \
            "0.051673, 0.060273, 0.082345, 0.146811, 0.343237", \
            "0.05768, 0.06577, 0.0866, 0.14937, 0.34428" \
          );
        }
      }
    }
  }
}
