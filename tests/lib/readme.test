# README session in a new Magic
proc readme_session {dir drop} {
    set f [open [file join $::tlib_here .. .. README.md]]
    set lines {}
    foreach line [split [read $f] \n] {
        if {[regexp {^    % (.*)$} $line _ cmd]} { lappend lines $cmd }
    }
    close $f
    if {![string match {set cirpave *} [lindex $lines 0]]} { error "README's session does not open with set cirpave" }
    set lines [lreplace $lines 0 0 [list set cirpave [file normalize [file join $::tlib_here .. .. cirpave]]]]
    if {$drop ne ""} { set lines [lsearch -all -inline -not -glob $lines $drop] }
    set dir [file join [pwd] $dir]
    file delete -force $dir
    file mkdir $dir
    set s [open [file join $dir session.tcl] w]
    puts $s [join $lines \n]
    puts $s "quit -noprompt"
    close $s
    set root [tlib::pdkroot]
    set rc [file join $root sky130A libs.tech magic sky130A.magicrc]
    set old [pwd]
    cd $dir
    catch {exec magic -dnull -noconsole -rcfile $rc session.tcl 2>@1} log
    cd $old
    set mag [file join $dir dp1.mag]
    if {![file exists $mag]} { return [list [llength $lines] "no dp1.mag"] }
    set f [open $mag]
    set text [read $f]
    close $f
    list [llength $lines] [regexp {<< mvndiff >>} $text] [regexp {rlabel metal1 [^\n]* ga\n} $text]
}

test readme-session "README's interactive lines load cirpave and draw dp1 in a new Magic" \
    -body {readme_session readme_session ""} -result {5 1 1}

test readme-session-control "the same lines without lappend auto_path draw nothing" \
    -body {readme_session readme_control "lappend auto_path*"} -result {4 {no dp1.mag}}
