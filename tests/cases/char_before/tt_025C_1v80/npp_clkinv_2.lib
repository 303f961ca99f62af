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
      capacitance : 0.005693;
      rise_capacitance : 0.005693;
      fall_capacitance : 0.005691;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.164291;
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
            "0.00164, 0.00657, 0.0197, 0.0575, 0.164" \
          );
          values ( \
            "0.01677, 0.025427, 0.047147, 0.108597, 0.281199", \
            "0.016322, 0.024669, 0.046525, 0.108284, 0.281077", \
            "0.016932, 0.024823, 0.0462, 0.107868, 0.280843", \
            "0.019216, 0.026612, 0.047256, 0.108108, 0.28074", \
            "0.023691, 0.030482, 0.050292, 0.109949, 0.281456" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00164, 0.00657, 0.0197, 0.0575, 0.164" \
          );
          values ( \
            "-0.006665, -0.014087, -0.035037, -0.096139, -0.268624", \
            "-0.007605, -0.014955, -0.035544, -0.096351, -0.268701", \
            "-0.007765, -0.015525, -0.03621, -0.096761, -0.268879", \
            "-0.006257, -0.014912, -0.036318, -0.097133, -0.269124", \
            "-0.002242, -0.012171, -0.035041, -0.096832, -0.269168" \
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
            "0.00164, 0.00657, 0.0197, 0.0575, 0.164" \
          );
          values ( \
            "0.016929, 0.029494, 0.061132, 0.150647, 0.402039", \
            "0.027603, 0.040649, 0.072277, 0.162124, 0.41376", \
            "0.042555, 0.065931, 0.104057, 0.193417, 0.445149", \
            "0.060109, 0.096882, 0.159386, 0.265952, 0.51658", \
            "0.079169, 0.128125, 0.216254, 0.37059, 0.63746" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00164, 0.00657, 0.0197, 0.0575, 0.164" \
          );
          values ( \
            "0.013999, 0.022655, 0.044479, 0.106444, 0.280625", \
            "0.02262, 0.03345, 0.055492, 0.117692, 0.292003", \
            "0.032567, 0.052055, 0.08446, 0.148, 0.322387", \
            "0.040962, 0.07178, 0.124182, 0.214839, 0.391221", \
            "0.044404, 0.087266, 0.161211, 0.29149, 0.50725" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00164, 0.00657, 0.0197, 0.0575, 0.164" \
          );
          values ( \
            "0.013234, 0.03049, 0.076405, 0.208566, 0.580913", \
            "0.018557, 0.031861, 0.076404, 0.208566, 0.580913", \
            "0.035096, 0.051422, 0.084742, 0.208567, 0.580912", \
            "0.059259, 0.086489, 0.129908, 0.227756, 0.580913", \
            "0.090087, 0.128035, 0.192521, 0.299705, 0.598981" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.00164, 0.00657, 0.0197, 0.0575, 0.164" \
          );
          values ( \
            "0.008008, 0.018591, 0.046841, 0.128186, 0.357383", \
            "0.012896, 0.020842, 0.046841, 0.128187, 0.357384", \
            "0.02523, 0.037654, 0.059073, 0.129182, 0.357383", \
            "0.045819, 0.065218, 0.098127, 0.158641, 0.358977", \
            "0.074781, 0.101126, 0.147063, 0.228868, 0.396835" \
          );
        }
      }
    }
  }
}
