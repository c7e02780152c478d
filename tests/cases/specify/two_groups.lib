/* Test input for egrv.views.specify: one cell, two timing groups on A, one clear arc on R. */
library (specify_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234, 0.3");
  }
  cell (case_1) {
    area : 1;
    pin (Y) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ("0.01, 0.02, 0.5", "0.03, 0.11, 0.6");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ("0.01, 0.02, 0.5", "0.03, 0.13, 0.6");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ("0.01, 0.02, 0.5", "0.03, 0.17, 0.6");
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ("0.01, 0.02, 0.5", "0.03, 0.07, 0.6");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : recovery_rising;
        rise_constraint (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ("9, 9, 9", "9, 9, 9");
        }
      }
    }
  }
}
