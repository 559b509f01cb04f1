# every device of every block must pass the kit's model parameter checks at each corner; signoff's own
# decks turn those checks off, but the command benches run ngspice with them on
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches lib spice.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set dir [file join $root build tests model_bins]
file mkdir $dir
set pdk [spice::env PDK_ROOT /opt/pdk]

set blocks {}
set netlist ""
foreach path [lsort [glob [file join $root spice zebel_*.spice]]] {
    set name [file rootname [file tail $path]]
    if {$name ne "zebel_top"} {
        lappend blocks $name
        append netlist [spice::flatten $path] "\n"
    }
}
append netlist [spice::kit_cells [spice::kit_used $netlist] $netlist]

# every port on its own node, tied to mid-supply through 100 kohm
set body ""
foreach block $blocks {
    if {![regexp -nocase -line "^\\.subckt\\s+$block\\s+(.*)$" [regsub -all {\n\+} $netlist " "] -> ports]} {
        check::fail $block "no subcircuit"
        continue
    }
    set nodes {}
    foreach port $ports {
        switch -- $port {
            vdda - vddd { lappend nodes vdd }
            vssa { lappend nodes 0 }
            default {
                lappend nodes ${block}_$port
                append body "r${block}_$port ${block}_$port mid 100k\n"
            }
        }
    }
    append body "x$block [join $nodes " "] $block\n"
}

foreach corner {tt ss ff} {
    set deck [file join $dir $corner.sp]
    spice::write_file $deck "* model parameter check, $corner\n.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner\n$netlist\nvdd vdd 0 1.8\nvmid mid 0 0.9\n$body\n.control\ntran 1p 2p 0 1p uic\nquit\n.endc\n.end\n"
    catch {exec ngspice -b $deck >& [file join $dir $corner.log]}
    set log [spice::read_file [file join $dir $corner.log]]
    set fatal [regexp -all -line -inline {^\s*model (\S+) of device instance (\S+)} $log]
    check::equal "$corner devices with a fatal model check" [lmap {all model device} $fatal {set device}] {}
    check::equal "$corner setup reached" [regexp {No\. of Data Rows} $log] 1
}

check::finish
