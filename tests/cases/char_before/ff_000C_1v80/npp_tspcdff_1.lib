library ("npp_tspcdff_1__ff_000C_1v80") {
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
    cell_leakage_power : 0.919071;
    leakage_power () {
      value : 0.847809;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.802309;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1.02519;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 0.979684;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1.24377;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.796874;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 1.23639;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 0.420548;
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
      capacitance : 0.005617;
      rise_capacitance : 0.005617;
      fall_capacitance : 0.005577;
      clock : "true";
      max_transition : 4.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "!D&!Q";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007311, 0.006504, 0.005992, 0.006806, 0.009238" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.020274, 0.019883, 0.020035, 0.021039, 0.023104" \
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
            "-0.007718, -0.007908, -0.00795, -0.007961, -0.007965" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007945, 0.007967, 0.007974, 0.007975, 0.007975" \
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
            "0.141, 0.341" \
          );
        }
        fall_constraint ("constraint_2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          values ( \
            "0.148, 0.364" \
          );
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002135;
      rise_capacitance : 0.002135;
      fall_capacitance : 0.002133;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00204, 0.001827, 0.001691, 0.002017, 0.003135" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008561, 0.008322, 0.008209, 0.008468, 0.009476" \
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
            "0.052, 0.042", \
            "0.057, 0.055" \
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
            "0.133, 0.213", \
            "0.27, 0.33" \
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
            "0.068, 0.081", \
            "0.195, 0.202" \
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
            "-0.067, -0.115", \
            "-0.135, -0.191" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.064926;
      power_down_function : "(!VPWR + VGND)";
      max_transition : 0.6;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 4.2" \
          );
          index_2 ( \
            "0.000649, 0.0026, 0.00779, 0.0227, 0.0649" \
          );
          values ( \
            "0.013918, 0.017375, 0.026231, 0.050455, 0.116764", \
            "0.013661, 0.017077, 0.02591, 0.050347, 0.117177", \
            "0.013127, 0.016456, 0.02521, 0.049875, 0.117805", \
            "0.013922, 0.017103, 0.025619, 0.050111, 0.119029", \
            "0.027772, 0.030921, 0.039457, 0.064111, 0.133787" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 4.2" \
          );
          index_2 ( \
            "0.000649, 0.0026, 0.00779, 0.0227, 0.0649" \
          );
          values ( \
            "0.025782, 0.022916, 0.014951, -0.008684, -0.07664", \
            "0.025412, 0.022538, 0.014579, -0.009062, -0.076998", \
            "0.025988, 0.023114, 0.015169, -0.008481, -0.076428", \
            "0.035724, 0.032813, 0.024807, 0.001065, -0.066978", \
            "0.101248, 0.098253, 0.090201, 0.066486, -0.00152" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 4.2" \
          );
          index_2 ( \
            "0.000649, 0.0026, 0.00779, 0.0227, 0.0649" \
          );
          values ( \
            "0.082683, 0.096263, 0.129263, 0.218483, 0.466863", \
            "0.092573, 0.106063, 0.138983, 0.228433, 0.477013", \
            "0.116767, 0.130147, 0.162877, 0.252627, 0.501947", \
            "0.173347, 0.188387, 0.222067, 0.311367, 0.561217", \
            "0.109467, 0.135957, 0.191297, 0.301177, 0.554417" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 4.2" \
          );
          index_2 ( \
            "0.000649, 0.0026, 0.00779, 0.0227, 0.0649" \
          );
          values ( \
            "0.145223, 0.154073, 0.172943, 0.217003, 0.330263", \
            "0.155753, 0.164683, 0.183733, 0.228023, 0.341503", \
            "0.177597, 0.186557, 0.205707, 0.250127, 0.363797", \
            "0.266147, 0.274997, 0.293897, 0.337937, 0.451197", \
            "0.678187, 0.687197, 0.706437, 0.751027, 0.864727" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 4.2" \
          );
          index_2 ( \
            "0.000649, 0.0026, 0.00779, 0.0227, 0.0649" \
          );
          values ( \
            "0.0408, 0.05686, 0.10081, 0.23017, 0.59901", \
            "0.04093, 0.05701, 0.10091, 0.23019, 0.599", \
            "0.04248, 0.05807, 0.10136, 0.23026, 0.59901", \
            "0.05598, 0.06898, 0.10725, 0.2318, 0.59972", \
            "0.10257, 0.12167, 0.16284, 0.2675, 0.60782" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 4.2" \
          );
          index_2 ( \
            "0.000649, 0.0026, 0.00779, 0.0227, 0.0649" \
          );
          values ( \
            "0.0263, 0.0334, 0.05097, 0.10055, 0.24589", \
            "0.02675, 0.03387, 0.05148, 0.10112, 0.24639", \
            "0.02701, 0.03413, 0.05177, 0.1015, 0.2468", \
            "0.02628, 0.03337, 0.05092, 0.10053, 0.24653", \
            "0.02831, 0.03491, 0.05244, 0.10148, 0.24627" \
          );
        }
      }
    }
  }
}
