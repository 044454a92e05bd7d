# =============================================================================
# report.tcl        Routed sequencer timed at one corner with derates
# =============================================================================

set corner  $::env(CORNER)
set reports $::env(REPORTS)
file mkdir $reports

# design and parasitics
read_liberty $::env(LIBERTY)
read_db      $::env(RESULTS)/6_final.odb
read_sdc     $::env(SDC)
read_spef    $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5% on cells and nets, both ways
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# Unconstrained endpoints would leave a slack of infinity, so they stop the run.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
    -generated_clocks > $reports/${corner}_check.rpt
set handle [open $reports/${corner}_check.rpt]
set problems [string trim [read $handle]]
close $handle
if { $problems ne "" } {
    puts "check_setup at $corner:\n$problems"
    exit 1
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -digits 3 > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -digits 3 > $reports/${corner}_hold.rpt

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach slack [list $setup $hold] {
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
        puts "no finite slack at $corner: $slack"
        exit 1
    }
}

# The slacks are in the timer's user unit, which the Liberty sets to ns.
if { abs([sta::unit_scale time] - 1e-9) > 1e-12 } {
    puts "time unit at $corner is not ns"
    exit 1
}
set handle [open $reports/$corner.txt w]
puts $handle [format "setup %.4f" $setup]
puts $handle [format "hold %.4f"  $hold]
close $handle
