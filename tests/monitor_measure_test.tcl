# the line monitor's measures of the monitor bench, run on ideal waveforms with known times
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches lib spice.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set dir [file join $root build tests monitor_measure]
file mkdir $dir

# the measures as the bench runs them, from the line-monitor label to its last figure
set bench [spice::read_file [file join $root benches monitor.sp]]
set found [regexp {\n(\* line monitor: last ph8 edge.*?echo line_ok_held = [^\n]*\n)} $bench -> measures]
check::equal "measures found in the bench" $found 1

proc run_case {name} {
    global root dir measures
    set deck [file join $dir $name.sp]
    spice::write_file $deck [join [list "* line monitor measures, $name" \
        ".include [file join $root tests cases $name.sp]" ".options method=trap" ".control" \
        "set num_threads=1" "set noaskquit" "tran 10p 900n 0 1n" "let vhalf = v(vdd)\[0\]/2" \
        $measures "quit" ".endc" ".end"] "\n"]
    catch {exec ngspice -b $deck >& [file join $dir $name.log]}
    set log [spice::read_file [file join $dir $name.log]]
    set figures [dict create]
    foreach {all figure value} [regexp -all -line -inline {^(line_ok_\w+) =[ \t]*(.*)$} $log] {
        dict set figures $figure [string trim $value]
    }
    return [list $figures $log]
}

# known times, unequal in every copy, so a swapped edge, copy or frequency shows
lassign [run_case monitor_line_ok] figures log
set expected {
    line_ok_fall_400_low_ns 100 line_ok_rise_400_low_ns 5 line_ok_held_400_low 1
    line_ok_fall_400_high_ns 50 line_ok_rise_400_high_ns 20 line_ok_held_400_high 0
    line_ok_fall_560_low_ns 150 line_ok_rise_560_low_ns 3 line_ok_held_560_low 1
    line_ok_fall_560_high_ns 120 line_ok_rise_560_high_ns 10 line_ok_held_560_high 0
    line_ok_fall_ns 150 line_ok_rise_ns 20 line_ok_held 0
}
check::equal "figures printed" [lsort [dict keys $figures]] [lsort [dict keys $expected]]
dict for {figure value} $expected {
    check::near $figure [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : ""}] $value 0.01
}

# the same waveforms with the frequencies swapped move the worst to other copies
lassign [run_case monitor_line_ok_swapped] figures log
set swapped {
    line_ok_fall_560_low_ns 100 line_ok_fall_400_low_ns 150 line_ok_rise_560_high_ns 20 line_ok_rise_400_high_ns 10
    line_ok_fall_ns 150 line_ok_rise_ns 20 line_ok_held 0
}
dict for {figure value} $swapped {
    check::near "swapped $figure" [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : ""}] $value 0.01
}

# line_ok that never falls leaves its figures without a number, and ngspice reports the failed measure
lassign [run_case monitor_line_ok_no_fall] figures log
check::equal "fall without a number" [string is double -strict [dict get $figures line_ok_fall_560_low_ns]] 0
check::equal "failed measure reported" [regexp {tfall_560_low[^\n]*failed} $log] 1
check::near "other copies still read" [dict get $figures line_ok_fall_560_high_ns] 120 0.01
check::equal "worst fall and rise without a number" [expr {[string is double -strict [dict get $figures line_ok_fall_ns]] || [string is double -strict [dict get $figures line_ok_rise_ns]]}] 0
check::near "worst held still read" [dict get $figures line_ok_held] 0 0.01

check::finish
