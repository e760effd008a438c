/* complex attributes that end at their line end or right before a closing brace */
library (complex_without_semicolon) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf)
  voltage_map (VDD, 1.20)
  voltage_map (VSS, 0.0);
  wire_load ("0_1k") {
    area : 0.36;
    fanout_length (1, 6.43) }
  cell (complex_cell) {
    area : 5.4432 }
}
