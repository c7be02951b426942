# name device w l pattern dummies
set splits {
    t_ps_n1a nfet_g5v0d10v5 4    1   {AA BB BB AA}   1
    t_ps_n1b nfet_g5v0d10v5 2    0.5 {AA BB BB AA}   2
    t_ps_n2a nfet_g5v0d10v5 1.64 0.5 {AA BB / BB AA} 1
    t_ps_n2b nfet_g5v0d10v5 4    1   {AA BB BB AA / BB AA AA BB} 2
    t_ps_p1a pfet_g5v0d10v5 4    1   {AA BB BB AA}   1
    t_ps_p1b pfet_g5v0d10v5 2    0.5 {AA BB BB AA}   2
    t_ps_p2a pfet_g5v0d10v5 4    1   {AA BB / BB AA} 2
    t_ps_p2b pfet_g5v0d10v5 2    0.5 {AA BB / BB AA} 1
}
set split_names {A da B db}
set split_dummies {a sa b sb}

# Each run of one half's tokens is a strip: k dummies on its own source (a on sa, b on
# sb), the run's fingers, k dummies.
proc split_expected {pattern k} {
    set out {}
    foreach r [split $pattern /] {
        set row {}
        set runs [regexp -all -inline {(?:AA\s*)+|(?:BB\s*)+} $r]
        foreach run $runs {
            set h [string index $run 0]
            set d [string tolower $h]
            lappend row {*}[lrepeat $k $d] {*}[lrepeat [expr {2 * [llength $run]}] $h] {*}[lrepeat $k $d]
        }
        lappend out $row
    }
    return $out
}

proc split_order {devs} {
    lmap row [tlib::rows $devs] { lmap d $row { tlib::kind $d $::split_names $::split_dummies } }
}

# fingers off the intent, and finger counts
proc split_wiring {devs dev w l pattern} {
    set bad [tlib::wiring $devs $dev $w $l $::split_names {A ga B gb} {A sa B sb} $::split_dummies]
    set n [dict create A 0 B 0]
    foreach d $devs {
        set h [tlib::kind $d $::split_names $::split_dummies]
        if {$h in {A B}} { dict incr n $h }
    }
    # each half has two fingers a token in half the tokens
    set fingers [llength [string map {/ { }} $pattern]]
    if {[dict get $n A] != $fingers || [dict get $n B] != $fingers} {
        lappend bad "A [dict get $n A] and B [dict get $n B] fingers, not $fingers each"
    }
    return $bad
}

# devices with a terminal on sa and one on sb
proc split_joined {devs} {
    set out {}
    foreach d $devs {
        set nets [concat [dict get $d gate] [dict get $d sd]]
        if {"sa" in $nets && "sb" in $nets} {
            lappend out [format "x %.3f y %.3f: %s" [dict get $d x] [dict get $d y] $nets]
        }
    }
    return $out
}

# Finger counts of each strip, read from the gates' spacing: within a strip gates stand
# l + 0.29 um apart, across a break further by one end stripe (0.29 um) and the
# diffusion spacing. Returns the counts of each row and the spacings found.
proc split_strips {devs l} {
    set pitch [expr {$l + 0.29}]
    set counts {}
    set spacings {}
    foreach row [tlib::rows $devs] {
        set n 1
        set c {}
        foreach a [lrange $row 0 end-1] b [lrange $row 1 end] {
            set gap [expr {[dict get $b x] - [dict get $a x]}]
            if {abs($gap - $pitch) < 1e-6} { incr n; continue }
            lappend c $n
            set n 1
            lappend spacings [format %.3f [expr {$gap - $pitch - 0.29}]]
        }
        lappend c $n
        lappend counts $c
    }
    list $counts [lsort -unique $spacings]
}

foreach {name dev w l pattern k} $splits {
    set p [list device $dev w $w l $l pattern $pattern dummies $k source split]
    test split-order-$name "$name: finger order {$pattern}, $k dummies on the strip's own source at each strip end" \
        -body "split_order \[tlib::pair $name $p\]" -result [split_expected $pattern $k]
    test split-wiring-$name "$name: A on da ga sa, B on db gb sb, dummies wholly on sa or sb, model w l body" \
        -body "split_wiring \[tlib::pair $name $p\] $dev $w $l {$pattern}" -result {}
    test split-apart-$name "$name: no device has terminals on both sa and sb" \
        -body "split_joined \[tlib::pair $name $p\]" -result {}
    test split-centroid-$name "$name: gate centroids of A and B less than 0.005 um apart" \
        -body "tlib::offset \[tlib::pair $name $p\] A B" -result ok
    set strips [lmap r [split_expected $pattern $k] {
        lmap run [regexp -all -inline {[aA]+|[bB]+} [join $r ""]] { string length $run }
    }]
    test split-strips-$name "$name: strips of $strips fingers, 0.300 um of diffusion spacing at each break" \
        -body "split_strips \[tlib::pair $name $p\] $l" -result [list $strips 0.300]
}

test split-result "the returned dict: ports with sa and sb, source split, the subcircuit lines" -body {
    set r [cirpave::diffpair name t_ps_dict device pfet_g5v0d10v5 w 2 l 0.5 pattern {AA BB BB AA} source split]
    list [dict get $r ports] [dict get $r source] [lrange [split [dict get $r spice] \n] 0 2]
} -result {{da db ga gb sa sb vdd} split {{.subckt t_ps_dict da db ga gb sa sb vdd} {XA da ga sa vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 m=4} {XB db gb sb vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 m=4}}}

test split-guard-none "split pair with guard none: no tap, no body port" -body {
    set r [cirpave::diffpair name t_ps_none device nfet_g5v0d10v5 w 2 l 0.5 pattern {AA BB BB AA} source split guard none]
    list [tlib::layers t_ps_none] [dict get $r ports]
} -result {{0 0 {da db ga gb sa sb}} {da db ga gb sa sb}}

# The break is the kit's Magic deck's MV diffusion spacing, read from its drc section
# (values in nm).
test split-break-deck "the break, R(mvdiff_sp), is the MV diffusion spacing (diff/tap.15a) of sky130A.tech" -body {
    set root [tlib::pdkroot]
    set f [open [file join $root sky130A libs.tech magic sky130A.tech]]
    set text [read $f]
    close $f
    if {![regexp {spacing alldiffmvnontap,mvvar alldiffmvnontap,mvvar (\d+) touching_ok \\\s*"MV Diffusion spacing < %d \(diff/tap.15a\)"} $text -> nm]} {
        error "sky130A.tech has no MV diffusion spacing rule"
    }
    list $nm [expr {$nm / 1000.0 == $cirpave::R(mvdiff_sp)}]
} -result {300 1}

# DRC catchup in drc(full) leaves a cell that Magic then extracts with no NMOS device,
# so these cells are drawn for DRC alone.
foreach {cell dev w l pattern k} {
    t_ps_drc_n nfet_g5v0d10v5 1.64 0.5 {AA BB BB AA / BB AA AA BB} 1
    t_ps_drc_p pfet_g5v0d10v5 4    1   {AA BB / BB AA}             2
} {
    test split-drc-$cell "$dev split pair w $w {$pattern}: no error in Magic's full rules" -body {
        cirpave::diffpair name $cell device $dev w $w l $l pattern $pattern dummies $k source split
        load $cell
        drc style drc(full)
        select top cell
        drc check
        drc catchup
        drc listall why
    } -result {}
}

# The halves of {AA BB BB AA AA BB}, l 0.5 and one dummy, on four strips of 4, 6, 6
# and 4 fingers (pitch 0.79 um) that start at x 0, 3.75, 9.08 and 14.41 um. A token's
# centre is 1.725 um plus 1.58 um a token into its strip: A at 1.725, 10.805 and
# 12.385 um, B at 5.475, 7.055 and 16.135 um, so A's centroid lies 1.25 um left of B's.
test split-centroid-off "{AA BB BB AA AA BB} split with centroid off: read back, A 1.25 um left of B" -body {
    cirpave::diffpair name t_ps_coff device nfet_g5v0d10v5 w 2 l 0.5 pattern {AA BB BB AA AA BB} source split centroid off
    tlib::offset [tlib::extract t_ps_coff] A B
} -result {A-B dx -1.2500 dy 0.0000 um}

set split_good {device nfet_g5v0d10v5 w 2 l 0.5 pattern {AA BB BB AA} dummies 1 source split}
foreach {id change want} {
    source-x     {source both}                 {*source both is unknown (common or split)*}
    source-empty {source {}}                   {*source  is unknown (common or split)*}
    source-case  {source Split}                {*source Split is unknown (common or split)*}
    w-rails      {w 1.635}                     {*w 1.635 is below 1.64 um, the least that holds the four metal2 rails*}
    w-common     {w 1.2}                       {*w 1.2 is below 1.64 um, the least that holds the four metal2 rails*}
    centroid     {pattern {AA BB BB AA AA BB}} {*pattern {AA BB BB AA AA BB} puts A's centroid (-1.250, 0.000) um from B's*}
    centroid-y   {pattern {AA AA / BB BB}}     {*pattern {AA AA / BB BB} puts A's centroid (0.000, -3.400) um from B's*}
    dummynet     {dummynet sa}                 {*dummynet sa is not the shared source net s*}
    dummies      {dummies -1}                  {*dummies -1 is not a count*}
} {
    test split-refuse-$id "split diffpair refuses [list $change], draws nothing" \
        -body [list tlib::refused diffpair t_rf_split_$id $split_good $change] -match glob -result "$want | empty"
}

test split-least-w "w 1.64, the least for a split source, is drawn" -body {
    dict get [cirpave::diffpair name t_ps_wmin {*}[dict merge $split_good {w 1.64}]] source
} -result split

# Per layer of the saved cell: rectangles and the area of their union in internal
# units, and the labels. The values were read from these cells as drawn at commit
# 64cb9d2, before diffpair took a source. checkpaint is left out: it marks the area
# that DRC has still to check, which depends on the session.
proc fingerprint {cell} {
    set m [tlib::mag $cell]
    set out {}
    dict for {layer rects} [dict get $m rects] {
        if {$layer eq "checkpaint"} { continue }
        lappend out [list $layer [llength $rects] [tlib::area $rects]]
    }
    list [lsort -index 0 $out] [lsort [lmap lab [dict get $m labels] { lrange $lab 0 5 }]]
}

# cell parameters fingerprint
foreach {cell args want} {
    t_pc_one {device nfet_g5v0d10v5 w 4 l 1 pattern {AA BB BB AA} dummies 1}
        {{{locali 380 692220} {metal1 564 942516} {metal2 20 452296} {mvndiff 374 370524} {mvndiffc 121 139876} {mvnmos 10 1600000} {mvpsubdiff 196 547128} {mvpsubdiffcont 120 138720} {poly 50 260440} {polycont 10 11560} {via1 65 29744} {viali 488 302872}} {{da metal2 -20 570 2658 630} {db metal2 -20 170 2658 230} {ga metal1 383 844 2255 910} {gb metal1 899 -110 1739 -44} {s metal2 -20 370 2658 430} {vss metal1 -182 -272 2820 -190}}}
    t_pc_two {device pfet_g5v0d10v5 w 2 l 1 pattern {AA BB / BB AA} dummies 2}
        {{{locali 398 827744} {metal1 578 1270528} {metal2 72 820000} {metal3 42 257784} {mvnsubdiff 230 624392} {mvnsubdiffcont 138 159528} {mvpdiff 342 292752} {mvpdiffc 108 124848} {mvpmos 16 1280000} {nwell 1 6075216} {poly 80 416704} {polycont 16 18496} {via1 122 59488} {via2 28 37632} {viali 490 293624}} {{da metal3 -301 267 -235 1013} {db metal3 2357 67 2423 813} {ga metal3 -429 444 -363 1190} {gb metal3 2485 -110 2551 636} {s metal3 -173 167 -107 913} {vdd metal1 -595 -276 2717 -194}}}
} {
    test split-control-$cell "source common and the default draw {$args} as at commit 64cb9d2" -body {
        cirpave::diffpair name ${cell}_default {*}$args
        cirpave::diffpair name ${cell}_common {*}$args source common
        list [fingerprint ${cell}_default] [fingerprint ${cell}_common]
    } -result [list $want $want]
}
