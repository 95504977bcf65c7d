/* pc_c2 at typ_1p20V_25C: mos_tt, 1.2 V, 25 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_typ_1p20V_25C.lib. */
library (pc_c2_typ_1p20V_25C) {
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
  operating_conditions (pc_c2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : pc_c2_typ_1p20V_25C;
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
  cell (pc_c2) {
    area : 12.7008;
    cell_footprint : "pc_c2";
    dont_use : true;
    cell_leakage_power : 133.4;
    leakage_power () {
      value : 109.3;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 106.5;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 161.1;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 105.9;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 172.6;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 145.1;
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
      capacitance : 0.001436;
      rise_capacitance : 0.00143;
      fall_capacitance : 0.001442;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001514;
      rise_capacitance : 0.001515;
      fall_capacitance : 0.001513;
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
          "0.1557, 0.4438, 0.9444, 2.334", \
          "0.2273, 0.5173, 1.018, 2.408", \
          "0.4648, 0.765, 1.268, 2.659", \
          "1.266, 1.645, 2.188, 3.605" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.06576, 0.3785, 0.9506, 2.543", \
          "0.06593, 0.3784, 0.9504, 2.543", \
          "0.07406, 0.3785, 0.9504, 2.543", \
          "0.09758, 0.3923, 0.9574, 2.543" \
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
          "0.1048, 0.3512, 0.7895, 2.01", \
          "0.167, 0.414, 0.8529, 2.073", \
          "0.2873, 0.5389, 0.9785, 2.199", \
          "0.5401, 0.8335, 1.286, 2.522" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.05652, 0.393, 1.007, 2.717", \
          "0.05777, 0.3929, 1.007, 2.717", \
          "0.07332, 0.395, 1.007, 2.717", \
          "0.1181, 0.4064, 1.017, 2.721" \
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
          "0.155, 0.4437, 0.9445, 2.334", \
          "0.2171, 0.5071, 1.009, 2.399", \
          "0.4058, 0.7087, 1.213, 2.604", \
          "1.028, 1.404, 1.952, 3.376" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.06572, 0.3784, 0.9505, 2.543", \
          "0.06593, 0.3784, 0.9504, 2.543", \
          "0.07495, 0.3789, 0.9504, 2.543", \
          "0.0965, 0.397, 0.9627, 2.543" \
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
          "0.1026, 0.3492, 0.7878, 2.008", \
          "0.1604, 0.4075, 0.8467, 2.067", \
          "0.2737, 0.5255, 0.9652, 2.186", \
          "0.5156, 0.8024, 1.253, 2.487" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.05649, 0.3929, 1.007, 2.717", \
          "0.05759, 0.3929, 1.007, 2.717", \
          "0.07047, 0.3945, 1.007, 2.717", \
          "0.1105, 0.4061, 1.016, 2.72" \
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
          "0.0093, 0.01474, 0.02361, 0.04807", \
          "0.00993, 0.01552, 0.02442, 0.04893", \
          "0.01411, 0.02002, 0.02908, 0.05368", \
          "0.02891, 0.03654, 0.0467, 0.07225" \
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
          "0.005887, 0.006651, 0.008182, 0.01226", \
          "0.005876, 0.007129, 0.00866, 0.01274", \
          "0.006479, 0.007832, 0.009654, 0.01412", \
          "0.009097, 0.01055, 0.01254, 0.01757" \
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
          "0.009577, 0.01508, 0.02398, 0.04847", \
          "0.0101, 0.01571, 0.02462, 0.04915", \
          "0.01327, 0.01928, 0.02836, 0.05297", \
          "0.02467, 0.0322, 0.04248, 0.06825" \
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
          "0.005323, 0.006141, 0.007687, 0.01179", \
          "0.005355, 0.006597, 0.008147, 0.01225", \
          "0.005902, 0.007259, 0.009072, 0.01355", \
          "0.008195, 0.009644, 0.01162, 0.01663" \
          );
        }
      }
    }
  }
}
