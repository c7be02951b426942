lappend auto_path [file normalize [file join [file dirname [info script]] .. cirpave]]

if {[catch {
    package require cirpave
    set name $env(CIRPAVE_CELL)
    set netlist [file normalize $env(CIRPAVE_NETLIST)]
    set work [file normalize $env(CIRPAVE_WORK)]
    set mag [file normalize $env(CIRPAVE_MAG)]
    if {![file exists $mag/$name.mag]} { error "no layout $mag/$name.mag" }

    # the .ext files go to a folder of their own, away from the layouts
    file mkdir $work
    cd $work
    addpath $mag
    drc off
    load $name
    select top cell
    extract path $work
    extract all

    # parallel fingers merged, m = N
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o $work/$name.raw.spice

    set in [open $work/$name.raw.spice]
    set lines [split [read $in] \n]
    close $in
    set merged {}
    foreach line [cirpave::ordered $lines] {
        lappend merged [cirpave::multiplied $line]
    }
    set out [open $netlist w]
    puts -nonewline $out [join $merged \n]
    close $out
} err]} {
    puts stderr "extract: $err"
    exit 1
}
quit -noprompt
