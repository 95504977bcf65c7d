/* pc_c2 at fast_1p32V_m40C: mos_ff, 1.32 V, -40 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_fast_1p32V_m40C.lib. */
library (pc_c2_fast_1p32V_m40C) {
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
  operating_conditions (pc_c2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : pc_c2_fast_1p32V_m40C;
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
  cell (pc_c2) {
    area : 12.7008;
    cell_footprint : "pc_c2";
    dont_use : true;
    cell_leakage_power : 322;
    leakage_power () {
      value : 140.1;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 118.9;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 513.2;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 118.3;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 539.5;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 502;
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
      capacitance : 0.001475;
      rise_capacitance : 0.001468;
      fall_capacitance : 0.001483;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.001567;
      rise_capacitance : 0.001568;
      fall_capacitance : 0.001567;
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
          "0.1001, 0.2886, 0.6156, 1.524", \
          "0.1722, 0.362, 0.6898, 1.598", \
          "0.3737, 0.5801, 0.9119, 1.822", \
          "1.046, 1.323, 1.703, 2.658" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.04589, 0.2569, 0.6436, 1.72", \
          "0.04669, 0.2569, 0.6435, 1.72", \
          "0.0578, 0.2594, 0.6435, 1.72", \
          "0.07705, 0.2744, 0.6573, 1.723" \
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
          "0.0726, 0.2303, 0.5094, 1.286", \
          "0.1234, 0.2818, 0.5613, 1.338", \
          "0.1949, 0.3599, 0.6415, 1.419", \
          "0.2894, 0.5016, 0.7987, 1.596" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03911, 0.2542, 0.6477, 1.743", \
          "0.04238, 0.2541, 0.6476, 1.743", \
          "0.05904, 0.2576, 0.6491, 1.743", \
          "0.09121, 0.2724, 0.6581, 1.751" \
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
          "0.09939, 0.2882, 0.6153, 1.524", \
          "0.1567, 0.3469, 0.6746, 1.583", \
          "0.3064, 0.5149, 0.8478, 1.759", \
          "0.7881, 1.06, 1.441, 2.403" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.0459, 0.2569, 0.6435, 1.72", \
          "0.04722, 0.2569, 0.6435, 1.72", \
          "0.05791, 0.2609, 0.6436, 1.72", \
          "0.07702, 0.2784, 0.6629, 1.728" \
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
          "0.07062, 0.2285, 0.5078, 1.285", \
          "0.1146, 0.2731, 0.5526, 1.329", \
          "0.1765, 0.3419, 0.6232, 1.401", \
          "0.2464, 0.4519, 0.7462, 1.542" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03906, 0.2541, 0.6477, 1.743", \
          "0.04194, 0.2541, 0.6476, 1.743", \
          "0.05621, 0.2573, 0.6487, 1.743", \
          "0.08983, 0.2714, 0.658, 1.751" \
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
          "0.01166, 0.019, 0.03101, 0.06413", \
          "0.01365, 0.02115, 0.03323, 0.06643", \
          "0.02169, 0.02979, 0.04224, 0.07567", \
          "0.04939, 0.06021, 0.07471, 0.1105" \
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
          "0.007501, 0.009133, 0.01159, 0.009308", \
          "0.007672, 0.009488, 0.01083, 0.01295", \
          "0.009033, 0.01075, 0.01334, 0.01885", \
          "0.01436, 0.01593, 0.01865, 0.02579" \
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
          "0.01201, 0.01942, 0.03147, 0.0646", \
          "0.01355, 0.02111, 0.0332, 0.06641", \
          "0.01967, 0.02793, 0.04047, 0.07396", \
          "0.04085, 0.05138, 0.06598, 0.1022" \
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
          "0.00676, 0.008446, 0.01093, 0.008671", \
          "0.00695, 0.008763, 0.01016, 0.01233", \
          "0.00815, 0.009915, 0.01251, 0.01805", \
          "0.01281, 0.01442, 0.01715, 0.02429" \
          );
        }
      }
    }
  }
}
