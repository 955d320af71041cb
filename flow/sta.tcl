# Post-route slacks of 6_final.odb at each corner (run by run.sh through make run)
set results $::env(RESULTS_DIR)
set corners $::env(CORNERS)

# the flow's corners and Liberty
define_corners {*}$corners
foreach corner $corners {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)                ;# the committed SDC, derate in it
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef          ;# the flow's OpenRCX extraction

# unclocked registers, ports without delay
set log $::env(REPORTS_DIR)/7_check_setup.rpt
check_setup -verbose > $log
set f [open $log]; set found [string trim [read $f]]; close $f
if {$found ne ""} { error "check_setup: $found" }

# setup and recovery (max), hold and removal (min)
foreach corner $corners {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack -corner $corner -$side]
    if {abs($slack) > 1e6} { error "no $check path at $corner" }
    puts [format "slack %s %s %.4f" $check $corner $slack]
  }
}
