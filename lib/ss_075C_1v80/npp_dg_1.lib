library ("npp_dg_1__ss_075C_1v80") {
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
  cell ("npp_dg_1") {
    area : 22.5216;
    cell_leakage_power : 1.07307;
    leakage_power () {
      value : 1.20954;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.61627;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.22561;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.027174;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.22561;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.027174;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.226;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.027174;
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
      capacitance : 0.000782;
      rise_capacitance : 0.00069;
      fall_capacitance : 0.000782;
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
            "-0.029, -0.062", \
            "-0.048, -0.071" \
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
            "0.141, 0.325", \
            "0.208, 0.382" \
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
            "0.128, 0.22", \
            "0.298, 0.37" \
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
            "-0.069, -0.148", \
            "-0.127, -0.194" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000912;
      rise_capacitance : 0.000817;
      fall_capacitance : 0.000912;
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
            "-0.029, -0.063", \
            "-0.047, -0.072" \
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
            "0.142, 0.325", \
            "0.208, 0.382" \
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
            "0.127, 0.22", \
            "0.298, 0.37" \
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
            "-0.07, -0.148", \
            "-0.127, -0.194" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003617;
      rise_capacitance : 0.003617;
      fall_capacitance : 0.003569;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A_N|B_N";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.044048, 0.043321, 0.043109, 0.046987, 0.054528" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034602, 0.034262, 0.033933, 0.033816, 0.034069" \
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
            "-0.002968, -0.00297, -0.00297, -0.002966, -0.002968" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004165, 0.003946, 0.00365, 0.003475, 0.003398" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.077859;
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
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.046698, 0.050447, 0.060414, 0.089246, 0.170922", \
            "0.046581, 0.050316, 0.060281, 0.089128, 0.17082", \
            "0.047042, 0.050779, 0.060774, 0.089685, 0.171439", \
            "0.049929, 0.053687, 0.063731, 0.092705, 0.174501", \
            "0.055698, 0.059428, 0.069436, 0.098379, 0.18014" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.010024, 0.006174, -0.004028, -0.033261, -0.11537", \
            "0.010041, 0.006187, -0.00402, -0.033251, -0.115359", \
            "0.010051, 0.006191, -0.004015, -0.033243, -0.115342", \
            "0.010053, 0.006195, -0.004013, -0.033241, -0.11533", \
            "0.010053, 0.006196, -0.004011, -0.033239, -0.115324" \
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
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.048867, 0.052759, 0.063055, 0.092341, 0.173997", \
            "0.049115, 0.052996, 0.063284, 0.092589, 0.174295", \
            "0.050958, 0.05482, 0.06509, 0.094446, 0.176313", \
            "0.056554, 0.06035, 0.070523, 0.099825, 0.181871", \
            "0.065093, 0.068805, 0.078823, 0.107936, 0.18998" \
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
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.048745, 0.052638, 0.062935, 0.092221, 0.173869", \
            "0.048988, 0.052869, 0.063156, 0.092463, 0.174169", \
            "0.050825, 0.054687, 0.064958, 0.094315, 0.176176", \
            "0.056416, 0.060212, 0.070385, 0.099687, 0.181732", \
            "0.064951, 0.068663, 0.078683, 0.107794, 0.189843" \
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
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.135911, 0.143832, 0.163229, 0.212832, 0.344004", \
            "0.144713, 0.152643, 0.172063, 0.221714, 0.352939", \
            "0.166433, 0.174407, 0.193946, 0.243764, 0.375095", \
            "0.212063, 0.220521, 0.240784, 0.291271, 0.422758", \
            "0.270014, 0.279205, 0.300771, 0.352788, 0.48504" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.051104, 0.063318, 0.095899, 0.18921, 0.449073", \
            "0.06214, 0.074391, 0.107033, 0.20043, 0.460333", \
            "0.091263, 0.103985, 0.13661, 0.229998, 0.489867", \
            "0.132062, 0.152543, 0.197717, 0.296007, 0.555577", \
            "0.165117, 0.195197, 0.260817, 0.396397, 0.665037" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.053632, 0.062146, 0.084151, 0.147723, 0.335865", \
            "0.053699, 0.062232, 0.084214, 0.147794, 0.33578", \
            "0.054341, 0.062697, 0.084534, 0.14785, 0.335746", \
            "0.056619, 0.064864, 0.086252, 0.148698, 0.336027", \
            "0.061441, 0.069197, 0.089482, 0.150259, 0.336119" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.060197, 0.076196, 0.118977, 0.242393, 0.588193", \
            "0.060344, 0.076391, 0.119205, 0.242554, 0.588424", \
            "0.069498, 0.082515, 0.120898, 0.242658, 0.588344", \
            "0.106262, 0.119863, 0.151742, 0.25236, 0.58835", \
            "0.15675, 0.1742, 0.21434, 0.3087, 0.60002" \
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
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.126715, 0.13485, 0.154682, 0.204775, 0.335889", \
            "0.136905, 0.145036, 0.164877, 0.215019, 0.346198", \
            "0.167562, 0.175682, 0.195532, 0.245791, 0.377223", \
            "0.232248, 0.240539, 0.260675, 0.31114, 0.44282", \
            "0.31357, 0.32228, 0.34308, 0.39431, 0.52664" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.053227, 0.061645, 0.083556, 0.147329, 0.335781", \
            "0.053249, 0.061661, 0.083563, 0.147288, 0.335781", \
            "0.053461, 0.061845, 0.083686, 0.14732, 0.335771", \
            "0.057266, 0.065161, 0.086035, 0.148275, 0.335908", \
            "0.06469, 0.07183, 0.09113, 0.15136, 0.33703" \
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
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.126806, 0.134944, 0.154771, 0.204867, 0.335972", \
            "0.136986, 0.145122, 0.164961, 0.215102, 0.346279", \
            "0.167629, 0.175756, 0.195605, 0.245862, 0.377283", \
            "0.232306, 0.240609, 0.260745, 0.31121, 0.44287", \
            "0.31364, 0.32235, 0.34314, 0.39437, 0.5267" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00311, 0.00934, 0.0273, 0.0779" \
          );
          values ( \
            "0.053199, 0.061647, 0.083513, 0.147288, 0.335708", \
            "0.05322, 0.061637, 0.08356, 0.147277, 0.335798", \
            "0.053429, 0.061828, 0.083683, 0.147289, 0.335752", \
            "0.057244, 0.065172, 0.086011, 0.148326, 0.335888", \
            "0.06467, 0.07182, 0.0911, 0.15135, 0.33703" \
          );
        }
      }
    }
  }
}
