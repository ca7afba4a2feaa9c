/* ============================================================================
   sg13g2_stdcell_typ_1p20V_25C.lib   case kit Liberty of the datasheet tests
   ============================================================================
   As in the kit, sg13g2_a21oi_1 gives B1 once for each state of A1 and A2
   beside a default group without a when condition. The state groups hold
   figures far from the default's (300 ps and more, 9 fJ), so that a page
   that took one would show it. */

library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sg13g2_inv_1) {
    area : 4.0824;
    cell_leakage_power : 63;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.08", "0.04, 0.127");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.1", "0.03, 0.11");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.07", "0.04, 0.118");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.075", "0.025, 0.089");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0015, 0.0019", "0.0015, 0.0017");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0015, 0.002", "0.0014, 0.0018");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00287;
    }
  }
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    cell_leakage_power : 114;
    pin (Y) {
      direction : "output";
      function : "!((A1*A2)+B1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.1", "0.0666667, 0.2");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0575, 0.115", "0.0766667, 0.23");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01875, 0.0375", "0.025, 0.075");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.015, 0.03", "0.02, 0.06");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.04875, 0.0975", "0.065, 0.195");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.055, 0.11", "0.0733333, 0.22");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.04", "0.0266667, 0.08");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0155, 0.031", "0.0206667, 0.062");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A1 * !A2)";
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.075, 0.15", "0.1, 0.3");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.075, 0.15", "0.1, 0.3");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.075, 0.15", "0.1, 0.3");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.075, 0.15", "0.1, 0.3");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * A2)";
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0775, 0.155", "0.103333, 0.31");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0775, 0.155", "0.103333, 0.31");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0775, 0.155", "0.103333, 0.31");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0775, 0.155", "0.103333, 0.31");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * !A2)";
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.08, 0.16", "0.106667, 0.32");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.08, 0.16", "0.106667, 0.32");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.08, 0.16", "0.106667, 0.32");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.08, 0.16", "0.106667, 0.32");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0425, 0.085", "0.0566667, 0.17");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.1", "0.0666667, 0.2");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01625, 0.0325", "0.0216667, 0.065");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0125, 0.025", "0.0166667, 0.05");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0006, 0.0012", "0.0008, 0.0024");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.000275, 0.00055", "0.000366667, 0.0011");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.000575, 0.00115", "0.000766667, 0.0023");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0003, 0.0006", "0.0004, 0.0012");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "(A1 * !A2)";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.00225, 0.0045", "0.003, 0.009");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.00225, 0.0045", "0.003, 0.009");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.00055, 0.0011", "0.000733333, 0.0022");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.000325, 0.00065", "0.000433333, 0.0013");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00301;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.00305;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.00288;
    }
  }
}
