/* pc_nand2b at fast_1p32V_m40C: mos_ff, 1.32 V, -40 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_fast_1p32V_m40C.lib. */
library (pc_nand2b_fast_1p32V_m40C) {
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
  operating_conditions (pc_nand2b_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : pc_nand2b_fast_1p32V_m40C;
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
  cell (pc_nand2b) {
    area : 10.8864;
    cell_footprint : "pc_nand2b";
    dont_use : true;
    cell_leakage_power : 76.19;
    leakage_power () {
      value : 107.5;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 58.06;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 58.06;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 81.17;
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
      capacitance : 0.003793;
      rise_capacitance : 0.003793;
      fall_capacitance : 0.003794;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003778;
      rise_capacitance : 0.00367;
      fall_capacitance : 0.003886;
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
          "0.01889, 0.08574, 0.2054, 0.5381", \
          "0.04775, 0.1499, 0.27, 0.6034", \
          "0.07253, 0.275, 0.4574, 0.7976", \
          "0.08582, 0.4703, 0.8457, 1.473" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.0133, 0.1087, 0.2834, 0.7695", \
          "0.04269, 0.1205, 0.2834, 0.7694", \
          "0.09419, 0.2301, 0.3566, 0.7752", \
          "0.2349, 0.5105, 0.7595, 1.169" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02533, 0.1356, 0.3338, 0.885", \
          "0.0569, 0.1893, 0.3877, 0.9392", \
          "0.09841, 0.3229, 0.5519, 1.102", \
          "0.1839, 0.5927, 1.002, 1.744" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.01821, 0.1675, 0.4386, 1.193", \
          "0.04277, 0.1711, 0.4386, 1.193", \
          "0.09264, 0.2537, 0.4716, 1.193", \
          "0.2294, 0.5117, 0.806, 1.413" \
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
          "0.01904, 0.08593, 0.2055, 0.5383", \
          "0.0479, 0.1501, 0.2701, 0.6036", \
          "0.07268, 0.2752, 0.4575, 0.7978", \
          "0.08597, 0.4704, 0.845, 1.473" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.01327, 0.1087, 0.2834, 0.7695", \
          "0.04266, 0.1205, 0.2834, 0.7695", \
          "0.09419, 0.2301, 0.3566, 0.7752", \
          "0.2349, 0.5105, 0.7595, 1.169" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02556, 0.1359, 0.3342, 0.8853", \
          "0.05707, 0.1895, 0.388, 0.9395", \
          "0.09857, 0.3231, 0.5522, 1.103", \
          "0.1841, 0.5929, 1.001, 1.744" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.01823, 0.1675, 0.4386, 1.193", \
          "0.04277, 0.1711, 0.4386, 1.193", \
          "0.0926, 0.2537, 0.4715, 1.193", \
          "0.2294, 0.5117, 0.806, 1.413" \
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
          "0.007886, 0.008213, 0.008098, 0.007867", \
          "0.008615, 0.008204, 0.008216, 0.008108", \
          "0.01321, 0.01047, 0.00943, 0.008801", \
          "0.03381, 0.02645, 0.02113, 0.01585" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "3.64e-07, 0.0003579, 0.0004021, 0.000427", \
          "0.0004739, 0.0002357, 0.00031, 0.0003768", \
          "0.004708, 0.002062, 0.001217, 0.000748", \
          "0.02494, 0.01636, 0.01134, 0.006677" \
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
          "0.007976, 0.008329, 0.008215, 0.007986", \
          "0.008688, 0.008298, 0.008323, 0.008223", \
          "0.01328, 0.01055, 0.009519, 0.008904", \
          "0.03388, 0.02653, 0.02121, 0.01593" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "-4.687e-05, 0.0003397, 0.0003878, 0.0004135", \
          "0.0004099, 0.0001933, 0.0002815, 0.0003573", \
          "0.004642, 0.002005, 0.00117, 0.0007159", \
          "0.02487, 0.0163, 0.01128, 0.006626" \
          );
        }
      }
    }
  }
}
