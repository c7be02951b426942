# Batch driver: draws one cell or block script with cirpave and writes NAME.mag in the
# current folder (build/mag) and NAME.gds in ../gds. The script is named by the
# environment variable CIRPAVE_SCRIPT; the cell's name is the script's base name.
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root cirpave]
if {[catch {
    package require cirpave
    set script [file normalize $env(CIRPAVE_SCRIPT)]
    set name [file rootname [file tail $script]]
    source $script
    load $name
    select top cell
    writeall force $name
    gds write [file join .. gds $name.gds]
} err]} {
    puts stderr "draw: $err"
    exit 1
}
quit -noprompt
