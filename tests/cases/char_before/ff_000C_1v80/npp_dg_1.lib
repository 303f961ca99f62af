library ("npp_dg_1__ff_000C_1v80") {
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
  nom_temperature : 0;
  default_operating_conditions : "ff_000C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("ff_000C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 0;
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
    cell_leakage_power : 1.17925;
    leakage_power () {
      value : 1.33239;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98511;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.3377;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.034484;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.3377;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.034484;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.3377;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.034484;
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
      capacitance : 0.001282;
      rise_capacitance : 0.001282;
      fall_capacitance : 0.001243;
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
            "-0.004, -0.001", \
            "0.024, 0.029" \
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
            "0.122, 0.295", \
            "0.207, 0.36" \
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
            "0.126, 0.192", \
            "0.305, 0.343" \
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
            "-0.071, -0.125", \
            "-0.148, -0.195" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001393;
      rise_capacitance : 0.001393;
      fall_capacitance : 0.001359;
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
            "-0.004, -0.001", \
            "0.024, 0.029" \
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
            "0.122, 0.295", \
            "0.207, 0.36" \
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
            "0.126, 0.192", \
            "0.305, 0.343" \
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
            "-0.071, -0.125", \
            "-0.148, -0.195" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004853;
      rise_capacitance : 0.004777;
      fall_capacitance : 0.004853;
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
            "0.064815, 0.064272, 0.071846, 0.089672, 0.114434" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037586, 0.036781, 0.036277, 0.036576, 0.038372" \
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
            "-0.003003, -0.003, -0.002998, -0.002995, -0.00299" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007857, 0.007135, 0.006571, 0.006318, 0.006204" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.07499;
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.061193, 0.06482, 0.074439, 0.101927, 0.180327", \
            "0.061432, 0.065032, 0.074607, 0.102068, 0.180498", \
            "0.065337, 0.068933, 0.078527, 0.106082, 0.18464", \
            "0.076731, 0.080299, 0.089851, 0.11738, 0.195921", \
            "0.094851, 0.098358, 0.107779, 0.135091, 0.213392" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.020963, 0.017246, 0.007389, -0.020671, -0.099864", \
            "0.020989, 0.01727, 0.007406, -0.020661, -0.09986", \
            "0.021035, 0.01731, 0.007438, -0.020642, -0.099851", \
            "0.021094, 0.017365, 0.007485, -0.020609, -0.099833", \
            "0.021149, 0.017418, 0.007534, -0.02057, -0.099808" \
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.064335, 0.068074, 0.078002, 0.106244, 0.185677", \
            "0.06494, 0.068668, 0.078576, 0.106801, 0.186262", \
            "0.068532, 0.072226, 0.082072, 0.110229, 0.189725", \
            "0.077736, 0.081367, 0.091078, 0.119016, 0.198367", \
            "0.092, 0.095563, 0.105118, 0.132752, 0.211744" \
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.064206, 0.067945, 0.077873, 0.106115, 0.185547", \
            "0.064812, 0.06854, 0.078448, 0.106673, 0.186134", \
            "0.068407, 0.072101, 0.081947, 0.110104, 0.189599", \
            "0.077617, 0.081248, 0.090959, 0.118897, 0.198249", \
            "0.091884, 0.095447, 0.105003, 0.132636, 0.211628" \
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.123622, 0.129247, 0.143702, 0.183219, 0.293763", \
            "0.132396, 0.138002, 0.152424, 0.191927, 0.30251", \
            "0.160909, 0.16654, 0.181035, 0.220693, 0.331431", \
            "0.217558, 0.223288, 0.237916, 0.277743, 0.388485", \
            "0.288762, 0.294622, 0.309499, 0.349464, 0.46012" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.024931, 0.02867, 0.038517, 0.066247, 0.14398", \
            "0.035364, 0.03907, 0.048897, 0.076669, 0.15448", \
            "0.053656, 0.059648, 0.073482, 0.104185, 0.181741", \
            "0.068501, 0.078259, 0.100576, 0.149208, 0.243577", \
            "0.068597, 0.083087, 0.115957, 0.186537, 0.320697" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.059168, 0.066136, 0.084789, 0.139567, 0.300171", \
            "0.059278, 0.066245, 0.084879, 0.139611, 0.300176", \
            "0.060053, 0.066921, 0.085338, 0.139798, 0.300198", \
            "0.061095, 0.067876, 0.086043, 0.139997, 0.300409", \
            "0.063155, 0.069423, 0.086534, 0.139228, 0.299107" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.029298, 0.034121, 0.046963, 0.083589, 0.186894", \
            "0.031165, 0.035412, 0.047356, 0.08375, 0.187016", \
            "0.048018, 0.051971, 0.061609, 0.090325, 0.187052", \
            "0.079337, 0.084791, 0.098078, 0.130109, 0.2085", \
            "0.12162, 0.12892, 0.14664, 0.18864, 0.27776" \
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.124694, 0.13045, 0.145259, 0.18566, 0.29748", \
            "0.132639, 0.138391, 0.153195, 0.193594, 0.30546", \
            "0.154789, 0.160516, 0.175264, 0.215604, 0.327521", \
            "0.196931, 0.202674, 0.21742, 0.257642, 0.36933", \
            "0.24751, 0.25333, 0.26816, 0.30826, 0.41953" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.058951, 0.065889, 0.084496, 0.139298, 0.300112", \
            "0.058964, 0.065902, 0.084507, 0.139303, 0.300112", \
            "0.059159, 0.066082, 0.084646, 0.13937, 0.30012", \
            "0.061628, 0.068321, 0.086392, 0.140259, 0.300274", \
            "0.06554, 0.07192, 0.08927, 0.1419, 0.30079" \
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
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.124644, 0.130401, 0.145211, 0.185613, 0.297432", \
            "0.132581, 0.138335, 0.153139, 0.193539, 0.305405", \
            "0.154737, 0.160463, 0.175212, 0.215553, 0.32747", \
            "0.196883, 0.202627, 0.217374, 0.257595, 0.36928", \
            "0.24747, 0.25328, 0.26812, 0.30822, 0.41949" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00075, 0.003, 0.009, 0.0262, 0.075" \
          );
          values ( \
            "0.058954, 0.065892, 0.084499, 0.139301, 0.300112", \
            "0.058967, 0.065904, 0.08451, 0.139305, 0.300112", \
            "0.059163, 0.066086, 0.08465, 0.139372, 0.300122", \
            "0.061631, 0.068324, 0.086395, 0.140258, 0.300271", \
            "0.06554, 0.07193, 0.08926, 0.1419, 0.30079" \
          );
        }
      }
    }
  }
}
