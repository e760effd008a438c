/* leakage when strings with one fault per cell, for the state matcher */
library (when_matching) {
  cell (nand3_missing_when) {
    leakage_power () {
      value : 1;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 1;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 1;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 1;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1;
      when : "A&B&!C";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B*C)";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (C) {
      direction : "input";
    }
  }
  cell (nand3_double_when) {
    leakage_power () {
      value : 1;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 1;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 1;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 1;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B*C)";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (C) {
      direction : "input";
    }
  }
  cell (inv_output_when) {
    leakage_power () {
      value : 1;
      when : "A&!Y";
    }
    leakage_power () {
      value : 1;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (inv_wrong_output_when) {
    leakage_power () {
      value : 1;
      when : "A&Y";
    }
    leakage_power () {
      value : 1;
      when : "!A&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (inv_unknown_pin) {
    leakage_power () {
      value : 1;
      when : "A&Q";
    }
    leakage_power () {
      value : 1;
      when : "!A";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (inv_garbled_when) {
    leakage_power () {
      value : 1;
      when : "A&&";
    }
    leakage_power () {
      value : 1;
      when : "!A";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (inv_no_when) {
    leakage_power () {
      value : 1;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
    }
  }
}
