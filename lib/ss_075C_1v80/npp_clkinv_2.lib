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
      capacitance : 0.00567;
      rise_capacitance : 0.005664;
      fall_capacitance : 0.00567;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.149702;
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
            "0.016925, 0.0248, 0.044636, 0.100536, 0.258685", \
            "0.016381, 0.024055, 0.044088, 0.100292, 0.258584", \
            "0.016829, 0.02407, 0.043712, 0.099916, 0.258387", \
            "0.018805, 0.025587, 0.044532, 0.099973, 0.25828", \
            "0.022753, 0.029006, 0.047208, 0.101573, 0.258832" \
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
            "-0.006248, -0.012914, -0.03211, -0.087615, -0.245724", \
            "-0.007202, -0.013839, -0.032603, -0.087889, -0.245809", \
            "-0.007346, -0.014389, -0.033262, -0.088299, -0.245983", \
            "-0.005947, -0.013687, -0.033272, -0.088622, -0.246209", \
            "-0.002371, -0.011046, -0.03179, -0.088139, -0.246163" \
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
            "0.018386, 0.031017, 0.062796, 0.152031, 0.403929", \
            "0.029165, 0.04199, 0.073825, 0.163429, 0.415704", \
            "0.044346, 0.067252, 0.105295, 0.194742, 0.44708", \
            "0.060927, 0.097313, 0.160097, 0.266709, 0.518548", \
            "0.07713, 0.126113, 0.214738, 0.369777, 0.63901" \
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
            "0.016803, 0.026839, 0.052163, 0.123521, 0.32509", \
            "0.026459, 0.037594, 0.063324, 0.13488, 0.336704", \
            "0.039605, 0.059591, 0.093735, 0.165825, 0.367766", \
            "0.053952, 0.085372, 0.140378, 0.235976, 0.438171", \
            "0.066193, 0.109981, 0.187256, 0.324571, 0.55666" \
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
            "0.014504, 0.031773, 0.077775, 0.209621, 0.583351", \
            "0.019118, 0.032888, 0.077892, 0.20994, 0.583231", \
            "0.036008, 0.052123, 0.085856, 0.210007, 0.583183", \
            "0.059973, 0.086834, 0.130762, 0.228758, 0.583231", \
            "0.089856, 0.127477, 0.192044, 0.299787, 0.600941" \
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
            "0.010032, 0.022347, 0.055345, 0.149902, 0.417604", \
            "0.014125, 0.023605, 0.055341, 0.14984, 0.417572", \
            "0.02716, 0.040253, 0.064654, 0.150026, 0.417631", \
            "0.048378, 0.068958, 0.104382, 0.173738, 0.417771", \
            "0.077245, 0.105515, 0.155024, 0.243191, 0.445608" \
          );
        }
      }
    }
  }
}
