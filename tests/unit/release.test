# Tests of tcl/release/release.tcl: the signoff configuration and the release verdict.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::release_test {}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
set tmp [file join [::tcltest::configure -tmpdir] release.[pid]]
file mkdir $tmp
testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]]}]

# every step passed and signoff's last line SIGNOFF PASS
proc ::release_test::passed {} {
    return {config {pass {}} build {pass {}} signoff {pass {SIGNOFF PASS}} gate-constraints {pass {}} gate-paths {pass {}}
        gate-mapping {pass {}} gate-roundtrip {pass {}} pending {pass {}}}
}

proc ::release_test::file_of {name text} {
    set p [file join $::tmp $name]
    bicorner::util::write_file $p $text
    return $p
}

# nominal

test release-nominal-1 {nominal reads the header's voltage and temperature, not a later cell's} -body {
    bicorner::release::nominal [file join $cases release_header.lib]
} -result {1.9500000000 -40.000000000}

test release-nominal-2 {a value that is no number fails naming the file and line 4} -body {
    fails { bicorner::release::nominal [file join $cases release_header_garbled.lib] }
} -result "[file join $cases release_header_garbled.lib]:4: nom_voltage is not a number: \"nom_voltage : 1.8V;\""

test release-nominal-3 {an attribute found only inside a cell group is missing from the header} -body {
    fails { bicorner::release::nominal [file join $cases release_header_novoltage.lib] }
} -result "[file join $cases release_header_novoltage.lib]: no nom_voltage before the first cell group"

test release-nominal-4 {a missing Liberty fails naming it} -body {
    string match "*/no_such.lib: cannot be read: *" [fails { bicorner::release::nominal [file join $tmp no_such.lib] }]
} -result 1

# signoff_config

test release-config-1 {the release spec's configuration: six cells at the typical corner, 1.8 V and 25 C} -constraints kit -body {
    set text [bicorner::release::signoff_config [bicorner::spec::read [file join $root spec release.spec]]]
    list [string match "# Generated from spec/release.spec by *" [lindex [split $text \n] 0]] \
        [regexp {\[\[corner\]\]\nname = "typical"\nvdd = 1.8\ntemp = 25\nlib = \["build/release/lib/typical.lib"\]} $text] \
        [regexp -all {"sky130_fd_sc_hd__\w+"} $text]
} -result {1 1 6}

test release-config-2 {the committed signoff/release.toml is the generator's text} -constraints kit -body {
    set committed [bicorner::util::read_file [file join $root signoff release.toml]]
    expr {$committed eq [bicorner::release::signoff_config [bicorner::spec::read [file join $root spec release.spec]]]}
} -result 1

test release-config-3 {a library signoff has no kit for fails naming the spec} -constraints kit -body {
    set spec [bicorner::spec::read [file join $root spec ci.spec]]
    dict set spec library nokit_fd_sc
    fails { bicorner::release::signoff_config $spec }
} -result "[file join $root spec ci.spec]: signoff names no kit for library nokit_fd_sc"

test release-config-4 {the slow environment's corner carries its own Liberty's 1.6 V and 100 C} -constraints kit -body {
    set spec [bicorner::spec::read [file join $root spec release.spec]]
    dict set spec build {slow}
    regexp -inline {name = "slow"\nvdd = [^\n]*\ntemp = [^\n]*} [bicorner::release::signoff_config $spec]
} -result {{name = "slow"
vdd = 1.6
temp = 100}}

# read_results

test release-results-1 {read_results of a good file: each step with its status and detail} -body {
    set r [bicorner::release::read_results [file join $cases release_results_good.txt]]
    list [dict size $r] [dict get $r signoff] [dict get $r build]
} -result {8 {pass {SIGNOFF PASS}} {pass {}}}

test release-results-2 {a status other than pass or fail fails naming the file and line 2} -body {
    fails { bicorner::release::read_results [file join $cases release_results_garbled.txt] }
} -result "[file join $cases release_results_garbled.txt]:2: a result is `STEP pass|fail DETAIL`: \"signoff passed SIGNOFF PASS\""

test release-results-3 {an unknown step and a step given twice fail with their lines} -body {
    list [fails { bicorner::release::read_results [::release_test::file_of r1 "build pass\ngate-timing pass\n"] }] \
        [fails { bicorner::release::read_results [::release_test::file_of r2 "build pass\nbuild fail\n"] }]
} -result [list "[file join $tmp r1]:2: unknown step \"gate-timing\"" "[file join $tmp r2]:2: step build is given twice"]

test release-results-4 {a missing results file fails naming it} -body {
    string match "*/no_such.txt: cannot be read: *" [fails { bicorner::release::read_results [file join $tmp no_such.txt] }]
} -result 1

# verdict

test release-verdict-1 {every step passed, SIGNOFF PASS and an empty list: a release may be cut} -body {
    bicorner::release::verdict [::release_test::passed] 0
} -result {1 {}}

test release-verdict-2 {one row on the list: no release} -body {
    bicorner::release::verdict [::release_test::passed] 1
} -result {0 {{signoff/pending holds 1 row(s)}}}

test release-verdict-3 {SIGNOFF OPEN with exit 0 is no release} -body {
    bicorner::release::verdict [dict replace [::release_test::passed] signoff {pass {SIGNOFF OPEN}}] 0
} -result {0 {{signoff's last line is "SIGNOFF OPEN", not SIGNOFF PASS}}}

test release-verdict-4 {a failed gate and a step with no result each stop a release} -body {
    set r [dict remove [dict replace [::release_test::passed] gate-paths {fail {worst 10.4% of 10%}}] gate-roundtrip]
    bicorner::release::verdict $r 0
} -result {0 {{gate-paths failed: worst 10.4% of 10%} {gate-roundtrip has no result}}}

test release-verdict-5 {a row count that is no count fails} -body {
    fails { bicorner::release::verdict [::release_test::passed] -1 }
} -result {row count "-1" is not a count}

test release-check-1 {check: the good results with a list of three rows gives the refusal as an error} -body {
    fails { bicorner::release::check [file join $cases release_results_good.txt] [file join $cases pending_good.txt] }
} -result "RELEASE MAY NOT BE CUT: signoff/pending holds 3 row(s)"

test release-check-2 {check: the good results with an empty list may cut a release} -body {
    bicorner::release::check [file join $cases release_results_good.txt] [::release_test::file_of empty ""]
} -result "RELEASE MAY BE CUT: signoff passed, every gate passed, [file join $tmp empty] is empty"

file delete -force $tmp
cleanupTests
