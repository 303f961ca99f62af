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
      fall_capacitance : 0.001215;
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
            "-0.194, -0.062" \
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
            "0.148, 0.331", \
            "0.236, 0.408" \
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
            "0.146, 0.248", \
            "0.323, 0.406" \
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
            "-0.093, -0.184", \
            "-0.185, -0.268" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.00136;
      rise_capacitance : 0.00136;
      fall_capacitance : 0.001332;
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
            "-0.005, -0.028", \
            "-0.194, -0.058" \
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
            "0.149, 0.331", \
            "0.236, 0.408" \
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
            "0.147, 0.248", \
            "0.323, 0.406" \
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
            "-0.092, -0.184", \
            "-0.185, -0.268" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00521;
      rise_capacitance : 0.005055;
      fall_capacitance : 0.00521;
      clock : "true";
      min_pulse_width_high : 0.421;
      max_transition : 0.15;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A_N|B_N";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.080192, 0.07906, 0.083987, 0.100856, 0.123748" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.040657, 0.039721, 0.03863, 0.038142, 0.038421" \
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
            "-0.007833, -0.007834, -0.007833, -0.007829, -0.007818" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008577, 0.007985, 0.007347, 0.007016, 0.006877" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.04752;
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.073701, 0.076031, 0.082181, 0.099664, 0.149251", \
            "0.073561, 0.075854, 0.081952, 0.0994, 0.148989", \
            "0.075593, 0.077869, 0.083943, 0.101388, 0.151025", \
            "0.084188, 0.086445, 0.092475, 0.10988, 0.159513", \
            "0.099053, 0.10125, 0.107164, 0.12433, 0.173675" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.02714, 0.024734, 0.018534, 0.000731, -0.0495", \
            "0.027209, 0.024842, 0.018576, 0.000751, -0.049483", \
            "0.027315, 0.024939, 0.018654, 0.000805, -0.049452", \
            "0.027443, 0.025061, 0.018762, 0.000887, -0.049401", \
            "0.02756, 0.025177, 0.018873, 0.000979, -0.049336" \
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.076863, 0.07927, 0.085606, 0.103595, 0.154075", \
            "0.077274, 0.079642, 0.085939, 0.103902, 0.154398", \
            "0.079746, 0.082092, 0.088346, 0.106255, 0.156763", \
            "0.088726, 0.091012, 0.097139, 0.114806, 0.16508", \
            "0.103259, 0.105472, 0.111431, 0.12874, 0.178501" \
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.076733, 0.07914, 0.085476, 0.103465, 0.153945", \
            "0.077143, 0.079511, 0.085809, 0.103773, 0.154267", \
            "0.079617, 0.081965, 0.088221, 0.106131, 0.156635", \
            "0.088604, 0.090892, 0.097019, 0.114685, 0.16496", \
            "0.103144, 0.105356, 0.111315, 0.128624, 0.178386" \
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.140761, 0.143532, 0.150509, 0.168599, 0.213195", \
            "0.148574, 0.151337, 0.15834, 0.176423, 0.221039", \
            "0.175644, 0.178403, 0.185407, 0.203548, 0.248255", \
            "0.238541, 0.24139, 0.248601, 0.267262, 0.31239", \
            "0.323202, 0.326241, 0.333785, 0.35293, 0.398836" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.036143, 0.039405, 0.048083, 0.072696, 0.14114", \
            "0.045903, 0.049181, 0.057873, 0.082569, 0.15116", \
            "0.067328, 0.071709, 0.082451, 0.108475, 0.177071", \
            "0.086048, 0.093039, 0.110081, 0.150607, 0.234647", \
            "0.087957, 0.098157, 0.122887, 0.181147, 0.300097" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.052976, 0.055583, 0.062478, 0.081422, 0.134821", \
            "0.053061, 0.055709, 0.062569, 0.081499, 0.134835", \
            "0.053492, 0.056122, 0.062925, 0.081771, 0.134955", \
            "0.056358, 0.0589, 0.065541, 0.083879, 0.136182", \
            "0.060077, 0.062433, 0.068787, 0.086364, 0.137688" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.045394, 0.049645, 0.061019, 0.093324, 0.184148", \
            "0.045936, 0.049998, 0.061113, 0.0936, 0.184454", \
            "0.060973, 0.063945, 0.072407, 0.09897, 0.184717", \
            "0.093977, 0.098254, 0.109074, 0.136684, 0.206931", \
            "0.13843, 0.14397, 0.15786, 0.19283, 0.27351" \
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.144668, 0.147484, 0.154599, 0.173033, 0.218124", \
            "0.155403, 0.158225, 0.165338, 0.18377, 0.228887", \
            "0.186212, 0.189021, 0.196128, 0.214549, 0.259706", \
            "0.2573, 0.260125, 0.26725, 0.285649, 0.3308", \
            "0.35553, 0.35853, 0.36609, 0.38534, 0.43143" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.052654, 0.055242, 0.061999, 0.080825, 0.134282", \
            "0.052657, 0.055221, 0.062005, 0.08083, 0.134271", \
            "0.052737, 0.055351, 0.062123, 0.08091, 0.134289", \
            "0.05533, 0.057802, 0.064229, 0.082397, 0.134925", \
            "0.06274, 0.06512, 0.07132, 0.08847, 0.1387" \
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
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.14461, 0.147436, 0.154531, 0.172967, 0.218062", \
            "0.155333, 0.158157, 0.165259, 0.183692, 0.228814", \
            "0.186148, 0.188962, 0.196055, 0.214474, 0.259644", \
            "0.257249, 0.260057, 0.267174, 0.285591, 0.33074", \
            "0.35546, 0.35848, 0.36602, 0.38528, 0.43138" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000475, 0.0019, 0.0057, 0.0166, 0.0475" \
          );
          values ( \
            "0.052651, 0.055232, 0.062028, 0.080825, 0.134287", \
            "0.052654, 0.055235, 0.06201, 0.080841, 0.134284", \
            "0.052749, 0.055316, 0.062109, 0.080905, 0.134301", \
            "0.05534, 0.057801, 0.064271, 0.082419, 0.134945", \
            "0.06276, 0.06512, 0.07128, 0.08848, 0.1387" \
          );
        }
      }
    }
  }
}
