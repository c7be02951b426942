# One finger of each thick-oxide transistor, drawn with cirpave::mosrow and extracted
# by Magic: the model name, and w and l as drawn, read from the .ext device line
# (style ngspice(si), lengths from its scale line). The PMOS finger gets an n-well
# painted around it here (mosrow draws no well; the pair's ring draws it).
# Not checked here: source/drain areas and perimeters, parasitics.

# Draw a one-finger row in cell CELL; stripes on nets a and b, gate g, rails mid-strip.
proc onefinger {cell dev w l} {
    cirpave::newcell $cell
    set rail [expr {$w / 2.0}]
    cirpave::mosrow $dev $w $l 0 0 {{g dev}} {a b} [dict create a $rail b $rail] {g top}
    if {[string match pfet* $dev]} {
        lassign $cirpave::bbox x1 y1 x2 y2
        set m $cirpave::R(well_diff)
        cirpave::rect nwell [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    }
    set out {}
    foreach d [tlib::extract $cell] {
        lappend out [list [dict get $d model] w [format %.3f [dict get $d w]] l [format %.3f [dict get $d l]] \
            sd [llength [lsort -unique [dict get $d sd]]]]
    }
    return $out
}

# device w l: the minimum size, and a larger one.
foreach {name dev w l} {
    t_xn_min nfet_g5v0d10v5 0.42 0.5
    t_xn_big nfet_g5v0d10v5 3    1.5
    t_xp_min pfet_g5v0d10v5 0.42 0.5
    t_xp_big pfet_g5v0d10v5 3    1.5
} {
    test extract-$name "$dev w $w l $l, one finger: model, w, l, two source/drain nets" \
        -body [list onefinger $name $dev $w $l] \
        -result [list [list sky130_fd_pr__$dev w [format %.3f $w] l [format %.3f $l] sd 2]]
}
