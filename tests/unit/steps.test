# Tests of the front end bin/bicorner (tcl/steps.tcl), run as its own process.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::steps_test {}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set tmp [file join [::tcltest::configure -tmpdir] steps.[pid]]
file mkdir $tmp
testConstraint kit [expr {[info exists ::env(PDK_ROOT)]
    && [file isdirectory [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]]}]
testConstraint ci [info exists ::env(CI)]

# {STATUS STDOUT STDERR} of bin/bicorner with ARGS, run from the project root
proc ::steps_test::bicorner {args} {
    set out [file join $::tmp stdout.txt]
    set err [file join $::tmp stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin bicorner] {*}$args > $out 2> $err} m opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $opts $m
        }
        set status [lindex $code 2]
    }
    return [list $status [bicorner::util::read_file $out] [string trimright [bicorner::util::read_file $err] \n]]
}

# the step names of the front end's table, in order
proc ::steps_test::names {} {
    return [lmap {name arguments print proc what} $::bicorner::steps::table {set name}]
}

# the step names that TEXT lists as `  bicorner NAME ...` lines
proc ::steps_test::listed {text} {
    return [lmap l [split $text \n] {
        if {![regexp {^  bicorner (\S+)} $l -> name]} continue
        set name
    }]
}

# usage

test steps-usage-1 {one argument too few or too many prints that step's usage line alone and exits 2} -body {
    set out {}
    foreach arguments {{kit spec/ci.spec} {kit spec/ci.spec typical slow}} {
        lassign [::steps_test::bicorner {*}$arguments] status stdout stderr
        lappend out $status $stdout [::steps_test::listed $stderr] [string match "usage:\n  bicorner kit SPEC ENV *" $stderr]
    }
    set out
} -result {2 {} kit 1 2 {} kit 1}

test steps-usage-2 {a step's optional and repeated arguments: sim without PART and report without RUN fail} -body {
    set out {}
    foreach arguments {{sim spec/ci.spec typical sky130_fd_sc_hd__dfrtp_2} {report spec/ci.spec}} {
        lassign [::steps_test::bicorner {*}$arguments] status stdout stderr
        lappend out $status [::steps_test::listed $stderr]
    }
    set out
} -result {2 sim 2 report}

test steps-usage-3 {an unknown step lists every step and exits 2} -body {
    lassign [::steps_test::bicorner frobnicate spec/ci.spec] status stdout stderr
    list $status $stdout [expr {[::steps_test::listed $stderr] eq [::steps_test::names]}]
} -result {2 {} 1}

test steps-usage-4 {bicorner alone lists every step} -body {
    lassign [::steps_test::bicorner] status stdout stderr
    list $status [expr {[::steps_test::listed $stderr] eq [::steps_test::names]}]
} -result {2 1}

# errors

test steps-error-1 {a garbled spec fails at its file and line, printed as it is, and exits 1} -body {
    set spec [file join $tmp garbled.spec]
    bicorner::util::write_file $spec "# a spec with a command no spec knows\nfrobnicate 3\n"
    lassign [::steps_test::bicorner cells $spec] status stdout stderr
    list $status $stdout [string match "$spec:2: *" $stderr] [llength [split $stderr \n]]
} -result {1 {} 1 1}

# A copy of spec/ci.spec under another name, so that its netlist and kit.json go to a build
# folder of their own. Written into build/ci, they would leave make's targets there out of date.
set case_name steps_case_[pid]
set case_spec [file join $tmp $case_name.spec]
set case_build [file join $root build $case_name]

test steps-error-2 {a message that begins with one of the spec's cells is printed after the step's name} -constraints kit -setup {
    bicorner::util::write_file $case_spec [bicorner::util::read_file [file join $root spec ci.spec]]
    foreach arguments [list [list netlist $case_spec sky130_fd_sc_hd__dfrtp_2] [list kit $case_spec typical]] {
        lassign [::steps_test::bicorner {*}$arguments] status stdout stderr
        if {$status} { error "bicorner $arguments: $stderr" }
    }
} -body {
    lassign [::steps_test::bicorner sim $case_spec typical sky130_fd_sc_hd__dfrtp_2 constraint nosuch_arc] \
        status stdout stderr
    list $status $stderr
} -cleanup {
    file delete -force $case_build
} -match glob -result {1 {sim sky130_fd_sc_hd__dfrtp_2 nosuch_arc*}}

test steps-error-0 {where CI runs, the kit is there, so steps-error-2 runs} -constraints ci -body {
    testConstraint kit
} -result 1

# the table

test steps-table-1 {every step names a proc that exists} -body {
    set missing {}
    foreach {name arguments print proc what} $::bicorner::steps::table {
        if {[namespace eval ::bicorner::steps [list namespace which -command $proc]] eq ""} {
            lappend missing $name $proc
        }
    }
    set missing
} -result {}

test steps-table-2 {every step has a name, an argument list, one of the three printings and a text} -body {
    set bad {}
    foreach {name arguments print proc what} $::bicorner::steps::table {
        if {![regexp {^[a-z][a-z-]*$} $name] || ![llength $arguments] || $print ni {text lines raw} || $what eq ""} {
            lappend bad $name
        }
    }
    list [expr {[llength $::bicorner::steps::table] % 5}] $bad
} -result {0 {}}

file delete -force $tmp
cleanupTests
