/* pc_c2rn at fast_1p32V_m40C: mos_ff, 1.32 V, -40 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_fast_1p32V_m40C.lib. */
library (pc_c2rn_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  capacitive_load_unit (1,pf);
  operating_conditions (pc_c2rn_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : pc_c2rn_fast_1p32V_m40C;
  voltage_map (VDD, 1.32);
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
    cell_leakage_power : 16.95;
    leakage_power () {
      value : 19.75;
      when : "!A&!B&!RN&!Q";
    }
    leakage_power () {
      value : 18.25;
      when : "!A&!B&RN&!Q";
    }
    leakage_power () {
      value : 15.06;
      when : "!A&B&!RN&!Q";
    }
    leakage_power () {
      value : 15.38;
      when : "!A&B&RN&!Q";
    }
    leakage_power () {
      value : 17.14;
      when : "!A&B&RN&Q";
    }
    leakage_power () {
      value : 17.83;
      when : "A&!B&!RN&!Q";
    }
    leakage_power () {
      value : 17.97;
      when : "A&!B&RN&!Q";
    }
    leakage_power () {
      value : 19.25;
      when : "A&!B&RN&Q";
    }
    leakage_power () {
      value : 14.62;
      when : "A&B&!RN&!Q";
    }
    leakage_power () {
      value : 14.22;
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
      capacitance : 0.0009832;
      rise_capacitance : 0.0009834;
      fall_capacitance : 0.0009829;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002259;
      rise_capacitance : 0.002248;
      fall_capacitance : 0.00227;
    }
    pin (RN) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0013;
      rise_capacitance : 0.001302;
      fall_capacitance : 0.001299;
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
          "0.0945, 0.3001, 0.666, 1.685", \
          "0.1407, 0.347, 0.7131, 1.728", \
          "0.2191, 0.4301, 0.7963, 1.812", \
          "0.3901, 0.6321, 1.001, 2.018" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.0445, 0.3102, 0.8072, 2.191", \
          "0.04654, 0.3103, 0.8072, 2.191", \
          "0.05701, 0.3116, 0.8076, 2.191", \
          "0.08488, 0.326, 0.8133, 2.192" \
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
          "0.1046, 0.4676, 1.125, 2.952", \
          "0.1436, 0.507, 1.165, 2.994", \
          "0.1977, 0.5623, 1.22, 3.047", \
          "0.2614, 0.6511, 1.312, 3.142" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.06916, 0.5603, 1.46, 3.965", \
          "0.07072, 0.5603, 1.46, 3.964", \
          "0.07901, 0.5611, 1.46, 3.964", \
          "0.1088, 0.5721, 1.465, 3.965" \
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
          "0.1032, 0.3079, 0.6736, 1.694", \
          "0.1379, 0.3442, 0.7103, 1.725", \
          "0.1997, 0.4124, 0.7784, 1.794", \
          "0.3247, 0.573, 0.9461, 1.967" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.04463, 0.3103, 0.8072, 2.191", \
          "0.04689, 0.3104, 0.8072, 2.191", \
          "0.05641, 0.3118, 0.8077, 2.191", \
          "0.08154, 0.3291, 0.8155, 2.192" \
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
          "0.1156, 0.4773, 1.134, 2.963", \
          "0.149, 0.5126, 1.169, 2.998", \
          "0.1968, 0.5633, 1.22, 3.044", \
          "0.2414, 0.6389, 1.3, 3.126" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.06916, 0.5603, 1.46, 3.965", \
          "0.07137, 0.5604, 1.46, 3.965", \
          "0.08196, 0.5609, 1.46, 3.965", \
          "0.11, 0.5729, 1.464, 3.965" \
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
          "0.0937, 0.3001, 0.6663, 1.685", \
          "0.1484, 0.3551, 0.7215, 1.736", \
          "0.2407, 0.4534, 0.8201, 1.84", \
          "0.4209, 0.6591, 1.029, 2.051" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.04192, 0.3088, 0.8058, 2.189", \
          "0.0432, 0.3089, 0.8059, 2.19", \
          "0.05437, 0.3094, 0.8059, 2.189", \
          "0.07627, 0.3148, 0.8075, 2.19" \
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
          "0.09121, 0.2959, 0.6619, 1.68", \
          "0.1453, 0.3503, 0.7165, 1.729", \
          "0.2348, 0.4429, 0.8093, 1.829", \
          "0.4087, 0.6378, 1.006, 2.029" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03937, 0.3088, 0.8057, 2.19", \
          "0.0405, 0.3089, 0.8059, 2.189", \
          "0.04987, 0.3092, 0.806, 2.19", \
          "0.07219, 0.3134, 0.8079, 2.19" \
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
          "0.1225, 0.4879, 1.145, 2.978", \
          "0.1557, 0.5212, 1.179, 3.007", \
          "0.2025, 0.5696, 1.226, 3.058", \
          "0.2648, 0.6639, 1.323, 3.147" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.06908, 0.5603, 1.46, 3.965", \
          "0.07028, 0.5604, 1.46, 3.964", \
          "0.08095, 0.5607, 1.46, 3.965", \
          "0.1182, 0.5769, 1.465, 3.965" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.09472, 0.2999, 0.6651, 1.686", \
          "0.1494, 0.3549, 0.7203, 1.733", \
          "0.243, 0.4507, 0.8163, 1.832", \
          "0.4345, 0.6589, 1.027, 2.044" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03975, 0.3106, 0.8075, 2.191", \
          "0.04082, 0.3106, 0.8076, 2.191", \
          "0.05066, 0.3112, 0.8077, 2.191", \
          "0.07941, 0.3207, 0.8131, 2.193" \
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
          "0.005095, 0.005085, 0.00507, 0.005071", \
          "0.005318, 0.005299, 0.005309, 0.005357", \
          "0.00679, 0.006614, 0.006608, 0.006624", \
          "0.01241, 0.01273, 0.01276, 0.01273" \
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
          "0.006144, 0.006123, 0.006116, 0.006094", \
          "0.006353, 0.006334, 0.006335, 0.006378", \
          "0.007798, 0.007664, 0.007657, 0.00766", \
          "0.0128, 0.01383, 0.01394, 0.01392" \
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
          "0.006713, 0.006508, 0.006461, 0.006446", \
          "0.006695, 0.00657, 0.006537, 0.006531", \
          "0.008021, 0.007812, 0.007751, 0.007722", \
          "0.01313, 0.01389, 0.0141, 0.01401" \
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
          "0.005304, 0.005098, 0.005063, 0.005012", \
          "0.005258, 0.005173, 0.005112, 0.005064", \
          "0.006477, 0.006321, 0.00627, 0.006209", \
          "0.011, 0.01225, 0.01236, 0.01231" \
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
          "0.008055, 0.00853, 0.008716, 0.008907", \
          "0.008265, 0.008726, 0.00894, 0.009183", \
          "0.009834, 0.01017, 0.01036, 0.01057", \
          "0.01611, 0.01655, 0.01696, 0.01743" \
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
          "0.007868, 0.008212, 0.00834, 0.00851", \
          "0.00803, 0.008392, 0.008558, 0.008749", \
          "0.009534, 0.0098, 0.009956, 0.01013", \
          "0.01573, 0.01616, 0.01662, 0.01703" \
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
          "0.00571, 0.005792, 0.005832, 0.005815", \
          "0.005746, 0.005815, 0.005832, 0.005797", \
          "0.006943, 0.006881, 0.006874, 0.006868", \
          "0.01447, 0.01403, 0.01395, 0.01392" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.008844, 0.009019, 0.00909, 0.0092", \
          "0.009019, 0.009214, 0.00933, 0.009482", \
          "0.01059, 0.01068, 0.01078, 0.0109", \
          "0.01829, 0.018, 0.01804, 0.01812" \
          );
        }
      }
    }
  }
}
