namespace eval tlib {
    # extracted devices by cell name
    variable pairs
    array set pairs {}
    variable mirrors
    array set mirrors {}
}

# the kit's root, as make exports it
proc tlib::pdkroot {} {
    expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}
}

# Devices of CELL as Magic extracts it, in the folder the tests run in: model, x y (the
# lower-left corner of the gate), l w, sub, gate and sd nets, lengths in um. The style
# is ngspice(si), whose scale line gives lengths in centimicrons; the default style
# ngspice() scales them by a further 1e6 for the kit's .option scale.
proc tlib::extract {cell} {
    file delete -force $cell.ext
    load $cell
    # The style ngspice(si) gives lengths in the .ext scale line's centimicrons
    # (lscale 0.5 = 0.005 um a unit); ngspice() scales them by a further 1e6 for the
    # kit's .option scale. `extract style` reports the style without returning it.
    variable style
    if {![info exists style]} { magic::extract style ngspice(si); set style ngspice(si) }
    magic::extract all
    if {![file exists $cell.ext]} { error "extract wrote no $cell.ext" }
    return [devices $cell.ext]
}

# device CLASS MODEL xl yl xh yh [key=value ...] "sub" "gate" len attrs "term" len attrs ...
proc tlib::devices {file} {
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    set unit ""
    set devs {}
    foreach line $lines {
        if {[regexp {^style\s+(\S+)} $line -> style] && ![string match *(si) $style]} {
            error "$file: style $style scales lengths for the kit's .option scale; extract with ngspice(si)"
        }
        if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)} $line -> lscale]} {
            # lscale centimicrons a unit; 1 centimicron = 0.01 um.
            set unit [expr {$lscale / 100.0}]
            continue
        }
        if {![string match "device *" $line]} { continue }
        if {$unit eq ""} { error "$file: a device line before the scale line" }
        set t [lrange $line 0 end]
        lassign $t _ class model xl yl
        set rest [lrange $t 7 end]
        set par {}
        while {[llength $rest] && [regexp {^([A-Za-z_]\w*)=(.*)$} [lindex $rest 0] -> k v]} {
            dict set par $k $v
            set rest [lrange $rest 1 end]
        }
        set sub [lindex $rest 0]
        set terms {}
        foreach {n len attrs} [lrange $rest 1 end] { lappend terms $n }
        # a resistor's line gives l only: its width is in the model's name
        set w [expr {[dict exists $par w] ? [dict get $par w] * $unit : ""}]
        lappend devs [dict create class $class model $model \
            x [expr {$xl * $unit}] y [expr {$yl * $unit}] \
            l [expr {[dict get $par l] * $unit}] w $w \
            sub $sub gate [lindex $terms 0] sd [lrange $terms 1 end]]
    }
    if {$unit eq ""} { error "$file has no scale line" }
    return $devs
}

# A finger's letter: the first in NAMES (letter to drain net) with that net on its
# source or drain, the letter in DUMMIES (letter to net) of a dummy with gate, source
# and drain on that net, else "?".
proc tlib::kind {d {names {A da B db}} {dummies {D s}}} {
    set sd [dict get $d sd]
    dict for {h net} $names { if {$net in $sd} { return $h } }
    dict for {h net} $dummies {
        if {[dict get $d gate] eq $net && [llength $sd] == 2 && [lsort -unique $sd] eq $net} { return $h }
    }
    return ?
}

# rows bottom up, each left to right
proc tlib::rows {devs} {
    set byy [dict create]
    foreach d $devs { dict lappend byy [format %.3f [dict get $d y]] [list [dict get $d x] $d] }
    set out {}
    foreach y [lsort -real [dict keys $byy]] {
        set row {}
        foreach xd [lsort -real -index 0 [dict get $byy $y]] { lappend row [lindex $xd 1] }
        lappend out $row
    }
    return $out
}

# finger order a pattern asks for
proc tlib::expected {pattern k} {
    set out {}
    foreach r [split $pattern /] {
        set s [lrepeat $k D]
        foreach t $r { lappend s [string index $t 0] [string index $t 0] }
        lappend out [concat $s [lrepeat $k D]]
    }
    return $out
}

# A pair or mirror is drawn and extracted once a cell name; later calls reuse it.
proc tlib::pair {name args} {
    variable pairs
    if {![info exists pairs($name)]} {
        cirpave::diffpair name $name {*}$args
        set pairs($name) [extract $name]
    }
    return $pairs($name)
}
proc tlib::mirror {name args} {
    variable mirrors
    if {![info exists mirrors($name)]} {
        set r [cirpave::mirror name $name {*}$args]
        set mirrors($name) [list $r [extract $name]]
    }
    return $mirrors($name)
}

# finger letters of each row
proc tlib::order {devs {names {A da B db}}} {
    lmap row [rows $devs] { lmap d $row { kind $d $names } }
}

# all-s fingers at each row end
proc tlib::ends {devs} {
    set out {}
    foreach row [rows $devs] {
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

# gate centroid of device H
proc tlib::centroid {devs h {names {A da B db}}} {
    set sx 0.0; set sy 0.0; set n 0
    foreach d $devs {
        if {[kind $d $names {}] ne $h} { continue }
        set sx [expr {$sx + [dict get $d x] + [dict get $d l] / 2.0}]
        set sy [expr {$sy + [dict get $d y] + [dict get $d w] / 2.0}]
        incr n
    }
    if {!$n} { error "no fingers of device $h" }
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

# "ok" within one grid step, else the offset
proc tlib::offset {devs a b {names {A da B db}}} {
    lassign [centroid $devs $a $names] ax ay
    lassign [centroid $devs $b $names] bx by
    set dx [expr {$ax - $bx}]
    set dy [expr {$ay - $by}]
    if {abs($dx) < 0.005 - 1e-9 && abs($dy) < 0.005 - 1e-9} { return ok }
    return [format "%s-%s dx %.4f dy %.4f um" $a $b $dx $dy]
}

# Fingers whose nets, model, w, l or body differ from the intent: each letter of NAMES
# on its drain net, gate GATES(letter) and source SOURCES(letter) (s where SOURCES has
# none); a dummy of DUMMIES (letter to net) wholly on its net; anything else a dummy
# on the first net of DUMMIES.
proc tlib::wiring {devs dev w l names gates {sources {}} {dummies {D s}}} {
    set model sky130_fd_pr__$dev
    set bulk [expr {[string match nfet* $dev] ? "vss" : "vdd"}]
    set bad {}
    foreach d $devs {
        set k [kind $d $names $dummies]
        set want [dict create model $model w $w l $l sub $bulk]
        if {[dict exists $names $k]} {
            set src [expr {[dict exists $sources $k] ? [dict get $sources $k] : "s"}]
            dict set want gate [dict get $gates $k]
            dict set want sd [lsort [list [dict get $names $k] $src]]
        } else {
            set net [expr {[dict exists $dummies $k] ? [dict get $dummies $k] : [lindex $dummies 1]}]
            dict set want gate $net
            dict set want sd [list $net $net]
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
    return $bad
}

# finger count of each letter
proc tlib::counts {devs {names {A da B db}}} {
    set n [dict create]
    foreach h [concat [dict keys $names] D ?] { dict set n $h 0 }
    foreach d $devs { dict incr n [kind $d $names] }
    return $n
}

# Call cirpave::CMD on an empty cell CELL with the parameters GOOD changed by CHANGE
# (a value "-" drops the parameter). Returns "message | empty-or-what-was-drawn".
proc tlib::refused {cmd cell good change} {
    load $cell
    set p [dict merge $good $change]
    dict for {k v} $change { if {$v eq "-"} { dict unset p $k } }
    if {![catch {cirpave::$cmd name $cell {*}$p} msg]} { set msg "not refused" }
    return "$msg | [empty $cell]"
}

# "empty", or what CELL holds
proc tlib::empty {cell} {
    load $cell
    select top cell
    set bb [box values]
    box values -1000000 -1000000 1000000 1000000
    select area
    set w [what -list]
    select clear
    if {$bb eq {0 0 1 1} && $w eq {{} {} {}}} { return empty }
    return "holds bbox {$bb}: $w"
}

# The saved cell: rects (layer to {x1 y1 x2 y2} in internal units), labels ({text
# layer x1 y1 x2 y2 port-index port-use} each) and unit (um an internal unit).
proc tlib::mag {cell} {
    load $cell
    file delete -force $cell.mag
    save $cell
    set f [open $cell.mag]
    set lines [split [read $f] \n]
    close $f
    set rects [dict create]
    set labels {}
    set unit ""
    set layer ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            # Magic's lambda on sky130A is 0.01 um.
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {$layer ne "labels" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        } elseif {[string match "rlabel *" $line]} {
            # rlabel layer x1 y1 x2 y2 position text
            lassign [split $line] _ ll x1 y1 x2 y2 _
            lappend labels [list [lindex [split $line] end] $ll $x1 $y1 $x2 $y2 {} {}]
        } elseif {[string match "flabel *" $line]} {
            # flabel layer sticky x1 y1 x2 y2 position font size rotation xoff yoff text
            lassign [split $line] _ ll _ x1 y1 x2 y2 _
            lappend labels [list [lindex [split $line] end] $ll $x1 $y1 $x2 $y2 {} {}]
        } elseif {[regexp {^port (\d+) \S+ (\S+)} $line -> idx use]} {
            lset labels end 6 $idx
            lset labels end 7 $use
        }
    }
    if {$unit eq ""} {
        # Magic leaves the magscale line out when every coordinate is a whole lambda.
        if {[lindex $lines 0] ne "magic"} { error "$cell.mag is not a Magic file" }
        set unit 0.01
    }
    return [dict create rects $rects labels $labels unit $unit]
}

# Area of a union of rectangles. They overlap: a contact in a .mag file also lies
# under the paint of the planes it joins.
proc tlib::area {rects} {
    set ys {}
    foreach r $rects { lappend ys [lindex $r 1] [lindex $r 3] }
    set ys [lsort -integer -unique $ys]
    set area 0
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set iv {}
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            if {$y1 <= $ya && $y2 >= $yb} { lappend iv [list $x1 $x2] }
        }
        set len 0
        set end ""
        foreach i [lsort -integer -index 0 $iv] {
            lassign $i a b
            if {$end eq "" || $a > $end} {
                incr len [expr {$b - $a}]
                set end $b
            } elseif {$b > $end} {
                incr len [expr {$b - $end}]
                set end $b
            }
        }
        incr area [expr {$len * ($yb - $ya)}]
    }
    return $area
}

# tap, n-well and sorted labels of a saved cell
proc tlib::layers {cell} {
    set m [mag $cell]
    list [expr {[dict exists $m rects mvpsubdiff] || [dict exists $m rects mvnsubdiff]}] \
         [dict exists $m rects nwell] [lsort [lmap lab [dict get $m labels] { lindex $lab 0 }]]
}

# "closed" when LAYERS fill the ring between the boxes IN and OUT exactly
proc tlib::ringfill {m layers in out} {
    lassign $in a b c d
    lassign $out A B C D
    set all {}
    foreach layer $layers {
        if {![dict exists $m rects $layer]} { continue }
        foreach r [dict get $m rects $layer] {
            lassign $r x1 y1 x2 y2
            if {$x1 < $A || $y1 < $B || $x2 > $C || $y2 > $D} { return "$layer {$r} outside the ring" }
            if {$x1 < $c && $x2 > $a && $y1 < $d && $y2 > $b} { return "$layer {$r} in the hole" }
            lappend all $r
        }
    }
    set area [area $all]
    set want [expr {($C - $A) * ($D - $B) - ($c - $a) * ($d - $b)}]
    if {$area != $want} { return "covers $area of $want square units" }
    return closed
}

# Extract CELL as LVS sees it (style ngspice(), ext2spice in lvs mode) into CELL.spice
# and return its device lines, each {name nets model params}, nets and params as
# lists. With flat 1 the devices of subcells are listed in CELL's subcircuit. The
# style is set back to ngspice(si) for tlib::extract, and ext2spice to lvs mode.
proc tlib::netlist {cell {flat 0}} {
    file delete -force $cell.ext $cell.spice
    load $cell
    magic::extract style ngspice()
    magic::extract all
    magic::ext2spice lvs
    if {$flat} {
        magic::ext2spice hierarchy off
        magic::ext2spice subcircuit top on
    }
    magic::ext2spice -o $cell.spice $cell
    magic::ext2spice lvs
    magic::ext2spice subcircuit top auto
    magic::extract style ngspice(si)
    variable style ngspice(si)
    if {![file exists $cell.spice]} { error "ext2spice wrote no $cell.spice" }
    set f [open $cell.spice]
    set lines [split [read $f] \n]
    close $f
    set out {}
    foreach line $lines {
        if {![regexp {^X\S*} $line]} { continue }
        set words [split [string trim $line]]
        set params [lsearch -all -inline -glob $words *=*]
        set rest [lsearch -all -inline -not -glob $words *=*]
        lappend out [list [lindex $rest 0] [lrange $rest 1 end-1] [lindex $rest end] $params]
    }
    return $out
}

# port labels of the saved cell in port order
proc tlib::ports {cell} {
    set labels [lsearch -all -inline -exact -not -index 6 [dict get [mag $cell] labels] {}]
    lmap lab [lsort -integer -index 6 $labels] { lindex $lab 0 }
}

# What a command's result R says of CELL against the drawn cell: ports returned, port
# labels, the .subckt line's ports, the device lines' bodies (the net before the model)
# and the bodies Magic extracts, each body once.
proc tlib::interface {r cell} {
    set lines [split [string trim [dict get $r spice]] \n]
    set bodies {}
    foreach line [lrange $lines 1 end-1] {
        set m [lsearch -glob $line sky130_fd_pr__*]
        if {$m > 0} { lappend bodies [lindex $line $m-1] }
    }
    set extracted [lsort -unique [lmap d [netlist $cell] { lindex $d 1 end }]]
    list [dict get $r ports] [ports $cell] [lrange [lindex $lines 0] 2 end] [lsort -unique $bodies] $extracted
}
