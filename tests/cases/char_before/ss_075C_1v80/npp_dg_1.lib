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
      rise_capacitance : 0.000682;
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
            "-0.022, -0.055", \
            "-0.044, -0.066" \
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
            "0.148, 0.324", \
            "0.21, 0.387" \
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
            "-0.069, -0.144", \
            "-0.121, -0.186" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000911;
      rise_capacitance : 0.000817;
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
            "-0.022, -0.055", \
            "-0.044, -0.066" \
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
            "0.147, 0.324", \
            "0.21, 0.387" \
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
            "-0.069, -0.144", \
            "-0.121, -0.186" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003618;
      rise_capacitance : 0.003618;
      fall_capacitance : 0.003566;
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
            "0.044051, 0.04332, 0.043111, 0.046987, 0.054531" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.034585, 0.034253, 0.033927, 0.033816, 0.034065" \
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
            "-0.002971, -0.00297, -0.00297, -0.002969, -0.002968" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004153, 0.003941, 0.003651, 0.003474, 0.003396" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.077939;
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
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.0467, 0.050464, 0.060433, 0.089249, 0.170969", \
            "0.046579, 0.05033, 0.060296, 0.089129, 0.170875", \
            "0.047036, 0.050791, 0.060785, 0.089682, 0.171491", \
            "0.049924, 0.0537, 0.063742, 0.092703, 0.174546", \
            "0.055693, 0.059442, 0.069449, 0.09838, 0.18019" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.010029, 0.006158, -0.004044, -0.033261, -0.115372", \
            "0.010043, 0.00617, -0.004036, -0.033251, -0.115359", \
            "0.010052, 0.006177, -0.00403, -0.033243, -0.115342", \
            "0.010053, 0.006179, -0.004029, -0.033241, -0.115331", \
            "0.010055, 0.00618, -0.004027, -0.033239, -0.115327" \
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
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.048861, 0.052771, 0.063069, 0.092341, 0.17404", \
            "0.049108, 0.053007, 0.063295, 0.092588, 0.174344", \
            "0.050947, 0.054825, 0.065096, 0.094439, 0.176353", \
            "0.056539, 0.060353, 0.070527, 0.099817, 0.181912", \
            "0.065077, 0.068807, 0.078825, 0.107924, 0.190022" \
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
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.04874, 0.05265, 0.062948, 0.09222, 0.173919", \
            "0.048982, 0.05288, 0.063169, 0.092462, 0.174216", \
            "0.050813, 0.054691, 0.064962, 0.094305, 0.176219", \
            "0.0564, 0.060214, 0.070388, 0.099678, 0.181772", \
            "0.064936, 0.068667, 0.078684, 0.107784, 0.189881" \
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
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.135921, 0.14387, 0.163263, 0.212833, 0.344003", \
            "0.144718, 0.152672, 0.17209, 0.221709, 0.352924", \
            "0.166421, 0.17443, 0.193965, 0.243746, 0.375065", \
            "0.212073, 0.220562, 0.240821, 0.29127, 0.422744", \
            "0.270053, 0.279268, 0.300823, 0.352801, 0.485" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.051082, 0.063358, 0.095945, 0.189165, 0.449023", \
            "0.062136, 0.074441, 0.107087, 0.200389, 0.460283", \
            "0.091283, 0.104054, 0.136647, 0.229949, 0.489847", \
            "0.132122, 0.152679, 0.197837, 0.295947, 0.555537", \
            "0.165227, 0.195427, 0.261017, 0.396507, 0.665047" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.053597, 0.062147, 0.084154, 0.147698, 0.335697", \
            "0.053667, 0.062209, 0.084192, 0.147704, 0.335696", \
            "0.054273, 0.062713, 0.084505, 0.147817, 0.335709", \
            "0.056567, 0.064832, 0.086206, 0.148626, 0.335872", \
            "0.061349, 0.069145, 0.089442, 0.150165, 0.335935" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.060129, 0.076182, 0.118958, 0.242131, 0.588058", \
            "0.060298, 0.076373, 0.119155, 0.242268, 0.588089", \
            "0.069414, 0.082505, 0.120829, 0.242378, 0.588114", \
            "0.106111, 0.119698, 0.151623, 0.25197, 0.58804", \
            "0.15653, 0.17396, 0.21417, 0.30824, 0.59939" \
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
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.126725, 0.134891, 0.154718, 0.20478, 0.335868", \
            "0.136904, 0.145069, 0.164903, 0.215013, 0.346186", \
            "0.167559, 0.175714, 0.195561, 0.245784, 0.377198", \
            "0.232249, 0.240574, 0.260708, 0.31114, 0.4428", \
            "0.31362, 0.32236, 0.34315, 0.39435, 0.52667" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.053168, 0.061621, 0.083527, 0.147237, 0.335621", \
            "0.053189, 0.061638, 0.083537, 0.147229, 0.335615", \
            "0.053399, 0.061826, 0.083666, 0.147265, 0.335612", \
            "0.057183, 0.06511, 0.085974, 0.148237, 0.335721", \
            "0.06457, 0.07175, 0.09108, 0.15126, 0.33689" \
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
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.126818, 0.134982, 0.154809, 0.204868, 0.335955", \
            "0.136991, 0.145155, 0.164989, 0.215096, 0.346268", \
            "0.167632, 0.175786, 0.195632, 0.245852, 0.377265", \
            "0.23232, 0.240644, 0.260778, 0.31121, 0.44287", \
            "0.31368, 0.32242, 0.34321, 0.39441, 0.52674" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000779, 0.00312, 0.00935, 0.0273, 0.0779" \
          );
          values ( \
            "0.053165, 0.061616, 0.083521, 0.147231, 0.335619", \
            "0.053186, 0.061632, 0.083532, 0.147224, 0.335611", \
            "0.053393, 0.06182, 0.083661, 0.14726, 0.335613", \
            "0.057181, 0.065109, 0.085973, 0.148227, 0.335713", \
            "0.06457, 0.07174, 0.09108, 0.15126, 0.3369" \
          );
        }
      }
    }
  }
}
