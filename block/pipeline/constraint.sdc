# Constraints of the pipeline control
#
# The control is self-timed and has no clock, so there is nothing to time
# against a period. The port environment is given so that the resizer and the
# reports see realistic slews and loads.

current_design pipeline

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
