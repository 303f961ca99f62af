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
    area : 31.9056;
    cell_leakage_power : 0.691552;
    leakage_power () {
      value : 0.563134;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032276;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.552778;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61802;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 0.552778;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 1.61802;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.563134;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032276;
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
      capacitance : 0.000911;
      rise_capacitance : 0.000839;
      fall_capacitance : 0.000911;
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
            "-0.05, -0.21", \
            "-0.054, -0.142" \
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
            "0.186, 0.347", \
            "0.235, 0.392" \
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
            "0.163, 0.261", \
            "0.284, 0.356" \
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
            "-0.083, -0.17", \
            "-0.125, -0.2" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000883;
      rise_capacitance : 0.000775;
      fall_capacitance : 0.000883;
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
            "-0.049, -0.21", \
            "-0.053, -0.14" \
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
            "0.185, 0.345", \
            "0.235, 0.392" \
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
            "0.164, 0.261", \
            "0.286, 0.356" \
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
            "-0.082, -0.17", \
            "-0.125, -0.2" \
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
            "-0.042, -0.178", \
            "-0.041, -0.094" \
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
            "0.182, 0.335", \
            "0.231, 0.378" \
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
            "0.169, 0.247", \
            "0.29, 0.35" \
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
            "-0.089, -0.158", \
            "-0.133, -0.196" \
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
            "-0.041, -0.178", \
            "-0.04, -0.094" \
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
            "0.181, 0.333", \
            "0.231, 0.376" \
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
            "0.17, 0.247", \
            "0.29, 0.35" \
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
            "-0.088, -0.158", \
            "-0.133, -0.196" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005004;
      rise_capacitance : 0.005004;
      fall_capacitance : 0.004957;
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
            "0.077284, 0.074981, 0.069632, 0.069952, 0.077867" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.044503, 0.044063, 0.043607, 0.043426, 0.043679" \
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
            "-0.00364, -0.00364, -0.00364, -0.00364, -0.003638" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006062, 0.005451, 0.004859, 0.004564, 0.004435" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.055511;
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.063947, 0.066769, 0.074095, 0.094685, 0.152641", \
            "0.06403, 0.066752, 0.073958, 0.094461, 0.152398", \
            "0.064308, 0.066972, 0.074081, 0.094473, 0.15243", \
            "0.066186, 0.068857, 0.075994, 0.09649, 0.154656", \
            "0.072213, 0.07487, 0.081976, 0.102439, 0.160604" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.020229, 0.017505, 0.010242, -0.01051, -0.069114", \
            "0.020254, 0.017521, 0.010258, -0.010501, -0.069113", \
            "0.020288, 0.017553, 0.010283, -0.010482, -0.069102", \
            "0.020327, 0.01759, 0.01032, -0.010453, -0.069085", \
            "0.020363, 0.017625, 0.010352, -0.010425, -0.069063" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.066161, 0.068981, 0.076384, 0.097367, 0.156266", \
            "0.066658, 0.069418, 0.076752, 0.097687, 0.156585", \
            "0.068968, 0.0717, 0.078985, 0.099852, 0.158744", \
            "0.076579, 0.079268, 0.08645, 0.107134, 0.16585", \
            "0.08842, 0.091056, 0.098128, 0.118568, 0.176943" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.066421, 0.069243, 0.076647, 0.097633, 0.156531", \
            "0.066893, 0.069654, 0.076986, 0.097925, 0.156824", \
            "0.069164, 0.071895, 0.07918, 0.100049, 0.158942", \
            "0.076749, 0.079436, 0.08662, 0.107304, 0.166021", \
            "0.08858, 0.091216, 0.098287, 0.118728, 0.177103" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.066411, 0.069244, 0.076661, 0.097652, 0.156558", \
            "0.066814, 0.069576, 0.076912, 0.097851, 0.156756", \
            "0.068461, 0.071195, 0.078484, 0.099362, 0.158258", \
            "0.073997, 0.076696, 0.083905, 0.10464, 0.16342", \
            "0.083256, 0.085909, 0.093022, 0.113555, 0.17207" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.066149, 0.068984, 0.076402, 0.097393, 0.1563", \
            "0.066539, 0.069301, 0.076638, 0.097578, 0.156484", \
            "0.068167, 0.0709, 0.07819, 0.09907, 0.157967", \
            "0.07368, 0.076379, 0.083588, 0.104324, 0.163102", \
            "0.082928, 0.085582, 0.092694, 0.113227, 0.171741" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.191172, 0.196016, 0.208366, 0.241072, 0.327246", \
            "0.198531, 0.203373, 0.215692, 0.24837, 0.334551", \
            "0.214127, 0.218931, 0.23121, 0.263829, 0.350096", \
            "0.246742, 0.251707, 0.26436, 0.297583, 0.384351", \
            "0.292069, 0.297282, 0.31043, 0.344564, 0.432365" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.033484, 0.036805, 0.045632, 0.070783, 0.14167", \
            "0.044433, 0.047757, 0.056596, 0.081798, 0.152761", \
            "0.069192, 0.073736, 0.084739, 0.111081, 0.181963", \
            "0.096345, 0.103759, 0.12158, 0.163086, 0.247447", \
            "0.112847, 0.123837, 0.150117, 0.210637, 0.331397" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.078217, 0.083522, 0.097632, 0.138293, 0.257797", \
            "0.078239, 0.083566, 0.097675, 0.138309, 0.257922", \
            "0.078805, 0.08413, 0.09815, 0.138657, 0.257944", \
            "0.080403, 0.08564, 0.099539, 0.139777, 0.258471", \
            "0.080803, 0.085989, 0.099725, 0.139476, 0.257984" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.040118, 0.044452, 0.056072, 0.089482, 0.184382", \
            "0.040825, 0.04492, 0.056221, 0.089656, 0.184559", \
            "0.056489, 0.059499, 0.067825, 0.095049, 0.184632", \
            "0.091013, 0.095344, 0.106144, 0.133472, 0.20477", \
            "0.13762, 0.14336, 0.15756, 0.19287, 0.27203" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.173671, 0.178555, 0.191046, 0.224241, 0.311559", \
            "0.183076, 0.187973, 0.20046, 0.233642, 0.320989", \
            "0.212303, 0.217177, 0.229647, 0.2628, 0.350175", \
            "0.280253, 0.285089, 0.297485, 0.33048, 0.41765", \
            "0.37108, 0.37598, 0.38847, 0.42156, 0.50873" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.07812, 0.083416, 0.097454, 0.137958, 0.257645", \
            "0.078121, 0.083402, 0.097432, 0.137963, 0.257603", \
            "0.078194, 0.083498, 0.097515, 0.138068, 0.257556", \
            "0.079625, 0.084837, 0.098647, 0.138756, 0.25779", \
            "0.08364, 0.08871, 0.10212, 0.14146, 0.25925" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.174472, 0.179361, 0.191858, 0.225047, 0.312361", \
            "0.183806, 0.188702, 0.201189, 0.234378, 0.321722", \
            "0.212939, 0.217809, 0.23028, 0.263429, 0.350803", \
            "0.280842, 0.285701, 0.298089, 0.33109, 0.41825", \
            "0.37162, 0.37652, 0.38903, 0.42214, 0.50935" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.078102, 0.083384, 0.097428, 0.137989, 0.257638", \
            "0.078127, 0.083395, 0.09746, 0.137962, 0.257565", \
            "0.078216, 0.083515, 0.097529, 0.138037, 0.257555", \
            "0.079656, 0.084848, 0.09865, 0.138757, 0.25789", \
            "0.08368, 0.08874, 0.10215, 0.1415, 0.25935" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.180739, 0.185631, 0.198124, 0.231307, 0.318628", \
            "0.189018, 0.193894, 0.206387, 0.239572, 0.326922", \
            "0.212329, 0.217209, 0.229682, 0.262852, 0.350228", \
            "0.265421, 0.270303, 0.282758, 0.31585, 0.40313", \
            "0.33719, 0.34215, 0.35479, 0.38815, 0.47557" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.078096, 0.083391, 0.09744, 0.137946, 0.257515", \
            "0.07813, 0.083423, 0.097432, 0.137956, 0.257554", \
            "0.078182, 0.083501, 0.097532, 0.138051, 0.257562", \
            "0.079804, 0.084997, 0.098773, 0.138824, 0.257894", \
            "0.08378, 0.08889, 0.10234, 0.14165, 0.2594" \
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
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.181192, 0.186082, 0.198572, 0.231763, 0.319072", \
            "0.189447, 0.194326, 0.20682, 0.24, 0.327343", \
            "0.212729, 0.217597, 0.230072, 0.263236, 0.350615", \
            "0.265762, 0.270638, 0.283098, 0.31619, 0.40347", \
            "0.33746, 0.34243, 0.35508, 0.38844, 0.47588" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000555, 0.00222, 0.00666, 0.0194, 0.0555" \
          );
          values ( \
            "0.078101, 0.083389, 0.097441, 0.137943, 0.257611", \
            "0.078125, 0.083413, 0.097448, 0.137968, 0.257614", \
            "0.078194, 0.083495, 0.097527, 0.138015, 0.257539", \
            "0.079823, 0.085021, 0.098794, 0.138835, 0.257791", \
            "0.0838, 0.0889, 0.10236, 0.14168, 0.2594" \
          );
        }
      }
    }
  }
}
