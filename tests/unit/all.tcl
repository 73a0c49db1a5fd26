# Runs every tcltest file in tests/unit and ends with one line 'N passed, N failed'.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $here -tmpdir [file join [file dirname [file dirname $here]] build test-tmp] \
    -singleproc 1 {*}$argv
file mkdir [::tcltest::configure -tmpdir]
set ::tcltest::failed_total 0
proc ::tcltest::cleanupTestsHook {} {}
runAllTests
