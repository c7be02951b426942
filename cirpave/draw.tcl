set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root cirpave]
if {[catch {
    package require cirpave
    set script [file normalize $env(CIRPAVE_SCRIPT)]
    # the cell is named after its script
    set name [file rootname [file tail $script]]
    source $script
    load $name
    select top cell
    writeall force $name
    # build/mag is the folder Magic runs in
    gds write [file join .. gds $name.gds]
} err]} {
    puts stderr "draw: $err"
    exit 1
}
quit -noprompt
