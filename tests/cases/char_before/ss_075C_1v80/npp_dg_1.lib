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
            "-0.015, -0.095", \
            "-0.047, -0.082" \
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
            "0.178, 0.348", \
            "0.242, 0.405" \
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
            "0.157, 0.257", \
            "0.314, 0.389" \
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
            "-0.086, -0.168", \
            "-0.141, -0.206" \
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
            "-0.014, -0.094", \
            "-0.047, -0.082" \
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
            "0.178, 0.348", \
            "0.242, 0.405" \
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
            "0.157, 0.257", \
            "0.314, 0.389" \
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
            "-0.087, -0.168", \
            "-0.141, -0.206" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004958;
      rise_capacitance : 0.004958;
      fall_capacitance : 0.004894;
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
            "0.064587, 0.063144, 0.061164, 0.06487, 0.073992" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.041675, 0.041256, 0.0408, 0.040589, 0.040721" \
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
            "-0.003626, -0.003625, -0.003625, -0.003624, -0.003623" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00602, 0.005537, 0.004934, 0.004584, 0.004429" \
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
            "0.06269, 0.064615, 0.069678, 0.083955, 0.124161", \
            "0.062735, 0.0646, 0.069574, 0.083775, 0.123972", \
            "0.062975, 0.064819, 0.069755, 0.083928, 0.124177", \
            "0.065202, 0.067057, 0.072025, 0.086286, 0.126687", \
            "0.070803, 0.07265, 0.077603, 0.091848, 0.132255" \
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
            "0.021172, 0.019281, 0.014228, -0.000236, -0.041046", \
            "0.021195, 0.0193, 0.01424, -0.000232, -0.041046", \
            "0.021211, 0.019314, 0.014249, -0.00023, -0.041045", \
            "0.021214, 0.019317, 0.014252, -0.000228, -0.041044", \
            "0.021216, 0.019319, 0.014254, -0.000226, -0.041042" \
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
            "0.065074, 0.067039, 0.072236, 0.086935, 0.127993", \
            "0.06546, 0.067384, 0.072516, 0.087155, 0.128205", \
            "0.067192, 0.069098, 0.074194, 0.088782, 0.129834", \
            "0.072905, 0.074783, 0.079815, 0.094281, 0.135219", \
            "0.081753, 0.083599, 0.088556, 0.102854, 0.143545" \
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
            "0.064953, 0.066919, 0.072115, 0.086814, 0.127873", \
            "0.065334, 0.067258, 0.072391, 0.08703, 0.128079", \
            "0.06706, 0.068965, 0.074061, 0.088649, 0.129703", \
            "0.072767, 0.074645, 0.079677, 0.094142, 0.13508", \
            "0.081613, 0.083459, 0.088416, 0.102713, 0.143404" \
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
            "0.181279, 0.18477, 0.193856, 0.21853, 0.284257", \
            "0.18995, 0.193436, 0.202517, 0.227197, 0.29297", \
            "0.21122, 0.214706, 0.223795, 0.24853, 0.314442", \
            "0.258041, 0.261646, 0.270994, 0.296183, 0.362534", \
            "0.320836, 0.324627, 0.334415, 0.360489, 0.427888" \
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
            "0.042754, 0.045746, 0.053739, 0.076577, 0.140795", \
            "0.053838, 0.056834, 0.064839, 0.087714, 0.152006", \
            "0.081864, 0.085445, 0.0944, 0.117448, 0.181719", \
            "0.117269, 0.123098, 0.137598, 0.172987, 0.248267", \
            "0.143617, 0.152247, 0.173637, 0.225397, 0.333667" \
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
            "0.081737, 0.085826, 0.096737, 0.128134, 0.219104", \
            "0.081796, 0.085885, 0.096797, 0.128177, 0.219116", \
            "0.082327, 0.086394, 0.097243, 0.128491, 0.21924", \
            "0.084038, 0.088035, 0.098716, 0.129626, 0.219868", \
            "0.085538, 0.089454, 0.099911, 0.130204, 0.219749" \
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
            "0.053508, 0.05744, 0.067985, 0.098332, 0.184474", \
            "0.053642, 0.057562, 0.068131, 0.098503, 0.18464", \
            "0.066143, 0.069033, 0.077151, 0.102773, 0.184779", \
            "0.10378, 0.107277, 0.116259, 0.139864, 0.204528", \
            "0.15476, 0.15926, 0.17076, 0.20053, 0.27096" \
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
            "0.170795, 0.174364, 0.183665, 0.208917, 0.275752", \
            "0.180862, 0.18443, 0.19373, 0.218982, 0.285854", \
            "0.211073, 0.214636, 0.223921, 0.249161, 0.316092", \
            "0.278843, 0.282393, 0.291644, 0.3168, 0.38362", \
            "0.36665, 0.37027, 0.37968, 0.4051, 0.47211" \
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
            "0.081434, 0.085495, 0.096345, 0.127645, 0.218699", \
            "0.081443, 0.085505, 0.096356, 0.127652, 0.218697", \
            "0.08155, 0.085611, 0.096453, 0.127726, 0.218724", \
            "0.08329, 0.087258, 0.097863, 0.128654, 0.219057", \
            "0.08841, 0.09221, 0.10241, 0.13232, 0.22121" \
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
            "0.170887, 0.174456, 0.183757, 0.209007, 0.275841", \
            "0.18095, 0.184518, 0.193818, 0.219069, 0.28594", \
            "0.211147, 0.214709, 0.223994, 0.249233, 0.316163", \
            "0.278913, 0.282463, 0.291713, 0.31687, 0.38369", \
            "0.36671, 0.37033, 0.37975, 0.40516, 0.47218" \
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
            "0.081428, 0.085489, 0.09634, 0.12764, 0.218696", \
            "0.081437, 0.085499, 0.096351, 0.127647, 0.218693", \
            "0.081544, 0.085605, 0.096446, 0.127721, 0.21872", \
            "0.083288, 0.087246, 0.097861, 0.128652, 0.219047", \
            "0.08841, 0.0922, 0.10241, 0.13231, 0.22121" \
          );
        }
      }
    }
  }
}
