# ----------------------------------------------------------------------------
# sta.tcl  slack and derate of the routed block at one corner
# ----------------------------------------------------------------------------

# ============================================================================
# Design
# ============================================================================

read_liberty $::env(FLOW_LIB)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

proc capture {command} {
    sta::redirect_string_begin
    uplevel 1 $command
    return [sta::redirect_string_end]
}

# ============================================================================
# Annotation
# ============================================================================

set annotation [capture {report_parasitic_annotation}]
if {![regexp {Found 0 unannotated drivers} $annotation]} {
    puts stderr $annotation
    error "routed parasitics do not cover every driver"
}

# ============================================================================
# Setup
# ============================================================================

# Path ends give slack in seconds. A latch that borrows reports zero slack at its opening edge. Its margin
# is the time borrow left before the closing edge, read from the report.
# Path ends are read out before any report, which frees them.
set setup_ends {}
foreach end [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
    lappend setup_ends [list [$end pin] [expr {1e9 * [$end slack]}] [$end is_latch_check]]
}

set setup_slack 1e9
foreach item $setup_ends {
    lassign $item pin slack latch
    if {$latch} {
        set text [capture {report_checks -to $pin -path_delay max -format full -digits 4}]
        if {[regexp {max time borrow\s+(-?[0-9.]+)} $text -> most]
            && [regexp {actual time borrow\s+(-?[0-9.]+)} $text -> used]} {
            set slack [expr {$most - $used}]
        }
    }
    set setup_slack [expr {min($setup_slack, $slack)}]
}

# ============================================================================
# Hold
# ============================================================================

set hold_slack 1e9
set hold_ends  0
foreach end [find_timing_paths -path_delay min -group_path_count 1000 -endpoint_path_count 1] {
    incr hold_ends
    set hold_slack [expr {min($hold_slack, 1e9 * [$end slack])}]
}

if {[llength $setup_ends] == 0 || $hold_ends == 0} {
    error "no constrained paths found"
}

# ============================================================================
# Derate
# ============================================================================

# The derate is measured as the change of one driver's own cell delay
proc driver_delay {side} {
    set input  [get_property [get_pins sa_en_driver/A] arrival_${side}_rise]
    set output [get_property [get_pins sa_en_driver/X] arrival_${side}_rise]
    return [expr {$output - $input}]
}

set late_derated  [driver_delay max]
set early_derated [driver_delay min]
unset_timing_derate
set late_plain    [driver_delay max]
set early_plain   [driver_delay min]

# ============================================================================
# Antennas
# ============================================================================

set antenna_violations [check_antennas]

# ============================================================================
# Figures
# ============================================================================

figure setup_slack_ns    $setup_slack
figure hold_slack_ns     $hold_slack
figure late_derate_pct   [expr {100.0 * ($late_derated / $late_plain - 1.0)}]
figure early_derate_pct  [expr {100.0 * (1.0 - $early_derated / $early_plain)}]
figure antenna_violations $antenna_violations
puts "setup_ends = [llength $setup_ends]"
puts "hold_ends = $hold_ends"
