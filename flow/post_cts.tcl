# ----------------------------------------------------------------------------
# post_cts.tcl    Port delays on the built tree, then timing repair
# ----------------------------------------------------------------------------

# Port delays are read again so that they count from the registers' mean
# clock arrival, which exists only now.
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
