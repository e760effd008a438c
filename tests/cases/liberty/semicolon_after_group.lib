/* a semicolon after the closing brace of a group */
library (semicolon_after_group) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  cell (semicolon_cell) {
    area : 5.4432;
    pin (A) {
      direction : input;
    };
    pin (Y) {
      direction : output;
      function : "!A";
    } ;
  };
};
