# model name of one unit of each width

foreach {w l} {0.35 2 0.69 2 1.41 3 2.85 4 5.73 8} {
    set cell t_ru_[string map {. p} $w]
    set model sky130_fd_pr__res_xhigh_po_[string map {. p} $w]
    test res-model-$cell "unit w $w l $l extracts as $model with l $l (design review D2)" -body {
        cirpave::resistor name $cell w $w l $l
        tlib::netlist $cell
    } -result [list [list X0 {a b vss} $model l=$l]]
}

# The read-back must tell the layers apart: a body of xhrpoly is a res_high_po.
proc xhrpoly_unit {cell w l} {
    cirpave::resistor name $cell w $w l $l
    load $cell
    cirpave::setbox 0 $cirpave::RES(head) $w [expr {$cirpave::RES(head) + $l - 2 * $cirpave::RES(head_in)}]
    paint xhrpoly
}
test res-model-control "a body painted xhrpoly extracts as res_high_po" -body {
    xhrpoly_unit t_ru_xhr 5.73 8
    lindex [tlib::netlist t_ru_xhr] 0 2
} -result sky130_fd_pr__res_high_po_5p73

# resistance of a unit against a hand calculation

# The kit's res_xhigh_po model at tt and 25 C, at a small voltage: 2000 ohm/sq over
# the effective length and width, and a head of 188.2 ohm um / (weff + 1.41 um) at
# each end. Below w 0.69 the effective width loses 0.0672 um per um under 0.69.
proc hand_ohm {w l} {
    set weff [expr {$w - 0.056 - 0.0672 * max(0.69 - $w, 0.0)}]
    set leff [expr {$l - 0.0592}]
    return [expr {2000.0 * $leff / $weff + 2 * 188.2 / ($weff + 1.41)}]
}

# Simulate units (cells with ports a b vss) at 0.1 V in one ngspice run, the kit's
# models at tt, 25 C; return the resistance of each, by cell name.
proc simulate_ohm {cells} {
    set pdk [tlib::pdkroot]
    set deck "* cirpave unit resistance\n.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n"
    set control ".control\nop\n"
    foreach cell $cells {
        tlib::netlist $cell
        append deck ".include $cell.spice\nX$cell n$cell 0 0 $cell\nV$cell n$cell 0 0.1\n"
        append control "let r = 0.1 / abs(i(v$cell))\necho r_$cell = \$&r\n"
    }
    set f [open res_value.sp w]
    puts $f "$deck$control.endc\n.end"
    close $f
    # one thread, and the kit's parameter syntax, as signoff runs ngspice
    set f [open .spiceinit w]
    puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $f
    catch {exec ngspice -b res_value.sp 2>@1} log
    return [ohm_values $log $cells]
}

# r_CELL of each cell from an ngspice log; a missing or unreadable value is an error
proc ohm_values {log cells} {
    set out {}
    foreach cell $cells {
        # Tcl reads nan and inf as doubles, so the value is matched as a plain number
        if {![regexp -line "^r_$cell = (\\d+(?:\\.\\d*)?(?:\[eE\]\[-+\]?\\d+)?)$" $log -> r] || $r <= 0} {
            error "ngspice printed no r_$cell: [string range $log end-400 end]"
        }
        dict set out $cell $r
    }
    return $out
}

# ok when the simulated value lies within 2% of the hand calculation
proc against_hand {sim w l} {
    set hand [hand_ohm $w $l]
    if {abs($sim / $hand - 1.0) < 0.02} { return ok }
    return [format "%.1f ohm simulated, %.1f by hand" $sim $hand]
}

test res-value "two units within 2% of the hand calculation; a body of xhrpoly is not" -body {
    cirpave::resistor name t_rv_wide w 5.73 l 8
    cirpave::resistor name t_rv_narrow w 0.35 l 4
    xhrpoly_unit t_rv_xhr 5.73 8
    set r [simulate_ohm {t_rv_wide t_rv_narrow t_rv_xhr}]
    list [against_hand [dict get $r t_rv_wide] 5.73 8] [against_hand [dict get $r t_rv_narrow] 0.35 4] \
        [string match ok [against_hand [dict get $r t_rv_xhr] 5.73 8]]
} -result {ok ok 0}

test res-value-limit "2% either side of the hand calculation, just inside and just past" -body {
    set hand [hand_ohm 5.73 8]
    lmap f {0.979 0.981 1.019 1.021} { string match ok [against_hand [expr {$hand * $f}] 5.73 8] }
} -result {0 1 1 0}

test res-value-log "a log without a value, or with nan, is an error" -body {
    list [catch {ohm_values "r_a = 2852.1\n" {a b}} msg] [string match "*no r_b*" $msg] \
         [catch {ohm_values "r_a = nan\n" {a}}] [catch {ohm_values "r_a = 0\n" {a}}] [ohm_values "r_a = 2852.1\nr_b = 29290.6\n" {a b}]
} -result {1 1 1 1 {a 2852.1 b 29290.6}}

test res-value-hand "the hand calculation itself, w 5.73 l 8 and w 0.35 l 4" -body {
    list [format %.0f [hand_ohm 5.73 8]] [format %.0f [hand_ohm 0.35 4]]
} -result {2852 29291}

# rows read back

# Units of an extracted row, left to right: D for a dummy (both heads on vss),
# else the pair of head nets; with the model and l of each.
proc row_units {devs} {
    set out {}
    foreach d [lsort -real -index 1 [lmap d $devs { list $d [dict get $d x] }]] {
        set d [lindex $d 0]
        set sd [lsort [dict get $d sd]]
        set what [expr {$sd eq {vss vss} ? "D" : $sd}]
        lappend out [list $what [dict get $d model] [format %.3f [dict get $d l]]]
    }
    return $out
}

# the expected read-back: k dummies, units a1 b1 ... an bn, k dummies
proc row_expected {w l n k} {
    set model sky130_fd_pr__res_xhigh_po_[string map {. p} $w]
    # .ext gives the drawn body, 0.16 um shorter than l
    set body [format %.3f [expr {$l - 0.16}]]
    set out [lrepeat $k [list D $model $body]]
    for {set i 1} {$i <= $n} {incr i} { lappend out [list [list a$i b$i] $model $body] }
    return [concat $out [lrepeat $k [list D $model $body]]]
}

foreach {cell w l n k} {
    t_rr_a 5.73 8  4 1
    t_rr_b 0.69 3  3 2
    t_rr_c 1.41 10 1 1
} {
    test res-row-$cell "row of $n units w $w l $l with $k dummies at each end: order, nets, sizes" -body {
        cirpave::resrow name $cell w $w l $l n $n dummies $k
        row_units [tlib::extract $cell]
    } -result [row_expected $w $l $n $k]
}

test res-row-ports "a row's ports and returned spice" -body {
    set r [cirpave::resrow name t_rr_ports w 1.41 l 3 n 2 dummies 1]
    list [dict get $r ports] [dict get $r spice]
} -result [list {a1 b1 a2 b2 vss} ".subckt t_rr_ports a1 b1 a2 b2 vss
XR1 a1 b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.0
XR2 a2 b2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.0
.ends
"]

# guard none: no tap; a row's dummies still tie to a vss port, a lone unit has none
test res-guard-none-unit "unit with guard none: no tap, ports a b" -body {
    set r [cirpave::resistor name t_rn_unit w 0.69 l 2 guard none]
    list [tlib::layers t_rn_unit] [dict get $r ports]
} -result {{0 0 {a b}} {a b}}
test res-guard-none-row "row with guard none: no tap, dummies on one vss port" -body {
    set r [cirpave::resrow name t_rn_row w 0.69 l 2 n 2 dummies 2 guard none]
    list [tlib::layers t_rn_row] [dict get $r ports] [row_units [tlib::extract t_rn_row]]
} -result [list {0 0 {a1 a2 b1 b2 vss}} {a1 b1 a2 b2 vss} [row_expected 0.69 2 2 2]]
test res-guard-none-nodummy "row with guard none and no dummies has no vss port" -body {
    dict get [cirpave::resrow name t_rn_bare w 0.69 l 2 n 2 dummies 0 guard none] ports
} -result {a1 b1 a2 b2}

# Ports as returned, as labelled and on the subcircuit line, for each guard and dummy
# count. The body is on vss with a ring. Without one Magic extracts the substrate,
# VSUBS, which the subcircuit keeps on the inner net vsub.
foreach {cell command args ports} {
    t_rp_u_p   resistor {guard ptap}                {a b vss}
    t_rp_u_n   resistor {guard none}                {a b}
    t_rp_1_0_p resrow   {n 1 dummies 0 guard ptap}  {a1 b1 vss}
    t_rp_1_1_p resrow   {n 1 dummies 1 guard ptap}  {a1 b1 vss}
    t_rp_1_2_p resrow   {n 1 dummies 2 guard ptap}  {a1 b1 vss}
    t_rp_1_0_n resrow   {n 1 dummies 0 guard none}  {a1 b1}
    t_rp_1_1_n resrow   {n 1 dummies 1 guard none}  {a1 b1 vss}
    t_rp_1_2_n resrow   {n 1 dummies 2 guard none}  {a1 b1 vss}
    t_rp_2_0_p resrow   {n 2 dummies 0 guard ptap}  {a1 b1 a2 b2 vss}
    t_rp_2_1_p resrow   {n 2 dummies 1 guard ptap}  {a1 b1 a2 b2 vss}
    t_rp_2_2_p resrow   {n 2 dummies 2 guard ptap}  {a1 b1 a2 b2 vss}
    t_rp_2_0_n resrow   {n 2 dummies 0 guard none}  {a1 b1 a2 b2}
    t_rp_2_1_n resrow   {n 2 dummies 1 guard none}  {a1 b1 a2 b2 vss}
    t_rp_2_2_n resrow   {n 2 dummies 2 guard none}  {a1 b1 a2 b2 vss}
} {
    set body [expr {[string match *guard\ none* $args] ? {vsub VSUBS} : {vss vss}}]
    test res-ports-$cell "$command [list $args]: ports {$ports} returned, labelled and on the .subckt line; body [lindex $body 0]" -body {
        tlib::interface [cirpave::$command name $cell w 0.35 l 0.51 {*}$args] $cell
    } -result [list $ports $ports $ports {*}$body]
}

# the shortest unit is clean in Magic's full rules; l 0.5 is refused below

test res-lmin-drc "unit of l 0.51 has no error in Magic's full rules" -body {
    cirpave::resistor name t_ru_lmin w 0.35 l 0.51
    load t_ru_lmin
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    drc listall why
} -result {}

# refusals: nothing drawn in the cell named

set res_good {resistor {w 1.41 l 3} resrow {w 1.41 l 3 n 2 dummies 1}}
foreach {id command change want} {
    w-width    resistor {w 0.5}      {*w 0.5 is not a width of res_xhigh_po*}
    w-near     resistor {w 0.34}     {*w 0.34 is not a width of res_xhigh_po*}
    w-nan      resistor {w wide}     {*w wide is not a number*}
    l-short    resistor {l 0.5}      {*l 0.5 is below 0.51 um*}
    l-nan      resistor {l x}        {*l x is not a number*}
    guard      resistor {guard ntap} {*guard ntap is unknown for res_xhigh_po*}
    unknown    resistor {n 2}        {*unknown parameter n*}
    missing    resistor {w -}        {*parameter w is required*}
    row-w      resrow   {w 6}        {*w 6 is not a width of res_xhigh_po*}
    row-l      resrow   {l 0.45}     {*l 0.45 is below 0.51 um*}
    row-n0     resrow   {n 0}        {*n 0 is not a count of 1 or more*}
    row-nfrac  resrow   {n 2.5}      {*n 2.5 is not a count of 1 or more*}
    row-dummy  resrow   {dummies -1} {*dummies -1 is not a count of 0 or more*}
    row-guard  resrow   {guard xtap} {*guard xtap is unknown for res_xhigh_po*}
    row-miss   resrow   {n -}        {*parameter n is required*}
    l-grid     resistor {l 3.0025}   {*l 3.0025 is not on the 5 nm grid*}
} {
    test res-refuse-$id "$command refuses [list $change], draws nothing" \
        -body [list tlib::refused $command t_rf_res_$id [dict get $res_good $command] $change] \
        -match glob -result "$want | empty"
}
