source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches lib corner.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set pdk [file join $root tests cases corner_pdk]

set corners [corner::corners [file join $cases corners.toml]]
check::equal "corner names" [dict keys $corners] {typical slow_hot}
check::equal "typical res" [dict get $corners typical res] nom
check::equal "slow res" [dict get $corners slow_hot res] high
check::equal "slow vdd" [dict get $corners slow_hot vdd] 1.71

file mkdir [file join $pdk sky130A libs.tech combined]
lassign [corner::header [file join $cases corners.toml] slow_hot $pdk] text vdd
check::equal "supply" $vdd 1.71
check::equal "fet parameters" [regexp {parameters_fet_ss\.spice} $text] 1
check::equal "resistor parameters" [regexp {parameters_res_high\.spice} $text] 1
check::equal "rescap file" [regexp {rescap/res_high__cap_high__lin\.spice} $text] 1
check::equal "temperature" [regexp {\.temp 125\n} $text] 1
lassign [corner::header [file join $cases corners.toml] typical $pdk] text vdd
check::equal "typical rescap" [regexp {rescap/res_typical__cap_typical\.spice} $text] 1
check::equal "typical fets" [regexp {parameters_fet_tt\.spice} $text] 1

check::fails "unknown corner" {corner::header [file join $cases corners.toml] nokit_corner $pdk} {no corner}
check::fails "missing file" {corner::corners [file join $cases no_such.toml]} {no limits file}
check::fails "garbled corner" {corner::corners [file join $cases corners_garbled.toml]} {has no temp}
check::fails "no models" {corner::header [file join $cases corners.toml] typical [file join $cases no_pdk]} {no combined models}
file delete -force $pdk
check::finish
