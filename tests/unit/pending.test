# Tests of tcl/release/pending.tcl.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::pending_test {}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
set tmp [file join [::tcltest::configure -tmpdir] pending.[pid]]
file mkdir $tmp

proc ::pending_test::case {name} {
    return [file join $::cases $name]
}

set hold_key bicorner:miss:ci/typical/sky130_fd_sc_hd__dfrtp_2/D/hold_rising/fall_constraint
set setup_key bicorner:miss:ci/typical/sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint
set mpw_key bicorner:miss:ci/typical/sky130_fd_sc_hd__dfrtp_2/CLK/min_pulse_width/rise_constraint

# read_rows

test pending-rows-1 {read_rows of a good file: keys and line numbers, the blank line 3 passed over} -body {
    lmap r [bicorner::pending::read_rows [::pending_test::case pending_good.txt]] {
        list [lindex $r 0] [lindex $r 2]
    }
} -result [list {bicorner:open:step/fit 1} [list $hold_key 2] {bicorner:open:cell/sky130_fd_sc_hd__dlclkp_4 4}]

test pending-rows-2 {read_rows keeps the whole reason after the key} -body {
    lindex [bicorner::pending::read_rows [::pending_test::case pending_good.txt]] 1 1
} -result {1.2:unbracketed (a row of tests/unit/pending.test)}

test pending-rows-3 {a row without a reason fails with FILE:LINE (line 3)} -body {
    set p [::pending_test::case pending_noreason.txt]
    string match "$p:3: a row is `KEY REASON`: *" [fails { bicorner::pending::read_rows $p }]
} -result 1

test pending-rows-4 {a key with no colon fails with FILE:LINE (line 2) naming the key} -body {
    set p [::pending_test::case pending_nocolon.txt]
    fails { bicorner::pending::read_rows $p }
} -result "[file join $cases pending_nocolon.txt]:2: key \"step/screen\" has no colon"

test pending-rows-5 {read_rows of a missing file fails naming it} -body {
    set p [file join $tmp no_such_pending]
    string match "$p: cannot be read: *" [fails { bicorner::pending::read_rows $p }]
} -result 1

# gate_rows

test pending-gate-1 {gate_rows finds rows whose keys name an accuracy gate, and no other} -body {
    set rows {
        {typical:reference:typical/plain {kit median} 1}
        {bicorner:gate:constraints {constraints gate} 2}
        {x:held_out:y {surface error} 3}
        {bicorner:open:step/fit {not built yet} 4}
        {bicorner:miss:ci/typical/sky130_fd_sc_hd__dfrtp_2/D/hold_rising/fall_constraint 1.2:unbracketed 5}
        {bicorner:open:cell/sky130_fd_sc_hd__dlclkp_4 {not characterised yet} 6}
    }
    lmap r [bicorner::pending::gate_rows $rows] {lindex $r 0}
} -result {typical:reference:typical/plain bicorner:gate:constraints x:held_out:y}

test pending-gate-2 {gate_rows judges the key only: a reason that names a gate is no gate} -body {
    bicorner::pending::gate_rows {{bicorner:open:step/fit {needed by the constraints gate and the kit median} 1}}
} -result {}

test pending-gate-3 {gate_rows of the good case file finds none} -body {
    bicorner::pending::gate_rows [bicorner::pending::read_rows [::pending_test::case pending_good.txt]]
} -result {}

# miss_keys

test pending-misses-1 {miss_keys of a good misses file: one bicorner:miss key a line} -body {
    bicorner::pending::miss_keys [::pending_test::case pending_misses_good.txt] ci
} -result [list $hold_key]

test pending-misses-2 {miss_keys passes over a blank line and keeps file order} -body {
    bicorner::pending::miss_keys [::pending_test::case pending_misses_two.txt] ci
} -result [list $hold_key $mpw_key]

test pending-misses-3 {a garbled misses line fails with FILE:LINE (line 2)} -body {
    set p [::pending_test::case pending_misses_garbled.txt]
    string match "$p:2: a miss is `ENV CELL/PIN/TIMING_TYPE/TABLE DETAIL`: *" \
        [fails { bicorner::pending::miss_keys $p ci }]
} -result 1

test pending-misses-4 {miss_keys of a missing file fails naming it} -body {
    set p [file join $tmp no_such_misses.txt]
    string match "$p: cannot be read: *" [fails { bicorner::pending::miss_keys $p ci }]
} -result 1

# compare

test pending-compare-1 {a miss that the list does not hold is MISSING} -body {
    bicorner::pending::compare {{bicorner:open:step/fit {not built yet} 1}} [list $hold_key] ci
} -result [list [list $hold_key] {}]

test pending-compare-2 {a listed miss that the build lacks is EXTRA} -body {
    bicorner::pending::compare [list [list $setup_key 0.0:unconverged 1]] {} ci
} -result [list {} [list $setup_key]]

test pending-compare-3 {the list and the build agreeing give two empty lists} -body {
    bicorner::pending::compare [list {bicorner:open:step/fit x 1} [list $hold_key 1.2:unbracketed 2]] [list $hold_key] ci
} -result {{} {}}

test pending-compare-4 {one missing and one extra at once, each named} -body {
    bicorner::pending::compare [list [list $setup_key 0.0:unconverged 1]] [list $hold_key] ci
} -result [list [list $hold_key] [list $setup_key]]

# check

test pending-check-1 {check passes when the list and the misses agree and no gate stands on the list} -body {
    bicorner::pending::check [::pending_test::case pending_good.txt] [::pending_test::case pending_misses_good.txt] ci
} -result {pending: 3 row(s), 1 miss(es) of spec ci listed; no gate on the list}

test pending-check-2 {check raises all three kinds of message: gate on the list, miss not listed, listed miss not built} -body {
    set p [::pending_test::case pending_check.txt]
    set m [::pending_test::case pending_misses_good.txt]
    set msg [fails { bicorner::pending::check $p $m ci }]
    list [llength [split $msg \n]] \
        [expr {"$p:2: an accuracy gate never stands on the list: bicorner:gate:constraints" in [split $msg \n]}] \
        [expr {"$m: $hold_key is left out of the library but not on $p" in [split $msg \n]}] \
        [expr {"$p: $setup_key is listed but the build has no such miss" in [split $msg \n]}]
} -result {3 1 1 1}

test pending-check-3 {check with a missing misses file fails naming it, never passes} -body {
    set m [file join $tmp no_such_misses.txt]
    string match "$m: cannot be read: *" \
        [fails { bicorner::pending::check [::pending_test::case pending_good.txt] $m ci }]
} -result 1

test pending-check-4 {check with a missing pending file fails naming it} -body {
    set p [file join $tmp no_such_pending]
    string match "$p: cannot be read: *" \
        [fails { bicorner::pending::check $p [::pending_test::case pending_misses_good.txt] ci }]
} -result 1

test pending-check-5 {check with a garbled pending file fails with its FILE:LINE} -body {
    set p [::pending_test::case pending_noreason.txt]
    string match "$p:3: *" \
        [fails { bicorner::pending::check $p [::pending_test::case pending_misses_good.txt] ci }]
} -result 1

# one list for two runs: each spec compares its own miss rows

set release_key bicorner:miss:release/typical/sky130_fd_sc_hd__sdfrtp_1/RESET_B/recovery_rising/rise_constraint

test pending-spec-1 {a release row does not fail CI: the ci check passes with it on the list} -body {
    bicorner::pending::check [::pending_test::case pending_release_row.txt] [::pending_test::case pending_misses_good.txt] ci
} -result {pending: 3 row(s), 1 miss(es) of spec ci listed; no gate on the list}

test pending-spec-2 {a CI miss missing from the list fails CI, though a release row names the same table} -body {
    set p [::pending_test::case pending_release_row.txt]
    set m [::pending_test::case pending_misses_release.txt]
    set key bicorner:miss:ci/typical/sky130_fd_sc_hd__sdfrtp_1/RESET_B/recovery_rising/rise_constraint
    expr {"$m: $key is left out of the library but not on $p" in [split [fails { bicorner::pending::check $p $m ci }] \n]}
} -result 1

test pending-spec-3 {the release check compares the release row with the release build's miss} -body {
    bicorner::pending::check [::pending_test::case pending_release_row.txt] [::pending_test::case pending_misses_release.txt] release
} -result {pending: 3 row(s), 1 miss(es) of spec release listed; no gate on the list}

test pending-spec-4 {a release build without the listed miss fails the release check, naming the row} -body {
    set p [::pending_test::case pending_release_row.txt]
    fails { bicorner::pending::check $p [::pending_test::case pending_misses_good.txt] release }
} -result "[file join $cases pending_misses_good.txt]: bicorner:miss:release/typical/sky130_fd_sc_hd__dfrtp_2/D/hold_rising/fall_constraint is left out of the library but not on [file join $cases pending_release_row.txt]
[file join $cases pending_release_row.txt]: $release_key is listed but the build has no such miss"

test pending-spec-5 {a miss row without its spec fails with FILE:LINE} -body {
    set p [file join $tmp pending_nospec]
    bicorner::util::write_file $p "bicorner:open:step/fit not built yet
bicorner:miss:typical/sky130_fd_sc_hd__dfrtp_2/D/hold_rising/fall_constraint 1.2:unbracketed\n"
    fails { bicorner::pending::check $p [::pending_test::case pending_misses_good.txt] ci }
} -match glob -result "*/pending_nospec:2: a miss row is bicorner:miss:SPEC/ENV/CELL/PIN/TIMING_TYPE/TABLE: bicorner:miss:typical/*"

test pending-spec-6 {a spec name that is not a word fails} -body {
    fails { bicorner::pending::check [::pending_test::case pending_good.txt] [::pending_test::case pending_misses_good.txt] {ci/x} }
} -result {spec name "ci/x" is not a word}

file delete -force $tmp
cleanupTests
