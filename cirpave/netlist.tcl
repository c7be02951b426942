namespace eval cirpave {}

# A line of Magic's ext2spice output, with mult = m added to an instance that merges m
# parallel fingers. The kit's fet and pnp models divide their mismatch by mult, so the
# instance keeps the spread of its m fingers. ngspice ignores m on the kit's resistors,
# so a merged resistor is refused.
proc cirpave::multiplied {line} {
    if {![string match {* M=*} $line]} { return $line }
    if {![regexp {^X\S+ .* (sky130_fd_pr__\S+).* M=([0-9]+)$} $line -> model m]} {
        error "unread merged instance: $line"
    }
    if {![regexp {fet_|pnp_} $model]} { error "$m parallel $model merged into one instance" }
    return "$line mult=$m"
}

# The lines of a netlist with its capacitors in one order, each with its two nets in
# name order and renumbered, where the first capacitor stood. Magic writes them in an
# order that changes from run to run, and the solver's sums follow that order.
proc cirpave::ordered {lines} {
    set caps {}
    set rest {}
    set at -1
    foreach line $lines {
        # Magic marks a capacitor to a net without a device with "$ **FLOATING"
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\$.*)?)$} $line -> a b value note]} {
            if {$at < 0} { set at [llength $rest] }
            lappend caps [list {*}[lsort [list $a $b]] $value$note]
        } elseif {[string match C* $line]} {
            error "unread capacitor: $line"
        } else {
            lappend rest $line
        }
    }
    if {$at < 0} { return $rest }
    set numbered {}
    set n 0
    foreach c [lsort $caps] {
        lappend numbered "C$n [join $c]"
        incr n
    }
    linsert $rest $at {*}$numbered
}
