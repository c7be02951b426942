# cirpave: differential pairs with dummies and a guard ring.
#
#   cirpave::diffpair name dp1 device nfet_g5v0d10v5 w 4 l 1 pattern {AA BB BB AA} dummies 1 guard ptap
#
# pattern: fingers of the halves A and B in twos (each token two fingers sharing a
# drain), so that both row ends and every boundary between tokens are the common
# source s. Rows are separated by "/" and drawn from the bottom up: {AA BB / BB AA}
# is a two-row common centroid with AA BB as the lower row.
# Ports: da db (drains), ga gb (gates), s (common source) and the ring's net
# (vss for a ptap ring around NMOS, vdd for an ntap ring and n-well around PMOS).
# guard: ptap (NMOS) or ntap (PMOS), the default; none for a pair whose block rings it.
#
# Wiring is mirror-symmetric between the halves: A's gate rail lies above each row
# and B's below; A's drain rail lies above the source rail and B's below it, at
# equal distances; in a two-row pair A's straps run on the left and B's on the right.

namespace eval cirpave {}

proc cirpave::parse_pattern {cmd pattern} {
    set rows {}
    foreach r [split $pattern /] {
        set toks [string trim $r]
        if {$toks eq ""} { error "cirpave::$cmd: pattern {$pattern} has an empty row" }
        set row {}
        foreach t $toks {
            foreach c [split $t ""] {
                if {$c ni {A B}} { error "cirpave::$cmd: pattern letter $c is unknown (A or B)" }
            }
            if {[string length $t] % 2} {
                error "cirpave::$cmd: pattern token $t has an odd finger count (fingers go in twos)"
            }
            if {[string length $t] != 2 || [string index $t 0] ne [string index $t 1]} {
                error "cirpave::$cmd: pattern token $t is not two fingers of one half (AA or BB)"
            }
            lappend row [string index $t 0]
        }
        lappend rows $row
    }
    set na 0; set nb 0
    foreach row $rows { foreach t $row { if {$t eq "A"} { incr na } else { incr nb } } }
    if {$na != $nb} { error "cirpave::$cmd: pattern {$pattern} gives A $na and B $nb pairs of fingers; the halves must be equal" }
    return $rows
}

# Fingers and stripe nets of one row: k dummies at each end, tokens between.
proc cirpave::pair_row {row k} {
    set f {}
    set sd [list s]
    for {set i 0} {$i < $k} {incr i} { lappend f {s dummy}; lappend sd s }
    foreach t $row {
        set h [string tolower $t]
        lappend f [list g$h dev] [list g$h dev]
        lappend sd d$h s
    }
    for {set i 0} {$i < $k} {incr i} { lappend f {s dummy}; lappend sd s }
    return [list $f $sd]
}

proc cirpave::diffpair {args} {
    variable R
    variable mos
    set p [options diffpair [dict create name -required- device nfet_g5v0d10v5 w -required- l -required- \
        pattern -required- dummies 1 dummynet s guard ""] $args]
    # Check every parameter before anything is drawn.
    set dev [dict get $p device]
    set d [device diffpair $dev]
    lassign [check_wl diffpair $dev [dict get $p w] [dict get $p l]] w l
    set k [dict get $p dummies]
    if {![string is integer -strict $k] || $k < 0} { error "cirpave::diffpair: dummies $k is not a count (0, 1, 2 ...)" }
    if {[dict get $p dummynet] ne "s"} {
        error "cirpave::diffpair: dummynet [dict get $p dummynet] is not the shared source net s (a dummy takes the net of the diffusion it shares)"
    }
    # guard none leaves the ring to the block that places the pair (one ring around
    # several groups); the pair's body is then the block's substrate or n-well.
    set guard [dict get $p guard]
    set want [expr {$dev eq "nfet_g5v0d10v5" ? "ptap" : "ntap"}]
    if {$guard eq ""} { set guard $want }
    if {$guard ne "none"} {
        ringtype diffpair $guard
        if {$guard ne $want} { error "cirpave::diffpair: guard $guard does not suit $dev (it takes $want)" }
    }
    set rows [parse_pattern diffpair [dict get $p pattern]]
    # Metal2 rails: s at the middle of the strip, da above and db below at equal offsets.
    set off [expr {max(0.44, [snap [expr {$w / 4.0}]])}]
    set wmin [expr {2 * ($off + $R(via)/2.0 + $R(m1_via_end))}]
    if {$w < $wmin - 0.02} { error "cirpave::diffpair: w $w is below [snap $wmin] um, the least that holds the three metal2 rails" }
    set rails [dict create s [snap [expr {$w/2.0}]] da [snap [expr {$w/2.0 + $off}]] db [snap [expr {$w/2.0 - $off}]]]
    set sides {ga top gb bottom}
    set name [dict get $p name]
    set bulk [expr {$dev eq "nfet_g5v0d10v5" ? "vss" : "vdd"}]

    newcell $name
    guarded $name {
        set rowpitch [snap [expr {$w + 2 * ($R(pc_diff) + $R(co) + $R(li_co)) + 0.3}]]
        set geo {}
        set y0 0
        foreach row $rows {
            lassign [pair_row $row $k] f sd
            lappend geo [mosrow $dev $w $l 0 $y0 $f $sd $rails $sides]
            set y0 [expr {$y0 + $rowpitch}]
        }
        set g0 [lindex $geo 0]
        set x0 [dict get $g0 x0]
        set x1 [dict get $g0 x1]
        set mh 0.30
        if {[llength $rows] == 1} {
            # One row: the rails span the row; ports sit on them.
            foreach net {da s db} {
                set yr [dict get $rails $net]
                rect m2 [expr {$x0 - 0.1}] [expr {$yr - $mh/2}] [expr {$x1 + 0.1}] [expr {$yr + $mh/2}]
                pin $net m2 [expr {$x0 - 0.1}] [expr {$yr - $mh/2}] [expr {$x1 + 0.1}] [expr {$yr + $mh/2}]
            }
            foreach net {ga gb} {
                lassign [dict get $g0 grails $net] a b c dd
                pin $net m1 $a $b $c $dd
            }
        } else {
            # Rows joined by metal3 straps: A's nets (s, da, ga) on the left, B's (s, db, gb)
            # on the right, mirror images of each other.
            set sp [expr {$R(m3_w) + 0.04 + $R(m3_sp)}]
            set xl [list s [expr {$x0 - 0.7}] da [expr {$x0 - 0.7 - $sp}] ga [expr {$x0 - 0.7 - 2*$sp}]]
            set xr [list s [expr {$x1 + 0.7}] db [expr {$x1 + 0.7 + $sp}] gb [expr {$x1 + 0.7 + 2*$sp}]]
            set ext [expr {$R(via2)/2.0 + $R(m2_via2_end)}]
            set ys {}
            foreach g $geo {
                set yb [dict get $g y0]
                # m2 rails reach their straps: s both sides, da left, db right.
                foreach {net lo hi} [list s [expr {[dict get $xl s] - $ext}] [expr {[dict get $xr s] + $ext}] \
                                          da [expr {[dict get $xl da] - $ext}] [expr {$x1 + 0.1}] \
                                          db [expr {$x0 - 0.1}] [expr {[dict get $xr db] + $ext}]] {
                    set yr [expr {$yb + [dict get $rails $net]}]
                    rect m2 $lo [expr {$yr - $mh/2}] $hi [expr {$yr + $mh/2}]
                    dict lappend ys $net $yr
                }
                # Gate rails (metal1) reach their straps through via1, metal2 and via2.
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
        # The guard ring around everything drawn, clear of the diffusion by the tap spacing.
        variable bbox
        lassign $bbox bx1 by1 bx2 by2
        set m 0.4
        if {$guard ne "none"} {
            set ob [ring $guard [expr {$bx1 - $m}] [expr {$by1 - $m}] [expr {$bx2 + $m}] [expr {$by2 + $m}] $R(tap_w)]
            lassign $ob X1 Y1 X2 Y2
            pin $bulk m1 $X1 $Y1 $X2 [expr {$Y1 + $R(tap_w)}] inout [expr {$bulk eq "vss" ? "ground" : "power"}]
        } elseif {$dev eq "pfet_g5v0d10v5"} {
            rect nwell [expr {$bx1 - $R(well_diff)}] [expr {$by1 - $R(well_diff)}] [expr {$bx2 + $R(well_diff)}] [expr {$by2 + $R(well_diff)}]
        }
    }
    # The SPICE lines of the devices, for tests (cell schematics are written by hand).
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
    return $r
}
