#-------------------------------------------------------------------------------
# post_cts.tcl  Hold repair after the clock tree
#-------------------------------------------------------------------------------
# Setup repair is skipped here and after global routing (config.mk), so hold is repaired alone.
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose

set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "Detailed placement failed after hold repair: $msg"
}
check_placement -verbose
