namespace eval cirpave {
    # Magic extracts l as the body plus 0.08 um into each 2.16 um head, so the body
    # is drawn 0.16 um short. P+ poly.1a wants a body of 0.35 um, hence lmin 0.51.
    variable RES
    array set RES {
        head 2.16  head_in 0.08  lmin 0.51
        space 0.48  ring_space 0.48  strap_space 0.14
    }
}

# sky130_fd_pr__res_xhigh_po_5p73 for w 5.73
proc cirpave::resmodel {w} {
    return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]]
}

proc cirpave::check_res {cmd w l} {
    variable reswidths
    variable RES
    set wv [number $cmd w $w]
    set lv [number $cmd l $l]
    if {[lsearch -exact [lmap v $reswidths { snap $v }] $wv] < 0} {
        error "cirpave::$cmd: w $w is not a width of res_xhigh_po ([join $reswidths {, }] um)"
    }
    if {$lv < $RES(lmin) - 1e-9} {
        error "cirpave::$cmd: l $l is below $RES(lmin) um"
    }
    return [list $wv $lv]
}

proc cirpave::count {cmd name v least} {
    if {![string is integer -strict $v] || $v < $least} {
        error "cirpave::$cmd: $name $v is not a count of $least or more"
    }
    return $v
}

proc cirpave::resguard {cmd guard} {
    if {$guard ni {ptap none}} {
        error "cirpave::$cmd: guard $guard is unknown for res_xhigh_po (ptap or none)"
    }
    return $guard
}

# one unit from x0, pads of heads a and b
proc cirpave::resunit {w l x0} {
    variable R
    variable RES
    set x1 [expr {$x0 + $w}]
    set yb $RES(head)
    set yt [expr {$yb + $l - 2 * $RES(head_in)}]
    rect uhrpoly $x0 $yb $x1 $yt
    set pads {}
    foreach {ya yz} [list $yt [expr {$yt + $RES(head)}] 0 $yb] {
        rect xpc $x0 $ya $x1 $yz
        foreach y [spread [expr {$ya + 0.06}] [expr {$yz - 0.06}] $R(mcon) $R(mcon_sp)] {
            rowcuts mcon $y [expr {$x0 + 0.06}] [expr {$x1 - 0.06}] $R(mcon) $R(mcon_sp)
        }
        rect m1 $x0 $ya $x1 $yz
        lappend pads [list $x0 $ya $x1 $yz]
    }
    return $pads
}

# A strap beside each row end ties the dummies' heads to the ring, or with no ring
# to a bar under the row, since a dummy left floating would not match its neighbour.
proc cirpave::resrow_draw {w l n k guard} {
    variable R
    variable RES
    set pitch [expr {$w + $RES(space)}]
    set total [expr {$n + 2 * $k}]
    set pads {}
    for {set i 0} {$i < $total} {incr i} {
        set u [resunit $w $l [expr {$i * $pitch}]]
        if {$i >= $k && $i < $n + $k} { lappend pads $u }
    }
    set xr [expr {($total - 1) * $pitch + $w}]
    set ytop [expr {2 * $RES(head) + $l - 2 * $RES(head_in)}]
    set inner [list [expr {-$RES(ring_space)}] [expr {-$RES(ring_space)}] \
        [expr {$xr + $RES(ring_space)}] [expr {$ytop + $RES(ring_space)}]]
    set tie {}

    # dummy straps and bars
    if {$k > 0} {
        set xin [expr {($k - 1) * $pitch + $w}]
        set xout [expr {$xr - ($k - 1) * $pitch - $w}]
        set yfoot [expr {$guard eq "none" ? -$RES(ring_space) : 0}]
        rect m1 [expr {-$RES(ring_space)}] $yfoot [expr {-$RES(strap_space)}] $ytop
        rect m1 [expr {$xr + $RES(strap_space)}] $yfoot [expr {$xr + $RES(ring_space)}] $ytop
        foreach {ya yz} [list 0 $RES(head) [expr {$ytop - $RES(head)}] $ytop] {
            rect m1 [expr {-$RES(strap_space)}] $ya $xin $yz
            rect m1 $xout $ya [expr {$xr + $RES(strap_space)}] $yz
        }
        if {$guard eq "none"} {
            # the bar keeps clear of the bottom pads by the metal1 space
            set tie [list [expr {-$RES(ring_space)}] [expr {-$RES(ring_space)}] \
                [expr {$xr + $RES(ring_space)}] [expr {-$RES(strap_space)}]]
            rect m1 {*}$tie
        }
    }

    if {$guard ne "none"} {
        lassign [ring $guard {*}$inner $R(tap_w)] X1 Y1 X2 Y2
        set tie [list $X1 $Y1 $X2 [expr {$Y1 + $R(tap_w)}]]
    }
    return [dict create pads $pads tie $tie]
}

# a cell of one unit
proc cirpave::resistor {args} {
    set p [options resistor [dict create name -required- w -required- l -required- guard ptap] $args]
    lassign [check_res resistor [dict get $p w] [dict get $p l]] w l
    set guard [resguard resistor [dict get $p guard]]
    set name [dict get $p name]
    newcell $name
    guarded $name {
        set d [resrow_draw $w $l 1 0 $guard]
        lassign [lindex [dict get $d pads] 0] a b
        pin a m1 {*}$a
        pin b m1 {*}$b
        if {$guard ne "none"} { pin vss m1 {*}[dict get $d tie] inout ground }
    }
    set ports [list a b]
    if {$guard ne "none"} { lappend ports vss }
    set r [finish $name $ports]
    dict set r spice ".subckt $name a b vss\nXR a b vss [resmodel $w] l=$l\n.ends\n"
    dict set r ring $guard
    return $r
}

# a cell of a row of units
proc cirpave::resrow {args} {
    set p [options resrow [dict create name -required- w -required- l -required- n -required- \
        dummies 1 guard ptap] $args]
    lassign [check_res resrow [dict get $p w] [dict get $p l]] w l
    set n [count resrow n [dict get $p n] 1]
    set k [count resrow dummies [dict get $p dummies] 0]
    set guard [resguard resrow [dict get $p guard]]
    set name [dict get $p name]
    newcell $name
    guarded $name {
        set d [resrow_draw $w $l $n $k $guard]
        set i 0
        foreach pad [dict get $d pads] {
            incr i
            lassign $pad a b
            pin a$i m1 {*}$a
            pin b$i m1 {*}$b
        }
        if {[llength [dict get $d tie]]} { pin vss m1 {*}[dict get $d tie] inout ground }
    }
    set ports {}
    for {set i 1} {$i <= $n} {incr i} { lappend ports a$i b$i }
    set tied [expr {$guard ne "none" || $k > 0}]
    if {$tied} { lappend ports vss }
    set r [finish $name $ports]
    set spice ".subckt $name [lrange $ports 0 end-$tied] vss\n"
    for {set i 1} {$i <= $n} {incr i} { append spice "XR$i a$i b$i vss [resmodel $w] l=$l\n" }
    append spice ".ends\n"
    dict set r spice $spice
    dict set r units $n
    dict set r dummies $k
    dict set r ring $guard
    return $r
}
