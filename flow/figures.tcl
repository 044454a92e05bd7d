# =============================================================================
# figures.tcl        Slack, violations and cell count of the routed sequencer
# =============================================================================

set work    $::env(WORK)
set results $::env(RESULTS)
set logs    $::env(LOGS)
set reports $::env(REPORTS)

proc fail { message } {
    puts stderr "logic flow: $message"
    exit 1
}

proc read_file { path } {
    if { ![file readable $path] } { fail "no $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# -----------------------------------------------------------------------------
# Slack, worst of both corners
# -----------------------------------------------------------------------------

set setup ""
set hold  ""
foreach corner {slow fast} {
    set text [read_file $work/timing/$corner.txt]
    if { ![regexp -line {^setup (-?[0-9.]+)$} $text -> corner_setup]
         || ![regexp -line {^hold (-?[0-9.]+)$} $text -> corner_hold] } {
        fail "unreadable slack at $corner"
    }
    if { $setup eq "" || $corner_setup < $setup } { set setup $corner_setup }
    if { $hold eq ""  || $corner_hold < $hold }   { set hold $corner_hold }
}

# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------

# The detailed router prints its count after every pass, so the last one
# stands. Its report lists each remaining violation once.
set counts [regexp -all -inline {Number of violations = ([0-9]+)} \
    [read_file $logs/5_2_route.log]]
if { [llength $counts] == 0 } { fail "no violation count in 5_2_route.log" }
set route_log [lindex $counts end]
set route_report [regexp -all {violation type:} [read_file $reports/5_route_drc.rpt]]
set route [expr {max($route_log, $route_report)}]

read_db $results/6_final.odb
set antenna [check_antennas]
if { ![string is integer -strict $antenna] } { fail "check_antennas gave '$antenna'" }

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

set cells 0
set area  0
set dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if { [$master getType] eq "CORE" } {
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
if { $cells == 0 } { fail "no standard cells in 6_final.odb" }

puts "cell_count = $cells"
puts "cell_area_um2 = [format %.1f $area]"
puts "route_violations = $route"
puts "antenna_violations = $antenna"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "violations = [expr {$route + $antenna}]"
