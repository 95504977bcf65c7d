/* pc_nand2b at typ_1p20V_25C: mos_tt, 1.2 V, 25 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_typ_1p20V_25C.lib. */
library (pc_nand2b_typ_1p20V_25C) {
  comment : "practicecell reference cell pc_nand2b";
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
  operating_conditions (pc_nand2b_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : pc_nand2b_typ_1p20V_25C;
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
  cell (pc_nand2b) {
    area : 10.8864;
    cell_footprint : "pc_nand2b";
    dont_use : true;
    cell_leakage_power : 55.69;
    leakage_power () {
      value : 37.02;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 31.26;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 31.26;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 123.2;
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
      capacitance : 0.003681;
      rise_capacitance : 0.003681;
      fall_capacitance : 0.003681;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00367;
      rise_capacitance : 0.003567;
      fall_capacitance : 0.003774;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!((A&B))";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02614, 0.1315, 0.315, 0.8317", \
          "0.07042, 0.2001, 0.3889, 0.9089", \
          "0.1183, 0.3786, 0.5973, 1.123", \
          "0.1737, 0.7127, 1.197, 1.949" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.01969, 0.17, 0.4429, 1.202", \
          "0.05104, 0.1723, 0.443, 1.202", \
          "0.1147, 0.2726, 0.4732, 1.202", \
          "0.2715, 0.6256, 0.9113, 1.432" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03548, 0.1992, 0.4942, 1.314", \
          "0.08079, 0.259, 0.5545, 1.375", \
          "0.142, 0.4321, 0.7357, 1.557", \
          "0.2602, 0.8303, 1.358, 2.286" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02675, 0.2441, 0.6388, 1.737", \
          "0.05043, 0.2441, 0.6388, 1.737", \
          "0.1113, 0.3059, 0.647, 1.737", \
          "0.2641, 0.6252, 0.9737, 1.839" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02638, 0.1318, 0.3153, 0.832", \
          "0.07069, 0.2003, 0.3891, 0.9092", \
          "0.1186, 0.3789, 0.5975, 1.124", \
          "0.174, 0.713, 1.196, 1.949" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.01969, 0.17, 0.443, 1.202", \
          "0.05096, 0.1723, 0.443, 1.203", \
          "0.1147, 0.2725, 0.4732, 1.202", \
          "0.2714, 0.6255, 0.9112, 1.432" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03586, 0.1997, 0.4947, 1.315", \
          "0.0811, 0.2594, 0.555, 1.376", \
          "0.1423, 0.4325, 0.7362, 1.557", \
          "0.2604, 0.8306, 1.358, 2.286" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02676, 0.2441, 0.6388, 1.737", \
          "0.05039, 0.2441, 0.6388, 1.737", \
          "0.1113, 0.3058, 0.647, 1.737", \
          "0.2641, 0.6252, 0.9736, 1.839" \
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
          "0.006459, 0.006664, 0.004828, 0.001829", \
          "0.006368, 0.006512, 0.006316, 0.004182", \
          "0.007567, 0.006805, 0.006692, 0.00637", \
          "0.01383, 0.01066, 0.009066, 0.00786" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.0002575, 0.0004741, 0.000483, 0.0004969", \
          "0.0001209, 0.0003047, 0.0004074, 0.000462", \
          "0.001089, 0.0004859, 0.0004266, 0.0004521", \
          "0.007049, 0.003801, 0.002416, 0.001394" \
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
          "0.006539, 0.006761, 0.004921, 0.001924", \
          "0.00643, 0.006595, 0.006407, 0.004276", \
          "0.007626, 0.006874, 0.006772, 0.006459", \
          "0.01388, 0.01072, 0.009132, 0.007935" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.000226, 0.0004609, 0.0004719, 0.0004859", \
          "7.022e-05, 0.0002766, 0.0003886, 0.0004481", \
          "0.001035, 0.0004432, 0.0003947, 0.000431", \
          "0.006994, 0.00375, 0.00237, 0.001358" \
          );
        }
      }
    }
  }
}
