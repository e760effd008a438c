/* lexeme case for the Liberty reader
   kept as the leading comment */

library (lexemes) {
  define ("add_pg_pin_to_lib", "library", "boolean");
  add_pg_pin_to_lib : true;
  revision : 1.0.0 ;
  nom_voltage : 1.20;
  voltage_map ( VDD, 1.20);
  voltage_map (VSS, 0.000000);
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  /* comments inside the library are not data */
  wire_load ("0_1k") {
    area : 0.36;
    fanout_length (1, 6.43);
  }
  wire_load_selection ("4_metls_routing") {
    wire_load_from_area (0, 635, 0_1k);
    wire_load_from_area (1.27008e+06, 3.1752e+06, 500k);
  }
  cell (lexeme_cell) {
    area : 9000.0
    is_filler_cell : false;
    leakage_power () {
      value : 1.20;
      when : "!A&B"
    }
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               H - : - : N ";
    }
    pin (A_ADDR[9:0]) {
      direction : input;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.0807687, 0.15146", \
            "-0.116643, 0.187459" \
          );
        }
      }
    }
  }
}
