library ("npp_dor4_1__ss_075C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dor4_1.spice";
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
  cell ("npp_dor4_1") {
    area : 31.9056;
    cell_leakage_power : 0.839935;
    leakage_power () {
      value : 1.23906;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 6.03016;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.25336;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.053891;
      when : "A1&A2&A3&A4&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "A1|A2|A3|A4";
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
    pin ("A1") {
      direction : "input";
      capacitance : 0.001127;
      rise_capacitance : 0.001127;
      fall_capacitance : 0.001106;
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
            "-0.008, -0.041", \
            "-0.214, -0.306" \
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
            "0.164, 0.346", \
            "0.26, 0.432" \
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
            "0.168, 0.276", \
            "0.344, 0.439" \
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
            "-0.109, -0.209", \
            "-0.215, -0.307" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001227;
      rise_capacitance : 0.001227;
      fall_capacitance : 0.00121;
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
            "-0.009, -0.041", \
            "-0.214, -0.306" \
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
            "0.165, 0.346", \
            "0.26, 0.432" \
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
            "0.167, 0.276", \
            "0.344, 0.439" \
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
            "-0.108, -0.209", \
            "-0.215, -0.307" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001147;
      rise_capacitance : 0.001147;
      fall_capacitance : 0.001126;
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
            "-0.008, -0.041", \
            "-0.214, -0.306" \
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
            "0.164, 0.346", \
            "0.26, 0.432" \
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
            "0.168, 0.276", \
            "0.344, 0.439" \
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
            "-0.109, -0.209", \
            "-0.215, -0.307" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.00125;
      rise_capacitance : 0.00125;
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
            "-0.009, -0.041", \
            "-0.214, -0.306" \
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
            "0.165, 0.346", \
            "0.26, 0.432" \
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
            "0.167, 0.276", \
            "0.344, 0.439" \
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
            "-0.108, -0.209", \
            "-0.215, -0.307" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005119;
      rise_capacitance : 0.004962;
      fall_capacitance : 0.005119;
      clock : "true";
      min_pulse_width_high : 0.421;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A1|A2|A3|A4";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.085987, 0.084817, 0.08963, 0.107824, 0.130245" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.039424, 0.038712, 0.037749, 0.037245, 0.037438" \
          );
        }
      }
      internal_power () {
        when : "!(A1|A2|A3|A4)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.007647, -0.00765, -0.007646, -0.007642, -0.007633" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008428, 0.007835, 0.007198, 0.006867, 0.006727" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.049452;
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.075485, 0.077964, 0.084403, 0.102639, 0.154277", \
            "0.075411, 0.077806, 0.084147, 0.102336, 0.153971", \
            "0.077352, 0.079718, 0.086008, 0.104163, 0.155817", \
            "0.086477, 0.088808, 0.095048, 0.113145, 0.164779", \
            "0.102605, 0.104877, 0.110978, 0.128809, 0.180125" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.028713, 0.026271, 0.019811, 0.001264, -0.051031", \
            "0.028819, 0.02636, 0.019854, 0.001287, -0.051022", \
            "0.028945, 0.026477, 0.019952, 0.00135, -0.050991", \
            "0.029103, 0.026623, 0.020082, 0.001454, -0.050927", \
            "0.029246, 0.026763, 0.020215, 0.00156, -0.050849" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.078561, 0.081118, 0.087724, 0.106431, 0.158973", \
            "0.079075, 0.081539, 0.088053, 0.10672, 0.159272", \
            "0.081374, 0.083805, 0.09027, 0.108877, 0.161437", \
            "0.090578, 0.092951, 0.099286, 0.117654, 0.169967", \
            "0.106344, 0.108636, 0.114794, 0.132777, 0.18452" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.078437, 0.080993, 0.0876, 0.106307, 0.158849", \
            "0.078954, 0.081416, 0.087928, 0.106599, 0.159149", \
            "0.081261, 0.08369, 0.090154, 0.108764, 0.161322", \
            "0.090474, 0.092847, 0.099182, 0.11755, 0.169864", \
            "0.106244, 0.108536, 0.114696, 0.132678, 0.18442" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.078572, 0.081129, 0.087733, 0.106444, 0.158984", \
            "0.079085, 0.081548, 0.088062, 0.10673, 0.159284", \
            "0.081385, 0.083811, 0.090277, 0.108883, 0.161444", \
            "0.090585, 0.092956, 0.099293, 0.11766, 0.169974", \
            "0.10635, 0.108642, 0.114799, 0.132783, 0.184526" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.078431, 0.080985, 0.087589, 0.1063, 0.158842", \
            "0.078943, 0.081401, 0.087919, 0.106587, 0.15914", \
            "0.081244, 0.083671, 0.090136, 0.108744, 0.1613", \
            "0.090453, 0.09282, 0.099156, 0.117524, 0.169837", \
            "0.106217, 0.108509, 0.114668, 0.13265, 0.184393" \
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
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.158723, 0.161778, 0.169429, 0.189112, 0.236619", \
            "0.166458, 0.169515, 0.177164, 0.196856, 0.244384", \
            "0.193946, 0.196981, 0.204641, 0.224336, 0.271926", \
            "0.263625, 0.266744, 0.2745, 0.294433, 0.342226", \
            "0.363428, 0.366663, 0.374704, 0.395133, 0.443632" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.036443, 0.039888, 0.049037, 0.075023, 0.146693", \
            "0.046129, 0.049594, 0.058767, 0.084834, 0.156644", \
            "0.067494, 0.072076, 0.083252, 0.110418, 0.182282", \
            "0.086251, 0.093545, 0.111214, 0.153155, 0.239637", \
            "0.088217, 0.098827, 0.124447, 0.184657, 0.306817" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.057025, 0.059811, 0.066976, 0.0866, 0.141585", \
            "0.057122, 0.059873, 0.067044, 0.08668, 0.141626", \
            "0.057448, 0.060204, 0.067328, 0.086839, 0.1417", \
            "0.059823, 0.062522, 0.069478, 0.088601, 0.142419", \
            "0.06306, 0.065692, 0.072395, 0.090994, 0.14454" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.046192, 0.050638, 0.062527, 0.096272, 0.190754", \
            "0.046643, 0.050955, 0.062668, 0.096553, 0.191083", \
            "0.06129, 0.06446, 0.07339, 0.10157, 0.191198", \
            "0.094199, 0.098655, 0.109824, 0.138625, 0.212245", \
            "0.13856, 0.14428, 0.15863, 0.19497, 0.27857" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.165116, 0.168208, 0.175968, 0.195967, 0.24398", \
            "0.176016, 0.17912, 0.186863, 0.206867, 0.254901", \
            "0.207293, 0.210358, 0.218119, 0.238097, 0.286165", \
            "0.283362, 0.28644, 0.294131, 0.31402, 0.36201", \
            "0.39611, 0.39934, 0.40739, 0.42792, 0.47659" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.056765, 0.059478, 0.066544, 0.08597, 0.141018", \
            "0.056775, 0.059503, 0.06654, 0.086011, 0.141016", \
            "0.056838, 0.05954, 0.066641, 0.086057, 0.141005", \
            "0.058197, 0.060835, 0.067732, 0.086918, 0.14145", \
            "0.0651, 0.06771, 0.07431, 0.09238, 0.14466" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.164979, 0.168084, 0.175819, 0.195833, 0.243849", \
            "0.175904, 0.178971, 0.186729, 0.20672, 0.254769", \
            "0.207154, 0.210235, 0.217996, 0.237969, 0.286049", \
            "0.283263, 0.286328, 0.294032, 0.31391, 0.36191", \
            "0.39601, 0.39926, 0.4073, 0.42783, 0.47649" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.056769, 0.059508, 0.066537, 0.085983, 0.14103", \
            "0.056807, 0.059517, 0.066546, 0.085988, 0.141001", \
            "0.056842, 0.05958, 0.066643, 0.086078, 0.141037", \
            "0.058198, 0.060839, 0.067759, 0.086927, 0.141428", \
            "0.0651, 0.06772, 0.07431, 0.09237, 0.14468" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.165151, 0.168255, 0.175992, 0.196006, 0.244022", \
            "0.17607, 0.17914, 0.186899, 0.206906, 0.25494", \
            "0.20729, 0.210394, 0.218136, 0.238127, 0.286199", \
            "0.283393, 0.286467, 0.29416, 0.31404, 0.36204", \
            "0.39613, 0.39936, 0.40741, 0.42796, 0.47662" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.056777, 0.059521, 0.066529, 0.085986, 0.14104", \
            "0.056797, 0.0595, 0.06656, 0.085984, 0.141034", \
            "0.056858, 0.059567, 0.066581, 0.086098, 0.14104", \
            "0.058212, 0.060843, 0.067741, 0.086905, 0.141464", \
            "0.0651, 0.06771, 0.07432, 0.09235, 0.14468" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.165111, 0.168196, 0.175957, 0.195961, 0.243975", \
            "0.176006, 0.179089, 0.186847, 0.206859, 0.25489", \
            "0.207241, 0.210339, 0.21809, 0.238076, 0.286151", \
            "0.283362, 0.286442, 0.294123, 0.31401, 0.362", \
            "0.39609, 0.39935, 0.40737, 0.42791, 0.47658" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000495, 0.00198, 0.00593, 0.0173, 0.0495" \
          );
          values ( \
            "0.056765, 0.059486, 0.066578, 0.085988, 0.14104", \
            "0.056808, 0.059503, 0.066519, 0.085996, 0.141029", \
            "0.05685, 0.059579, 0.066594, 0.086077, 0.141049", \
            "0.058215, 0.060841, 0.067739, 0.086905, 0.141462", \
            "0.0651, 0.06773, 0.07427, 0.09239, 0.14471" \
          );
        }
      }
    }
  }
}
