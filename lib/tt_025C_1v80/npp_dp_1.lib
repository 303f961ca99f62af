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
      capacitance : 0.00091;
      rise_capacitance : 0.000839;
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
      capacitance : 0.000885;
      rise_capacitance : 0.000775;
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
            "-0.077, -0.155", \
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
      rise_capacitance : 0.000879;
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
            "0.122, 0.297", \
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
      capacitance : 0.003424;
      rise_capacitance : 0.003424;
      fall_capacitance : 0.003378;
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
            "0.033069, 0.032695, 0.032458, 0.035358, 0.041953" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.033594, 0.033219, 0.032911, 0.032894, 0.033347" \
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
            "-0.002997, -0.002994, -0.003, -0.002995, -0.002993" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003368, 0.003249, 0.003182, 0.003153, 0.003137" \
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
            "0.02955, 0.033408, 0.043421, 0.072191, 0.153796", \
            "0.029447, 0.03327, 0.043257, 0.072087, 0.153895", \
            "0.029889, 0.033667, 0.043682, 0.072671, 0.154851", \
            "0.0327, 0.036488, 0.046578, 0.075665, 0.158089", \
            "0.038771, 0.042511, 0.052568, 0.081669, 0.164089" \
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
            "-0.001251, -0.00511, -0.015311, -0.044615, -0.127216", \
            "-0.001244, -0.005099, -0.015303, -0.044608, -0.127212", \
            "-0.001217, -0.005076, -0.015282, -0.044592, -0.127201", \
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
            "0.031483, 0.035418, 0.045783, 0.075105, 0.156727", \
            "0.031945, 0.035872, 0.046226, 0.075612, 0.157436", \
            "0.034747, 0.038626, 0.04894, 0.078382, 0.160624", \
            "0.041814, 0.045594, 0.055779, 0.085159, 0.167762", \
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
            "0.031742, 0.035677, 0.046042, 0.075365, 0.156986", \
            "0.032167, 0.036093, 0.04645, 0.075825, 0.157657", \
            "0.03493, 0.038809, 0.049124, 0.078567, 0.160805", \
            "0.041977, 0.045757, 0.055943, 0.08531, 0.167928", \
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
            "0.03179, 0.035726, 0.046089, 0.075412, 0.157029", \
            "0.032063, 0.035991, 0.046348, 0.075723, 0.157555", \
            "0.03396, 0.037851, 0.048178, 0.07762, 0.159851", \
            "0.039231, 0.04304, 0.053268, 0.08268, 0.165282", \
            "0.04764, 0.051361, 0.061449, 0.09076, 0.173433" \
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
            "0.031519, 0.035454, 0.045818, 0.075141, 0.156756", \
            "0.031774, 0.035702, 0.04606, 0.075435, 0.157265", \
            "0.033653, 0.037544, 0.047871, 0.077302, 0.159544", \
            "0.038906, 0.042717, 0.052942, 0.082344, 0.164958", \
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
            "0.114593, 0.130403, 0.16474, 0.251043, 0.490956", \
            "0.12208, 0.137813, 0.172109, 0.258495, 0.498491", \
            "0.1372, 0.153033, 0.187637, 0.274398, 0.514617", \
            "0.165357, 0.182829, 0.219066, 0.306651, 0.547079", \
            "0.201828, 0.220945, 0.258874, 0.347663, 0.58842" \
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
            "0.021048, 0.03418, 0.068916, 0.167855, 0.445973", \
            "0.031889, 0.045101, 0.079927, 0.178889, 0.457053", \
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
            "0.035959, 0.052068, 0.092648, 0.212996, 0.56722", \
            "0.035992, 0.05221, 0.092781, 0.212903, 0.567436", \
            "0.037563, 0.053308, 0.093291, 0.213088, 0.567445", \
            "0.037126, 0.053418, 0.093563, 0.213253, 0.567423", \
            "0.040077, 0.055775, 0.094342, 0.2121, 0.566346" \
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
            "0.018095, 0.035242, 0.081339, 0.213908, 0.586676", \
            "0.020706, 0.035847, 0.081507, 0.21419, 0.586714", \
            "0.034616, 0.05065, 0.086985, 0.214058, 0.58657", \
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
            "0.098449, 0.114495, 0.149728, 0.237346, 0.477269", \
            "0.108268, 0.124299, 0.159521, 0.247197, 0.487246", \
            "0.138802, 0.154721, 0.189878, 0.277664, 0.5181", \
            "0.199197, 0.215388, 0.250833, 0.33872, 0.57951", \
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
            "0.035946, 0.051887, 0.092261, 0.212732, 0.567379", \
            "0.035961, 0.051905, 0.092251, 0.212935, 0.567415", \
            "0.036142, 0.052144, 0.092427, 0.212879, 0.567285", \
            "0.039304, 0.054634, 0.094009, 0.213338, 0.56745", \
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
            "0.099226, 0.115283, 0.150516, 0.238135, 0.478043", \
            "0.10895, 0.12499, 0.160217, 0.247892, 0.487949", \
            "0.139405, 0.155324, 0.190486, 0.27827, 0.51871", \
            "0.199749, 0.215954, 0.251438, 0.33934, 0.58014", \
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
            "0.035891, 0.051924, 0.092198, 0.212666, 0.567389", \
            "0.035891, 0.051954, 0.092242, 0.212714, 0.567326", \
            "0.036163, 0.05215, 0.092366, 0.212749, 0.567157", \
            "0.039333, 0.054726, 0.094069, 0.213156, 0.5673", \
            "0.04413, 0.05843, 0.09618, 0.21453, 0.56777" \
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
            "0.105586, 0.121628, 0.156855, 0.244478, 0.484403", \
            "0.11403, 0.130072, 0.165302, 0.252981, 0.49305", \
            "0.137857, 0.153815, 0.189009, 0.276787, 0.51719", \
            "0.185248, 0.201665, 0.237326, 0.32538, 0.56619", \
            "0.24596, 0.26308, 0.29939, 0.38769, 0.62899" \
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
            "0.035942, 0.051887, 0.092205, 0.212663, 0.567361", \
            "0.035905, 0.051945, 0.092233, 0.212907, 0.567351", \
            "0.036204, 0.052164, 0.092393, 0.212868, 0.567435", \
            "0.039468, 0.054838, 0.094151, 0.213381, 0.56745", \
            "0.04435, 0.05886, 0.09668, 0.21436, 0.56779" \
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
            "0.106011, 0.122049, 0.157276, 0.244899, 0.484824", \
            "0.114432, 0.130462, 0.165689, 0.253364, 0.493432", \
            "0.138217, 0.154174, 0.189365, 0.277144, 0.51756", \
            "0.185526, 0.201952, 0.237632, 0.32571, 0.56651", \
            "0.24622, 0.26333, 0.29965, 0.38798, 0.62933" \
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
            "0.035938, 0.051931, 0.092211, 0.212581, 0.567371", \
            "0.035938, 0.051947, 0.092264, 0.212761, 0.567365", \
            "0.03619, 0.052162, 0.092315, 0.21267, 0.56744", \
            "0.039471, 0.054874, 0.094151, 0.213176, 0.56745", \
            "0.04418, 0.05884, 0.09673, 0.21444, 0.56791" \
          );
        }
      }
    }
  }
}
