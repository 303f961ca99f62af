library ("npp_dp_1__ss_075C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dp_1.spice";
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
  cell ("npp_dp_1") {
    area : 33.7824;
    cell_leakage_power : 2.74614;
    leakage_power () {
      value : 1.27409;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.053892;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.24211;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 8.41448;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.2421;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 8.41448;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.27409;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.053892;
      when : "A&!A_N&B&!B_N&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "(A&B)|(A_N&B_N)";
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
    pin ("A") {
      direction : "input";
      capacitance : 0.001133;
      rise_capacitance : 0.001133;
      fall_capacitance : 0.001103;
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
            "-0.02, -0.087", \
            "-0.271, -0.1" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.231, 0.406", \
            "0.317, 0.49" \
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
            "0.234, 0.345", \
            "0.377, 0.482" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.14, -0.248", \
            "-0.253, -0.354" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001369;
      rise_capacitance : 0.001362;
      fall_capacitance : 0.001369;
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
            "-0.019, -0.085", \
            "-0.271, -0.104" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.23, 0.406", \
            "0.317, 0.49" \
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
            "0.233, 0.345", \
            "0.377, 0.482" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.141, -0.248", \
            "-0.251, -0.354" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001376;
      rise_capacitance : 0.001376;
      fall_capacitance : 0.001342;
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
            "-0.004, -0.017", \
            "-0.263, -0.34" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.223, 0.388", \
            "0.311, 0.468" \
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
            "0.236, 0.317", \
            "0.381, 0.456" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.142, -0.218", \
            "-0.255, -0.33" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.00131;
      rise_capacitance : 0.00131;
      fall_capacitance : 0.001287;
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
            "-0.003, -0.017", \
            "-0.263, -0.34" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.224, 0.386", \
            "0.309, 0.468" \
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
            "0.237, 0.317", \
            "0.381, 0.456" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.143, -0.218", \
            "-0.255, -0.33" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005936;
      rise_capacitance : 0.005688;
      fall_capacitance : 0.005936;
      clock : "true";
      min_pulse_width_high : 0.421;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.124316, 0.122051, 0.122991, 0.138099, 0.161842" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.046442, 0.045701, 0.044198, 0.043015, 0.042888" \
          );
        }
      }
      internal_power () {
        when : "!((A&B)|(A_N&B_N))";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.008779, -0.008773, -0.008765, -0.008748, -0.008735" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.009578, 0.009, 0.008349, 0.008006, 0.007863" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.038184;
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.097115, 0.100277, 0.107241, 0.122793, 0.162371", \
            "0.100266, 0.102526, 0.108037, 0.122454, 0.161854", \
            "0.103204, 0.104996, 0.109758, 0.123569, 0.162815", \
            "0.111996, 0.11373, 0.118378, 0.132024, 0.171142", \
            "0.13065, 0.132331, 0.136848, 0.150197, 0.188843" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.03345, 0.031545, 0.026572, 0.012181, -0.028023", \
            "0.033596, 0.031705, 0.026694, 0.012281, -0.028007", \
            "0.033804, 0.031908, 0.026849, 0.012387, -0.027955", \
            "0.034037, 0.032117, 0.02705, 0.012539, -0.027853", \
            "0.03424, 0.032316, 0.027235, 0.012703, -0.027737" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.100021, 0.103237, 0.110321, 0.126104, 0.166261", \
            "0.103914, 0.106247, 0.111887, 0.126561, 0.166572", \
            "0.107826, 0.109648, 0.114483, 0.128523, 0.168422", \
            "0.116732, 0.118491, 0.123209, 0.137065, 0.176734", \
            "0.136878, 0.138568, 0.143112, 0.156553, 0.195457" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.099772, 0.102984, 0.110067, 0.125846, 0.166", \
            "0.103654, 0.105982, 0.111627, 0.126299, 0.166315", \
            "0.107567, 0.109386, 0.114226, 0.128266, 0.168164", \
            "0.116486, 0.118246, 0.122962, 0.136815, 0.176486", \
            "0.136633, 0.138323, 0.142871, 0.156313, 0.195215" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.099424, 0.102729, 0.109953, 0.125842, 0.166015", \
            "0.103523, 0.105866, 0.111541, 0.126235, 0.166252", \
            "0.106973, 0.10879, 0.113623, 0.127659, 0.167565", \
            "0.113931, 0.115691, 0.120406, 0.134249, 0.173915", \
            "0.128611, 0.130314, 0.134894, 0.148407, 0.187474" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.099646, 0.102966, 0.110206, 0.126118, 0.16629", \
            "0.103772, 0.106121, 0.111803, 0.1265, 0.166524", \
            "0.107225, 0.109051, 0.11388, 0.127918, 0.167821", \
            "0.114175, 0.115935, 0.120651, 0.134492, 0.174155", \
            "0.128833, 0.13053, 0.135106, 0.148624, 0.187686" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.226671, 0.229097, 0.235143, 0.250718, 0.286039", \
            "0.231767, 0.23418, 0.240257, 0.255811, 0.291131", \
            "0.253724, 0.256116, 0.262161, 0.277688, 0.313008", \
            "0.320683, 0.323025, 0.32912, 0.344653, 0.379988", \
            "0.431893, 0.43432, 0.440479, 0.45631, 0.49233" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.044343, 0.04702, 0.05409, 0.074361, 0.130421", \
            "0.054002, 0.056677, 0.063772, 0.084123, 0.140383", \
            "0.077583, 0.080791, 0.088863, 0.109661, 0.165947", \
            "0.102255, 0.107319, 0.119986, 0.15197, 0.222017", \
            "0.111467, 0.118797, 0.137067, 0.182887, 0.281927" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.072221, 0.073869, 0.078063, 0.089239, 0.11753", \
            "0.072255, 0.0739, 0.078109, 0.089327, 0.117668", \
            "0.072385, 0.073993, 0.078233, 0.089514, 0.117813", \
            "0.07374, 0.07537, 0.079567, 0.090597, 0.118546", \
            "0.077394, 0.079033, 0.083286, 0.09444, 0.122371" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.054583, 0.058058, 0.067219, 0.093551, 0.16674", \
            "0.054634, 0.058092, 0.067395, 0.093938, 0.167216", \
            "0.066385, 0.069059, 0.07635, 0.098749, 0.167549", \
            "0.100655, 0.104003, 0.112553, 0.13513, 0.191651", \
            "0.14627, 0.15057, 0.16149, 0.19004, 0.25691" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.229238, 0.231644, 0.237733, 0.253379, 0.288936", \
            "0.23971, 0.242134, 0.248224, 0.263866, 0.299423", \
            "0.270617, 0.273037, 0.279103, 0.294733, 0.330301", \
            "0.35128, 0.35367, 0.35973, 0.37531, 0.41082", \
            "0.49166, 0.49406, 0.50018, 0.51571, 0.5511" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.072155, 0.073786, 0.077927, 0.088952, 0.117038", \
            "0.07215, 0.073785, 0.077877, 0.088976, 0.117043", \
            "0.072156, 0.073787, 0.077923, 0.089012, 0.117009", \
            "0.07245, 0.07409, 0.07827, 0.08937, 0.11742", \
            "0.07728, 0.07882, 0.08273, 0.09328, 0.12015" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.229108, 0.231515, 0.237616, 0.253249, 0.288814", \
            "0.239582, 0.24199, 0.248083, 0.263734, 0.299277", \
            "0.270472, 0.272904, 0.278957, 0.294595, 0.330173", \
            "0.3512, 0.35357, 0.35964, 0.37521, 0.41072", \
            "0.49158, 0.49397, 0.50009, 0.51562, 0.55102" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.072115, 0.073786, 0.077942, 0.088957, 0.116999", \
            "0.072152, 0.073753, 0.077896, 0.088976, 0.117041", \
            "0.072118, 0.073794, 0.077946, 0.088984, 0.117033", \
            "0.07244, 0.07409, 0.07825, 0.08939, 0.1174", \
            "0.0773, 0.07881, 0.0828, 0.0933, 0.12013" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.233737, 0.23612, 0.242199, 0.257842, 0.29339", \
            "0.242139, 0.244525, 0.250622, 0.266263, 0.301808", \
            "0.264208, 0.26661, 0.272733, 0.288342, 0.323915", \
            "0.32204, 0.32441, 0.33046, 0.34603, 0.38154", \
            "0.41894, 0.42138, 0.42763, 0.44353, 0.47957" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.072109, 0.073741, 0.077935, 0.08895, 0.117028", \
            "0.072113, 0.073784, 0.077887, 0.088973, 0.116978", \
            "0.072123, 0.073791, 0.077916, 0.089001, 0.11704", \
            "0.072628, 0.074227, 0.078403, 0.089485, 0.11739", \
            "0.07835, 0.0799, 0.08387, 0.09456, 0.12136" \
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
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.234297, 0.236733, 0.242816, 0.258462, 0.294009", \
            "0.242749, 0.245115, 0.251226, 0.266849, 0.302421", \
            "0.264777, 0.267201, 0.273281, 0.288915, 0.3245", \
            "0.32253, 0.32495, 0.33099, 0.34658, 0.38207", \
            "0.41933, 0.42181, 0.42804, 0.44395, 0.47999" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000382, 0.00153, 0.00458, 0.0134, 0.0382" \
          );
          values ( \
            "0.07212, 0.073744, 0.077893, 0.088974, 0.117038", \
            "0.072112, 0.073743, 0.077932, 0.088961, 0.117032", \
            "0.072136, 0.073798, 0.077944, 0.089008, 0.117061", \
            "0.072591, 0.074243, 0.07844, 0.089488, 0.1175", \
            "0.07833, 0.07996, 0.08399, 0.0946, 0.12142" \
          );
        }
      }
    }
  }
}
