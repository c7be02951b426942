# spans from one cut to 5 um
proc spread_faults {s sp} {
    set bad {}
    set step [expr {int(round($s / 0.005))}]
    for {set k $step} {$k <= 1000} {incr k} {
        # a start on the grid and one half a step off it
        foreach lo {0 0.0025} {
            set hi [expr {$lo + $k * 0.005}]
            set cs [cirpave::spread $lo $hi $s $sp]
            # cuts that fit on the grid within lo..hi
            set a [expr {int(ceil($lo / 0.005 - 1e-6))}]
            set b [expr {int(floor($hi / 0.005 + 1e-6))}]
            set room [expr {($b - $a) * 0.005}]
            set want [expr {int(floor(($room + $sp) / ($s + $sp) + 1e-9))}]
            if {[llength $cs] != $want} { lappend bad "lo $lo hi $hi: [llength $cs] cuts, not $want" }
            set prev {}
            foreach c $cs {
                if {abs($c / 0.005 - round($c / 0.005)) > 1e-6} { lappend bad "lo $lo hi $hi: centre $c off the grid" }
                if {$c - $s / 2.0 < $lo - 1e-9 || $c + $s / 2.0 > $hi + 1e-9} { lappend bad "lo $lo hi $hi: cut at $c outside" }
                if {$prev ne "" && $c - $prev - $s < $sp - 1e-9} {
                    lappend bad [format "lo %s hi %s: gap %.4f between %s and %s" $lo $hi [expr {$c - $prev - $s}] $prev $c]
                }
                set prev $c
            }
            if {[llength $bad] > 4} { return $bad }
        }
    }
    return $bad
}

foreach {layer s sp} {licon 0.17 0.17 mcon 0.17 0.19 via 0.15 0.17 via2 0.2 0.2} {
    test spread-$layer "$layer cuts $s apart $sp: every gap at the rule, centres on the grid, none lost" \
        -body [list spread_faults $s $sp] -result {}
}

test spread-mcon-0p535 "mcon over 0.535 um: two cuts 0.36 apart" -body {
    cirpave::spread 0 0.535 0.17 0.19
} -result {0.085 0.445}

test spread-none "a span shorter than a cut holds none" -body {
    cirpave::spread 0 0.165 0.17 0.17
} -result {}

# Rings whose sides step through every length modulo the mcon pitch (0.36 um, 72
# steps) in one cell, so that each residue of the side columns is drawn once.
test spread-ring-drc "72 ptap rings, heights 1.0 to 1.355 um: no error in Magic's full rules" -body {
    cirpave::newcell t_ring_pitch
    for {set i 0} {$i < 72} {incr i} {
        set x [expr {$i * 2.5}]
        cirpave::ring ptap $x 0 [expr {$x + 1.2}] [expr {1.0 + $i * 0.005}] 0.41
    }
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    drc listall why
} -result {}
