/* ============================================================================
   three_state.lib   one AND-NOR whose Y floats for A1 & !A2 & !B1
   ============================================================================ */

library (three_state) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01");
  }
  cell (case_aoi) {
    area : 9.072;
    pin (Y) {
      direction : "output";
      function : "!((A1&A2)|B1)";
      three_state : "A1&!A2&!B1";
      internal_power () {
        related_pin : "A1";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.006, 0.006", "0.006, 0.006");
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.005, 0.005", "0.005, 0.005");
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.003, 0.003", "0.003, 0.003");
        }
      }
    }
    pin (A1) { direction : "input"; capacitance : 0.002; }
    pin (A2) { direction : "input"; capacitance : 0.002; }
    pin (B1) { direction : "input"; capacitance : 0.002; }
  }
}
