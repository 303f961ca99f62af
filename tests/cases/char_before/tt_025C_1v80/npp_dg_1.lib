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
            "-0.009, -0.052", \
            "0.021, -0.199" \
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
            "0.125, 0.308", \
            "0.194, 0.368" \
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
            "0.117, 0.208", \
            "0.307, 0.359" \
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
            "-0.071, -0.144", \
            "-0.142, -0.218" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001376;
      rise_capacitance : 0.001376;
      fall_capacitance : 0.001347;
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
            "-0.009, -0.052", \
            "0.021, -0.199" \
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
            "0.125, 0.308", \
            "0.194, 0.368" \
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
            "0.117, 0.208", \
            "0.307, 0.359" \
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
            "-0.071, -0.144", \
            "-0.142, -0.218" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005233;
      rise_capacitance : 0.005075;
      fall_capacitance : 0.005233;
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
            "0.079138, 0.078062, 0.084671, 0.101774, 0.123514" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.040422, 0.039234, 0.038186, 0.037896, 0.038477" \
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
            "-0.002774, -0.00277, -0.002766, -0.00276, -0.002753" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008548, 0.007828, 0.007229, 0.00696, 0.006843" \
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
            "0.071686, 0.075282, 0.084832, 0.112109, 0.189479", \
            "0.071609, 0.075179, 0.084689, 0.11194, 0.189339", \
            "0.074211, 0.077772, 0.087289, 0.114617, 0.192147", \
            "0.083571, 0.087083, 0.096515, 0.123758, 0.20124", \
            "0.099162, 0.102582, 0.111814, 0.138724, 0.215862" \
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
            "0.025568, 0.021884, 0.012121, -0.015645, -0.093764", \
            "0.025622, 0.021929, 0.012151, -0.015627, -0.093756", \
            "0.025703, 0.022, 0.012207, -0.015593, -0.093739", \
            "0.025806, 0.022096, 0.012289, -0.015536, -0.093708", \
            "0.025901, 0.022188, 0.012372, -0.01547, -0.093667" \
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
            "0.074814, 0.078513, 0.088349, 0.11634, 0.194703", \
            "0.075312, 0.078998, 0.088816, 0.116791, 0.195191", \
            "0.07879, 0.082439, 0.092186, 0.120084, 0.198533", \
            "0.089099, 0.092644, 0.102167, 0.129699, 0.207871", \
            "0.10479, 0.108222, 0.117487, 0.144507, 0.222062" \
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
            "0.074684, 0.078383, 0.088219, 0.11621, 0.194573", \
            "0.075183, 0.078869, 0.088686, 0.116662, 0.195061", \
            "0.078664, 0.082313, 0.09206, 0.119958, 0.198405", \
            "0.088978, 0.092523, 0.102046, 0.129577, 0.207751", \
            "0.104673, 0.108105, 0.117369, 0.14439, 0.221945" \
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
            "0.111458, 0.115038, 0.123975, 0.147068, 0.205684", \
            "0.118749, 0.122319, 0.131244, 0.154339, 0.212984", \
            "0.14356, 0.147153, 0.156135, 0.179343, 0.238103", \
            "0.193299, 0.197061, 0.206373, 0.230076, 0.289383", \
            "0.254215, 0.25819, 0.267898, 0.292166, 0.351781" \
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
            "0.028049, 0.031908, 0.042152, 0.071131, 0.151334", \
            "0.037319, 0.041167, 0.051418, 0.080477, 0.160815", \
            "0.05298, 0.058956, 0.073035, 0.105013, 0.185295", \
            "0.059604, 0.069236, 0.091755, 0.142012, 0.240167", \
            "0.044287, 0.058387, 0.091167, 0.163527, 0.302467" \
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
            "0.043654, 0.047322, 0.056906, 0.083844, 0.162548", \
            "0.043757, 0.04742, 0.057003, 0.083906, 0.162568", \
            "0.044525, 0.048116, 0.057534, 0.084182, 0.162641", \
            "0.046667, 0.050216, 0.059504, 0.085944, 0.163588", \
            "0.050885, 0.05418, 0.062724, 0.087419, 0.163883" \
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
            "0.033568, 0.038566, 0.05189, 0.089899, 0.196633", \
            "0.035089, 0.039599, 0.052186, 0.090123, 0.196827", \
            "0.051814, 0.055995, 0.066156, 0.096517, 0.196937", \
            "0.082944, 0.088629, 0.102492, 0.1362, 0.218991", \
            "0.12441, 0.13192, 0.15017, 0.19388, 0.28877" \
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
            "0.114825, 0.118465, 0.127575, 0.151083, 0.210241", \
            "0.125176, 0.12882, 0.137927, 0.161434, 0.220621", \
            "0.155317, 0.158939, 0.168016, 0.191497, 0.250731", \
            "0.217816, 0.221532, 0.230767, 0.254421, 0.31363", \
            "0.29648, 0.30046, 0.31022, 0.33468, 0.39442" \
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
            "0.04343, 0.047047, 0.05654, 0.083404, 0.162284", \
            "0.043442, 0.047063, 0.056553, 0.08341, 0.162282", \
            "0.043603, 0.047223, 0.056702, 0.083509, 0.162309", \
            "0.047717, 0.051093, 0.059979, 0.085544, 0.162955", \
            "0.0547, 0.05796, 0.06638, 0.09045, 0.16536" \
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
            "0.11477, 0.118411, 0.127523, 0.151033, 0.210193", \
            "0.125118, 0.128761, 0.13787, 0.161379, 0.220569", \
            "0.155262, 0.158886, 0.167963, 0.191446, 0.250683", \
            "0.217766, 0.221483, 0.230718, 0.254374, 0.31358", \
            "0.29644, 0.30042, 0.31018, 0.33464, 0.39438" \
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
            "0.043434, 0.04705, 0.056546, 0.08341, 0.162288", \
            "0.043445, 0.047067, 0.056557, 0.083416, 0.162286", \
            "0.043606, 0.047229, 0.056707, 0.083515, 0.162313", \
            "0.04772, 0.051096, 0.059984, 0.085549, 0.162953", \
            "0.0547, 0.05796, 0.06639, 0.09046, 0.16536" \
          );
        }
      }
    }
  }
}
