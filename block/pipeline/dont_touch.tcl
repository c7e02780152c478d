# dont_touch on every instance of the hand netlist
#
# Runs as POST_PDN_TCL, after the PDN step's global_connect. At this point the
# flow has added no instance of its own (the platform's tapcell step only cuts
# rows), so every instance is one of block/pipeline/pipeline.v.

set instances [get_cells *]
if { [llength $instances] == 0 } {
  error "dont_touch.tcl: the design has no instances"
}
set_dont_touch $instances
puts "dont_touch on [llength $instances] instances"
