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
    area : 22.5216;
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
      value : 0.554297;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.023759;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.554297;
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
      capacitance : 0.000783;
      rise_capacitance : 0.000678;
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
            "-0.017, -0.038", \
            "-0.026, -0.028" \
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
            "0.114, 0.304", \
            "0.173, 0.347" \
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
            "0.105, 0.188", \
            "0.281, 0.332" \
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
            "-0.058, -0.12", \
            "-0.1, -0.158" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000912;
      rise_capacitance : 0.000814;
      fall_capacitance : 0.000912;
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
            "-0.017, -0.038", \
            "-0.026, -0.028" \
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
            "0.114, 0.304", \
            "0.173, 0.347" \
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
            "0.105, 0.188", \
            "0.281, 0.332" \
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
            "-0.058, -0.12", \
            "-0.1, -0.158" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003652;
      rise_capacitance : 0.003652;
      fall_capacitance : 0.003602;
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
            "0.042744, 0.041746, 0.042188, 0.046963, 0.055386" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.03414, 0.033749, 0.033434, 0.033403, 0.033857" \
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
            "-0.00298, -0.00298, -0.00298, -0.00298, -0.002979" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004164, 0.003895, 0.00361, 0.003461, 0.003395" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.104455;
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
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.046075, 0.051116, 0.06443, 0.103185, 0.212152", \
            "0.045966, 0.050995, 0.064314, 0.103104, 0.212107", \
            "0.046721, 0.051784, 0.065184, 0.104082, 0.21316", \
            "0.050572, 0.055648, 0.069084, 0.108029, 0.217131", \
            "0.057465, 0.062497, 0.07588, 0.11478, 0.223842" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.009237, 0.004051, -0.009556, -0.048744, -0.158042", \
            "0.009242, 0.004055, -0.009555, -0.048744, -0.158042", \
            "0.009245, 0.004056, -0.009554, -0.048743, -0.15804", \
            "0.009246, 0.004057, -0.009554, -0.048742, -0.158039", \
            "0.009246, 0.004058, -0.009553, -0.048741, -0.158038" \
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
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.04825, 0.053486, 0.067204, 0.106442, 0.215313", \
            "0.048641, 0.053869, 0.067583, 0.106852, 0.215788", \
            "0.05122, 0.056415, 0.070109, 0.109444, 0.218565", \
            "0.057605, 0.062712, 0.076284, 0.115565, 0.224881", \
            "0.067226, 0.072225, 0.085607, 0.124679, 0.234018" \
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
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.048128, 0.053364, 0.067082, 0.10632, 0.215191", \
            "0.048514, 0.053743, 0.067456, 0.106725, 0.215662", \
            "0.051085, 0.056281, 0.069975, 0.10931, 0.21843", \
            "0.057466, 0.062574, 0.076145, 0.115427, 0.224745", \
            "0.067087, 0.072085, 0.085468, 0.12454, 0.233877" \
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
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.109055, 0.118069, 0.140003, 0.198092, 0.356919", \
            "0.117089, 0.126104, 0.148066, 0.206213, 0.365091", \
            "0.137611, 0.146737, 0.168888, 0.227221, 0.386202", \
            "0.176145, 0.18589, 0.208907, 0.267807, 0.426878", \
            "0.220347, 0.23087, 0.254994, 0.314834, 0.47424" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.040576, 0.053275, 0.086736, 0.182622, 0.448263", \
            "0.051475, 0.064198, 0.097717, 0.193676, 0.459353", \
            "0.078312, 0.093091, 0.126793, 0.22268, 0.488327", \
            "0.110843, 0.134641, 0.184427, 0.287667, 0.552867", \
            "0.134037, 0.168997, 0.241177, 0.384897, 0.660717" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.045401, 0.055759, 0.08266, 0.162614, 0.395561", \
            "0.045512, 0.055853, 0.082712, 0.162627, 0.395562", \
            "0.046388, 0.056492, 0.083032, 0.16271, 0.395566", \
            "0.048388, 0.058207, 0.084176, 0.163029, 0.39567", \
            "0.053756, 0.062749, 0.086985, 0.163551, 0.395027" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.046159, 0.062632, 0.106336, 0.232797, 0.585176", \
            "0.046351, 0.062799, 0.106511, 0.232907, 0.5852", \
            "0.059062, 0.071509, 0.109204, 0.23296, 0.585216", \
            "0.09386, 0.108975, 0.143188, 0.24416, 0.58515", \
            "0.1405, 0.16042, 0.20427, 0.30303, 0.59759" \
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
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.102163, 0.111429, 0.133837, 0.19246, 0.35116", \
            "0.11207, 0.121334, 0.143749, 0.202422, 0.361217", \
            "0.141416, 0.15066, 0.173084, 0.231865, 0.390899", \
            "0.194793, 0.204298, 0.227085, 0.286186, 0.4454", \
            "0.25735, 0.26731, 0.29064, 0.3499, 0.50958" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.04509, 0.055361, 0.082229, 0.162367, 0.395544", \
            "0.045116, 0.055383, 0.082241, 0.162366, 0.395547", \
            "0.045511, 0.055692, 0.082414, 0.162408, 0.395548", \
            "0.050008, 0.059421, 0.084929, 0.163416, 0.395618", \
            "0.0571, 0.06544, 0.08883, 0.16517, 0.39642" \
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
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.102235, 0.111501, 0.133907, 0.192528, 0.351229", \
            "0.112136, 0.121399, 0.143814, 0.202485, 0.361279", \
            "0.141475, 0.150717, 0.17314, 0.231919, 0.390953", \
            "0.194849, 0.204354, 0.227141, 0.286242, 0.44545", \
            "0.25741, 0.26737, 0.29069, 0.34996, 0.50963" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00104, 0.00418, 0.0125, 0.0366, 0.104" \
          );
          values ( \
            "0.045087, 0.055356, 0.082223, 0.162365, 0.395546", \
            "0.045112, 0.055379, 0.082236, 0.162363, 0.395545", \
            "0.045506, 0.055687, 0.082408, 0.162405, 0.395544", \
            "0.050007, 0.05942, 0.084929, 0.16341, 0.395612", \
            "0.0571, 0.06545, 0.08883, 0.16517, 0.39643" \
          );
        }
      }
    }
  }
}
