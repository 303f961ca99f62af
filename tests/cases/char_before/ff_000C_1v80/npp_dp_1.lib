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
    area : 31.9056;
    cell_leakage_power : 1.67876;
    leakage_power () {
      value : 1.35323;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032832;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.34143;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98754;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.34143;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.98754;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.35323;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032832;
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
      capacitance : 0.000906;
      rise_capacitance : 0.000834;
      fall_capacitance : 0.000906;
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
            "-0.043, -0.162", \
            "-0.028, -0.09" \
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
            "0.156, 0.327", \
            "0.196, 0.359" \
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
            "0.135, 0.225", \
            "0.261, 0.311" \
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
            "-0.06, -0.13", \
            "-0.089, -0.143" \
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
            "-0.042, -0.162", \
            "-0.027, -0.088" \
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
            "0.154, 0.327", \
            "0.195, 0.358" \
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
            "0.136, 0.225", \
            "0.262, 0.312" \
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
            "-0.061, -0.13", \
            "-0.09, -0.144" \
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
            "-0.031, -0.151", \
            "-0.002, -0.048" \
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
            "0.148, 0.311", \
            "0.193, 0.34" \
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
            "0.139, 0.21", \
            "0.266, 0.31" \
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
            "-0.064, -0.116", \
            "-0.096, -0.138" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000942;
      rise_capacitance : 0.000872;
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
            "-0.03, -0.151", \
            "-0.001, -0.048" \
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
            "0.147, 0.31", \
            "0.193, 0.339" \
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
            "0.139, 0.21", \
            "0.266, 0.31" \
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
            "-0.064, -0.116", \
            "-0.096, -0.138" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00508;
      rise_capacitance : 0.00508;
      fall_capacitance : 0.005028;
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
            "0.076318, 0.072988, 0.067783, 0.069986, 0.079975" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.044871, 0.044362, 0.043938, 0.044022, 0.045142" \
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
            "-0.003685, -0.003684, -0.003684, -0.003683, -0.003682" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006078, 0.00539, 0.004835, 0.00458, 0.004465" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.073936;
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.063751, 0.067392, 0.076981, 0.104348, 0.18141", \
            "0.063663, 0.067257, 0.076775, 0.104066, 0.181136", \
            "0.063912, 0.067461, 0.076911, 0.104192, 0.181427", \
            "0.067219, 0.070767, 0.080229, 0.107579, 0.184956", \
            "0.0755, 0.079005, 0.088381, 0.115602, 0.19286" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.01955, 0.015903, 0.006238, -0.021492, -0.099383", \
            "0.019568, 0.015919, 0.006249, -0.021486, -0.099381", \
            "0.019595, 0.015944, 0.006269, -0.021471, -0.099373", \
            "0.019629, 0.015976, 0.006299, -0.021448, -0.099358", \
            "0.019661, 0.016008, 0.006329, -0.021422, -0.099339" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.065895, 0.069576, 0.079324, 0.107251, 0.185399", \
            "0.066442, 0.0701, 0.079818, 0.107718, 0.185883", \
            "0.069795, 0.073416, 0.083061, 0.110861, 0.18902", \
            "0.079237, 0.082781, 0.092253, 0.119737, 0.197596", \
            "0.09353, 0.096997, 0.106288, 0.133385, 0.210703" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.066159, 0.06984, 0.079588, 0.107516, 0.185665", \
            "0.066677, 0.070335, 0.080054, 0.107955, 0.18612", \
            "0.069994, 0.073615, 0.083261, 0.111061, 0.189221", \
            "0.079412, 0.082956, 0.092428, 0.119913, 0.197772", \
            "0.093697, 0.097164, 0.106455, 0.133552, 0.210871" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.066164, 0.069848, 0.079599, 0.107527, 0.185683", \
            "0.066552, 0.070211, 0.079932, 0.107835, 0.186003", \
            "0.068973, 0.0726, 0.082259, 0.110081, 0.188249", \
            "0.076093, 0.079657, 0.089176, 0.116753, 0.194721", \
            "0.087472, 0.090966, 0.100324, 0.127567, 0.205105" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.065905, 0.069589, 0.07934, 0.107269, 0.185428", \
            "0.06628, 0.069939, 0.07966, 0.107565, 0.185733", \
            "0.068683, 0.07231, 0.081969, 0.109792, 0.187959", \
            "0.07578, 0.079344, 0.088864, 0.116441, 0.19441", \
            "0.087154, 0.090648, 0.100005, 0.127248, 0.204787" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.158437, 0.164341, 0.179322, 0.21956, 0.328636", \
            "0.164492, 0.170375, 0.18531, 0.225492, 0.334584", \
            "0.177249, 0.183119, 0.198052, 0.238299, 0.3476", \
            "0.20303, 0.209129, 0.224473, 0.26514, 0.374885", \
            "0.234394, 0.240715, 0.256541, 0.298046, 0.408253" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.027704, 0.031285, 0.040756, 0.067832, 0.143836", \
            "0.03819, 0.041759, 0.051232, 0.07834, 0.154417", \
            "0.058454, 0.06392, 0.076793, 0.106308, 0.182174", \
            "0.076488, 0.085374, 0.106135, 0.152883, 0.244647", \
            "0.080577, 0.093727, 0.124227, 0.192017, 0.322567" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.071075, 0.077816, 0.09578, 0.148622, 0.304281", \
            "0.07114, 0.077888, 0.095858, 0.148683, 0.304293", \
            "0.072102, 0.078772, 0.096558, 0.149065, 0.304362", \
            "0.072241, 0.078953, 0.096891, 0.149219, 0.304569", \
            "0.073915, 0.080374, 0.097565, 0.148746, 0.303123" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.032308, 0.036992, 0.049475, 0.085561, 0.18747", \
            "0.033862, 0.038075, 0.049822, 0.085724, 0.187603", \
            "0.050992, 0.054731, 0.063804, 0.092272, 0.187667", \
            "0.08375, 0.08892, 0.101517, 0.132366, 0.20907", \
            "0.12764, 0.13456, 0.15136, 0.19174, 0.27844" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.144531, 0.150493, 0.165668, 0.206558, 0.316934", \
            "0.153429, 0.159388, 0.174556, 0.215439, 0.325849", \
            "0.181361, 0.187291, 0.2024, 0.243198, 0.353615", \
            "0.238572, 0.244482, 0.259533, 0.30007, 0.41007", \
            "0.30869, 0.31462, 0.32966, 0.37003, 0.4796" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.070999, 0.077715, 0.095617, 0.148362, 0.304162", \
            "0.07101, 0.077726, 0.095629, 0.148371, 0.304163", \
            "0.071179, 0.077895, 0.095785, 0.148479, 0.304179", \
            "0.073611, 0.080145, 0.097622, 0.149573, 0.304412", \
            "0.07783, 0.08406, 0.10088, 0.15175, 0.30546" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.145172, 0.151134, 0.166308, 0.207198, 0.317574", \
            "0.154012, 0.159972, 0.175138, 0.216021, 0.326431", \
            "0.181875, 0.187805, 0.202914, 0.243712, 0.35413", \
            "0.239061, 0.244976, 0.260037, 0.30059, 0.41058", \
            "0.30913, 0.31507, 0.33011, 0.37049, 0.48012" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.070994, 0.077709, 0.09561, 0.148359, 0.30416", \
            "0.071003, 0.077719, 0.095623, 0.148366, 0.304161", \
            "0.071176, 0.077891, 0.095778, 0.148475, 0.304183", \
            "0.073652, 0.080188, 0.097671, 0.149601, 0.304413", \
            "0.07785, 0.08407, 0.10091, 0.15181, 0.30555" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.149968, 0.155929, 0.171101, 0.211987, 0.322364", \
            "0.157542, 0.163502, 0.17867, 0.219554, 0.329966", \
            "0.179399, 0.185336, 0.200459, 0.241281, 0.351711", \
            "0.22382, 0.22977, 0.2449, 0.285635, 0.39581", \
            "0.27761, 0.28362, 0.29884, 0.33953, 0.44941" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.07099, 0.077705, 0.095606, 0.14835, 0.304149", \
            "0.071004, 0.07772, 0.095622, 0.148363, 0.304159", \
            "0.071158, 0.077871, 0.095757, 0.148453, 0.304175", \
            "0.073567, 0.080127, 0.097632, 0.149581, 0.304429", \
            "0.07772, 0.08401, 0.10095, 0.15183, 0.30545" \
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
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.150325, 0.156286, 0.171458, 0.212344, 0.322721", \
            "0.157883, 0.163842, 0.179009, 0.219892, 0.330304", \
            "0.179711, 0.185647, 0.200769, 0.241591, 0.352021", \
            "0.224073, 0.230025, 0.245162, 0.285906, 0.39608", \
            "0.27782, 0.28384, 0.29905, 0.33975, 0.44967" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000739, 0.00296, 0.00887, 0.0259, 0.0739" \
          );
          values ( \
            "0.070986, 0.077702, 0.095601, 0.148347, 0.304149", \
            "0.070995, 0.077712, 0.095615, 0.148357, 0.304157", \
            "0.071154, 0.077866, 0.095751, 0.148448, 0.304174", \
            "0.073592, 0.080154, 0.097663, 0.149603, 0.304432", \
            "0.07772, 0.08402, 0.10096, 0.15186, 0.30551" \
          );
        }
      }
    }
  }
}
