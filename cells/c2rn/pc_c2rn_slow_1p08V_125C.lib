/* pc_c2rn at slow_1p08V_125C: mos_ss, 1.08 V, 125 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_slow_1p08V_125C.lib. */
library (pc_c2rn_slow_1p08V_125C) {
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
  operating_conditions (pc_c2rn_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : pc_c2rn_slow_1p08V_125C;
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
  cell (pc_c2rn) {
    area : 18.144;
    cell_footprint : "pc_c2rn";
    dont_use : true;
    cell_leakage_power : 78.08;
    leakage_power () {
      value : 40.3;
      when : "!A&!B&!RN&!Q";
    }
    leakage_power () {
      value : 52.54;
      when : "!A&!B&RN&!Q";
    }
    leakage_power () {
      value : 41.77;
      when : "!A&B&!RN&!Q";
    }
    leakage_power () {
      value : 78.96;
      when : "!A&B&RN&!Q";
    }
    leakage_power () {
      value : 149.8;
      when : "!A&B&RN&Q";
    }
    leakage_power () {
      value : 42.7;
      when : "A&!B&!RN&!Q";
    }
    leakage_power () {
      value : 85.15;
      when : "A&!B&RN&!Q";
    }
    leakage_power () {
      value : 136;
      when : "A&!B&RN&Q";
    }
    leakage_power () {
      value : 55.31;
      when : "A&B&!RN&!Q";
    }
    leakage_power () {
      value : 98.23;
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
      capacitance : 0.0009585;
      rise_capacitance : 0.0009597;
      fall_capacitance : 0.0009572;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002198;
      rise_capacitance : 0.002191;
      fall_capacitance : 0.002205;
    }
    pin (RN) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001255;
      rise_capacitance : 0.001257;
      fall_capacitance : 0.001254;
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
          "0.2728, 0.773, 1.653, 4.104", \
          "0.3356, 0.8365, 1.716, 4.157", \
          "0.5209, 1.024, 1.906, 4.35", \
          "0.9466, 1.478, 2.356, 4.807" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1135, 0.7403, 1.922, 5.215", \
          "0.1136, 0.7404, 1.922, 5.215", \
          "0.1201, 0.7407, 1.922, 5.214", \
          "0.1708, 0.7486, 1.925, 5.215" \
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
          "0.2753, 1.202, 2.877, 7.538", \
          "0.3333, 1.261, 2.936, 7.594", \
          "0.4796, 1.409, 3.084, 7.751", \
          "0.7619, 1.696, 3.372, 8.038" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1744, 1.447, 3.772, 10.24", \
          "0.1745, 1.447, 3.772, 10.24", \
          "0.1793, 1.447, 3.772, 10.24", \
          "0.2123, 1.45, 3.773, 10.24" \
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
          "0.2941, 0.7946, 1.675, 4.127", \
          "0.3577, 0.8594, 1.74, 4.183", \
          "0.5251, 1.03, 1.91, 4.358", \
          "0.9274, 1.466, 2.342, 4.795" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1138, 0.7405, 1.922, 5.214", \
          "0.1138, 0.7405, 1.922, 5.215", \
          "0.1199, 0.7407, 1.922, 5.214", \
          "0.1622, 0.7505, 1.925, 5.215" \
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
          "0.3021, 1.226, 2.902, 7.571", \
          "0.3611, 1.287, 2.963, 7.629", \
          "0.509, 1.439, 3.115, 7.778", \
          "0.8082, 1.749, 3.426, 8.092" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1744, 1.447, 3.772, 10.24", \
          "0.1746, 1.447, 3.772, 10.24", \
          "0.1803, 1.447, 3.772, 10.24", \
          "0.2225, 1.449, 3.773, 10.24" \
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
          "0.2363, 0.7368, 1.621, 4.074", \
          "0.3108, 0.812, 1.695, 4.141", \
          "0.5277, 1.029, 1.91, 4.366", \
          "1.051, 1.584, 2.464, 4.922" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1036, 0.7369, 1.919, 5.211", \
          "0.1039, 0.7369, 1.919, 5.211", \
          "0.1091, 0.7368, 1.919, 5.211", \
          "0.1614, 0.7412, 1.92, 5.211" \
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
          "0.2304, 0.7246, 1.604, 4.06", \
          "0.3046, 0.7997, 1.68, 4.127", \
          "0.5198, 1.015, 1.897, 4.35", \
          "1.034, 1.549, 2.427, 4.881" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.0956, 0.7376, 1.92, 5.212", \
          "0.09563, 0.7376, 1.92, 5.212", \
          "0.09897, 0.7374, 1.92, 5.212", \
          "0.1376, 0.7404, 1.921, 5.212" \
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
          "0.3148, 1.248, 2.928, 7.593", \
          "0.3791, 1.313, 2.994, 7.663", \
          "0.5301, 1.464, 3.145, 7.812", \
          "0.8616, 1.804, 3.48, 8.156" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1743, 1.447, 3.772, 10.24", \
          "0.1743, 1.447, 3.772, 10.24", \
          "0.178, 1.447, 3.772, 10.24", \
          "0.2205, 1.449, 3.773, 10.24" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.2367, 0.7292, 1.611, 4.062", \
          "0.3108, 0.8059, 1.687, 4.129", \
          "0.5269, 1.023, 1.906, 4.35", \
          "1.05, 1.559, 2.438, 4.893" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.09615, 0.7427, 1.925, 5.217", \
          "0.09626, 0.7427, 1.925, 5.217", \
          "0.09893, 0.7424, 1.925, 5.217", \
          "0.1366, 0.7459, 1.926, 5.218" \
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
          "0.003324, 0.003339, 0.003345, 0.003324", \
          "0.003282, 0.003301, 0.003308, 0.003322", \
          "0.003301, 0.003324, 0.003333, 0.003346", \
          "0.003617, 0.003616, 0.003623, 0.003634" \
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
          "0.004119, 0.003996, 0.003948, 0.003763", \
          "0.004082, 0.004027, 0.003958, 0.003765", \
          "0.004091, 0.004099, 0.004049, 0.003864", \
          "0.004395, 0.004393, 0.004398, 0.004328" \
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
          "0.004324, 0.004232, 0.004238, 0.004228", \
          "0.004282, 0.004201, 0.004195, 0.004195", \
          "0.004247, 0.004211, 0.004192, 0.004194", \
          "0.004428, 0.004394, 0.004365, 0.004343" \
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
          "0.003585, 0.003336, 0.003268, 0.003049", \
          "0.003528, 0.003385, 0.00327, 0.003048", \
          "0.003459, 0.003437, 0.003347, 0.003119", \
          "0.00361, 0.003582, 0.003568, 0.003459" \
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
          "0.005133, 0.005415, 0.005555, 0.005661", \
          "0.005108, 0.005392, 0.005537, 0.005689", \
          "0.005169, 0.005436, 0.005564, 0.005718", \
          "0.005508, 0.00574, 0.005848, 0.005973" \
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
          "0.005065, 0.005283, 0.005377, 0.00552", \
          "0.005038, 0.00526, 0.005373, 0.005495", \
          "0.005064, 0.005286, 0.005394, 0.005517", \
          "0.005366, 0.005559, 0.005654, 0.005762" \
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
          "0.00383, 0.003762, 0.003738, 0.00357", \
          "0.00382, 0.003809, 0.003754, 0.003569", \
          "0.003823, 0.003863, 0.003823, 0.003638", \
          "0.003928, 0.003948, 0.003959, 0.003888" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.005567, 0.005806, 0.005907, 0.00601", \
          "0.005568, 0.005798, 0.005901, 0.006001", \
          "0.0056, 0.005801, 0.005924, 0.006052", \
          "0.005927, 0.006078, 0.006167, 0.0063" \
          );
        }
      }
    }
  }
}
