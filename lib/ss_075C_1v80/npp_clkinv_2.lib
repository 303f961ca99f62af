library ("npp_clkinv_2__ss_075C_1v80") {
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
    cell_leakage_power : 1.19984;
    leakage_power () {
      value : 0.010049;
      when : "!A";
    }
    leakage_power () {
      value : 2.38963;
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
      capacitance : 0.005669;
      rise_capacitance : 0.005663;
      fall_capacitance : 0.005669;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.149704;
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
            "0.0015, 0.00599, 0.018, 0.0524, 0.15" \
          );
          values ( \
            "0.016924, 0.024799, 0.044637, 0.100523, 0.258685", \
            "0.016381, 0.024057, 0.044087, 0.100262, 0.258584", \
            "0.016829, 0.024069, 0.043711, 0.099925, 0.258387", \
            "0.018805, 0.025587, 0.044531, 0.099973, 0.25828", \
            "0.02275, 0.029006, 0.047209, 0.101573, 0.258832" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0015, 0.00599, 0.018, 0.0524, 0.15" \
          );
          values ( \
            "-0.006242, -0.012957, -0.032094, -0.087688, -0.245724", \
            "-0.007203, -0.013837, -0.032602, -0.087887, -0.245809", \
            "-0.007345, -0.014391, -0.033268, -0.088303, -0.245983", \
            "-0.005945, -0.013687, -0.033271, -0.088618, -0.246209", \
            "-0.00237, -0.011049, -0.031794, -0.088139, -0.246163" \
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
            "0.0015, 0.00599, 0.018, 0.0524, 0.15" \
          );
          values ( \
            "0.018386, 0.030935, 0.062634, 0.151934, 0.403929", \
            "0.029168, 0.042, 0.073927, 0.163363, 0.415704", \
            "0.044304, 0.067285, 0.105296, 0.194828, 0.44708", \
            "0.060923, 0.097395, 0.160045, 0.266718, 0.518548", \
            "0.077131, 0.126103, 0.214734, 0.369777, 0.63901" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0015, 0.00599, 0.018, 0.0524, 0.15" \
          );
          values ( \
            "0.016805, 0.026837, 0.052136, 0.123528, 0.32509", \
            "0.026447, 0.037592, 0.063258, 0.134981, 0.336704", \
            "0.039666, 0.059583, 0.093733, 0.165901, 0.367766", \
            "0.053838, 0.085373, 0.140132, 0.235944, 0.438171", \
            "0.066227, 0.109927, 0.187453, 0.324571, 0.55666" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0015, 0.00599, 0.018, 0.0524, 0.15" \
          );
          values ( \
            "0.014504, 0.031792, 0.077892, 0.209952, 0.583351", \
            "0.01909, 0.032853, 0.077821, 0.209978, 0.583231", \
            "0.035938, 0.052213, 0.085791, 0.209877, 0.583183", \
            "0.060012, 0.086789, 0.130829, 0.228687, 0.583231", \
            "0.089847, 0.127464, 0.191898, 0.299787, 0.600941" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0015, 0.00599, 0.018, 0.0524, 0.15" \
          );
          values ( \
            "0.010029, 0.022356, 0.05535, 0.149935, 0.417604", \
            "0.01412, 0.023625, 0.055371, 0.149924, 0.417572", \
            "0.027155, 0.040232, 0.064662, 0.150039, 0.417631", \
            "0.048409, 0.068952, 0.104242, 0.173829, 0.417771", \
            "0.077303, 0.105514, 0.154992, 0.243191, 0.445608" \
          );
        }
      }
    }
  }
}
