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
    cell_leakage_power : 1.18265;
    leakage_power () {
      value : 1.33549;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98356;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.34767;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032949;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.34767;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032949;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.34794;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032949;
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
      rise_capacitance : 0.00068;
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
            "-0.02, -0.061", \
            "-0.005, -0.002" \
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
            "0.116, 0.298", \
            "0.167, 0.33" \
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
            "0.11, 0.186", \
            "0.27, 0.303" \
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
            "-0.057, -0.109", \
            "-0.091, -0.136" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.000914;
      rise_capacitance : 0.000809;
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
            "-0.019, -0.061", \
            "-0.005, -0.002" \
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
            "0.117, 0.298", \
            "0.167, 0.33" \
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
            "0.111, 0.186", \
            "0.27, 0.303" \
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
            "-0.056, -0.109", \
            "-0.091, -0.136" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005082;
      rise_capacitance : 0.005082;
      fall_capacitance : 0.005026;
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
            "0.062629, 0.060014, 0.059479, 0.065371, 0.076667" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.041617, 0.041016, 0.040622, 0.040783, 0.042066" \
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
            "-0.003678, -0.003677, -0.003675, -0.003677, -0.003675" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006071, 0.005374, 0.004818, 0.004565, 0.004449" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.073687;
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.061723, 0.065298, 0.074751, 0.10186, 0.178718", \
            "0.061584, 0.065127, 0.074533, 0.101621, 0.178545", \
            "0.062164, 0.065712, 0.075163, 0.1024, 0.179553", \
            "0.066837, 0.070376, 0.079822, 0.107087, 0.184291", \
            "0.075619, 0.079115, 0.088475, 0.115608, 0.192685" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.019444, 0.015805, 0.006154, -0.021497, -0.099272", \
            "0.019447, 0.015806, 0.006156, -0.021496, -0.099272", \
            "0.01945, 0.015808, 0.006155, -0.021495, -0.099272", \
            "0.019452, 0.015809, 0.006157, -0.021494, -0.099272", \
            "0.019455, 0.015813, 0.006159, -0.021492, -0.099267" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064055, 0.067739, 0.07749, 0.105337, 0.183232", \
            "0.064614, 0.068278, 0.078013, 0.105845, 0.183778", \
            "0.068038, 0.071667, 0.08132, 0.109066, 0.18703", \
            "0.076067, 0.079621, 0.089118, 0.116599, 0.194355", \
            "0.088211, 0.091685, 0.101011, 0.12814, 0.20546" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.063936, 0.067619, 0.077368, 0.105217, 0.18311", \
            "0.064489, 0.068157, 0.077886, 0.10572, 0.183652", \
            "0.067907, 0.071537, 0.081188, 0.108933, 0.186899", \
            "0.075931, 0.079486, 0.088981, 0.116462, 0.194218", \
            "0.088072, 0.091547, 0.100874, 0.128003, 0.20532" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.124423, 0.129871, 0.143901, 0.182737, 0.291219", \
            "0.131419, 0.136843, 0.150856, 0.18968, 0.29825", \
            "0.148983, 0.154447, 0.168572, 0.207635, 0.316481", \
            "0.180304, 0.185986, 0.200478, 0.239803, 0.348791", \
            "0.212531, 0.218399, 0.233253, 0.273096, 0.382334" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.027741, 0.031307, 0.04074, 0.067682, 0.143459", \
            "0.038208, 0.041776, 0.051215, 0.078175, 0.15403", \
            "0.05848, 0.063931, 0.076762, 0.106151, 0.181807", \
            "0.07654, 0.085395, 0.106088, 0.152655, 0.244297", \
            "0.080637, 0.093757, 0.124167, 0.191697, 0.322057" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064463, 0.07136, 0.089801, 0.14409, 0.30205", \
            "0.064588, 0.071465, 0.089917, 0.144162, 0.302058", \
            "0.065629, 0.072359, 0.090485, 0.144421, 0.302068", \
            "0.065418, 0.072088, 0.090079, 0.143826, 0.301549", \
            "0.068563, 0.074781, 0.091663, 0.143395, 0.299918" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.032282, 0.036958, 0.049406, 0.085326, 0.187061", \
            "0.033834, 0.038036, 0.049742, 0.085494, 0.18723", \
            "0.050977, 0.054718, 0.063763, 0.092088, 0.187324", \
            "0.083743, 0.088909, 0.10149, 0.132252, 0.208961", \
            "0.12757, 0.1345, 0.1513, 0.19171, 0.27848" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.118106, 0.123699, 0.138081, 0.177789, 0.287549", \
            "0.127353, 0.132906, 0.147288, 0.187002, 0.296823", \
            "0.15423, 0.15977, 0.174087, 0.213706, 0.32356", \
            "0.199352, 0.2049, 0.219192, 0.258704, 0.36822", \
            "0.24802, 0.25361, 0.2679, 0.30707, 0.41614" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064292, 0.071153, 0.089581, 0.143833, 0.301959", \
            "0.064313, 0.071157, 0.089571, 0.143849, 0.301872", \
            "0.064631, 0.07147, 0.089822, 0.144006, 0.301992", \
            "0.067834, 0.074396, 0.092137, 0.14524, 0.302251", \
            "0.07277, 0.07883, 0.09552, 0.14712, 0.30309" \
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
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.118161, 0.123745, 0.138131, 0.177843, 0.287606", \
            "0.127384, 0.132974, 0.147348, 0.187051, 0.296874", \
            "0.154292, 0.159818, 0.174129, 0.213753, 0.323611", \
            "0.199399, 0.204948, 0.219229, 0.258748, 0.36827", \
            "0.24807, 0.25367, 0.26795, 0.30712, 0.41619" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000737, 0.00295, 0.00884, 0.0258, 0.0737" \
          );
          values ( \
            "0.064274, 0.071146, 0.089574, 0.143883, 0.301969", \
            "0.064299, 0.07117, 0.089598, 0.143877, 0.30196", \
            "0.064634, 0.071465, 0.089814, 0.143975, 0.301992", \
            "0.067833, 0.074397, 0.092126, 0.145267, 0.302245", \
            "0.07279, 0.07886, 0.09551, 0.14709, 0.30314" \
          );
        }
      }
    }
  }
}
