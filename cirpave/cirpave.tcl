package provide cirpave 0.1

namespace eval cirpave {
    variable grid 0.005
    variable kit sky130A
    # painted extent, um
    variable bbox {}
    variable mos {
        nfet_g5v0d10v5 {model sky130_fd_pr__nfet_g5v0d10v5 diff mvndiff dc mvndc well {} tap mvpsd tc mvpsc lmin 0.5 wmin 0.42}
        pfet_g5v0d10v5 {model sky130_fd_pr__pfet_g5v0d10v5 diff mvpdiff dc mvpdc well nwell tap mvnsd tc mvnsc lmin 0.5 wmin 0.42}
    }
    # kit widths of res_xhigh_po
    variable reswidths {0.35 0.69 1.41 2.85 5.73}
    # Magic draws a via as its cut plus the metal1 enclosure (0.26 um), a via2 as its
    # cut plus the metal2 enclosure (0.28 um) and a via3 as its cut plus the metal3
    # enclosure (0.32 um), so those sizes stand here. An _end enclosure is needed on two
    # opposite sides only. Areas are in um2. mvdiff_sp is the MV diffusion spacing
    # (diff/tap.15a).
    variable R
    array set R {
        co 0.17  co_sp 0.17  diff_co 0.06  gate_co 0.055
        sd 0.29  sd_end 0.29  poly_ext 0.13  pc_diff 0.3  poly_co 0.08
        li_w 0.17 li_sp 0.17 li_co 0.08
        mcon 0.17 mcon_sp 0.19 m1_mcon 0.06 m1_w 0.14 m1_sp 0.14
        via 0.26 m1_via 0.0 m1_via_end 0.03 m2_w 0.14 m2_sp 0.14
        m2_via 0.0 m2_via_end 0.03
        via2 0.28 m2_via2 0.0 m2_via2_end 0.045 m3_via2 0.025 m3_w 0.3 m3_sp 0.3
        via3 0.32 m3_via3 0.0 m3_via3_end 0.03 m4_via3 0.005 m4_w 0.3 m4_sp 0.3
        m1_area 0.083 m2_area 0.0676 m3_area 0.24 m4_area 0.24
        tap_w 0.41 diff_tap 0.38 well_diff 0.33 well_tap 0.33
        mvdiff_sp 0.30
    }
}

proc cirpave::require_kit {{name ""}} {
    variable kit
    if {$name eq ""} {
        if {[catch {tech name} name]} { set name "" }
    }
    if {$name ne $kit} {
        error "cirpave: kit $name is not supported (only $kit)"
    }
    return $name
}

# The 5 nm grid is one internal unit of sky130A at Magic's default 200 units a um.
proc cirpave::u {v} { return [expr {round(double($v) / 0.005)}] }
# Units times 5 over 1000 give the double nearest the decimal, so a snapped 0.35
# prints as 0.35.
proc cirpave::snap {v} { return [expr {[u $v] * 5 / 1000.0}] }
proc cirpave::um {v} { return [format %.3fum [snap $v]] }
proc cirpave::setbox {x1 y1 x2 y2} { box values [um $x1] [um $y1] [um $x2] [um $y2] }

# key value pairs over defaults
proc cirpave::options {cmd defaults argv} {
    if {[llength $argv] % 2} {
        error "cirpave::$cmd: parameters come in key value pairs"
    }
    set p $defaults
    foreach {k v} $argv {
        if {![dict exists $defaults $k]} {
            error "cirpave::$cmd: unknown parameter $k"
        }
        dict set p $k $v
    }
    dict for {k v} $p {
        if {$v eq "-required-"} { error "cirpave::$cmd: parameter $k is required" }
    }
    return $p
}

# A value off the grid is refused as written, since the schematic carries that value.
proc cirpave::number {cmd name v} {
    if {![string is double -strict $v]} {
        error "cirpave::$cmd: $name $v is not a number"
    }
    if {abs($v / 0.005 - round($v / 0.005)) > 1e-6} {
        error "cirpave::$cmd: $name $v is not on the 5 nm grid"
    }
    return [snap $v]
}

proc cirpave::device {cmd dev} {
    variable mos
    if {![dict exists $mos $dev]} {
        error "cirpave::$cmd: unknown device $dev (nfet_g5v0d10v5 or pfet_g5v0d10v5)"
    }
    return [dict get $mos $dev]
}

# floor: a command's own least w, named by why where it binds
proc cirpave::check_wl {cmd dev w l {floor 0} {why ""}} {
    set d [device $cmd $dev]
    set lv [number $cmd l $l]
    set wv [number $cmd w $w]
    if {$lv < [dict get $d lmin] - 1e-9} {
        error "cirpave::$cmd: l $l is below [dict get $d lmin] um"
    }
    set least [dict get $d wmin]
    set reason ""
    if {$floor > $least} {
        set least [snap $floor]
        set reason ", $why"
    }
    if {$wv < $least - 1e-9} {
        error "cirpave::$cmd: w $w is below $least um$reason"
    }
    return [list $wv $lv]
}

# rectangle in um
proc cirpave::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    setbox $x1 $y1 $x2 $y2
    paint $layer
    variable bbox
    if {![llength $bbox]} {
        set bbox [list $x1 $y1 $x2 $y2]
    } else {
        lassign $bbox a b c d
        set bbox [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
    }
}

# rectangle by centre and size
proc cirpave::crect {layer xc yc w h} {
    rect $layer [expr {$xc - $w/2.0}] [expr {$yc - $h/2.0}] [expr {$xc + $w/2.0}] [expr {$yc + $h/2.0}]
}

# Centres of a row of cuts of size s and spacing sp within lo..hi. The pitch is the
# least on the grid not under s + sp and the group is centred to the grid, so that
# no gap rounds below sp.
proc cirpave::spread {lo hi s sp} {
    variable grid
    set a [expr {int(ceil($lo / $grid - 1e-6))}]
    set b [expr {int(floor($hi / $grid + 1e-6))}]
    set size [expr {int(ceil($s / $grid - 1e-6))}]
    set pitch [expr {int(ceil(($s + $sp) / $grid - 1e-6))}]
    if {$b - $a < $size} { return {} }
    set n [expr {($b - $a - $size) / $pitch + 1}]
    set used [expr {($n - 1) * $pitch + $size}]
    set e0 [expr {$a + ($b - $a - $used) / 2}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {(2 * ($e0 + $i * $pitch) + $size) * 5 / 2000.0}]
    }
    return $out
}

# column of cuts at x
proc cirpave::colcuts {ctype x y1 y2 s sp} {
    set cs [spread $y1 $y2 $s $sp]
    if {![llength $cs]} { error "cirpave: no room for a $ctype between $y1 and $y2" }
    foreach y $cs { crect $ctype $x $y $s $s }
    return $cs
}
proc cirpave::rowcuts {ctype y x1 x2 s sp} {
    set cs [spread $x1 $x2 $s $sp]
    if {![llength $cs]} { error "cirpave: no room for a $ctype between $x1 and $x2" }
    foreach x $cs { crect $ctype $x $y $s $s }
    return $cs
}

# port label on metal
proc cirpave::pin {name layer x1 y1 x2 y2 {class inout} {use signal}} {
    setbox $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make
    magic::port class $class
    magic::port use $use
}

# empty cell of this name
proc cirpave::newcell {name} {
    require_kit
    load $name -silent
    select top cell
    erase *
    erase labels
    # instances a block placed in an earlier run
    box values -1000000 -1000000 1000000 1000000
    select area
    if {[llength [lindex [what -list] 2]]} { delete }
    select clear
    variable bbox {}
    return $name
}

# name, size and ports
proc cirpave::finish {name ports} {
    # port order of the subcircuit line
    set i 1
    foreach p $ports {
        if {![catch {magic::port $p index} _]} { magic::port $p index $i; incr i }
    }
    select top cell
    set bb [box values]
    lassign $bb x1 y1 x2 y2
    set w [expr {($x2 - $x1) * 0.005}]
    set h [expr {($y2 - $y1) * 0.005}]
    return [dict create name $name width [snap $w] height [snap $h] ports $ports]
}

# A failed body leaves the cell empty, so a refusal draws nothing.
proc cirpave::guarded {name body} {
    if {[catch {uplevel 1 $body} res opts]} {
        catch {select top cell; erase *; erase labels}
        return -options $opts $res
    }
    return $res
}
