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
    cell_leakage_power : 0.630711;
    leakage_power () {
      value : 0.554438;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 2.68834;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.561631;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.039339;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.561631;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.039339;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.561631;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.039339;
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
      capacitance : 0.001262;
      rise_capacitance : 0.001262;
      fall_capacitance : 0.001231;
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
            "-0.009, -0.053", \
            "0.016, -0.228" \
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
            "0.122, 0.309", \
            "0.193, 0.367" \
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
            "0.117, 0.209", \
            "0.299, 0.356" \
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
            "-0.075, -0.152", \
            "-0.146, -0.219" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001376;
      rise_capacitance : 0.001376;
      fall_capacitance : 0.001349;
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
            "-0.01, -0.052", \
            "0.016, -0.228" \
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
            "0.121, 0.309", \
            "0.193, 0.367" \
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
            "0.118, 0.209", \
            "0.299, 0.356" \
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
            "-0.074, -0.152", \
            "-0.146, -0.219" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005238;
      rise_capacitance : 0.005075;
      fall_capacitance : 0.005238;
      clock : "true";
      min_pulse_width_high : 0.421;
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
            "0.07794, 0.07691, 0.083707, 0.101352, 0.124114" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.040448, 0.039246, 0.038192, 0.037905, 0.038483" \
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
            "-0.007697, -0.0077, -0.007697, -0.007692, -0.007688" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008553, 0.007818, 0.007213, 0.006941, 0.006825" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.074048;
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
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.071692, 0.075288, 0.084837, 0.11211, 0.189476", \
            "0.071615, 0.075185, 0.084694, 0.111945, 0.189341", \
            "0.074221, 0.077779, 0.087295, 0.114625, 0.192152", \
            "0.083586, 0.087091, 0.096522, 0.123764, 0.201242", \
            "0.099174, 0.102592, 0.111825, 0.138737, 0.21587" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.025578, 0.021889, 0.012136, -0.015641, -0.093769", \
            "0.025622, 0.021928, 0.012152, -0.015626, -0.093754", \
            "0.025703, 0.022001, 0.012207, -0.015594, -0.093739", \
            "0.025803, 0.022093, 0.012288, -0.015535, -0.093708", \
            "0.025899, 0.022185, 0.01237, -0.01547, -0.093667" \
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
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.074815, 0.078517, 0.088352, 0.116341, 0.194701", \
            "0.075317, 0.079004, 0.088821, 0.116795, 0.195189", \
            "0.078802, 0.082451, 0.092197, 0.120093, 0.198535", \
            "0.089108, 0.092653, 0.102175, 0.129706, 0.207871", \
            "0.104798, 0.108225, 0.11749, 0.144513, 0.22206" \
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
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.074687, 0.078386, 0.088223, 0.116212, 0.194572", \
            "0.075189, 0.078875, 0.088692, 0.116665, 0.195059", \
            "0.078676, 0.082326, 0.092072, 0.11997, 0.198409", \
            "0.088986, 0.09253, 0.102053, 0.129585, 0.207749", \
            "0.104681, 0.108109, 0.117374, 0.144396, 0.221943" \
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
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.111439, 0.11504, 0.123979, 0.147066, 0.205683", \
            "0.118737, 0.122323, 0.131262, 0.154352, 0.213003", \
            "0.143549, 0.147149, 0.156142, 0.179348, 0.238115", \
            "0.193281, 0.197056, 0.206366, 0.230079, 0.289391", \
            "0.254164, 0.258156, 0.267856, 0.292137, 0.351755" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.028061, 0.031915, 0.042168, 0.071153, 0.151366", \
            "0.037314, 0.041171, 0.05142, 0.080482, 0.160829", \
            "0.052973, 0.058942, 0.073031, 0.105013, 0.185296", \
            "0.059584, 0.069208, 0.091727, 0.141993, 0.240157", \
            "0.044247, 0.058337, 0.091107, 0.163477, 0.302427" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.043684, 0.047351, 0.056959, 0.083887, 0.16258", \
            "0.043783, 0.047448, 0.057056, 0.083945, 0.162633", \
            "0.044559, 0.048152, 0.057575, 0.084231, 0.162701", \
            "0.046715, 0.050275, 0.059574, 0.086017, 0.163671", \
            "0.050919, 0.05422, 0.062801, 0.087513, 0.163959" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.033594, 0.038595, 0.051935, 0.08995, 0.196793", \
            "0.035097, 0.039635, 0.05222, 0.090197, 0.196946", \
            "0.051868, 0.056074, 0.066224, 0.096595, 0.197103", \
            "0.083046, 0.08872, 0.102655, 0.136385, 0.219198", \
            "0.12454, 0.13206, 0.1504, 0.19416, 0.28914" \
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
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.1148, 0.118456, 0.127576, 0.151081, 0.210249", \
            "0.125157, 0.128818, 0.137932, 0.16144, 0.220633", \
            "0.155295, 0.158947, 0.168022, 0.191499, 0.250741", \
            "0.217792, 0.221518, 0.230757, 0.254413, 0.31363", \
            "0.29643, 0.30042, 0.31019, 0.33464, 0.39439" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.04345, 0.047075, 0.056577, 0.083467, 0.162364", \
            "0.04347, 0.047095, 0.056606, 0.083471, 0.162331", \
            "0.043633, 0.047257, 0.056746, 0.083558, 0.162368", \
            "0.047768, 0.05115, 0.060049, 0.085603, 0.163037", \
            "0.05471, 0.05803, 0.06645, 0.09053, 0.16544" \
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
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.114742, 0.118409, 0.127522, 0.151029, 0.210197", \
            "0.125097, 0.128761, 0.137868, 0.16138, 0.220582", \
            "0.155248, 0.158888, 0.167966, 0.191448, 0.250688", \
            "0.217727, 0.221472, 0.230708, 0.254367, 0.31358", \
            "0.29639, 0.30036, 0.31015, 0.33461, 0.39435" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00074, 0.00296, 0.00889, 0.0259, 0.074" \
          );
          values ( \
            "0.043464, 0.047091, 0.056579, 0.083455, 0.162341", \
            "0.043464, 0.047095, 0.056603, 0.083476, 0.162362", \
            "0.043642, 0.047267, 0.056746, 0.083576, 0.162345", \
            "0.04778, 0.051159, 0.060058, 0.085592, 0.163018", \
            "0.05473, 0.05801, 0.06647, 0.09054, 0.16544" \
          );
        }
      }
    }
  }
}
