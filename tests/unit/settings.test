# Tests of tcl/gates/settings.tcl, the production settings against a fine reference.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::settings_test {}

# {ITEM PASS} of the worst of ITEMS
proc ::settings_test::worst {items} {
    set w [bicorner::settings::compare $items]
    return [list [dict get $w item] [dict get $w pass]]
}

# limits: a constraint end 0.5 ps; a delay or transition max(0.5%, 0.5 ps)

test settings-end-1 {a constraint end 0.5 ps from the fine value passes} -body {
    ::settings_test::worst {{c D/rise/setup constraint 20.5e-12 20e-12}}
} -result {D/rise/setup 1}

test settings-end-2 {a constraint end 0.51 ps from the fine value fails} -body {
    ::settings_test::worst {{c D/rise/setup constraint 20.51e-12 20e-12}}
} -result {D/rise/setup 0}

test settings-end-3 {a hold end below the fine one: -40.5 ps against -40 ps passes, -40.51 ps fails} -body {
    list [lindex [::settings_test::worst {{c D/fall/hold constraint -40.5e-12 -40e-12}}] 1] \
        [lindex [::settings_test::worst {{c D/fall/hold constraint -40.51e-12 -40e-12}}] 1]
} -result {1 0}

test settings-end-4 {a constraint end keeps 0.5 ps at 400 ps: 1 ps apart fails} -body {
    ::settings_test::worst {{c D/rise/setup constraint 401e-12 400e-12}}
} -result {D/rise/setup 0}

test settings-delay-1 {a delay of 200 ps: 1.0 ps apart (0.5%) passes} -body {
    ::settings_test::worst {{c CLK->Q/cell_rise delay 201e-12 200e-12}}
} -result {CLK->Q/cell_rise 1}

test settings-delay-2 {a delay of 200 ps: 1.01 ps apart fails} -body {
    ::settings_test::worst {{c CLK->Q/cell_rise delay 201.01e-12 200e-12}}
} -result {CLK->Q/cell_rise 0}

test settings-delay-3 {a delay of 50 ps: 0.5 ps apart (the floor) passes} -body {
    ::settings_test::worst {{c CLK->Q/rise_transition delay 49.5e-12 50e-12}}
} -result {CLK->Q/rise_transition 1}

test settings-delay-4 {a delay of 50 ps: 0.51 ps apart fails} -body {
    ::settings_test::worst {{c CLK->Q/rise_transition delay 49.49e-12 50e-12}}
} -result {CLK->Q/rise_transition 0}

test settings-delay-5 {the percentage is of the fine value: 199 ps against fine 200 ps passes, 200 ps against 199 ps fails} -body {
    list [lindex [::settings_test::worst {{c CLK->Q/cell_fall delay 199e-12 200e-12}}] 1] \
        [lindex [::settings_test::worst {{c CLK->Q/cell_fall delay 200e-12 199e-12}}] 1]
} -result {1 0}

test settings-worst-1 {the worst dict of a 0.3 ps difference at 0.5 ps} -body {
    set w [bicorner::settings::compare {{c D/rise/setup constraint 10.3e-12 10e-12}}]
    list [dict get $w cell] [dict get $w kind] [format %.4f [expr {[dict get $w difference] * 1e12}]] \
        [format %.4f [expr {[dict get $w limit] * 1e12}]] [format %.4f [dict get $w ratio]] [dict get $w pass]
} -result {c constraint 0.3000 0.5000 0.6000 1}

# a: a constraint end 0.45 ps apart (ratio 0.9); b: a delay of 200 ps 0.8 ps apart (ratio 0.8).
# The worst is a by ratio, though b is farther in ps.
test settings-worst-2 {unequal differences, order a b: the worst is a} -body {
    ::settings_test::worst {{c a constraint 10.45e-12 10e-12} {c b delay 200.8e-12 200e-12}}
} -result {a 1}

test settings-worst-3 {unequal differences, order b a: the worst is still a} -body {
    ::settings_test::worst {{c b delay 200.8e-12 200e-12} {c a constraint 10.45e-12 10e-12}}
} -result {a 1}

test settings-worst-4 {a miss among passing items fails in either place} -body {
    list [::settings_test::worst {{c a constraint 10e-12 10e-12} {c b constraint 11e-12 10e-12}}] \
        [::settings_test::worst {{c b constraint 11e-12 10e-12} {c a constraint 10e-12 10e-12}}]
} -result {{b 0} {b 0}}

test settings-worst-5 {a 0.6 ps end is worse than a 0.9 ps delay at 200 ps, in either order} -body {
    list [::settings_test::worst {{c end constraint 10.6e-12 10e-12} {c delay delay 200.9e-12 200e-12}}] \
        [::settings_test::worst {{c delay delay 200.9e-12 200e-12} {c end constraint 10.6e-12 10e-12}}]
} -result {{end 0} {end 0}}

# missing or garbled input fails

test settings-input-1 {an empty list fails: nothing judged is no pass} -body {
    fails { bicorner::settings::compare {} }
} -result {no item to judge}

test settings-input-2 {a production value that is a bisection's status fails naming the item} -body {
    fails {
        bicorner::settings::compare {{c a constraint 10e-12 10e-12} {dfrtp_2 {D rise/setup} constraint unbracketed 10e-12}}
    }
} -result {dfrtp_2 D rise/setup: the production value: 'unbracketed' is not a finite number}

test settings-input-3 {a fine value that is not a number fails naming the item} -body {
    fails { bicorner::settings::compare {{dfrtp_2 {CLK cell_rise} delay 200e-12 nan}} }
} -result {dfrtp_2 CLK cell_rise: the fine value: 'nan' is not a finite number}

test settings-input-4 {an empty value fails naming the item} -body {
    fails { bicorner::settings::compare {{dfrtp_2 {CLK cell_fall} delay {} 200e-12}} }
} -result {dfrtp_2 CLK cell_fall: the production value: '' is not a finite number}

test settings-input-5 {a missing fine value fails naming the item} -body {
    fails { bicorner::settings::compare {{dfrtp_2 {D fall/hold} constraint 10e-12}} }
} -result {dfrtp_2 D fall/hold: the fine value is missing}

test settings-input-6 {missing values fail naming the item} -body {
    fails { bicorner::settings::compare {{dfrtp_2 {D fall/hold} constraint}} }
} -result {dfrtp_2 D fall/hold: the production value is missing}

test settings-input-7 {an unknown kind of item fails} -body {
    fails { bicorner::settings::compare {{c a pulse 10e-12 10e-12}} }
} -result {unknown kind of item "pulse" (constraint, history or delay)}

# the same end after a clock pulse and from the stored state: within 0.5 ps

test settings-history-1 {ends 0.5 ps apart pass, 0.51 ps apart fail, whichever is the larger} -body {
    list [::settings_test::worst {{c D/rise/setup history 20.5e-12 20e-12}}] \
        [::settings_test::worst {{c D/rise/setup history 20.51e-12 20e-12}}] \
        [::settings_test::worst {{c D/fall/hold history -40e-12 -40.51e-12}}]
} -result {{D/rise/setup 1} {D/rise/setup 0} {D/fall/hold 0}}

test settings-history-2 {the worst of two history items is the farther, in either order} -body {
    list [::settings_test::worst {{c a history 10.2e-12 10e-12} {c b history 10.52e-12 10e-12}}] \
        [::settings_test::worst {{c b history 10.52e-12 10e-12} {c a history 10.2e-12 10e-12}}]
} -result {{b 0} {b 0}}

test settings-history-3 {a stored end that is a bisection's status fails naming the item and the value} -body {
    fails { bicorner::settings::compare {{dfrtp_2 {D rise/setup} history 10e-12 unconverged}} }
} -result {dfrtp_2 D rise/setup: the stored value: 'unconverged' is not a finite number}

test settings-history-4 {a missing stored end fails naming it} -body {
    fails { bicorner::settings::compare {{dfrtp_2 {D rise/setup} history 10e-12}} }
} -result {dfrtp_2 D rise/setup: the stored value is missing}

test settings-history-5 {the history items pair each end of the list, pulse first} -body {
    set n [llength $bicorner::settings::ends]
    set items [bicorner::settings::history_items [lrepeat $n 1e-11] [lrepeat $n 2e-11]]
    list [llength $items] [lindex $items 0]
} -result {8 {sky130_fd_sc_hd__dfrtp_2 {setup_hold.D.CLK rise/setup (0.01 ns, 0.01 ns)} history 1e-11 2e-11}}

test settings-history-6 {the report's verdict: a miss just past the limit fails the check, and the table heads the two histories} -body {
    set a [bicorner::settings::verdict {{c a history 10.2e-12 10e-12} {c b history 10.51e-12 10e-12}} "clock history"]
    set b [bicorner::settings::verdict {{c a history 10.2e-12 10e-12}} "clock history"]
    set t [lindex [bicorner::settings::table {{c a history 10.2e-12 10e-12}} pulse stored] 0]
    list {*}$a {*}$b [regsub -all {\s+} $t " "]
} -result {{clock history worst: c b, difference 0.510 ps of 0.500 ps allowed: MISSED} 0 {clock history worst: c a, difference 0.200 ps of 0.500 ps allowed: pass} 1 {cell item pulse stored difference limit }}

test settings-history-7 {an end without a value on either side fails the verdict} -body {
    bicorner::settings::verdict {{c a history unbracketed 10e-12}} "clock history"
} -result {{clock history failed: c a: the pulse value: 'unbracketed' is not a finite number} 0}

# the table

test settings-table-1 {the table shows each item in ps with pass or MISSED, and an item without a value} -body {
    lmap l [lrange [bicorner::settings::table {{c a constraint 10.3e-12 10e-12} {c b constraint 11e-12 10e-12}
        {c d delay "not measured (-1)" 200e-12}}] 1 end] {regsub -all {\s+} $l " "}
} -result {{c a 10.300 10.000 0.300 0.500 pass} {c b 11.000 10.000 1.000 0.500 MISSED} {c d not measured (-1) 200.000 - - MISSED (no value)}}

# sessions

test settings-transients-1 {transients: a bisection's count, two for its reference trials, one for a reference delay or a delay point} -body {
    bicorner::settings::transients {
        {arc a/rise/b.b/ref status measured value 1e-10}
        {arc a/rise/b.b/setup status converged value 10 count 13}
        {arc a/rise/r.r/ref0 status measured value 1e-10}
        {arc delay.CLK.Q/p status measured cell_rise 1e-10}
        {arc a/fall/b.b/hold status unflat value 0}
        {note x}
    }
} -result 17

test settings-transients-2 {the reference trials of a side state count too} -body {
    bicorner::settings::transients {{arc a/rise/b.b/ref.s1 status measured value 1e-10}}
} -result 2

test settings-transients-3 {reference trials reused from an earlier session are not counted again} -body {
    list [bicorner::settings::transients {{arc a/rise/b.b/ref status measured value 1e-10 reused 1}}] \
        [bicorner::settings::transients {{arc a/rise/b.b/ref status measured value 1e-10 reused 0}}]
} -result {0 2}

test settings-transients-4 {a recovery_removal arc's trials run two transients each, its bisections, references and reference delays alike} -body {
    set per [dict create rr.R.CLK 2 a 1]
    list [bicorner::settings::transients {
        {arc rr.R.CLK/rise/b.b/ref status measured value 1e-10}
        {arc rr.R.CLK/rise/b.b/removal status converged value 10 count 13}
        {arc rr.R.CLK/rise/r.r/ref0 status measured value 1e-10}
        {arc a/rise/b.b/setup status converged value 10 count 13}
    } $per] [bicorner::settings::trial_counts [dict create c [dict create spec [dict create cells [dict create c [dict create arcs {
        {id setup_hold.D.CLK kind setup_hold} {id recovery_removal.R.CLK kind recovery_removal} {id delay.CLK.Q kind delay}}]]]]]]
} -result {45 {setup_hold.D.CLK 1 recovery_removal.R.CLK 2}}

test settings-apply-1 {the fine settings replace the options and the largest step; production keeps its own} -body {
    set ctx [dict create options x tstep 50p]
    set f [bicorner::settings::apply $ctx constraint $bicorner::settings::fine]
    set p [bicorner::settings::apply $ctx constraint {}]
    set d [bicorner::settings::apply $ctx delay {}]
    list [dict get $f options] [dict get $f tmax] [dict get $p options] [dict get $p tmax] [dict exists $d tmax]
} -result {{trtol=1 reltol=1e-5} 1e-12 {trtol=1 reltol=1e-5} 200e-12 0}

test settings-apply-2 {a setting other than options and tmax fails} -body {
    fails { bicorner::settings::apply {options x} delay {tstep 1p} }
} -result {unknown setting "tstep" (options or tmax)}

cleanupTests
