/* ============================================================================
   kit.lib   kit cell functions for tests/test_kitref.py
   ============================================================================ */

library (case_kit) {
  cell (case_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (case_nand2_1) {
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (case_garbled_1) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (case_nofunction_1) {
    pin (Y) {
      direction : "output";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (case_badfunction_1) {
    pin (Y) {
      direction : "output";
      function : "!(A";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (case_noschematic_1) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (case_nooutput_1) {
    pin (Y) {
      direction : "input";
    }
    pin (A) {
      direction : "input";
    }
  }
}
