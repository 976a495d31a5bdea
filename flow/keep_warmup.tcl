# Keep every warm-up stage

# A short warm-up reads a lower stage, which leaves the stages above it with no load. They are
# kept through the floorplan's removal of dead logic, so that the energy bench's short copy holds
# the same cells as the timed sequencer, and released after it, so that the reset net can be buffered.
if {[info exists ::warmup_kept]} {
    unset_dont_touch [get_cells warmup_*]
} else {
    set_dont_touch [get_cells warmup_*]
    set ::warmup_kept 1
}
