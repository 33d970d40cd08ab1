library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3, 0.7");
    index_2 ("0.01, 0.05");
  }

  /* one inverter, two arcs */
  cell (inv) {
    area : 7.2576;
    cell_leakage_power : 41.2;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          values ( \
            "0.10, 0.30", \
            "0.14, 0.38", \
            "0.22, 0.54" \
          );
        }
        cell_fall (delay_3x2) {
          index_1 ("0.2, 0.4");
          index_2 ("0.02, 0.04, 0.08");
          values ( \
            "0.08, 0.12, 0.20", \
            "0.12, 0.16, 0.24" \
          );
        }
      }
    }
  }
}
