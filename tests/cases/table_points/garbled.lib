/* wufas__inv_1 with a garbled fall_transition entry, from the tt Liberty */
library ("table_points_inv_1") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0.0);
  default_max_transition : 1.5;
  default_cell_leakage_power : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_inout_pin_cap : 0.0;
  default_fanout_load : 1.0;
  default_leakage_power_density : 0.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_5x5") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.035, 0.1225, 0.4288, 1.5");
    index_2 ("0.0005, 0.001655, 0.005477, 0.018128, 0.06");
  }
  power_lut_template ("energy_5x5") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.035, 0.1225, 0.4288, 1.5");
    index_2 ("0.0005, 0.001655, 0.005477, 0.018128, 0.06");
  }
  cell ("wufas__inv_1") {
    area : 5.0048;
    cell_leakage_power : 0.193398;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00238476;
      rise_capacitance : 0.00238428;
      fall_capacitance : 0.00238525;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.12;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_2 ("0.0005, 0.001968, 0.007746, 0.030488, 0.12");
          values ( \
            "0.0217959, 0.0320461, 0.0701845, 0.216768, 0.791719", \
            "0.0312539, 0.0410331, 0.0791757, 0.226318, 0.801584", \
            "0.0532748, 0.0703675, 0.113857, 0.260483, 0.836147", \
            "0.0898721, 0.121196, 0.204785, 0.384848, 0.95843", \
            "0.165923, 0.215779, 0.359374, 0.702104, 1.39571");
        }
        rise_transition ("delay_5x5") {
          index_2 ("0.0005, 0.001968, 0.007746, 0.030488, 0.12");
          values ( \
            "0.0187249, 0.0327758, 0.0881417, 0.306017, 1.16356", \
            "0.0208198, 0.033133, 0.0881429, 0.306016, 1.16356", \
            "0.0407409, 0.0530653, 0.0946473, 0.306022, 1.16356", \
            "0.0817342, 0.105896, 0.166839, 0.331963, 1.16358", \
            "0.177448, 0.21621, 0.331884, 0.584671, 1.24297");
        }
        cell_fall ("delay_5x5") {
          index_2 ("0.0005, 0.001968, 0.007746, 0.030488, 0.12");
          values ( \
            "0.0136827, 0.0186565, 0.0373322, 0.109833, 0.394729", \
            "0.0213559, 0.0276916, 0.0466457, 0.119299, 0.404252", \
            "0.0323862, 0.0448808, 0.0765863, 0.152612, 0.437556", \
            "0.0407389, 0.0644794, 0.125491, 0.25718, 0.554878", \
            "0.0186452, 0.0615614, 0.175174, 0.42714, 0.93142");
        }
        fall_transition ("delay_5x5") {
          index_2 ("0.0005, 0.001968, 0.007746, 0.030488, 0.12");
          values ( \
            "0.0082505, 0.0143277, 0.0384544, 0.133612, 0.508241", \
            "0.0123455, 0.0167298, 0.0384922, 0.133614, 0.508241", \
            "0.0263975, 0.0341041, 0.0543508, 0.134636, 0.508243", \
            "0.0610185, 0.0750773, 0.112005, 0.19481, 0.511026", \
            "O.157123, 0.180894, 0.247317, 0.396711, 0.713663");
        }
      }
    }
  }
}
