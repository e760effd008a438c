/* a Latin-1 byte in the cell name on line 10 */
library (latin1_name) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  cell (café_cell) {
    area : 5.4432;
  }
}
