library (nanowatt) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (sg13g2_inv_8) {
    leakage_power () {
      when : "A&!Y";
      value : 0.6;
    }
    leakage_power () {
      when : "!A&Y";
      value : 0.3;
    }
  }
  cell (sg13g2_buf_1) {
    leakage_power () {
      when : "!A&!X";
      value : 0.1;
    }
    leakage_power () {
      when : "A&X";
      value : 0.12;
    }
  }
}
