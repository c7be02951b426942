# Bad parameters are refused with an error that names the parameter and its value,
# and nothing is drawn: each case first opens its own empty cell t_rf_* (the edit
# cell during the call, and the name the call asks for) and checks it is still empty
# after the refusal (no paint, no label, no subcell). Run: diffpair and require_kit.

# A good pair the cases alter one parameter of.
set good {device nfet_g5v0d10v5 w 2 l 0.5 pattern {AA BB BB AA} dummies 1}

# Call diffpair with the good parameters changed by CHANGE (a dict; a value "-" drops
# the parameter); return "message | empty-or-what-was-drawn".
proc refused {cell change} {
    load $cell
    set p [dict merge $::good $change]
    dict for {k v} $change { if {$v eq "-"} { dict unset p $k } }
    if {![catch {cirpave::diffpair name $cell {*}$p} msg]} { set msg "not refused" }
    return "$msg | [tlib::empty $cell]"
}

# id change expected-message (glob)
foreach {id change want} {
    l-short    {l 0.3}                       {*l 0.3 is below 0.5 um*}
    l-short2   {l 0.35}                      {*l 0.35 is below 0.5 um*}
    w-nan      {w abc}                       {*w abc is not a number*}
    w-rails    {w 1}                         {*w 1* is below 1.2 um*}
    odd-3      {pattern {AAA BB}}            {*pattern token AAA has an odd finger count*}
    odd-1      {pattern {A B}}               {*pattern token A has an odd finger count*}
    device     {device nfet_01v8}            {*unknown device nfet_01v8*}
    letter     {pattern {AC}}                {*pattern letter C is unknown*}
    halves     {pattern {AA BB AA}}          {*pattern {AA BB AA}*halves must be equal*}
    dummynet   {dummynet vss}                {*dummynet vss is not the shared source net s*}
    dummies    {dummies -1}                  {*dummies -1 is not a count*}
    guard-n    {guard ntap}                  {*guard ntap does not suit nfet_g5v0d10v5*}
    guard-p    {device pfet_g5v0d10v5 guard ptap} {*guard ptap does not suit pfet_g5v0d10v5*}
    guard-x    {guard xtap}                  {*guard xtap is unknown*}
    unknown    {fingers 4}                   {*unknown parameter fingers*}
    missing    {pattern -}                   {*parameter pattern is required*}
} {
    test refuse-$id "diffpair refuses [list $change], draws nothing" \
        -body [list refused t_rf_$id $change] -match glob -result "$want | empty"
}

test refuse-kit-nokit "require_kit refuses the kit nokit" -body {
    list [catch {cirpave::require_kit nokit} msg] $msg
} -result {1 {cirpave: kit nokit is not supported (only sky130A)}}

test refuse-kit-sky130A "require_kit accepts sky130A, by name and as Magic's tech" -body {
    list [cirpave::require_kit sky130A] [cirpave::require_kit]
} -result {sky130A sky130A}
