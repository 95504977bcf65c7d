/* pc_nor2b at fast_1p32V_m40C: mos_ff, 1.32 V, -40 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_fast_1p32V_m40C.lib. */
library (pc_nor2b_fast_1p32V_m40C) {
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
  operating_conditions (pc_nor2b_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : pc_nor2b_fast_1p32V_m40C;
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
  cell (pc_nor2b) {
    area : 10.8864;
    cell_footprint : "pc_nor2b";
    dont_use : true;
    cell_leakage_power : 63.05;
    leakage_power () {
      value : 117.5;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 62.81;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 62.81;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 9.11;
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
      capacitance : 0.004357;
      rise_capacitance : 0.004357;
      fall_capacitance : 0.004357;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.004584;
      rise_capacitance : 0.004585;
      fall_capacitance : 0.004584;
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
          "0.02861, 0.1654, 0.4112, 1.095", \
          "0.05785, 0.2141, 0.4601, 1.144", \
          "0.09307, 0.342, 0.6104, 1.292", \
          "0.1542, 0.5897, 1.042, 1.894" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02306, 0.2136, 0.5596, 1.522", \
          "0.04763, 0.2158, 0.5596, 1.522", \
          "0.09711, 0.2949, 0.5851, 1.522", \
          "0.2321, 0.5525, 0.9157, 1.709" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.01787, 0.07569, 0.1769, 0.4607", \
          "0.04829, 0.1418, 0.2451, 0.5305", \
          "0.07961, 0.2684, 0.435, 0.7328", \
          "0.1182, 0.4877, 0.837, 1.411" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.01133, 0.09058, 0.2361, 0.6409", \
          "0.03967, 0.1039, 0.2363, 0.641", \
          "0.09179, 0.2094, 0.3144, 0.651", \
          "0.2358, 0.4868, 0.7006, 1.05" \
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
          "0.0291, 0.1661, 0.412, 1.096", \
          "0.05821, 0.2147, 0.4607, 1.145", \
          "0.09338, 0.3425, 0.611, 1.293", \
          "0.1544, 0.5901, 1.042, 1.895" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02307, 0.2136, 0.5596, 1.522", \
          "0.0477, 0.2158, 0.5596, 1.522", \
          "0.09712, 0.295, 0.5851, 1.522", \
          "0.2321, 0.5525, 0.9157, 1.709" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.01811, 0.076, 0.1797, 0.4676", \
          "0.04855, 0.142, 0.2458, 0.5341", \
          "0.07986, 0.2687, 0.4352, 0.7335", \
          "0.1184, 0.488, 0.8373, 1.412" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.01124, 0.09058, 0.2361, 0.641", \
          "0.03959, 0.1038, 0.2362, 0.641", \
          "0.0917, 0.2093, 0.3143, 0.6508", \
          "0.2357, 0.4868, 0.7006, 1.05" \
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
          "0.008369, 0.00874, 0.00719, 0.004672", \
          "0.008907, 0.00862, 0.008282, 0.006262", \
          "0.01308, 0.01059, 0.009676, 0.008617", \
          "0.0327, 0.02502, 0.02029, 0.01553" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "-0.0004481, -0.0001496, -3.712e-05, -1.451e-05", \
          "0.0001067, -0.0001773, 2.023e-05, 0.0003147", \
          "0.004471, 0.001773, 0.0008911, 0.0006363", \
          "0.0244, 0.0167, 0.01141, 0.006544" \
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
          "0.008391, 0.008818, 0.007271, 0.004756", \
          "0.008905, 0.008652, 0.008338, 0.006335", \
          "0.01308, 0.01059, 0.009701, 0.008667", \
          "0.03269, 0.02502, 0.0203, 0.01555" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "-0.0003913, -5.269e-05, -1.336e-05, 1.407e-05", \
          "0.000125, -0.0001151, -5.643e-05, -1.005e-05", \
          "0.004483, 0.001804, 0.0009394, 0.000444", \
          "0.02441, 0.01672, 0.01143, 0.006587" \
          );
        }
      }
    }
  }
}
