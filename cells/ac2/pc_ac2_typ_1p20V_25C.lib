/* pc_ac2 at typ_1p20V_25C: mos_tt, 1.2 V, 25 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_typ_1p20V_25C.lib. */
library (pc_ac2_typ_1p20V_25C) {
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
  operating_conditions (pc_ac2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : pc_ac2_typ_1p20V_25C;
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
  cell (pc_ac2) {
    area : 12.7008;
    cell_footprint : "pc_ac2";
    dont_use : true;
    cell_leakage_power : 9.323;
    leakage_power () {
      value : 7.699;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 11.71;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 9.911;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 8.764;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 8.529;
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
      capacitance : 0.0009286;
      rise_capacitance : 0.0009589;
      fall_capacitance : 0.0008984;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0009378;
      rise_capacitance : 0.0008961;
      fall_capacitance : 0.0009795;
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
          "0.08963, 0.6001, 1.525, 4.101", \
          "0.1369, 0.6483, 1.574, 4.148", \
          "0.2029, 0.7156, 1.641, 4.217", \
          "0.2711, 0.8073, 1.732, 4.307" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.05055, 0.7637, 2.061, 5.671", \
          "0.05183, 0.7637, 2.061, 5.671", \
          "0.06153, 0.7639, 2.061, 5.671", \
          "0.09694, 0.7669, 2.062, 5.671" \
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
          "0.07065, 0.3668, 0.9004, 2.388", \
          "0.1302, 0.4274, 0.962, 2.446", \
          "0.2223, 0.5265, 1.061, 2.549", \
          "0.4045, 0.741, 1.275, 2.762" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03257, 0.4228, 1.139, 3.134", \
          "0.03581, 0.4228, 1.139, 3.133", \
          "0.05027, 0.4236, 1.14, 3.134", \
          "0.08275, 0.4291, 1.141, 3.135" \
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
          "0.08193, 0.5923, 1.518, 4.092", \
          "0.1286, 0.6397, 1.565, 4.143", \
          "0.1903, 0.7028, 1.628, 4.205", \
          "0.2677, 0.7982, 1.723, 4.299" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.05056, 0.7637, 2.061, 5.671", \
          "0.05227, 0.7637, 2.061, 5.671", \
          "0.06073, 0.7643, 2.061, 5.671", \
          "0.09665, 0.7678, 2.062, 5.671" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.06713, 0.3603, 0.8908, 2.37", \
          "0.1259, 0.4218, 0.9539, 2.431", \
          "0.215, 0.5168, 1.051, 2.533", \
          "0.3959, 0.7252, 1.259, 2.746" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03098, 0.4225, 1.139, 3.133", \
          "0.03398, 0.4225, 1.139, 3.133", \
          "0.04696, 0.4233, 1.139, 3.133", \
          "0.08136, 0.4283, 1.141, 3.134" \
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
          "0.002064, 0.001839, 0.001546, 0.0007033", \
          "0.002005, 0.001978, 0.0017, 0.0008631", \
          "0.002177, 0.002194, 0.002108, 0.001476", \
          "0.003269, 0.003469, 0.003467, 0.003374" \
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
          "0.002974, 0.002997, 0.002982, 0.003005", \
          "0.00296, 0.002998, 0.003008, 0.003047", \
          "0.003295, 0.00331, 0.003319, 0.003332", \
          "0.004888, 0.004937, 0.004933, 0.00494" \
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
          "0.001988, 0.001779, 0.001487, 0.0006492", \
          "0.001972, 0.001944, 0.001677, 0.0008888", \
          "0.002285, 0.002318, 0.002243, 0.001626", \
          "0.004003, 0.003967, 0.003979, 0.0039" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.002805, 0.002859, 0.002837, 0.002857", \
          "0.0028, 0.00288, 0.002928, 0.002988", \
          "0.00313, 0.003164, 0.00322, 0.003362", \
          "0.004856, 0.004822, 0.004828, 0.004895" \
          );
        }
      }
    }
  }
}
