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
    area : 28.152;
    cell_leakage_power : 1.39827;
    leakage_power () {
      value : 1.23768;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 6.01299;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.25803;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.0538;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.25803;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.0538;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.25803;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.0538;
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
      capacitance : 0.001246;
      rise_capacitance : 0.001246;
      fall_capacitance : 0.001214;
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
            "-0.006, -0.029", \
            "-0.174, -0.027" \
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
            "0.152, 0.33", \
            "0.241, 0.413" \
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
            "0.153, 0.263", \
            "0.333, 0.415" \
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
            "-0.091, -0.179", \
            "-0.182, -0.255" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.00136;
      rise_capacitance : 0.00136;
      fall_capacitance : 0.001331;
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
            "-0.006, -0.029", \
            "-0.174, -0.026" \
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
            "0.152, 0.33", \
            "0.241, 0.413" \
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
            "0.153, 0.263", \
            "0.333, 0.415" \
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
            "-0.091, -0.179", \
            "-0.182, -0.255" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005205;
      rise_capacitance : 0.005055;
      fall_capacitance : 0.005205;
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
            "0.081439, 0.080273, 0.085053, 0.101495, 0.123431" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.040628, 0.03971, 0.038621, 0.038133, 0.038411" \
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
            "-0.002514, -0.002509, -0.002504, -0.002496, -0.002484" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008577, 0.007999, 0.007369, 0.007041, 0.006902" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.050711;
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.073748, 0.076242, 0.082805, 0.101425, 0.1544", \
            "0.073606, 0.076058, 0.082572, 0.101157, 0.154137", \
            "0.075631, 0.078065, 0.084556, 0.10314, 0.156173", \
            "0.084229, 0.08664, 0.09309, 0.111636, 0.164661", \
            "0.099094, 0.101446, 0.107765, 0.126069, 0.178809" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.027079, 0.024562, 0.017888, -0.001069, -0.054688", \
            "0.027153, 0.024627, 0.017934, -0.001042, -0.054674", \
            "0.027262, 0.024724, 0.018012, -0.000991, -0.054647", \
            "0.02739, 0.024846, 0.01812, -0.000909, -0.054598", \
            "0.027507, 0.02496, 0.018228, -0.000818, -0.054535" \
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.076916, 0.079486, 0.086252, 0.105404, 0.159284", \
            "0.077321, 0.079852, 0.086578, 0.105706, 0.159604", \
            "0.079786, 0.082293, 0.088977, 0.10805, 0.161971", \
            "0.088763, 0.09121, 0.097758, 0.116584, 0.170284", \
            "0.103296, 0.105668, 0.112038, 0.13049, 0.183672" \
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.076785, 0.079355, 0.086121, 0.105273, 0.159154", \
            "0.07719, 0.079722, 0.086448, 0.105575, 0.159473", \
            "0.079659, 0.082167, 0.08885, 0.107923, 0.161845", \
            "0.088643, 0.09109, 0.097637, 0.116463, 0.170163", \
            "0.10318, 0.105552, 0.111922, 0.130373, 0.183555" \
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.140835, 0.143783, 0.151204, 0.170326, 0.217541", \
            "0.148646, 0.151591, 0.15901, 0.178133, 0.225374", \
            "0.175703, 0.178653, 0.186089, 0.205267, 0.252591", \
            "0.23862, 0.241667, 0.249315, 0.269026, 0.316747", \
            "0.323353, 0.326567, 0.334571, 0.354763, 0.403274" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.036205, 0.039695, 0.048953, 0.075149, 0.148112", \
            "0.04597, 0.049467, 0.058751, 0.085035, 0.15815", \
            "0.067438, 0.072106, 0.083495, 0.110939, 0.184068", \
            "0.086234, 0.093686, 0.11175, 0.15425, 0.241957", \
            "0.088247, 0.099107, 0.125307, 0.186377, 0.310397" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.052974, 0.055789, 0.063103, 0.083257, 0.140386", \
            "0.053063, 0.055875, 0.063185, 0.083324, 0.140414", \
            "0.053507, 0.056296, 0.063556, 0.083569, 0.140507", \
            "0.056341, 0.059087, 0.066167, 0.08564, 0.141679", \
            "0.060042, 0.062618, 0.06931, 0.087984, 0.143158" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.045456, 0.049999, 0.062079, 0.096453, 0.193427", \
            "0.04598, 0.050318, 0.06223, 0.096732, 0.193688", \
            "0.060982, 0.064171, 0.073219, 0.101755, 0.193811", \
            "0.09396, 0.098511, 0.109955, 0.139076, 0.214364", \
            "0.1384, 0.14424, 0.15892, 0.19577, 0.28065" \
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.144762, 0.147762, 0.155322, 0.174791, 0.222502", \
            "0.1555, 0.158499, 0.166061, 0.18553, 0.233267", \
            "0.186296, 0.189289, 0.196837, 0.216298, 0.264081", \
            "0.257405, 0.260409, 0.267967, 0.287417, 0.33519", \
            "0.35567, 0.35887, 0.36688, 0.38719, 0.43588" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.052647, 0.055413, 0.062628, 0.082636, 0.139874", \
            "0.052655, 0.055419, 0.062633, 0.08264, 0.13987", \
            "0.052744, 0.055512, 0.062726, 0.082715, 0.139892", \
            "0.055309, 0.057946, 0.064842, 0.084151, 0.140469", \
            "0.06272, 0.06526, 0.07184, 0.09009, 0.1441" \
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
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.144694, 0.147694, 0.155256, 0.174726, 0.22244", \
            "0.155423, 0.158423, 0.165986, 0.185457, 0.233197", \
            "0.186224, 0.189218, 0.196767, 0.21623, 0.264016", \
            "0.257342, 0.260346, 0.267906, 0.287357, 0.33513", \
            "0.35561, 0.35882, 0.36683, 0.38713, 0.43584" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000507, 0.00203, 0.00609, 0.0177, 0.0507" \
          );
          values ( \
            "0.052652, 0.055418, 0.062633, 0.082642, 0.139882", \
            "0.05266, 0.055423, 0.062637, 0.082648, 0.139876", \
            "0.05275, 0.055517, 0.062731, 0.082721, 0.139898", \
            "0.055312, 0.057953, 0.064847, 0.084155, 0.140481", \
            "0.06272, 0.06526, 0.07185, 0.0901, 0.1441" \
          );
        }
      }
    }
  }
}
