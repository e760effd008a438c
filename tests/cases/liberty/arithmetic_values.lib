/* unquoted values with arithmetic on a voltage name */
library (arithmetic_values) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_voltage (cmos_input) {
    vil : 0.3 * VDD ;
    vih : 0.7 * VDD ;
    vimin : -0.5 ;
    vimax : VDD + 0.5 ;
  }
  output_voltage (cmos_output) {
    vol : VDD / 10 ;
    voh : 0.9 /* of the supply */ * VDD ;
    vomin : -0.5 ;
    vomax : VDD + \
            0.5 ;
  }
  cell (arithmetic_cell) {
    area : 5.4432;
  }
}
