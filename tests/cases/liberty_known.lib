library (known_answer) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.2");
    index_2 ("0.001, 0.1");
  }
  cell (test_inv) {
    area : 1.0;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ( \
            "0.016, 0.115", \
            "0.111, 0.21" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0095, 0.2075", \
            "0.057, 0.255" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.022, 0.22", \
            "0.022, 0.22" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.011, 0.11", \
            "0.011, 0.11" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.005;
      rise_capacitance : 0.009;
    }
  }
}
