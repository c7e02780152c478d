/* Test input for egrv.char.summary: unequal timing groups from A to Y in both orders, the slower delay in one
   group and the slower transition in the other. */
library (summary_timing_case) {
  delay_model : table_lookup;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (slower_first) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.10, 0.12", "0.14, 0.16");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.06", "0.07, 0.08");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.03", "0.04, 0.05");
        }
      }
    }
  }
  cell (slower_second) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.06", "0.07, 0.08");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.03", "0.04, 0.05");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.10, 0.12", "0.14, 0.16");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
    }
  }
}
