/* pc_ac2 at slow_1p08V_125C: mos_ss, 1.08 V, 125 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_slow_1p08V_125C.lib. */
library (pc_ac2_slow_1p08V_125C) {
  comment : "practicecell reference cell pc_ac2";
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
  operating_conditions (pc_ac2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : pc_ac2_slow_1p08V_125C;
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
  cell (pc_ac2) {
    area : 12.7008;
    cell_footprint : "pc_ac2";
    dont_use : true;
    cell_leakage_power : 71.36;
    leakage_power () {
      value : 43.81;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 76.42;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 105.3;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 55.86;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 75.46;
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
        H L : - : L, \
        H H : - : H";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0009105;
      rise_capacitance : 0.0009387;
      fall_capacitance : 0.0008823;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0009231;
      rise_capacitance : 0.0008838;
      fall_capacitance : 0.0009624;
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
        sdf_cond : "B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1555, 1.08, 2.756, 7.421", \
          "0.2179, 1.144, 2.818, 7.478", \
          "0.3454, 1.272, 2.949, 7.616", \
          "0.5642, 1.504, 3.18, 7.845" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.09023, 1.369, 3.694, 10.16", \
          "0.09045, 1.369, 3.694, 10.16", \
          "0.09729, 1.369, 3.694, 10.16", \
          "0.1388, 1.37, 3.695, 10.16" \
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
          "0.122, 0.6096, 1.49, 3.938", \
          "0.1953, 0.6839, 1.562, 3.998", \
          "0.3555, 0.8501, 1.73, 4.18", \
          "0.6778, 1.207, 2.087, 4.535" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.05513, 0.6984, 1.881, 5.173", \
          "0.05567, 0.6985, 1.882, 5.174", \
          "0.07221, 0.6987, 1.882, 5.174", \
          "0.1228, 0.7031, 1.883, 5.174" \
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
          "0.1433, 1.067, 2.744, 7.407", \
          "0.204, 1.129, 2.803, 7.456", \
          "0.3188, 1.245, 2.921, 7.584", \
          "0.5109, 1.445, 3.122, 7.786" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.09027, 1.369, 3.694, 10.16", \
          "0.09059, 1.369, 3.694, 10.16", \
          "0.09739, 1.369, 3.694, 10.16", \
          "0.1354, 1.372, 3.695, 10.16" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.1158, 0.6003, 1.479, 3.922", \
          "0.1891, 0.6753, 1.551, 3.982", \
          "0.3447, 0.8363, 1.715, 4.163", \
          "0.656, 1.176, 2.056, 4.502" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.05198, 0.6978, 1.881, 5.173", \
          "0.05237, 0.6979, 1.881, 5.173", \
          "0.06671, 0.6982, 1.881, 5.172", \
          "0.1135, 0.702, 1.883, 5.173" \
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
          "0.001703, 0.001646, 0.001577, 0.001372", \
          "0.001664, 0.001659, 0.00158, 0.001377", \
          "0.001654, 0.001687, 0.001643, 0.00145", \
          "0.001863, 0.001868, 0.001872, 0.001799" \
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
          "0.002403, 0.002422, 0.002425, 0.002431", \
          "0.00235, 0.00238, 0.002389, 0.002403", \
          "0.002392, 0.002426, 0.002434, 0.002448", \
          "0.002781, 0.002777, 0.002785, 0.002795" \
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
          "0.001649, 0.001602, 0.001535, 0.001331", \
          "0.001602, 0.001601, 0.001531, 0.001333", \
          "0.001637, 0.001671, 0.001634, 0.001461", \
          "0.002001, 0.002022, 0.002033, 0.001974" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.002281, 0.002305, 0.002305, 0.002307", \
          "0.00223, 0.002273, 0.002285, 0.002297", \
          "0.002272, 0.002312, 0.002335, 0.002369", \
          "0.002641, 0.002662, 0.002672, 0.002714" \
          );
        }
      }
    }
  }
}
