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
            "-0.022, -0.151", \
            "-0.063, -0.139" \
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
            "0.19, 0.357", \
            "0.256, 0.414" \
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
            "0.161, 0.26", \
            "0.318, 0.395" \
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
            "-0.087, -0.169", \
            "-0.14, -0.207" \
          );
        }
      }
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.000911;
      rise_capacitance : 0.000811;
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
            "-0.022, -0.151", \
            "-0.063, -0.139" \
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
            "0.19, 0.357", \
            "0.256, 0.414" \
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
            "0.161, 0.26", \
            "0.318, 0.395" \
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
            "-0.087, -0.169", \
            "-0.14, -0.207" \
          );
        }
      }
    }
    pin ("A3") {
      direction : "input";
      capacitance : 0.000836;
      rise_capacitance : 0.000735;
      fall_capacitance : 0.000836;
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
            "-0.021, -0.15", \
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
            "0.189, 0.357", \
            "0.255, 0.414" \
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
            "0.161, 0.261", \
            "0.319, 0.395" \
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
            "-0.087, -0.17", \
            "-0.14, -0.207" \
          );
        }
      }
    }
    pin ("A4") {
      direction : "input";
      capacitance : 0.000929;
      rise_capacitance : 0.000829;
      fall_capacitance : 0.000929;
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
            "-0.021, -0.15", \
            "-0.063, -0.139" \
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
            "0.189, 0.357", \
            "0.255, 0.414" \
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
            "0.161, 0.261", \
            "0.319, 0.395" \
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
            "-0.087, -0.169", \
            "-0.14, -0.207" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004959;
      rise_capacitance : 0.004959;
      fall_capacitance : 0.0049;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A1|A2|A3|A4";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.067775, 0.066672, 0.064332, 0.06722, 0.075702" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.046373, 0.04599, 0.04555, 0.045331, 0.045437" \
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
            "-0.003632, -0.003631, -0.003631, -0.003631, -0.003629" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006036, 0.005556, 0.004952, 0.004601, 0.004447" \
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
            "0.062687, 0.06466, 0.069812, 0.084261, 0.124811", \
            "0.062832, 0.064721, 0.069752, 0.084102, 0.124635", \
            "0.063075, 0.064934, 0.069908, 0.084201, 0.124751", \
            "0.065034, 0.066902, 0.071904, 0.08628, 0.126999", \
            "0.070375, 0.072233, 0.077218, 0.091579, 0.13231" \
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
            "0.021423, 0.019523, 0.014441, -0.000128, -0.041252", \
            "0.021452, 0.019547, 0.014456, -0.000123, -0.041253", \
            "0.021474, 0.019566, 0.014469, -0.00012, -0.041252", \
            "0.021478, 0.019569, 0.014472, -0.000118, -0.04125", \
            "0.02148, 0.019572, 0.014475, -0.000116, -0.041248" \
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
            "0.065041, 0.067032, 0.072282, 0.08711, 0.128505", \
            "0.065459, 0.067396, 0.072564, 0.087319, 0.128699", \
            "0.067127, 0.069043, 0.074171, 0.08887, 0.130249", \
            "0.072804, 0.074692, 0.079755, 0.09433, 0.135591", \
            "0.081632, 0.083488, 0.088476, 0.102883, 0.143891" \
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
            "0.064915, 0.066907, 0.072156, 0.086985, 0.128379", \
            "0.065332, 0.067269, 0.072437, 0.087193, 0.128573", \
            "0.066998, 0.068915, 0.074042, 0.088742, 0.130119", \
            "0.072674, 0.074562, 0.079625, 0.0942, 0.135461", \
            "0.081501, 0.083358, 0.088345, 0.102752, 0.143762" \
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
            "0.065048, 0.06704, 0.07229, 0.087119, 0.128514", \
            "0.065456, 0.067394, 0.072562, 0.087317, 0.128697", \
            "0.06711, 0.069026, 0.074154, 0.088854, 0.130232", \
            "0.072775, 0.074663, 0.079726, 0.094302, 0.135562", \
            "0.081598, 0.083455, 0.088442, 0.102849, 0.143859" \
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
            "0.064922, 0.066914, 0.072163, 0.086992, 0.128386", \
            "0.065335, 0.067272, 0.07244, 0.087195, 0.128575", \
            "0.066994, 0.06891, 0.074038, 0.088737, 0.130115", \
            "0.072663, 0.074551, 0.079614, 0.09419, 0.13545", \
            "0.081488, 0.083345, 0.088332, 0.102739, 0.143747" \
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
            "0.191372, 0.194949, 0.204246, 0.229429, 0.296051", \
            "0.200681, 0.204255, 0.213549, 0.238737, 0.305401", \
            "0.222429, 0.225992, 0.235274, 0.260478, 0.327243", \
            "0.26968, 0.273348, 0.28286, 0.308488, 0.375712", \
            "0.33388, 0.337758, 0.347762, 0.374373, 0.442733" \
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
            "0.04289, 0.045908, 0.053974, 0.077047, 0.141895", \
            "0.053911, 0.056929, 0.064996, 0.088081, 0.15296", \
            "0.081871, 0.085471, 0.094478, 0.117705, 0.182521", \
            "0.117241, 0.123101, 0.137677, 0.173297, 0.249027", \
            "0.143567, 0.152247, 0.173747, 0.225817, 0.334727" \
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
            "0.08315, 0.087264, 0.098235, 0.129784, 0.221097", \
            "0.08319, 0.087304, 0.098272, 0.129811, 0.221104", \
            "0.08362, 0.087721, 0.098652, 0.130093, 0.221221", \
            "0.085587, 0.089619, 0.100382, 0.131498, 0.221815", \
            "0.087247, 0.09122, 0.10179, 0.132313, 0.222136" \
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
            "0.053733, 0.057692, 0.068314, 0.098905, 0.185672", \
            "0.053789, 0.057734, 0.068375, 0.098982, 0.185749", \
            "0.066216, 0.069126, 0.077296, 0.103127, 0.185808", \
            "0.103865, 0.107376, 0.116414, 0.140183, 0.205369", \
            "0.15489, 0.15941, 0.17098, 0.20095, 0.27177" \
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
            "0.177051, 0.180698, 0.190189, 0.215918, 0.283645", \
            "0.187093, 0.19074, 0.200229, 0.225958, 0.29372", \
            "0.217122, 0.220762, 0.230238, 0.255952, 0.323767", \
            "0.285565, 0.289188, 0.298627, 0.32426, 0.39197", \
            "0.37501, 0.37872, 0.38833, 0.41425, 0.48221" \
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
            "0.082903, 0.086988, 0.097893, 0.129323, 0.220685", \
            "0.082911, 0.086996, 0.097901, 0.12933, 0.220683", \
            "0.082998, 0.087083, 0.097985, 0.129399, 0.220706", \
            "0.08455, 0.088545, 0.099255, 0.130244, 0.221034", \
            "0.08978, 0.09362, 0.10393, 0.13405, 0.22326" \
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
            "0.177047, 0.180694, 0.190184, 0.215912, 0.283637", \
            "0.187096, 0.190742, 0.200231, 0.225959, 0.293719", \
            "0.217123, 0.220762, 0.230237, 0.25595, 0.323764", \
            "0.285565, 0.289188, 0.298625, 0.32425, 0.39197", \
            "0.37502, 0.37872, 0.38833, 0.41425, 0.48221" \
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
            "0.082898, 0.086982, 0.097888, 0.129318, 0.220681", \
            "0.082907, 0.086992, 0.097896, 0.129324, 0.220679", \
            "0.082993, 0.087078, 0.09798, 0.129394, 0.220702", \
            "0.084546, 0.088541, 0.099241, 0.130242, 0.221035", \
            "0.08977, 0.09362, 0.10393, 0.13405, 0.22326" \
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
            "0.177319, 0.180966, 0.190457, 0.216184, 0.28391", \
            "0.187345, 0.190991, 0.20048, 0.226208, 0.293969", \
            "0.21734, 0.220978, 0.230455, 0.256167, 0.323981", \
            "0.285772, 0.289396, 0.298833, 0.32446, 0.39218", \
            "0.37521, 0.37891, 0.38853, 0.41445, 0.48242" \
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
            "0.082896, 0.086981, 0.097886, 0.129317, 0.220681", \
            "0.082904, 0.086989, 0.097894, 0.129324, 0.220678", \
            "0.082993, 0.087078, 0.097979, 0.129394, 0.220702", \
            "0.084545, 0.08855, 0.099249, 0.130246, 0.221037", \
            "0.08978, 0.09363, 0.10394, 0.13407, 0.22328" \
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
            "0.177184, 0.180831, 0.190321, 0.216048, 0.283774", \
            "0.187221, 0.190868, 0.200356, 0.226084, 0.293844", \
            "0.217231, 0.22087, 0.230346, 0.256058, 0.323872", \
            "0.285667, 0.289291, 0.298728, 0.32436, 0.39207", \
            "0.37511, 0.37882, 0.38843, 0.41435, 0.48231" \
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
            "0.082897, 0.086982, 0.097887, 0.129317, 0.220681", \
            "0.082906, 0.08699, 0.097895, 0.129324, 0.220679", \
            "0.082991, 0.087077, 0.097979, 0.129394, 0.220701", \
            "0.084546, 0.088542, 0.099251, 0.130239, 0.221032", \
            "0.08978, 0.09362, 0.10392, 0.13405, 0.22326" \
          );
        }
      }
    }
  }
}
