/* Test library: delay tables of the AND and the XOR on a 3 by 3 grid */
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
  cell (fisbox_and2_1) {
    area : 12.5;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Q) {
      direction : "output";
      function : "CLK & A & B";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.05, 0.08, 0.2", \
            "0.06, 0.0912, 0.215", \
            "0.09, 0.125, 0.26" \
          );
        }
        cell_fall (delay_gate) {
          values ( \
            "0.04, 0.061, 0.15", \
            "0.05, 0.0734, 0.17", \
            "0.07, 0.098, 0.21" \
          );
        }
      }
      /* the input rises while CLK is high and never falls then, so the arc has no fall */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.03, 0.04, 0.11", \
            "0.035, 0.0456, 0.12", \
            "0.05, 0.062, 0.15" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "CLK & ((A_N & (B | B_N)) | (B_N & (A | A_N)))";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.07, 0.09, 0.22", \
            "0.08, 0.1023, 0.24", \
            "0.11, 0.135, 0.28" \
          );
        }
        cell_fall (delay_gate) {
          values ( \
            "0.05, 0.07, 0.16", \
            "0.06, 0.0811, 0.18", \
            "0.08, 0.105, 0.22" \
          );
        }
      }
    }
  }
  cell (fisbox_xor2_1) {
    area : 14;
    pin (Q) {
      direction : "output";
      function : "CLK & ((A & B_N) | (A_N & B))";
      /* own slew indices, which leave out the specify point's 0.1 ns */
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          index_1 ("0.02, 0.2, 0.4");
          values ( \
            "0.05, 0.08, 0.2", \
            "0.07, 0.1, 0.23", \
            "0.09, 0.125, 0.26" \
          );
        }
      }
    }
  }
}
