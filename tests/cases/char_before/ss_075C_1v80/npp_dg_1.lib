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
    area : 18.768;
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
            "-0.071, -0.168", \
            "-0.155, -0.24" \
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
            "0.124, 0.325", \
            "0.193, 0.38" \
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
            "0.105, 0.194", \
            "0.286, 0.341" \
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
            "-0.06, -0.131", \
            "-0.109, -0.172" \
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
            "-0.071, -0.168", \
            "-0.155, -0.24" \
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
            "0.124, 0.325", \
            "0.192, 0.38" \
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
            "0.105, 0.194", \
            "0.286, 0.341" \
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
            "-0.06, -0.131", \
            "-0.11, -0.172" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003618;
      rise_capacitance : 0.003618;
      fall_capacitance : 0.00355;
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
            "0.040047, 0.039647, 0.039832, 0.043398, 0.049952" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.032883, 0.032546, 0.032222, 0.032119, 0.032429" \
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
            "-0.00297, -0.00297, -0.00297, -0.002969, -0.002968" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003449, 0.003303, 0.00321, 0.003168, 0.003148" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.083837;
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
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "0.036694, 0.0408, 0.051556, 0.082237, 0.170199", \
            "0.036589, 0.040663, 0.051403, 0.08211, 0.1701", \
            "0.03707, 0.041102, 0.051871, 0.082674, 0.170736", \
            "0.039951, 0.043983, 0.054821, 0.085712, 0.173805", \
            "0.045815, 0.049761, 0.06052, 0.091372, 0.179421" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "-0.000211, -0.004413, -0.015447, -0.046621, -0.134967", \
            "-0.000209, -0.004412, -0.015447, -0.04662, -0.134965", \
            "-0.000208, -0.00441, -0.015445, -0.046619, -0.134962", \
            "-0.000208, -0.004409, -0.015444, -0.046618, -0.134959", \
            "-0.000207, -0.004408, -0.015443, -0.046616, -0.134957" \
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
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "0.03855, 0.042781, 0.053984, 0.085303, 0.173248", \
            "0.03881, 0.043028, 0.054218, 0.085555, 0.173563", \
            "0.040799, 0.04496, 0.056097, 0.087467, 0.175645", \
            "0.046601, 0.050627, 0.061577, 0.092842, 0.181194", \
            "0.055306, 0.05919, 0.069902, 0.100914, 0.189257" \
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
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "0.038429, 0.04266, 0.053863, 0.085182, 0.173127", \
            "0.038682, 0.0429, 0.054091, 0.085429, 0.173435", \
            "0.040664, 0.044826, 0.055962, 0.087333, 0.17551", \
            "0.046462, 0.050488, 0.061438, 0.092703, 0.181055", \
            "0.055166, 0.059049, 0.069762, 0.100773, 0.189116" \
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
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "0.106558, 0.117907, 0.141413, 0.195689, 0.336921", \
            "0.115388, 0.126704, 0.150217, 0.204558, 0.345842", \
            "0.136847, 0.148268, 0.172019, 0.226614, 0.368019", \
            "0.178901, 0.192088, 0.21773, 0.273538, 0.415167", \
            "0.231529, 0.247061, 0.275368, 0.333459, 0.476" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "0.024726, 0.037849, 0.072979, 0.172449, 0.451933", \
            "0.03578, 0.0489, 0.08411, 0.183691, 0.463213", \
            "0.055451, 0.075353, 0.11374, 0.21328, 0.492797", \
            "0.07293, 0.106082, 0.167307, 0.279407, 0.558517", \
            "0.076457, 0.126507, 0.216777, 0.375747, 0.668077" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "0.030283, 0.040534, 0.065295, 0.133085, 0.335882", \
            "0.030332, 0.040616, 0.065354, 0.133094, 0.335882", \
            "0.031394, 0.041483, 0.065826, 0.133224, 0.335894", \
            "0.033385, 0.043757, 0.067695, 0.134098, 0.336063", \
            "0.038615, 0.048915, 0.071515, 0.135643, 0.335999" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "0.020953, 0.038029, 0.084121, 0.215725, 0.588257", \
            "0.022315, 0.038222, 0.084313, 0.215868, 0.588282", \
            "0.035566, 0.051357, 0.088593, 0.215978, 0.588306", \
            "0.059433, 0.081609, 0.124167, 0.22818, 0.58825", \
            "0.09255, 0.12319, 0.17907, 0.28804, 0.59933" \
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
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "0.09687, 0.108441, 0.132615, 0.18765, 0.328824", \
            "0.107095, 0.11866, 0.142832, 0.197911, 0.339181", \
            "0.13798, 0.149482, 0.173624, 0.228804, 0.370332", \
            "0.200276, 0.212535, 0.237471, 0.29321, 0.43502", \
            "0.27713, 0.29093, 0.31749, 0.37437, 0.517" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "0.030204, 0.040274, 0.064706, 0.132605, 0.33582", \
            "0.030215, 0.040292, 0.064718, 0.132599, 0.335814", \
            "0.030456, 0.040534, 0.064886, 0.132643, 0.335813", \
            "0.035756, 0.045084, 0.067937, 0.133842, 0.335922", \
            "0.04412, 0.05296, 0.07363, 0.13678, 0.33705" \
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
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "0.096962, 0.108534, 0.132705, 0.187738, 0.32891", \
            "0.107182, 0.118748, 0.142917, 0.197992, 0.339262", \
            "0.138055, 0.149556, 0.173695, 0.228872, 0.370398", \
            "0.200347, 0.212604, 0.237541, 0.293277, 0.43509", \
            "0.2772, 0.291, 0.31755, 0.37444, 0.51706" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000838, 0.00335, 0.0101, 0.0293, 0.0838" \
          );
          values ( \
            "0.030199, 0.040271, 0.064701, 0.132599, 0.335818", \
            "0.030215, 0.040291, 0.064712, 0.132594, 0.335812", \
            "0.030453, 0.04053, 0.06488, 0.132638, 0.335815", \
            "0.035753, 0.045082, 0.067936, 0.133843, 0.335914", \
            "0.04412, 0.05295, 0.07363, 0.13678, 0.33705" \
          );
        }
      }
    }
  }
}
