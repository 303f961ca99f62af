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
      capacitance : 0.005616;
      rise_capacitance : 0.005616;
      fall_capacitance : 0.005582;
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
            "0.007303, 0.006506, 0.005995, 0.006808, 0.009235" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.020311, 0.019894, 0.020038, 0.021045, 0.023118" \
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
            "-0.007715, -0.007907, -0.00795, -0.007961, -0.007959" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007979, 0.007975, 0.007974, 0.007975, 0.007963" \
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
            "0.141, 0.337" \
          );
        }
        fall_constraint ("constraint_2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          values ( \
            "0.148, 0.365" \
          );
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002138;
      rise_capacitance : 0.002138;
      fall_capacitance : 0.002135;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.002041, 0.001824, 0.001692, 0.002019, 0.003136" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008572, 0.008324, 0.008206, 0.008473, 0.00948" \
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
            "0.044, 0.037", \
            "0.057, 0.052" \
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
            "0.132, 0.212", \
            "0.267, 0.322" \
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
            "0.066, 0.08", \
            "0.182, 0.19" \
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
            "-0.07, -0.116", \
            "-0.153, -0.198" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.064892;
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
            "0.013924, 0.017379, 0.026236, 0.050439, 0.116757", \
            "0.013665, 0.017081, 0.025911, 0.050312, 0.117168", \
            "0.013132, 0.016458, 0.025211, 0.049855, 0.117797", \
            "0.01393, 0.017111, 0.025626, 0.050115, 0.11902", \
            "0.027799, 0.03094, 0.039469, 0.064126, 0.1338" \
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
            "0.025794, 0.022927, 0.014959, -0.008684, -0.076628", \
            "0.025421, 0.022552, 0.014591, -0.009066, -0.076996", \
            "0.025984, 0.023118, 0.015177, -0.008473, -0.076423", \
            "0.035726, 0.032813, 0.024808, 0.001071, -0.066986", \
            "0.101224, 0.098277, 0.090214, 0.066513, -0.001491" \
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
            "0.082713, 0.096303, 0.129283, 0.218573, 0.466923", \
            "0.092593, 0.106083, 0.138993, 0.228503, 0.477073", \
            "0.116777, 0.130157, 0.162897, 0.252647, 0.502027", \
            "0.173357, 0.188407, 0.222107, 0.311407, 0.561247", \
            "0.109487, 0.135967, 0.191267, 0.301227, 0.554437" \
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
            "0.145233, 0.154083, 0.172953, 0.217023, 0.330283", \
            "0.155753, 0.164683, 0.183743, 0.228033, 0.341503", \
            "0.177587, 0.186547, 0.205707, 0.250127, 0.363787", \
            "0.266147, 0.274987, 0.293907, 0.337937, 0.451207", \
            "0.677917, 0.686907, 0.706147, 0.750737, 0.864497" \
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
            "0.04088, 0.057, 0.10108, 0.23031, 0.59931", \
            "0.04098, 0.05719, 0.10093, 0.23063, 0.59925", \
            "0.04261, 0.05818, 0.1015, 0.23047, 0.59923", \
            "0.05611, 0.06915, 0.10734, 0.23233, 0.59997", \
            "0.10246, 0.12174, 0.16298, 0.26813, 0.60819" \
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
            "0.02636, 0.03343, 0.05104, 0.10068, 0.24613", \
            "0.02677, 0.03391, 0.05153, 0.10125, 0.24667", \
            "0.02705, 0.03416, 0.05182, 0.10158, 0.24701", \
            "0.02625, 0.03337, 0.05097, 0.10064, 0.24671", \
            "0.02738, 0.03447, 0.05192, 0.10143, 0.24643" \
          );
        }
      }
    }
  }
}
