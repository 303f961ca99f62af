library ("npp_dp_1__ss_075C_1v80") {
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
  nom_temperature : 75;
  default_operating_conditions : "ss_075C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("ss_075C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 75;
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
    cell_leakage_power : 1.22506;
    leakage_power () {
      value : 1.23172;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.027372;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.21606;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 2.4251;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.21605;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 2.42509;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.23172;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.027372;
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
      rise_capacitance : 0.000836;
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
            "-0.108, -0.22", \
            "-0.185, -0.29" \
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
            "0.163, 0.341", \
            "0.216, 0.391" \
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
            "0.127, 0.231", \
            "0.274, 0.346" \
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
            "-0.07, -0.163", \
            "-0.113, -0.197" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000885;
      rise_capacitance : 0.00078;
      fall_capacitance : 0.000885;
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
            "-0.107, -0.22", \
            "-0.183, -0.29" \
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
            "0.162, 0.341", \
            "0.216, 0.391" \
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
            "0.128, 0.231", \
            "0.276, 0.346" \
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
            "-0.071, -0.163", \
            "-0.113, -0.197" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.000765;
      rise_capacitance : 0.000738;
      fall_capacitance : 0.000765;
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
            "-0.096, -0.186", \
            "-0.175, -0.256" \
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
            "0.157, 0.327", \
            "0.21, 0.371" \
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
            "0.137, 0.217", \
            "0.282, 0.344" \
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
            "-0.078, -0.151", \
            "-0.127, -0.195" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.00094;
      rise_capacitance : 0.000892;
      fall_capacitance : 0.00094;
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
            "-0.097, -0.186", \
            "-0.173, -0.256" \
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
            "0.156, 0.325", \
            "0.21, 0.371" \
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
            "0.136, 0.217", \
            "0.282, 0.344" \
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
            "-0.079, -0.151", \
            "-0.127, -0.195" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003393;
      rise_capacitance : 0.003393;
      fall_capacitance : 0.003343;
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
            "0.034459, 0.03418, 0.034002, 0.035885, 0.041072" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034033, 0.033706, 0.033398, 0.033292, 0.03356" \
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
            "-0.002985, -0.002986, -0.002988, -0.002984, -0.002986" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003374, 0.003262, 0.003183, 0.003147, 0.003131" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.058766;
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.030477, 0.033371, 0.040889, 0.062299, 0.122737", \
            "0.030374, 0.033244, 0.040743, 0.062246, 0.122985", \
            "0.030745, 0.03355, 0.040999, 0.062605, 0.12387", \
            "0.03263, 0.035449, 0.042972, 0.064715, 0.126317", \
            "0.037335, 0.040123, 0.047629, 0.069387, 0.131025" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "-0.000819, -0.003692, -0.011335, -0.033305, -0.095196", \
            "-0.000782, -0.003677, -0.011321, -0.03329, -0.095184", \
            "-0.000748, -0.003647, -0.011296, -0.033268, -0.095156", \
            "-0.000708, -0.003605, -0.011255, -0.033236, -0.095123", \
            "-0.000666, -0.003563, -0.011212, -0.033199, -0.095094" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.032409, 0.035347, 0.043111, 0.065046, 0.125627", \
            "0.032714, 0.035639, 0.043394, 0.065437, 0.126297", \
            "0.034663, 0.037563, 0.045289, 0.067395, 0.128811", \
            "0.040822, 0.04365, 0.051267, 0.073312, 0.135144", \
            "0.050313, 0.053062, 0.060544, 0.08243, 0.14431" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.032672, 0.03561, 0.043374, 0.065308, 0.125888", \
            "0.032939, 0.035865, 0.043621, 0.065663, 0.126522", \
            "0.034843, 0.037745, 0.045471, 0.06758, 0.128993", \
            "0.040982, 0.043809, 0.051427, 0.073472, 0.135303", \
            "0.050462, 0.053213, 0.060691, 0.08258, 0.144462" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.032736, 0.035675, 0.04344, 0.065367, 0.125932", \
            "0.032915, 0.035841, 0.043596, 0.06564, 0.126484", \
            "0.03418, 0.037086, 0.044818, 0.066925, 0.128334", \
            "0.038507, 0.041356, 0.049007, 0.071081, 0.132914", \
            "0.045822, 0.0486, 0.056133, 0.078088, 0.140003" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.03246, 0.035401, 0.043165, 0.065094, 0.125653", \
            "0.032621, 0.035548, 0.043304, 0.065326, 0.126191", \
            "0.033871, 0.036776, 0.044508, 0.066617, 0.128026", \
            "0.038182, 0.04103, 0.04868, 0.070754, 0.132588", \
            "0.045487, 0.048264, 0.055797, 0.077754, 0.139668" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.147444, 0.162089, 0.193634, 0.267941, 0.465024", \
            "0.155994, 0.170612, 0.202133, 0.276512, 0.473671", \
            "0.174, 0.188468, 0.219985, 0.294594, 0.491946", \
            "0.207795, 0.223587, 0.25654, 0.332222, 0.529883", \
            "0.254579, 0.272084, 0.307234, 0.384915, 0.58327" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.025561, 0.038461, 0.072746, 0.170721, 0.445073", \
            "0.036588, 0.049493, 0.083866, 0.181966, 0.456313", \
            "0.056588, 0.075944, 0.11338, 0.211391, 0.485717", \
            "0.074533, 0.106672, 0.166242, 0.277177, 0.551077", \
            "0.078637, 0.126987, 0.214687, 0.372067, 0.660167" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.042684, 0.056519, 0.090072, 0.185892, 0.472382", \
            "0.042707, 0.056596, 0.0901, 0.185871, 0.472298", \
            "0.043402, 0.057224, 0.090595, 0.186049, 0.47239", \
            "0.044612, 0.058714, 0.091938, 0.186975, 0.472353", \
            "0.04587, 0.06009, 0.09266, 0.186643, 0.471775" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.022893, 0.039944, 0.085598, 0.21746, 0.587206", \
            "0.02434, 0.040163, 0.085801, 0.217675, 0.587314", \
            "0.038371, 0.053589, 0.090355, 0.21769, 0.58714", \
            "0.063608, 0.084763, 0.126433, 0.230648, 0.58723", \
            "0.09881, 0.12754, 0.18173, 0.29152, 0.59993" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.125561, 0.140391, 0.172707, 0.248304, 0.445578", \
            "0.13556, 0.150382, 0.182696, 0.258352, 0.455741", \
            "0.166978, 0.181741, 0.213997, 0.28975, 0.48754", \
            "0.239033, 0.253875, 0.286147, 0.36191, 0.56012", \
            "0.33782, 0.35309, 0.38591, 0.46219, 0.66084" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.042663, 0.056346, 0.089557, 0.185337, 0.472292", \
            "0.042588, 0.056299, 0.08956, 0.185465, 0.472279", \
            "0.042677, 0.056476, 0.089652, 0.18532, 0.472161", \
            "0.04503, 0.058368, 0.090867, 0.185769, 0.4722", \
            "0.04978, 0.06256, 0.09395, 0.18775, 0.47288" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.126629, 0.141456, 0.173766, 0.249368, 0.446653", \
            "0.13651, 0.151322, 0.183635, 0.259293, 0.456698", \
            "0.167788, 0.182534, 0.214786, 0.290552, 0.48834", \
            "0.239771, 0.254626, 0.286915, 0.36269, 0.56089", \
            "0.33848, 0.35376, 0.3866, 0.46293, 0.66163" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.042624, 0.056347, 0.089494, 0.185377, 0.472262", \
            "0.042647, 0.056292, 0.089557, 0.185434, 0.472193", \
            "0.042716, 0.056466, 0.08962, 0.185425, 0.472305", \
            "0.04498, 0.058362, 0.090902, 0.185844, 0.47213", \
            "0.04986, 0.06248, 0.09398, 0.18783, 0.4728" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.135555, 0.150377, 0.182676, 0.258276, 0.455552", \
            "0.144511, 0.159332, 0.191638, 0.267298, 0.464749", \
            "0.169084, 0.183861, 0.216133, 0.291883, 0.48965", \
            "0.224432, 0.239458, 0.272038, 0.34796, 0.54618", \
            "0.3013, 0.31699, 0.35043, 0.42718, 0.62604" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.042662, 0.056327, 0.089536, 0.185359, 0.472214", \
            "0.042576, 0.056279, 0.089564, 0.185371, 0.472284", \
            "0.042755, 0.056477, 0.089642, 0.1853, 0.472302", \
            "0.045318, 0.058748, 0.091127, 0.185907, 0.47234", \
            "0.05004, 0.06301, 0.09463, 0.18808, 0.47281" \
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
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.13612, 0.15093, 0.183233, 0.258828, 0.456119", \
            "0.145041, 0.159855, 0.192158, 0.26781, 0.465264", \
            "0.169572, 0.184339, 0.216608, 0.292358, 0.49013", \
            "0.224834, 0.239867, 0.27246, 0.34839, 0.5466", \
            "0.30163, 0.31733, 0.35077, 0.42756, 0.62647" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00705, 0.0206, 0.0588" \
          );
          values ( \
            "0.042652, 0.056279, 0.089502, 0.185388, 0.472047", \
            "0.042646, 0.056339, 0.089528, 0.185422, 0.472209", \
            "0.04273, 0.056468, 0.089637, 0.185426, 0.472249", \
            "0.045323, 0.058739, 0.091173, 0.185766, 0.47225", \
            "0.04994, 0.06305, 0.09462, 0.18809, 0.47294" \
          );
        }
      }
    }
  }
}
