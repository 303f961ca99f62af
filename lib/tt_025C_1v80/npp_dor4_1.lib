library ("npp_dor4_1__tt_025C_1v80") {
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
  cell ("npp_dor4_1") {
    area : 31.9056;
    cell_leakage_power : 0.382723;
    leakage_power () {
      value : 0.5549;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 2.69784;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 0.560338;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.039289;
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
      capacitance : 0.001142;
      rise_capacitance : 0.001142;
      fall_capacitance : 0.001122;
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
            "-0.011, -0.069", \
            "0.007, -0.251" \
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
            "0.133, 0.319", \
            "0.212, 0.385" \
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
            "0.132, 0.23", \
            "0.312, 0.387" \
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
            "-0.085, -0.172", \
            "-0.17, -0.249" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.001243;
      rise_capacitance : 0.001243;
      fall_capacitance : 0.001226;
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
            "-0.012, -0.069", \
            "0.007, -0.251" \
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
            "0.132, 0.319", \
            "0.212, 0.385" \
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
            "0.133, 0.23", \
            "0.312, 0.387" \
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
            "-0.084, -0.172", \
            "-0.17, -0.249" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.001162;
      rise_capacitance : 0.001162;
      fall_capacitance : 0.001142;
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
            "-0.011, -0.067", \
            "0.007, -0.251" \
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
            "0.133, 0.319", \
            "0.212, 0.385" \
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
            "0.132, 0.23", \
            "0.312, 0.387" \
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
            "-0.085, -0.172", \
            "-0.17, -0.249" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.001265;
      rise_capacitance : 0.001265;
      fall_capacitance : 0.001246;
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
            "-0.01, -0.067", \
            "0.007, -0.251" \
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
            "0.132, 0.319", \
            "0.212, 0.385" \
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
            "0.133, 0.23", \
            "0.312, 0.387" \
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
            "-0.084, -0.172", \
            "-0.17, -0.249" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00515;
      rise_capacitance : 0.004984;
      fall_capacitance : 0.00515;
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
            "0.082459, 0.081405, 0.08852, 0.107302, 0.129285" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.03928, 0.038315, 0.037347, 0.037027, 0.037513" \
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
            "-0.007511, -0.007513, -0.007512, -0.007506, -0.007503" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008399, 0.007663, 0.007057, 0.006785, 0.006671" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.072796;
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.072925, 0.076464, 0.085855, 0.112727, 0.188756", \
            "0.07282, 0.076328, 0.085674, 0.112511, 0.188555", \
            "0.075466, 0.078949, 0.088275, 0.11515, 0.191292", \
            "0.085438, 0.08887, 0.098105, 0.12487, 0.200964", \
            "0.102141, 0.105478, 0.114502, 0.140912, 0.216619" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.027214, 0.023599, 0.014012, -0.01333, -0.090124", \
            "0.027274, 0.023647, 0.014044, -0.013314, -0.09012", \
            "0.02737, 0.02374, 0.014108, -0.013278, -0.0901", \
            "0.027495, 0.02385, 0.01421, -0.013201, -0.090065", \
            "0.027612, 0.023962, 0.014311, -0.013122, -0.090012" \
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.076006, 0.079627, 0.089257, 0.11679, 0.193845", \
            "0.076474, 0.080075, 0.089686, 0.117201, 0.194286", \
            "0.079764, 0.083337, 0.092885, 0.120323, 0.197438", \
            "0.090679, 0.094144, 0.103464, 0.130515, 0.207305", \
            "0.10757, 0.11092, 0.119979, 0.146503, 0.222612" \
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.075879, 0.079502, 0.089133, 0.116666, 0.193721", \
            "0.076352, 0.079952, 0.089565, 0.117081, 0.194163", \
            "0.079651, 0.083223, 0.092772, 0.120208, 0.197324", \
            "0.090574, 0.094038, 0.103361, 0.13041, 0.207199", \
            "0.107469, 0.110817, 0.119879, 0.146398, 0.222511" \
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.076015, 0.079639, 0.089269, 0.116804, 0.193856", \
            "0.076484, 0.080084, 0.089696, 0.117211, 0.194297", \
            "0.079772, 0.083345, 0.092893, 0.120331, 0.197445", \
            "0.090685, 0.09415, 0.10347, 0.130523, 0.207312", \
            "0.107576, 0.110924, 0.119984, 0.146508, 0.222617" \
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.075874, 0.079496, 0.089127, 0.116661, 0.193714", \
            "0.07634, 0.079941, 0.089552, 0.117068, 0.194151", \
            "0.079632, 0.083203, 0.092751, 0.12019, 0.197304", \
            "0.090549, 0.094013, 0.103336, 0.130385, 0.207175", \
            "0.107442, 0.110791, 0.119852, 0.146371, 0.222484" \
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.123121, 0.126842, 0.136025, 0.159544, 0.217961", \
            "0.130408, 0.134108, 0.14329, 0.166805, 0.225244", \
            "0.156053, 0.159756, 0.168964, 0.192546, 0.251082", \
            "0.212529, 0.21632, 0.225759, 0.249718, 0.308727", \
            "0.285515, 0.289526, 0.299303, 0.323781, 0.383098" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.028211, 0.03206, 0.042274, 0.071134, 0.15038", \
            "0.037388, 0.04122, 0.051445, 0.080397, 0.159771", \
            "0.053014, 0.058912, 0.072839, 0.104621, 0.183988", \
            "0.059612, 0.069099, 0.091332, 0.141141, 0.238407", \
            "0.044267, 0.058157, 0.090487, 0.162167, 0.299757" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.04643, 0.050042, 0.059449, 0.085729, 0.162198", \
            "0.046498, 0.050127, 0.059545, 0.085812, 0.162216", \
            "0.047049, 0.050619, 0.059961, 0.086027, 0.162291", \
            "0.049135, 0.052715, 0.061988, 0.087731, 0.163157", \
            "0.052719, 0.056095, 0.064741, 0.089219, 0.163759" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.034078, 0.039035, 0.052247, 0.089819, 0.19464", \
            "0.035494, 0.039998, 0.052503, 0.090027, 0.194794", \
            "0.051995, 0.056171, 0.066241, 0.096346, 0.195048", \
            "0.083059, 0.088684, 0.102334, 0.135828, 0.217384", \
            "0.12447, 0.13188, 0.14993, 0.19321, 0.28721" \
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.128381, 0.13213, 0.141476, 0.165379, 0.224352", \
            "0.13885, 0.142574, 0.151916, 0.175818, 0.234817", \
            "0.169534, 0.173272, 0.182583, 0.20646, 0.265495", \
            "0.238104, 0.241873, 0.251247, 0.275114, 0.33403", \
            "0.32896, 0.333, 0.34285, 0.36752, 0.42699" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.046244, 0.049815, 0.059134, 0.085313, 0.161882", \
            "0.046225, 0.049823, 0.059112, 0.085301, 0.161879", \
            "0.046347, 0.049925, 0.059221, 0.085361, 0.16191", \
            "0.049583, 0.05294, 0.061777, 0.086951, 0.162406", \
            "0.05637, 0.05968, 0.06814, 0.09197, 0.16498" \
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.128276, 0.132022, 0.141368, 0.165271, 0.224245", \
            "0.138729, 0.142468, 0.151809, 0.175714, 0.23471", \
            "0.169457, 0.173173, 0.182489, 0.206369, 0.265397", \
            "0.238046, 0.241791, 0.251161, 0.275033, 0.33395", \
            "0.32888, 0.33292, 0.34276, 0.36745, 0.42691" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.046236, 0.049813, 0.059138, 0.085303, 0.161854", \
            "0.046236, 0.04983, 0.059128, 0.085296, 0.16185", \
            "0.04634, 0.049924, 0.059236, 0.0854, 0.161892", \
            "0.049563, 0.052979, 0.061765, 0.086957, 0.16241", \
            "0.05636, 0.05968, 0.06812, 0.09198, 0.16493" \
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.128425, 0.132174, 0.141501, 0.165411, 0.224384", \
            "0.138851, 0.142612, 0.151941, 0.175843, 0.234848", \
            "0.169556, 0.173294, 0.182605, 0.206484, 0.265517", \
            "0.238121, 0.241892, 0.251266, 0.275131, 0.33405", \
            "0.32898, 0.33301, 0.34286, 0.36753, 0.42701" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.046236, 0.049819, 0.059138, 0.085319, 0.161869", \
            "0.04625, 0.049823, 0.059106, 0.085308, 0.161884", \
            "0.046351, 0.049929, 0.059225, 0.085386, 0.161879", \
            "0.049589, 0.05298, 0.061788, 0.08693, 0.162405", \
            "0.05637, 0.05968, 0.06815, 0.09197, 0.16494" \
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
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.128372, 0.132122, 0.141466, 0.165373, 0.224347", \
            "0.138808, 0.14256, 0.151903, 0.175805, 0.234804", \
            "0.169526, 0.173269, 0.18257, 0.206447, 0.265476", \
            "0.238092, 0.241863, 0.251237, 0.275104, 0.33403", \
            "0.32895, 0.33298, 0.34283, 0.36752, 0.42698" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000728, 0.00291, 0.00874, 0.0255, 0.0728" \
          );
          values ( \
            "0.046248, 0.049817, 0.059135, 0.085314, 0.161868", \
            "0.046254, 0.049833, 0.059146, 0.085304, 0.161867", \
            "0.046345, 0.049929, 0.059222, 0.085374, 0.161901", \
            "0.049585, 0.05296, 0.061789, 0.086924, 0.162416", \
            "0.05636, 0.05968, 0.06814, 0.09198, 0.16497" \
          );
        }
      }
    }
  }
}
