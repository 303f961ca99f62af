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
    cell_leakage_power : 0.752045;
    leakage_power () {
      value : 1.2216;
      when : "!A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 3.64784;
      when : "!A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.24254;
      when : "!A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "!A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.24254;
      when : "!A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "!A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.24302;
      when : "!A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "!A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.24254;
      when : "!A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "!A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.24302;
      when : "!A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "!A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.24302;
      when : "!A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "!A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.24331;
      when : "!A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "!A1&A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.24254;
      when : "A1&!A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "A1&!A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.24302;
      when : "A1&!A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "A1&!A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.24302;
      when : "A1&!A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "A1&!A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.24331;
      when : "A1&!A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "A1&!A2&A3&A4&CLK";
    }
    leakage_power () {
      value : 1.24302;
      when : "A1&A2&!A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "A1&A2&!A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.24331;
      when : "A1&A2&!A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "A1&A2&!A3&A4&CLK";
    }
    leakage_power () {
      value : 1.24331;
      when : "A1&A2&A3&!A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
      when : "A1&A2&A3&!A4&CLK";
    }
    leakage_power () {
      value : 1.24352;
      when : "A1&A2&A3&A4&!CLK";
    }
    leakage_power () {
      value : 0.036729;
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
      capacitance : 0.000801;
      rise_capacitance : 0.000693;
      fall_capacitance : 0.000801;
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
            "-0.042, -0.152", \
            "-0.064, -0.139" \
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
            "0.183, 0.35", \
            "0.253, 0.415" \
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
            "0.162, 0.26", \
            "0.313, 0.393" \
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
            "-0.087, -0.175", \
            "-0.148, -0.221" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.000912;
      rise_capacitance : 0.000811;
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
            "-0.042, -0.151", \
            "-0.065, -0.14" \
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
            "0.184, 0.35", \
            "0.253, 0.415" \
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
            "0.163, 0.26", \
            "0.313, 0.393" \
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
            "-0.086, -0.175", \
            "-0.148, -0.221" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.000835;
      rise_capacitance : 0.000735;
      fall_capacitance : 0.000835;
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
            "-0.041, -0.149", \
            "-0.063, -0.138" \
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
            "0.183, 0.35", \
            "0.253, 0.415" \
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
            "0.162, 0.26", \
            "0.315, 0.393" \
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
            "-0.087, -0.175", \
            "-0.148, -0.221" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.00093;
      rise_capacitance : 0.000829;
      fall_capacitance : 0.00093;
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
            "-0.042, -0.151", \
            "-0.063, -0.138" \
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
            "0.184, 0.35", \
            "0.253, 0.415" \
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
            "0.163, 0.26", \
            "0.313, 0.393" \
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
            "-0.088, -0.175", \
            "-0.148, -0.221" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004958;
      rise_capacitance : 0.004958;
      fall_capacitance : 0.004905;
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
            "0.067784, 0.066676, 0.064333, 0.067214, 0.075699" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.046393, 0.045999, 0.045556, 0.045333, 0.04544" \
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
            "-0.00363, -0.003628, -0.003632, -0.003628, -0.003628" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00605, 0.005559, 0.004952, 0.004599, 0.004449" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.038868;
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
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.062691, 0.064663, 0.069814, 0.084261, 0.124804", \
            "0.062839, 0.064726, 0.069756, 0.084103, 0.124631", \
            "0.063082, 0.06494, 0.069915, 0.084208, 0.124753", \
            "0.065045, 0.066911, 0.071912, 0.086288, 0.126999", \
            "0.070385, 0.072241, 0.077223, 0.091585, 0.13231" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.021421, 0.019536, 0.014444, -0.000136, -0.041251", \
            "0.021452, 0.019548, 0.014458, -0.000123, -0.041252", \
            "0.021473, 0.019565, 0.01447, -0.00012, -0.041252", \
            "0.021477, 0.019569, 0.014471, -0.000117, -0.04125", \
            "0.021478, 0.019569, 0.014473, -0.000117, -0.041248" \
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
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.065049, 0.067041, 0.07229, 0.087117, 0.128503", \
            "0.065467, 0.067405, 0.072572, 0.087326, 0.128701", \
            "0.067142, 0.069056, 0.074183, 0.088881, 0.130256", \
            "0.072821, 0.074709, 0.079771, 0.094344, 0.135598", \
            "0.081652, 0.083506, 0.088493, 0.102899, 0.143902" \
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
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.064925, 0.066916, 0.072164, 0.086991, 0.128377", \
            "0.065341, 0.067277, 0.072446, 0.087198, 0.128575", \
            "0.067013, 0.068928, 0.074054, 0.088754, 0.130126", \
            "0.072693, 0.074578, 0.079641, 0.094215, 0.135468", \
            "0.081521, 0.083376, 0.088362, 0.102769, 0.143771" \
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
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.065056, 0.067047, 0.072296, 0.087124, 0.128512", \
            "0.065465, 0.067402, 0.07257, 0.087323, 0.128699", \
            "0.067124, 0.069038, 0.074167, 0.088867, 0.130238", \
            "0.072792, 0.074679, 0.079744, 0.094314, 0.135567", \
            "0.081618, 0.083473, 0.08846, 0.102866, 0.143868" \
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
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.06493, 0.066922, 0.072171, 0.086999, 0.128386", \
            "0.065343, 0.067281, 0.072449, 0.087202, 0.128578", \
            "0.06701, 0.068924, 0.07405, 0.088749, 0.130123", \
            "0.072681, 0.074567, 0.079631, 0.094203, 0.135457", \
            "0.081508, 0.083362, 0.088349, 0.102756, 0.143758" \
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
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.19136, 0.194931, 0.204231, 0.229429, 0.29605", \
            "0.200659, 0.204235, 0.213536, 0.238732, 0.305391", \
            "0.222444, 0.226, 0.235283, 0.2605, 0.327268", \
            "0.269661, 0.273323, 0.282846, 0.308478, 0.375709", \
            "0.333844, 0.337721, 0.347729, 0.374357, 0.442724" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.04291, 0.045928, 0.053992, 0.077064, 0.141923", \
            "0.053906, 0.056937, 0.064992, 0.088087, 0.152977", \
            "0.081851, 0.085453, 0.094458, 0.117689, 0.182509", \
            "0.117191, 0.123056, 0.137632, 0.173247, 0.248997", \
            "0.143487, 0.152157, 0.173657, 0.225727, 0.334647" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.083206, 0.087301, 0.098265, 0.129801, 0.221188", \
            "0.083257, 0.087352, 0.098316, 0.129872, 0.221201", \
            "0.08369, 0.087771, 0.098691, 0.130143, 0.22126", \
            "0.085674, 0.089697, 0.100429, 0.131555, 0.221915", \
            "0.087338, 0.091321, 0.101887, 0.132394, 0.222243" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.053772, 0.057739, 0.068339, 0.098962, 0.185786", \
            "0.053815, 0.05778, 0.068462, 0.099092, 0.185937", \
            "0.066282, 0.069216, 0.077365, 0.103268, 0.185958", \
            "0.104008, 0.107515, 0.11658, 0.140428, 0.205551", \
            "0.15504, 0.15959, 0.17122, 0.20127, 0.27216" \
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
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.17703, 0.180673, 0.190173, 0.215911, 0.283648", \
            "0.187082, 0.190726, 0.200223, 0.225958, 0.293729", \
            "0.217114, 0.220756, 0.230235, 0.255961, 0.323782", \
            "0.285556, 0.289175, 0.298618, 0.32427, 0.39198", \
            "0.37497, 0.37867, 0.3883, 0.41423, 0.48219" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.082967, 0.087031, 0.097918, 0.12939, 0.220759", \
            "0.082976, 0.087039, 0.097948, 0.129396, 0.220759", \
            "0.083035, 0.087134, 0.098015, 0.129438, 0.220786", \
            "0.0846, 0.088614, 0.099293, 0.130277, 0.221063", \
            "0.08988, 0.09369, 0.10399, 0.13412, 0.22334" \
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
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.177025, 0.180673, 0.190166, 0.215906, 0.28364", \
            "0.187082, 0.190725, 0.200223, 0.225962, 0.293726", \
            "0.21712, 0.220756, 0.230235, 0.255956, 0.323778", \
            "0.285569, 0.289182, 0.298623, 0.32426, 0.39198", \
            "0.37497, 0.37867, 0.3883, 0.41423, 0.48219" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.08294, 0.087026, 0.097923, 0.12934, 0.220726", \
            "0.082939, 0.087032, 0.097932, 0.12939, 0.22076", \
            "0.083044, 0.087128, 0.09802, 0.129459, 0.220779", \
            "0.08462, 0.088597, 0.099295, 0.130267, 0.221111", \
            "0.08987, 0.09367, 0.10399, 0.13412, 0.2233" \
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
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.177309, 0.180949, 0.19044, 0.216175, 0.283913", \
            "0.18733, 0.190979, 0.200469, 0.226211, 0.293978", \
            "0.217335, 0.220973, 0.230457, 0.256179, 0.323996", \
            "0.285761, 0.289394, 0.298834, 0.32447, 0.39219", \
            "0.37516, 0.37887, 0.38849, 0.41443, 0.4824" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.082956, 0.087029, 0.097913, 0.129384, 0.220765", \
            "0.082938, 0.087031, 0.097922, 0.129358, 0.220774", \
            "0.083035, 0.087136, 0.09803, 0.129418, 0.220781", \
            "0.084612, 0.088613, 0.099304, 0.13031, 0.221092", \
            "0.08989, 0.0937, 0.104, 0.13414, 0.22338" \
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
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.177164, 0.180817, 0.190304, 0.216039, 0.283777", \
            "0.187212, 0.190856, 0.200346, 0.226084, 0.29385", \
            "0.217225, 0.220865, 0.230342, 0.25607, 0.323888", \
            "0.28566, 0.289298, 0.298726, 0.32436, 0.39208", \
            "0.37506, 0.37877, 0.38839, 0.41433, 0.48229" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000389, 0.00155, 0.00466, 0.0136, 0.0389" \
          );
          values ( \
            "0.082961, 0.087029, 0.097922, 0.129382, 0.220781", \
            "0.082968, 0.087038, 0.097928, 0.129387, 0.220755", \
            "0.08305, 0.087129, 0.09801, 0.129459, 0.220795", \
            "0.084622, 0.088601, 0.099305, 0.130306, 0.221058", \
            "0.08988, 0.09368, 0.10399, 0.13412, 0.22336" \
          );
        }
      }
    }
  }
}
