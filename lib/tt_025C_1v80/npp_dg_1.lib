library ("npp_dg_1__tt_025C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dg_1.spice";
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
  cell ("npp_dg_1") {
    area : 28.152;
    cell_leakage_power : 0.487035;
    leakage_power () {
      value : 0.543758;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61536;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032575;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032575;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.546478;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032575;
      when : "A_N&B_N&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "A_N|B_N";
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
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001139;
      rise_capacitance : 0.001139;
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
            "-0.007, -0.013", \
            "-0.012, -0.025" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.166, 0.33", \
            "0.276, 0.428" \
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
            "0.175, 0.261", \
            "0.337, 0.412" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.108, -0.19", \
            "-0.229, -0.304" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001258;
      rise_capacitance : 0.001258;
      fall_capacitance : 0.00123;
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
            "-0.008, -0.013", \
            "-0.012, -0.025" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.167, 0.33", \
            "0.276, 0.428" \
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
            "0.174, 0.261", \
            "0.337, 0.412" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.107, -0.19", \
            "-0.229, -0.304" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004756;
      rise_capacitance : 0.004694;
      fall_capacitance : 0.004756;
      clock : "true";
      min_pulse_width_high : 0.42;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A_N|B_N";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.074222, 0.073306, 0.079774, 0.100457, 0.124886" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037144, 0.03653, 0.035908, 0.035558, 0.035983" \
          );
        }
      }
      internal_power () {
        when : "!(A_N|B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.003004, -0.003004, -0.003001, -0.002999, -0.002996" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007775, 0.007134, 0.006527, 0.006232, 0.006106" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.056649;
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
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.065832, 0.068615, 0.075949, 0.096808, 0.155834", \
            "0.065909, 0.06866, 0.075943, 0.096754, 0.155775", \
            "0.069103, 0.071827, 0.079074, 0.099862, 0.158921", \
            "0.081029, 0.083737, 0.090965, 0.111787, 0.170934", \
            "0.100883, 0.103555, 0.110703, 0.131394, 0.190427" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.021541, 0.018731, 0.011276, -0.009974, -0.069759", \
            "0.02158, 0.01876, 0.011298, -0.009964, -0.069753", \
            "0.021623, 0.0188, 0.01133, -0.009942, -0.069744", \
            "0.021684, 0.018857, 0.01138, -0.009905, -0.069722", \
            "0.021739, 0.01891, 0.01143, -0.009864, -0.069694" \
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
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.068837, 0.071681, 0.079191, 0.100582, 0.160606", \
            "0.069285, 0.072105, 0.079581, 0.100944, 0.160973", \
            "0.072065, 0.074863, 0.0823, 0.103603, 0.163639", \
            "0.081282, 0.084041, 0.091396, 0.112546, 0.172455", \
            "0.096499, 0.099212, 0.106461, 0.127402, 0.187036" \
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
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.068705, 0.071551, 0.079063, 0.100452, 0.160475", \
            "0.069156, 0.071975, 0.079451, 0.100813, 0.160844", \
            "0.07194, 0.074738, 0.082175, 0.103479, 0.163513", \
            "0.081161, 0.083921, 0.091273, 0.112424, 0.172333", \
            "0.096379, 0.099092, 0.106341, 0.127283, 0.186917" \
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
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.168331, 0.173058, 0.185132, 0.217406, 0.304236", \
            "0.177502, 0.182223, 0.194274, 0.226534, 0.313376", \
            "0.20957, 0.214274, 0.226319, 0.258595, 0.345495", \
            "0.290113, 0.294851, 0.306965, 0.339395, 0.426435", \
            "0.408978, 0.413836, 0.426173, 0.45886, 0.54596" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.030218, 0.03373, 0.042975, 0.06902, 0.141724", \
            "0.041121, 0.044635, 0.053889, 0.080012, 0.152787", \
            "0.0642, 0.069234, 0.081174, 0.108839, 0.181491", \
            "0.087958, 0.09619, 0.115515, 0.159243, 0.246247", \
            "0.100227, 0.112457, 0.141017, 0.204817, 0.329227" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.067161, 0.072601, 0.087011, 0.128987, 0.252734", \
            "0.067225, 0.072641, 0.087073, 0.129043, 0.252674", \
            "0.067549, 0.072984, 0.087323, 0.129182, 0.2528", \
            "0.069497, 0.074715, 0.088587, 0.129808, 0.25285", \
            "0.070509, 0.075637, 0.089421, 0.130468, 0.252985" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.03646, 0.040976, 0.052993, 0.087283, 0.183779", \
            "0.037381, 0.041575, 0.05315, 0.087462, 0.183957", \
            "0.053084, 0.056547, 0.065047, 0.092796, 0.183978", \
            "0.085892, 0.090552, 0.102025, 0.130797, 0.204033", \
            "0.13064, 0.13676, 0.15189, 0.18922, 0.27117" \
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
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.168897, 0.173699, 0.185977, 0.218881, 0.3069", \
            "0.177672, 0.182473, 0.194745, 0.22765, 0.315707", \
            "0.202895, 0.207685, 0.219942, 0.252814, 0.340912", \
            "0.262731, 0.26751, 0.279715, 0.31245, 0.4004", \
            "0.34953, 0.3544, 0.36675, 0.39964, 0.48746" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.066961, 0.072367, 0.086718, 0.12864, 0.25252", \
            "0.066954, 0.072369, 0.086718, 0.128641, 0.252536", \
            "0.067053, 0.072454, 0.086784, 0.12868, 0.252555", \
            "0.068258, 0.073561, 0.087685, 0.129188, 0.25259", \
            "0.0717, 0.07685, 0.09064, 0.13132, 0.25354" \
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
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.168854, 0.173669, 0.185949, 0.218845, 0.306869", \
            "0.177621, 0.182427, 0.194702, 0.227602, 0.315658", \
            "0.202848, 0.207644, 0.219909, 0.252775, 0.340874", \
            "0.262707, 0.267487, 0.279687, 0.31242, 0.40036", \
            "0.3495, 0.35436, 0.36672, 0.39962, 0.48743" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000566, 0.00227, 0.0068, 0.0198, 0.0566" \
          );
          values ( \
            "0.066976, 0.072374, 0.086707, 0.128643, 0.252534", \
            "0.06696, 0.072372, 0.086723, 0.128628, 0.25254", \
            "0.067053, 0.07246, 0.086781, 0.128644, 0.252527", \
            "0.068253, 0.07357, 0.087671, 0.129182, 0.252671", \
            "0.0717, 0.07684, 0.09064, 0.13134, 0.25351" \
          );
        }
      }
    }
  }
}
