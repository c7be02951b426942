test multiplied-fet "a merged fet gets mult = m" -body {
    cirpave::multiplied "X0 s gb db vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1 M=4"
} -result "X0 s gb db vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1 M=4 mult=4"

test multiplied-pnp "a merged pnp gets mult = m" -body {
    cirpave::multiplied "X3 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68 M=8"
} -result "X3 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68 M=8 mult=8"

test multiplied-single "a line without M stays as it is" -body {
    cirpave::multiplied "X30 mid2 n2 vss sky130_fd_pr__res_xhigh_po_5p73 l=80"
} -result "X30 mid2 n2 vss sky130_fd_pr__res_xhigh_po_5p73 l=80"

test multiplied-resistor "a merged resistor is refused" -body {
    cirpave::multiplied "X30 mid2 n2 vss sky130_fd_pr__res_xhigh_po_5p73 l=80 M=2"
} -returnCodes error -result "2 parallel sky130_fd_pr__res_xhigh_po_5p73 merged into one instance"

test multiplied-garbled "an M that is not a count is refused" -body {
    cirpave::multiplied "X0 s g d vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 M=x"
} -returnCodes error -match glob -result "unread merged instance: *"

# the tool in a new Magic, on a layout saved to a folder of its own
proc merged_run {dir cell} {
    set root [tlib::pdkroot]
    set rc [file join $root sky130A libs.tech magic sky130A.magicrc]
    set tool [file normalize [file join $::tlib_here .. .. tools extract.tcl]]
    set ::env(CIRPAVE_CELL) $cell
    set ::env(CIRPAVE_NETLIST) [file join $dir $cell.spice]
    set ::env(CIRPAVE_WORK) [file join $dir work]
    set ::env(CIRPAVE_MAG) [file join $dir lay]
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $tool 2>@1} log]
    foreach v {CELL NETLIST WORK MAG} { unset ::env(CIRPAVE_$v) }
    if {$failed} { return [list failed [lsearch -inline -glob [split $log \n] "extract:*"]] }
    set f [open [file join $dir $cell.spice]]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt} $line]} { lappend out $line }
        if {[regexp {^X\S+ (.*) sky130_fd_pr__\S+ .*(M=\d+ mult=\d+)$} $line -> nets m]} {
            lappend out [list $nets $m]
        }
    }
    lsort $out
}

test merged-pair "a pair of four fingers a half: one instance a half, one for the dummies" -body {
    set dir [file join [pwd] merged_pair]
    file delete -force $dir
    file mkdir [file join $dir lay]
    cirpave::diffpair name mg_dp device nfet_g5v0d10v5 w 4 l 1 pattern {AA BB BB AA} dummies 1
    save [file join $dir lay mg_dp]
    merged_run $dir mg_dp
} -result [list ".subckt mg_dp da db ga gb s vss" {{s ga da vss} {M=4 mult=4}} \
              {{s gb db vss} {M=4 mult=4}} {{s s s vss} {M=2 mult=2}}]

test merged-missing "a layout that is not there fails the run" -body {
    set dir [file join [pwd] merged_missing]
    file delete -force $dir
    file mkdir [file join $dir lay]
    merged_run $dir nokit_cell
} -match glob -result {failed {extract: no layout */nokit_cell.mag}}

test ordered-caps "capacitors in either order come out alike, other lines in place" -body {
    set a [cirpave::ordered {{.subckt x a b} {X0 a b} {C0 b a 1f} {C1 a c 2f} {.ends}}]
    set b [cirpave::ordered {{.subckt x a b} {X0 a b} {C0 c a 2f} {C1 a b 1f} {.ends}}]
    list [expr {$a eq $b}] $a
} -result {1 {{.subckt x a b} {X0 a b} {C0 a b 1f} {C1 a c 2f} .ends}}

test ordered-floating "Magic's note on a floating net stays with its capacitor" -body {
    cirpave::ordered {{C7 mid1 vss 6.36354f $ **FLOATING} {C8 a b 1f}}
} -result {{C0 a b 1f} {C1 mid1 vss 6.36354f $ **FLOATING}}

test ordered-garbled "a capacitor line that cannot be read is refused" -body {
    cirpave::ordered {{C0 a b} {X0 a b}}
} -returnCodes error -result "unread capacitor: C0 a b"
