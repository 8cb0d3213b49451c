/* written by python -m ovtl.char from the netlists of signoff extract; do not edit */
library (ovtl_hv_tt) {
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
  nom_temperature : 25;
  nom_voltage : 3.3;
  operating_conditions (ovtl_hv_tt) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : ovtl_hv_tt;
  voltage_map (VDD, 3.3);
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
    cell_leakage_power : 1.6835;
    leakage_power () {
      when : "!A";
      value : 1.861;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.506;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00479967;
      rise_capacitance : 0.0047973;
      fall_capacitance : 0.00480203;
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
            "0.0749414, 0.0836978, 0.0964712, 0.119933, 0.164892, 0.253233, 0.428643", \
            "0.0823878, 0.0911261, 0.103852, 0.127251, 0.172138, 0.26049, 0.435946", \
            "0.0954665, 0.104082, 0.116606, 0.13971, 0.184399, 0.272631, 0.448095", \
            "0.112266, 0.121469, 0.134388, 0.157597, 0.202156, 0.290288, 0.465552", \
            "0.129762, 0.139773, 0.153577, 0.177271, 0.221521, 0.309334, 0.484321", \
            "0.142077, 0.153329, 0.168604, 0.194008, 0.239009, 0.326747, 0.501501", \
            "0.141489, 0.153718, 0.17011, 0.197104, 0.243392, 0.331852, 0.507602", \
            "0.134297, 0.147333, 0.164691, 0.193011, 0.240689, 0.329994, 0.507195" \
          );
        }
        rise_transition (delay_8x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0210096, 0.0295863, 0.0438262, 0.0733826, 0.134754, 0.259365, 0.509219", \
            "0.0210158, 0.0296128, 0.0438874, 0.0734493, 0.134769, 0.259376, 0.509227", \
            "0.0215688, 0.0300751, 0.0442292, 0.073705, 0.13495, 0.259425, 0.509232", \
            "0.0245673, 0.0331402, 0.0468727, 0.0754209, 0.135721, 0.259612, 0.509278", \
            "0.0289977, 0.0378752, 0.0514758, 0.0788878, 0.137686, 0.260775, 0.509844", \
            "0.0361493, 0.045343, 0.0594097, 0.086164, 0.14301, 0.263822, 0.511499", \
            "0.0419978, 0.0515457, 0.0659083, 0.0928878, 0.148658, 0.268393, 0.514851", \
            "0.0470803, 0.0570106, 0.0716218, 0.0988994, 0.15419, 0.273202, 0.519448" \
          );
        }
        cell_fall (delay_8x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.082391, 0.0911546, 0.103262, 0.123367, 0.158132, 0.223043, 0.350801", \
            "0.0915762, 0.100303, 0.112359, 0.132426, 0.167186, 0.232104, 0.359871", \
            "0.109146, 0.117765, 0.129709, 0.149691, 0.184447, 0.249317, 0.377078", \
            "0.140373, 0.14943, 0.161798, 0.18223, 0.21711, 0.282, 0.409535", \
            "0.189231, 0.199058, 0.21227, 0.233861, 0.26982, 0.335245, 0.46267", \
            "0.268018, 0.279096, 0.293833, 0.317468, 0.355771, 0.422215, 0.549648", \
            "0.335224, 0.34726, 0.363231, 0.388643, 0.429326, 0.497973, 0.6265", \
            "0.396362, 0.409169, 0.426162, 0.45306, 0.495862, 0.566743, 0.697307" \
          );
        }
        fall_transition (delay_8x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0211282, 0.0280399, 0.0382414, 0.0574508, 0.0963616, 0.17782, 0.345414", \
            "0.0211391, 0.0280674, 0.0383551, 0.0576192, 0.096453, 0.177848, 0.34543", \
            "0.0213574, 0.0283183, 0.0386204, 0.0579666, 0.0967682, 0.177991, 0.345482", \
            "0.024821, 0.0317689, 0.0418793, 0.0603872, 0.0980658, 0.178572, 0.345552", \
            "0.029917, 0.0372061, 0.0474774, 0.0658763, 0.102611, 0.181347, 0.346419", \
            "0.0383604, 0.0463829, 0.0572139, 0.0759065, 0.111017, 0.186256, 0.348448", \
            "0.0451999, 0.0539357, 0.0654478, 0.0846856, 0.120043, 0.193468, 0.352271", \
            "0.051116, 0.0604734, 0.0726412, 0.0925834, 0.128077, 0.201025, 0.358033" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0599716, 0.0601733, 0.0617844, 0.0646341, 0.0677203, 0.0703156, 0.071952", \
            "0.061562, 0.0612068, 0.0616358, 0.0616747, 0.0628736, 0.0664404, 0.0685647", \
            "0.0669363, 0.0660155, 0.0663363, 0.0670892, 0.078965, 0.0843019, 0.085543", \
            "0.080938, 0.0793655, 0.0780666, 0.0773339, 0.0780015, 0.0792191, 0.0805761", \
            "0.113061, 0.110231, 0.107788, 0.105359, 0.103776, 0.103468, 0.103826", \
            "0.1801, 0.175307, 0.17108, 0.166519, 0.162063, 0.158865, 0.156988", \
            "0.247327, 0.241181, 0.235389, 0.229259, 0.222812, 0.216829, 0.21277", \
            "0.314153, 0.307065, 0.299871, 0.29236, 0.284331, 0.276454, 0.270404" \
          );
        }
        fall_power (energy_8x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.121871, 0.120524, 0.119957, 0.120108, 0.120608, 0.121076, 0.121391", \
            "0.122747, 0.121286, 0.119991, 0.119134, 0.121904, 0.120854, 0.126496", \
            "0.127019, 0.12506, 0.12323, 0.122844, 0.121227, 0.146562, 0.144321", \
            "0.141677, 0.13903, 0.136965, 0.135867, 0.134725, 0.132514, 0.13247", \
            "0.17463, 0.170838, 0.167187, 0.163809, 0.161229, 0.159859, 0.159037", \
            "0.241939, 0.236785, 0.231121, 0.225067, 0.219641, 0.215344, 0.212573", \
            "0.309218, 0.303238, 0.29622, 0.28805, 0.280284, 0.273525, 0.26864", \
            "0.375966, 0.369418, 0.361413, 0.351529, 0.341725, 0.333005, 0.326216" \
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
    cell_leakage_power : 58.1585;
    leakage_power () {
      when : "!E & !Q";
      value : 58.308;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!E & Q";
      value : 58.009;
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
      capacitance : 0.00267332;
      rise_capacitance : 0.0026711;
      fall_capacitance : 0.00267554;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1125");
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
            "0.0375, -0.025", \
            "0.0687, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.1937, 0.0375" \
          );
        }
      }
    }
    pin (B0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00269745;
      rise_capacitance : 0.00269495;
      fall_capacitance : 0.00269994;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1125");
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
            "0.0375, -0.025", \
            "0.0687, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.1937, 0.0375" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00269831;
      rise_capacitance : 0.00269568;
      fall_capacitance : 0.00270093;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.15");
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
            "0.0375, -0.025", \
            "0.0687, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.1312, 0.0375" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00270699;
      rise_capacitance : 0.00270427;
      fall_capacitance : 0.00270972;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.15");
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
            "0.0375, -0.025", \
            "0.0687, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.1312, 0.0375" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00482468;
      rise_capacitance : 0.00482942;
      fall_capacitance : 0.00481994;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.15");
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
            "0.0375, -0.025", \
            "0.0687, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.1312, 0.0375" \
          );
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00481855;
      rise_capacitance : 0.00482358;
      fall_capacitance : 0.00481352;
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
            "0.0375, -0.025", \
            "0.0687, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.1312, 0.0375" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0105964;
      rise_capacitance : 0.0105755;
      fall_capacitance : 0.0106173;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.15");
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
            "0.0375, -0.025", \
            "0.0687, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.1312, 0.0375" \
          );
        }
      }
    }
    pin (B3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0105935;
      rise_capacitance : 0.010573;
      fall_capacitance : 0.0106139;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.15");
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
            "0.0375, -0.025", \
            "0.0687, 0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0687, -0.0563", \
            "0.1312, 0.0375" \
          );
        }
      }
    }
    pin (E) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.167834;
      rise_capacitance : 0.164963;
      fall_capacitance : 0.170706;
      rise_capacitance_range (0.145552, 0.164963);
      fall_capacitance_range (0.145815, 0.170706);
      max_transition : 0.8;
      min_pulse_width_high : 0.925;
      min_pulse_width_low : 0.775;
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
            "0.779963, 0.825201, 0.977558", \
            "0.823922, 0.869832, 1.02235", \
            "0.922902, 0.969773, 1.12342" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.129559, 0.16414, 0.316397", \
            "0.129994, 0.164389, 0.316417", \
            "0.132939, 0.16792, 0.31723" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.766245, 0.796688, 0.900996", \
            "0.810396, 0.841039, 0.945399", \
            "0.911576, 0.942521, 1.04731" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.0546603, 0.0825388, 0.205842", \
            "0.0544733, 0.0829657, 0.206094", \
            "0.0562775, 0.0847507, 0.207663" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "4.59924, 4.60188, 4.61459", \
            "4.80482, 4.80765, 4.82029", \
            "6.45916, 6.46186, 6.47478" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "4.18839, 4.19179, 4.20702", \
            "4.42235, 4.42558, 4.44096", \
            "6.09527, 6.09843, 6.11353" \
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
            "0.774377, 0.819579, 0.970999", \
            "0.819476, 0.864401, 1.0164", \
            "0.923394, 0.970216, 1.1247" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.117074, 0.15006, 0.300096", \
            "0.11744, 0.151148, 0.300329", \
            "0.121502, 0.155064, 0.301588" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.787425, 0.821265, 0.928631", \
            "0.831518, 0.865345, 0.972827", \
            "0.927978, 0.962236, 1.07001" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.0536158, 0.0802117, 0.200898", \
            "0.0536883, 0.0817009, 0.20081", \
            "0.0548018, 0.0825127, 0.20215" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "4.18839, 4.19179, 4.20702", \
            "4.42235, 4.42558, 4.44096", \
            "6.09527, 6.09843, 6.11353" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "4.59924, 4.60188, 4.61459", \
            "4.80482, 4.80765, 4.82029", \
            "6.45916, 6.46186, 6.47478" \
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
    cell_leakage_power : 15.3555;
    leakage_power () {
      when : "!E & !Q";
      value : 15.506;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!E & Q";
      value : 15.205;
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
      capacitance : 0.00269313;
      rise_capacitance : 0.00269071;
      fall_capacitance : 0.00269556;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1125");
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
            "0.0062, -0.025", \
            "0.0375, 0.0062" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0375, -0.0563", \
            "0.1312, 0.0375" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00270282;
      rise_capacitance : 0.00270025;
      fall_capacitance : 0.00270538;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1125");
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
            "0.0375, -0.025" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0375, -0.0563", \
            "0.1312, 0.0375" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00271698;
      rise_capacitance : 0.00271416;
      fall_capacitance : 0.00271979;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1125");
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
            "0.0062, -0.025", \
            "0.0375, 0.0062" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ( \
            "0.0375, -0.0563", \
            "0.1312, 0.0375" \
          );
        }
      }
    }
    pin (E) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0559044;
      rise_capacitance : 0.0559799;
      fall_capacitance : 0.0558289;
      rise_capacitance_range (0.0520885, 0.0559799);
      fall_capacitance_range (0.0512509, 0.0558289);
      max_transition : 0.8;
      min_pulse_width_high : 1;
      min_pulse_width_low : 0.475;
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
            "0.660623, 0.717487, 0.927459", \
            "0.691741, 0.748494, 0.958466", \
            "0.737945, 0.794395, 1.00427" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.122432, 0.173292, 0.396901", \
            "0.121597, 0.173632, 0.39682", \
            "0.121685, 0.173035, 0.396679" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.732296, 0.763328, 0.869036", \
            "0.764052, 0.795339, 0.901093", \
            "0.820709, 0.85211, 0.958137" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.0659876, 0.0932536, 0.221739", \
            "0.0654735, 0.0938652, 0.221639", \
            "0.0669437, 0.094439, 0.222264" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.48823, 1.4924, 1.51049", \
            "1.5749, 1.57895, 1.59708", \
            "2.16635, 2.17038, 2.18861" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.33947, 1.34395, 1.36228", \
            "1.43301, 1.43763, 1.45616", \
            "1.99145, 1.99586, 2.01442" \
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
            "0.782117, 0.844426, 1.05962", \
            "0.814316, 0.87672, 1.09205", \
            "0.872512, 0.936137, 1.1531" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.098273, 0.157788, 0.382324", \
            "0.0981722, 0.157078, 0.382462", \
            "0.098125, 0.15849, 0.38265" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.633781, 0.666049, 0.774114", \
            "0.664614, 0.697162, 0.805098", \
            "0.709667, 0.742198, 0.850051" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "0.0597587, 0.0879227, 0.215587", \
            "0.0588249, 0.0879824, 0.215594", \
            "0.0583004, 0.0882869, 0.21601" \
          );
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.33947, 1.34395, 1.36228", \
            "1.43301, 1.43763, 1.45616", \
            "1.99145, 1.99586, 2.01442" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ( \
            "1.48823, 1.4924, 1.51049", \
            "1.5749, 1.57895, 1.59708", \
            "2.16635, 2.17038, 2.18861" \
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
    cell_leakage_power : 0.5635;
    leakage_power () {
      when : "!A";
      value : 0.393;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.734;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00477867;
      rise_capacitance : 0.00477467;
      fall_capacitance : 0.00478267;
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
            "0.0245102, 0.0318041, 0.0436346, 0.0665409, 0.0889613, 0.111164, 0.155275, 0.199205, 0.37438", \
            "0.03378, 0.0419564, 0.0530511, 0.0754181, 0.0977008, 0.119884, 0.164052, 0.208061, 0.383432", \
            "0.0450208, 0.0551667, 0.0694519, 0.092748, 0.114525, 0.136351, 0.180135, 0.223959, 0.399092", \
            "0.0636802, 0.0766667, 0.0945593, 0.124193, 0.149614, 0.172134, 0.215097, 0.258185, 0.432057", \
            "0.0946363, 0.111908, 0.135335, 0.173011, 0.204835, 0.233542, 0.285039, 0.330765, 0.501901", \
            "0.121874, 0.14242, 0.170216, 0.214494, 0.251362, 0.284167, 0.342867, 0.395709, 0.574443", \
            "0.14721, 0.170474, 0.201928, 0.251868, 0.293171, 0.329646, 0.39425, 0.452181, 0.647772", \
            "0.194662, 0.222375, 0.259868, 0.319292, 0.368173, 0.411111, 0.48626, 0.552658, 0.776981", \
            "0.239557, 0.270914, 0.313392, 0.380716, 0.43601, 0.484442, 0.568804, 0.642812, 0.889454" \
          );
        }
        rise_transition (delay_9x9) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.08");
          values ( \
            "0.0173461, 0.0267226, 0.0423448, 0.0735583, 0.104781, 0.136009, 0.198472, 0.260935, 0.510799", \
            "0.0231528, 0.0302595, 0.0437683, 0.0735872, 0.104817, 0.136038, 0.198495, 0.260953, 0.510802", \
            "0.0312724, 0.0403914, 0.0527577, 0.0787221, 0.106966, 0.136738, 0.19858, 0.261016, 0.510828", \
            "0.0440699, 0.0547065, 0.0704086, 0.0976208, 0.122447, 0.148834, 0.204704, 0.263227, 0.510957", \
            "0.0657953, 0.0795072, 0.0984282, 0.130621, 0.159766, 0.186631, 0.236478, 0.288655, 0.515778", \
            "0.0845093, 0.100936, 0.12316, 0.159287, 0.190997, 0.220587, 0.275405, 0.32477, 0.537517", \
            "0.101515, 0.120314, 0.145537, 0.185668, 0.219829, 0.251129, 0.310032, 0.36362, 0.56776", \
            "0.132592, 0.155332, 0.185806, 0.233542, 0.272923, 0.308049, 0.371968, 0.431257, 0.640375", \
            "0.161291, 0.187284, 0.222196, 0.276706, 0.321082, 0.360079, 0.429396, 0.492409, 0.717596" \
          );
        }
        cell_fall (delay_9x9) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.08");
          values ( \
            "0.0200372, 0.0253024, 0.0337981, 0.0502726, 0.0664718, 0.0825625, 0.114605, 0.146568, 0.274188", \
            "0.0243457, 0.0315591, 0.0413962, 0.0576021, 0.0737097, 0.0897715, 0.121801, 0.15376, 0.281397", \
            "0.0264833, 0.0359691, 0.048964, 0.0697838, 0.0869506, 0.102833, 0.134603, 0.166412, 0.293792", \
            "0.0264534, 0.0389227, 0.0559543, 0.0833388, 0.106162, 0.126313, 0.161551, 0.193202, 0.319642", \
            "0.0200177, 0.0366086, 0.059228, 0.0954487, 0.125445, 0.151956, 0.198412, 0.23926, 0.374003", \
            "0.010083, 0.0297221, 0.056506, 0.0993141, 0.134791, 0.165999, 0.220455, 0.268413, 0.425698", \
            "-0.00159268, 0.0205334, 0.0507253, 0.0990108, 0.138968, 0.174044, 0.235335, 0.289059, 0.465152", \
            "-0.0278715, -0.00172137, 0.0340346, 0.0912371, 0.138571, 0.180124, 0.25263, 0.315971, 0.522639", \
            "-0.0564254, -0.0270292, 0.0132502, 0.0777736, 0.131149, 0.178019, 0.2598, 0.331142, 0.563395" \
          );
        }
        fall_transition (delay_9x9) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.08");
          values ( \
            "0.0118139, 0.0176482, 0.0282397, 0.0493523, 0.0704661, 0.0915807, 0.133819, 0.17606, 0.345036", \
            "0.0189572, 0.0242288, 0.0320891, 0.0505117, 0.0705137, 0.0916, 0.133831, 0.176067, 0.345046", \
            "0.0276969, 0.0346511, 0.0443881, 0.060567, 0.0776319, 0.0960309, 0.134879, 0.176181, 0.345089", \
            "0.0424959, 0.051647, 0.0640264, 0.0843777, 0.101936, 0.117867, 0.151252, 0.186881, 0.34557", \
            "0.0671861, 0.0800362, 0.0967982, 0.122888, 0.144721, 0.164286, 0.199692, 0.231724, 0.367877", \
            "0.0886367, 0.104503, 0.125051, 0.156384, 0.181819, 0.204195, 0.244408, 0.280339, 0.409198", \
            "0.108323, 0.126784, 0.150631, 0.186751, 0.215623, 0.240722, 0.284925, 0.324075, 0.459183", \
            "0.144555, 0.167404, 0.196935, 0.241423, 0.276539, 0.306676, 0.35855, 0.403733, 0.555942", \
            "0.178235, 0.204771, 0.239164, 0.290913, 0.331643, 0.366327, 0.425413, 0.476237, 0.64313" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x9) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.08");
          values ( \
            "0.0357848, 0.0352381, 0.036431, 0.038378, 0.0394341, 0.0400656, 0.0407775, 0.0411653, 0.04178", \
            "0.0382004, 0.0385008, 0.0376351, 0.0399602, 0.0404118, 0.0407186, 0.0411009, 0.0413289, 0.0417438", \
            "0.0432371, 0.0425238, 0.0412354, 0.0413722, 0.0403016, 0.0401232, 0.0402246, 0.0403932, 0.0409548", \
            "0.0556825, 0.0541555, 0.0523162, 0.0498643, 0.048673, 0.0472769, 0.0456902, 0.0451085, 0.0437056", \
            "0.0821788, 0.0798227, 0.0767257, 0.0722599, 0.0690293, 0.066537, 0.0628566, 0.0599243, 0.0538324", \
            "0.109337, 0.106498, 0.102617, 0.0967257, 0.0922857, 0.088711, 0.0829859, 0.0789762, 0.0684065", \
            "0.13676, 0.133577, 0.129138, 0.122168, 0.116759, 0.112325, 0.105252, 0.0997334, 0.0852696", \
            "0.191984, 0.188314, 0.183088, 0.174579, 0.167683, 0.161888, 0.152418, 0.144868, 0.123951", \
            "0.24747, 0.243449, 0.237658, 0.228056, 0.220084, 0.213223, 0.201826, 0.192528, 0.166221" \
          );
        }
        fall_power (energy_9x9) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.08");
          values ( \
            "-0.0108634, -0.0101682, -0.0093042, -0.00841989, -0.00799008, -0.0077372, -0.0074536, -0.00729808, -0.00704421", \
            "-0.00922322, -0.00913355, -0.00889846, -0.00840429, -0.00809286, -0.00788056, -0.00761586, -0.00745748, -0.00717267", \
            "-0.00410899, -0.00480487, -0.00545366, -0.00596711, -0.00613424, -0.00618613, -0.00631068, -0.00638378, -0.00649537", \
            "0.0081907, 0.00666574, 0.00481327, 0.00248732, 0.00103881, 0.000112811, -0.00116749, -0.00199658, -0.00370069", \
            "0.0346635, 0.0323212, 0.0291704, 0.0245358, 0.0211982, 0.0186498, 0.0149618, 0.0123635, 0.00650874", \
            "0.0618433, 0.0590344, 0.0551281, 0.0490371, 0.0443679, 0.0406165, 0.0349067, 0.0306536, 0.0205223", \
            "0.0892967, 0.0861607, 0.0817195, 0.0745954, 0.0689367, 0.0642483, 0.0568331, 0.051143, 0.036955", \
            "0.144584, 0.140989, 0.135802, 0.127214, 0.120125, 0.114042, 0.104018, 0.0959625, 0.0745217", \
            "0.200127, 0.196208, 0.190492, 0.180867, 0.172755, 0.165678, 0.153701, 0.143798, 0.11618" \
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
    cell_leakage_power : 2.2395;
    leakage_power () {
      when : "!A";
      value : 1.544;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 2.935;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0187533;
      rise_capacitance : 0.0187381;
      fall_capacitance : 0.0187685;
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
            "0.0222919, 0.0295727, 0.0414325, 0.052997, 0.064373, 0.0868081, 0.109017, 0.153132, 0.197063, 0.372236", \
            "0.0308802, 0.0395648, 0.0509337, 0.0621055, 0.0732648, 0.0955487, 0.117737, 0.161911, 0.205916, 0.381287", \
            "0.0413792, 0.0521273, 0.066874, 0.0795765, 0.0906714, 0.112384, 0.134241, 0.177984, 0.221818, 0.39695", \
            "0.0588811, 0.0727594, 0.0913255, 0.107186, 0.121526, 0.147266, 0.170048, 0.212998, 0.256054, 0.42993", \
            "0.0881471, 0.106685, 0.131113, 0.15152, 0.169646, 0.201891, 0.23083, 0.282659, 0.32863, 0.499806", \
            "0.11411, 0.136187, 0.165201, 0.189301, 0.210573, 0.247933, 0.28106, 0.340151, 0.393233, 0.572342", \
            "0.1384, 0.163399, 0.196247, 0.22348, 0.247447, 0.289352, 0.326221, 0.391266, 0.449452, 0.645632", \
            "0.184139, 0.21392, 0.253088, 0.285537, 0.314025, 0.363688, 0.407064, 0.482787, 0.549546, 0.774489", \
            "0.227645, 0.261326, 0.3057, 0.342474, 0.374749, 0.430902, 0.479867, 0.564947, 0.639354, 0.886707" \
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32");
          values ( \
            "0.0141928, 0.0235886, 0.0392201, 0.0548387, 0.0704504, 0.10168, 0.132912, 0.195378, 0.257843, 0.507711", \
            "0.0211027, 0.0277683, 0.0409809, 0.0553625, 0.0704573, 0.101692, 0.132923, 0.19539, 0.257858, 0.507719", \
            "0.02794, 0.0374534, 0.0503833, 0.0627798, 0.0761045, 0.104212, 0.133723, 0.195436, 0.257871, 0.507746", \
            "0.0400204, 0.0512855, 0.0673894, 0.0819682, 0.0952749, 0.119747, 0.146112, 0.202014, 0.260221, 0.507805", \
            "0.0603843, 0.0751773, 0.0948785, 0.111895, 0.127589, 0.157022, 0.184052, 0.233773, 0.28614, 0.512814", \
            "0.0779627, 0.0957565, 0.119026, 0.138449, 0.155964, 0.187837, 0.217678, 0.272835, 0.322209, 0.534816", \
            "0.0940212, 0.114403, 0.140847, 0.16273, 0.18205, 0.216595, 0.248238, 0.307131, 0.361102, 0.565095", \
            "0.12354, 0.148154, 0.180156, 0.206369, 0.22926, 0.269179, 0.304667, 0.368785, 0.428489, 0.637988", \
            "0.151005, 0.179047, 0.21574, 0.245712, 0.271771, 0.31691, 0.356374, 0.426122, 0.489243, 0.715048" \
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32");
          values ( \
            "0.0183853, 0.0236404, 0.0321582, 0.0404574, 0.048643, 0.0648448, 0.0809346, 0.112975, 0.144936, 0.272553", \
            "0.021611, 0.0293546, 0.0395726, 0.047898, 0.0559834, 0.0720918, 0.0881449, 0.120168, 0.15213, 0.27976", \
            "0.0228885, 0.0330143, 0.0465452, 0.0578717, 0.0678531, 0.0853457, 0.101216, 0.132983, 0.16479, 0.292157", \
            "0.0216657, 0.0350212, 0.0527681, 0.0676308, 0.0808045, 0.103959, 0.124321, 0.159857, 0.191602, 0.318005", \
            "0.0136242, 0.0314095, 0.0550047, 0.0747026, 0.0920921, 0.122588, 0.149333, 0.196171, 0.237293, 0.372395", \
            "0.0025025, 0.0235586, 0.0514931, 0.0748075, 0.0953777, 0.131366, 0.16291, 0.217854, 0.266043, 0.4239", \
            "-0.0101397, 0.01358, 0.045083, 0.0713702, 0.0945626, 0.135116, 0.170632, 0.232405, 0.286467, 0.463157", \
            "-0.0379585, -0.00994563, 0.027355, 0.058505, 0.0859849, 0.134026, 0.176058, 0.249173, 0.312916, 0.520285", \
            "-0.0677502, -0.0362805, 0.00572327, 0.0408558, 0.0718561, 0.126056, 0.173496, 0.255863, 0.327658, 0.560772" \
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32");
          values ( \
            "0.0100414, 0.0155552, 0.0261413, 0.0367009, 0.0472562, 0.0683696, 0.0894861, 0.131733, 0.173975, 0.342953", \
            "0.0169826, 0.0227669, 0.0304648, 0.0392417, 0.0486931, 0.0684455, 0.0895467, 0.131772, 0.174005, 0.342965", \
            "0.025095, 0.0325471, 0.0426, 0.0513959, 0.0591643, 0.0758505, 0.0941178, 0.13295, 0.174039, 0.34298", \
            "0.0389946, 0.0489344, 0.0618449, 0.0727674, 0.0825193, 0.100461, 0.116382, 0.149611, 0.185172, 0.343533", \
            "0.0622128, 0.0762567, 0.0938902, 0.108134, 0.120692, 0.14265, 0.162518, 0.19831, 0.230317, 0.36618", \
            "0.0824663, 0.0998255, 0.121477, 0.138812, 0.153733, 0.179507, 0.202126, 0.242599, 0.278558, 0.407587", \
            "0.101133, 0.121324, 0.146489, 0.166502, 0.183693, 0.213058, 0.23851, 0.282835, 0.322142, 0.457734", \
            "0.135672, 0.160625, 0.191792, 0.216533, 0.237648, 0.273417, 0.303993, 0.356138, 0.401711, 0.554329", \
            "0.16794, 0.196871, 0.233153, 0.261976, 0.286532, 0.328023, 0.363199, 0.422821, 0.473912, 0.641351" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x10) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32");
          values ( \
            "0.131859, 0.1277, 0.132429, 0.137238, 0.140753, 0.145211, 0.14784, 0.150765, 0.15235, 0.154832", \
            "0.140298, 0.141645, 0.138044, 0.135524, 0.147421, 0.149281, 0.15054, 0.152103, 0.153029, 0.154692", \
            "0.161824, 0.158488, 0.153286, 0.152789, 0.153384, 0.148999, 0.148232, 0.148614, 0.14929, 0.151548", \
            "0.212628, 0.205955, 0.198132, 0.192422, 0.187917, 0.182898, 0.177185, 0.170684, 0.168298, 0.162593", \
            "0.319706, 0.309626, 0.296597, 0.286463, 0.278128, 0.264895, 0.254719, 0.23977, 0.227869, 0.203246", \
            "0.428993, 0.416945, 0.400742, 0.387559, 0.376431, 0.358311, 0.343773, 0.320589, 0.304354, 0.261721", \
            "0.539148, 0.525703, 0.50725, 0.491858, 0.478586, 0.456502, 0.438505, 0.409882, 0.387593, 0.329311", \
            "0.760713, 0.745282, 0.723657, 0.70516, 0.688809, 0.660742, 0.637187, 0.598925, 0.56847, 0.4843", \
            "0.983139, 0.966283, 0.942374, 0.921667, 0.903137, 0.870748, 0.842949, 0.796842, 0.759395, 0.65357" \
          );
        }
        fall_power (energy_9x10) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.2, 1.6");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32");
          values ( \
            "-0.0540007, -0.0508225, -0.0469606, -0.0446241, -0.043114, -0.0412931, -0.0402407, -0.0390724, -0.0384379, -0.0374112", \
            "-0.0462075, -0.0460375, -0.0450641, -0.0440273, -0.043015, -0.0417012, -0.0408147, -0.0397217, -0.0390757, -0.0379249", \
            "-0.0245345, -0.0277573, -0.0306906, -0.0322092, -0.0329737, -0.0336889, -0.0339286, -0.0344388, -0.0347371, -0.0351948", \
            "0.0258784, 0.0192056, 0.011252, 0.00563268, 0.00142849, -0.00460064, -0.00843183, -0.0136796, -0.0170615, -0.0239682", \
            "0.132939, 0.122938, 0.109701, 0.0991606, 0.0904612, 0.0767211, 0.0662813, 0.0512391, 0.040692, 0.0170171", \
            "0.24232, 0.230429, 0.214145, 0.200634, 0.189031, 0.169906, 0.154599, 0.13138, 0.114141, 0.0732296", \
            "0.352595, 0.339382, 0.320945, 0.305333, 0.29168, 0.268572, 0.249488, 0.219393, 0.196362, 0.139117", \
            "0.574388, 0.559327, 0.537883, 0.519313, 0.502745, 0.473899, 0.449217, 0.408629, 0.376081, 0.289676", \
            "0.797013, 0.780648, 0.757083, 0.736418, 0.717769, 0.684832, 0.65616, 0.607745, 0.56778, 0.456566" \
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
