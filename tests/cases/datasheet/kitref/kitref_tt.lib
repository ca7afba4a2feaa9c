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
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    cell_leakage_power : 105;
    pin (Y) {
      direction : "output";
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.21;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.039, 0.04875, 0.0975", "0.04875, 0.065, 0.195");
        }
        rise_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.044, 0.055, 0.11", "0.055, 0.0733333, 0.22");
        }
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.016, 0.02, 0.04", "0.02, 0.0266667, 0.08");
        }
        fall_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.0116, 0.0145, 0.029", "0.0145, 0.0193333, 0.058");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.038, 0.0475, 0.095", "0.0475, 0.0633333, 0.19");
        }
        rise_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.043, 0.05375, 0.1075", "0.05375, 0.0716667, 0.215");
        }
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.02, 0.025, 0.05", "0.025, 0.0333333, 0.1");
        }
        fall_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.012, 0.015, 0.03", "0.015, 0.02, 0.06");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.033, 0.04125, 0.0825", "0.04125, 0.055, 0.165");
        }
        rise_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.038, 0.0475, 0.095", "0.0475, 0.0633333, 0.19");
        }
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.0128, 0.016, 0.032", "0.016, 0.0213333, 0.064");
        }
        fall_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.0096, 0.012, 0.024", "0.012, 0.016, 0.048");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.00046, 0.000575, 0.00115", "0.000575, 0.000766667, 0.0023");
        }
        fall_power (POWER_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("-2e-05, -2.5e-05, -5e-05", "-2.5e-05, -3.33333e-05, -0.0001");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.00044, 0.00055, 0.0011", "0.00055, 0.000733333, 0.0022");
        }
        fall_power (POWER_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("4e-05, 5e-05, 0.0001", "5e-05, 6.66667e-05, 0.0002");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("0.0004, 0.0005, 0.001", "0.0005, 0.000666667, 0.002");
        }
        fall_power (POWER_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0042, 0.0234");
          values ("6e-05, 7.5e-05, 0.00015", "7.5e-05, 0.0001, 0.0003");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0031;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0032;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
