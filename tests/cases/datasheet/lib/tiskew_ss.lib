/* ============================================================================
   tiskew_ss.lib   case Liberty of the datasheet tests, ss
   ============================================================================
   Only the leakage is read at this corner. */

library (tiskew_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 125;
  nom_voltage : 1.08;
  cell (tiskew_hdr_1) {
    area : 54.432;
    cell_leakage_power : 2100;
    pin (ENO) {
      direction : "output";
      function : "EN";
      max_capacitance : 0.3;
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.0036;
    }
  }
  cell (tiskew_invh_1) {
    area : 7.2576;
    cell_leakage_power : 900;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.19;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0039;
    }
  }
  cell (tiskew_invl_1) {
    area : 5.4432;
    cell_leakage_power : 400;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.12;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0022;
    }
  }
  cell (tiskew_a21oilc_1) {
    area : 9.072;
    cell_leakage_power : 310;
    pin (Y) {
      direction : "output";
      function : "!((A1&A2)|B1)";
      three_state : "A1&!A2&!B1";
      capacitance : 0.0018;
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
