set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root cirpave]
if {[catch {
    package require cirpave
    set script [file normalize $env(CIRPAVE_SCRIPT)]
    # the cell is named after its script
    set name [file rootname [file tail $script]]
    source $script
    if {[cellname list exists $name] eq "0"} { error "$script drew no cell $name" }
    load $name
    select top cell
    # the cell and every cell under it
    set cells [list $name]
    for {set i 0} {$i < [llength $cells]} {incr i} {
        foreach c [cellname list children [lindex $cells $i]] {
            if {$c ni $cells} { lappend cells $c }
        }
    }
    writeall force {*}$cells
    # build/mag is the folder Magic runs in
    gds write [file join .. gds $name.gds]
} err]} {
    puts stderr "draw: $err"
    exit 1
}
quit -noprompt
