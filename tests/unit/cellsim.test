package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::cellsim_test {}

# seconds in ps, to 1e-6 ps
proc ::cellsim_test::ps {x} {
    return [format %.6f [expr {$x * 1e12}]]
}

# slowest_entry: each quantity the greatest over the side states, with the state that gave it

set se_states {{CLK 0 D 0} {CLK 1 D 0}}

test cellsim-slowest-1 {slowest_entry: state 1 gives the greater fall_transition, state 0 the greater cell_fall} -body {
    set e [bicorner::delay::slowest_entry {1e-11 3.73e-14} {{cell_fall 2.44e-10 fall_transition 9.73e-11} {cell_fall 2.40e-10 fall_transition 1.049e-10}} $se_states]
    list [dict get $e cell_fall] [dict get $e state_cell_fall] [dict get $e fall_transition] [dict get $e state_fall_transition]
} -result {2.44e-10 0 1.049e-10 1}

test cellsim-slowest-2 {slowest_entry: the same values with the states in the other order pick the same values} -body {
    set e [bicorner::delay::slowest_entry {1e-11 3.73e-14} {{cell_fall 2.40e-10 fall_transition 1.049e-10} {cell_fall 2.44e-10 fall_transition 9.73e-11}} $se_states]
    list [dict get $e cell_fall] [dict get $e state_cell_fall] [dict get $e fall_transition] [dict get $e state_fall_transition]
} -result {2.44e-10 1 1.049e-10 0}

test cellsim-slowest-3 {slowest_entry: equal values take the first state} -body {
    set e [bicorner::delay::slowest_entry {1 2} {{cell_rise 3e-10} {cell_rise 3e-10}} $se_states]
    list [dict get $e cell_rise] [dict get $e state_cell_rise]
} -result {3e-10 0}

test cellsim-slowest-4 {slowest_entry: one state alone passes its values through} -body {
    bicorner::delay::slowest_entry {1 2} {{arc x/p0 status measured cell_rise 3e-10 rise_transition 5e-11}} {{}}
} -result {cell_rise 3e-10 state_cell_rise 0 rise_transition 5e-11 state_rise_transition 0}

test cellsim-slowest-5 {slowest_entry: a state whose measurement failed (-1) fails naming the point and the state, even when another state measured more} -body {
    fails { bicorner::delay::slowest_entry {1e-11 3.73e-14} {{fall_transition 9.7e-11} {fall_transition -1}} $se_states }
} -result {delay point transition 1e-11 load 3.73e-14: fall_transition not measured in side state {CLK 1 D 0} ("-1")}

test cellsim-slowest-6 {slowest_entry: states that measured different quantities fail} -body {
    fails { bicorner::delay::slowest_entry {1 2} {{cell_fall 2e-10 fall_transition 9e-11} {cell_fall 2e-10}} $se_states }
} -match glob -result {delay point transition 1 load 2: side state {CLK 1 D 0} measured cell_fall, another cell_fall fall_transition}

test cellsim-slowest-7 {slowest_entry: a text value fails, never reads as a delay} -body {
    fails { bicorner::delay::slowest_entry {1 2} {{cell_rise 3e-10} {cell_rise garbled}} $se_states }
} -result {delay point transition 1 load 2: cell_rise not measured in side state {CLK 1 D 0} ("garbled")}

# side_states of a delay arc

namespace eval ::cellsim_test {
    variable dfrtp [dict create name sky130_fd_sc_hd__dfrtp_2 ports {CLK D RESET_B Q} \
        ff {args {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B} \
        pins {CLK {direction input clock true} D {direction input} RESET_B {direction input} Q {direction output function IQ}}]
}

test cellsim-states-1 {side_states of dfrtp_2's clear arc: CLK and D at both levels, four states} -body {
    bicorner::delay::side_states [dict create cell $::cellsim_test::dfrtp] {id delay.RESET_B.Q kind delay from RESET_B to Q when ""}
} -result {{CLK 0 D 0} {CLK 0 D 1} {CLK 1 D 0} {CLK 1 D 1}}

test cellsim-states-2 {side_states: a when drops the states in which it is false} -body {
    bicorner::delay::side_states [dict create cell $::cellsim_test::dfrtp] {id delay.RESET_B.Q kind delay from RESET_B to Q when "CLK & !D"}
} -result {{CLK 1 D 0}}

test cellsim-states-3 {side_states: a when that no state meets fails} -body {
    fails { bicorner::delay::side_states [dict create cell $::cellsim_test::dfrtp] {id delay.RESET_B.Q kind delay from RESET_B to Q when "CLK & !CLK"} }
} -result {sky130_fd_sc_hd__dfrtp_2 delay.RESET_B.Q: when "CLK & !CLK" holds in none of the arc's side states}

test cellsim-states-4 {side_states: a when naming a pin the states leave free fails} -body {
    fails { bicorner::delay::side_states [dict create cell $::cellsim_test::dfrtp] {id delay.CLK.Q kind delay from CLK to Q when "D"} }
} -result {sky130_fd_sc_hd__dfrtp_2 delay.CLK.Q: when "D" names D, which the arc's side states leave free}

# centres, quantities, by_arc

test cellsim-centres-1 {centres of {1 2 4} x {10 20}: the two midpoints} -body {
    bicorner::cellsim::centres {1 2 4} {10 20}
} -result {{1.5 15.0} {3.0 15.0}}

test cellsim-centres-2 {centres of a 3 x 3 grid: four midpoints, row by row} -body {
    bicorner::cellsim::centres {1 3 7} {2 6 14}
} -result {{2.0 4.0} {2.0 10.0} {5.0 4.0} {5.0 10.0}}

test cellsim-quantities-1 {quantities keeps the delay and transition keys of a status line, sorted} -body {
    bicorner::delay::quantities {arc CLK_Q/p0 status measured cell_rise 3e-10 rise_transition 5e-11 cell_fall 2.9e-10 fall_transition 4e-11}
} -result {cell_fall cell_rise fall_transition rise_transition}

test cellsim-by-arc-1 {by_arc keys the status lines by arc and drops lines without one} -body {
    set d [bicorner::cellsim::by_arc {{arc a/rise/0.0/setup status converged value 12.5} {note x} {arc a/rise/0.0/hold status unbracketed}}]
    list [dict keys $d] [dict get $d a/rise/0.0/hold status]
} -result {{a/rise/0.0/setup a/rise/0.0/hold} unbracketed}

# grid_values

set gv_grid [dict create \
    {1 10} {cell_rise 5e-11} {1 20} {cell_rise 6e-11} \
    {2 10} {cell_rise 7e-11} {2 20} {cell_rise 8e-11}]

test cellsim-grid-1 {grid_values gives the rows along index_1, columns along index_2} -body {
    bicorner::delay::grid_values $gv_grid {1 2} {10 20} cell_rise
} -result {{5e-11 6e-11} {7e-11 8e-11}}

test cellsim-grid-2 {a grid point that lacks the quantity fails naming the point and the quantity} -body {
    set g [dict replace $gv_grid {2 20} {rise_transition 3e-11}]
    set m [fails { bicorner::delay::grid_values $g {1 2} {10 20} cell_rise }]
    list [string match "*transition 2 load 20*" $m] [string match *cell_rise* $m]
} -result {1 1}

test cellsim-grid-3 {a value of -1 (a measurement that failed) fails naming the point} -body {
    set g [dict replace $gv_grid {2 20} {cell_rise -1}]
    fails { bicorner::delay::grid_values $g {1 2} {10 20} cell_rise }
} -result {delay point transition 2 load 20: cell_rise not measured ("-1")}

test cellsim-grid-4 {a value of 0 is not positive and fails} -body {
    set g [dict replace $gv_grid {1 10} {cell_rise 0}]
    fails { bicorner::delay::grid_values $g {1 2} {10 20} cell_rise }
} -result {delay point transition 1 load 10: cell_rise not measured ("0")}

# worst_centre

# A 3 x 3 grid (2 x 2 cells) whose cell_rise is bilinear, so that lookup at a centre gives the
# function exactly: f(t, c) = 10 ps + 0.05 t + 2000 c (t in s, c in F); rise_transition likewise
# g(t, c) = 20 ps + 0.1 t + 1000 c, which no case below moves.
#   index_1 (t) 100, 300, 700 ps; index_2 (c) 2, 6, 14 fF
#   f at the centres: t 200 ps (10 ps) or 500 ps (25 ps), c 4 fF (8 ps) or 10 fF (20 ps):
#   cell (0,0) 28 ps, (0,1) 40 ps, (1,0) 43 ps, (1,1) 55 ps
set wc_ctx {spec {between_points {error_pct 5 error_ps 2e-12}}}
set wc_idx1 {1e-10 3e-10 7e-10}
set wc_idx2 {2e-15 6e-15 1.4e-14}

# the case's bilinear cell_rise
proc ::cellsim_test::f {t c} {
    return [expr {10e-12 + 0.05 * $t + 2000.0 * $c}]
}

# the case's bilinear rise_transition
proc ::cellsim_test::g {t c} {
    return [expr {20e-12 + 0.1 * $t + 1000.0 * $c}]
}

set wc_grid {}
foreach t $wc_idx1 {
    foreach c $wc_idx2 {
        dict set wc_grid [list $t $c] [dict create arc grid status measured \
            cell_rise [::cellsim_test::f $t $c] rise_transition [::cellsim_test::g $t $c]]
    }
}

# centres {"T C" BCDICT} of the case, with the simulated cell_rise of cell (I, J) from SIMS
# {"I J" VALUE} and f elsewhere; ORDER is forward or reverse
proc ::cellsim_test::centres {sims order} {
    set pts {}
    foreach t {2e-10 5e-10} i {0 1} {
        foreach c {4e-15 1e-14} j {0 1} {
            set v [expr {[dict exists $sims "$i $j"] ? [dict get $sims "$i $j"] : [f $t $c]}]
            lappend pts [list $t $c] [dict create arc centre status measured cell_rise $v rise_transition [g $t $c]]
        }
    }
    if {$order eq "reverse"} {
        set rev {}
        foreach {k v} $pts { set rev [linsert $rev 0 $k $v] }
        set pts $rev
    }
    return $pts
}

# Case A: cell (0,0) 26 ps against 28 ps interpolated: error 2 ps, limit max(1.3, 2) = 2 ps,
# ratio 1 (exactly the floor); cell (1,1) 55 / 1.06 ps: error 0.06 x sim, limit 0.05 x sim,
# ratio 1.2 (past 5%). The worst is (1,1).
test cellsim-centre-1 {worst_centre: one centre exactly at the floor, one past 5%; the past one, cell (1,1), ratio 1.2} -body {
    set cen [::cellsim_test::centres [dict create {0 0} 26e-12 {1 1} [expr {55e-12 / 1.06}]] forward]
    lassign [bicorner::delay::worst_centre $wc_ctx $wc_idx1 $wc_idx2 $wc_grid $cen] r i j q est sim
    list [format %.6f $r] $i $j $q [::cellsim_test::ps $est] [::cellsim_test::ps $sim]
} -result {1.200000 1 1 cell_rise 55.000000 51.886792}

# Case B, the other way round and the centres in reverse order: cell (1,1) 55 / 1.05 ps, ratio 1
# (exactly 5%); cell (0,0) 28 - 2.01 = 25.99 ps, ratio 2.01 / 2 = 1.005 (past the floor).
test cellsim-centre-2 {worst_centre: the same with the at-limit and past cells swapped; the past one, cell (0,0), ratio 1.005} -body {
    set cen [::cellsim_test::centres [dict create {1 1} [expr {55e-12 / 1.05}] {0 0} 25.99e-12] reverse]
    lassign [bicorner::delay::worst_centre $wc_ctx $wc_idx1 $wc_idx2 $wc_grid $cen] r i j q est sim
    list [format %.6f $r] $i $j $q [::cellsim_test::ps $est] [::cellsim_test::ps $sim]
} -result {1.005000 0 0 cell_rise 28.000000 25.990000}

test cellsim-centre-3 {worst_centre: a centre exactly at the limit alone gives ratio 1 at its cell (1,1)} -body {
    set cen [::cellsim_test::centres [dict create {1 1} [expr {55e-12 / 1.05}]] forward]
    lassign [bicorner::delay::worst_centre $wc_ctx $wc_idx1 $wc_idx2 $wc_grid $cen] r i j q
    list [format %.6f $r] $i $j $q
} -result {1.000000 1 1 cell_rise}

test cellsim-centre-4 {worst_centre: a grid point without the quantity fails naming it} -body {
    set g [dict replace $wc_grid {3e-10 6e-15} {arc grid status measured rise_transition 3e-11 cell_rise -1}]
    set cen [::cellsim_test::centres {} forward]
    fails { bicorner::delay::worst_centre $wc_ctx $wc_idx1 $wc_idx2 $g $cen }
} -result {delay point transition 3e-10 load 6e-15: cell_rise not measured ("-1")}

# between_miss on the case's worst centres

test cellsim-between-1 {between_miss: a worst centre exactly at the limit (ratio 1) is no miss} -body {
    set cen [::cellsim_test::centres [dict create {1 1} [expr {55e-12 / 1.05}]] forward]
    bicorner::delay::between_miss [bicorner::delay::worst_centre $wc_ctx $wc_idx1 $wc_idx2 $wc_grid $cen] $wc_idx1 $wc_idx2
} -result {}

test cellsim-between-2 {between_miss: a worst centre just past the floor (2.01 ps of 2 ps) is a miss naming the centre and both values} -body {
    set cen [::cellsim_test::centres [dict create {0 0} 25.99e-12] forward]
    bicorner::delay::between_miss [bicorner::delay::worst_centre $wc_ctx $wc_idx1 $wc_idx2 $wc_grid $cen] $wc_idx1 $wc_idx2
} -result {between_error=2.01ps(7.7%) quantity=cell_rise transition=200.00ps load=4fF interpolated=28.00ps direct=25.99ps}

# bend_ratio on one cell, values in ps: CORNERS {V00 V01 V10 V11}, index_1 first

# {corners sim} in seconds to bend_ratio with max(5%, 2 ps), to 6 places
proc ::cellsim_test::bend {corners sim} {
    format %.6f [bicorner::delay::bend_ratio [lmap v $corners {expr {$v * 1e-12}}] [expr {$sim * 1e-12}] 5 2e-12]
}

test cellsim-bend-1 {bend_ratio: a flat cell (60 ps) with 63 ps at the centre gives the centre's ratio, 3 / 3.15} -body {
    ::cellsim_test::bend {60 60 60 60} 63
} -result 0.952381

# Values 50 ps at the low end of one axis and 100 ps at the other, 78 ps at the centre (75 ps
# interpolated): a bend of 3 ps along the other axis has 53 ps at the edge's midpoint, so
# 3 / 2.65 = 1.132075, where the centre gives 3 / 3.9 = 0.769.
test cellsim-bend-2 {bend_ratio: values rising along index_2 peak on the low edge, 3 / 2.65, in both axes} -body {
    list [::cellsim_test::bend {50 100 50 100} 78] [::cellsim_test::bend {50 50 100 100} 78]
} -result {1.132075 1.132075}

test cellsim-bend-3 {bend_ratio: a centre below the interpolation (72 ps of 75 ps) peaks at 47 ps on the low edge, 3 / 2.35} -body {
    ::cellsim_test::bend {50 100 50 100} 72
} -result 1.276596

test cellsim-bend-4 {bend_ratio: where the floor of 2 ps holds the limit does not shrink: 1.5 / 2} -body {
    ::cellsim_test::bend {10 20 10 20} 16.5
} -result 0.750000

test cellsim-bend-5 {bend_ratio: a text value or three corners fail} -body {
    list [fails { bicorner::delay::bend_ratio {5e-11 1e-10 5e-11 1e-10} garbled 5 2e-12 }] \
        [fails { bicorner::delay::bend_ratio {5e-11 1e-10 5e-11} 7.8e-11 5 2e-12 }]
} -result {{bend_ratio: "garbled" is not a number} {bend_ratio: 3 corner values, not 4}}

# worst_bend on worst_centre's case: cell (0,0) has corners 19, 27, 29 and 37 ps, cell (1,1)
# 37, 53, 57 and 73 ps. (0,0) at 26 ps: 2 ps at the floor everywhere, 1.0; at 25 ps, 1.5.
# (1,1) at 55 / 1.06 ps: 1.497267 (1.2 at the centre); at 55 / 1.05 ps, 1.244813.

test cellsim-worstbend-1 {worst_bend: cell (1,1) bends more (1.497 against 1.0), centres in order} -body {
    set cen [::cellsim_test::centres [dict create {0 0} 26e-12 {1 1} [expr {55e-12 / 1.06}]] forward]
    lassign [bicorner::delay::worst_bend $wc_ctx $wc_idx1 $wc_idx2 $wc_grid $cen] r i j q
    list [format %.6f $r] $i $j $q
} -result {1.497267 1 1 cell_rise}

test cellsim-worstbend-2 {worst_bend: cell (0,0) bends more (1.5 against 1.245), centres in reverse order} -body {
    set cen [::cellsim_test::centres [dict create {0 0} 25e-12 {1 1} [expr {55e-12 / 1.05}]] reverse]
    lassign [bicorner::delay::worst_bend $wc_ctx $wc_idx1 $wc_idx2 $wc_grid $cen] r i j q
    list [format %.6f $r] $i $j $q
} -result {1.500000 0 0 cell_rise}

test cellsim-worstbend-3 {worst_bend: a grid point without the quantity fails naming it} -body {
    set g [dict replace $wc_grid {3e-10 6e-15} {arc grid status measured rise_transition 3e-11 cell_rise garbled}]
    set cen [::cellsim_test::centres {} forward]
    fails { bicorner::delay::worst_bend $wc_ctx $wc_idx1 $wc_idx2 $g $cen }
} -result {delay point transition 3e-10 load 6e-15: cell_rise not measured ("garbled")}

test cellsim-split-1 {split_cell: a bend at the share (0.8) splits nothing, one just past it splits its cell} -body {
    list [bicorner::delay::split_cell {0.8 2 3 cell_rise}] [bicorner::delay::split_cell {0.800001 2 3 cell_rise}]
} -result {{} {0.800001 2 3 cell_rise}}

# reference_pair

test cellsim-refpair-1 {reference_pair of ci.spec-like values (index 0.01 0.5 1.5 ns, reference 0.5 0.5 ns) is {1 1}} -body {
    bicorner::constraint::reference_pair {constraint_index {1e-11 5e-10 1.5e-09} reference_slews {related 5e-10 constrained 5e-10}}
} -result {1 1}

test cellsim-refpair-2 {reference_pair with unequal slews, in both orders: {0 2} and {2 0}} -body {
    list [bicorner::constraint::reference_pair {constraint_index {1e-11 5e-10 1.5e-09} reference_slews {related 1e-11 constrained 1.5e-09}}] \
        [bicorner::constraint::reference_pair {constraint_index {1e-11 5e-10 1.5e-09} reference_slews {related 1.5e-09 constrained 1e-11}}]
} -result {{0 2} {2 0}}

test cellsim-refpair-3 {reference_pair is {} when a reference slew is not in the index} -body {
    list [bicorner::constraint::reference_pair {constraint_index {1e-11 5e-10 1.5e-09} reference_slews {related 3e-10 constrained 5e-10}}] \
        [bicorner::constraint::reference_pair {constraint_index {1e-11 5e-10 1.5e-09} reference_slews {related 5e-10 constrained 3e-10}}]
} -result {{} {}}

test cellsim-refpair-4 {reference_pair matches by value: 0.5e-9 written as 5.0e-10 is found} -body {
    bicorner::constraint::reference_pair {constraint_index {1e-11 5e-10 1.5e-09} reference_slews {related 5.0e-10 constrained 0.5e-9}}
} -result {1 1}

# run_tasks, spawn and run_sessions

set tasks_tmp [file join [::tcltest::configure -tmpdir] cellsim.[pid]]

# a session whose one status line carries value V, or which exits with status 3 when FAIL
proc ::cellsim_test::session {v name {fail 0}} {
    set q [expr {$fail ? "quit 3" : "quit 0"}]
    set deck "* run_tasks test\nR1 a 0 1k\nV1 a 0 $v\n.control\nop\nlet x = v(a)\necho \"BC arc=a status=measured v=\$&x\"\n$q\n.endc\n.end\n"
    return [list $deck [file join $::tasks_tmp $name] -arcs a]
}

proc ::cellsim_test::values {results} {
    return [lmap r $results {dict get [lindex [dict get $r lines] 0] v}]
}

# runs sessions of the values VS one after the other, then two tasks of its own
proc ::cellsim_test::task {name vs} {
    set out {}
    foreach v $vs {
        lappend out {*}[values [bicorner::cellsim::run_sessions [list [session $v $name.$v]]]]
    }
    set sub [bicorner::cellsim::spawn [list [list ::cellsim_test::pair $name 7] [list ::cellsim_test::pair $name 8]]]
    return [list $name $out $sub]
}

proc ::cellsim_test::pair {name v} {
    return [values [bicorner::cellsim::run_sessions [list [session $v $name.s$v] [session [expr {$v + 0.5}] $name.t$v]]]]
}

test cellsim-tasks-1 {run_tasks gives each task its own results in its own order, with any number of sessions at once} -body {
    set out {}
    foreach jobs {1 3} {
        set ::env(BICORNER_JOBS) $jobs
        lappend out [bicorner::cellsim::run_tasks {{::cellsim_test::task A {1 2}} {::cellsim_test::task B 3}}]
    }
    unset ::env(BICORNER_JOBS)
    set out
} -result {{{A {1 2} {{7 7.5} {8 8.5}}} {B 3 {{7 7.5} {8 8.5}}}} {{A {1 2} {{7 7.5} {8 8.5}}} {B 3 {{7 7.5} {8 8.5}}}}}

test cellsim-tasks-2 {outside run_tasks the same task runs its sessions and tasks in turn} -body {
    ::cellsim_test::task C 5
} -result {C 5 {{7 7.5} {8 8.5}}}

test cellsim-tasks-3 {a failed session fails run_tasks with its error once the others have ended, and leaves no task behind} -body {
    set ::env(BICORNER_JOBS) 2
    set t [list {::cellsim_test::task D {1 2}} [list ::bicorner::cellsim::run_sessions [list [::cellsim_test::session 1 bad 1]]]]
    set r [catch {bicorner::cellsim::run_tasks $t} e]
    unset ::env(BICORNER_JOBS)
    list $r [string match {*bad*exited with status 3*} $e] [file exists [file join $tasks_tmp D.1 exit.code]] \
        [info commands ::bicorner::cellsim::task.*] $bicorner::cellsim::tasks_running
} -result {1 1 1 {} 0}

test cellsim-tasks-4 {an error inside a task fails run_tasks with that error} -body {
    bicorner::cellsim::run_tasks {{::cellsim_test::task E 1} {error "no such pair"}}
} -returnCodes error -result {no such pair}

test cellsim-tasks-5 {run_tasks refuses to run inside a task, which spawns its tasks instead} -body {
    bicorner::cellsim::run_tasks {{bicorner::cellsim::run_tasks {}}}
} -returnCodes error -match glob -result {*spawns its own tasks*}

# runs the session of value V in the shared folder NAME and returns its value
proc ::cellsim_test::shared {name v} {
    return [values [bicorner::cellsim::run_sessions [list [session $v $name]]]]
}

test cellsim-tasks-6 {two tasks asking for the same deck in one run folder at once share one session} -body {
    set ::env(BICORNER_JOBS) 2
    set ::cellsim_test::starts 0
    set count {apply {args {incr ::cellsim_test::starts}}}
    trace add execution ::bicorner::session::start enter $count
    set r [bicorner::cellsim::run_tasks {{::cellsim_test::shared S 4} {::cellsim_test::shared S 4} {::cellsim_test::shared T 5}}]
    trace remove execution ::bicorner::session::start enter $count
    unset ::env(BICORNER_JOBS)
    list $r $::cellsim_test::starts
} -result {{4 4 5} 2}

test cellsim-tasks-7 {two different decks asked for in one run folder fail naming the folder} -body {
    set ::env(BICORNER_JOBS) 2
    set r [catch {bicorner::cellsim::run_tasks {{::cellsim_test::shared U 4} {::cellsim_test::shared U 6}}} e]
    unset ::env(BICORNER_JOBS)
    list $r $e [info commands ::bicorner::cellsim::task.*]
} -result [list 1 "[file normalize [file join $tasks_tmp U]]: two different sessions were asked for in one run folder" {}]

test cellsim-refslews-1 {reference_slews writes an index value as the index does, and keeps one that is not} -body {
    list [bicorner::constraint::reference_slews {constraint_index {1e-11 5.0e-10 1.5e-09} reference_slews {related 0.5e-9 constrained 3e-10}}] \
        [bicorner::constraint::reference_slews {constraint_index {1e-11 5.0e-10 1.5e-09} reference_slews {related 3e-10 constrained 0.5e-9}}]
} -result {{5.0e-10 3e-10} {3e-10 5.0e-10}}

file delete -force $tasks_tmp
cleanupTests
