/* pc_nor2b at typ_1p20V_25C: mos_tt, 1.2 V, 25 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_typ_1p20V_25C.lib. */
library (pc_nor2b_typ_1p20V_25C) {
  comment : "practicecell reference cell pc_nor2b";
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
  operating_conditions (pc_nor2b_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : pc_nor2b_typ_1p20V_25C;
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
  cell (pc_nor2b) {
    area : 10.8864;
    cell_footprint : "pc_nor2b";
    dont_use : true;
    cell_leakage_power : 52.7;
    leakage_power () {
      value : 64.27;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 65.01;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 65.01;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 16.52;
      when : "A&B&!Y";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.004227;
      rise_capacitance : 0.004226;
      fall_capacitance : 0.004227;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.004453;
      rise_capacitance : 0.004453;
      fall_capacitance : 0.004453;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "(!A&!B)";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.043, 0.2611, 0.6537, 1.746", \
          "0.08574, 0.3151, 0.7087, 1.802", \
          "0.1389, 0.4771, 0.8726, 1.965", \
          "0.2259, 0.853, 1.467, 2.627" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03676, 0.3368, 0.8816, 2.398", \
          "0.05993, 0.3368, 0.8817, 2.398", \
          "0.1219, 0.3867, 0.8842, 2.398", \
          "0.2762, 0.7112, 1.18, 2.461" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02371, 0.1109, 0.2673, 0.7033", \
          "0.06926, 0.1822, 0.3392, 0.7752", \
          "0.1248, 0.3613, 0.5541, 0.9902", \
          "0.2123, 0.7177, 1.156, 1.831" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.0156, 0.134, 0.3491, 0.9477", \
          "0.04558, 0.1379, 0.3492, 0.9477", \
          "0.108, 0.2395, 0.3872, 0.9477", \
          "0.2669, 0.5761, 0.8132, 1.209" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.04387, 0.2623, 0.6549, 1.747", \
          "0.08642, 0.316, 0.7097, 1.803", \
          "0.1395, 0.4778, 0.8735, 1.966", \
          "0.2265, 0.8537, 1.468, 2.628" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03679, 0.3368, 0.8816, 2.398", \
          "0.05992, 0.3368, 0.8817, 2.398", \
          "0.1219, 0.3867, 0.8841, 2.398", \
          "0.2761, 0.7112, 1.18, 2.461" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02408, 0.1117, 0.2684, 0.7053", \
          "0.06968, 0.1826, 0.3398, 0.7766", \
          "0.1253, 0.3617, 0.5545, 0.9909", \
          "0.2128, 0.7181, 1.157, 1.831" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.01563, 0.134, 0.3491, 0.9477", \
          "0.04543, 0.1378, 0.3492, 0.9477", \
          "0.1079, 0.2393, 0.387, 0.9478", \
          "0.2668, 0.576, 0.813, 1.209" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.006893, 0.007023, 0.006971, 0.006703", \
          "0.006798, 0.006936, 0.00699, 0.006804", \
          "0.007744, 0.007145, 0.007073, 0.006994", \
          "0.01355, 0.01045, 0.009089, 0.008052" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "-0.0001478, 3.631e-05, 5.826e-05, 8.73e-05", \
          "-0.0003081, -9.749e-05, 1.319e-05, 8.078e-05", \
          "0.0008122, 0.0001319, 6.762e-05, 0.0001102", \
          "0.0069, 0.003724, 0.002226, 0.001146" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.006925, 0.007091, 0.007042, 0.006777", \
          "0.0068, 0.006974, 0.007046, 0.006871", \
          "0.007742, 0.00716, 0.007104, 0.007045", \
          "0.01354, 0.01045, 0.009099, 0.008077" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "-8.972e-05, 0.0001111, 0.0001371, 0.0001673", \
          "-0.0002883, -4.141e-05, 6.598e-05, 0.0001245", \
          "0.000824, 0.000167, 0.0001197, 0.0001373", \
          "0.006909, 0.003741, 0.002253, 0.001193" \
          );
        }
      }
    }
  }
}
