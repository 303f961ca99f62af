library ("npp_clkinv_2__tt_025C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_clkinv_2.spice";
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
  cell ("npp_clkinv_2") {
    area : 7.5072;
    cell_leakage_power : 0.536324;
    leakage_power () {
      value : 0.006875;
      when : "!A";
    }
    leakage_power () {
      value : 1.06577;
      when : "A";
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
    pin ("A") {
      direction : "input";
      capacitance : 0.005696;
      rise_capacitance : 0.005693;
      fall_capacitance : 0.005696;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.164094;
      power_down_function : "(!VPWR + VGND)";
      max_transition : 0.6;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00164, 0.00656, 0.0197, 0.0574, 0.164" \
          );
          values ( \
            "0.016775, 0.025416, 0.047152, 0.108442, 0.28118", \
            "0.016326, 0.024658, 0.046529, 0.108145, 0.281054", \
            "0.016936, 0.024811, 0.046204, 0.107725, 0.280816", \
            "0.019223, 0.026604, 0.04726, 0.107898, 0.280716", \
            "0.0237, 0.030477, 0.050338, 0.109784, 0.281418" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00164, 0.00656, 0.0197, 0.0574, 0.164" \
          );
          values ( \
            "-0.006666, -0.014081, -0.035035, -0.095978, -0.268621", \
            "-0.007603, -0.014933, -0.035537, -0.096192, -0.268704", \
            "-0.00776, -0.015503, -0.036206, -0.096594, -0.268877", \
            "-0.006251, -0.014886, -0.036308, -0.09697, -0.26913", \
            "-0.002232, -0.012143, -0.035034, -0.096664, -0.269162" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00164, 0.00656, 0.0197, 0.0574, 0.164" \
          );
          values ( \
            "0.016971, 0.029526, 0.06131, 0.150644, 0.402095", \
            "0.027614, 0.040663, 0.072384, 0.162071, 0.413835", \
            "0.042563, 0.065858, 0.104081, 0.193474, 0.445185", \
            "0.060095, 0.096735, 0.159291, 0.265801, 0.516647", \
            "0.07918, 0.127964, 0.216163, 0.370129, 0.63754" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00164, 0.00656, 0.0197, 0.0574, 0.164" \
          );
          values ( \
            "0.014003, 0.022673, 0.044544, 0.106446, 0.280689", \
            "0.022596, 0.033429, 0.055607, 0.117718, 0.292012", \
            "0.032483, 0.051902, 0.0844, 0.148005, 0.322355", \
            "0.040983, 0.071575, 0.123941, 0.214571, 0.391238", \
            "0.044326, 0.087179, 0.161231, 0.29095, 0.50722" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00164, 0.00656, 0.0197, 0.0574, 0.164" \
          );
          values ( \
            "0.013264, 0.030529, 0.07657, 0.208671, 0.581136", \
            "0.018641, 0.031946, 0.076631, 0.208802, 0.581231", \
            "0.03523, 0.051728, 0.085104, 0.208441, 0.580932", \
            "0.059534, 0.086804, 0.130298, 0.228067, 0.581143", \
            "0.090527, 0.128487, 0.193518, 0.300072, 0.599595" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00164, 0.00656, 0.0197, 0.0574, 0.164" \
          );
          values ( \
            "0.007999, 0.018614, 0.046932, 0.128332, 0.358034", \
            "0.012913, 0.020882, 0.04696, 0.128213, 0.357977", \
            "0.025312, 0.037731, 0.059317, 0.129314, 0.358025", \
            "0.045954, 0.065378, 0.098438, 0.159064, 0.359401", \
            "0.074991, 0.101404, 0.147526, 0.22926, 0.397891" \
          );
        }
      }
    }
  }
}
