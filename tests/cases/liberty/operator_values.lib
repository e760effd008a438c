/* unquoted values with Boolean operators */
library (operator_values) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  cell (operator_cell) {
    area : 25.4016;
    ff (IQ, IQN) {
      next_state : !D ;
      clocked_on : CLK ;
      clear : RESET_B' ;
      preset : SET_B ^ RESET_B;
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (SET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : IQ & RESET_B;
    }
    pin (Q_N) {
      direction : output;
      function : IQN | SET_B;
    }
  }
}
