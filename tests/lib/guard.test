# cirpave::guardring: a closed ring around a box, its port label, and its refusals.
# Read back from the saved .mag: the tap (with its contacts), local interconnect
# (with the tap contacts and mcons, which Magic keeps on the li plane too) and metal1
# (with mcons) each fill the ring exactly, nothing in the hole; the cell's
# bounding box from Magic. Not checked here: DRC, the ring's resistance.

# Draw a ring around {0 0 3 2} um once a cell and return [list result-dict mag-dict].
proc ring {cell args} {
    if {![info exists ::rings($cell)]} {
        set r [cirpave::guardring name $cell around {0 0 3 2} {*}$args]
        set ::rings($cell) [list $r [tlib::mag $cell]]
    }
    return $::rings($cell)
}

# The cell's bounding box in um, as Magic reports it.
proc bbox_um {cell} {
    load $cell
    select top cell
    lmap v [box values] { format %.3f [expr {$v * 0.005}] }
}

# type net well-margin(um) tap-layers
foreach {type net well tap} {
    ptap vss 0    {mvpsubdiff mvpsubdiffcont}
    ntap vdd 0.33 {mvnsubdiff mvnsubdiffcont}
} {
    set cell t_ring_$type
    set tw 0.41
    set o [expr {$tw + $well}]
    test guard-bbox-$type "$type ring around {0 0 3 2} width $tw: bbox and size" -body {
        lassign [ring $cell type $type width $tw] r m
        list [bbox_um $cell] [format %.3f [dict get $r width]] [format %.3f [dict get $r height]] [dict get $r ports]
    } -result [list [lmap v [list -$o -$o [expr {3 + $o}] [expr {2 + $o}]] {format %.3f $v}] \
        [format %.3f [expr {3 + 2 * $o}]] [format %.3f [expr {2 + 2 * $o}]] $net]

    # Inner and outer edges of the ring in internal units (0.005 um).
    set in {0 0 600 400}
    set out {-82 -82 682 482}
    test guard-closed-$type "$type ring: tap, li and metal1 each close around the box" -body {
        lassign [ring $cell type $type width $tw] r m
        list [tlib::ringfill $m $tap $in $out] \
             [tlib::ringfill $m [list locali viali [lindex $tap 1]] $in $out] \
             [tlib::ringfill $m {metal1 viali} $in $out]
    } -result {closed closed closed}

    test guard-port-$type "$type ring: one port $net on metal1, on the ring's lower side" -body {
        lassign [ring $cell type $type width $tw] r m
        set labs {}
        foreach lab [dict get $m labels] {
            lassign $lab text layer x1 y1 x2 y2 idx use
            set on [expr {$x1 >= -82 && $x2 <= 682 && $y1 >= -82 && $y2 <= 0 ? "on-ring" : "off-ring"}]
            lappend labs [list $text $layer port $idx $on]
        }
        set labs
    } -result [list [list $net metal1 port 1 on-ring]]
}

test guard-net "a ring labelled with a net of one's own" -body {
    lassign [ring t_ring_net type ptap net agnd] r m
    list [dict get $r ports] [lmap lab [dict get $m labels] { lindex $lab 0 }]
} -result {agnd agnd}

# Refusals: nothing drawn in the cell named (opened empty first).
foreach {id change want} {
    width-short {type ptap width 0.3}  {*width 0.3 is below 0.41 um*}
    type-x      {type xtap}            {*type xtap is unknown (ptap or ntap)*}
    around-flat {type ptap around {0 0 0 2}} {*around {0 0 0 2} is empty*}
} {
    test guard-refuse-$id "guardring refuses [list $change], draws nothing" -body {
        load t_gr_$id
        set p [dict merge {around {0 0 3 2}} $change]
        if {![catch {cirpave::guardring name t_gr_$id {*}$p} msg]} { set msg "not refused" }
        return "$msg | [tlib::empty t_gr_$id]"
    } -match glob -result "$want | empty"
}

# The closure check must see a gap: a ring with a 0.2 um cut through its right side.
test guard-closed-control "a ring with a cut in its right side reads as open" -body {
    cirpave::guardring name t_ring_cut around {0 0 3 2} type ptap
    load t_ring_cut
    cirpave::setbox 3 1 3.41 1.2
    erase *
    set m [tlib::mag t_ring_cut]
    list [string match closed [tlib::ringfill $m {mvpsubdiff mvpsubdiffcont} {0 0 600 400} {-82 -82 682 482}]] \
         [string match closed [tlib::ringfill $m {metal1 viali} {0 0 600 400} {-82 -82 682 482}]]
} -result {0 0}
