/* operating point 25 °C, written in Latin-1 */
library (latin1_bytes) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  comment : "typical corner at 25 °C";
  /* 1.20 V at 25 °C */
  cell (latin1_cell) {
    area : 5.4432;
  }
}
