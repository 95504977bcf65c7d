/* pc_nand2b at slow_1p08V_125C: mos_ss, 1.08 V, 125 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_slow_1p08V_125C.lib. */
library (pc_nand2b_slow_1p08V_125C) {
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
  operating_conditions (pc_nand2b_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : pc_nand2b_slow_1p08V_125C;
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
  cell (pc_nand2b) {
    area : 10.8864;
    cell_footprint : "pc_nand2b";
    dont_use : true;
    cell_leakage_power : 289.7;
    leakage_power () {
      value : 36.46;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 98.48;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 98.48;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 925.3;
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
      capacitance : 0.003579;
      rise_capacitance : 0.003579;
      fall_capacitance : 0.003579;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003572;
      rise_capacitance : 0.003472;
      fall_capacitance : 0.003672;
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
          "0.03734, 0.2012, 0.4971, 1.321", \
          "0.0965, 0.2743, 0.5714, 1.396", \
          "0.1756, 0.489, 0.79, 1.616", \
          "0.2821, 0.9963, 1.577, 2.491" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03095, 0.2641, 0.6874, 1.865", \
          "0.05926, 0.2641, 0.6874, 1.865", \
          "0.1417, 0.3258, 0.6908, 1.865", \
          "0.3411, 0.7541, 1.066, 1.947" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.05605, 0.3334, 0.834, 2.228", \
          "0.1141, 0.397, 0.8988, 2.293", \
          "0.2107, 0.5882, 1.09, 2.484", \
          "0.3942, 1.165, 1.848, 3.253" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.04591, 0.4121, 1.077, 2.927", \
          "0.06372, 0.4121, 1.077, 2.927", \
          "0.1396, 0.4365, 1.077, 2.927", \
          "0.3353, 0.7915, 1.278, 2.936" \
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
          "0.03775, 0.2017, 0.4976, 1.321", \
          "0.09692, 0.2748, 0.5719, 1.396", \
          "0.1761, 0.4894, 0.7905, 1.617", \
          "0.2826, 0.9965, 1.576, 2.491" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03095, 0.2641, 0.6874, 1.865", \
          "0.05913, 0.2641, 0.6874, 1.865", \
          "0.1416, 0.3256, 0.6908, 1.865", \
          "0.3411, 0.7539, 1.066, 1.947" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.05675, 0.3343, 0.8349, 2.229", \
          "0.1146, 0.3978, 0.8995, 2.294", \
          "0.2112, 0.5889, 1.091, 2.485", \
          "0.3948, 1.165, 1.849, 3.253" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.04594, 0.4121, 1.077, 2.927", \
          "0.06365, 0.4121, 1.077, 2.927", \
          "0.1395, 0.4365, 1.077, 2.927", \
          "0.3352, 0.7914, 1.278, 2.936" \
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
          "0.005237, 0.00516, 0.005039, 0.004605", \
          "0.005021, 0.005236, 0.005221, 0.004861", \
          "0.005338, 0.00521, 0.005276, 0.005205", \
          "0.00752, 0.006216, 0.005765, 0.005531" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.00043, 0.0005442, 0.0005577, 0.0005779", \
          "0.0002223, 0.0004444, 0.0005121, 0.0005482", \
          "0.0004588, 0.0003829, 0.0004501, 0.0005158", \
          "0.002482, 0.001268, 0.0008657, 0.0006609" \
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
          "0.005307, 0.005239, 0.005119, 0.004684", \
          "0.005074, 0.005308, 0.005298, 0.004939", \
          "0.005387, 0.005271, 0.005346, 0.00528", \
          "0.007567, 0.006268, 0.005823, 0.005597" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.0004096, 0.0005341, 0.0005485, 0.0005692", \
          "0.0001838, 0.000426, 0.0004992, 0.000538", \
          "0.0004162, 0.0003528, 0.0004292, 0.0005017", \
          "0.002438, 0.001229, 0.0008324, 0.0006368" \
          );
        }
      }
    }
  }
}
