/* Test input for egrv.views.specify: cut off inside a group. */
library (x) {
  cell (case_1) {
    pin (Y) {
