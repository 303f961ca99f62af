library ("npp_dg_1__ss_075C_1v80") {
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
  cell ("npp_dg_1") {
    area : 28.152;
    cell_leakage_power : 1.07303;
    leakage_power () {
      value : 1.21111;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.61282;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.035188;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.035188;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.21826;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.035188;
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
      capacitance : 0.001123;
      rise_capacitance : 0.001123;
      fall_capacitance : 0.001092;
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
            "-0.009, -0.02", \
            "-0.03, -0.062" \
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
            "0.216, 0.374", \
            "0.334, 0.484" \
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
            "0.231, 0.323", \
            "0.379, 0.465" \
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
            "-0.144, -0.235", \
            "-0.279, -0.368" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001242;
      rise_capacitance : 0.001242;
      fall_capacitance : 0.001215;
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
            "-0.008, -0.018", \
            "-0.031, -0.062" \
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
            "0.217, 0.374", \
            "0.334, 0.484" \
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
            "0.23, 0.323", \
            "0.379, 0.465" \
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
            "-0.145, -0.235", \
            "-0.279, -0.368" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004728;
      rise_capacitance : 0.004671;
      fall_capacitance : 0.004728;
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
            "0.081248, 0.080252, 0.084502, 0.103243, 0.127021" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037292, 0.036819, 0.036208, 0.035766, 0.03594" \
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
            "-0.002867, -0.002866, -0.002864, -0.002859, -0.002856" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007807, 0.007277, 0.006644, 0.006291, 0.006136" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.039938;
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
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.069526, 0.071663, 0.077054, 0.091987, 0.133508", \
            "0.069955, 0.071913, 0.07708, 0.091857, 0.133332", \
            "0.072208, 0.074131, 0.079223, 0.093927, 0.135362", \
            "0.082426, 0.084329, 0.089396, 0.104086, 0.145564", \
            "0.101775, 0.103658, 0.10867, 0.123255, 0.164637" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.022708, 0.02071, 0.015475, 0.000423, -0.041692", \
            "0.022741, 0.020761, 0.015512, 0.000441, -0.041687", \
            "0.022801, 0.020814, 0.01556, 0.000474, -0.041669", \
            "0.022873, 0.020884, 0.015623, 0.000524, -0.041637", \
            "0.022942, 0.02095, 0.015686, 0.000579, -0.041594" \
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
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.072523, 0.074694, 0.080191, 0.095477, 0.137814", \
            "0.073352, 0.075351, 0.08063, 0.095763, 0.138071", \
            "0.075362, 0.077326, 0.082543, 0.097609, 0.139887", \
            "0.083249, 0.085188, 0.09035, 0.105298, 0.147446", \
            "0.097499, 0.099405, 0.104492, 0.119277, 0.161167" \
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
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.072393, 0.074563, 0.08006, 0.095346, 0.137688", \
            "0.073222, 0.075221, 0.080498, 0.095637, 0.137942", \
            "0.075236, 0.077201, 0.082419, 0.097485, 0.139761", \
            "0.08313, 0.085068, 0.09023, 0.10518, 0.147329", \
            "0.097381, 0.099287, 0.104375, 0.11916, 0.161046" \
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
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.221926, 0.225814, 0.235766, 0.26238, 0.331057", \
            "0.231079, 0.234953, 0.244901, 0.271513, 0.340205", \
            "0.263483, 0.267346, 0.277242, 0.303864, 0.372551", \
            "0.35226, 0.356127, 0.366049, 0.392733, 0.461549", \
            "0.50045, 0.50438, 0.51439, 0.54118, 0.60999" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.03859, 0.041833, 0.050369, 0.074603, 0.141446", \
            "0.049654, 0.052902, 0.06145, 0.085757, 0.152746", \
            "0.076348, 0.080417, 0.090339, 0.115012, 0.181931", \
            "0.107978, 0.114594, 0.130623, 0.168847, 0.247517", \
            "0.129597, 0.139417, 0.163087, 0.218977, 0.331937" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.080542, 0.084677, 0.095588, 0.127327, 0.219566", \
            "0.080577, 0.084713, 0.095643, 0.127374, 0.21956", \
            "0.080752, 0.08491, 0.095841, 0.127498, 0.219629", \
            "0.08174, 0.085811, 0.096625, 0.127998, 0.21984", \
            "0.0841, 0.0881, 0.09862, 0.12947, 0.22061" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.048933, 0.053114, 0.06417, 0.095884, 0.184855", \
            "0.049205, 0.05328, 0.064338, 0.096216, 0.185073", \
            "0.062412, 0.065383, 0.073669, 0.100384, 0.185078", \
            "0.098237, 0.102, 0.111599, 0.13695, 0.204383", \
            "0.14718, 0.15202, 0.16426, 0.1963, 0.27054" \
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
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.222433, 0.226355, 0.236437, 0.263494, 0.333174", \
            "0.231832, 0.235756, 0.245851, 0.272889, 0.34261", \
            "0.257656, 0.261568, 0.271656, 0.298697, 0.368446", \
            "0.32413, 0.32803, 0.33805, 0.365, 0.43463", \
            "0.4313, 0.43525, 0.44533, 0.47239, 0.54192" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.080322, 0.084427, 0.095263, 0.126895, 0.219089", \
            "0.080328, 0.084432, 0.095272, 0.126881, 0.219089", \
            "0.080346, 0.08448, 0.095327, 0.126933, 0.219153", \
            "0.08078, 0.084836, 0.095708, 0.127214, 0.2193", \
            "0.08399, 0.08802, 0.09855, 0.12943, 0.22034" \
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
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.222392, 0.226313, 0.236397, 0.263449, 0.333151", \
            "0.23177, 0.235689, 0.245782, 0.272847, 0.342558", \
            "0.257591, 0.261515, 0.271583, 0.298643, 0.368398", \
            "0.3241, 0.32801, 0.33801, 0.36497, 0.4346", \
            "0.43126, 0.43521, 0.44529, 0.47235, 0.54189" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000399, 0.0016, 0.00479, 0.014, 0.0399" \
          );
          values ( \
            "0.080328, 0.084396, 0.095268, 0.126876, 0.219165", \
            "0.080333, 0.084401, 0.095277, 0.12686, 0.219089", \
            "0.080373, 0.084467, 0.095346, 0.126924, 0.219179", \
            "0.080766, 0.084858, 0.095714, 0.12722, 0.2193", \
            "0.084, 0.08802, 0.09856, 0.12945, 0.22038" \
          );
        }
      }
    }
  }
}
