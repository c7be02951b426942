# the folder as make draws it into build/mag

set folder_mag [file normalize [file join $::tlib_here .. .. build mag folder.mag]]
set folder_spice [file normalize [file join $::tlib_here .. .. blocks folder folder.spice]]

# Loads the built block. Magic would make an empty cell of a missing file, so a missing
# one is an error.
proc folder_load {} {
    if {![file exists $::folder_mag]} { error "no $::folder_mag: make blocks draws it" }
    load [file rootname $::folder_mag]
    if {[cellname list self] ne "folder"} { error "loaded [cellname list self], not folder" }
}

# The ports of the subcircuit line, and the fingers of each kind of device line: the
# model with w and l of a transistor or l of a resistor, m counting.
proc folder_schematic {file} {
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    set ports ""
    set kinds [dict create]
    foreach line $lines {
        if {[regexp {^\.subckt\s+folder\s+(.*)$} $line -> p]} { set ports [string trim $p]; continue }
        if {![string match X* $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        set model [lindex [lsearch -all -inline -not -glob $words *=*] end]
        set key [list $model]
        set m 1
        foreach p [lsearch -all -inline -glob $words *=*] {
            lassign [split $p =] k v
            if {$k eq "m"} { set m $v } elseif {$k in {w l}} { lappend key $k=[format %g $v] }
        }
        dict incr kinds $key $m
    }
    if {$ports eq ""} { error "$file has no .subckt folder line" }
    return [list $ports $kinds]
}

# Fingers of each kind among extracted devices {name nets model params}, as
# folder_schematic counts them. Shorted devices (a transistor with drain, gate and
# source on one net, a resistor with both heads on one) are counted as shorted.
proc folder_kinds {devs} {
    set kinds [dict create]
    foreach d $devs {
        lassign $d name nets model params
        set ends [lrange $nets 0 [expr {[string match *res_* $model] ? 1 : 2}]]
        if {[llength [lsort -unique $ends]] == 1} { dict incr kinds shorted; continue }
        set key [list $model]
        foreach p $params {
            lassign [split $p =] k v
            if {$k in {w l}} { lappend key $k=[format %g $v] }
        }
        dict incr kinds $key
    }
    return $kinds
}

proc folder_sorted {kinds} {
    set out {}
    foreach k [lsort [dict keys $kinds]] { lappend out $k [dict get $kinds $k] }
    return $out
}

test folder-ports "the block's ports are those of the schematic's subcircuit line, in its order" -body {
    folder_load
    list [cirpave::portnames] [lindex [folder_schematic $folder_spice] 0]
} -result [list {vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3} \
               {vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3}]

# Each port's layer and the edge of the block's bounding box its label touches.
test folder-port-edges "every port is labelled on metal at an edge of the block" -body {
    folder_load
    select top cell
    lassign [box values] X1 Y1 X2 Y2
    set out {}
    foreach name [cirpave::portnames] {
        set hit [lsearch -all -inline -exact -index 0 [cirpave::labels] $name]
        if {[llength $hit] != 1} { lappend out "$name [llength $hit] labels"; continue }
        lassign [lindex $hit 0] _ layer x1 y1 x2 y2
        set edges {}
        foreach {edge on} [list left [expr {$x1 == $X1}] bottom [expr {$y1 == $Y1}] \
                                right [expr {$x2 == $X2}] top [expr {$y2 == $Y2}]] {
            if {$on} { lappend edges $edge }
        }
        lappend out "$name $layer [join $edges +]"
    }
    set out
} -result {{vdd metal3 bottom} {vss metal1 left} {vin metal4 left} {vr1 metal3 bottom} {vr2 metal3 bottom} {vr3 metal3 bottom} {outp metal3 right} {outn metal3 right} {ibias metal3 top} {ip1 metal3 bottom} {in1 metal3 bottom} {ip2 metal3 bottom} {in2 metal3 bottom} {ip3 metal3 bottom} {in3 metal3 bottom}}

# The extraction files go to the test folder, not to build/mag beside the block. Besides
# the schematic's fingers, 5 split pairs of 3 strips with a dummy at each strip end, 3
# tails and a sink with a dummy at each row end, and the load's 2 dummy units are shorted.
test folder-devices "Magic extracts the schematic's fingers of each kind, and 40 shorted dummies" -body {
    folder_load
    extract path [pwd]
    set got [folder_kinds [tlib::netlist folder 1]]
    set want [lindex [folder_schematic $folder_spice] 1]
    dict set want shorted [expr {5 * 3 * 2 + 4 * 2 + 2}]
    list [folder_sorted $got] [folder_sorted $want]
} -result [lrepeat 2 {shorted 40 {sky130_fd_pr__nfet_g5v0d10v5 w=24 l=12} 26 {sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5} 8 {sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1} 8 {sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5} 32 {sky130_fd_pr__res_xhigh_po_5p73 l=18.5} 2 {sky130_fd_pr__res_xhigh_po_5p73 l=4.9} 3}]

test folder-kinds-control "a finger left out, a size changed and a dummy are told apart" -body {
    set devs {
        {X1 {a g b vss} sky130_fd_pr__nfet_g5v0d10v5 {w=5 l=0.5}}
        {X2 {a g b vss} sky130_fd_pr__nfet_g5v0d10v5 {w=5.0 l=0.50}}
        {X3 {b b b vss} sky130_fd_pr__nfet_g5v0d10v5 {w=5 l=0.5}}
        {X4 {a g b vss} sky130_fd_pr__nfet_g5v0d10v5 {w=4 l=0.5}}
        {X5 {a b vss} sky130_fd_pr__res_xhigh_po_5p73 {l=4.5}}
        {X6 {vss vss vss} sky130_fd_pr__res_xhigh_po_5p73 {l=28}}
    }
    folder_sorted [folder_kinds $devs]
} -result {shorted 2 {sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5} 1 {sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5} 2 {sky130_fd_pr__res_xhigh_po_5p73 l=4.5} 1}

test folder-schematic-control "m counts, and a file without the subcircuit line is an error" -body {
    set f [open folder_control.spice w]
    puts $f ".subckt folder a b\nXA a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=12 m=2\nXR a b vss sky130_fd_pr__res_xhigh_po_5p73 l=28\n.ends"
    close $f
    set good [folder_schematic folder_control.spice]
    set f [open folder_control.spice w]
    puts $f ".subckt other a b\n.ends"
    close $f
    list $good [catch {folder_schematic folder_control.spice} msg] $msg
} -result {{{a b} {{sky130_fd_pr__nfet_g5v0d10v5 w=24 l=12} 2 {sky130_fd_pr__res_xhigh_po_5p73 l=28} 1}} 1 {folder_control.spice has no .subckt folder line}}

# Placed instances of a .mag file by name: the orientation a b d e of the transform line
# and the box in the parent, in um. A use without its transform or box line, or a file
# with no use, is an error.
proc folder_uses {file} {
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    set uses [dict create]
    set name ""
    foreach line $lines {
        if {[regexp {^use\s+\S+\s+(\S+)$} $line -> next]} {
            if {$name ne ""} { error "use $name has no transform and box" }
            set name $next
            set t ""
            continue
        }
        if {$name eq ""} { continue }
        if {[regexp {^transform\s+(-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
            set t [list $a $b $c $d $e $f]
        } elseif {[regexp {^box\s+(-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$t eq ""} { error "use $name has no transform before its box" }
            lassign $t a b c d e f
            set xs {}
            set ys {}
            foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
                lappend xs [expr {$a * $x + $b * $y + $c}]
                lappend ys [expr {$d * $x + $e * $y + $f}]
            }
            set box [lmap v [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] { expr {$v * 5 / 1000.0} }]
            dict set uses $name [list $a $b $d $e {*}$box]
            set name ""
        }
    }
    if {$name ne ""} { error "use $name has no transform and box" }
    if {![dict size $uses]} { error "$file places no instance" }
    return $uses
}

# The pairs stand in one row at one orientation, 3 um apart ring to ring, and each tail
# in a row that no pair or other tail shares.
test folder-placement "the pairs stand side by side at one orientation, the tails in rows of their own" -body {
    set u [folder_uses $folder_mag]
    set orients [lmap p {pair1 pair2 pair3} { lrange [dict get $u $p] 0 3 }]
    set bottoms [lsort -unique [lmap p {pair1 pair2 pair3} { lindex [dict get $u $p] 5 }]]
    set gaps [lmap {a b} {pair1 pair2 pair2 pair3} {
        format %.3f [expr {[lindex [dict get $u $b] 4] - [lindex [dict get $u $a] 6]}]
    }]
    set shared {}
    foreach t {tail1 tail2 tail3} {
        lassign [lrange [dict get $u $t] 5 7] ty1 _ ty2
        foreach o {pair1 pair2 pair3 tail1 tail2 tail3} {
            if {$o eq $t} { continue }
            lassign [lrange [dict get $u $o] 5 7] oy1 _ oy2
            if {$oy1 < $ty2 && $oy2 > $ty1} { lappend shared "$t $o" }
        }
    }
    list $orients [llength $bottoms] $gaps $shared
} -result {{{1 0 0 1} {1 0 0 1} {1 0 0 1}} 1 {3.000 3.000} {}}

test folder-uses-control "uses read with their orientation and box; a use without a transform or box, and a file without uses, are errors" -body {
    set f [open folder_uses.mag w]
    puts $f "magic\nuse cell_a  a1\ntimestamp 1\ntransform -1 0 200 0 1 100\nbox 0 0 100 40\nuse cell_a  a2\ntimestamp 1\nbox 0 0 100 40"
    close $f
    set bad [list [catch {folder_uses folder_uses.mag} msg] $msg]
    set f [open folder_uses.mag w]
    puts $f "magic\nuse cell_a  a1\ntimestamp 1\ntransform -1 0 200 0 1 100\nbox 0 0 100 40\nuse cell_b  b1\ntransform 1 0 0 0 -1 0\nbox 0 0 20 20"
    close $f
    set good [folder_uses folder_uses.mag]
    set f [open folder_uses.mag w]
    puts $f "magic\nuse cell_a  a1\ntimestamp 1"
    close $f
    set cut [list [catch {folder_uses folder_uses.mag} msg] $msg]
    set f [open folder_uses.mag w]
    puts $f "magic\ntech sky130A"
    close $f
    list $good $bad $cut [catch {folder_uses folder_uses.mag} msg] $msg
} -result {{a1 {-1 0 0 1 0.5 0.5 1.0 0.7} b1 {1 0 0 -1 0.0 -0.1 0.1 0.0}} {1 {use a2 has no transform before its box}} {1 {use a1 has no transform and box}} 1 {folder_uses.mag places no instance}}
