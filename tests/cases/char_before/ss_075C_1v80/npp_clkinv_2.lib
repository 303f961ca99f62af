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
      capacitance : 0.005666;
      rise_capacitance : 0.005666;
      fall_capacitance : 0.005665;
      clock : "false";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.149816;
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
            "0.016919, 0.024794, 0.044633, 0.100536, 0.258681", \
            "0.016376, 0.02405, 0.044084, 0.100274, 0.258602", \
            "0.016825, 0.024066, 0.043708, 0.099894, 0.258407", \
            "0.0188, 0.02558, 0.044528, 0.100018, 0.2583", \
            "0.022746, 0.028993, 0.047158, 0.101539, 0.258857" \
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
            "-0.006242, -0.012953, -0.032077, -0.087663, -0.245701", \
            "-0.007215, -0.013839, -0.0326, -0.087891, -0.245808", \
            "-0.00735, -0.014394, -0.033272, -0.088308, -0.245992", \
            "-0.005953, -0.013696, -0.03328, -0.088631, -0.246218", \
            "-0.002379, -0.011054, -0.031803, -0.088148, -0.24617" \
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
            "0.018377, 0.030906, 0.062553, 0.151692, 0.403845", \
            "0.029152, 0.041952, 0.073726, 0.163222, 0.415603", \
            "0.044348, 0.067261, 0.105271, 0.194515, 0.447059", \
            "0.060967, 0.09739, 0.160038, 0.266654, 0.518475", \
            "0.077177, 0.126203, 0.214975, 0.369913, 0.63895" \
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
            "0.016795, 0.02681, 0.052081, 0.123347, 0.32502", \
            "0.026458, 0.037599, 0.063218, 0.13482, 0.33667", \
            "0.039695, 0.059719, 0.093745, 0.165735, 0.367778", \
            "0.053977, 0.08558, 0.140558, 0.236052, 0.4382", \
            "0.066219, 0.110063, 0.187455, 0.32459, 0.55668" \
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
            "0.014482, 0.031681, 0.077672, 0.209379, 0.583038", \
            "0.019019, 0.03273, 0.077674, 0.209377, 0.583038", \
            "0.035784, 0.051876, 0.085506, 0.209378, 0.583038", \
            "0.059757, 0.086428, 0.129998, 0.228099, 0.583039", \
            "0.089396, 0.126985, 0.191411, 0.299312, 0.60055" \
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
            "0.010027, 0.02231, 0.05523, 0.149534, 0.4171", \
            "0.014074, 0.023547, 0.055231, 0.149534, 0.4171", \
            "0.027081, 0.040086, 0.064425, 0.149661, 0.417099", \
            "0.048253, 0.068704, 0.103891, 0.173181, 0.417178", \
            "0.076991, 0.105209, 0.15451, 0.242331, 0.444777" \
          );
        }
      }
    }
  }
}
