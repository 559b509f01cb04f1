proc band_levels {band} {
    global vdd
    set levels [list [expr {$vdd * (1 - $band / 8)}]]
    foreach bit {0 1 2} {
        lappend levels [expr {$vdd * (1 - ((($band % 8) >> $bit) & 1))}]
    }
    return $levels
}

proc pwl_text {times values} {
    global ramp
    set previous [lindex $values 0]
    set points [list 0 $previous]
    foreach pair [lrange $times 1 end] value [lrange $values 1 end] {
        if {$value != $previous} {
            set start [lindex $pair 0]
            lappend points [format %.6g $start] $previous [format %.6g [expr {$start + $ramp}]] $value
            set previous $value
        }
    }
    if {[llength $points] == 2} {
        lappend points 1e-6 $previous
    }
    return "\[ [join $points { }] \]"
}
