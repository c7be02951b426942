namespace eval cirpave {}

proc cirpave::diffpair {args} {
    variable R
    variable mos
    set p [options diffpair [dict create name -required- device nfet_g5v0d10v5 w -required- l -required- \
        pattern -required- dummies 1 dummynet s guard "" centroid on] $args]
    set dev [dict get $p device]
    set d [device diffpair $dev]

    # The three metal2 rails sit at w/2 and w/2 +- off, off at least 0.44 um, each
    # with its via 0.16 um clear of the diffusion's edges.
    set floor [expr {2 * (0.44 + $R(via)/2.0 + $R(m1_via_end))}]
    lassign [check_wl diffpair $dev [dict get $p w] [dict get $p l] $floor "the least that holds the three metal2 rails"] w l
    set k [dummy_count diffpair [dict get $p dummies] [dict get $p dummynet]]
    set guard [guard_for diffpair $dev [dict get $p guard]]
    set centroid [dict get $p centroid]
    if {![string is boolean -strict $centroid]} { error "cirpave::diffpair: centroid $centroid is not on or off" }
    set rows [parse_pattern diffpair [dict get $p pattern] {A B}]
    set na 0; set nb 0
    foreach row $rows { foreach t $row { if {$t eq "A"} { incr na } else { incr nb } } }
    if {$na != $nb} { error "cirpave::diffpair: pattern {[dict get $p pattern]} gives A $na and B $nb pairs of fingers; the halves must be equal" }
    set rowpitch [snap [expr {$w + 2 * ($R(pc_diff) + $R(co) + $R(li_co)) + 0.3}]]

    # token centroids of the halves
    set sum {A {0 0} B {0 0}}
    set r 0
    foreach row $rows {
        set j 0
        foreach t $row {
            lassign [dict get $sum $t] x y
            dict set sum $t [list [expr {$x + $j}] [expr {$y + $r}]]
            incr j
        }
        incr r
    }
    lassign [dict get $sum A] ax ay
    lassign [dict get $sum B] bx by
    set dx [expr {($ax - $bx) * 2 * ($l + $R(sd)) / $na}]
    set dy [expr {($ay - $by) * $rowpitch / $na}]
    if {$centroid && (abs($dx) > 1e-6 || abs($dy) > 1e-6)} {
        error [format "cirpave::diffpair: pattern {%s} puts A's centroid (%.3f, %.3f) um from B's (centroid off draws it)" \
            [dict get $p pattern] $dx $dy]
    }

    # The wiring of the halves is mirror-symmetric: ga's rail above each row and gb's
    # below, da's metal2 rail above s and db's below at equal offsets, and in a
    # two-row pair A's straps on the left and B's on the right.
    set wu [u $w]
    set off [expr {max(88, round($wu / 4.0))}]
    set mid [expr {$wu / 2}]
    set rails [dict create da [expr {($mid + $off) * 5 / 1000.0}] s [expr {$mid * 5 / 1000.0}] db [expr {($mid - $off) * 5 / 1000.0}]]
    set sides {ga top gb bottom}
    set name [dict get $p name]
    set bulk [bodynet $dev]

    newcell $name
    guarded $name {
        set geo {}
        set y0 0
        foreach row $rows {
            lassign [token_row $row $k {A ga B gb} {A da B db}] f sd
            lappend geo [mosrow $dev $w $l 0 $y0 $f $sd $rails $sides]
            set y0 [expr {$y0 + $rowpitch}]
        }
        set g0 [lindex $geo 0]
        set x0 [dict get $g0 x0]
        set x1 [dict get $g0 x1]
        set mh 0.30
        if {[llength $rows] == 1} {
            rowrails $g0 $rails {da s db}
            foreach net {ga gb} {
                lassign [dict get $g0 grails $net] a b c dd
                pin $net m1 $a $b $c $dd
            }
        } else {
            # rows joined by metal3 straps
            set sp [expr {$R(m3_w) + 0.04 + $R(m3_sp)}]
            set xl [list s [expr {$x0 - 0.7}] da [expr {$x0 - 0.7 - $sp}] ga [expr {$x0 - 0.7 - 2*$sp}]]
            set xr [list s [expr {$x1 + 0.7}] db [expr {$x1 + 0.7 + $sp}] gb [expr {$x1 + 0.7 + 2*$sp}]]
            set ext [expr {$R(via2)/2.0 + $R(m2_via2_end)}]
            set ys {}
            foreach g $geo {
                set yb [dict get $g y0]
                # m2 rails to their straps
                foreach {net lo hi} [list s [expr {[dict get $xl s] - $ext}] [expr {[dict get $xr s] + $ext}] \
                                          da [expr {[dict get $xl da] - $ext}] [expr {$x1 + 0.1}] \
                                          db [expr {$x0 - 0.1}] [expr {[dict get $xr db] + $ext}]] {
                    set yr [expr {$yb + [dict get $rails $net]}]
                    rect m2 $lo [expr {$yr - $mh/2}] $hi [expr {$yr + $mh/2}]
                    dict lappend ys $net $yr
                }
                # gate rails to their straps
                foreach {net xs} [list ga [dict get $xl ga] gb [dict get $xr gb]] {
                    lassign [dict get $g grails $net] a b c dd
                    set yc [expr {($b + $dd) / 2.0}]
                    set pw [expr {$R(via2) + 2 * $R(m2_via2_end)}]
                    if {$xs < $a} { rect m1 [expr {$xs - $pw/2}] $b $c $dd } else { rect m1 $a $b [expr {$xs + $pw/2}] $dd }
                    crect via $xs $yc $R(via) $R(via)
                    crect m2 $xs $yc $pw $pw
                    dict lappend ys $net $yc
                }
            }
            foreach {net xs} [concat [list s [dict get $xl s] da [dict get $xl da] ga [dict get $xl ga]] \
                                     [list s2 [dict get $xr s] db [dict get $xr db] gb [dict get $xr gb]]] {
                set n [expr {$net eq "s2" ? "s" : $net}]
                set yl [dict get $ys $n]
                foreach y $yl { crect via2 $xs $y $R(via2) $R(via2) }
                set ya [expr {[tcl::mathfunc::min {*}$yl] - $R(via2)/2.0 - $R(m3_via2)}]
                set yb [expr {[tcl::mathfunc::max {*}$yl] + $R(via2)/2.0 + $R(m3_via2)}]
                set mw [expr {$R(via2) + 2 * $R(m3_via2)}]
                rect m3 [expr {$xs - $mw/2}] $ya [expr {$xs + $mw/2}] $yb
                if {$net ne "s2"} { pin $n m3 [expr {$xs - $mw/2}] $ya [expr {$xs + $mw/2}] $yb }
            }
        }
        enclose $dev $guard
    }
    # device lines for tests
    set nf 0
    foreach row $rows { incr nf [llength $row] }
    set model [dict get $d model]
    set spice ".subckt $name da db ga gb s $bulk\n"
    append spice "XA da ga s $bulk $model w=$w l=$l m=$nf\n"
    append spice "XB db gb s $bulk $model w=$w l=$l m=$nf\n.ends\n"
    set ports [list da db ga gb s]
    if {$guard ne "none"} { lappend ports $bulk }
    set r [finish $name $ports]
    dict set r spice $spice
    dict set r rows $rows
    dict set r dummies $k
    dict set r ring $guard
    dict set r centroid [expr {$centroid ? "on" : "off"}]
    return $r
}
