library ("npp_dp_1__ff_000C_1v80") {
  comment : "written by nipipe char from build/extracted/npp_dp_1.spice";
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
  cell ("npp_dp_1") {
    area : 31.9056;
    cell_leakage_power : 1.67307;
    leakage_power () {
      value : 1.33653;
      when : "!A&A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "!A&A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.33246;
      when : "!A&A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 3.98893;
      when : "!A&A_N&B&!B_N&CLK";
    }
    leakage_power () {
      value : 1.33246;
      when : "A&!A_N&!B&B_N&!CLK";
    }
    leakage_power () {
      value : 3.98893;
      when : "A&!A_N&!B&B_N&CLK";
    }
    leakage_power () {
      value : 1.33653;
      when : "A&!A_N&B&!B_N&!CLK";
    }
    leakage_power () {
      value : 0.034367;
      when : "A&!A_N&B&!B_N&CLK";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "(A&B)|(A_N&B_N)";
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
      capacitance : 0.001019;
      rise_capacitance : 0.001019;
      fall_capacitance : 0.000991;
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
            "-0.016, -0.076", \
            "-0.008, -0.036" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.173, 0.331", \
            "0.281, 0.427" \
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
            "0.184, 0.275", \
            "0.337, 0.416" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "B&!B_N";
        sdf_cond : "B&!B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.111, -0.194", \
            "-0.234, -0.311" \
          );
        }
      }
    }
    pin ("A_N") {
      direction : "input";
      capacitance : 0.001297;
      rise_capacitance : 0.00128;
      fall_capacitance : 0.001297;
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
            "-0.015, -0.074", \
            "-0.006, -0.037" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.174, 0.331", \
            "0.281, 0.427" \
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
            "0.185, 0.275", \
            "0.339, 0.416" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!B&B_N";
        sdf_cond : "!B&B_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.11, -0.194", \
            "-0.234, -0.311" \
          );
        }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001306;
      rise_capacitance : 0.001306;
      fall_capacitance : 0.001276;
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
            "-0.01, -0.034", \
            "0.002, -0.008" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.171, 0.321", \
            "0.277, 0.417" \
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
            "0.186, 0.245", \
            "0.339, 0.392" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "A&!A_N";
        sdf_cond : "A&!A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.111, -0.166", \
            "-0.236, -0.289" \
          );
        }
      }
    }
    pin ("B_N") {
      direction : "input";
      capacitance : 0.001229;
      rise_capacitance : 0.001229;
      fall_capacitance : 0.001209;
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
            "-0.009, -0.033", \
            "0.004, -0.01" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        fall_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "0.17, 0.321", \
            "0.277, 0.415" \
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
            "0.185, 0.247", \
            "0.339, 0.392" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        when : "!A&A_N";
        sdf_cond : "!A&A_N";
        rise_constraint ("constraint_2x2") {
          index_1 ( \
            "0.04, 0.3" \
          );
          index_2 ( \
            "0.04, 0.3" \
          );
          values ( \
            "-0.112, -0.166", \
            "-0.236, -0.289" \
          );
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.004823;
      rise_capacitance : 0.004743;
      fall_capacitance : 0.004823;
      clock : "true";
      min_pulse_width_high : 0.421;
      max_transition : 0.2;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        when : "(A&B)|(A_N&B_N)";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.084731, 0.083731, 0.09037, 0.108916, 0.133975" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.036988, 0.03638, 0.035791, 0.035872, 0.037407" \
          );
        }
      }
      internal_power () {
        when : "!((A&B)|(A_N&B_N))";
        rise_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "-0.000133, -0.000131, -0.000128, -0.000121, -0.000111" \
          );
        }
        fall_power ("energy_inputs_5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.007824, 0.007089, 0.006517, 0.006263, 0.006147" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.074716;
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
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.067886, 0.071552, 0.08121, 0.108837, 0.186605", \
            "0.068067, 0.071675, 0.081264, 0.108824, 0.18656", \
            "0.071846, 0.075407, 0.084918, 0.112408, 0.190148", \
            "0.085971, 0.089479, 0.098901, 0.126296, 0.204025", \
            "0.109513, 0.112957, 0.122227, 0.149339, 0.226736" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.023831, 0.020138, 0.010339, -0.017733, -0.096386", \
            "0.023876, 0.020178, 0.010365, -0.017718, -0.096382", \
            "0.023955, 0.020239, 0.01042, -0.017688, -0.096367", \
            "0.024052, 0.020337, 0.010497, -0.01763, -0.096339", \
            "0.024143, 0.020423, 0.010577, -0.01757, -0.096299" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.071007, 0.074707, 0.08449, 0.112602, 0.191429", \
            "0.071652, 0.075301, 0.085038, 0.113125, 0.19196", \
            "0.075183, 0.078805, 0.088492, 0.116499, 0.195312", \
            "0.086976, 0.090536, 0.100086, 0.127828, 0.206371", \
            "0.106371, 0.109866, 0.119255, 0.146648, 0.224678" \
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
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.070748, 0.07445, 0.08423, 0.112344, 0.191168", \
            "0.071391, 0.075044, 0.08478, 0.112866, 0.191699", \
            "0.074934, 0.078556, 0.088241, 0.11625, 0.19506", \
            "0.086731, 0.09029, 0.09984, 0.127582, 0.206128", \
            "0.106131, 0.109619, 0.119007, 0.146396, 0.224437" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.070724, 0.074428, 0.084214, 0.112329, 0.191155", \
            "0.071179, 0.074829, 0.084569, 0.112657, 0.191492", \
            "0.07376, 0.077383, 0.087074, 0.115092, 0.19391", \
            "0.082637, 0.086206, 0.095782, 0.123581, 0.202195", \
            "0.097779, 0.101289, 0.110724, 0.138228, 0.216443" \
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
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.070992, 0.074698, 0.084484, 0.112599, 0.191432", \
            "0.071445, 0.075095, 0.084835, 0.112924, 0.191758", \
            "0.074022, 0.077643, 0.087335, 0.115352, 0.194175", \
            "0.082873, 0.086442, 0.096018, 0.123818, 0.202434", \
            "0.098003, 0.101514, 0.110949, 0.138453, 0.216668" \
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
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.178037, 0.18433, 0.200134, 0.241677, 0.352203", \
            "0.18615, 0.192441, 0.208197, 0.249706, 0.360194", \
            "0.21683, 0.223051, 0.238765, 0.28022, 0.390725", \
            "0.296212, 0.302449, 0.318168, 0.359639, 0.47012", \
            "0.414971, 0.421321, 0.437153, 0.47862, 0.58889" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.025202, 0.029045, 0.039181, 0.067605, 0.145524", \
            "0.035524, 0.039317, 0.049399, 0.077855, 0.155852", \
            "0.053785, 0.059796, 0.073696, 0.104739, 0.18253", \
            "0.068611, 0.078362, 0.100667, 0.149508, 0.243657", \
            "0.068667, 0.083147, 0.115957, 0.186727, 0.320327" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.069525, 0.076241, 0.094028, 0.146427, 0.301973", \
            "0.069583, 0.076315, 0.094072, 0.146484, 0.301988", \
            "0.069875, 0.076582, 0.094334, 0.146639, 0.302121", \
            "0.072036, 0.078491, 0.095771, 0.147353, 0.302315", \
            "0.072649, 0.079205, 0.096489, 0.148153, 0.30257" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.03023, 0.035184, 0.048213, 0.085103, 0.18734", \
            "0.031919, 0.036302, 0.048484, 0.085225, 0.187398", \
            "0.048348, 0.052368, 0.062131, 0.091304, 0.18753", \
            "0.079534, 0.085002, 0.09828, 0.130642, 0.208768", \
            "0.12173, 0.12903, 0.14672, 0.189, 0.27797" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.178451, 0.184769, 0.200705, 0.242787, 0.354546", \
            "0.18673, 0.19304, 0.208962, 0.25105, 0.362831", \
            "0.212446, 0.218729, 0.234644, 0.276682, 0.388455", \
            "0.27547, 0.281722, 0.297503, 0.33926, 0.45069", \
            "0.36859, 0.3749, 0.39077, 0.43247, 0.54347" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.069474, 0.076171, 0.093852, 0.146163, 0.301817", \
            "0.069499, 0.076182, 0.093867, 0.146158, 0.301819", \
            "0.069557, 0.076222, 0.093928, 0.146163, 0.301946", \
            "0.07063, 0.07726, 0.094757, 0.146641, 0.30196", \
            "0.07384, 0.08032, 0.09748, 0.14855, 0.30266" \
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
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.178429, 0.184729, 0.20067, 0.242758, 0.354523", \
            "0.186655, 0.192965, 0.208925, 0.250995, 0.362773", \
            "0.212396, 0.21872, 0.234617, 0.276649, 0.388417", \
            "0.275453, 0.281693, 0.297484, 0.33925, 0.45068", \
            "0.36855, 0.37487, 0.39074, 0.43245, 0.54345" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.069498, 0.076164, 0.09387, 0.146158, 0.301861", \
            "0.069482, 0.076171, 0.093902, 0.146121, 0.301941", \
            "0.069547, 0.076244, 0.09394, 0.146228, 0.301833", \
            "0.070642, 0.077248, 0.094739, 0.14664, 0.30203", \
            "0.07384, 0.08031, 0.09748, 0.14856, 0.3028" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.181203, 0.187511, 0.203438, 0.245523, 0.357281", \
            "0.187279, 0.193583, 0.209527, 0.25161, 0.363387", \
            "0.204507, 0.210802, 0.22672, 0.268765, 0.380544", \
            "0.246672, 0.252964, 0.26881, 0.31068, 0.42222", \
            "0.3074, 0.31377, 0.3298, 0.37179, 0.48304" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.069491, 0.076178, 0.09386, 0.146139, 0.301852", \
            "0.069494, 0.076149, 0.093865, 0.146145, 0.301933", \
            "0.069536, 0.076214, 0.093923, 0.146154, 0.3018", \
            "0.070932, 0.077522, 0.094954, 0.146752, 0.302071", \
            "0.07408, 0.08058, 0.09778, 0.14885, 0.30288" \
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
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.181526, 0.187853, 0.203784, 0.245874, 0.357632", \
            "0.187636, 0.193955, 0.20988, 0.25196, 0.363742", \
            "0.204849, 0.211154, 0.227075, 0.269122, 0.380897", \
            "0.246956, 0.25325, 0.269103, 0.31098, 0.42251", \
            "0.30763, 0.314, 0.33004, 0.37203, 0.48331" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.3, 0.6" \
          );
          index_2 ( \
            "0.000747, 0.00299, 0.00897, 0.0262, 0.0747" \
          );
          values ( \
            "0.069472, 0.076168, 0.093866, 0.14615, 0.301923", \
            "0.069495, 0.076186, 0.09387, 0.146169, 0.301856", \
            "0.069541, 0.076224, 0.093948, 0.146159, 0.301907", \
            "0.07095, 0.077537, 0.095011, 0.146774, 0.30199", \
            "0.0741, 0.08059, 0.09785, 0.14888, 0.3029" \
          );
        }
      }
    }
  }
}
