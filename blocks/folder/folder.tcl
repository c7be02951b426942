namespace eval folder {
    # um between the rings of neighbouring cells
    variable gap 3.0
    # the primitives drawn, by short name
    variable made [dict create]
}

proc folder::width {cell} { variable made; dict get $made $cell width }
proc folder::height {cell} { variable made; dict get $made $cell height }

# centre of a port's box
proc folder::x {port} { cirpave::snap [expr {([lindex $port 2] + [lindex $port 4]) / 2.0}] }
proc folder::y {port} { cirpave::snap [expr {([lindex $port 3] + [lindex $port 5]) / 2.0}] }

# A point at x on a port's box, which must span x with room for a via's pads.
proc folder::on {port x} {
    lassign $port net layer x1 y1 x2 y2
    if {$x - 0.25 < $x1 || $x + 0.25 > $x2} { error "folder: x $x is off port $net ($x1 to $x2)" }
    return [list $x [y $port]]
}

# a vertical metal3 path from a point on a port, with the vias that reach it
proc folder::riser {port x y} {
    set at [on $port $x]
    set layer [string map {metal m} [lindex $port 1]]
    if {$layer ne "m3"} { cirpave::via at $at from $layer to m3 }
    cirpave::wire layer m3 points [concat $at $x $y]
    return [expr {abs($y - [lindex $at 1])}]
}

# a metal3 to metal1 or metal2 drop onto a port that a path passes over
proc folder::tap {port x} {
    cirpave::via at [on $port $x] from m3 to [string map {metal m} [lindex $port 1]]
}

# Ties a mirror's source rail to its ring at both ends in metal2.
proc folder::tie {ports} {
    set s [cirpave::lookup $ports s]
    set ring [cirpave::lookup $ports vss]
    set y [y $s]
    set half [expr {$cirpave::R(tap_w) / 2.0}]
    foreach {rail edge} [list [lindex $s 2] [expr {[lindex $ring 2] + $half}] [lindex $s 4] [expr {[lindex $ring 4] - $half}]] {
        cirpave::wire layer m2 points [list $edge $y $rail $y] width 0.3
        cirpave::via at [list $edge $y] from m2 to m1
    }
}

# from a ring's edge to its middle
set halfring [expr {$cirpave::R(tap_w) / 2.0}]

# the primitives
dict set folder::made pair [cirpave::diffpair name folder_pair device nfet_g5v0d10v5 w 5 l 0.5 pattern {AA BB BB AA} dummies 1 source split]
dict set folder::made cas [cirpave::diffpair name folder_cas device nfet_g5v0d10v5 w 4 l 0.5 pattern {AA BB BB AA} dummies 1 source split]
dict set folder::made tail [cirpave::mirror name folder_tail device nfet_g5v0d10v5 w 24 l 12 ratio {1 1} unit 2 diode 0]
dict set folder::made tailb [cirpave::mirror name folder_tailb device nfet_g5v0d10v5 w 24 l 12 ratio {1 2 2} diode 1]
dict set folder::made sink [cirpave::mirror name folder_sink device nfet_g5v0d10v5 w 4 l 1 ratio {1 1} unit 2 diode 0]
dict set folder::made rs [cirpave::resistor name folder_rs w 5.73 l 4.9]
dict set folder::made load [cirpave::resrow name folder_load w 5.73 l 18.5 n 2 dummies 1]

cirpave::newcell folder
set g $folder::gap

# Metal3 runs up and down on tracks 1 um or more apart, placed by their offset from a
# column's centre, and metal4 across. Columns: pair 1 over its Rs and tail on the left, pair 2 over the bias mirror in
# the middle, pair 3 on the right. Over pair 2 the cascodes and over them the loads,
# with the followers and over them the sinks on the loads' right. The cascodes stand
# upside down, so that sb lies over sa and fp and fn stand far enough apart for vin
# between them.
set columns [list 1 tail 0 2 tailb [expr {[folder::width tail] + $g}] \
    3 tail [expr {[folder::width tail] + [folder::width tailb] + 2 * $g}]]
set xc [cirpave::snap [expr {[folder::width tail] + $g + [folder::width tailb] / 2.0}]]

# rows, bottom up
set ytail 0
set yrs [expr {[folder::height tail] + $g}]
set ypair [expr {$yrs + [folder::height rs] + $g}]
set ychannel [expr {$ypair + [folder::height pair]}]
set ycas [expr {$ychannel + 6.0}]
set yload [expr {$ycas + [folder::height cas] + $g}]
set ysink [expr {$yload + [folder::height pair] + $g}]
set xf [expr {$xc + [folder::width load] / 2.0 + $g + [folder::width pair] / 2.0}]

# bottom: tails, Rs, pairs
foreach {i tcell x} $columns {
    set c [cirpave::snap [expr {$x + [folder::width $tcell] / 2.0}]]
    set centre($i) $c
    set T($i) [cirpave::place cell folder_$tcell name tail$i at [list $x $ytail]]
    set R($i) [cirpave::place cell folder_rs name rs$i at [list [expr {$c - [folder::width rs] / 2.0}] $yrs]]
    set P($i) [cirpave::place cell folder_pair name pair$i at [list [expr {$c - [folder::width pair] / 2.0}] $ypair]]
}

# top: cascodes, loads, followers, sinks
set C [cirpave::place cell folder_cas name cascode at [list [expr {$xc - [folder::width cas] / 2.0}] $ycas] orient upsidedown]
set L [cirpave::place cell folder_load name load at [list [expr {$xc - [folder::width load] / 2.0}] $yload]]
set F [cirpave::place cell folder_pair name follower at [list [expr {$xf - [folder::width pair] / 2.0}] $yload]]
set S [cirpave::place cell folder_sink name sink at [list [expr {$xf - [folder::width sink] / 2.0}] $ysink]]
set top [expr {max($yload + [folder::height load], $ysink + [folder::height sink])}]
set bottom 0.25

# each pair's sources down through its Rs to its tail and the block's lower edge
foreach i {1 2 3} {
    set c $centre($i)
    set sa [cirpave::lookup $P($i) sa]
    set sb [cirpave::lookup $P($i) sb]
    folder::riser $sa [expr {$c - 1.5}] $bottom
    folder::riser $sb [expr {$c + 1.5}] $bottom
    folder::tap [cirpave::lookup $R($i) a] [expr {$c - 1.5}]
    folder::tap [cirpave::lookup $R($i) b] [expr {$c + 1.5}]
    if {$i == 2} {
        # pair 2: A's source in2 on the bias mirror's A, B's source ip2 on its B
        folder::tap [cirpave::lookup $T($i) da] [expr {$c - 1.5}]
        folder::tap [cirpave::lookup $T($i) db] [expr {$c + 1.5}]
    } else {
        folder::tap [cirpave::lookup $T($i) dr] [expr {$c - 1.5}]
        folder::tap [cirpave::lookup $T($i) da] [expr {$c + 1.5}]
    }
    # reference input down to the lower edge
    folder::riser [cirpave::lookup $P($i) gb] $c $bottom
    folder::tie $T($i)
}
folder::tie $S

# vss: the rings of each column, and of the followers and sinks, on a path down to
# the upper side of a tail's ring; the tails' rings joined along the lower edge. Pair
# 2's column has a path on each side, as fp and fn pass it alike.
foreach {c i rings} [list \
        [expr {$centre(1) - 3.0}] 1 [list $R(1) $P(1)] \
        [expr {$centre(2) - 3.0}] 2 [list $R(2) $P(2) $C $L] \
        [expr {$centre(2) + 3.0}] 2 [list $R(2) $P(2) $C $L] \
        [expr {$centre(3) - 3.0}] 3 [list $R(3) $P(3)] \
        [expr {$xf - 3.0}] 2 [list $F $S]] {
    set tailtop [expr {$ytail + [folder::height [lindex $columns [expr {3 * $i - 2}]]] - $halfring}]
    cirpave::via at [list $c $tailtop] from m1 to m3
    cirpave::wire layer m3 points [list $c $tailtop $c [folder::y [cirpave::lookup [lindex $rings end] vss]]]
    foreach r $rings { folder::tap [cirpave::lookup $r vss] $c }
}
foreach {a b} {1 2 2 3} {
    set ra [cirpave::lookup $T($a) vss]
    set rb [cirpave::lookup $T($b) vss]
    cirpave::wire layer m1 points [list [expr {[lindex $ra 4] - $halfring}] [folder::y $ra] [expr {[lindex $rb 2] + $halfring}] [folder::y $rb]] \
        width $cirpave::R(tap_w)
}

# ibias: the tails' gates on metal4, the sinks' gate by metal3 up the followers' right
set yb [folder::y [cirpave::lookup $T(1) g]]
set xbias [expr {$xf + 9.0}]
set xs [list [expr {$centre(1) + 5.0}] $xbias [expr {$centre(3) - 5.0}]]
foreach i {1 2 3} x $xs { cirpave::via at [folder::on [cirpave::lookup $T($i) g] $x] from m1 to m4 }
cirpave::wire layer m4 points [list [lindex $xs 0] $yb [lindex $xs end] $yb]
set sg [cirpave::lookup $S g]
cirpave::wire layer m3 points [list $xbias $bottom $xbias [folder::y $sg] [expr {$xf + 4.0}] [folder::y $sg]]
folder::tap $sg [expr {$xf + 4.0}]

# fn, vin and fp on metal4 over the pairs, vin in the middle so that it couples to
# both alike. fp stands above fn by the amount that gives both the same length: fp
# reaches two da rails and a db rail, fn two db rails and a da rail, and their risers
# end on the cascodes' sa and sb.
set yfn [expr {$ychannel + 1.4}]
set dpair [expr {[folder::y [cirpave::lookup $P(1) da]] - [folder::y [cirpave::lookup $P(1) db]]}]
set dcas [expr {[folder::y [cirpave::lookup $C sa]] - [folder::y [cirpave::lookup $C sb]]}]
set yfp [cirpave::snap [expr {$yfn + ($dpair - $dcas) / 2.0}]]
set yvin [cirpave::snap [expr {($yfn + $yfp) / 2.0}]]
# a via's pad on one bus and the path beside it keep the metal4 space
if {$yfp - $yvin < 0.7 || $yvin - $yfn < 0.7} { error "folder: fn, vin and fp stand at $yfn, $yvin and $yfp um" }

foreach i {1 2 3} {
    set ga [cirpave::lookup $P($i) ga]
    folder::riser $ga $centre($i) $yvin
    cirpave::via at [list $centre($i) $yvin] from m3 to m4
}
cirpave::wire layer m4 points [list 0.25 $yvin [expr {$centre(3) + 4.0}] $yvin]

set length [dict create fp 0 fn 0]
foreach {net y} [list fp $yfp fn $yfn] {
    set left [expr {$centre(1) + ($net eq "fp" ? -4.0 : 4.0)}]
    set right [expr {$centre(3) + ($net eq "fp" ? -4.0 : 4.0)}]
    cirpave::wire layer m4 points [list $left $y $right $y]
    dict set length $net [expr {[dict get $length $net] + $right - $left}]
}
foreach i {1 2 3} {
    # pair 2's drains are crossed
    set rails [expr {$i == 2 ? {fp db fn da} : {fp da fn db}}]
    foreach {net rail} $rails {
        set x [expr {$centre($i) + ($net eq "fp" ? -4.0 : 4.0)}]
        set y [expr {$net eq "fp" ? $yfp : $yfn}]
        dict set length $net [expr {[dict get $length $net] + [folder::riser [cirpave::lookup $P($i) $rail] $x $y]}]
        cirpave::via at [list $x $y] from m3 to m4
    }
}
foreach {net rail dx} {fp sa -2.0 fn sb 2.0} {
    set y [expr {$net eq "fp" ? $yfp : $yfn}]
    dict set length $net [expr {[dict get $length $net] + [folder::riser [cirpave::lookup $C $rail] [expr {$xc + $dx}] $y]}]
    cirpave::via at [list [expr {$xc + $dx}] $y] from m3 to m4
}
if {abs([dict get $length fp] - [dict get $length fn]) > 0.001} {
    error "folder: fp is [dict get $length fp] um long and fn [dict get $length fn] um"
}

# op and on from the cascodes' drains through the loads' lower heads, then on metal4
# over the loads to the followers' gates
set yop [expr {$yload + 3.5}]
foreach {net drain head gate dx y} [list op da b1 ga -1.0 $yop on db b2 gb 1.0 [expr {$yop + 1.0}]] {
    folder::riser [cirpave::lookup $C $drain] [expr {$xc + $dx}] $y
    folder::tap [cirpave::lookup $L $head] [expr {$xc + $dx}]
    folder::riser [cirpave::lookup $F $gate] [expr {$xf + $dx}] $y
    foreach x [list [expr {$xc + $dx}] [expr {$xf + $dx}]] { cirpave::via at [list $x $y] from m3 to m4 }
    cirpave::wire layer m4 points [list [expr {$xc + $dx}] $y [expr {$xf + $dx}] $y]
}

# vdd: cascode gates, the loads' upper heads joined in metal1, and on metal4 over the
# loads' upper heads the followers' drains
set a1 [cirpave::lookup $L a1]
set a2 [cirpave::lookup $L a2]
cirpave::wire layer m1 points [list [folder::x $a1] [folder::y $a1] [folder::x $a2] [folder::y $a2]] width 1.0
folder::riser [cirpave::lookup $C ga] $xc [expr {$top - 0.25}]
folder::tap [cirpave::lookup $C gb] $xc
cirpave::via at [list $xc [folder::y $a1]] from m3 to m1
set yvdd [folder::y $a1]
folder::riser [cirpave::lookup $F db] $xf $yvdd
folder::tap [cirpave::lookup $F da] $xf
foreach x [list $xc $xf] { cirpave::via at [list $x $yvdd] from m3 to m4 }
cirpave::wire layer m4 points [list $xc $yvdd $xf $yvdd]

# outputs: followers' sources and sinks' drains, up to the upper edge
folder::riser [cirpave::lookup $F sa] [expr {$xf - 2.0}] [expr {$top - 0.25}]
folder::tap [cirpave::lookup $S dr] [expr {$xf - 2.0}]
folder::riser [cirpave::lookup $F sb] [expr {$xf + 2.0}] [expr {$top - 0.25}]
folder::tap [cirpave::lookup $S da] [expr {$xf + 2.0}]

# inner nets named for the matching rule
foreach {net x y} [list fp [expr {$xc - 2.0}] [expr {$yfp + 0.8}] fn [expr {$xc + 2.0}] [expr {$yfn + 0.8}] \
        op [expr {$xc - 1.0}] [expr {$ycas + [folder::height cas] + 1.5}] \
        on [expr {$xc + 1.0}] [expr {$ycas + [folder::height cas] + 1.5}]] {
    cirpave::netlabel name $net layer m3 box [list [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
}

# ports in the order of the subcircuit line
proc folder::edge {name layer x y args} {
    cirpave::port name $name layer $layer box [list [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]] {*}$args
}
folder::edge vdd m3 $xc [expr {$top - 0.25}] use power
lassign [cirpave::lookup $T(1) vss] _ _ x1 y1 x2 y2
cirpave::port name vss layer m1 box [list [expr {$x1 + 1.0}] $y1 [expr {$x1 + 2.0}] $y2] use ground
folder::edge vin m4 0.25 $yvin class input
foreach i {1 2 3} { folder::edge vr$i m3 $centre($i) $bottom class input }
folder::edge outp m3 [expr {$xf - 2.0}] [expr {$top - 0.25}] class output
folder::edge outn m3 [expr {$xf + 2.0}] [expr {$top - 0.25}] class output
folder::edge ibias m3 $xbias $bottom class input
foreach i {1 2 3} {
    # pair 2's sources are swapped onto the ports
    set p [expr {$i == 2 ? 1.5 : -1.5}]
    folder::edge ip$i m3 [expr {$centre($i) + $p}] $bottom
    folder::edge in$i m3 [expr {$centre($i) - $p}] $bottom
}
cirpave::finish folder {vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3}
