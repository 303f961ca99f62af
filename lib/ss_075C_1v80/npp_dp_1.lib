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
      rise_capacitance : 0.000844;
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
      rise_capacitance : 0.000781;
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
            "-0.105, -0.22", \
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
            "0.216, 0.389" \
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
            "0.274, 0.346" \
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
            "0.135, 0.217", \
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
      capacitance : 0.000942;
      rise_capacitance : 0.000892;
      fall_capacitance : 0.000942;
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
            "-0.095, -0.186", \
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
            "0.034459, 0.034179, 0.034003, 0.035888, 0.041072" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034033, 0.033705, 0.033397, 0.033294, 0.03356" \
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
            "-0.002984, -0.002984, -0.002984, -0.002984, -0.002986" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003374, 0.003263, 0.003183, 0.003147, 0.003131" \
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
            "0.030478, 0.033371, 0.04089, 0.062292, 0.122737", \
            "0.030374, 0.033244, 0.040743, 0.062245, 0.122987", \
            "0.030743, 0.033551, 0.040998, 0.0626, 0.12387", \
            "0.032628, 0.035447, 0.042973, 0.064711, 0.126317", \
            "0.037335, 0.040123, 0.047629, 0.069386, 0.131025" \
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
            "-0.000798, -0.003695, -0.011334, -0.033304, -0.095196", \
            "-0.000783, -0.003677, -0.011321, -0.033291, -0.095184", \
            "-0.00075, -0.003648, -0.011296, -0.033268, -0.095156", \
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
            "0.032409, 0.035346, 0.043111, 0.065049, 0.125631", \
            "0.032714, 0.035639, 0.043395, 0.065439, 0.126299", \
            "0.034663, 0.037563, 0.045289, 0.067394, 0.128811", \
            "0.040822, 0.04365, 0.051268, 0.073312, 0.135144", \
            "0.050314, 0.053062, 0.060544, 0.08243, 0.14431" \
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
            "0.032671, 0.035609, 0.043375, 0.065332, 0.125888", \
            "0.03294, 0.035865, 0.043622, 0.065665, 0.126522", \
            "0.034844, 0.037745, 0.045471, 0.06758, 0.128993", \
            "0.040981, 0.043809, 0.051426, 0.073472, 0.135303", \
            "0.050464, 0.053213, 0.060691, 0.08258, 0.144462" \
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
            "0.032736, 0.035676, 0.04344, 0.065368, 0.12593", \
            "0.032914, 0.035841, 0.043597, 0.065639, 0.126484", \
            "0.03418, 0.037086, 0.044817, 0.066925, 0.128334", \
            "0.038508, 0.041356, 0.049007, 0.071081, 0.132914", \
            "0.045823, 0.0486, 0.056133, 0.078088, 0.140003" \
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
            "0.032461, 0.035401, 0.043166, 0.065118, 0.125654", \
            "0.032621, 0.035547, 0.043304, 0.065346, 0.126191", \
            "0.033871, 0.036776, 0.044509, 0.066617, 0.128026", \
            "0.038181, 0.04103, 0.048681, 0.070755, 0.132588", \
            "0.045488, 0.048264, 0.055797, 0.077754, 0.139668" \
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
            "0.147441, 0.162083, 0.193634, 0.267944, 0.465014", \
            "0.155989, 0.170614, 0.202139, 0.276512, 0.473678", \
            "0.173989, 0.188468, 0.219984, 0.294591, 0.491948", \
            "0.207773, 0.223578, 0.256542, 0.332219, 0.529878", \
            "0.254579, 0.272085, 0.307234, 0.384916, 0.58327" \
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
            "0.02556, 0.03846, 0.072745, 0.170746, 0.445073", \
            "0.03659, 0.049494, 0.083867, 0.181967, 0.456313", \
            "0.056589, 0.075944, 0.11338, 0.211391, 0.485717", \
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
            "0.042685, 0.056505, 0.090078, 0.185974, 0.472217", \
            "0.042706, 0.056591, 0.090148, 0.18594, 0.47239", \
            "0.043379, 0.057252, 0.090622, 0.186006, 0.472291", \
            "0.044574, 0.058705, 0.091939, 0.186927, 0.472302", \
            "0.045907, 0.060087, 0.092656, 0.186596, 0.471775" \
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
            "0.022895, 0.039924, 0.085595, 0.217341, 0.587206", \
            "0.024374, 0.040194, 0.085777, 0.217673, 0.587314", \
            "0.038342, 0.053587, 0.090362, 0.21769, 0.58714", \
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
            "0.125561, 0.140389, 0.172706, 0.248305, 0.445574", \
            "0.13556, 0.150384, 0.182693, 0.25835, 0.455762", \
            "0.166979, 0.181739, 0.213997, 0.289758, 0.48753", \
            "0.239044, 0.253877, 0.28615, 0.36191, 0.56012", \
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
            "0.042604, 0.056288, 0.089557, 0.18534, 0.472169", \
            "0.042599, 0.056338, 0.089562, 0.185315, 0.472198", \
            "0.042656, 0.056469, 0.089639, 0.185511, 0.472001", \
            "0.04504, 0.058376, 0.090877, 0.185837, 0.4722", \
            "0.04974, 0.06256, 0.09395, 0.18775, 0.47288" \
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
            "0.126628, 0.141454, 0.173772, 0.249373, 0.446653", \
            "0.136502, 0.151326, 0.183636, 0.259292, 0.456696", \
            "0.167773, 0.182533, 0.214789, 0.290553, 0.48832", \
            "0.239767, 0.254629, 0.28691, 0.36269, 0.56089", \
            "0.33847, 0.35376, 0.3866, 0.46293, 0.66163" \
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
            "0.042656, 0.056311, 0.089544, 0.185457, 0.472322", \
            "0.042603, 0.056326, 0.089541, 0.185332, 0.472172", \
            "0.042672, 0.056481, 0.089653, 0.185477, 0.472166", \
            "0.045084, 0.058406, 0.09091, 0.185826, 0.47213", \
            "0.04994, 0.06248, 0.09398, 0.18783, 0.4728" \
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
            "0.135555, 0.150367, 0.182677, 0.258277, 0.45557", \
            "0.144515, 0.159336, 0.191639, 0.267296, 0.464741", \
            "0.169079, 0.183856, 0.216126, 0.291883, 0.48964", \
            "0.224436, 0.239457, 0.272039, 0.34796, 0.54618", \
            "0.30131, 0.31699, 0.35043, 0.42718, 0.62604" \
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
            "0.042601, 0.056284, 0.089519, 0.185339, 0.472243", \
            "0.042582, 0.056314, 0.089485, 0.185443, 0.472166", \
            "0.042759, 0.056457, 0.089605, 0.185308, 0.472172", \
            "0.045297, 0.058679, 0.091136, 0.185797, 0.47234", \
            "0.05003, 0.06301, 0.09463, 0.18808, 0.47281" \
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
            "0.136109, 0.150927, 0.183237, 0.258835, 0.456115", \
            "0.145026, 0.159849, 0.192157, 0.267812, 0.465261", \
            "0.169561, 0.184337, 0.216609, 0.292361, 0.49013", \
            "0.224833, 0.23987, 0.272461, 0.34839, 0.5466", \
            "0.30164, 0.31733, 0.35077, 0.42756, 0.62647" \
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
            "0.042641, 0.056238, 0.089513, 0.185372, 0.472155", \
            "0.042635, 0.056327, 0.089533, 0.185439, 0.472319", \
            "0.042724, 0.056443, 0.089607, 0.185351, 0.472199", \
            "0.045322, 0.058798, 0.091134, 0.185924, 0.47225", \
            "0.05008, 0.06305, 0.09462, 0.18809, 0.47294" \
          );
        }
      }
    }
  }
}
