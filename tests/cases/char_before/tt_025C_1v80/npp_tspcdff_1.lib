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
      fall_capacitance : 0.005507;
      clock : "true";
      max_transition : 7;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "!D&!Q";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.00729, 0.006581, 0.005806, 0.006029, 0.007288" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.020556, 0.020143, 0.020096, 0.02063, 0.021865" \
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
            "-0.007658, -0.007811, -0.007843, -0.007852, -0.007856" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007821, 0.007848, 0.007859, 0.007861, 0.007862" \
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
            "0.171, 0.403" \
          );
        }
        fall_constraint ("constraint_2") {
          index_1 ( \
            "0.04, 0.6" \
          );
          values ( \
            "0.177, 0.419" \
          );
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002106;
      rise_capacitance : 0.002106;
      fall_capacitance : 0.002105;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.002154, 0.001947, 0.001756, 0.001818, 0.002348" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008665, 0.008425, 0.008292, 0.008327, 0.008784" \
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
            "0.056, 0.088", \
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
            "0.157, 0.242", \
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
            "0.085, 0.076", \
            "0.225, 0.221" \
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
            "-0.079, -0.136", \
            "-0.188, -0.228" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.058852;
      power_down_function : "(!VPWR + VGND)";
      max_transition : 0.6;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.014075, 0.017201, 0.02524, 0.046976, 0.105731", \
            "0.013856, 0.016961, 0.025011, 0.047077, 0.106509", \
            "0.013356, 0.016387, 0.024369, 0.046768, 0.107736", \
            "0.013368, 0.016276, 0.024068, 0.046393, 0.108994", \
            "0.029709, 0.032555, 0.040265, 0.062591, 0.125818" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.026674, 0.024166, 0.017046, -0.004333, -0.065887", \
            "0.026558, 0.023997, 0.016836, -0.004548, -0.066122", \
            "0.026913, 0.024331, 0.017166, -0.004232, -0.065811", \
            "0.035307, 0.032697, 0.025487, 0.004006, -0.057686", \
            "0.12951, 0.126811, 0.119531, 0.098059, 0.036412" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.100003, 0.113873, 0.147313, 0.236403, 0.482993", \
            "0.110533, 0.124363, 0.157793, 0.247103, 0.493823", \
            "0.138137, 0.151797, 0.185047, 0.274687, 0.522147", \
            "0.221267, 0.236227, 0.270537, 0.360357, 0.608847", \
            "0.196613, 0.227503, 0.292173, 0.417583, 0.676153" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.181223, 0.191013, 0.212253, 0.262053, 0.389503", \
            "0.193093, 0.202983, 0.224443, 0.274523, 0.402283", \
            "0.217937, 0.227857, 0.249437, 0.299727, 0.427757", \
            "0.324437, 0.334247, 0.355547, 0.405317, 0.533147", \
            "1.19566, 1.20574, 1.22738, 1.27784, 1.40588" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.04595, 0.06182, 0.10518, 0.23321, 0.59953", \
            "0.04608, 0.06197, 0.10528, 0.23324, 0.59954", \
            "0.04684, 0.06259, 0.10565, 0.23333, 0.59954", \
            "0.05889, 0.07236, 0.1114, 0.23527, 0.60037", \
            "0.12817, 0.14897, 0.19285, 0.29543, 0.61759" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.6, 7" \
          );
          index_2 ( \
            "0.000589, 0.00235, 0.00706, 0.0206, 0.0589" \
          );
          values ( \
            "0.03073, 0.03854, 0.05817, 0.11357, 0.27543", \
            "0.03129, 0.03914, 0.05884, 0.11433, 0.27613", \
            "0.03161, 0.03948, 0.05921, 0.11482, 0.27668", \
            "0.03086, 0.0387, 0.05831, 0.11398, 0.27681", \
            "0.03405, 0.04193, 0.06041, 0.11506, 0.27619" \
          );
        }
      }
    }
  }
}
