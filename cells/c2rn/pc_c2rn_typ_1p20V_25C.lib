/* pc_c2rn at typ_1p20V_25C: mos_tt, 1.2 V, 25 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_typ_1p20V_25C.lib. */
library (pc_c2rn_typ_1p20V_25C) {
  comment : "practicecell reference cell pc_c2rn";
  delay_model : table_lookup;
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  default_wire_load_area : 0.29;
  default_wire_load_capacitance : 0.0003;
  default_wire_load_mode : "top";
  default_wire_load_resistance : 0.0057;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  capacitive_load_unit (1,pf);
  operating_conditions (pc_c2rn_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : pc_c2rn_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  power_lut_template (power_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  cell (pc_c2rn) {
    area : 18.144;
    cell_footprint : "pc_c2rn";
    dont_use : true;
    cell_leakage_power : 11.21;
    leakage_power () {
      value : 9.587;
      when : "!A&!B&!RN&!Q";
    }
    leakage_power () {
      value : 10.52;
      when : "!A&!B&RN&!Q";
    }
    leakage_power () {
      value : 7.623;
      when : "!A&B&!RN&!Q";
    }
    leakage_power () {
      value : 12.91;
      when : "!A&B&RN&!Q";
    }
    leakage_power () {
      value : 13.55;
      when : "!A&B&RN&Q";
    }
    leakage_power () {
      value : 9.111;
      when : "A&!B&!RN&!Q";
    }
    leakage_power () {
      value : 14.53;
      when : "A&!B&RN&!Q";
    }
    leakage_power () {
      value : 14.13;
      when : "A&!B&RN&Q";
    }
    leakage_power () {
      value : 9.549;
      when : "A&B&!RN&!Q";
    }
    leakage_power () {
      value : 10.64;
      when : "A&B&RN&Q";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("A B RN", "IQ") {
      table : "L L L : - : L, \
        L L H : - : L, \
        L H L : - : L, \
        L H H : - : N, \
        H L L : - : L, \
        H L H : - : N, \
        H H L : - : L, \
        H H H : - : H";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0009713;
      rise_capacitance : 0.0009723;
      fall_capacitance : 0.0009704;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002227;
      rise_capacitance : 0.002218;
      fall_capacitance : 0.002237;
    }
    pin (RN) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001278;
      rise_capacitance : 0.001279;
      fall_capacitance : 0.001277;
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "IQ";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0 && RN == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&RN";
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1495, 0.4523, 0.9862, 2.477", \
          "0.2078, 0.5106, 1.046, 2.531", \
          "0.3334, 0.6417, 1.177, 2.663", \
          "0.5885, 0.9223, 1.456, 2.943" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.06639, 0.4479, 1.164, 3.158", \
          "0.06674, 0.4478, 1.164, 3.158", \
          "0.07878, 0.4492, 1.164, 3.158", \
          "0.1142, 0.456, 1.166, 3.159" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b1 && RN == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&RN";
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.154, 0.6657, 1.591, 4.167", \
          "0.2052, 0.7173, 1.643, 4.215", \
          "0.2945, 0.8081, 1.734, 4.31", \
          "0.428, 0.9525, 1.879, 4.457" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.09849, 0.8074, 2.105, 5.715", \
          "0.09895, 0.8075, 2.105, 5.715", \
          "0.1061, 0.808, 2.105, 5.715", \
          "0.1416, 0.8107, 2.106, 5.715" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0 && RN == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&RN";
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1618, 0.464, 0.9976, 2.488", \
          "0.2134, 0.5155, 1.051, 2.538", \
          "0.3211, 0.6307, 1.166, 2.652", \
          "0.5507, 0.8885, 1.424, 2.915" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.06657, 0.4479, 1.164, 3.158", \
          "0.06696, 0.4479, 1.164, 3.158", \
          "0.07762, 0.4495, 1.164, 3.158", \
          "0.1095, 0.4583, 1.166, 3.16" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1 && RN == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&RN";
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.17, 0.6797, 1.604, 4.182", \
          "0.2186, 0.7301, 1.655, 4.228", \
          "0.3082, 0.8231, 1.749, 4.321", \
          "0.4379, 0.9722, 1.898, 4.471" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.09846, 0.8075, 2.105, 5.715", \
          "0.09924, 0.8075, 2.105, 5.715", \
          "0.1089, 0.808, 2.105, 5.715", \
          "0.1446, 0.8106, 2.106, 5.715" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        sdf_cond : "A == 1'b0 && B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B";
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1358, 0.4384, 0.974, 2.464", \
          "0.2039, 0.5069, 1.043, 2.531", \
          "0.356, 0.6638, 1.2, 2.692", \
          "0.6548, 0.9913, 1.528, 3.02" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.06103, 0.4457, 1.162, 3.156", \
          "0.06117, 0.4457, 1.162, 3.156", \
          "0.07277, 0.4459, 1.162, 3.156", \
          "0.1088, 0.4507, 1.163, 3.156" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        sdf_cond : "A == 1'b1 && B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!B";
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1323, 0.4319, 0.9671, 2.457", \
          "0.2001, 0.5005, 1.036, 2.523", \
          "0.3496, 0.6523, 1.188, 2.679", \
          "0.6426, 0.9628, 1.498, 2.989" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.057, 0.446, 1.162, 3.156", \
          "0.05696, 0.4459, 1.162, 3.156", \
          "0.06563, 0.446, 1.162, 3.156", \
          "0.09661, 0.4492, 1.163, 3.157" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        sdf_cond : "A == 1'b1 && B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&B";
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1788, 0.6937, 1.619, 4.2", \
          "0.2293, 0.7444, 1.671, 4.248", \
          "0.3227, 0.8389, 1.766, 4.347", \
          "0.4664, 1, 1.925, 4.497" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.09841, 0.8075, 2.105, 5.715", \
          "0.09859, 0.8075, 2.105, 5.715", \
          "0.1073, 0.8076, 2.105, 5.715", \
          "0.1529, 0.8114, 2.106, 5.715" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1364, 0.4361, 0.9647, 2.448", \
          "0.2041, 0.5046, 1.037, 2.515", \
          "0.3566, 0.6596, 1.195, 2.676", \
          "0.6592, 0.9759, 1.512, 2.999" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.05741, 0.4488, 1.165, 3.159", \
          "0.05754, 0.4487, 1.165, 3.159", \
          "0.06579, 0.4488, 1.165, 3.159", \
          "0.09734, 0.4536, 1.167, 3.16" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&RN";
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.004135, 0.004144, 0.004135, 0.004139", \
          "0.0041, 0.004122, 0.004129, 0.004153", \
          "0.004346, 0.004354, 0.004362, 0.004374", \
          "0.005778, 0.005691, 0.005682, 0.005686" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&RN";
        rise_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.005066, 0.005068, 0.004401, 0.003576", \
          "0.005028, 0.004902, 0.004607, 0.003787", \
          "0.00526, 0.005254, 0.005146, 0.004481", \
          "0.006586, 0.006612, 0.006604, 0.006504" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&RN";
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.005415, 0.005288, 0.005241, 0.005235", \
          "0.005319, 0.005221, 0.0052, 0.005202", \
          "0.00542, 0.005361, 0.005324, 0.005308", \
          "0.006614, 0.006584, 0.00653, 0.006484" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&RN";
        rise_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.004395, 0.004255, 0.003545, 0.002691", \
          "0.004271, 0.004062, 0.003711, 0.002824", \
          "0.004344, 0.004309, 0.004158, 0.003443", \
          "0.005409, 0.005443, 0.00541, 0.005269" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        when : "!A&B";
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.006457, 0.006828, 0.006959, 0.007117", \
          "0.006434, 0.006792, 0.006961, 0.007147", \
          "0.006706, 0.007037, 0.007185, 0.007346", \
          "0.00812, 0.008389, 0.008528, 0.008678" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        when : "A&!B";
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.006346, 0.006626, 0.006709, 0.006852", \
          "0.006303, 0.006578, 0.006709, 0.006855", \
          "0.006527, 0.006793, 0.006916, 0.007046", \
          "0.007904, 0.00812, 0.008244, 0.00837" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        when : "A&B";
        rise_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.00471, 0.004806, 0.004141, 0.003319", \
          "0.004687, 0.00461, 0.004326, 0.003484", \
          "0.004759, 0.004805, 0.004702, 0.004034", \
          "0.005849, 0.005814, 0.00581, 0.005691" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.007066, 0.007288, 0.007337, 0.007443", \
          "0.007033, 0.007278, 0.007414, 0.007542", \
          "0.007245, 0.007425, 0.007587, 0.007832", \
          "0.008729, 0.008827, 0.008908, 0.009058" \
          );
        }
      }
    }
  }
}
