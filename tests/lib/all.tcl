set ::tlib_here [file dirname [file normalize [info script]]]
lappend auto_path [file normalize [file join $::tlib_here .. .. cirpave]]

if {[catch {package require tcltest 2.5} err]} {
    # No tcltest: write the summary line by hand so that the run reads as failed.
    puts "Test file error: $err"
    puts "all.tcl:\tTotal\t1\tPassed\t0\tSkipped\t0\tFailed\t1"
    quit -noprompt
}

if {[catch {
    namespace import ::tcltest::test
    # .ext and .mag files stay in the work folder for a look after a failure; tcltest's
    # own scratch folder is tmp/, so it does not list them as left behind.
    tcltest::configure -testdir $::tlib_here -tmpdir [file join [pwd] tmp]
    # TESTFLAGS, such as "-file res.test -verbose bpe", pick and show tests
    if {[info exists ::env(TESTFLAGS)]} { tcltest::configure {*}$::env(TESTFLAGS) }

    # A script that failed outside any test shows as one failed test named after it.
    proc ::tlib_failed {what msg} {
        puts "Test file error: $what: $msg"
        test load-[file tail $what] "$what runs without error" -body [list return $msg] -result {}
    }

    test load-cirpave "the library loads" -body { package require cirpave } -result 0.1
    if {[catch {uplevel #0 [list source [file join $::tlib_here readback.tcl]]} msg]} {
        ::tlib_failed readback.tcl $msg
    }
    set files [lsort [glob -nocomplain -directory $::tlib_here *.test]]
    test load-files "test files are found" -body { expr {[llength $files] > 0} } -result 1
    foreach f $files {
        set tail [file tail $f]
        set run 0
        foreach p [tcltest::matchFiles] { if {[string match $p $tail]} { set run 1 } }
        foreach p [tcltest::skipFiles] { if {[string match $p $tail]} { set run 0 } }
        if {!$run} { continue }
        if {[catch {uplevel #0 [list source $f]} msg]} { ::tlib_failed $tail $msg }
    }
} err]} {
    ::tcltest::test load-all "all.tcl runs without error" -body [list return $err] -result {}
}

if {[catch {::tcltest::cleanupTests} err]} {
    puts "Test file error: cleanupTests: $err"
    puts "all.tcl:\tTotal\t1\tPassed\t0\tSkipped\t0\tFailed\t1"
}
quit -noprompt
