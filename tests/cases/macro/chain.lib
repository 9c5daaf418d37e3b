/* Test library: the delays of the macro fisbox_chain on a 3 by 3 grid */
library (fisbox_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_gate) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.01, 0.06");
  }
  cell (fisbox_chain) {
    area : 36;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.15, 0.18, 0.3", \
            "0.16, 0.25, 0.315", \
            "0.19, 0.225, 0.36" \
          );
        }
        cell_fall (delay_gate) {
          values ( \
            "0.14, 0.161, 0.25", \
            "0.15, 0.2, 0.27", \
            "0.17, 0.198, 0.31" \
          );
        }
      }
    }
  }
}
