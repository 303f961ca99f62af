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
    cell_leakage_power : 1.07889;
    leakage_power () {
      value : 1.21409;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.61627;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.23015;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.036637;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.23015;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.036637;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.23055;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.036637;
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
      capacitance : 0.000783;
      rise_capacitance : 0.000673;
      fall_capacitance : 0.000783;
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
            "-0.032, -0.098", \
            "-0.049, -0.087" \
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
            "0.172, 0.34", \
            "0.242, 0.404" \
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
            "0.158, 0.257", \
            "0.309, 0.386" \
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
            "-0.086, -0.174", \
            "-0.149, -0.221" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000913;
      rise_capacitance : 0.000817;
      fall_capacitance : 0.000913;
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
            "-0.032, -0.097", \
            "-0.049, -0.086" \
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
            "0.173, 0.34", \
            "0.242, 0.404" \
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
            "0.159, 0.257", \
            "0.309, 0.386" \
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
            "-0.085, -0.174", \
            "-0.149, -0.221" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004957;
      rise_capacitance : 0.004957;
      fall_capacitance : 0.004899;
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
            "0.064587, 0.06315, 0.061162, 0.064866, 0.073988" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.041693, 0.041265, 0.040806, 0.040595, 0.040725" \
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
            "-0.003624, -0.003623, -0.003625, -0.003623, -0.003621" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006035, 0.005541, 0.004933, 0.004584, 0.004431" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.038552;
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
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.062694, 0.064617, 0.069677, 0.08395, 0.124156", \
            "0.06274, 0.064605, 0.069577, 0.083777, 0.12397", \
            "0.062985, 0.064826, 0.069761, 0.083933, 0.124179", \
            "0.06521, 0.067063, 0.072031, 0.086291, 0.126687", \
            "0.070812, 0.072657, 0.077606, 0.091852, 0.132255" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.021172, 0.019283, 0.014208, -0.000242, -0.04105", \
            "0.021193, 0.019297, 0.014238, -0.000234, -0.041047", \
            "0.021211, 0.019312, 0.014248, -0.000231, -0.041047", \
            "0.021211, 0.019315, 0.014249, -0.000231, -0.041046", \
            "0.02121, 0.019316, 0.01425, -0.000229, -0.041045" \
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
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.065081, 0.067048, 0.072244, 0.086941, 0.127995", \
            "0.065469, 0.067393, 0.072525, 0.087162, 0.128207", \
            "0.067207, 0.069112, 0.074207, 0.088793, 0.129841", \
            "0.072924, 0.074799, 0.079831, 0.094296, 0.135228", \
            "0.081776, 0.083617, 0.088574, 0.102871, 0.143555" \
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
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.064961, 0.066926, 0.072121, 0.086819, 0.127873", \
            "0.065344, 0.067267, 0.0724, 0.087036, 0.128081", \
            "0.067076, 0.068981, 0.074076, 0.088662, 0.12971", \
            "0.072783, 0.07466, 0.079693, 0.094158, 0.135088", \
            "0.081633, 0.083477, 0.088433, 0.102731, 0.143415" \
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
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.181275, 0.184768, 0.19384, 0.218525, 0.284253", \
            "0.189936, 0.193439, 0.202505, 0.227194, 0.292971", \
            "0.211229, 0.214716, 0.223807, 0.248552, 0.314473", \
            "0.25804, 0.261638, 0.270987, 0.296183, 0.362539", \
            "0.320811, 0.324603, 0.334402, 0.360479, 0.427878" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.042758, 0.045754, 0.053758, 0.0766, 0.140803", \
            "0.053848, 0.056844, 0.064832, 0.087718, 0.152006", \
            "0.081846, 0.085428, 0.094385, 0.117437, 0.181721", \
            "0.117221, 0.123059, 0.137563, 0.172947, 0.248247", \
            "0.143537, 0.152177, 0.173567, 0.225317, 0.333577" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.081786, 0.085878, 0.096766, 0.128153, 0.219156", \
            "0.081855, 0.085924, 0.09683, 0.128236, 0.219157", \
            "0.082389, 0.086448, 0.097292, 0.128556, 0.219271", \
            "0.084112, 0.088111, 0.098785, 0.129698, 0.219924", \
            "0.085595, 0.089567, 0.100009, 0.130271, 0.219845" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.053563, 0.057495, 0.068013, 0.098429, 0.184541", \
            "0.053658, 0.057601, 0.068208, 0.098625, 0.184731", \
            "0.066198, 0.0691, 0.077225, 0.102863, 0.18493", \
            "0.103895, 0.10742, 0.116429, 0.140106, 0.204737", \
            "0.15492, 0.15948, 0.17098, 0.20077, 0.27133" \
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
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.170779, 0.174352, 0.183659, 0.208907, 0.275753", \
            "0.180849, 0.184426, 0.193726, 0.218983, 0.285863", \
            "0.211067, 0.214648, 0.223926, 0.249169, 0.316104", \
            "0.278833, 0.282382, 0.291644, 0.3168, 0.38363", \
            "0.3666, 0.37023, 0.37965, 0.40507, 0.47209" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.081498, 0.085547, 0.096375, 0.127696, 0.218731", \
            "0.081477, 0.085552, 0.096399, 0.1277, 0.218795", \
            "0.081594, 0.08566, 0.096482, 0.127782, 0.218812", \
            "0.083377, 0.087314, 0.097923, 0.128727, 0.219152", \
            "0.08849, 0.0923, 0.10249, 0.1324, 0.22131" \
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
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.170864, 0.174442, 0.183742, 0.209001, 0.275843", \
            "0.180941, 0.184519, 0.193814, 0.219074, 0.285947", \
            "0.211139, 0.214719, 0.224, 0.249242, 0.316177", \
            "0.2789, 0.282465, 0.291708, 0.31687, 0.3837", \
            "0.36668, 0.3703, 0.37971, 0.40514, 0.47216" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000386, 0.00154, 0.00463, 0.0135, 0.0386" \
          );
          values ( \
            "0.081464, 0.085536, 0.096381, 0.127659, 0.218779", \
            "0.081501, 0.085543, 0.096394, 0.127676, 0.218759", \
            "0.081564, 0.08564, 0.096467, 0.127767, 0.218819", \
            "0.08334, 0.087322, 0.097888, 0.128715, 0.219085", \
            "0.08852, 0.09231, 0.10248, 0.13238, 0.22129" \
          );
        }
      }
    }
  }
}
