/* ============================================================================
   tiskew_tt.lib   case Liberty of the datasheet tests, tt
   ============================================================================
   Each table holds two slews and two loads, with the reference point
   (0.0966 ns, 0.0234 pF) at the second of each. */

library (tiskew_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (tiskew_hdr_1) {
    area : 54.432;
    cell_leakage_power : 188.2;
    pin (ENO) {
      direction : "output";
      function : "EN";
      max_capacitance : 0.3;
    }
    pin (EN) {
      direction : "input";
      capacitance : 0.00365;
    }
  }
  cell (tiskew_invh_1) {
    area : 7.2576;
    cell_leakage_power : 78.5;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.19;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.011, 0.031", "0.021, 0.05");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.012, 0.032", "0.022, 0.07");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.013, 0.033", "0.023, 0.09");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.014, 0.034", "0.024, 0.11");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0011, 0.0011", "0.0011, 0.0012");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("-0.0011, -0.0011", "-0.0011, -0.0013");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
  }
  cell (tiskew_invl_1) {
    area : 5.4432;
    cell_leakage_power : 33;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.015, 0.035", "0.025, 0.12");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.016, 0.036", "0.026, 0.15");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.017, 0.037", "0.027, 0.04");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.018, 0.038", "0.028, 0.05");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0008, 0.0008", "0.0008, 0.0009");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.001, 0.001", "0.001, 0.0011");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0023;
    }
  }
}
