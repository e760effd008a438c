/* line comments, which Yosys reads and OpenSTA does not */
// a line comment before the library
library (line_comments) { // after an opening brace
  delay_model : table_lookup; // after a simple attribute
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf); // after a complex attribute
  // on a line of its own
  /* a block comment that holds // is one comment */
  cell (comment_cell) {
    area : 5.4432;
    cell_footprint : "a//b";
    pin (A) {
      direction : input;
    } // after a closing brace
  }
}
