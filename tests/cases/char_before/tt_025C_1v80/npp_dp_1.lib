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
    area : 22.5216;
    cell_leakage_power : 0.554391;
    leakage_power () {
      value : 0.559627;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.02353;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.549272;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.08513;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 0.549272;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 1.08513;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.559627;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.02353;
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
      capacitance : 0.000908;
      rise_capacitance : 0.000839;
      fall_capacitance : 0.000908;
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
            "-0.075, -0.173", \
            "-0.125, -0.238" \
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
            "0.127, 0.313", \
            "0.173, 0.359" \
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
            "0.106, 0.194", \
            "0.255, 0.31" \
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
            "-0.054, -0.129", \
            "-0.082, -0.156" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000886;
      rise_capacitance : 0.000775;
      fall_capacitance : 0.000886;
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
            "-0.074, -0.17", \
            "-0.126, -0.238" \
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
            "0.126, 0.313", \
            "0.171, 0.356" \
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
            "0.107, 0.194", \
            "0.256, 0.311" \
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
            "-0.056, -0.13", \
            "-0.083, -0.158" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000766;
      rise_capacitance : 0.000736;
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
            "-0.076, -0.154", \
            "-0.13, -0.188" \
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
            "0.126, 0.303", \
            "0.167, 0.334" \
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
            "0.11, 0.183", \
            "0.263, 0.31" \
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
            "-0.061, -0.121", \
            "-0.101, -0.157" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000939;
      rise_capacitance : 0.000881;
      fall_capacitance : 0.000939;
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
            "-0.076, -0.155", \
            "-0.13, -0.188" \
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
            "0.123, 0.302", \
            "0.167, 0.333" \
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
            "0.111, 0.183", \
            "0.263, 0.31" \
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
            "-0.062, -0.121", \
            "-0.101, -0.157" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003425;
      rise_capacitance : 0.003425;
      fall_capacitance : 0.003374;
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
            "0.033065, 0.032692, 0.032459, 0.035358, 0.041955" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.03358, 0.033211, 0.032908, 0.032883, 0.033339" \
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
            "-0.002995, -0.002995, -0.002995, -0.002995, -0.002995" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003358, 0.003247, 0.003182, 0.003152, 0.003137" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.078475;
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.029549, 0.033407, 0.043421, 0.072225, 0.153823", \
            "0.029447, 0.033271, 0.043258, 0.072132, 0.153924", \
            "0.029888, 0.033664, 0.043682, 0.072699, 0.154878", \
            "0.032699, 0.03649, 0.04658, 0.075687, 0.158118", \
            "0.03877, 0.042512, 0.05257, 0.081672, 0.164122" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "-0.001255, -0.005111, -0.015312, -0.044614, -0.127217", \
            "-0.001242, -0.005099, -0.015302, -0.044607, -0.127211", \
            "-0.001215, -0.005074, -0.015281, -0.044592, -0.127201", \
            "-0.001179, -0.00504, -0.01525, -0.044568, -0.127184", \
            "-0.001144, -0.005006, -0.015218, -0.044541, -0.127165" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.03148, 0.035416, 0.04578, 0.075128, 0.156748", \
            "0.031941, 0.035867, 0.046223, 0.075632, 0.157459", \
            "0.034739, 0.038617, 0.048931, 0.078399, 0.160642", \
            "0.041807, 0.045587, 0.055771, 0.085178, 0.167784", \
            "0.052409, 0.056093, 0.06612, 0.095361, 0.17803" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.03174, 0.035675, 0.04604, 0.075388, 0.157008", \
            "0.032163, 0.03609, 0.046446, 0.075855, 0.157681", \
            "0.034922, 0.0388, 0.049114, 0.078583, 0.160825", \
            "0.041969, 0.045749, 0.055933, 0.08534, 0.167947", \
            "0.052565, 0.05625, 0.066276, 0.095518, 0.178189" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.03179, 0.035725, 0.046089, 0.075438, 0.157051", \
            "0.032062, 0.035989, 0.046348, 0.075756, 0.15758", \
            "0.033956, 0.037846, 0.048173, 0.07764, 0.159875", \
            "0.039228, 0.043036, 0.053263, 0.082702, 0.165307", \
            "0.047639, 0.051359, 0.061446, 0.090759, 0.17346" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.031518, 0.035453, 0.045818, 0.075166, 0.156779", \
            "0.031772, 0.0357, 0.046059, 0.075467, 0.15729", \
            "0.033649, 0.037539, 0.047866, 0.077334, 0.159569", \
            "0.038904, 0.042712, 0.052939, 0.082378, 0.164985", \
            "0.047311, 0.051031, 0.061119, 0.090432, 0.173133" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.114599, 0.13041, 0.164745, 0.251055, 0.490948", \
            "0.122094, 0.137824, 0.172116, 0.258505, 0.498487", \
            "0.137201, 0.153025, 0.187629, 0.274384, 0.514596", \
            "0.165378, 0.182836, 0.219074, 0.306662, 0.547075", \
            "0.201875, 0.220972, 0.258897, 0.347687, 0.58844" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.021042, 0.034173, 0.068896, 0.167808, 0.445943", \
            "0.031896, 0.045104, 0.07989, 0.178878, 0.457023", \
            "0.048202, 0.069733, 0.108995, 0.207793, 0.485867", \
            "0.060823, 0.096504, 0.159336, 0.272697, 0.550167", \
            "0.058687, 0.112347, 0.204537, 0.365317, 0.657767" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.035883, 0.052038, 0.092625, 0.212824, 0.567121", \
            "0.03593, 0.052131, 0.092699, 0.212837, 0.567121", \
            "0.037481, 0.053256, 0.093204, 0.212935, 0.567123", \
            "0.037045, 0.053298, 0.09347, 0.212936, 0.567155", \
            "0.039992, 0.055643, 0.094232, 0.212046, 0.566135" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.018085, 0.035209, 0.081155, 0.213675, 0.586306", \
            "0.020686, 0.035827, 0.081336, 0.213767, 0.586311", \
            "0.03457, 0.050584, 0.086874, 0.213777, 0.5863", \
            "0.058727, 0.081509, 0.124274, 0.22822, 0.58623", \
            "0.09191, 0.12344, 0.17995, 0.29119, 0.59964" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.098443, 0.114495, 0.149727, 0.237337, 0.477231", \
            "0.108253, 0.124287, 0.15951, 0.247182, 0.487222", \
            "0.138795, 0.154714, 0.189873, 0.277654, 0.51807", \
            "0.199221, 0.215398, 0.250844, 0.33872, 0.57951", \
            "0.27713, 0.29381, 0.32955, 0.4175, 0.65873" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.035849, 0.051857, 0.092182, 0.212561, 0.56711", \
            "0.035856, 0.051874, 0.092196, 0.212559, 0.567109", \
            "0.036068, 0.052082, 0.092328, 0.212583, 0.567113", \
            "0.039219, 0.054573, 0.093924, 0.213061, 0.56712", \
            "0.04403, 0.05829, 0.09607, 0.21428, 0.56761" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.099236, 0.115286, 0.150517, 0.238127, 0.478024", \
            "0.108952, 0.124984, 0.160206, 0.247876, 0.487918", \
            "0.139406, 0.155321, 0.19048, 0.278261, 0.51868", \
            "0.199773, 0.215962, 0.251446, 0.33934, 0.58013", \
            "0.27765, 0.29433, 0.33008, 0.41809, 0.65938" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.035843, 0.051852, 0.092178, 0.212559, 0.567117", \
            "0.035859, 0.051865, 0.092193, 0.212557, 0.567113", \
            "0.036069, 0.052082, 0.092323, 0.212581, 0.567114", \
            "0.039246, 0.054614, 0.093982, 0.213086, 0.56712", \
            "0.04405, 0.0583, 0.09611, 0.21439, 0.56768" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.105592, 0.121638, 0.156864, 0.244479, 0.484391", \
            "0.114032, 0.130067, 0.165291, 0.252963, 0.493021", \
            "0.137856, 0.153815, 0.189005, 0.276777, 0.51717", \
            "0.185276, 0.201682, 0.23734, 0.32539, 0.56618", \
            "0.24602, 0.26313, 0.29944, 0.38774, 0.62904" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.035849, 0.05185, 0.092173, 0.212546, 0.5671", \
            "0.03586, 0.051866, 0.092186, 0.212551, 0.567109", \
            "0.036108, 0.052078, 0.092303, 0.21257, 0.567112", \
            "0.039333, 0.05477, 0.094054, 0.213118, 0.56712", \
            "0.04401, 0.05874, 0.0966, 0.21435, 0.56759" \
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
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.106016, 0.12206, 0.157284, 0.244898, 0.484812", \
            "0.11442, 0.130456, 0.16568, 0.25335, 0.493409", \
            "0.138218, 0.154174, 0.189362, 0.277134, 0.51753", \
            "0.185557, 0.201968, 0.237647, 0.32572, 0.56651", \
            "0.24627, 0.26338, 0.2997, 0.38803, 0.62937" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000785, 0.00314, 0.00942, 0.0275, 0.0785" \
          );
          values ( \
            "0.035844, 0.051843, 0.092168, 0.212544, 0.5671", \
            "0.035849, 0.051863, 0.092179, 0.21255, 0.567111", \
            "0.036103, 0.052074, 0.092296, 0.212568, 0.567114", \
            "0.039351, 0.054793, 0.094093, 0.213145, 0.56713", \
            "0.04402, 0.05876, 0.09663, 0.21441, 0.56764" \
          );
        }
      }
    }
  }
}
