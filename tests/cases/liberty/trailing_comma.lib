/* argument lists that end in a comma */
library (trailing_comma) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf, );
  single_area_parameterised ( 3.0, 5.5, 8.0, ) ;
  wire_load ("0_1k",) {
    area : 0.36;
    fanout_length (1, 6.43,);
  }
  cell (comma_cell) {
    area : 5.4432;
  }
}
