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
    area : 18.768;
    cell_leakage_power : 0.486439;
    leakage_power () {
      value : 0.543647;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61348;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.554299;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.023759;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.554299;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.023759;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.554515;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.023759;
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
      capacitance : 0.000784;
      rise_capacitance : 0.000678;
      fall_capacitance : 0.000784;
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
            "-0.069, -0.143", \
            "-0.136, -0.211" \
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
            "0.103, 0.3", \
            "0.157, 0.338" \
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
            "0.089, 0.161", \
            "0.27, 0.307" \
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
            "-0.05, -0.106", \
            "-0.092, -0.145" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000914;
      rise_capacitance : 0.000814;
      fall_capacitance : 0.000914;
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
            "-0.068, -0.143", \
            "-0.136, -0.211" \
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
            "0.104, 0.3", \
            "0.157, 0.338" \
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
            "0.09, 0.161", \
            "0.27, 0.307" \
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
            "-0.05, -0.105", \
            "-0.091, -0.146" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003653;
      rise_capacitance : 0.003653;
      fall_capacitance : 0.00359;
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
            "0.038883, 0.038362, 0.039, 0.043444, 0.051036" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.032435, 0.032032, 0.031718, 0.031706, 0.03225" \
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
            "-0.00298, -0.002981, -0.00298, -0.00298, -0.002979" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.003455, 0.003293, 0.003211, 0.003175, 0.003155" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.110104;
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.036008, 0.041396, 0.055408, 0.095963, 0.211412", \
            "0.035955, 0.041287, 0.055283, 0.095875, 0.211369", \
            "0.036683, 0.042017, 0.056135, 0.096872, 0.212451", \
            "0.040558, 0.045868, 0.060026, 0.100823, 0.216412", \
            "0.047541, 0.05274, 0.066803, 0.10754, 0.223092" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "-0.000796, -0.006287, -0.020632, -0.061685, -0.177558", \
            "-0.000804, -0.006285, -0.020631, -0.061683, -0.177558", \
            "-0.000803, -0.006286, -0.020631, -0.061684, -0.177557", \
            "-0.000805, -0.006283, -0.020628, -0.061686, -0.177555", \
            "-0.000801, -0.006276, -0.020627, -0.06168, -0.177557" \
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.037874, 0.043447, 0.058014, 0.099208, 0.214564", \
            "0.038303, 0.043854, 0.05841, 0.099635, 0.215061", \
            "0.041073, 0.046532, 0.061021, 0.102292, 0.217905", \
            "0.047645, 0.052933, 0.067215, 0.108383, 0.22419", \
            "0.05742, 0.062534, 0.076547, 0.117457, 0.233271" \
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.037753, 0.043325, 0.057889, 0.099085, 0.214442", \
            "0.038174, 0.043727, 0.058286, 0.099508, 0.214933", \
            "0.04094, 0.046399, 0.060886, 0.102158, 0.217772", \
            "0.047505, 0.052793, 0.067075, 0.108245, 0.224051", \
            "0.057279, 0.062394, 0.076407, 0.117316, 0.23313" \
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.085, 0.09689, 0.121783, 0.183312, 0.351748", \
            "0.093117, 0.104941, 0.129838, 0.19145, 0.359931", \
            "0.113038, 0.125236, 0.150526, 0.212413, 0.381017", \
            "0.147834, 0.162106, 0.189282, 0.252135, 0.420877", \
            "0.18687, 0.203879, 0.233429, 0.297701, 0.46688" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.020617, 0.033951, 0.069238, 0.169747, 0.451283", \
            "0.031398, 0.044843, 0.0802, 0.180814, 0.462353", \
            "0.047496, 0.069453, 0.109364, 0.20981, 0.491347", \
            "0.059932, 0.096286, 0.16015, 0.274917, 0.555897", \
            "0.057677, 0.112237, 0.205977, 0.368587, 0.663777" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.025556, 0.037132, 0.065926, 0.14954, 0.397186", \
            "0.025614, 0.037278, 0.066001, 0.149549, 0.39722", \
            "0.027363, 0.038511, 0.066479, 0.149628, 0.397075", \
            "0.029255, 0.040492, 0.067756, 0.149897, 0.397333", \
            "0.035547, 0.046178, 0.071301, 0.150407, 0.396351" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.016843, 0.034037, 0.080141, 0.213064, 0.586799", \
            "0.019305, 0.034573, 0.080324, 0.212963, 0.58675", \
            "0.03255, 0.048963, 0.085514, 0.213154, 0.5867", \
            "0.055543, 0.079296, 0.122522, 0.22659, 0.58662", \
            "0.0871, 0.12025, 0.17817, 0.28855, 0.59919" \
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.077693, 0.089841, 0.115428, 0.177707, 0.346033", \
            "0.08767, 0.099803, 0.125388, 0.187714, 0.356138", \
            "0.117066, 0.129158, 0.154722, 0.217141, 0.385812", \
            "0.16752, 0.180723, 0.2072, 0.270208, 0.43908", \
            "0.2259, 0.24082, 0.2687, 0.3321, 0.50147" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.025484, 0.036918, 0.06546, 0.149218, 0.396969", \
            "0.02552, 0.036962, 0.065496, 0.149298, 0.397188", \
            "0.026228, 0.037444, 0.065727, 0.149289, 0.39721", \
            "0.032407, 0.042608, 0.068747, 0.150394, 0.397247", \
            "0.04048, 0.04979, 0.07332, 0.15217, 0.39806" \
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
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.077767, 0.089917, 0.115498, 0.177774, 0.346101", \
            "0.08773, 0.099871, 0.125451, 0.187773, 0.3562", \
            "0.117137, 0.129213, 0.154778, 0.21719, 0.385858", \
            "0.167577, 0.180779, 0.207257, 0.270269, 0.43914", \
            "0.22595, 0.24087, 0.26875, 0.33215, 0.50153" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0011, 0.0044, 0.0132, 0.0385, 0.11" \
          );
          values ( \
            "0.0255, 0.036878, 0.065454, 0.149287, 0.396941", \
            "0.02552, 0.03693, 0.065484, 0.149207, 0.396877", \
            "0.026214, 0.037455, 0.065718, 0.14933, 0.397176", \
            "0.032403, 0.042641, 0.068747, 0.150439, 0.397241", \
            "0.04047, 0.04977, 0.07331, 0.15217, 0.39807" \
          );
        }
      }
    }
  }
}
