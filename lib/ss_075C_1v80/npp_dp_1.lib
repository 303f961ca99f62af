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
    area : 26.2752;
    cell_leakage_power : 1.52362;
    leakage_power () {
      value : 1.23163;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.027275;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.21596;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.61964;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.21596;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.61964;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.23162;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.027275;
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
      rise_capacitance : 0.000843;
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
            "-0.049, -0.201", \
            "-0.077, -0.176" \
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
            "0.19, 0.364", \
            "0.245, 0.416" \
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
            "0.153, 0.259", \
            "0.303, 0.385" \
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
            "-0.079, -0.172", \
            "-0.125, -0.207" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.000882;
      rise_capacitance : 0.00078;
      fall_capacitance : 0.000882;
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
            "-0.049, -0.194", \
            "-0.076, -0.173" \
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
            "0.189, 0.362", \
            "0.243, 0.416" \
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
            "0.154, 0.259", \
            "0.303, 0.385" \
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
            "-0.08, -0.172", \
            "-0.125, -0.207" \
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
            "-0.042, -0.17", \
            "-0.062, -0.125" \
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
            "0.184, 0.348", \
            "0.239, 0.396" \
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
            "0.163, 0.245", \
            "0.311, 0.379" \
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
            "-0.087, -0.16", \
            "-0.139, -0.205" \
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
            "-0.042, -0.175", \
            "-0.061, -0.124" \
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
            "0.183, 0.346", \
            "0.237, 0.394" \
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
            "0.162, 0.245", \
            "0.311, 0.379" \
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
            "-0.088, -0.162", \
            "-0.139, -0.205" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003505;
      rise_capacitance : 0.003505;
      fall_capacitance : 0.003467;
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
            "0.04965, 0.048942, 0.047278, 0.048615, 0.054392" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037223, 0.036924, 0.036632, 0.036506, 0.036708" \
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
            "-0.002992, -0.002992, -0.002992, -0.002989, -0.002997" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00409, 0.003892, 0.003628, 0.003464, 0.003392" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.066513;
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.045756, 0.049117, 0.057775, 0.082383, 0.152024", \
            "0.04584, 0.049085, 0.057648, 0.082245, 0.151901", \
            "0.046148, 0.049341, 0.057851, 0.082446, 0.152145", \
            "0.048128, 0.051328, 0.059873, 0.08454, 0.154308", \
            "0.053021, 0.056196, 0.064713, 0.089363, 0.159116" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.009111, 0.005794, -0.00293, -0.02787, -0.097972", \
            "0.009139, 0.005824, -0.002905, -0.02784, -0.09794", \
            "0.00918, 0.005862, -0.002871, -0.027804, -0.09789", \
            "0.009226, 0.005908, -0.002829, -0.027768, -0.097842", \
            "0.009269, 0.005949, -0.002789, -0.027733, -0.097809" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.047839, 0.051229, 0.060069, 0.085092, 0.154844", \
            "0.048217, 0.051534, 0.060312, 0.085335, 0.155134", \
            "0.049924, 0.053208, 0.061951, 0.08699, 0.15691", \
            "0.056186, 0.059406, 0.068046, 0.092994, 0.163043", \
            "0.066421, 0.069553, 0.078019, 0.102733, 0.172708" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.048102, 0.051492, 0.060334, 0.085358, 0.155114", \
            "0.04845, 0.051766, 0.060548, 0.08557, 0.15537", \
            "0.050115, 0.053398, 0.062141, 0.087182, 0.157097", \
            "0.05635, 0.059571, 0.068209, 0.09316, 0.163209", \
            "0.066573, 0.069705, 0.078172, 0.102885, 0.172863" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.048115, 0.051524, 0.06038, 0.085415, 0.155184", \
            "0.048421, 0.051742, 0.060525, 0.085555, 0.155361", \
            "0.049568, 0.052854, 0.061605, 0.086644, 0.156557", \
            "0.053955, 0.057193, 0.065862, 0.09085, 0.1609", \
            "0.061706, 0.064872, 0.073406, 0.098221, 0.168267" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.047846, 0.051256, 0.060114, 0.085151, 0.154918", \
            "0.048137, 0.051458, 0.060241, 0.085271, 0.15508", \
            "0.049266, 0.052551, 0.061301, 0.086342, 0.156257", \
            "0.053635, 0.056873, 0.065543, 0.09053, 0.160579", \
            "0.061373, 0.064538, 0.073073, 0.09789, 0.167932" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.180474, 0.188934, 0.208868, 0.256406, 0.371655", \
            "0.189038, 0.197494, 0.217423, 0.265005, 0.380288", \
            "0.206995, 0.215436, 0.235381, 0.283045, 0.398428", \
            "0.244448, 0.253255, 0.273793, 0.322058, 0.4377", \
            "0.29673, 0.306262, 0.328109, 0.378282, 0.49516" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.050937, 0.063165, 0.095734, 0.188941, 0.448543", \
            "0.061931, 0.0742, 0.106819, 0.200098, 0.459693", \
            "0.090908, 0.103691, 0.136245, 0.229528, 0.489127", \
            "0.131173, 0.151742, 0.196987, 0.295237, 0.554557", \
            "0.163457, 0.193677, 0.259397, 0.395107, 0.663707" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.05873, 0.066353, 0.085414, 0.137928, 0.292333", \
            "0.058749, 0.066386, 0.085442, 0.137932, 0.292322", \
            "0.059176, 0.066776, 0.085764, 0.138094, 0.292368", \
            "0.06169, 0.069155, 0.087601, 0.139161, 0.292716", \
            "0.064831, 0.072184, 0.090395, 0.141099, 0.293697" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.060061, 0.076091, 0.118964, 0.242192, 0.58803", \
            "0.060267, 0.076345, 0.119198, 0.242358, 0.588098", \
            "0.069297, 0.082385, 0.120838, 0.242487, 0.587918", \
            "0.105687, 0.119453, 0.151563, 0.25212, 0.58782", \
            "0.15573, 0.17325, 0.21379, 0.30829, 0.59954" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.158614, 0.167197, 0.18745, 0.235453, 0.350731", \
            "0.168426, 0.177012, 0.197264, 0.245302, 0.360659", \
            "0.198874, 0.207443, 0.227687, 0.275804, 0.391347", \
            "0.273249, 0.281807, 0.30202, 0.35019, 0.46597", \
            "0.37926, 0.38813, 0.40888, 0.45773, 0.57406" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.058484, 0.066001, 0.084812, 0.137309, 0.292253", \
            "0.058498, 0.066012, 0.084824, 0.13729, 0.292162", \
            "0.058603, 0.066101, 0.084953, 0.137341, 0.292077", \
            "0.060556, 0.067827, 0.086182, 0.137942, 0.29231", \
            "0.06748, 0.07415, 0.09129, 0.1412, 0.29345" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.159696, 0.168272, 0.188523, 0.236525, 0.351809", \
            "0.169405, 0.17798, 0.198232, 0.246273, 0.361624", \
            "0.199694, 0.208263, 0.228513, 0.276627, 0.392161", \
            "0.274006, 0.282561, 0.30278, 0.35095, 0.46675", \
            "0.37995, 0.38882, 0.40958, 0.45846, 0.57484" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.058457, 0.065976, 0.084837, 0.137287, 0.29216", \
            "0.058483, 0.066006, 0.084798, 0.137304, 0.292106", \
            "0.058563, 0.066087, 0.084929, 0.137326, 0.292239", \
            "0.060599, 0.067836, 0.086197, 0.137949, 0.29227", \
            "0.0675, 0.07413, 0.09133, 0.14127, 0.29361" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.168531, 0.177118, 0.197359, 0.245362, 0.360648", \
            "0.177423, 0.186011, 0.20626, 0.2543, 0.369652", \
            "0.201536, 0.210119, 0.230371, 0.278479, 0.393999", \
            "0.258789, 0.267441, 0.287776, 0.33604, 0.45184", \
            "0.34103, 0.35008, 0.37119, 0.42052, 0.53717" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.058477, 0.065975, 0.08481, 0.13729, 0.292215", \
            "0.058492, 0.066004, 0.084847, 0.137276, 0.292219", \
            "0.058588, 0.066105, 0.084933, 0.13727, 0.292172", \
            "0.060879, 0.068135, 0.086361, 0.137962, 0.29223", \
            "0.06698, 0.07397, 0.0915, 0.1415, 0.29376" \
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
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.16912, 0.177697, 0.197947, 0.24595, 0.361223", \
            "0.177973, 0.186553, 0.206804, 0.254845, 0.370204", \
            "0.202046, 0.210612, 0.230876, 0.278975, 0.394497", \
            "0.259228, 0.267876, 0.288221, 0.33648, 0.45227", \
            "0.34138, 0.35042, 0.37155, 0.4209, 0.5376" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000665, 0.00266, 0.00798, 0.0233, 0.0665" \
          );
          values ( \
            "0.058465, 0.065978, 0.084822, 0.137263, 0.292206", \
            "0.058488, 0.065999, 0.084814, 0.137273, 0.292119", \
            "0.058562, 0.066091, 0.084908, 0.137293, 0.292122", \
            "0.060919, 0.068128, 0.086407, 0.137983, 0.2923", \
            "0.06703, 0.07402, 0.09149, 0.14157, 0.29386" \
          );
        }
      }
    }
  }
}
