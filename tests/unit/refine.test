# The refinement of constraint tables, and sessions run side by side.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

set tmp [file join [::tcltest::configure -tmpdir] refine.[pid]]
file mkdir $tmp

namespace eval ::refine_test {
    # a setup_hold arc of a flip-flop clocked on CLK (rising edge), for table_map
    variable ctx [dict create cell [dict create name c ff [dict create args {IQ IQ_N} clocked_on CLK next_state D]]]
    variable arc [dict create kind setup_hold id setup_hold.D.CLK pin D]

    # run_pairs results of F(t, c) (ps) at POINTS, all four ends carrying the same value
    proc results {points f} {
        set out {}
        foreach p $points {
            lassign $p t c
            set v [{*}$f $t $c]
            set ends {}
            foreach k {rise/setup fall/setup rise/hold fall/hold} {
                dict set ends $k [dict create status converged value $v]
            }
            dict set out $p [dict create ends $ends]
        }
        return $out
    }
    # a surface that bilinear interpolation reproduces exactly
    proc flat {t c} { return [expr {100.0 + 2e11 * $t + 1e11 * $c + 1e20 * $t * $c}] }
}

test refine-split-1 {split_list keeps order and cuts at the size} -body {
    bicorner::cellsim::split_list {a b c d e} 2
} -result {{a b} {c d} e}

test refine-split-2 {split_list does not depend on a job count: size 3 of 9 gives 3 chunks} -body {
    llength [bicorner::cellsim::split_list {1 2 3 4 5 6 7 8 9} 3]
} -result 3

test refine-pack-1 {pack_blocks closes a session at 8 status ids or more, keeping the blocks' order} -body {
    set blocks {{a {1 2 3}} {b {4 5 6 7 8}} {c {9}} {d {10 11 12 13 14 15 16 17}} {e {18}}}
    lmap c [bicorner::cellsim::pack_blocks $blocks 8] {list [lindex $c 0] [llength [lindex $c 1]]}
} -result {{{a b} 8} {{c d} 9} {e 1}}

test refine-split-3 {split_list refuses a size of 0} -body {
    bicorner::cellsim::split_list {a b} 0
} -returnCodes error -match glob -result {*positive integer*}

test refine-ratio-1 {end_ratios: an exactly bilinear surface gives ratio 0 at a centre} -body {
    set idx {1e-11 5e-10}
    set grid {{1e-11 1e-11} {1e-11 5e-10} {5e-10 1e-11} {5e-10 5e-10} {2.55e-10 2.55e-10}}
    set r [::refine_test::results $grid ::refine_test::flat]
    set d [bicorner::constraint::end_ratios $r $idx $idx rise setup {{2.55e-10 2.55e-10}}]
    format %.6f [dict get $d {2.55e-10 2.55e-10}]
} -result 0.000000

test refine-ratio-2 {end_ratios: a centre 2 ps off a 20 ps value is at the limit (ratio 1), 2.1 ps past it} -body {
    set idx {1e-11 5e-10}
    set grid {{1e-11 1e-11} {1e-11 5e-10} {5e-10 1e-11} {5e-10 5e-10}}
    set out {}
    foreach dv {22.0 22.1} {
        set r [::refine_test::results $grid {apply {{t c} {return 20.0}}}]
        set centre [::refine_test::results {{2.55e-10 2.55e-10}} [list apply [list {t c} "return $dv"]]]
        set r [dict merge $r $centre]
        lappend out [format %.3f [bicorner::constraint::max_ratio \
            [bicorner::constraint::end_ratios $r $idx $idx rise setup {{2.55e-10 2.55e-10}}]]]
    }
    set out
} -result {1.000 1.050}

test refine-ratio-3 {end_ratios gives nothing for a table with an entry short of a value} -body {
    set idx {1e-11 5e-10}
    set grid {{1e-11 1e-11} {1e-11 5e-10} {5e-10 1e-11} {5e-10 5e-10} {2.55e-10 2.55e-10}}
    set r [::refine_test::results $grid ::refine_test::flat]
    dict set r {1e-11 1e-11} ends rise/setup [dict create status unbracketed value 0]
    list [bicorner::constraint::end_ratios $r $idx $idx rise setup {{2.55e-10 2.55e-10}}] \
        [dict size [bicorner::constraint::end_ratios $r $idx $idx fall setup {{2.55e-10 2.55e-10}}]]
} -result {{} 1}

test refine-max-1 {max_ratio picks the greatest in both orders, 0 for none} -body {
    list [bicorner::constraint::max_ratio {a 1.5 b 0.5}] [bicorner::constraint::max_ratio {a 0.5 b 1.5}] \
        [bicorner::constraint::max_ratio {}]
} -result {1.5 1.5 0.0}

# f(t, c) = 10 + 3t + 2t^2 + c + 0.5c^2 (ps) on the index {0 1 3} of both axes: every corner
# differs, and a quadratic along each axis is what the bend correction restores exactly.
proc ::refine_test::quad {t c} { return [expr {(10.0 + 3*$t + 2*$t*$t + $c + 0.5*$c*$c) * 1e-12}] }
proc ::refine_test::quad_table {idx1 idx2} {
    set v [lmap t $idx1 {lmap c $idx2 {::refine_test::quad $t $c}}]
    return [dict create index_1 $idx1 index_2 $idx2 values $v]
}

test refine-predict-1 {predict: off the grid in both axes, in the last interval of t, the bend makes a quadratic exact} -body {
    set tab [::refine_test::quad_table {0 1 3} {0 1 3}]
    lassign [bicorner::constraint::predict $tab 2.2 0.4 3.0] est w
    # bilinear of the four corners 28.8 ps; bends -1.92 (t) and -0.12 (c) ps; f itself 26.76 ps
    list [format %.4f $est] [format %.4f [expr {[::refine_test::quad 2.2 0.4] * 1e12}]] [format %.2f $w]
} -result {26.7600 26.7600 3.00}

test refine-predict-2 {predict: the half width is 0.6 times the bend when that passes the floor} -body {
    set tab [::refine_test::quad_table {0 1 3} {0 1 3}]
    lassign [bicorner::constraint::predict $tab 2.2 0.4 0.1] est w
    format %.4f $w
} -result 1.2240

test refine-predict-3 {predict: two points an axis show no bend, so the estimate is bilinear} -body {
    set tab [::refine_test::quad_table {0 3} {0 1}]
    lassign [bicorner::constraint::predict $tab 1.5 0.5 3.0] est w
    # bilinear of the corners 10, 11.5, 37, 38.5 ps at the centre
    list [format %.4f $est] $w
} -result {24.2500 3.0}

test refine-ref-1 {expected_ref interpolates the starting grid's references; a missing one gives none} -body {
    set refs [dict create {1 1} 2e-10 {1 3} 3e-10 {3 1} 4e-10 {3 3} 5e-10]
    list [format %.3g [bicorner::constraint::expected_ref $refs {1 3} {2 2.5}]] \
        [bicorner::constraint::expected_ref [dict remove $refs {3 3}] {1 3} {2 2}]
} -result {3.75e-10 {}}

test refine-merge-1 {merge_results adds a pair's new ends and keeps its others, relaxed skew and reference} -body {
    set r {{1 1} {relaxed 2e-9 ref 1e-10 ends {rise/setup {status converged value 5}}}}
    set m {{1 1} {relaxed 3e-9 ref 2e-10 ends {rise/hold {status converged value -7}}}}
    set x [bicorner::constraint::merge_results $r $m]
    list [dict get $x {1 1} relaxed] [lsort [dict keys [dict get $x {1 1} ends]]]
} -result {2e-9 {rise/hold rise/setup}}

test refine-merge-2 {merge_converged takes a converged end over one that did not converge, never the reverse} -body {
    set more {p {ends {rise/setup {status unbracketed value 0} rise/hold {status converged value 4}}}}
    set again {p {ends {rise/setup {status converged value 6} rise/hold {status unbracketed value 0}}}}
    set x [bicorner::constraint::merge_converged $more $again]
    list [dict get $x p ends rise/setup status] [dict get $x p ends rise/hold value]
} -result {converged 4}

test refine-retry-1 {retry_jobs runs again cold only the ends whose status asks for it} -body {
    set more {p {ends {rise/setup {status unbracketed} rise/hold {status converged}}} q {ends {fall/setup {status unflat}}}}
    bicorner::constraint::retry_jobs $more {p {rise/setup rise/hold} q {fall/setup}} {unbracketed unflat}
} -result {{p rise/setup {} {}} {q fall/setup {} {}}}

test refine-retry-2 {a contour point that does not bracket, at the pair whose every end was asked for, is not run again} -body {
    set more {p {ends {rise/setup {status unbracketed} rise/hold {status converged} rise/contour.1 {status unbracketed}
                       rise/contour.1/th {status measured} rise/setup.s0 {status unbracketed}}}
              q {ends {fall/contour.2 {status unbracketed}}}}
    bicorner::constraint::retry_jobs $more {p {} q {}} {unbracketed unflat}
} -result {{p rise/setup {} {}}}

test refine-ends-1 {converged_ends counts each converged end and contour point, not references or failed ends} -body {
    set r {p {ends {rise/setup {status converged} rise/hold {status unbracketed} rise/ref {status measured}
                    rise/contour.1 {status converged} fall/setup {status converged}}}
           q {ends {rise/removal {status converged}}}}
    bicorner::constraint::converged_ends $r 0
} -result 4

test refine-ends-2 {converged_ends with side states counts each state's bisection, not the merged end} -body {
    set r {p {ends {rise/setup {status converged} rise/setup.s0 {status converged} rise/setup.s1 {status converged}
                    rise/hold.s0 {status unconverged} rise/hold.s1 {status converged} rise/hold {status unconverged}}}}
    bicorner::constraint::converged_ends $r 1
} -result 3

test refine-bracket-1 {constraint::bracket clips a warm bracket to the cold one and lets it move within it; else the cold one} -body {
    list [bicorner::constraint::bracket {rise/setup {-50 50}} rise/setup -20 2000] \
        [bicorner::constraint::bracket {} rise/setup -20 2000] \
        [bicorner::constraint::bracket {rise/setup {3000 4000}} rise/setup -20 2000]
} -result {{-20.00 50.00 {-20 2000 70.00}} {-20 2000 {}} {-20 2000 {}}}

proc ::refine_test::deck {v fail} {
    set q [expr {$fail ? "quit 3" : "quit 0"}]
    return "* run_many test\nR1 a 0 1k\nV1 a 0 $v\n.control\nop\nlet x = v(a)\necho \"BC arc=a status=measured v=\$&x\"\n$q\n.endc\n.end\n"
}

test refine-many-1 {run_many returns every session's lines in order, two at once} -body {
    set s {}
    foreach v {1 2 3} { lappend s [list [::refine_test::deck $v 0] [file join $tmp many$v] -arcs a] }
    lmap r [bicorner::session::run_many 2 $s] {dict get [lindex [dict get $r lines] 0] v}
} -result {1 2 3}

test refine-many-2 {run_many raises a failed session's error after all have ended} -body {
    set s [list [list [::refine_test::deck 1 0] [file join $tmp fail1] -arcs a] \
        [list [::refine_test::deck 2 1] [file join $tmp fail2] -arcs a]]
    list [catch {bicorner::session::run_many 2 $s} e] [string match {*exited with status 3*fail2*} $e] \
        [file exists [file join $tmp fail1 exit.code]]
} -result {1 1 1}

test refine-many-3 {run_many refuses a job count of 0} -body {
    bicorner::session::run_many 0 {}
} -returnCodes error -match glob -result {*positive integer*}

file delete -force $tmp
cleanupTests
