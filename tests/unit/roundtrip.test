# Tests of the round trip on the written libraries as they lie in build/ci/lib.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

set libs [glob -nocomplain [file join $::bicorner::root build ci lib *.lib]]
# CI builds the library before the tests, so there a missing library fails instead of skipping
testConstraint lib [expr {[llength $libs] > 0 || ([info exists ::env(CI)] && $::env(CI) ne "")}]

test roundtrip-1 {every written library of build/ci/lib is byte-stable through read and write} -constraints lib -body {
    if {![llength $libs]} { error "no written library in build/ci/lib" }
    set out {}
    foreach path [lsort $libs] {
        set text [bicorner::util::read_file $path]
        lappend out [file tail $path] [expr {[bicorner::liberty::write [bicorner::liberty::read_string $text $path]] eq $text}]
    }
    set out
} -match glob -result {typical.lib 1}

test roundtrip-2 {the hand-written positive-enable latch case with setup_falling and hold_falling} -body {
    set path [file join $::bicorner::root tests cases liberty_small.lib]
    set once [bicorner::liberty::write [bicorner::liberty::read_file $path]]
    set twice [bicorner::liberty::write [bicorner::liberty::read_string $once again]]
    list [expr {$once eq $twice}] [regexp {timing_type : "?setup_falling"?} $once] [regexp {timing_type : "?hold_falling"?} $once]
} -result {1 1 1}

cleanupTests
