library ("npp_tspcdff_1__tt_025C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_tspcdff_1.spice";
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
  power_lut_template ("energy_inputs_5") {
    variable_1 : input_transition_time;
    index_1 ( \
      "1, 2, 3, 4, 5" \
    );
  }
  lu_table_template ("constraint_2") {
    variable_1 : related_pin_transition;
    index_1 ( \
      "1, 2" \
    );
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
  cell ("npp_tspcdff_1") {
    area : 20.6448;
    cell_leakage_power : 0.457962;
    leakage_power () {
      value : 0.402086;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.410875;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 0.504846;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 0.513635;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 0.602887;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.406456;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 0.596374;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 0.226541;
      when : "CLK&D&Q";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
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
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005548;
      rise_capacitance : 0.005548;
      fall_capacitance : 0.005512;
      clock : "true";
      max_transition : 7.1;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "!D&!Q";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007299, 0.006577, 0.005807, 0.006031, 0.007291" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.020588, 0.020152, 0.020097, 0.020633, 0.021875" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.007655, -0.007811, -0.007843, -0.007852, -0.007855" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007854, 0.007856, 0.007859, 0.007861, 0.007856" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("constraint_2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          values ( \
            "0.172, 0.403" \
          );
        }
        fall_constraint ("constraint_2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          values ( \
            "0.177, 0.42" \
          );
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002107;
      rise_capacitance : 0.002107;
      fall_capacitance : 0.002106;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.002155, 0.001946, 0.001757, 0.001816, 0.002349" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008675, 0.008427, 0.008292, 0.008329, 0.008786" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.056, 0.079", \
            "0.047, 0.057" \
          );
        }
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.157, 0.241", \
            "0.303, 0.363" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.082, 0.076", \
            "0.219, 0.212" \
          );
        }
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.081, -0.137", \
            "-0.188, -0.236" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.058833;
      power_down_function : "(!VPWR + VGND)";
      max_transition : 0.6;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7.1" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.014075, 0.017205, 0.025244, 0.046988, 0.105584", \
            "0.013847, 0.016963, 0.025013, 0.047065, 0.10635", \
            "0.013359, 0.01639, 0.024372, 0.046739, 0.107574", \
            "0.013378, 0.016279, 0.024074, 0.046384, 0.108821", \
            "0.029959, 0.032796, 0.040511, 0.062848, 0.125924" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7.1" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.026686, 0.024176, 0.017057, -0.004311, -0.065715", \
            "0.026571, 0.024004, 0.016841, -0.004544, -0.065954", \
            "0.026918, 0.024328, 0.01717, -0.004225, -0.065643", \
            "0.035309, 0.032693, 0.025482, 0.004012, -0.05752", \
            "0.130996, 0.128079, 0.120915, 0.099453, 0.037972" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7.1" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.100033, 0.113893, 0.147333, 0.236473, 0.482423", \
            "0.110563, 0.124383, 0.157823, 0.247163, 0.493273", \
            "0.138157, 0.151837, 0.185077, 0.274757, 0.521557", \
            "0.221257, 0.236247, 0.270567, 0.360397, 0.608297", \
            "0.1934, 0.22445, 0.28938, 0.41536, 0.67382" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7.1" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.181223, 0.191013, 0.212283, 0.262083, 0.389213", \
            "0.193073, 0.202973, 0.224453, 0.274533, 0.401953", \
            "0.217917, 0.227847, 0.249437, 0.299727, 0.427417", \
            "0.324447, 0.334267, 0.355567, 0.405337, 0.532837", \
            "1.20744, 1.2174, 1.23902, 1.28947, 1.41727" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7.1" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.046, 0.06198, 0.10548, 0.23335, 0.59888", \
            "0.04613, 0.06212, 0.10546, 0.23387, 0.59886", \
            "0.04696, 0.06272, 0.10578, 0.23339, 0.59891", \
            "0.05907, 0.07249, 0.11166, 0.23539, 0.59946", \
            "0.12868, 0.14954, 0.19365, 0.29647, 0.61745" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7.1" \
          );
          index_2 ( \
            "0.000588, 0.00235, 0.00706, 0.0206, 0.0588" \
          );
          values ( \
            "0.03079, 0.03862, 0.05825, 0.1137, 0.27532", \
            "0.03134, 0.03918, 0.0589, 0.11447, 0.27604", \
            "0.03168, 0.03954, 0.05934, 0.115, 0.27658", \
            "0.03087, 0.03874, 0.0584, 0.11414, 0.27658", \
            "0.03214, 0.03998, 0.05953, 0.11491, 0.27605" \
          );
        }
      }
    }
  }
}
