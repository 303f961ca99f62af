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
    cell_leakage_power : 1.52245;
    leakage_power () {
      value : 1.34475;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 6.63457;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.35605;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.044032;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.35605;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.044032;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.35605;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.044032;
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
      capacitance : 0.001285;
      rise_capacitance : 0.001285;
      fall_capacitance : 0.001252;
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
            "-0.011, -0.115", \
            "0.046, -0.176" \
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
            "0.102, 0.293", \
            "0.153, 0.328" \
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
            "0.097, 0.171", \
            "0.282, 0.31" \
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
            "-0.058, -0.112", \
            "-0.102, -0.156" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001398;
      rise_capacitance : 0.001398;
      fall_capacitance : 0.00137;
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
            "-0.01, -0.115", \
            "0.045, -0.176" \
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
            "0.103, 0.293", \
            "0.153, 0.328" \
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
            "0.098, 0.171", \
            "0.282, 0.31" \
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
            "-0.059, -0.112", \
            "-0.102, -0.156" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005288;
      rise_capacitance : 0.005117;
      fall_capacitance : 0.005288;
      clock : "true";
      min_pulse_width_high : 0.421;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A_N|B_N";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.077051, 0.07632, 0.084148, 0.101896, 0.124635" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.04069, 0.039304, 0.038469, 0.038883, 0.040957" \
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
            "-0.007635, -0.007634, -0.007634, -0.007631, -0.007621" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.008591, 0.007745, 0.007181, 0.006947, 0.006845" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.096586;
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.070177, 0.074832, 0.087236, 0.122783, 0.22387", \
            "0.070238, 0.074865, 0.087229, 0.122761, 0.223911", \
            "0.073307, 0.077917, 0.09028, 0.125911, 0.227194", \
            "0.083578, 0.088067, 0.100222, 0.135566, 0.236596", \
            "0.100217, 0.104556, 0.116381, 0.151145, 0.251552" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.02437, 0.01956, 0.006828, -0.029364, -0.131281", \
            "0.024409, 0.019589, 0.006849, -0.029351, -0.131274", \
            "0.024478, 0.01965, 0.006894, -0.029323, -0.131262", \
            "0.024566, 0.019733, 0.006961, -0.029277, -0.131238", \
            "0.024654, 0.019811, 0.007038, -0.029222, -0.1312" \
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.073278, 0.078071, 0.090844, 0.127249, 0.229367", \
            "0.073967, 0.078747, 0.091502, 0.12789, 0.230062", \
            "0.078536, 0.083229, 0.095826, 0.132035, 0.234201", \
            "0.089927, 0.094439, 0.106649, 0.142227, 0.243877", \
            "0.10684, 0.111171, 0.122973, 0.157744, 0.258408" \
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.073151, 0.07794, 0.090715, 0.127118, 0.229237", \
            "0.073839, 0.078617, 0.091374, 0.127766, 0.229932", \
            "0.078409, 0.083102, 0.0957, 0.131907, 0.234075", \
            "0.089805, 0.094317, 0.106529, 0.142103, 0.243755", \
            "0.106722, 0.111053, 0.122857, 0.157625, 0.25829" \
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.091996, 0.096189, 0.106621, 0.133909, 0.205918", \
            "0.098483, 0.102654, 0.113074, 0.140367, 0.212414", \
            "0.119123, 0.123358, 0.133888, 0.161337, 0.233485", \
            "0.153298, 0.157728, 0.168632, 0.196529, 0.268867", \
            "0.188437, 0.193158, 0.204493, 0.232769, 0.305114" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.023032, 0.027066, 0.037791, 0.068105, 0.152276", \
            "0.031469, 0.035568, 0.046269, 0.076649, 0.160925", \
            "0.040663, 0.047713, 0.063853, 0.099148, 0.183291", \
            "0.034818, 0.046244, 0.072153, 0.127766, 0.233367", \
            "0.000617, 0.017407, 0.055217, 0.135347, 0.284727" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.039071, 0.043594, 0.055518, 0.089507, 0.190276", \
            "0.03918, 0.04371, 0.055611, 0.089562, 0.190299", \
            "0.040637, 0.045124, 0.056654, 0.089987, 0.190388", \
            "0.042438, 0.046763, 0.058092, 0.091041, 0.190925", \
            "0.047501, 0.051541, 0.062012, 0.092708, 0.19071" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.026945, 0.032208, 0.046248, 0.086319, 0.198878", \
            "0.02973, 0.034208, 0.046973, 0.086489, 0.199088", \
            "0.04723, 0.051976, 0.063487, 0.094634, 0.199225", \
            "0.077492, 0.084106, 0.099906, 0.136815, 0.224036", \
            "0.11785, 0.12665, 0.14768, 0.19609, 0.29807" \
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.094898, 0.099161, 0.109812, 0.137584, 0.2102", \
            "0.104598, 0.108856, 0.119504, 0.147274, 0.219925", \
            "0.132264, 0.136478, 0.147043, 0.17472, 0.247364", \
            "0.180812, 0.185195, 0.196021, 0.223875, 0.296304", \
            "0.2347, 0.23943, 0.25085, 0.27933, 0.35163" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.038898, 0.043389, 0.055194, 0.08916, 0.190172", \
            "0.038898, 0.04341, 0.055211, 0.089171, 0.190166", \
            "0.039376, 0.043851, 0.055577, 0.089335, 0.190201", \
            "0.044897, 0.049051, 0.059941, 0.091876, 0.190795", \
            "0.0518, 0.05593, 0.06642, 0.09643, 0.19246" \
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
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.09486, 0.099116, 0.109767, 0.137541, 0.21016", \
            "0.104563, 0.108811, 0.119458, 0.147232, 0.219881", \
            "0.132218, 0.136435, 0.147002, 0.17468, 0.247325", \
            "0.180767, 0.185154, 0.195984, 0.223835, 0.296271", \
            "0.23466, 0.23939, 0.25081, 0.27929, 0.35159" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000966, 0.00386, 0.0116, 0.0338, 0.0966" \
          );
          values ( \
            "0.038894, 0.0434, 0.055222, 0.089163, 0.190175", \
            "0.03891, 0.043416, 0.055235, 0.089189, 0.190173", \
            "0.039385, 0.043852, 0.055582, 0.089347, 0.190204", \
            "0.044899, 0.049055, 0.05991, 0.091881, 0.190825", \
            "0.0518, 0.05594, 0.06642, 0.09644, 0.19247" \
          );
        }
      }
    }
  }
}
