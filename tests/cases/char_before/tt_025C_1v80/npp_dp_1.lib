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
      fall_capacitance : 0.001107;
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
            "-0.017, -0.087", \
            "-0.184, -0.28" \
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
            "0.176, 0.366", \
            "0.258, 0.435" \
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
            "0.175, 0.289", \
            "0.323, 0.431" \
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
            "-0.104, -0.2", \
            "-0.195, -0.275" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001385;
      rise_capacitance : 0.001378;
      fall_capacitance : 0.001385;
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
            "-0.017, -0.087", \
            "-0.184, -0.28" \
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
            "0.176, 0.366", \
            "0.258, 0.435" \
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
            "0.175, 0.289", \
            "0.323, 0.431" \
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
            "-0.104, -0.2", \
            "-0.195, -0.275" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001392;
      rise_capacitance : 0.001392;
      fall_capacitance : 0.001358;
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
            "-0.008, -0.029", \
            "-0.185, -0.264" \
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
            "0.173, 0.342", \
            "0.253, 0.411" \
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
            "0.176, 0.263", \
            "0.324, 0.407" \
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
            "-0.105, -0.169", \
            "-0.197, -0.254" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001325;
      rise_capacitance : 0.001325;
      fall_capacitance : 0.001302;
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
            "-0.185, -0.264" \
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
            "0.172, 0.341", \
            "0.252, 0.41" \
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
            "0.177, 0.263", \
            "0.324, 0.407" \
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
            "-0.106, -0.169", \
            "-0.197, -0.254" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005962;
      rise_capacitance : 0.005705;
      fall_capacitance : 0.005962;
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
            "0.117642, 0.11528, 0.117979, 0.133959, 0.157325" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.046224, 0.045064, 0.043357, 0.042421, 0.042675" \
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
            "-0.000431, -0.000423, -0.000416, -0.000405, -0.00039" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.009571, 0.008865, 0.008247, 0.00797, 0.007853" \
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
            "0.095939, 0.09975, 0.109057, 0.134854, 0.208022", \
            "0.096342, 0.099766, 0.108745, 0.13443, 0.207561", \
            "0.098523, 0.101803, 0.110622, 0.136194, 0.209309", \
            "0.108697, 0.111914, 0.120609, 0.146012, 0.219028", \
            "0.128355, 0.131466, 0.139907, 0.16479, 0.237142" \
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
            "0.031632, 0.028162, 0.018922, -0.007427, -0.081592", \
            "0.031743, 0.028251, 0.01898, -0.007395, -0.081574", \
            "0.031899, 0.028385, 0.019082, -0.007334, -0.081544", \
            "0.03208, 0.028555, 0.019225, -0.007233, -0.08149", \
            "0.032244, 0.028713, 0.019369, -0.007119, -0.081418" \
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
            "0.098993, 0.10285, 0.112265, 0.138443, 0.212551", \
            "0.100143, 0.103617, 0.112723, 0.13883, 0.212949", \
            "0.103199, 0.106531, 0.115498, 0.14152, 0.215627", \
            "0.115341, 0.118585, 0.127353, 0.152974, 0.22662", \
            "0.137378, 0.140483, 0.148915, 0.173799, 0.246329" \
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
            "0.098736, 0.102593, 0.112008, 0.138186, 0.212293", \
            "0.099883, 0.103357, 0.112463, 0.13857, 0.212689", \
            "0.102944, 0.106276, 0.115243, 0.141266, 0.215373", \
            "0.115094, 0.118338, 0.127105, 0.152728, 0.226372", \
            "0.137135, 0.14024, 0.148672, 0.173556, 0.246086" \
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
            "0.098676, 0.102566, 0.112007, 0.13819, 0.212302", \
            "0.099761, 0.103237, 0.112346, 0.138455, 0.212576", \
            "0.102042, 0.105374, 0.114344, 0.140375, 0.214485", \
            "0.11102, 0.114277, 0.123075, 0.148771, 0.222522", \
            "0.127505, 0.130651, 0.139185, 0.164306, 0.23723" \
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
            "0.09894, 0.102835, 0.11228, 0.138464, 0.212576", \
            "0.100026, 0.103503, 0.112613, 0.138723, 0.212844", \
            "0.102295, 0.105628, 0.114598, 0.140629, 0.214741", \
            "0.111249, 0.114505, 0.123303, 0.148998, 0.222747", \
            "0.127708, 0.130854, 0.139387, 0.164509, 0.237433" \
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
            "0.169498, 0.172992, 0.18158, 0.202474, 0.249335", \
            "0.174418, 0.17791, 0.18649, 0.207369, 0.25423", \
            "0.195425, 0.198899, 0.207454, 0.228307, 0.275189", \
            "0.252208, 0.255821, 0.26464, 0.285861, 0.333071", \
            "0.335187, 0.33878, 0.347606, 0.369028, 0.416954" \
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
            "0.034312, 0.038027, 0.047899, 0.075907, 0.15345", \
            "0.043443, 0.047159, 0.057055, 0.085171, 0.162904", \
            "0.062124, 0.067248, 0.079673, 0.109312, 0.187084", \
            "0.074252, 0.082433, 0.102132, 0.148037, 0.241357", \
            "0.065637, 0.077547, 0.106067, 0.171927, 0.303637" \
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
            "0.056575, 0.059213, 0.065862, 0.083313, 0.129621", \
            "0.056606, 0.059252, 0.065912, 0.083379, 0.129664", \
            "0.056838, 0.059494, 0.066172, 0.083607, 0.129779", \
            "0.059558, 0.062227, 0.068862, 0.08595, 0.130947", \
            "0.06185, 0.064417, 0.070857, 0.087831, 0.133475" \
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
            "0.040482, 0.045294, 0.058078, 0.094389, 0.195775", \
            "0.041112, 0.04568, 0.058181, 0.094693, 0.196075", \
            "0.056408, 0.060303, 0.069875, 0.099948, 0.196283", \
            "0.088529, 0.093722, 0.10655, 0.138248, 0.217228", \
            "0.1312, 0.13808, 0.15495, 0.19585, 0.28571" \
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
            "0.171696, 0.175196, 0.183822, 0.204867, 0.252047", \
            "0.181751, 0.185249, 0.193875, 0.21492, 0.262113", \
            "0.212229, 0.215726, 0.224341, 0.245374, 0.292582", \
            "0.289799, 0.293253, 0.30178, 0.32265, 0.36975", \
            "0.40807, 0.41165, 0.42047, 0.44186, 0.48949" \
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
            "0.056517, 0.059131, 0.065716, 0.082977, 0.129165", \
            "0.056519, 0.059135, 0.065719, 0.08298, 0.12916", \
            "0.056548, 0.05917, 0.065762, 0.083035, 0.129188", \
            "0.05758, 0.06018, 0.066723, 0.083877, 0.12972", \
            "0.06512, 0.06756, 0.07368, 0.08972, 0.13333" \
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
            "0.171601, 0.175102, 0.183728, 0.204775, 0.251959", \
            "0.181645, 0.185145, 0.19377, 0.214818, 0.262015", \
            "0.212133, 0.215632, 0.224247, 0.245281, 0.292493", \
            "0.289725, 0.293178, 0.3017, 0.32258, 0.36967", \
            "0.408, 0.41159, 0.4204, 0.4418, 0.48943" \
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
            "0.05652, 0.059136, 0.06572, 0.082983, 0.129172", \
            "0.056521, 0.059138, 0.065722, 0.082986, 0.129168", \
            "0.056552, 0.059174, 0.065765, 0.083041, 0.129196", \
            "0.057574, 0.060184, 0.066718, 0.083882, 0.12973", \
            "0.06511, 0.06756, 0.07369, 0.08972, 0.13333" \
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
            "0.175105, 0.178606, 0.187229, 0.208275, 0.255455", \
            "0.182723, 0.186222, 0.194848, 0.215894, 0.263087", \
            "0.204183, 0.207682, 0.216298, 0.237334, 0.284543", \
            "0.258577, 0.262063, 0.270654, 0.291632, 0.33881", \
            "0.33984, 0.34348, 0.35242, 0.37416, 0.42241" \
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
            "0.056518, 0.059135, 0.06571, 0.082973, 0.129159", \
            "0.056517, 0.059132, 0.065716, 0.082976, 0.129157", \
            "0.056546, 0.059167, 0.065755, 0.083023, 0.129177", \
            "0.058187, 0.060753, 0.067201, 0.084144, 0.129765", \
            "0.06417, 0.06673, 0.07312, 0.08968, 0.13382" \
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
            "0.175568, 0.179069, 0.187693, 0.20874, 0.255923", \
            "0.183191, 0.186693, 0.195316, 0.216365, 0.263562", \
            "0.204629, 0.208126, 0.216743, 0.237781, 0.284993", \
            "0.258945, 0.262436, 0.271026, 0.292007, 0.33919", \
            "0.34012, 0.34376, 0.35271, 0.37445, 0.42271" \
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
            "0.056518, 0.059134, 0.065715, 0.082979, 0.129167", \
            "0.056524, 0.059141, 0.065716, 0.082983, 0.129164", \
            "0.056551, 0.059171, 0.065758, 0.083025, 0.129186", \
            "0.058208, 0.060773, 0.067223, 0.084164, 0.129784", \
            "0.06419, 0.06674, 0.07313, 0.08969, 0.13385" \
          );
        }
      }
    }
  }
}
