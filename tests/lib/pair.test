# cirpave::diffpair read back from Magic's extraction (.ext device lines, style
# ngspice(si)): one-row and two-row pairs, NMOS and PMOS, at two w/l each.
# Checked per cell: the finger order of every row against the pattern (first pattern
# row at the bottom), the dummies at each row end with gate, source and drain on s,
# the gate centroids of the halves within one grid step (0.005 um) in x and y, and
# each finger's nets, model, w, l and body. Not checked here: DRC, parasitics.

# name device w l pattern dummies
set pairs {
    t_pn1a nfet_g5v0d10v5 2   0.5 {AA BB BB AA}             1
    t_pn1b nfet_g5v0d10v5 4   1   {AA BB BB AA AA BB BB AA} 2
    t_pn2a nfet_g5v0d10v5 4   1   {AA BB / BB AA}           1
    t_pn2b nfet_g5v0d10v5 1.5 0.6 {AA BB BB AA / BB AA AA BB} 1
    t_pp1a pfet_g5v0d10v5 4   1   {AA BB BB AA}             1
    t_pp1b pfet_g5v0d10v5 1.2 0.5 {AA BB BB AA}             2
    t_pp2a pfet_g5v0d10v5 2   1   {AA BB / BB AA}           2
    t_pp2b pfet_g5v0d10v5 6   2   {AA BB / BB AA}           1
}

# Finger kinds of each row, bottom row first.
proc pair_order {devs} {
    lmap row [tlib::rows $devs] { lmap d $row { tlib::kind $d } }
}

# Per row: how many fingers from the left end, and from the right end, have gate,
# source and drain all on s.
proc pair_ends {devs} {
    set out {}
    foreach row [tlib::rows $devs] {
        set ends {}
        foreach r [list $row [lreverse $row]] {
            set n 0
            foreach d $r {
                if {[lsort -unique [concat [dict get $d gate] [dict get $d sd]]] ne "s"} { break }
                incr n
            }
            lappend ends $n
        }
        lappend out $ends
    }
    return $out
}

# "ok" when the gate centroids of A and B lie less than one grid step apart in x and in y.
proc pair_centroid {devs} {
    lassign [tlib::centroid $devs A] ax ay
    lassign [tlib::centroid $devs B] bx by
    set dx [expr {$ax - $bx}]
    set dy [expr {$ay - $by}]
    if {abs($dx) < 0.005 - 1e-9 && abs($dy) < 0.005 - 1e-9} { return ok }
    return [format "A-B dx %.4f dy %.4f um" $dx $dy]
}

# Fingers whose nets, model, w, l or body differ from the pair's intent.
proc pair_wiring {devs dev w l pattern} {
    set model sky130_fd_pr__$dev
    set bulk [expr {[string match nfet* $dev] ? "vss" : "vdd"}]
    set bad {}
    set n [dict create A 0 B 0 D 0 ? 0]
    foreach d $devs {
        set k [tlib::kind $d]
        dict incr n $k
        set h [string tolower $k]
        set want [dict create model $model w $w l $l sub $bulk]
        if {$k in {A B}} {
            dict set want gate g$h
            dict set want sd [list d$h s]
        } else {
            dict set want gate s
            dict set want sd {s s}
        }
        set got [dict create model [dict get $d model] w [format %g [dict get $d w]] \
            l [format %g [dict get $d l]] sub [dict get $d sub] gate [dict get $d gate] \
            sd [lsort [dict get $d sd]]]
        dict for {key v} $want {
            if {[dict get $got $key] ne $v} {
                lappend bad [format "%s finger at x %.3f y %.3f: %s %s, not %s" $k [dict get $d x] [dict get $d y] $key [dict get $got $key] $v]
            }
        }
    }
    # Each token is two fingers of its half; the halves have equal token counts.
    set tokens [llength [string map {/ { }} $pattern]]
    if {[dict get $n A] != $tokens || [dict get $n B] != $tokens} {
        lappend bad "A [dict get $n A] and B [dict get $n B] fingers, not $tokens each"
    }
    return $bad
}

foreach {name dev w l pattern k} $pairs {
    set p [list device $dev w $w l $l pattern $pattern dummies $k]
    test pair-order-$name "$name: finger order of each row is the pattern {$pattern}" \
        -body "pair_order \[tlib::pair $name $p\]" -result [tlib::expected $pattern $k]
    test pair-dummies-$name "$name: $k dummies at each row end, gate source and drain on s" \
        -body "pair_ends \[tlib::pair $name $p\]" \
        -result [lrepeat [llength [split $pattern /]] [list $k $k]]
    test pair-centroid-$name "$name: gate centroids of A and B less than 0.005 um apart" \
        -body "pair_centroid \[tlib::pair $name $p\]" -result ok
    test pair-wiring-$name "$name: nets, model, w, l and body of every finger" \
        -body "pair_wiring \[tlib::pair $name $p\] $dev $w $l {$pattern}" -result {}
}

# The read-back must see a pair that is not common-centroid: {AA BB} puts A two finger
# pitches (2 (l + 0.29 um)) left of B.
test pair-readback-control "read-back of {AA BB}: order and A-B offset of two pitches" -body {
    set devs [tlib::pair t_pctl device nfet_g5v0d10v5 w 2 l 0.5 pattern {AA BB} dummies 1]
    list [pair_order $devs] [pair_centroid $devs]
} -result {{{D A A B B D}} {A-B dx -1.5800 dy 0.0000 um}}

# guard none: the pair is drawn without a ring of its own (its block rings it). No tap
# diffusion and no body port in the cell; a PMOS pair still gets its n-well.
proc pair_layers {cell} {
    set m [tlib::mag $cell]
    list [expr {[dict exists $m rects mvpsubdiff] || [dict exists $m rects mvnsubdiff]}] \
         [dict exists $m rects nwell] [lsort [lmap lab [dict get $m labels] { lindex $lab 0 }]]
}
foreach {cell dev well} {t_pnone_n nfet_g5v0d10v5 0 t_pnone_p pfet_g5v0d10v5 1} {
    test pair-guard-none-$cell "$dev pair with guard none: no tap, n-well $well, no body port" -body {
        set r [cirpave::diffpair name $cell device $dev w 2 l 0.5 pattern {AA BB BB AA} dummies 1 guard none]
        list [pair_layers $cell] [dict get $r ports] [dict get $r ring]
    } -result [list [list 0 $well {da db ga gb s}] {da db ga gb s} none]
}
