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
