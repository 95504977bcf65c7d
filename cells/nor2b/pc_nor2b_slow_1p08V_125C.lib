/* pc_nor2b at slow_1p08V_125C: mos_ss, 1.08 V, 125 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_slow_1p08V_125C.lib. */
library (pc_nor2b_slow_1p08V_125C) {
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
  operating_conditions (pc_nor2b_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : pc_nor2b_slow_1p08V_125C;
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
  cell (pc_nor2b) {
    area : 10.8864;
    cell_footprint : "pc_nor2b";
    dont_use : true;
    cell_leakage_power : 380.4;
    leakage_power () {
      value : 205.5;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 539.1;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 539.1;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 237.7;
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
      capacitance : 0.004104;
      rise_capacitance : 0.004104;
      fall_capacitance : 0.004104;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.004331;
      rise_capacitance : 0.004331;
      fall_capacitance : 0.004331;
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
          "0.06567, 0.4099, 1.031, 2.761", \
          "0.1201, 0.4687, 1.091, 2.82", \
          "0.2043, 0.6433, 1.266, 2.996", \
          "0.3313, 1.179, 1.968, 3.699" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.05847, 0.5268, 1.377, 3.743", \
          "0.0746, 0.5268, 1.377, 3.743", \
          "0.1525, 0.5453, 1.377, 3.743", \
          "0.3529, 0.8972, 1.55, 3.745" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03497, 0.1825, 0.4472, 1.189", \
          "0.09582, 0.2566, 0.5227, 1.261", \
          "0.1858, 0.4754, 0.7459, 1.485", \
          "0.3446, 1.01, 1.547, 2.381" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02646, 0.2258, 0.5877, 1.594", \
          "0.0539, 0.2258, 0.5876, 1.594", \
          "0.1333, 0.2901, 0.5933, 1.594", \
          "0.3335, 0.7012, 0.9723, 1.69" \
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
          "0.0672, 0.4118, 1.033, 2.763", \
          "0.1213, 0.4703, 1.093, 2.822", \
          "0.2054, 0.6447, 1.268, 2.998", \
          "0.3324, 1.181, 1.969, 3.701" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.0585, 0.5268, 1.377, 3.743", \
          "0.07437, 0.5268, 1.377, 3.743", \
          "0.1524, 0.5452, 1.377, 3.743", \
          "0.3528, 0.8971, 1.55, 3.745" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03566, 0.1834, 0.4481, 1.19", \
          "0.09651, 0.2573, 0.5235, 1.262", \
          "0.1866, 0.4761, 0.7466, 1.486", \
          "0.3456, 1.011, 1.547, 2.381" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02651, 0.2258, 0.5877, 1.594", \
          "0.05359, 0.2258, 0.5876, 1.594", \
          "0.133, 0.2898, 0.5932, 1.594", \
          "0.3333, 0.7008, 0.9719, 1.69" \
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
          "0.005609, 0.005744, 0.00575, 0.005771", \
          "0.005427, 0.005639, 0.005722, 0.005762", \
          "0.005643, 0.005576, 0.005652, 0.005729", \
          "0.007564, 0.006378, 0.006014, 0.00584" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "7.852e-05, 0.0001773, 0.0002145, 0.0002248", \
          "-0.0001603, 9.132e-05, 0.0001596, 0.0002008", \
          "0.0001459, 5.396e-05, 0.0001223, 0.0001832", \
          "0.002365, 0.001077, 0.0006295, 0.0003954" \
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
          "0.005645, 0.005802, 0.00581, 0.005832", \
          "0.005433, 0.005679, 0.005774, 0.005819", \
          "0.005643, 0.005597, 0.005689, 0.005779", \
          "0.007562, 0.006384, 0.00603, 0.005871" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.000133, 0.0002453, 0.0002818, 0.0002938", \
          "-0.0001391, 0.0001473, 0.0002229, 0.0002673", \
          "0.0001573, 9.092e-05, 0.0001745, 0.0002434", \
          "0.002373, 0.001094, 0.0006598, 0.0004424" \
          );
        }
      }
    }
  }
}
