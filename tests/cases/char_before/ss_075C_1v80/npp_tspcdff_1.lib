library ("npp_tspcdff_1__ss_075C_1v80") {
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
    cell_leakage_power : 1.24284;
    leakage_power () {
      value : 0.962395;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1.15804;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1.32396;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1.5196;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1.53752;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1.19032;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 1.56909;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 0.68179;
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
      capacitance : 0.005527;
      rise_capacitance : 0.005527;
      fall_capacitance : 0.005484;
      clock : "true";
      max_transition : 8.3;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "!D&!Q";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007521, 0.006981, 0.006059, 0.006122, 0.007231" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.020995, 0.020595, 0.020476, 0.020914, 0.022021" \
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
            "-0.007623, -0.007778, -0.007821, -0.007835, -0.00784" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007804, 0.007831, 0.007844, 0.007848, 0.007849" \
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
            "0.217, 0.489" \
          );
        }
        fall_constraint ("constraint_2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          values ( \
            "0.208, 0.445" \
          );
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002094;
      rise_capacitance : 0.002094;
      fall_capacitance : 0.002092;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.002307, 0.002102, 0.001897, 0.001901, 0.002304" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008855, 0.008624, 0.008471, 0.008454, 0.008757" \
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
            "0.069, 0.133", \
            "0.045, 0.07" \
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
            "0.182, 0.261", \
            "0.332, 0.379" \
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
            "0.107, 0.086", \
            "0.264, 0.244" \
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
            "-0.091, -0.144", \
            "-0.189, -0.245" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.052015;
      power_down_function : "(!VPWR + VGND)";
      max_transition : 0.6;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.3" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.01435, 0.017114, 0.02417, 0.042888, 0.092458", \
            "0.014152, 0.01691, 0.024036, 0.043266, 0.093782", \
            "0.013776, 0.016473, 0.023548, 0.043303, 0.096001", \
            "0.013713, 0.016299, 0.023202, 0.042963, 0.098241", \
            "0.033031, 0.035581, 0.042393, 0.062139, 0.118091" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.3" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.028002, 0.025936, 0.019892, 0.001238, -0.05294", \
            "0.02842, 0.026196, 0.019964, 0.001202, -0.053003", \
            "0.028925, 0.026629, 0.020321, 0.00151, -0.052713", \
            "0.036969, 0.034651, 0.028311, 0.009431, -0.044912", \
            "0.147258, 0.144831, 0.138396, 0.119491, 0.065184" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.3" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.124753, 0.139253, 0.173653, 0.263103, 0.507703", \
            "0.135303, 0.149803, 0.184243, 0.273893, 0.518593", \
            "0.163957, 0.178287, 0.212527, 0.302477, 0.547807", \
            "0.267817, 0.283287, 0.318807, 0.409637, 0.656407", \
            "0.39632, 0.42818, 0.49609, 0.62944, 0.89383" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.3" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.226063, 0.236883, 0.260703, 0.316783, 0.459523", \
            "0.239533, 0.250463, 0.274503, 0.330893, 0.473933", \
            "0.267087, 0.278057, 0.302237, 0.358897, 0.502267", \
            "0.390057, 0.400917, 0.424877, 0.481227, 0.624817", \
            "1.65822, 1.66941, 1.69373, 1.7506, 1.894" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.3" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.05381, 0.06958, 0.11203, 0.23749, 0.59864", \
            "0.05397, 0.06975, 0.11217, 0.23754, 0.59866", \
            "0.05446, 0.07025, 0.11256, 0.23768, 0.59867", \
            "0.06578, 0.07987, 0.11903, 0.24073, 0.59966", \
            "0.14601, 0.16736, 0.21331, 0.31617, 0.62724" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 8.3" \
          );
          index_2 ( \
            "0.00052, 0.00208, 0.00624, 0.0182, 0.052" \
          );
          values ( \
            "0.03742, 0.04622, 0.06831, 0.13072, 0.31263", \
            "0.03803, 0.04685, 0.06901, 0.13152, 0.31334", \
            "0.03844, 0.04729, 0.0695, 0.13215, 0.31401", \
            "0.03781, 0.04662, 0.06886, 0.13195, 0.31467", \
            "0.04149, 0.0504, 0.07148, 0.13277, 0.31346" \
          );
        }
      }
    }
  }
}
