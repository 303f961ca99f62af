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
      capacitance : 0.005695;
      rise_capacitance : 0.005694;
      fall_capacitance : 0.005695;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.164093;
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
            "0.016775, 0.025416, 0.047151, 0.108456, 0.28118", \
            "0.016328, 0.024657, 0.04653, 0.108131, 0.281054", \
            "0.016936, 0.024811, 0.046203, 0.107713, 0.280816", \
            "0.019222, 0.026604, 0.047261, 0.107946, 0.280716", \
            "0.0237, 0.030478, 0.050319, 0.109784, 0.281418" \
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
            "-0.006666, -0.014077, -0.035043, -0.095972, -0.268621", \
            "-0.007603, -0.014931, -0.035539, -0.096191, -0.268704", \
            "-0.007761, -0.015505, -0.0362, -0.096593, -0.268877", \
            "-0.006253, -0.014887, -0.036309, -0.096968, -0.26913", \
            "-0.002232, -0.012141, -0.035033, -0.096664, -0.269162" \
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
            "0.016944, 0.029561, 0.061341, 0.150714, 0.402095", \
            "0.027605, 0.040638, 0.072341, 0.162157, 0.413835", \
            "0.042523, 0.065852, 0.104079, 0.193379, 0.445185", \
            "0.060097, 0.096817, 0.159265, 0.265804, 0.516647", \
            "0.079158, 0.128013, 0.216177, 0.370129, 0.63754" \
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
            "0.014005, 0.022673, 0.044516, 0.106476, 0.280689", \
            "0.022593, 0.033429, 0.055603, 0.117717, 0.292012", \
            "0.032512, 0.051901, 0.084426, 0.148005, 0.322355", \
            "0.040918, 0.071747, 0.124204, 0.214565, 0.391238", \
            "0.044327, 0.087103, 0.160891, 0.29095, 0.50722" \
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
            "0.013246, 0.030482, 0.076476, 0.208418, 0.581136", \
            "0.018655, 0.031966, 0.076609, 0.208582, 0.581231", \
            "0.035207, 0.051683, 0.08487, 0.208769, 0.580932", \
            "0.059534, 0.086788, 0.130132, 0.228185, 0.581143", \
            "0.090523, 0.128444, 0.193523, 0.300072, 0.599595" \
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
            "0.00799, 0.01859, 0.046951, 0.128313, 0.358034", \
            "0.01291, 0.020868, 0.046988, 0.128278, 0.357977", \
            "0.025279, 0.037732, 0.059248, 0.129312, 0.358025", \
            "0.04594, 0.065313, 0.098539, 0.158975, 0.359401", \
            "0.074968, 0.10144, 0.147483, 0.22926, 0.397891" \
          );
        }
      }
    }
  }
}
