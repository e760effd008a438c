/* a line comment on line 11 whose body holds the end of a block comment */
library (line_comment_holding_block_end) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  cell (comment_cell) {
    // area in um2 */ from the layout
    area : 5.4432;
  }
}
