library (picowatt) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (sg13g2_inv_8) {
    leakage_power () {
      when : "A&!Y";
      value : 600;
    }
    leakage_power () {
      when : "!A&Y";
      value : 300;
    }
  }
  cell (sg13g2_buf_1) {
    leakage_power () {
      when : "!A&!X";
      value : 100;
    }
    leakage_power () {
      when : "A&X";
      value : 120;
    }
  }
}
