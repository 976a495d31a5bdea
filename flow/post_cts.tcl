# Clock net and timing repair after the clock tree

# Drive the gating cells straight from the clock port
# clk reaches only three gating cells, which sit side by side, so the tree's buffers would
# add about 40 uW each at 1 GHz and no useful skew. They are removed before timing repair.
set tree {}
foreach cell [get_cells {clkbuf_* clkload*}] {
    lappend tree [get_full_name $cell]
}
if {[llength $tree] > 0} {
    remove_buffers {*}$tree
}
puts "post_cts: removed [llength $tree] clock tree cells"
estimate_parasitics -placement

# Read the port budgets again against the clock net, then repair both corners.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
