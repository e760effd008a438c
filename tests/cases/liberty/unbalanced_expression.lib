/* an unquoted next_state on line 12 that does not close its parenthesis */
library (unbalanced_expression) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  cell (unbalanced_cell) {
    ff (IQ, IQN) {
      next_state : !(D & CLK ;
      clocked_on : CLK;
    }
  }
}
