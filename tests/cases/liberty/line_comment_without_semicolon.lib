/* a line comment after the function on line 13, which has no semicolon */
library (line_comment_without_semicolon) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  cell (comment_cell) {
    area : 5.4432;
    pin (Y) {
      function : "!A" // inverted
      direction : output;
    }
  }
}
