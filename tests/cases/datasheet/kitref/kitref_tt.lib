/* ============================================================================
   kitref_tt.lib   case Liberty of the extracted kit cell, tt
   ============================================================================
   The loads hold an extra point at 4.2 fF beside the kit's, so the
   reference point is the third load. */

library (kitref_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sg13g2_inv_1) {
    area : 4.0824;
    cell_leakage_power : 60;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.02, 0.025, 0.07", "0.03, 0.035, 0.08");
        }
        rise_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.01, 0.02, 0.09", "0.03, 0.04, 0.095");
        }
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.02, 0.025, 0.09", "0.03, 0.035, 0.1");
        }
        fall_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.01, 0.02, 0.08", "0.02, 0.03, 0.085");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.0014, 0.0015, 0.0015", "0.0014, 0.0015, 0.0016");
        }
        fall_power (POWER_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.0013, 0.0014, 0.0014", "0.0013, 0.0014, 0.0015");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
    }
  }
}
