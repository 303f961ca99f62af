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
      capacitance : 0.000909;
      rise_capacitance : 0.000839;
      fall_capacitance : 0.000909;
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
            "-0.087, -0.183", \
            "-0.148, -0.238" \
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
            "0.172, 0.352" \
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
            "0.102, 0.191", \
            "0.253, 0.306" \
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
            "-0.055, -0.132", \
            "-0.086, -0.159" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000886;
      rise_capacitance : 0.000774;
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
            "-0.086, -0.181", \
            "-0.146, -0.238" \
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
            "0.126, 0.311", \
            "0.172, 0.352" \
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
            "0.103, 0.193", \
            "0.253, 0.308" \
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
            "-0.056, -0.132", \
            "-0.088, -0.161" \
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
            "-0.079, -0.155", \
            "-0.138, -0.21" \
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
            "0.123, 0.299", \
            "0.168, 0.33" \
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
            "0.108, 0.179", \
            "0.261, 0.306" \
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
            "-0.061, -0.122", \
            "-0.1, -0.155" \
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
            "-0.078, -0.155", \
            "-0.138, -0.21" \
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
            "0.124, 0.297", \
            "0.168, 0.33" \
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
            "0.109, 0.179", \
            "0.261, 0.306" \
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
            "-0.06, -0.122", \
            "-0.1, -0.157" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003425;
      rise_capacitance : 0.003425;
      fall_capacitance : 0.003377;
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
            "0.033071, 0.032694, 0.032458, 0.035357, 0.041953" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.033596, 0.033216, 0.032911, 0.032889, 0.033347" \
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
            "-0.002995, -0.002995, -0.002996, -0.002995, -0.002993" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00337, 0.003249, 0.003182, 0.003153, 0.003137" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.078479;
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
            "0.029551, 0.033407, 0.04342, 0.072183, 0.153796", \
            "0.029447, 0.033271, 0.043256, 0.072084, 0.153895", \
            "0.02989, 0.033663, 0.043686, 0.072666, 0.154851", \
            "0.032699, 0.03649, 0.04658, 0.075665, 0.158089", \
            "0.038772, 0.04251, 0.052568, 0.081669, 0.164089" \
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
            "-0.001258, -0.005109, -0.015313, -0.044615, -0.127216", \
            "-0.00124, -0.005099, -0.015303, -0.044608, -0.127212", \
            "-0.001214, -0.005075, -0.015282, -0.044592, -0.127201", \
            "-0.00118, -0.00504, -0.01525, -0.044569, -0.127185", \
            "-0.001144, -0.005006, -0.015217, -0.044541, -0.127165" \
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
            "0.031483, 0.035418, 0.045783, 0.075101, 0.156725", \
            "0.031945, 0.035872, 0.046226, 0.075612, 0.157436", \
            "0.034748, 0.038627, 0.048939, 0.07837, 0.160622", \
            "0.041815, 0.045594, 0.055779, 0.085159, 0.167762", \
            "0.052417, 0.056098, 0.066125, 0.095366, 0.178009" \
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
            "0.031742, 0.035679, 0.046042, 0.07536, 0.156984", \
            "0.032166, 0.036093, 0.04645, 0.075834, 0.157657", \
            "0.034931, 0.038809, 0.049123, 0.078555, 0.160805", \
            "0.041977, 0.045757, 0.055943, 0.085322, 0.167928", \
            "0.052571, 0.056256, 0.06628, 0.095499, 0.178164" \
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
            "0.03179, 0.035725, 0.046089, 0.075406, 0.157027", \
            "0.032063, 0.035992, 0.04635, 0.075734, 0.157555", \
            "0.03396, 0.037851, 0.048177, 0.077619, 0.159851", \
            "0.039232, 0.043041, 0.053268, 0.082679, 0.165282", \
            "0.047641, 0.051361, 0.061449, 0.09076, 0.173433" \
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
            "0.031519, 0.035454, 0.045818, 0.075136, 0.156756", \
            "0.031774, 0.035702, 0.04606, 0.075445, 0.157267", \
            "0.033653, 0.037544, 0.047871, 0.077303, 0.159545", \
            "0.038906, 0.042715, 0.052942, 0.082355, 0.164958", \
            "0.047311, 0.051031, 0.061118, 0.090431, 0.173102" \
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
            "0.114583, 0.130403, 0.164741, 0.251048, 0.490958", \
            "0.122076, 0.137814, 0.172109, 0.258496, 0.49849", \
            "0.137192, 0.15303, 0.187636, 0.274397, 0.51462", \
            "0.16536, 0.182829, 0.219066, 0.306655, 0.547079", \
            "0.201837, 0.220946, 0.258874, 0.347663, 0.58842" \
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
            "0.021048, 0.03418, 0.068924, 0.167841, 0.445973", \
            "0.031889, 0.0451, 0.079924, 0.178928, 0.457053", \
            "0.04818, 0.069698, 0.108991, 0.207816, 0.485897", \
            "0.060779, 0.09647, 0.159215, 0.272707, 0.550167", \
            "0.058597, 0.112167, 0.204207, 0.365217, 0.657777" \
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
            "0.035916, 0.052072, 0.092699, 0.21285, 0.567295", \
            "0.035999, 0.05217, 0.092751, 0.212979, 0.567443", \
            "0.037574, 0.053287, 0.093255, 0.212977, 0.567444", \
            "0.037134, 0.053418, 0.093515, 0.213204, 0.567423", \
            "0.040075, 0.055699, 0.094342, 0.2121, 0.566346" \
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
            "0.018092, 0.035242, 0.081331, 0.213904, 0.586676", \
            "0.020704, 0.035846, 0.081451, 0.214129, 0.586714", \
            "0.034603, 0.050652, 0.086976, 0.214058, 0.58657", \
            "0.058817, 0.081643, 0.124518, 0.228763, 0.58663", \
            "0.09206, 0.12366, 0.18038, 0.29188, 0.60029" \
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
            "0.098444, 0.114495, 0.149728, 0.237347, 0.477267", \
            "0.108253, 0.124295, 0.159521, 0.247199, 0.487252", \
            "0.138794, 0.154717, 0.189878, 0.277666, 0.5181", \
            "0.199197, 0.215387, 0.250837, 0.33871, 0.57951", \
            "0.27705, 0.29374, 0.32949, 0.41744, 0.65869" \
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
            "0.035942, 0.051883, 0.092285, 0.212737, 0.567427", \
            "0.035926, 0.051955, 0.09227, 0.212863, 0.567434", \
            "0.036113, 0.052125, 0.092388, 0.212706, 0.567319", \
            "0.039308, 0.054626, 0.094007, 0.213352, 0.56745", \
            "0.04423, 0.05842, 0.09615, 0.2144, 0.56767" \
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
            "0.099227, 0.115286, 0.150517, 0.238134, 0.478058", \
            "0.10895, 0.12499, 0.160216, 0.247891, 0.487957", \
            "0.139411, 0.155323, 0.190485, 0.278272, 0.51871", \
            "0.199751, 0.215953, 0.251438, 0.33933, 0.58014", \
            "0.27756, 0.29426, 0.33002, 0.41802, 0.65933" \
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
            "0.035909, 0.051887, 0.092232, 0.212862, 0.567435", \
            "0.035926, 0.051955, 0.092212, 0.212867, 0.567149", \
            "0.036147, 0.052166, 0.092354, 0.212634, 0.567438", \
            "0.039336, 0.054669, 0.094069, 0.213357, 0.5673", \
            "0.04416, 0.05843, 0.09618, 0.21453, 0.56777" \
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
            "0.105587, 0.121627, 0.156855, 0.244476, 0.484405", \
            "0.114047, 0.130075, 0.165304, 0.252982, 0.493056", \
            "0.137856, 0.153818, 0.18901, 0.276787, 0.51719", \
            "0.185245, 0.201665, 0.237326, 0.32538, 0.56619", \
            "0.24597, 0.26308, 0.29939, 0.38769, 0.62899" \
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
            "0.035968, 0.051897, 0.092211, 0.212829, 0.567372", \
            "0.035935, 0.051944, 0.092275, 0.21281, 0.567288", \
            "0.0362, 0.05212, 0.09238, 0.212863, 0.567439", \
            "0.039472, 0.054876, 0.094096, 0.213402, 0.56745", \
            "0.0442, 0.05886, 0.09668, 0.21436, 0.56779" \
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
            "0.10601, 0.122051, 0.157273, 0.244895, 0.484826", \
            "0.114417, 0.130461, 0.165687, 0.253361, 0.493447", \
            "0.138211, 0.154175, 0.189366, 0.277145, 0.51755", \
            "0.185526, 0.201956, 0.237634, 0.32571, 0.56651", \
            "0.24621, 0.26333, 0.29965, 0.38798, 0.62933" \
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
            "0.035939, 0.05193, 0.092217, 0.212841, 0.567372", \
            "0.035921, 0.051937, 0.092225, 0.212754, 0.567433", \
            "0.036184, 0.052117, 0.092316, 0.21271, 0.567389", \
            "0.039467, 0.054879, 0.094157, 0.213447, 0.56745", \
            "0.0442, 0.05884, 0.09673, 0.21444, 0.56791" \
          );
        }
      }
    }
  }
}
