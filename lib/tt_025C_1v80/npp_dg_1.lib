library ("npp_dg_1__tt_025C_1v80") {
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
    cell_leakage_power : 0.491312;
    leakage_power () {
      value : 0.546968;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 1.61348;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.55762;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032325;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 0.55762;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.032325;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 0.557836;
      when : "A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.032325;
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
      rise_capacitance : 0.000671;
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
            "-0.025, -0.078", \
            "-0.027, -0.044" \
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
            "0.139, 0.314", \
            "0.201, 0.365" \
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
            "0.128, 0.218", \
            "0.285, 0.343" \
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
            "-0.07, -0.143", \
            "-0.122, -0.182" \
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
            "-0.026, -0.078", \
            "-0.027, -0.044" \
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
            "0.14, 0.314", \
            "0.201, 0.365" \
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
            "0.129, 0.218", \
            "0.285, 0.345" \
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
            "-0.069, -0.143", \
            "-0.122, -0.182" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.005007;
      rise_capacitance : 0.005007;
      fall_capacitance : 0.004951;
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
            "0.062688, 0.060569, 0.059213, 0.064, 0.073851" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.041305, 0.040784, 0.040317, 0.04018, 0.040513" \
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
            "-0.003632, -0.003633, -0.003634, -0.003635, -0.003634" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.006032, 0.00543, 0.004843, 0.004549, 0.004417" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.055682;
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.061889, 0.064605, 0.071777, 0.092294, 0.150337", \
            "0.061749, 0.064438, 0.071568, 0.092054, 0.15013", \
            "0.062015, 0.064698, 0.071831, 0.092391, 0.150636", \
            "0.065268, 0.067962, 0.075129, 0.09578, 0.154156", \
            "0.072073, 0.07475, 0.081888, 0.102501, 0.160857" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.020098, 0.017349, 0.010058, -0.010849, -0.069669", \
            "0.020107, 0.017355, 0.010063, -0.010851, -0.069669", \
            "0.020111, 0.01736, 0.010067, -0.01085, -0.069669", \
            "0.020115, 0.017361, 0.010066, -0.010848, -0.06967", \
            "0.020111, 0.01736, 0.010069, -0.010847, -0.069668" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.064216, 0.067013, 0.074411, 0.095524, 0.154544", \
            "0.064605, 0.067388, 0.074759, 0.095854, 0.154889", \
            "0.067065, 0.069824, 0.077152, 0.098194, 0.157269", \
            "0.073675, 0.076391, 0.083629, 0.104514, 0.163473", \
            "0.083634, 0.086304, 0.093437, 0.114108, 0.172793" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.064094, 0.066892, 0.074288, 0.095402, 0.154423", \
            "0.06448, 0.067262, 0.074634, 0.095729, 0.154763", \
            "0.066933, 0.069692, 0.077019, 0.098062, 0.157135", \
            "0.07354, 0.076253, 0.083492, 0.104379, 0.163334", \
            "0.083495, 0.086164, 0.093296, 0.113968, 0.172652" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.14601, 0.150427, 0.161805, 0.192934, 0.278034", \
            "0.15393, 0.15833, 0.169692, 0.20081, 0.285973", \
            "0.173954, 0.178383, 0.189811, 0.221096, 0.306499", \
            "0.214649, 0.21924, 0.230999, 0.262716, 0.348511", \
            "0.263254, 0.268065, 0.280284, 0.312788, 0.399176" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.033506, 0.036836, 0.045683, 0.070978, 0.141972", \
            "0.044453, 0.047796, 0.056649, 0.081978, 0.153075", \
            "0.069225, 0.073793, 0.084812, 0.111291, 0.182297", \
            "0.096398, 0.103856, 0.121714, 0.163406, 0.247817", \
            "0.112947, 0.123987, 0.150327, 0.211117, 0.331937" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.069858, 0.075304, 0.089783, 0.131965, 0.254969", \
            "0.069959, 0.075398, 0.089849, 0.132018, 0.254961", \
            "0.070683, 0.076054, 0.090373, 0.132315, 0.255036", \
            "0.071269, 0.076676, 0.090971, 0.132565, 0.255142", \
            "0.073357, 0.078474, 0.09206, 0.132522, 0.254026" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.040072, 0.044421, 0.056056, 0.089659, 0.184798", \
            "0.040782, 0.044883, 0.056195, 0.089853, 0.184928", \
            "0.05643, 0.059459, 0.0678, 0.095212, 0.185096", \
            "0.09095, 0.095294, 0.106118, 0.133635, 0.2052", \
            "0.1375, 0.14326, 0.15757, 0.19308, 0.27244" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.138109, 0.14263, 0.154273, 0.186127, 0.272443", \
            "0.147892, 0.152405, 0.164052, 0.195901, 0.282264", \
            "0.177131, 0.181631, 0.193253, 0.225073, 0.311503", \
            "0.234659, 0.239185, 0.250848, 0.282638, 0.3689", \
            "0.30284, 0.30744, 0.31919, 0.35103, 0.43723" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.069633, 0.07505, 0.089481, 0.131674, 0.254742", \
            "0.069652, 0.075076, 0.089495, 0.13165, 0.254722", \
            "0.069827, 0.075212, 0.089604, 0.131714, 0.254759", \
            "0.072453, 0.077665, 0.091649, 0.132969, 0.25505", \
            "0.07706, 0.082, 0.09532, 0.13553, 0.25647" \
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
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.138174, 0.142694, 0.154344, 0.186195, 0.272509", \
            "0.147957, 0.152471, 0.164116, 0.195967, 0.282327", \
            "0.177189, 0.181683, 0.19331, 0.22513, 0.31156", \
            "0.234719, 0.239238, 0.250906, 0.282695, 0.36895", \
            "0.3029, 0.30749, 0.31924, 0.35109, 0.43729" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000557, 0.00223, 0.00668, 0.0195, 0.0557" \
          );
          values ( \
            "0.069639, 0.075051, 0.089478, 0.13163, 0.254737", \
            "0.069658, 0.075072, 0.089476, 0.131629, 0.254792", \
            "0.069822, 0.07523, 0.089596, 0.131743, 0.254731", \
            "0.072454, 0.077672, 0.091661, 0.132961, 0.255086", \
            "0.07706, 0.08197, 0.09535, 0.13553, 0.25648" \
          );
        }
      }
    }
  }
}
