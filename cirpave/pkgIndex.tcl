package ifneeded cirpave 0.1 [list apply {{dir} {
    foreach f {cirpave.tcl mos.tcl guard.tcl pair.tcl mirror.tcl res.tcl pnp.tcl block.tcl netlist.tcl} {
        uplevel #0 [list source [file join $dir $f]]
    }
}} $dir]
