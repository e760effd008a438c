/* comments at every place a statement can hold one */
library /* between the library name and its parenthesis */ (comments) {
  /* before a simple attribute */
  delay_model : table_lookup;
  time_unit /* before the colon */ : "1ns";
  voltage_unit : /* between the colon and the value */ "1V";
  current_unit : "1uA" /* before the semicolon */ ;
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  // a line comment before a complex attribute
  capacitive_load_unit (1, /* inside an argument list */ pf);
  voltage_map (VDD /* before the closing parenthesis */) /* before the semicolon */ ;
  /*
    a block comment over several lines,
      whose inner lines keep their layout
  */
  input_voltage (cmos_input) {
    vil : 0.3 /* inside an unquoted value */ * VDD;
    vih : 0.7 * VDD /* after an unquoted value */ ;
    vimin : -0.5;
    vimax : VDD + 0.5;
  }
  cell /* between the cell name and its parenthesis */ ( /* before the cell name */ comment_cell
    /* after the cell name */ ) /* before the opening brace */ {
    area : 5.4432; // a line comment after a statement
    pin (A) {
      direction : input;
      /* before the closing brace of a pin */
    } /* between a closing brace and its semicolon */ ;
    pin (Y) {
      direction : output;
      function : "!A";
    }
    // a line comment before the closing brace of a cell
  }
  /* before the closing brace of the library */
}
/* after the library */
// a line comment after the library
