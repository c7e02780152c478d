/* Test input for egrv.char.summary: a power table with a short row. */
library (summary_case) {
  delay_model : table_lookup;
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234, 0.3");
  }
  cell (short_row) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (power_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ("0.001, 0.002, 0.003", "0.004, 0.005");
        }
        fall_power (power_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06");
        }
      }
    }
  }
}
