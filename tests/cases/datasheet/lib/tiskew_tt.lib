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
  cell (tiskew_a21oilc_1) {
    area : 9.072;
    cell_leakage_power : 41;
    pin (Y) {
      direction : "output";
      function : "!((A1&A2)|B1)";
      three_state : "A1&!A2&!B1";
      capacitance : 0.0019;
      max_capacitance : 0.14;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0525, 0.105", "0.07, 0.21");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.065, 0.13", "0.0866667, 0.26");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0155, 0.031", "0.0206667, 0.062");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0125, 0.025", "0.0166667, 0.05");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0475, 0.095", "0.0633333, 0.19");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0625, 0.125", "0.0833333, 0.25");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01375, 0.0275", "0.0183333, 0.055");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01125, 0.0225", "0.015, 0.045");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.045, 0.09", "0.06, 0.18");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.06, 0.12", "0.08, 0.24");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0175, 0.035", "0.0233333, 0.07");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.013, 0.026", "0.0173333, 0.052");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0125, 0.025", "0.0166667, 0.05");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.011, 0.022", "0.0146667, 0.044");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0075, 0.015", "0.01, 0.03");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.003, 0.006", "0.004, 0.012");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.007, 0.014", "0.00933333, 0.028");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.00275, 0.0055", "0.00366667, 0.011");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0065, 0.013", "0.00866667, 0.026");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0025, 0.005", "0.00333333, 0.01");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.000525, 0.00105", "0.0007, 0.0021");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("-5e-05, -0.0001", "-6.66667e-05, -0.0002");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.000475, 0.00095", "0.000633333, 0.0019");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("2.5e-05, 5e-05", "3.33333e-05, 0.0001");
        }
      }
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
