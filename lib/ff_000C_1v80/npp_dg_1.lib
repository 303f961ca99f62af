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
    area : 22.5216;
    cell_leakage_power : 1.17782;
    leakage_power () {
      value : 1.33236;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98356;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.34454;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.024251;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.34454;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.024251;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.34481;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.024251;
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
      capacitance : 0.000783;
      rise_capacitance : 0.000666;
      fall_capacitance : 0.000783;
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
            "-0.016, -0.026", \
            "-0.005, 0.006" \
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
            "0.097, 0.289", \
            "0.143, 0.314" \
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
            "0.091, 0.153", \
            "0.268, 0.298" \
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
            "-0.047, -0.087", \
            "-0.073, -0.113" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000914;
      rise_capacitance : 0.000814;
      fall_capacitance : 0.000914;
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
            "-0.015, -0.026", \
            "-0.005, 0.006" \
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
            "0.098, 0.289", \
            "0.143, 0.314" \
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
            "0.092, 0.153", \
            "0.268, 0.298" \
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
            "-0.047, -0.086", \
            "-0.072, -0.112" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003707;
      rise_capacitance : 0.003707;
      fall_capacitance : 0.00366;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "A_N|B_N";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.042562, 0.041445, 0.042611, 0.048431, 0.058402" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.03431, 0.033865, 0.033632, 0.033918, 0.035339" \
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
            "-0.003023, -0.003023, -0.003023, -0.003022, -0.00302" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.004225, 0.003894, 0.003616, 0.00349, 0.00343" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.130467;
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
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.046072, 0.052355, 0.069128, 0.117425, 0.253707", \
            "0.046027, 0.052297, 0.069085, 0.117438, 0.253766", \
            "0.047309, 0.053631, 0.070527, 0.118994, 0.255403", \
            "0.05243, 0.058724, 0.075594, 0.12406, 0.260457", \
            "0.061174, 0.067368, 0.084113, 0.132445, 0.268752" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.008576, 0.002105, -0.015022, -0.063772, -0.200431", \
            "0.008577, 0.002104, -0.015021, -0.063771, -0.200433", \
            "0.008578, 0.002106, -0.015024, -0.063772, -0.200428", \
            "0.008581, 0.002108, -0.015018, -0.063768, -0.200428", \
            "0.008581, 0.00211, -0.015018, -0.063768, -0.200427" \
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
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.048276, 0.054799, 0.072038, 0.120824, 0.256956", \
            "0.048879, 0.055393, 0.072633, 0.121461, 0.25767", \
            "0.052351, 0.058797, 0.075979, 0.124859, 0.26125", \
            "0.060046, 0.06634, 0.083306, 0.132047, 0.268595", \
            "0.071715, 0.077831, 0.094491, 0.142875, 0.279347" \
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
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.048154, 0.054676, 0.071916, 0.120703, 0.256837", \
            "0.048751, 0.055267, 0.072506, 0.121335, 0.257539", \
            "0.052217, 0.058663, 0.075846, 0.124727, 0.26112", \
            "0.05991, 0.066203, 0.083169, 0.131908, 0.268458", \
            "0.071577, 0.077694, 0.094352, 0.142736, 0.279208" \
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
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.09212, 0.102389, 0.127787, 0.196418, 0.388447", \
            "0.09928, 0.109537, 0.134978, 0.203674, 0.395751", \
            "0.117194, 0.127649, 0.153331, 0.222208, 0.414392", \
            "0.145793, 0.15692, 0.183411, 0.25255, 0.444747", \
            "0.173695, 0.1857, 0.213139, 0.282734, 0.47498" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.033928, 0.046735, 0.080702, 0.176798, 0.444843", \
            "0.044322, 0.057133, 0.091145, 0.187277, 0.455323", \
            "0.067331, 0.083719, 0.118855, 0.21481, 0.482807", \
            "0.090591, 0.1169, 0.170577, 0.276857, 0.544187", \
            "0.101187, 0.139707, 0.217167, 0.365947, 0.647067" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.041766, 0.053979, 0.086629, 0.183659, 0.464535", \
            "0.041917, 0.054121, 0.086674, 0.183653, 0.464301", \
            "0.043092, 0.055104, 0.087096, 0.183728, 0.464283", \
            "0.045526, 0.056746, 0.087702, 0.183545, 0.4643", \
            "0.052114, 0.062129, 0.09056, 0.183553, 0.463583" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.037916, 0.054529, 0.099076, 0.226308, 0.58269", \
            "0.038607, 0.054692, 0.099207, 0.226371, 0.582783", \
            "0.05407, 0.066215, 0.103243, 0.226406, 0.58278", \
            "0.087265, 0.103738, 0.140401, 0.240398, 0.58255", \
            "0.13146, 0.15367, 0.20123, 0.304, 0.59799" \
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
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.086655, 0.097214, 0.123142, 0.192351, 0.384216", \
            "0.096025, 0.106579, 0.132517, 0.201782, 0.393743", \
            "0.122394, 0.132907, 0.158816, 0.228128, 0.4203", \
            "0.16306, 0.173851, 0.200014, 0.269487, 0.46172", \
            "0.20641, 0.21769, 0.24419, 0.31325, 0.50567" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.041492, 0.053665, 0.086266, 0.18351, 0.464361", \
            "0.04155, 0.053691, 0.086292, 0.183505, 0.464485", \
            "0.042523, 0.054344, 0.086585, 0.183598, 0.464395", \
            "0.04792, 0.05863, 0.08913, 0.184483, 0.464409", \
            "0.0556, 0.06504, 0.09273, 0.18552, 0.46499" \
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
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.086718, 0.097275, 0.123199, 0.192402, 0.384254", \
            "0.096077, 0.106632, 0.132569, 0.201835, 0.393774", \
            "0.12245, 0.132957, 0.158863, 0.228181, 0.420356", \
            "0.163099, 0.173897, 0.200059, 0.269535, 0.46178", \
            "0.20646, 0.21774, 0.24424, 0.3133, 0.50572" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0013, 0.00522, 0.0157, 0.0457, 0.13" \
          );
          values ( \
            "0.041503, 0.053661, 0.086296, 0.183473, 0.464338", \
            "0.041535, 0.05368, 0.086289, 0.183473, 0.464333", \
            "0.042513, 0.054361, 0.086576, 0.183553, 0.464314", \
            "0.047926, 0.058629, 0.089117, 0.184408, 0.46447", \
            "0.05561, 0.06505, 0.09272, 0.1856, 0.46517" \
          );
        }
      }
    }
  }
}
