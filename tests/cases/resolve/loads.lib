library (cbspal_hv_nokit) {
  default_max_capacitance : 0.05;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.2");
    index_2 ("0.002, 0.01, 0.05");
  }
  cell (cbspal_bufd) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "PC1";
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4");
        }
      }
      timing () {
        related_pin : "PC1";
        timing_type : clear;
        cell_fall (delay_2x3) {
          index_2 ("0.002, 0.07, 0.09");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4");
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      max_capacitance : 0.03;
      timing () {
        related_pin : "PC1";
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4");
        }
      }
    }
  }
  cell (cbspal_and2d) {
    pin (Y) {
      direction : "output";
      max_capacitance : 0.03;
    }
    pin (Y_N) {
      direction : "output";
      max_capacitance : 0.03;
    }
  }
}
