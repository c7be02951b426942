package provide cirpave 0.1

namespace eval cirpave {
    variable grid 0.005
    variable kit sky130A
    # Extent (um) of what has been painted in the cell being drawn.
    variable bbox {}
    # Thick-oxide (5 V gate, 10 V drain) devices and their minimum drawn sizes.
    variable mos {
        nfet_g5v0d10v5 {model sky130_fd_pr__nfet_g5v0d10v5 diff mvndiff dc mvndc well {} tap mvpsd tc mvpsc lmin 0.5 wmin 0.42}
        pfet_g5v0d10v5 {model sky130_fd_pr__pfet_g5v0d10v5 diff mvpdiff dc mvpdc well nwell tap mvnsd tc mvnsc lmin 0.5 wmin 0.42}
    }
    # The widths res_xhigh_po exists in (the kit's models are binned by width).
    variable reswidths {0.35 0.69 1.41 2.85 5.73}
    # Layout rules used by the generators (um), from the sky130A Magic rule deck. Magic's
    # contact types are drawn at the size of the cut plus its metal enclosure: a via
    # is 0.26 um (0.15 cut, 0.055 each side), a via2 0.28 um (0.2 cut, 0.04 each side).
    variable R
    array set R {
        co 0.17  co_sp 0.17  diff_co 0.06  gate_co 0.055
        sd 0.29  sd_end 0.29  poly_ext 0.13  pc_diff 0.3  poly_co 0.08
        li_w 0.17 li_sp 0.17 li_co 0.08
        mcon 0.17 mcon_sp 0.19 m1_mcon 0.06 m1_w 0.14 m1_sp 0.14
        via 0.26 m1_via 0.0 m1_via_end 0.03 m2_w 0.14 m2_sp 0.14
        via2 0.28 m2_via2 0.0 m2_via2_end 0.045 m3_via2 0.025 m3_w 0.3 m3_sp 0.3
        tap_w 0.41 diff_tap 0.38 well_diff 0.33 well_tap 0.33
    }
}

# Refuse any technology but the one the library is drawn for.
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

# A length in um snapped to the 5 nm grid, in internal units: the 5 nm grid is one
# internal unit of sky130A at Magic's default scale of 200 units a um.
proc cirpave::u {v} { return [expr {round(double($v) / 0.005)}] }
# Units times 5 over 1000 rather than times 0.005: the quotient is the double nearest
# the decimal, so a snapped 0.35 prints as 0.35 in messages and returned sizes.
proc cirpave::snap {v} { return [expr {[u $v] * 5 / 1000.0}] }
# A length as Magic reads it: micrometres on the grid.
proc cirpave::um {v} { return [format %.3fum [snap $v]] }
# Set Magic's box from um coordinates.
proc cirpave::setbox {x1 y1 x2 y2} { box values [um $x1] [um $y1] [um $x2] [um $y2] }

# Parse "key value ..." against a dict of defaults; an unknown key is refused by name.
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

proc cirpave::number {cmd name v} {
    if {![string is double -strict $v]} {
        error "cirpave::$cmd: $name $v is not a number"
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

proc cirpave::check_wl {cmd dev w l} {
    set d [device $cmd $dev]
    set l [number $cmd l $l]
    set w [number $cmd w $w]
    if {$l < [dict get $d lmin] - 1e-9} {
        error "cirpave::$cmd: l $l is below [dict get $d lmin] um"
    }
    if {$w < [dict get $d wmin] - 1e-9} {
        error "cirpave::$cmd: w $w is below [dict get $d wmin] um"
    }
    return [list $w $l]
}

# Paint a rectangle given in um (snapped).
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

# A rectangle by centre and size.
proc cirpave::crect {layer xc yc w h} {
    rect $layer [expr {$xc - $w/2.0}] [expr {$yc - $h/2.0}] [expr {$xc + $w/2.0}] [expr {$yc + $h/2.0}]
}

# A row of contacts (or vias) of size s at pitch p, centred in the span lo..hi along one axis.
# Returns the centres.
proc cirpave::spread {lo hi s sp} {
    set n [expr {int(floor(($hi - $lo + $sp) / ($s + $sp) + 1e-9))}]
    if {$n < 1} { return {} }
    set used [expr {$n * $s + ($n - 1) * $sp}]
    set c0 [expr {$lo + ($hi - $lo - $used) / 2.0 + $s / 2.0}]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [snap [expr {$c0 + $i * ($s + $sp)}]] }
    return $out
}

# Contacts of type ctype in a column at x, spread over y1..y2.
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

# A port label on a metal rectangle; ports are numbered in the order they are made.
proc cirpave::pin {name layer x1 y1 x2 y2 {class inout} {use signal}} {
    setbox $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make
    magic::port class $class
    magic::port use $use
}

# Start a fresh cell: open or create it, erase everything in it.
proc cirpave::newcell {name} {
    require_kit
    load $name -silent
    select top cell
    erase *
    erase labels
    variable bbox {}
    return $name
}

# Finish a cell: bounding box, the returned dict of name, size and ports.
proc cirpave::finish {name ports} {
    # Port order follows the schematic's subcircuit line.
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

# Run a drawing body so that on any error the cell is left empty (nothing drawn).
proc cirpave::guarded {name body} {
    if {[catch {uplevel 1 $body} res opts]} {
        catch {select top cell; erase *; erase labels}
        return -options $opts $res
    }
    return $res
}
