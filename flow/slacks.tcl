# ------------------------------------------------------------------
# slacks.tcl   worst slacks of the routed block at each corner
# ------------------------------------------------------------------

set results $::env(RESULTS_DIR)

# ---------------------------------------------------------------- design
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# ---------------------------------------------------------------- slacks
set report [open $::env(REPORTS_DIR)/slacks.rpt w]
foreach corner {slow fast} {
    foreach {check side} {setup -max hold -min} {
        puts $report [format "%s %s %.4f" $check $corner [sta::worst_slack $side -corner $corner]]
    }
}
close $report
