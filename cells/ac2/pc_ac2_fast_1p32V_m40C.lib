/* pc_ac2 at fast_1p32V_m40C: mos_ff, 1.32 V, -40 C.
   Characterised by practicecell.characterise with ngspice on the Magic R+C
   extraction; header as in the kit's sg13g2_stdcell_fast_1p32V_m40C.lib. */
library (pc_ac2_fast_1p32V_m40C) {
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
  operating_conditions (pc_ac2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : pc_ac2_fast_1p32V_m40C;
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
  cell (pc_ac2) {
    area : 12.7008;
    cell_footprint : "pc_ac2";
    dont_use : true;
    cell_leakage_power : 11.9;
    leakage_power () {
      value : 13.23;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 12.94;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 11.48;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 11.83;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 10.01;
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
      capacitance : 0.0009493;
      rise_capacitance : 0.0009831;
      fall_capacitance : 0.0009156;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0009531;
      rise_capacitance : 0.000908;
      fall_capacitance : 0.0009982;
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
          "0.06182, 0.4242, 1.081, 2.908", \
          "0.09007, 0.4528, 1.11, 2.937", \
          "0.1145, 0.4807, 1.137, 2.964", \
          "0.08649, 0.4894, 1.153, 2.98" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03529, 0.5298, 1.43, 3.934", \
          "0.03766, 0.5298, 1.43, 3.934", \
          "0.04816, 0.5299, 1.43, 3.934", \
          "0.07071, 0.5428, 1.435, 3.934" \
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
          "0.04842, 0.2508, 0.6158, 1.632", \
          "0.08814, 0.2918, 0.6574, 1.678", \
          "0.1423, 0.3523, 0.7177, 1.735", \
          "0.2468, 0.497, 0.8692, 1.886" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02234, 0.2931, 0.7902, 2.174", \
          "0.0269, 0.2932, 0.7903, 2.174", \
          "0.0378, 0.2939, 0.7906, 2.174", \
          "0.0618, 0.3071, 0.7978, 2.175" \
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
          "0.05658, 0.419, 1.076, 2.902", \
          "0.08785, 0.4506, 1.107, 2.935", \
          "0.1237, 0.489, 1.146, 2.974", \
          "0.1582, 0.5572, 1.218, 3.046" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.03538, 0.5297, 1.43, 3.934", \
          "0.03767, 0.5298, 1.43, 3.934", \
          "0.04705, 0.5304, 1.43, 3.934", \
          "0.07736, 0.5458, 1.435, 3.934" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.04598, 0.2479, 0.6128, 1.629", \
          "0.08485, 0.2879, 0.6533, 1.674", \
          "0.1392, 0.3476, 0.7129, 1.73", \
          "0.2575, 0.5028, 0.8739, 1.891" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.02142, 0.293, 0.7902, 2.174", \
          "0.02573, 0.2931, 0.7902, 2.174", \
          "0.03631, 0.2939, 0.7906, 2.174", \
          "0.06739, 0.3113, 0.7985, 2.175" \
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
          "0.002469, 0.002492, 0.002488, 0.002474", \
          "0.002605, 0.002636, 0.002635, 0.0027", \
          "0.00391, 0.003986, 0.003985, 0.003971", \
          "0.007959, 0.01002, 0.01052, 0.01055" \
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
          "0.003645, 0.00368, 0.00366, 0.003682", \
          "0.004022, 0.004031, 0.004046, 0.004145", \
          "0.005854, 0.005751, 0.005753, 0.005779", \
          "0.01172, 0.0129, 0.0134, 0.01342" \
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
          "0.002376, 0.002412, 0.002412, 0.002381", \
          "0.002743, 0.002772, 0.002784, 0.002872", \
          "0.004612, 0.004536, 0.004548, 0.004564", \
          "0.01289, 0.01244, 0.0124, 0.01239" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
          "0.003418, 0.00346, 0.003437, 0.003455", \
          "0.003818, 0.003842, 0.003856, 0.003959", \
          "0.005715, 0.005634, 0.005641, 0.005668", \
          "0.01407, 0.01371, 0.01368, 0.01368" \
          );
        }
      }
    }
  }
}
