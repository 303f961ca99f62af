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
    cell_leakage_power : 0.685868;
    leakage_power () {
      value : 0.546478;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032526;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.543866;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.6206;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 0.543866;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 1.6206;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032526;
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
      capacitance : 0.001001;
      rise_capacitance : 0.001001;
      fall_capacitance : 0.000975;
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
            "-0.02, -0.081", \
            "-0.032, -0.108" \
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
            "0.231, 0.381", \
            "0.35, 0.494" \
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
            "0.248, 0.348", \
            "0.388, 0.482" \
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
            "-0.16, -0.26", \
            "-0.301, -0.398" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001274;
      rise_capacitance : 0.001259;
      fall_capacitance : 0.001274;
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
            "-0.019, -0.079", \
            "-0.031, -0.102" \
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
            "0.23, 0.381", \
            "0.35, 0.494" \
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
            "0.249, 0.348", \
            "0.388, 0.482" \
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
            "-0.159, -0.26", \
            "-0.301, -0.398" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001285;
      rise_capacitance : 0.001285;
      fall_capacitance : 0.001256;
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
            "-0.01, -0.027", \
            "-0.023, -0.114" \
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
            "0.227, 0.371", \
            "0.346, 0.482" \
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
            "0.25, 0.322", \
            "0.39, 0.456" \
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
            "-0.162, -0.232", \
            "-0.303, -0.372" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001208;
      rise_capacitance : 0.001208;
      fall_capacitance : 0.001189;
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
            "-0.009, -0.027", \
            "-0.021, -0.118" \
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
            "0.226, 0.371", \
            "0.346, 0.482" \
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
            "0.251, 0.322", \
            "0.39, 0.458" \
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
            "-0.161, -0.232", \
            "-0.303, -0.374" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004771;
      rise_capacitance : 0.004698;
      fall_capacitance : 0.004771;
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
            "0.093688, 0.092735, 0.097058, 0.11347, 0.139239" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036779, 0.03629, 0.035631, 0.035174, 0.035483" \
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
            "5e-05, 5.3e-05, 6.2e-05, 6.5e-05, 7.4e-05" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007793, 0.007144, 0.006539, 0.006248, 0.006119" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.056486;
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
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.07362, 0.076734, 0.084382, 0.105439, 0.16433", \
            "0.074283, 0.077068, 0.084388, 0.105295, 0.164134", \
            "0.077149, 0.079854, 0.087068, 0.107869, 0.166657", \
            "0.089576, 0.092244, 0.099392, 0.12012, 0.178922", \
            "0.11389, 0.11652, 0.123585, 0.144161, 0.202813" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.02478, 0.021983, 0.014584, -0.006655, -0.066213", \
            "0.024839, 0.022043, 0.01462, -0.006633, -0.066201", \
            "0.024928, 0.022127, 0.014687, -0.006587, -0.066182", \
            "0.02504, 0.022235, 0.01478, -0.00652, -0.066139", \
            "0.025146, 0.022335, 0.014874, -0.006444, -0.066088" \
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
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.076724, 0.079864, 0.08758, 0.108918, 0.16865", \
            "0.077912, 0.080718, 0.088115, 0.109323, 0.169035", \
            "0.080697, 0.083428, 0.090734, 0.111867, 0.171544", \
            "0.091124, 0.093827, 0.101065, 0.122054, 0.181564", \
            "0.11055, 0.113209, 0.120349, 0.141117, 0.200276" \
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
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.076465, 0.079601, 0.087318, 0.108659, 0.168391", \
            "0.077652, 0.080453, 0.087854, 0.109061, 0.168776", \
            "0.080441, 0.083177, 0.090482, 0.111614, 0.171292", \
            "0.09088, 0.093584, 0.100822, 0.12181, 0.181321", \
            "0.110305, 0.112964, 0.120106, 0.140872, 0.200033" \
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
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.076371, 0.079544, 0.087299, 0.108648, 0.168384", \
            "0.077498, 0.080305, 0.087706, 0.108918, 0.168634", \
            "0.079558, 0.082294, 0.089599, 0.110733, 0.170419", \
            "0.087779, 0.090484, 0.097723, 0.118718, 0.178245", \
            "0.102782, 0.105447, 0.1126, 0.133402, 0.192628" \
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
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.076628, 0.079808, 0.087568, 0.108922, 0.168654", \
            "0.077761, 0.080572, 0.087971, 0.109183, 0.168897", \
            "0.079815, 0.082551, 0.08986, 0.110991, 0.170678", \
            "0.08803, 0.090732, 0.097973, 0.118966, 0.178493", \
            "0.103014, 0.105676, 0.112831, 0.133631, 0.19286" \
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
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.23664, 0.241891, 0.255163, 0.289762, 0.378257", \
            "0.244829, 0.250089, 0.263348, 0.297913, 0.386399", \
            "0.276402, 0.281633, 0.294854, 0.329372, 0.41782", \
            "0.367146, 0.372367, 0.385526, 0.420009, 0.508493", \
            "0.5246, 0.52983, 0.54302, 0.57745, 0.66578" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.03062, 0.03425, 0.043814, 0.070648, 0.144017", \
            "0.041429, 0.045038, 0.054588, 0.081486, 0.15495", \
            "0.064405, 0.069474, 0.08151, 0.1096, 0.182948", \
            "0.088131, 0.096361, 0.115716, 0.159675, 0.246797", \
            "0.100387, 0.112597, 0.141137, 0.205137, 0.329427" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.078059, 0.083354, 0.09735, 0.137869, 0.257412", \
            "0.078078, 0.083367, 0.097357, 0.137906, 0.257412", \
            "0.078197, 0.083477, 0.097509, 0.137981, 0.257473", \
            "0.078894, 0.084166, 0.098082, 0.138394, 0.257595", \
            "0.08077, 0.08599, 0.09971, 0.13958, 0.25789" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.037773, 0.042417, 0.054624, 0.089212, 0.184918", \
            "0.038528, 0.042846, 0.054649, 0.089328, 0.185072", \
            "0.053642, 0.057125, 0.065806, 0.094029, 0.185091", \
            "0.086142, 0.090771, 0.102296, 0.131269, 0.204696", \
            "0.13073, 0.1368, 0.15193, 0.1894, 0.27135" \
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
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.237346, 0.242617, 0.255947, 0.290844, 0.380284", \
            "0.246319, 0.251588, 0.264921, 0.299818, 0.389264", \
            "0.273679, 0.278928, 0.292264, 0.327146, 0.416598", \
            "0.34735, 0.35259, 0.36585, 0.4006, 0.48989", \
            "0.47149, 0.47674, 0.49, 0.52466, 0.61358" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.078026, 0.083274, 0.097231, 0.137613, 0.257073", \
            "0.078005, 0.083274, 0.097235, 0.13758, 0.257021", \
            "0.078032, 0.083297, 0.097251, 0.13761, 0.257089", \
            "0.07825, 0.08355, 0.0975, 0.13786, 0.25713", \
            "0.08031, 0.08551, 0.09924, 0.13911, 0.25764" \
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
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.237309, 0.242567, 0.255913, 0.290809, 0.380238", \
            "0.246255, 0.251501, 0.264842, 0.299745, 0.3892", \
            "0.273614, 0.27888, 0.29222, 0.327099, 0.416551", \
            "0.34734, 0.35257, 0.36584, 0.40059, 0.48988", \
            "0.47146, 0.47672, 0.48998, 0.52465, 0.61357" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.078003, 0.083276, 0.097206, 0.137588, 0.257102", \
            "0.077991, 0.08327, 0.097241, 0.137607, 0.25711", \
            "0.078019, 0.083293, 0.097228, 0.137657, 0.257052", \
            "0.07824, 0.08355, 0.09747, 0.13783, 0.25713", \
            "0.0803, 0.08552, 0.09925, 0.13912, 0.25766" \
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
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.240785, 0.246043, 0.259391, 0.294271, 0.383712", \
            "0.247967, 0.253226, 0.266565, 0.301465, 0.390911", \
            "0.267298, 0.27256, 0.28589, 0.320765, 0.410225", \
            "0.32019, 0.32543, 0.33869, 0.37346, 0.46275", \
            "0.40677, 0.41206, 0.42541, 0.46026, 0.54942" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.078009, 0.083273, 0.097207, 0.137612, 0.257064", \
            "0.078005, 0.083275, 0.097212, 0.137613, 0.257079", \
            "0.078001, 0.083292, 0.097239, 0.137621, 0.257032", \
            "0.078344, 0.083616, 0.097525, 0.13787, 0.25714", \
            "0.08101, 0.08618, 0.09987, 0.13967, 0.25794" \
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
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.241217, 0.246483, 0.259827, 0.294722, 0.384145", \
            "0.248413, 0.253676, 0.267013, 0.301904, 0.391357", \
            "0.267732, 0.273002, 0.286329, 0.321212, 0.410678", \
            "0.3206, 0.32583, 0.33911, 0.37386, 0.46317", \
            "0.40709, 0.41238, 0.42575, 0.4606, 0.54979" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000565, 0.00226, 0.00678, 0.0198, 0.0565" \
          );
          values ( \
            "0.077999, 0.083279, 0.097225, 0.137609, 0.257045", \
            "0.077997, 0.083272, 0.097246, 0.137583, 0.257089", \
            "0.078028, 0.083296, 0.097252, 0.137645, 0.257025", \
            "0.078354, 0.083622, 0.097551, 0.13788, 0.25723", \
            "0.081, 0.0862, 0.09991, 0.13968, 0.25804" \
          );
        }
      }
    }
  }
}
