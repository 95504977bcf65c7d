/* pc_c2 at slow_1p08V_125C: mos_ss, 1.08 V, 125 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_slow_1p08V_125C.lib. */
library (pc_c2_slow_1p08V_125C) {
  comment : "practicecell reference cell pc_c2";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  capacitive_load_unit (1,pf);
  operating_conditions (pc_c2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : pc_c2_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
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
  cell (pc_c2) {
    area : 12.7008;
    cell_footprint : "pc_c2";
    dont_use : true;
    cell_leakage_power : 427.4;
    leakage_power () {
      value : 555.6;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 579.9;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 360.2;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 576.8;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 296.3;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 195.6;
      when : "A&B&Q";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
        L H : - : N, \
        H L : - : N, \
        H H : - : H";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001399;
      rise_capacitance : 0.001394;
      fall_capacitance : 0.001405;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001468;
      rise_capacitance : 0.001468;
      fall_capacitance : 0.001468;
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
        sdf_cond : "B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.233, 0.694, 1.503, 3.751", \
          "0.2995, 0.7625, 1.572, 3.822", \
          "0.5384, 1.007, 1.818, 4.067", \
          "1.345, 1.886, 2.723, 4.986" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.09964, 0.6201, 1.571, 4.219", \
          "0.09972, 0.6199, 1.571, 4.219", \
          "0.1049, 0.6199, 1.571, 4.219", \
          "0.1353, 0.6321, 1.573, 4.219" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.166, 0.5525, 1.241, 3.157", \
          "0.2325, 0.6199, 1.309, 3.223", \
          "0.3987, 0.7884, 1.478, 3.394", \
          "0.7835, 1.209, 1.909, 3.832" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.08603, 0.6088, 1.563, 4.22", \
          "0.0862, 0.6086, 1.563, 4.22", \
          "0.09861, 0.609, 1.563, 4.22", \
          "0.1541, 0.6213, 1.57, 4.22" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.2315, 0.6938, 1.503, 3.752", \
          "0.2951, 0.7585, 1.569, 3.82", \
          "0.4948, 0.9642, 1.775, 4.025", \
          "1.157, 1.697, 2.537, 4.803" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.0996, 0.62, 1.571, 4.219", \
          "0.09969, 0.6198, 1.571, 4.219", \
          "0.1059, 0.6199, 1.571, 4.219", \
          "0.135, 0.6358, 1.576, 4.219" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1626, 0.5495, 1.237, 3.155", \
          "0.2283, 0.6159, 1.305, 3.22", \
          "0.387, 0.777, 1.466, 3.383", \
          "0.7691, 1.19, 1.888, 3.811" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.08601, 0.6087, 1.563, 4.22", \
          "0.08617, 0.6085, 1.563, 4.22", \
          "0.09662, 0.6088, 1.563, 4.22", \
          "0.1444, 0.6207, 1.569, 4.22" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.006965, 0.01061, 0.0166, 0.03314", \
          "0.007052, 0.01077, 0.01677, 0.0334", \
          "0.008689, 0.01256, 0.01862, 0.03523", \
          "0.01509, 0.01974, 0.02623, 0.04313" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.004573, 0.005305, 0.006436, 0.009519", \
          "0.004523, 0.005362, 0.00648, 0.009574", \
          "0.004751, 0.005665, 0.006846, 0.009967", \
          "0.005961, 0.006955, 0.008236, 0.01148" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.007169, 0.01088, 0.01687, 0.03346", \
          "0.007275, 0.01102, 0.01704, 0.03369", \
          "0.008503, 0.0124, 0.01847, 0.03509", \
          "0.01352, 0.01814, 0.02468, 0.04163" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.00415, 0.004924, 0.006071, 0.009167", \
          "0.004123, 0.004957, 0.006095, 0.009202", \
          "0.00434, 0.005244, 0.006425, 0.009556", \
          "0.005399, 0.00638, 0.007652, 0.01089" \
          );
        }
      }
    }
  }
}
