/* written by python -m ovtl.char from the netlists of signoff extract; do not edit */
library (ovtl_hv_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.6;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  operating_conditions (ovtl_hv_ss) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : ovtl_hv_ss;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (delay_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_8x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (delay_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_9x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (delay_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_9x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  cell (ovtl_bufx2) {
    area : 19.3536;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 184.483;
    leakage_power () {
      when : "!A";
      value : 219.554;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 149.411;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00458833;
      rise_capacitance : 0.00458613;
      fall_capacitance : 0.00459053;
      max_transition : 1.6;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.104992, 0.118671, 0.138678, 0.175323, 0.245273, 0.382653, 0.655638", \
            "0.113376, 0.127029, 0.146993, 0.183581, 0.253512, 0.390924, 0.66394", \
            "0.128537, 0.142071, 0.161859, 0.198273, 0.268125, 0.405595, 0.678702", \
            "0.155216, 0.169036, 0.188824, 0.224881, 0.294395, 0.431844, 0.704981", \
            "0.187728, 0.202615, 0.223352, 0.259951, 0.329447, 0.466572, 0.739517", \
            "0.224298, 0.240754, 0.263339, 0.301496, 0.371127, 0.507859, 0.780729", \
            "0.24499, 0.262638, 0.286726, 0.326723, 0.397442, 0.534466, 0.807095", \
            "0.257485, 0.276133, 0.301445, 0.343172, 0.415258, 0.553068, 0.82633" \
          );
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0319366, 0.0455712, 0.0682672, 0.11521, 0.212147, 0.408582, 0.802362", \
            "0.031931, 0.0455946, 0.0683075, 0.115229, 0.212165, 0.408591, 0.802363", \
            "0.0320154, 0.0456925, 0.0684228, 0.115374, 0.212223, 0.408615, 0.802371", \
            "0.0347923, 0.0481789, 0.0702017, 0.11617, 0.21251, 0.408814, 0.802469", \
            "0.0399757, 0.0537318, 0.0753048, 0.119894, 0.214392, 0.409313, 0.802444", \
            "0.0480299, 0.0624352, 0.0842, 0.126936, 0.218347, 0.411441, 0.803548", \
            "0.0546776, 0.0695196, 0.0918411, 0.134206, 0.223679, 0.414114, 0.805074", \
            "0.0605109, 0.0757152, 0.0985336, 0.141003, 0.229254, 0.418285, 0.80767" \
          );
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.124369, 0.137468, 0.155383, 0.18489, 0.235419, 0.328632, 0.510746", \
            "0.132397, 0.145446, 0.163317, 0.192795, 0.243322, 0.336539, 0.518687", \
            "0.148335, 0.161322, 0.179121, 0.208566, 0.259115, 0.352351, 0.534556", \
            "0.181478, 0.194381, 0.212055, 0.2414, 0.291929, 0.385226, 0.567379", \
            "0.232608, 0.246597, 0.265445, 0.296158, 0.347844, 0.441456, 0.623474", \
            "0.311136, 0.326569, 0.347081, 0.379939, 0.433336, 0.527934, 0.710731", \
            "0.375934, 0.392566, 0.414572, 0.449502, 0.505249, 0.601166, 0.783753", \
            "0.433306, 0.450942, 0.474235, 0.511018, 0.569186, 0.667082, 0.850602" \
          );
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0319611, 0.0423071, 0.0575277, 0.0859661, 0.142952, 0.261307, 0.504941", \
            "0.0319877, 0.042344, 0.0575993, 0.0860851, 0.14299, 0.26132, 0.504952", \
            "0.0320256, 0.0424125, 0.0576862, 0.0862185, 0.143237, 0.261419, 0.504983", \
            "0.033773, 0.0438602, 0.0588739, 0.0870905, 0.143803, 0.261919, 0.50514", \
            "0.0397566, 0.0503047, 0.0653871, 0.0929191, 0.147761, 0.263392, 0.505363", \
            "0.0485876, 0.0598068, 0.0752483, 0.102174, 0.155018, 0.267897, 0.507773", \
            "0.0560484, 0.0680051, 0.0840685, 0.111389, 0.162915, 0.272725, 0.510089", \
            "0.0625874, 0.0752187, 0.0919551, 0.119858, 0.171119, 0.278951, 0.51301" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0486338, 0.0489, 0.0498316, 0.0515257, 0.0534324, 0.0549118, 0.0521769", \
            "0.048572, 0.0488406, 0.049881, 0.0519475, 0.0535558, 0.0548892, 0.0527588", \
            "0.0493397, 0.049453, 0.0498576, 0.0519794, 0.0472939, 0.048699, 0.0485354", \
            "0.0541168, 0.0540056, 0.0541299, 0.0546111, 0.0560088, 0.0570072, 0.0568032", \
            "0.068348, 0.0671004, 0.0661373, 0.0654557, 0.0656101, 0.066745, 0.0673671", \
            "0.0982379, 0.095894, 0.093863, 0.0918415, 0.0903513, 0.0898888, 0.090063", \
            "0.128992, 0.12576, 0.122903, 0.119885, 0.117143, 0.115405, 0.114733", \
            "0.159887, 0.155924, 0.152332, 0.148499, 0.144743, 0.141831, 0.140219" \
          );
        }
        fall_power (energy_8x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0967949, 0.0960878, 0.0959776, 0.0964069, 0.097049, 0.0975772, 0.0979782", \
            "0.0965373, 0.0957593, 0.0958559, 0.0961841, 0.096892, 0.0975772, 0.0978725", \
            "0.0968094, 0.0959216, 0.0952185, 0.0961215, 0.0936167, 0.0988536, 0.0959135", \
            "0.101404, 0.100055, 0.0994687, 0.0999755, 0.0971074, 0.0987722, 0.0986291", \
            "0.115902, 0.113814, 0.112067, 0.110747, 0.11013, 0.110062, 0.110233", \
            "0.145797, 0.142753, 0.139781, 0.136971, 0.134842, 0.133543, 0.132942", \
            "0.17643, 0.172748, 0.168867, 0.16487, 0.161471, 0.159067, 0.157579", \
            "0.207174, 0.203022, 0.198422, 0.193405, 0.188888, 0.185375, 0.183069" \
          );
        }
      }
    }
  }
  cell (ovtl_crtl_cg4) {
    area : 870.912;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 6966.32;
    leakage_power () {
      when : "!E & !Q";
      value : 6979.95;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!E & Q";
      value : 6952.68;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "E";
      next_state : "A3&(B3|A2&(B2|A1&(B1|A0&B0)|B1&A0&B0)|B2&(A1&(B1|A0&B0)|B1&A0&B0))|B3&(A2&(B2|A1&(B1|A0&B0)|B1&A0&B0)|B2&(A1&(B1|A0&B0)|B1&A0&B0))";
    }
    pin (A0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00257935;
      rise_capacitance : 0.00258066;
      fall_capacitance : 0.00257804;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.2625");
        }
        fall_constraint (scalar) {
          values ("0.1875");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0062, -0.0563", \
            "0.1, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.2875, 0.1" \
          );
        }
      }
    }
    pin (B0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00260349;
      rise_capacitance : 0.00260472;
      fall_capacitance : 0.00260225;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1875");
        }
        fall_constraint (scalar) {
          values ("0.15");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0062, -0.0563", \
            "0.1, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.2875, 0.1" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0026043;
      rise_capacitance : 0.00260541;
      fall_capacitance : 0.00260319;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1875");
        }
        fall_constraint (scalar) {
          values ("0.1875");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0062, -0.0563", \
            "0.1, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.1937, 0.1" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00261295;
      rise_capacitance : 0.00261401;
      fall_capacitance : 0.00261189;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1875");
        }
        fall_constraint (scalar) {
          values ("0.1875");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0062, -0.0563", \
            "0.1, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.1937, 0.1" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00462352;
      rise_capacitance : 0.00462793;
      fall_capacitance : 0.0046191;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1875");
        }
        fall_constraint (scalar) {
          values ("0.15");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0062, -0.0563", \
            "0.1, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.025", \
            "0.1937, 0.1" \
          );
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00461693;
      rise_capacitance : 0.00462133;
      fall_capacitance : 0.00461253;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.225");
        }
        fall_constraint (scalar) {
          values ("0.15");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0062, -0.0563", \
            "0.1, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.025", \
            "0.1937, 0.1" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0101761;
      rise_capacitance : 0.0101695;
      fall_capacitance : 0.0101827;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.2625");
        }
        fall_constraint (scalar) {
          values ("0.15");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0062, -0.0563", \
            "0.1, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0375, -0.0563", \
            "0.1937, 0.0687" \
          );
        }
      }
    }
    pin (B3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.010173;
      rise_capacitance : 0.0101667;
      fall_capacitance : 0.0101792;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.225");
        }
        fall_constraint (scalar) {
          values ("0.15");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0062, -0.0563", \
            "0.1, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.025", \
            "0.1937, 0.1" \
          );
        }
      }
    }
    pin (E) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.162124;
      rise_capacitance : 0.158839;
      fall_capacitance : 0.165409;
      rise_capacitance_range (0.141928, 0.158839);
      fall_capacitance_range (0.142312, 0.165409);
      max_transition : 0.8;
      min_pulse_width_high : 1.525;
      min_pulse_width_low : 1.525;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.04;
      timing () {
        related_pin : "E";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.25957, 1.32851, 1.5609", \
            "1.30798, 1.37714, 1.60944", \
            "1.45316, 1.5227, 1.75629" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.201958, 0.255979, 0.490482", \
            "0.201859, 0.256082, 0.490581", \
            "0.204285, 0.259178, 0.491468" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.23229, 1.27576, 1.42478", \
            "1.28055, 1.32412, 1.4732", \
            "1.42663, 1.47052, 1.61992" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.0817325, 0.124436, 0.306371", \
            "0.0819737, 0.124803, 0.306392", \
            "0.0840983, 0.125839, 0.307619" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "3.68194, 3.68307, 3.69118", \
            "3.71034, 3.71158, 3.71962", \
            "4.38085, 4.38227, 4.3902" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "3.2529, 3.25493, 3.26417", \
            "3.33964, 3.34176, 3.35143", \
            "4.12141, 4.1235, 4.13387" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.04;
      timing () {
        related_pin : "E";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.25204, 1.32056, 1.55484", \
            "1.30044, 1.36929, 1.60375", \
            "1.44879, 1.51924, 1.75601" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.180548, 0.233654, 0.465936", \
            "0.181074, 0.234128, 0.465992", \
            "0.183804, 0.236811, 0.467282" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.26558, 1.31448, 1.46928", \
            "1.31395, 1.36275, 1.51751", \
            "1.45718, 1.50602, 1.66084" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.0813526, 0.121868, 0.299583", \
            "0.0810704, 0.122432, 0.299577", \
            "0.0814221, 0.123603, 0.300356" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "3.2529, 3.25493, 3.26417", \
            "3.33964, 3.34176, 3.35143", \
            "4.12141, 4.1235, 4.13387" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "3.68194, 3.68307, 3.69118", \
            "3.71034, 3.71158, 3.71962", \
            "4.38085, 4.38227, 4.3902" \
          );
        }
      }
    }
  }
  cell (ovtl_crtl_maj3) {
    area : 326.592;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 1702.97;
    leakage_power () {
      when : "!E & !Q";
      value : 1716.62;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!E & Q";
      value : 1689.33;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "E";
      next_state : "A&(B|C)|B&C";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00259919;
      rise_capacitance : 0.00260047;
      fall_capacitance : 0.00259792;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.15");
        }
        fall_constraint (scalar) {
          values ("0.1875");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0062, -0.0875", \
            "0.0687, -0.025" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0375, -0.0875", \
            "0.1625, 0.0687" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00260881;
      rise_capacitance : 0.00261001;
      fall_capacitance : 0.00260761;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1875");
        }
        fall_constraint (scalar) {
          values ("0.1875");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "-0.025, -0.0875", \
            "0.0687, -0.025" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0375, -0.0875", \
            "0.1625, 0.0687" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00262286;
      rise_capacitance : 0.00262386;
      fall_capacitance : 0.00262186;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.15");
        }
        fall_constraint (scalar) {
          values ("0.225");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0062, -0.0875", \
            "0.0687, -0.025" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0375, -0.0875", \
            "0.1625, 0.0687" \
          );
        }
      }
    }
    pin (E) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0536115;
      rise_capacitance : 0.0535632;
      fall_capacitance : 0.0536598;
      rise_capacitance_range (0.050336, 0.0535632);
      fall_capacitance_range (0.0496159, 0.0536598);
      max_transition : 0.8;
      min_pulse_width_high : 1.825;
      min_pulse_width_low : 0.7;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.04;
      timing () {
        related_pin : "E";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.04036, 1.12659, 1.44786", \
            "1.08149, 1.16754, 1.48857", \
            "1.16441, 1.25052, 1.57129" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.185207, 0.267275, 0.620496", \
            "0.185466, 0.267116, 0.620675", \
            "0.184982, 0.267076, 0.620518" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.17973, 1.22471, 1.37511", \
            "1.22448, 1.2695, 1.42002", \
            "1.31692, 1.36203, 1.5129" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.0966259, 0.137909, 0.325145", \
            "0.0967603, 0.137934, 0.325155", \
            "0.0978698, 0.138728, 0.325695" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.20898, 1.21126, 1.22388", \
            "1.22571, 1.228, 1.24048", \
            "1.46747, 1.47, 1.4823" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.06273, 1.06613, 1.0773", \
            "1.08631, 1.0898, 1.10158", \
            "1.34545, 1.34885, 1.36196" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.04;
      timing () {
        related_pin : "E";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.26269, 1.36031, 1.69447", \
            "1.30755, 1.40526, 1.73948", \
            "1.40109, 1.49962, 1.83518" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.150655, 0.247012, 0.603191", \
            "0.15068, 0.247061, 0.603271", \
            "0.151106, 0.247895, 0.603975" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.995184, 1.04195, 1.19679", \
            "1.03649, 1.08318, 1.23785", \
            "1.11914, 1.16581, 1.32021" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.0876214, 0.130849, 0.317299", \
            "0.0872325, 0.130775, 0.317342", \
            "0.0877309, 0.130979, 0.317432" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.06273, 1.06613, 1.0773", \
            "1.08631, 1.0898, 1.10158", \
            "1.34545, 1.34885, 1.36196" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.20898, 1.21126, 1.22388", \
            "1.22571, 1.228, 1.24048", \
            "1.46747, 1.47, 1.4823" \
          );
        }
      }
    }
  }
  cell (ovtl_fill1) {
    area : 2.4192;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (ovtl_fill2) {
    area : 4.8384;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (ovtl_invx1) {
    area : 7.2576;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 61.7935;
    leakage_power () {
      when : "!A";
      value : 26.213;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 97.374;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00456667;
      rise_capacitance : 0.00456313;
      fall_capacitance : 0.0045702;
      max_transition : 1.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x9) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.08");
          values ( \
            "0.0351807, 0.0467556, 0.0651431, 0.100504, 0.135165, 0.16956, 0.238021, 0.306294, 0.578857", \
            "0.0443847, 0.0551952, 0.0731342, 0.10845, 0.14327, 0.177823, 0.246521, 0.314948, 0.587808", \
            "0.0563416, 0.0703845, 0.0894978, 0.124031, 0.158538, 0.192967, 0.261595, 0.330035, 0.603026", \
            "0.0744691, 0.0920617, 0.116727, 0.157559, 0.191995, 0.225922, 0.293878, 0.361985, 0.634419", \
            "0.103374, 0.126103, 0.157471, 0.209034, 0.253126, 0.292624, 0.362431, 0.429669, 0.700053", \
            "0.127751, 0.154524, 0.191203, 0.250728, 0.301222, 0.346664, 0.427667, 0.499364, 0.7679", \
            "0.149733, 0.179901, 0.221105, 0.287518, 0.343367, 0.393389, 0.482835, 0.562687, 0.837077", \
            "0.189575, 0.225359, 0.274132, 0.352264, 0.417348, 0.475107, 0.577687, 0.669494, 0.976903", \
            "0.226109, 0.266527, 0.321602, 0.409616, 0.482598, 0.547089, 0.660809, 0.761966, 1.10274" \
          );
        }
        rise_transition (delay_9x9) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.08");
          values ( \
            "0.0280051, 0.0427087, 0.0672808, 0.11647, 0.165686, 0.214903, 0.31335, 0.411798, 0.8056", \
            "0.03087, 0.0435512, 0.0672361, 0.116511, 0.165693, 0.214926, 0.313365, 0.41181, 0.805604", \
            "0.0420598, 0.0531551, 0.0731419, 0.117702, 0.165742, 0.214961, 0.313418, 0.411829, 0.805624", \
            "0.0556691, 0.0710288, 0.0937756, 0.132644, 0.175015, 0.219788, 0.313942, 0.411898, 0.805618", \
            "0.0796717, 0.0981371, 0.124798, 0.171535, 0.212092, 0.251652, 0.335503, 0.423973, 0.805638", \
            "0.100676, 0.122131, 0.152099, 0.203403, 0.249384, 0.291733, 0.370562, 0.453181, 0.812312", \
            "0.119757, 0.143967, 0.177175, 0.232478, 0.281603, 0.327339, 0.410408, 0.489364, 0.83207", \
            "0.154326, 0.183361, 0.222624, 0.285922, 0.340202, 0.390295, 0.48308, 0.568224, 0.891444", \
            "0.185856, 0.219041, 0.263683, 0.334582, 0.394099, 0.447969, 0.546978, 0.638776, 0.964026" \
          );
        }
        cell_fall (delay_9x9) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.08");
          values ( \
            "0.0272771, 0.034843, 0.0469054, 0.0702524, 0.0932448, 0.116107, 0.161676, 0.207157, 0.388834", \
            "0.0350296, 0.043427, 0.0552772, 0.0786132, 0.101668, 0.124577, 0.170226, 0.215758, 0.397529", \
            "0.0414386, 0.0531616, 0.0689353, 0.0937264, 0.116619, 0.139425, 0.184999, 0.23049, 0.41222", \
            "0.0477811, 0.063449, 0.0847777, 0.118683, 0.146459, 0.170602, 0.215816, 0.261026, 0.442261", \
            "0.0520774, 0.0731008, 0.101687, 0.147216, 0.184764, 0.217617, 0.27464, 0.324065, 0.504228", \
            "0.0516766, 0.0767053, 0.110731, 0.164873, 0.20946, 0.248544, 0.316469, 0.375563, 0.567638", \
            "0.0488986, 0.0772274, 0.115748, 0.177042, 0.227486, 0.271648, 0.348432, 0.415267, 0.630756", \
            "0.0393315, 0.0730584, 0.118948, 0.191984, 0.252067, 0.304668, 0.396004, 0.475426, 0.732242", \
            "0.0265839, 0.0647181, 0.116666, 0.199397, 0.267451, 0.327027, 0.430378, 0.520295, 0.810532" \
          );
        }
        fall_transition (delay_9x9) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.08");
          values ( \
            "0.0171708, 0.0263352, 0.0416928, 0.0724376, 0.103199, 0.133968, 0.195516, 0.25707, 0.503286", \
            "0.0222125, 0.0291611, 0.0425918, 0.0724557, 0.103224, 0.133993, 0.195538, 0.257088, 0.503289", \
            "0.0328013, 0.041345, 0.052775, 0.0774944, 0.105242, 0.134543, 0.195639, 0.257155, 0.503307", \
            "0.0488301, 0.0601304, 0.0756116, 0.10101, 0.123485, 0.148181, 0.2023, 0.259348, 0.503405", \
            "0.0754457, 0.0908867, 0.111371, 0.144037, 0.171701, 0.196435, 0.241659, 0.289709, 0.50886", \
            "0.098362, 0.117295, 0.142056, 0.180544, 0.212487, 0.241026, 0.291694, 0.336691, 0.534703", \
            "0.119169, 0.141164, 0.169753, 0.213624, 0.249366, 0.280976, 0.337106, 0.386954, 0.57282", \
            "0.156975, 0.184244, 0.219528, 0.273029, 0.315744, 0.352935, 0.417768, 0.475307, 0.667965", \
            "0.191608, 0.223383, 0.26449, 0.326527, 0.37568, 0.417937, 0.490834, 0.554588, 0.767712" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x9) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.08");
          values ( \
            "0.0288509, 0.0293377, 0.030518, 0.0318055, 0.0324028, 0.03274, 0.033107, 0.0333016, 0.0320472", \
            "0.0296644, 0.0303502, 0.0314883, 0.0322154, 0.0326208, 0.0328563, 0.0331183, 0.0332626, 0.0321781", \
            "0.0312389, 0.0312474, 0.0305294, 0.0316339, 0.0312185, 0.0314214, 0.0318578, 0.0321677, 0.031871", \
            "0.0363595, 0.0356172, 0.034805, 0.034257, 0.0338244, 0.0335412, 0.0334174, 0.0332804, 0.0327703", \
            "0.0480006, 0.0466063, 0.0448913, 0.0425948, 0.0410169, 0.0399165, 0.0384523, 0.0375186, 0.0356356", \
            "0.0602354, 0.0584327, 0.0561026, 0.0528089, 0.0504808, 0.0486478, 0.0460537, 0.0443956, 0.0404534", \
            "0.07271, 0.0706123, 0.0678208, 0.0637222, 0.0607257, 0.0583706, 0.0548445, 0.0522001, 0.0461707", \
            "0.0980011, 0.0954835, 0.0920239, 0.0866962, 0.0826268, 0.0793328, 0.0741953, 0.0702493, 0.0603226", \
            "0.123529, 0.120709, 0.116765, 0.110524, 0.105609, 0.101548, 0.0950702, 0.0899768, 0.0765686" \
          );
        }
        fall_power (energy_9x9) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.08");
          values ( \
            "-0.00763394, -0.00696636, -0.00629086, -0.00567835, -0.00540626, -0.00525366, -0.0050874, -0.00499814, -0.00485372", \
            "-0.00775313, -0.00739078, -0.00685606, -0.00624213, -0.00590144, -0.00568233, -0.00541875, -0.00526699, -0.00501041", \
            "-0.00614781, -0.00622559, -0.00617983, -0.00590074, -0.0056427, -0.00547604, -0.00528253, -0.0051535, -0.00490937", \
            "-0.0011061, -0.00179082, -0.00250449, -0.00321817, -0.00356955, -0.00373411, -0.00396036, -0.00405455, -0.00429054", \
            "0.0106013, 0.00928164, 0.007616, 0.00540215, 0.0039761, 0.00296504, 0.00160729, 0.000713483, -0.00115072", \
            "0.0229166, 0.0212307, 0.0189844, 0.0157233, 0.0134221, 0.0116915, 0.00920228, 0.00746662, 0.00366048", \
            "0.0354636, 0.0335202, 0.0308607, 0.026824, 0.0238246, 0.0214684, 0.0179688, 0.0154467, 0.00963681", \
            "0.0608753, 0.0585749, 0.0553328, 0.0501815, 0.0461276, 0.0428039, 0.0376003, 0.0336553, 0.023967", \
            "0.0865002, 0.0839493, 0.0802956, 0.0743462, 0.0695281, 0.0654635, 0.058895, 0.05375, 0.0404957" \
          );
        }
      }
    }
  }
  cell (ovtl_invx4) {
    area : 19.3536;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 245.379;
    leakage_power () {
      when : "!A";
      value : 104.075;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 386.682;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0179052;
      rise_capacitance : 0.0178913;
      fall_capacitance : 0.017919;
      max_transition : 1.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x10) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32");
          values ( \
            "0.0312339, 0.0429322, 0.0614376, 0.0793149, 0.0968807, 0.131563, 0.165966, 0.234432, 0.302705, 0.575264", \
            "0.0406333, 0.0515347, 0.0694658, 0.0872121, 0.104806, 0.139646, 0.174207, 0.242919, 0.311354, 0.584212", \
            "0.0509259, 0.0658146, 0.0859445, 0.10316, 0.120434, 0.154932, 0.189343, 0.257979, 0.326437, 0.599426", \
            "0.0675512, 0.0863168, 0.111906, 0.133912, 0.153652, 0.188432, 0.222339, 0.290335, 0.358371, 0.630841", \
            "0.0942611, 0.118669, 0.151349, 0.1791, 0.204055, 0.248737, 0.288646, 0.358889, 0.426102, 0.696489", \
            "0.116944, 0.145755, 0.184052, 0.216267, 0.245, 0.296191, 0.342051, 0.423653, 0.495767, 0.76436", \
            "0.137507, 0.170009, 0.213079, 0.249145, 0.281147, 0.337808, 0.388311, 0.478398, 0.558658, 0.833555", \
            "0.175027, 0.2136, 0.26463, 0.30719, 0.344787, 0.410871, 0.469275, 0.572584, 0.664835, 0.97329", \
            "0.209653, 0.253226, 0.310864, 0.358866, 0.401201, 0.475352, 0.540566, 0.655188, 0.756866, 1.09871" \
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32");
          values ( \
            "0.0226462, 0.0373922, 0.0619807, 0.0865899, 0.111205, 0.160428, 0.209653, 0.308102, 0.406554, 0.80036", \
            "0.0266225, 0.0388682, 0.0619697, 0.0866162, 0.111207, 0.160456, 0.209666, 0.308112, 0.40656, 0.800364", \
            "0.036742, 0.0492391, 0.0686835, 0.0901011, 0.112778, 0.160472, 0.20972, 0.308167, 0.406585, 0.800368", \
            "0.0495608, 0.0656939, 0.0891337, 0.108583, 0.128315, 0.17041, 0.214894, 0.308976, 0.406723, 0.800458", \
            "0.0720403, 0.0918076, 0.119346, 0.143983, 0.166877, 0.208056, 0.247251, 0.330961, 0.419158, 0.800466", \
            "0.0916722, 0.114843, 0.146024, 0.173123, 0.198206, 0.244701, 0.287388, 0.366357, 0.448571, 0.807383", \
            "0.109509, 0.135769, 0.170513, 0.200052, 0.226975, 0.276581, 0.322529, 0.406271, 0.485011, 0.827283", \
            "0.141941, 0.173539, 0.214778, 0.249106, 0.279674, 0.334671, 0.385116, 0.478407, 0.563766, 0.886942", \
            "0.17166, 0.207809, 0.254785, 0.293517, 0.327646, 0.387983, 0.442294, 0.541977, 0.633991, 0.959811" \
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32");
          values ( \
            "0.0245861, 0.0322165, 0.0443397, 0.0561101, 0.0677173, 0.0907177, 0.113579, 0.159147, 0.204625, 0.386297", \
            "0.0314522, 0.0407555, 0.0527245, 0.0644476, 0.0760771, 0.0991204, 0.122047, 0.167692, 0.213221, 0.394991", \
            "0.0365233, 0.0491875, 0.0657434, 0.0794293, 0.0912012, 0.114087, 0.136897, 0.182469, 0.227947, 0.409678", \
            "0.0412103, 0.0581057, 0.0804438, 0.0990092, 0.115295, 0.143596, 0.168101, 0.213305, 0.258481, 0.439718", \
            "0.0432343, 0.0659297, 0.0958785, 0.12077, 0.142674, 0.180845, 0.21416, 0.271718, 0.32147, 0.501712", \
            "0.0411475, 0.0681691, 0.103826, 0.133439, 0.159472, 0.20484, 0.244389, 0.31293, 0.372464, 0.565143", \
            "0.0369802, 0.0675695, 0.107942, 0.141472, 0.170941, 0.222253, 0.266981, 0.344432, 0.411736, 0.628134", \
            "0.0251645, 0.0615586, 0.109658, 0.149619, 0.184734, 0.245871, 0.29912, 0.391265, 0.471267, 0.729102", \
            "0.0105892, 0.0517189, 0.106158, 0.151409, 0.191184, 0.260426, 0.320744, 0.425076, 0.515583, 0.806971" \
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32");
          values ( \
            "0.0137862, 0.0230011, 0.0383566, 0.0537448, 0.0691302, 0.0999023, 0.130675, 0.192233, 0.253787, 0.500008", \
            "0.0202426, 0.0265718, 0.0396358, 0.0539836, 0.0691486, 0.0999199, 0.130688, 0.192245, 0.253803, 0.500015", \
            "0.0293872, 0.0385323, 0.0505973, 0.0621077, 0.0747843, 0.10229, 0.131309, 0.192266, 0.253824, 0.500052", \
            "0.044257, 0.0565039, 0.072668, 0.0863399, 0.0986593, 0.12109, 0.145674, 0.199351, 0.256148, 0.50011", \
            "0.0690938, 0.0859886, 0.107525, 0.125303, 0.141033, 0.168948, 0.194078, 0.239161, 0.287125, 0.505871", \
            "0.0905107, 0.111306, 0.137442, 0.158574, 0.177052, 0.209448, 0.23827, 0.289274, 0.334504, 0.531967", \
            "0.110023, 0.134199, 0.164428, 0.188675, 0.209656, 0.245978, 0.277877, 0.33436, 0.384474, 0.570251", \
            "0.145614, 0.175594, 0.212967, 0.242717, 0.268192, 0.311762, 0.349308, 0.414842, 0.472582, 0.665691", \
            "0.178372, 0.213286, 0.256834, 0.291393, 0.32093, 0.370995, 0.413828, 0.48749, 0.551527, 0.765317" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x10) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32");
          values ( \
            "0.103922, 0.105336, 0.110558, 0.114018, 0.116221, 0.118768, 0.120181, 0.121696, 0.122493, 0.117893", \
            "0.107237, 0.11026, 0.115025, 0.113101, 0.117995, 0.119699, 0.12068, 0.121753, 0.12234, 0.118367", \
            "0.114581, 0.11425, 0.111386, 0.116029, 0.11574, 0.114076, 0.114899, 0.11667, 0.117934, 0.117025", \
            "0.135995, 0.132623, 0.129069, 0.127351, 0.126552, 0.124724, 0.123536, 0.122997, 0.122433, 0.120552", \
            "0.183526, 0.177404, 0.170064, 0.164696, 0.160454, 0.153927, 0.149372, 0.143362, 0.139544, 0.131965", \
            "0.233061, 0.225251, 0.215369, 0.207794, 0.20165, 0.192065, 0.184576, 0.173967, 0.167216, 0.15127", \
            "0.283389, 0.27437, 0.262604, 0.253296, 0.245591, 0.233287, 0.223664, 0.209311, 0.198582, 0.174223", \
            "0.385169, 0.374432, 0.359954, 0.348077, 0.337949, 0.321285, 0.307863, 0.28701, 0.271034, 0.23096", \
            "0.487727, 0.475751, 0.459314, 0.445562, 0.433622, 0.413537, 0.39701, 0.370753, 0.350152, 0.296099" \
          );
        }
        fall_power (energy_9x10) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32");
          values ( \
            "-0.0404571, -0.0373191, -0.0341947, -0.0325034, -0.0314759, -0.0303134, -0.0296744, -0.0289884, -0.028624, -0.0280446", \
            "-0.0404226, -0.0388031, -0.0364749, -0.0349399, -0.0337958, -0.0323477, -0.0314288, -0.0303372, -0.0297146, -0.0286723", \
            "-0.0330012, -0.0335422, -0.0334449, -0.0328973, -0.032335, -0.0312624, -0.0305683, -0.029774, -0.0292481, -0.0282593", \
            "-0.0117823, -0.0149379, -0.0181517, -0.0200489, -0.0212825, -0.0227793, -0.0234785, -0.0244116, -0.0248091, -0.0257683", \
            "0.0360704, 0.0302912, 0.0231364, 0.0178588, 0.0137801, 0.00782883, 0.0036438, -0.00193466, -0.00558427, -0.0131476", \
            "0.0859055, 0.0786359, 0.0691223, 0.0616336, 0.0554961, 0.0459718, 0.038849, 0.0286603, 0.0215928, 0.0061743", \
            "0.136492, 0.128181, 0.116995, 0.107898, 0.100233, 0.0878757, 0.078215, 0.0639278, 0.0536735, 0.0301623", \
            "0.238694, 0.228932, 0.215405, 0.204034, 0.194152, 0.177542, 0.163974, 0.142802, 0.1268, 0.0876494", \
            "0.341583, 0.330801, 0.315624, 0.30263, 0.29116, 0.271484, 0.254936, 0.228267, 0.207431, 0.153923" \
          );
        }
      }
    }
  }
  cell (ovtl_tap) {
    area : 9.6768;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (ovtl_tiehi) {
    area : 7.2576;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
      related_pg_pin : VDD;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.08;
    }
  }
  cell (ovtl_tielo) {
    area : 7.2576;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
      related_pg_pin : VDD;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.08;
    }
  }
}
