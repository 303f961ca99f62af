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
    cell_leakage_power : 1.07446;
    leakage_power () {
      value : 1.21174;
      when : "!A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.61656;
      when : "!A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.22062;
      when : "!A_N&B_N&!CLK";
    }
    leakage_power () {
      value : 0.035188;
      when : "!A_N&B_N&CLK";
    }
    leakage_power () {
      value : 1.22062;
      when : "A_N&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.035188;
      when : "A_N&!B_N&CLK";
    }
    leakage_power () {
      value : 1.22062;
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
      capacitance : 0.001243;
      rise_capacitance : 0.001243;
      fall_capacitance : 0.001206;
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
            "-0.004, -0.007", \
            "-0.021, -0.041" \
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
            "0.192, 0.352", \
            "0.306, 0.451" \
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
            "0.199, 0.294", \
            "0.36, 0.432" \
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
            "-0.122, -0.207", \
            "-0.246, -0.312" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001355;
      rise_capacitance : 0.001355;
      fall_capacitance : 0.001322;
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
            "-0.004, -0.007", \
            "-0.022, -0.041" \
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
            "0.192, 0.352", \
            "0.306, 0.451" \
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
            "0.198, 0.294", \
            "0.36, 0.432" \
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
            "-0.122, -0.207", \
            "-0.246, -0.312" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004776;
      rise_capacitance : 0.004711;
      fall_capacitance : 0.004776;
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
            "0.07277, 0.071815, 0.076435, 0.095283, 0.120007" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.037602, 0.037054, 0.036406, 0.035988, 0.036214" \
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
            "-0.002639, -0.002636, -0.002633, -0.002628, -0.002621" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007851, 0.007331, 0.006705, 0.006353, 0.006199" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.039984;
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.066615, 0.068617, 0.073853, 0.088651, 0.130308", \
            "0.066695, 0.068634, 0.07378, 0.088503, 0.130139", \
            "0.06903, 0.070946, 0.076054, 0.090736, 0.132369", \
            "0.079036, 0.080947, 0.08605, 0.100756, 0.142464", \
            "0.096485, 0.098373, 0.103425, 0.118043, 0.159671" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.023056, 0.021083, 0.015832, 0.000797, -0.041474", \
            "0.023103, 0.021125, 0.015865, 0.000816, -0.041463", \
            "0.023171, 0.021187, 0.015917, 0.000853, -0.041443", \
            "0.023253, 0.021267, 0.015989, 0.000911, -0.041407", \
            "0.02333, 0.021341, 0.01606, 0.000972, -0.041362" \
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.069732, 0.071789, 0.077175, 0.092401, 0.13492", \
            "0.070232, 0.072227, 0.077529, 0.092688, 0.135195", \
            "0.072309, 0.074284, 0.079547, 0.094652, 0.137149", \
            "0.079867, 0.081817, 0.087022, 0.102014, 0.144406", \
            "0.09283, 0.094749, 0.099883, 0.114717, 0.156879" \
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.069602, 0.071659, 0.077045, 0.092271, 0.134788", \
            "0.070102, 0.072097, 0.077399, 0.092558, 0.135063", \
            "0.072185, 0.074159, 0.079422, 0.094528, 0.137025", \
            "0.07975, 0.081699, 0.086904, 0.101897, 0.144289", \
            "0.092717, 0.094637, 0.099771, 0.114605, 0.156767" \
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.192547, 0.196278, 0.205907, 0.231841, 0.300104", \
            "0.201791, 0.205516, 0.215135, 0.241064, 0.309345", \
            "0.233766, 0.237488, 0.247098, 0.27304, 0.341365", \
            "0.317034, 0.320778, 0.330453, 0.356544, 0.425051", \
            "0.445369, 0.44919, 0.45903, 0.48537, 0.55412" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.038649, 0.041895, 0.050484, 0.074759, 0.141966", \
            "0.049703, 0.052957, 0.06157, 0.085917, 0.153239", \
            "0.076385, 0.08045, 0.090413, 0.115097, 0.182362", \
            "0.108015, 0.114622, 0.130708, 0.168907, 0.247867", \
            "0.129647, 0.139447, 0.163207, 0.219057, 0.332427" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.076527, 0.080727, 0.091872, 0.124051, 0.217821", \
            "0.076591, 0.08079, 0.091937, 0.124099, 0.217838", \
            "0.076873, 0.081065, 0.092173, 0.124254, 0.217897", \
            "0.078311, 0.082391, 0.093254, 0.124896, 0.218121", \
            "0.080043, 0.08408, 0.094851, 0.126209, 0.21873" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.049083, 0.053246, 0.064333, 0.096056, 0.18513", \
            "0.04932, 0.053383, 0.064503, 0.096302, 0.185334", \
            "0.062438, 0.0654, 0.07374, 0.100368, 0.185364", \
            "0.098159, 0.101914, 0.111523, 0.136791, 0.204533", \
            "0.14707, 0.15189, 0.16417, 0.19605, 0.27038" \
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.19389, 0.197691, 0.207513, 0.233989, 0.303331", \
            "0.203194, 0.206997, 0.216819, 0.243295, 0.312671", \
            "0.228471, 0.232266, 0.242077, 0.268542, 0.337961", \
            "0.290157, 0.293933, 0.3037, 0.33007, 0.3994", \
            "0.3831, 0.38695, 0.39686, 0.42346, 0.49286" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.076199, 0.080367, 0.091445, 0.123532, 0.217402", \
            "0.076201, 0.080373, 0.091449, 0.123534, 0.217399", \
            "0.076265, 0.080431, 0.091508, 0.12358, 0.217411", \
            "0.077107, 0.081228, 0.092169, 0.12401, 0.217583", \
            "0.08086, 0.08487, 0.09557, 0.12672, 0.21896" \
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
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.193821, 0.197622, 0.207445, 0.233922, 0.303266", \
            "0.2031, 0.206903, 0.216725, 0.243203, 0.31258", \
            "0.228383, 0.232179, 0.241991, 0.268457, 0.337878", \
            "0.290086, 0.293863, 0.30363, 0.33, 0.39933", \
            "0.38304, 0.38689, 0.3968, 0.4234, 0.4928" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.0004, 0.0016, 0.0048, 0.014, 0.04" \
          );
          values ( \
            "0.076205, 0.080371, 0.09145, 0.123537, 0.217406", \
            "0.076206, 0.080378, 0.091454, 0.12354, 0.217402", \
            "0.07627, 0.080437, 0.091513, 0.123585, 0.217417", \
            "0.07711, 0.081232, 0.092173, 0.124023, 0.217584", \
            "0.08087, 0.08488, 0.09558, 0.12672, 0.21896" \
          );
        }
      }
    }
  }
}
