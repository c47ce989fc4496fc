# ONE CLOCK BUFFER
# TritonCTS builds at least one H-tree level, so the 19 registers sit behind a root and a leaf
# buffer in series, 0.68 ns at slow. The root buffer drives all of them within its limits, so
# the leaf buffers are taken out, which takes about 0.2 ns off clock to output.
# remove_buffers takes out every buffer of the design when it finds none of those named, so the
# buffers go one at a time and the instance count is checked.
set block [ord::get_db_block]
set leaf_buffers [get_cells clkbuf_1_*]
if {[llength $leaf_buffers] == 0} {
  error "no leaf clock buffers named clkbuf_1_* after clock tree synthesis"
}
set instances [llength [$block getInsts]]
foreach buffer $leaf_buffers {
  remove_buffers $buffer
}
if {[llength [$block getInsts]] != $instances - [llength $leaf_buffers]} {
  error "removing the leaf clock buffers took out other instances too"
}

# TIMING REPAIR WITH THE BUILT TREE
set ::clock_tree_built 1
source $::env(DECODER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
