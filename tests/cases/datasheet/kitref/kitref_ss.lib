/* ============================================================================
   kitref_ss.lib   case Liberty of the extracted kit cell, ss
   ============================================================================
   Only the leakage is read at this corner. */

library (kitref_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 125;
  nom_voltage : 1.08;
  cell (sg13g2_inv_1) {
    area : 4.0824;
    cell_leakage_power : 650;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0028;
    }
  }
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    cell_leakage_power : 480;
    pin (Y) {
      direction : "output";
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.3;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0026;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0024;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.0027;
    }
  }
}
