# ngspice runs and deck pieces shared by the command benches

namespace eval spice {}

proc spice::env {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "environment variable $name is not set"
    }
    return $default
}

proc spice::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# subcircuit names defined in a netlist text
proc spice::defined {text} {
    set names {}
    foreach {all name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# a netlist file with its .include lines replaced by the files they name
proc spice::flatten {path} {
    set out ""
    foreach line [split [spice::read_file $path] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            append out [spice::flatten $name]
        } else {
            append out $line "\n"
        }
    }
    return $out
}

# kit standard cells that the texts use
proc spice::kit_used {args} {
    set cells {}
    foreach text $args {
        foreach name [regexp -all -inline -nocase {sky130_fd_sc_hd__\w+} $text] {
            set name [string tolower $name]
            if {$name ni $cells} {
                lappend cells $name
            }
        }
    }
    return $cells
}

# kit standard cells that the text does not define yet, copied from the PDK's netlist
proc spice::kit_cells {cells have} {
    set path [file join [spice::env PDK_ROOT /opt/pdk] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set library [spice::read_file $path]
    set present [spice::defined $have]
    set wanted {}
    foreach cell $cells {
        if {[string tolower $cell] ni $present} {
            lappend wanted [string tolower $cell]
        }
    }
    set out ""
    set copying 0
    set found {}
    foreach line [split $library "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $wanted} {
            set copying 1
            lappend found [string tolower $name]
        }
        if {$copying} {
            append out $line "\n"
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set copying 0
                append out "\n"
            }
        }
    }
    foreach cell $wanted {
        if {$cell ni $found} {
            error "kit cell $cell not found in $path"
        }
    }
    return $out
}

# core slots
# Sign-off starts several command benches side by side, and each starts ngspice processes of its own.
# Every process therefore waits for one of the machine's core slots (a lock file that the kernel
# frees when the process ends), because past one process a core each the CPU time of every run
# grows and the line bench at ff ran past an hour beside the loop and model benches.
proc spice::slot_dir {} {
    return [spice::env ZEBEL_SLOT_DIR [file join [spice::env TMPDIR /tmp] zebel-slots]]
}

proc spice::slot_count {} {
    # nproc alone would answer OMP_NUM_THREADS, which every bench sets to 1
    set count [spice::env ZEBEL_SLOTS [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]]
    if {![string is integer -strict $count] || $count < 1} {
        error "ZEBEL_SLOTS must be a positive count, not '$count'"
    }
    return $count
}

# sh text that runs "$@" once a slot is free and exits with its status; 75 is flock's own
# code for a held slot, which ngspice never returns
proc spice::slot_script {} {
    set dir [spice::slot_dir]
    file mkdir $dir
    return [string map [list @DIR@ $dir @COUNT@ [spice::slot_count]] {
        while :; do
            slot=1
            while [ $slot -le @COUNT@ ]; do
                flock -n -E 75 "@DIR@/$slot" "$@"
                status=$?
                [ $status -ne 75 ] && exit $status
                slot=$((slot + 1))
            done
            sleep 1
        done
    }]
}

# the same text as a file in a run folder, for command lines built as text
proc spice::slot_file {dir} {
    set path [file join $dir slot.sh]
    spice::write_file $path [spice::slot_script]
    return $path
}

# argument list that runs a command through a slot, for exec
proc spice::slotted {args} {
    return [list sh -c [spice::slot_script] sh {*}$args]
}

# run a deck in batch mode; any ngspice error fails the bench. A deck that pauses its own run on
# stop conditions passes pauses, and each "simulation interrupted" must then follow a met condition.
proc spice::run {deck log {pauses 0}} {
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {exec {*}[spice::slotted ngspice -b $deck] >& $log} message]
    if {$status && ![regexp {^child process exited abnormally} $message] && $message ne ""} {
        error "ngspice did not run: $message"
    }
    return [spice::check $deck $log $status $pauses]
}

# several decks at once, one ngspice process each; each is checked as spice::run checks it
proc spice::run_parallel {jobs} {
    set ::env(OMP_NUM_THREADS) 1
    set marks {}
    foreach job $jobs {
        lassign $job deck log
        set mark $log.status
        file delete -force $mark
        exec sh -c {sh -c "$4" sh ngspice -b "$1" > "$2" 2>&1; echo $? > "$3"} sh $deck $log $mark [spice::slot_script] &
        lappend marks $mark
    }
    foreach mark $marks {
        while {![file exists $mark] || [file size $mark] == 0} {
            after 2000
        }
    }
    set texts {}
    foreach job $jobs mark $marks {
        lassign $job deck log pauses
        set status [string trim [spice::read_file $mark]]
        lappend texts [spice::check $deck $log [expr {$status ne "0"}] [expr {$pauses eq "" ? 0 : $pauses}]]
    }
    return $texts
}

proc spice::check {deck log status pauses} {
    if {![file exists $log]} {
        error "ngspice wrote no log for $deck"
    }
    set text [spice::read_file $log]
    set patterns {{(?i)^\s*error[: ]} {(?i)timestep too small} {(?i)no such vector}}
    if {!$pauses} {
        lappend patterns {(?i)simulation interrupted}
    }
    foreach pattern $patterns {
        foreach line [split $text "\n"] {
            if {[regexp $pattern $line]} {
                error "ngspice failed in $deck: [string trim $line] (see $log)"
            }
        }
    }
    if {$pauses} {
        set met [regexp -all {condition met: stop} $text]
        set interrupted [regexp -all -nocase {simulation interrupted} $text]
        if {$interrupted > $met} {
            error "ngspice interrupted $deck $interrupted times for $met met stop conditions (see $log)"
        }
    }
    if {$status} {
        error "ngspice exited with an error on $deck (see $log)"
    }
    return $text
}

# clock source as an ngspice pwl vector, rising edges at first + k * period with one duty a period;
# the high time at half swing is duty * period, as in a pulse source with equal edges. ngspice's alter
# drops a vector of 1,000 numbers or more with only a warning and keeps the old source, so a clock
# longer than 124 periods fails here instead.
proc spice::clock_pwl {vdd first period duties {ramp 30e-12}} {
    set count [llength $duties]
    if {$count == 0 || $count > 124} {
        error "a clock vector holds 1 to 124 periods, not $count"
    }
    if {![string is double -strict $first] || $first <= 0 || ![string is double -strict $period] || $period <= 0
            || ![string is double -strict $ramp] || $ramp <= 0} {
        error "garbled clock timing: first edge $first, period $period, ramp $ramp"
    }
    set points [list 0 0]
    set k 0
    foreach duty $duties {
        if {![string is double -strict $duty] || $duty * $period <= $ramp || $duty * $period + $ramp >= $period} {
            error "duty '$duty' does not fit a period of $period with $ramp edges"
        }
        set rise [expr {$first + $k * $period}]
        set fall [expr {$rise + $duty * $period}]
        foreach time [list $rise [expr {$rise + $ramp}] $fall [expr {$fall + $ramp}]] level [list 0 $vdd $vdd 0] {
            lappend points [format %.9g $time] $level
        }
        incr k
    }
    return "\[ [join $points { }] \]"
}

# analysis CPU seconds, accepted time points and the process's wall seconds from the rusage report
# at the end of a log
proc spice::usage {log} {
    set text [spice::read_file $log]
    set cpu ""
    set points ""
    foreach {all value} [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)} $text] {
        set cpu $value
    }
    foreach {all value} [regexp -all -inline -line {^Accepted timepoints = (\S+)} $text] {
        set points $value
    }
    set elapsed ""
    foreach {all value} [regexp -all -inline -line {^Total elapsed time \(seconds\) = (\S+)} $text] {
        set elapsed $value
    }
    if {$cpu eq ""} {
        error "no analysis time in $log"
    }
    return [dict create cpu $cpu points $points elapsed $elapsed]
}
