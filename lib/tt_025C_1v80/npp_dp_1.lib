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
            "-0.016, -0.086", \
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
            "-0.006, -0.026", \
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
      max_capacitance : 0.070313;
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
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.095937, 0.099752, 0.109053, 0.134848, 0.208015", \
            "0.096339, 0.099767, 0.108746, 0.134429, 0.207563", \
            "0.098523, 0.101798, 0.110621, 0.1362, 0.20931", \
            "0.108707, 0.111917, 0.120615, 0.146019, 0.21903", \
            "0.12836, 0.131466, 0.139904, 0.164799, 0.237147" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.03163, 0.028163, 0.018941, -0.007414, -0.081579", \
            "0.031747, 0.028251, 0.018981, -0.007393, -0.081572", \
            "0.031898, 0.028386, 0.019078, -0.007335, -0.081543", \
            "0.032079, 0.028555, 0.019225, -0.007233, -0.081491", \
            "0.032243, 0.028712, 0.019368, -0.007124, -0.081427" \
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
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.098987, 0.102847, 0.112263, 0.138437, 0.212544", \
            "0.10014, 0.103614, 0.112722, 0.138831, 0.212947", \
            "0.103198, 0.106529, 0.115505, 0.141525, 0.21563", \
            "0.115348, 0.118587, 0.127362, 0.152981, 0.226629", \
            "0.137378, 0.140478, 0.148913, 0.173803, 0.246331" \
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
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.09873, 0.102589, 0.112007, 0.13818, 0.212286", \
            "0.099884, 0.103354, 0.112463, 0.138571, 0.212688", \
            "0.102942, 0.106276, 0.115246, 0.141273, 0.215375", \
            "0.115101, 0.118342, 0.127114, 0.152735, 0.226379", \
            "0.137137, 0.140236, 0.14867, 0.173561, 0.246088" \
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
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.098667, 0.102557, 0.112001, 0.138182, 0.212292", \
            "0.099754, 0.103232, 0.112342, 0.138453, 0.212571", \
            "0.102037, 0.105373, 0.114342, 0.140379, 0.214485", \
            "0.111018, 0.114273, 0.123071, 0.148771, 0.22252", \
            "0.127499, 0.130641, 0.139179, 0.164306, 0.237228" \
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
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.098931, 0.102827, 0.112278, 0.138455, 0.212565", \
            "0.100021, 0.103498, 0.112608, 0.138722, 0.212839", \
            "0.102289, 0.105626, 0.1146, 0.140632, 0.214741", \
            "0.111246, 0.114501, 0.123301, 0.149, 0.222748", \
            "0.127705, 0.130847, 0.139385, 0.164511, 0.237435" \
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
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.169442, 0.172946, 0.181537, 0.202442, 0.24931", \
            "0.174383, 0.177888, 0.186476, 0.207374, 0.254237", \
            "0.195406, 0.198887, 0.207432, 0.22831, 0.275203", \
            "0.252191, 0.255799, 0.264604, 0.285845, 0.333063", \
            "0.335096, 0.338719, 0.347538, 0.368981, 0.416926" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.034314, 0.038037, 0.047911, 0.075927, 0.15347", \
            "0.043442, 0.047159, 0.057061, 0.085173, 0.162911", \
            "0.062106, 0.067231, 0.079658, 0.109302, 0.187092", \
            "0.074213, 0.082392, 0.102092, 0.147999, 0.241337", \
            "0.065577, 0.077467, 0.105997, 0.171847, 0.303587" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.056616, 0.059252, 0.065918, 0.083377, 0.129706", \
            "0.056647, 0.059289, 0.065968, 0.083465, 0.129738", \
            "0.056871, 0.059544, 0.066225, 0.08367, 0.129858", \
            "0.059584, 0.062291, 0.068907, 0.085984, 0.130974", \
            "0.061906, 0.064448, 0.070951, 0.087906, 0.133572" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.040513, 0.045324, 0.058098, 0.094463, 0.195887", \
            "0.04112, 0.045718, 0.05822, 0.094757, 0.19618", \
            "0.056498, 0.060373, 0.069952, 0.100031, 0.19643", \
            "0.088629, 0.093807, 0.106701, 0.138465, 0.217473", \
            "0.13135, 0.13821, 0.15511, 0.19609, 0.28606" \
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
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.171641, 0.175163, 0.183776, 0.204835, 0.252034", \
            "0.181709, 0.18522, 0.193841, 0.214899, 0.262105", \
            "0.212203, 0.215713, 0.224325, 0.245365, 0.292582", \
            "0.289766, 0.293221, 0.30173, 0.32263, 0.36973", \
            "0.40799, 0.41159, 0.42039, 0.4418, 0.48945" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.056554, 0.059184, 0.065762, 0.083047, 0.129248", \
            "0.056547, 0.059172, 0.065772, 0.083052, 0.129229", \
            "0.056569, 0.05921, 0.06581, 0.083104, 0.129239", \
            "0.057614, 0.060224, 0.066788, 0.083957, 0.12979", \
            "0.06514, 0.0676, 0.07377, 0.08978, 0.13341" \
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
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.171545, 0.175055, 0.183691, 0.204744, 0.251942", \
            "0.181605, 0.185116, 0.193729, 0.214794, 0.262001", \
            "0.212094, 0.215618, 0.224226, 0.245269, 0.292496", \
            "0.28969, 0.293153, 0.30167, 0.32256, 0.36966", \
            "0.40793, 0.41152, 0.42032, 0.44174, 0.48939" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.056558, 0.059185, 0.065781, 0.083052, 0.129254", \
            "0.05655, 0.059193, 0.06577, 0.083049, 0.129215", \
            "0.056597, 0.059225, 0.065822, 0.083119, 0.129244", \
            "0.057617, 0.060238, 0.066768, 0.083967, 0.12981", \
            "0.06513, 0.0676, 0.07374, 0.08977, 0.1334" \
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
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.175058, 0.17855, 0.187183, 0.208248, 0.255436", \
            "0.182695, 0.186194, 0.194805, 0.215879, 0.263071", \
            "0.204184, 0.2077, 0.216316, 0.23736, 0.284579", \
            "0.258537, 0.262048, 0.270616, 0.291617, 0.33881", \
            "0.33977, 0.3434, 0.35238, 0.37412, 0.42238" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.056542, 0.059172, 0.065765, 0.083049, 0.129238", \
            "0.056559, 0.059168, 0.065763, 0.083056, 0.129236", \
            "0.056563, 0.059214, 0.065805, 0.08309, 0.129246", \
            "0.058231, 0.060793, 0.067262, 0.084221, 0.129852", \
            "0.06424, 0.0668, 0.07319, 0.08974, 0.1339" \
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
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.175521, 0.179022, 0.187645, 0.208704, 0.255903", \
            "0.183159, 0.18664, 0.195292, 0.21634, 0.263544", \
            "0.204637, 0.208141, 0.216744, 0.237796, 0.285022", \
            "0.258924, 0.262387, 0.271011, 0.29199, 0.33918", \
            "0.34005, 0.3437, 0.35264, 0.37441, 0.42268" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000703, 0.00281, 0.00844, 0.0246, 0.0703" \
          );
          values ( \
            "0.056555, 0.05916, 0.065764, 0.083048, 0.129249", \
            "0.056543, 0.059184, 0.065775, 0.083045, 0.129213", \
            "0.056566, 0.059207, 0.065814, 0.083095, 0.12924", \
            "0.05825, 0.060834, 0.067295, 0.084236, 0.12985", \
            "0.06425, 0.06681, 0.0732, 0.08979, 0.13391" \
          );
        }
      }
    }
  }
}
