# kit models of a named corner for runs outside signoff, from the corners of a limits file

namespace eval corner {}

# corners of a limits file as a dict: name -> dict of process, vdd, temp, res, cap
proc corner::corners {path} {
    if {![file exists $path]} {
        error "no limits file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set corners [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set from [expr {[lindex $block 1] + 1}]
        set rest [string range $text $from end]
        set end [string first "\n\[" $rest]
        set body [expr {$end < 0 ? $rest : [string range $rest 0 $end]}]
        set fields [dict create res nom cap nom]
        foreach line [split $body "\n"] {
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
                dict set fields $key $value
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $fields $key]} {
                error "a corner in $path has no $key"
            }
        }
        dict set corners [dict get $fields name] $fields
    }
    if {![dict size $corners]} {
        error "no corners in $path"
    }
    return $corners
}

# header text and supply of a corner, as the kit's combined library puts them together
proc corner::header {path name pdk} {
    set corners [corner::corners $path]
    if {![dict exists $corners $name]} {
        error "no corner $name in $path"
    }
    set fields [dict get $corners $name]
    set process [dict get $fields process]
    set res [dict get $fields res]
    set cap [dict get $fields cap]
    foreach {key value} [list process $process res $res cap $cap] allowed {{tt ss ff sf fs} {nom low high} {nom low high}} {
        if {$value ni $allowed} {
            error "corner $name has $key $value, not one of $allowed"
        }
    }
    set base [file join $pdk sky130A libs.tech combined]
    if {![file isdirectory $base]} {
        error "no combined models under $base"
    }
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    set lines {}
    foreach param {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $param"
    }
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        lappend lines ".include [file join $base $file]"
    }
    lappend lines ".temp [dict get $fields temp]" ".param vdd=[dict get $fields vdd]"
    return [list "[join $lines "\n"]\n" [dict get $fields vdd]]
}
