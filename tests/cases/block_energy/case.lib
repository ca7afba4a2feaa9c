/* ============================================================================
   case.lib   one NAND2 with conditional internal energies
   ============================================================================ */

library (case) {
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
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.2");
  }
  cell (case_nand2) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.009, 0.009", "0.009, 0.009");
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.005, 0.005", "0.005, 0.005");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.006, 0.006", "0.006, 0.006");
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.007, 0.007", "0.007, 0.007");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      internal_power () {
        when : "!B";
        rise_power (energy_2) {
          index_1 ("0.02, 0.2");
          values ("0.0002, 0.0004");
        }
        fall_power (energy_2) {
          index_1 ("0.02, 0.2");
          values ("0.0001, 0.0003");
        }
      }
      internal_power () {
        rise_power (energy_2) {
          index_1 ("0.02, 0.2");
          values ("0.0008, 0.0012");
        }
        fall_power (energy_2) {
          index_1 ("0.02, 0.2");
          values ("0.0005, 0.0007");
        }
      }
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
