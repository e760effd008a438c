library (two_cells) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (case_nand2) {
    pin (Y) {
      direction : output;
      function : "!(A*B)";
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    leakage_power () {
      when : "!A&!B";
      value : 1;
    }
    leakage_power () {
      when : "!A&B";
      value : 2;
    }
    leakage_power () {
      when : "A*!B";
      value : 4;
    }
    leakage_power () {
      when : "A*B";
      value : 8;
    }
  }
  cell (case_inv) {
    pin (Y) {
      direction : output;
      function : "!(A)";
    }
    pin (A) {
      direction : input;
    }
    leakage_power () {
      when : "A&!Y";
      value : 16;
    }
    leakage_power () {
      when : "!A&Y";
      value : 32;
    }
  }
}
