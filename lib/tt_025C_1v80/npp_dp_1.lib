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
    area : 33.7824;
    cell_leakage_power : 1.23322;
    leakage_power () {
      value : 0.569509;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.03929;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.55854;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.76553;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 0.55854;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.76553;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.569509;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.03929;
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
      capacitance : 0.001138;
      rise_capacitance : 0.001138;
      fall_capacitance : 0.001108;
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
            "-0.017, -0.086", \
            "-0.214, -0.309" \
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
            "0.177, 0.358", \
            "0.252, 0.428" \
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
            "0.173, 0.281", \
            "0.322, 0.417" \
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
            "-0.105, -0.203", \
            "-0.195, -0.284" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001387;
      rise_capacitance : 0.001378;
      fall_capacitance : 0.001387;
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
            "-0.016, -0.084", \
            "-0.214, -0.309" \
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
            "0.176, 0.36", \
            "0.252, 0.428" \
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
            "0.174, 0.281", \
            "0.322, 0.417" \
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
            "-0.104, -0.203", \
            "-0.195, -0.284" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001392;
      rise_capacitance : 0.001392;
      fall_capacitance : 0.001359;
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
            "-0.007, -0.028", \
            "-0.206, -0.275" \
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
            "0.171, 0.34", \
            "0.246, 0.408" \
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
            "0.175, 0.251", \
            "0.324, 0.393" \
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
            "-0.107, -0.175", \
            "-0.197, -0.262" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001325;
      rise_capacitance : 0.001325;
      fall_capacitance : 0.001303;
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
            "-0.006, -0.028", \
            "-0.206, -0.273" \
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
            "0.17, 0.34", \
            "0.246, 0.408" \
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
            "0.176, 0.251", \
            "0.324, 0.393" \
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
            "-0.106, -0.175", \
            "-0.197, -0.262" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005968;
      rise_capacitance : 0.005704;
      fall_capacitance : 0.005968;
      clock : "true";
      min_pulse_width_high : 0.42;
      max_transition : 0.15;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.116927, 0.114309, 0.117176, 0.134376, 0.158527" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.046255, 0.045075, 0.043368, 0.042435, 0.042685" \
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
            "-0.008668, -0.008665, -0.008658, -0.008648, -0.008637" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.009569, 0.008844, 0.008217, 0.007939, 0.007822" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.06918;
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.095916, 0.099678, 0.108827, 0.134209, 0.206247", \
            "0.09632, 0.099699, 0.108525, 0.133795, 0.205794", \
            "0.098506, 0.101737, 0.1104, 0.135565, 0.207541", \
            "0.108687, 0.111855, 0.120396, 0.145385, 0.217262", \
            "0.128344, 0.131406, 0.139696, 0.164178, 0.235387" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.031649, 0.028239, 0.019167, -0.006761, -0.079805", \
            "0.03176, 0.028318, 0.019209, -0.006744, -0.079791", \
            "0.031916, 0.028451, 0.019313, -0.006683, -0.079759", \
            "0.032096, 0.02862, 0.019456, -0.006585, -0.079705", \
            "0.032261, 0.028773, 0.019599, -0.006467, -0.079643" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.098967, 0.102774, 0.112038, 0.137789, 0.210762", \
            "0.100121, 0.103548, 0.112501, 0.138183, 0.211161", \
            "0.103177, 0.106466, 0.115278, 0.140877, 0.213843", \
            "0.115332, 0.118526, 0.127139, 0.152344, 0.224847", \
            "0.137361, 0.140419, 0.148701, 0.17318, 0.244568" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.09871, 0.102518, 0.111777, 0.137532, 0.210506", \
            "0.099862, 0.103288, 0.112236, 0.137925, 0.210902", \
            "0.102924, 0.106209, 0.115025, 0.140625, 0.213591", \
            "0.115084, 0.118279, 0.126893, 0.152096, 0.224601", \
            "0.137121, 0.140177, 0.148459, 0.172933, 0.244325" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.098645, 0.102487, 0.111773, 0.137535, 0.210508", \
            "0.099739, 0.103167, 0.11212, 0.137805, 0.210785", \
            "0.102024, 0.10531, 0.114123, 0.139732, 0.212702", \
            "0.111, 0.114211, 0.122851, 0.14813, 0.22074", \
            "0.127483, 0.130581, 0.138966, 0.163678, 0.23546" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.098908, 0.102756, 0.112049, 0.137809, 0.210783", \
            "0.100003, 0.103433, 0.112387, 0.138074, 0.211055", \
            "0.102279, 0.105562, 0.114374, 0.139984, 0.212955", \
            "0.111231, 0.11444, 0.123083, 0.148359, 0.220966", \
            "0.12769, 0.130786, 0.139171, 0.163879, 0.235667" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.169424, 0.17289, 0.181335, 0.201971, 0.248295", \
            "0.174383, 0.17782, 0.186276, 0.206896, 0.253224", \
            "0.195397, 0.198816, 0.207229, 0.22784, 0.274183", \
            "0.252169, 0.255733, 0.264395, 0.285366, 0.332041", \
            "0.335076, 0.338648, 0.347343, 0.368502, 0.415883" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.034301, 0.037971, 0.04766, 0.075229, 0.151635", \
            "0.043419, 0.04709, 0.056811, 0.08449, 0.16107", \
            "0.062076, 0.067137, 0.07937, 0.108618, 0.185244", \
            "0.074162, 0.082243, 0.101633, 0.146994, 0.239437", \
            "0.065507, 0.077257, 0.105337, 0.170417, 0.300927" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.056602, 0.059212, 0.065757, 0.082969, 0.128589", \
            "0.056607, 0.059245, 0.065804, 0.083048, 0.128631", \
            "0.056834, 0.059479, 0.066054, 0.083262, 0.128737", \
            "0.059579, 0.062238, 0.068769, 0.085613, 0.129927", \
            "0.061912, 0.064418, 0.070739, 0.087518, 0.132453" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.040485, 0.045218, 0.05778, 0.093571, 0.193503", \
            "0.041122, 0.045622, 0.057894, 0.093852, 0.193741", \
            "0.056468, 0.060313, 0.069698, 0.099264, 0.194001", \
            "0.088606, 0.093726, 0.106398, 0.137736, 0.215412", \
            "0.13134, 0.1381, 0.15477, 0.19515, 0.28413" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.17163, 0.175099, 0.183577, 0.204364, 0.25101", \
            "0.181692, 0.185156, 0.193652, 0.214426, 0.261084", \
            "0.212184, 0.215639, 0.22412, 0.244887, 0.29156", \
            "0.289747, 0.293156, 0.30153, 0.32215, 0.36871", \
            "0.40797, 0.41152, 0.42019, 0.44132, 0.48842" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.056532, 0.059136, 0.065604, 0.082637, 0.128126", \
            "0.056533, 0.059123, 0.065605, 0.082642, 0.12812", \
            "0.056548, 0.059154, 0.065666, 0.082692, 0.12814", \
            "0.057588, 0.060194, 0.066622, 0.083558, 0.12868", \
            "0.06515, 0.06756, 0.07363, 0.08942, 0.13235" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.171535, 0.174993, 0.183477, 0.204266, 0.250919", \
            "0.181579, 0.185053, 0.193528, 0.214317, 0.26098", \
            "0.212078, 0.215532, 0.224017, 0.244801, 0.291473", \
            "0.289675, 0.293061, 0.30147, 0.32208, 0.36864", \
            "0.40791, 0.41143, 0.42011, 0.44125, 0.48836" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.056535, 0.059126, 0.065611, 0.082648, 0.128134", \
            "0.056546, 0.059123, 0.065618, 0.082642, 0.128122", \
            "0.056583, 0.059162, 0.065653, 0.082703, 0.128158", \
            "0.057602, 0.060176, 0.066615, 0.083576, 0.12866", \
            "0.06513, 0.06759, 0.07361, 0.08944, 0.13235" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.17505, 0.178501, 0.186989, 0.207774, 0.254415", \
            "0.182672, 0.18613, 0.194606, 0.215395, 0.262053", \
            "0.204183, 0.207633, 0.216106, 0.236886, 0.283555", \
            "0.258521, 0.261985, 0.270421, 0.291151, 0.33778", \
            "0.33976, 0.34333, 0.35216, 0.37363, 0.42134" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.056546, 0.059117, 0.065607, 0.082633, 0.128119", \
            "0.056529, 0.059138, 0.065605, 0.082629, 0.128116", \
            "0.056572, 0.059167, 0.065659, 0.082665, 0.128136", \
            "0.058215, 0.060751, 0.067113, 0.08382, 0.128735", \
            "0.06422, 0.06675, 0.07304, 0.08934, 0.13279" \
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
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.175508, 0.178961, 0.187441, 0.208228, 0.254881", \
            "0.183135, 0.186581, 0.195078, 0.215863, 0.262521", \
            "0.204616, 0.208049, 0.216547, 0.23732, 0.284", \
            "0.258892, 0.262331, 0.2708, 0.291516, 0.33816", \
            "0.34005, 0.34365, 0.35243, 0.37391, 0.42164" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000692, 0.00277, 0.0083, 0.0242, 0.0692" \
          );
          values ( \
            "0.056544, 0.059119, 0.065605, 0.08265, 0.128126", \
            "0.056525, 0.059127, 0.065617, 0.082657, 0.128125", \
            "0.056575, 0.059168, 0.065655, 0.08269, 0.128144", \
            "0.058232, 0.060781, 0.06714, 0.08383, 0.128741", \
            "0.0642, 0.06675, 0.07305, 0.08937, 0.13282" \
          );
        }
      }
    }
  }
}
