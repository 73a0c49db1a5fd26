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

# estimate, nearest, waves

# results of one end, POL/END rise/setup, with the value F(t, c) (ps) at each of POINTS
proc ::refine_test::end_values {points f} {
    set out {}
    foreach p $points {
        lassign $p t c
        dict set out $p ends rise/setup [dict create status converged value [{*}$f $t $c]]
    }
    return $out
}
# quadratic and linear in the square roots of the slews (s), so that a fit of that order is exact
proc ::refine_test::sq {t c} {
    set u [expr {sqrt($t) * 1e5}]
    set v [expr {sqrt($c) * 1e5}]
    return [expr {40.0 + 12.0 * $u - 3.0 * $v + 0.8 * $u * $u - 0.5 * $u * $v + 0.3 * $v * $v}]
}
proc ::refine_test::lin {t c} { return [expr {20.0 + 9.0 * sqrt($t) * 1e5 + 4.0 * sqrt($c) * 1e5}] }
set ::refine_test::idx {1e-11 1e-10 4e-10 1.5e-9}

test refine-estimate-1 {estimate: a surface quadratic in the square roots of the slews is exact from the 4 x 4 grid, at a centre and beyond the grid} -body {
    set r [::refine_test::end_values [bicorner::cellsim::grid_points $::refine_test::idx $::refine_test::idx] ::refine_test::sq]
    set out {}
    foreach p {{5.5e-11 2.5e-10} {2e-9 5e-12}} {
        lappend out [format %.6f [lindex [bicorner::constraint::estimate $r rise/setup $p] 0]] \
            [format %.6f [::refine_test::sq {*}$p]]
    }
    set out
} -result {44.759720 44.759720 108.509811 108.509811}

test refine-estimate-2 {estimate: 3 to 7 pairs fit a plane, exact on a linear surface; 8 fit a quadratic} -body {
    set pts {{1e-11 1e-11} {1e-10 1e-11} {1e-11 4e-10} {4e-10 4e-10} {1.5e-9 1e-10}}
    set r [::refine_test::end_values [lrange $pts 0 2] ::refine_test::lin]
    set a [lindex [bicorner::constraint::estimate $r rise/setup {1e-10 1e-10}] 0]
    set r [::refine_test::end_values $pts ::refine_test::lin]
    set b [lindex [bicorner::constraint::estimate $r rise/setup {1e-10 1e-10}] 0]
    list [format %.6f $a] [format %.6f $b] [format %.6f [::refine_test::lin 1e-10 1e-10]]
} -result {33.000000 33.000000 33.000000}

test refine-estimate-3 {estimate: one or two pairs give the nearest value, whichever order they are in} -body {
    set near {{1e-10 1e-10} {ends {rise/setup {status converged value 50.0}}}}
    set far {{1.5e-9 1.5e-9} {ends {rise/setup {status converged value 90.0}}}}
    list [bicorner::constraint::estimate [dict merge $near $far] rise/setup {1.2e-10 1e-10}] \
        [bicorner::constraint::estimate [dict merge $far $near] rise/setup {1.2e-10 1e-10}] \
        [lindex [bicorner::constraint::estimate [dict merge $far $near] rise/setup {1.4e-9 1.5e-9}] 0]
} -match glob -result {{50.0 *} {50.0 *} 90.0}

test refine-estimate-4 {estimate skips the pair itself, ends that did not converge and other ends; none left gives nothing} -body {
    set r {{1e-10 1e-10} {ends {rise/setup {status converged value 50.0}}}
           {4e-10 1e-10} {ends {rise/setup {status unbracketed value 0} fall/setup {status converged value 70.0}}}}
    list [bicorner::constraint::estimate $r rise/setup {1e-10 1e-10}] \
        [lindex [bicorner::constraint::estimate $r rise/setup {4e-10 1e-10}] 0]
} -result {{} 50.0}

test refine-estimate-5 {estimate: a neighbour value cut mid-number fails naming the end and the pair} -body {
    set r {{1e-10 1e-10} {ends {rise/setup {status converged value 1.3e}}}}
    bicorner::constraint::estimate $r rise/setup {4e-10 1e-10}
} -returnCodes error -result {end rise/setup at 100.00 ps, 100.00 ps is converged without a number for its value ("1.3e")}

test refine-estimate-6 {estimate: a converged neighbour without a value fails naming the end and the pair} -body {
    set r {{1e-10 4e-10} {ends {rise/setup {status converged count 5}}}}
    bicorner::constraint::estimate $r rise/setup {4e-10 1e-10}
} -returnCodes error -result {end rise/setup at 100.00 ps, 400.00 ps is converged without a number for its value (none)}

test refine-nearest-1 {nearest orders by distance, the same in both input orders, and keeps the first of equals first} -body {
    list [bicorner::constraint::nearest {{3 4 a} {0 1 b} {1 0 c}}] \
        [bicorner::constraint::nearest {{1 0 c} {0 1 b} {3 4 a}}]
} -result {{{0 1 b} {1 0 c} {3 4 a}} {{1 0 c} {0 1 b} {3 4 a}}}

test refine-waves-1 {waves: nearest to the reference slews first, each wave as large as the pairs measured before it, at least 2} -body {
    set grid [bicorner::cellsim::grid_points {1e-11 1e-10 4e-10 1.5e-9} {1e-11 1e-10 4e-10 1.5e-9}]
    set w [bicorner::constraint::waves $grid {5e-10 5e-10} 1]
    list [lmap x $w {llength $x}] [lindex $w 0 0] [lindex $w end end]
} -result {{2 3 6 5} {4e-10 4e-10} {1e-11 1e-11}}

test refine-waves-2 {waves orders unequal distances the same in both input orders} -body {
    list [bicorner::constraint::waves {{1e-11 1e-11} {4e-10 4e-10} {1.5e-9 1.5e-9}} {5e-10 5e-10} 4] \
        [bicorner::constraint::waves {{1.5e-9 1.5e-9} {4e-10 4e-10} {1e-11 1e-11}} {5e-10 5e-10} 4]
} -result {{{{4e-10 4e-10} {1.5e-9 1.5e-9} {1e-11 1e-11}}} {{{4e-10 4e-10} {1.5e-9 1.5e-9} {1e-11 1e-11}}}}

test refine-around-1 {around: a bracket to 0.01 ps exactly twice the half width wide} -body {
    lmap e {10.123 -3.456} {bicorner::constraint::around $e 0.24}
} -result {{9.88 10.36} {-3.70 -3.22}}

test refine-solve-1 {solve: a 3 x 3 system that needs a row swap; a singular one gives nothing} -body {
    list [lmap x [bicorner::constraint::solve {{0 2 1} {1 1 1} {2 0 3}} {5 4 5}] {format %.6f $x}] \
        [bicorner::constraint::solve {{1 2} {2 4}} {3 6}]
} -result {{1.000000 2.000000 1.000000} {}}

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

# A contour's result at the reference pair as run_pairs leaves it: both ends converged in its own
# session (ps), two points of a rise contour, and the cold retry's setup end in the merged ends.
proc ::refine_test::contour_result {} {
    set lines {rise/setup {status converged value 80 count 15} rise/hold {status converged value -160 count 15}
        rise/contour/start {status measured value 750} rise/contour.1 {status converged value 90 count 3}
        rise/contour.1/th {status measured value 800} rise/contour.2 {status converged value 81 count 3}
        rise/contour.2/th {status measured value 1400}}
    return [dict create relaxed 2.2e-9 ends [dict replace $lines rise/setup {status converged value 79 count 9}] \
        contour [dict create session S/setup_hold.D.CLK.r0.0 ends $lines]]
}

test refine-contour-1 {a contour reads its ends and points as its own session printed them} -body {
    set c [bicorner::constraint::contour $::refine_test::ctx $::refine_test::arc rise {5e-10 5e-10} [::refine_test::contour_result] 2]
    list [dict get $c setup value] [dict get $c start] [lmap p [dict get $c points] {list [dict get $p th] [dict get $p ts]}]
} -result {8e-11 7.5e-10 {{8e-10 9e-11} {1.4e-9 8.1e-11}}}

test refine-contour-2 {a contour short of one point, or of every line of its polarity, fails naming its session} -body {
    set r [::refine_test::contour_result]
    set one [dict get $r contour ends]
    dict unset one rise/contour.2
    set all [dict filter [dict get $r contour ends] key rise/setup rise/hold]
    list [fails { bicorner::constraint::contour $::refine_test::ctx $::refine_test::arc rise {5e-10 5e-10} [dict set r contour ends $one] 2 }] \
        [fails { bicorner::constraint::contour $::refine_test::ctx $::refine_test::arc rise {5e-10 5e-10} [dict set r contour ends $all] 2 }]
} -result {{c setup_hold.D.CLK: the rise contour has no line for point 2, though its setup and hold ends converged (session S/setup_hold.D.CLK.r0.0)} {c setup_hold.D.CLK: the rise contour has no line for start, point 1, point 2, though its setup and hold ends converged (session S/setup_hold.D.CLK.r0.0)}}

test refine-contour-3 {a contour whose hold end did not converge in its session has no point} -body {
    set r [::refine_test::contour_result]
    set lines [dict filter [dict get $r contour ends] key rise/setup rise/hold]
    dict set lines rise/hold status unbracketed
    dict set lines rise/contour {status measured value 0}
    set c [bicorner::constraint::contour $::refine_test::ctx $::refine_test::arc rise {5e-10 5e-10} [dict set r contour ends $lines] 2]
    list [dict get $c hold status] [dict get $c points] [dict get $c start]
} -result {unbracketed {} {}}

test refine-bracket-1 {constraint::bracket clips a warm bracket to the cold one and lets it move within it; else the cold one} -body {
    list [bicorner::constraint::bracket {rise/setup {-50 50}} rise/setup -20 2000] \
        [bicorner::constraint::bracket {} rise/setup -20 2000] \
        [bicorner::constraint::bracket {rise/setup {3000 4000}} rise/setup -20 2000]
} -result {{-20.00 50.00 {-20 2000 70.00}} {-20 2000 {}} {-20 2000 {}}}

# A bisection from a bracket around one neighbour's value (50 ps), in ngspice, with a trial that
# passes from TRUTH on: the bracket is [49.76, 50.24] ps.
proc ::refine_test::from_neighbour {truth dir} {
    set ctx {spec {tolerance 0.25e-12 iterations 24}}
    set r {{1e-10 1e-10} {ends {rise/setup {status converged value 50.0}}}}
    lassign [bicorner::constraint::estimate $r rise/setup {1.2e-10 1e-10}] est
    set warm [dict create rise/setup [bicorner::constraint::around $est 0.24]]
    lassign [bicorner::constraint::bracket $warm rise/setup -100 2000] lo hi grow
    set trial "  let okv = \$x ge $truth\n  set ok = \"\$&okv\"\n  set dmeas = 0"
    set block [bicorner::constraint::bisection $ctx t/rise/p0./setup ts $lo $hi $trial s_rise unbracketed 0 $grow]
    set deck "* bracket from a neighbour\nR1 a 0 1k\nV1 a 0 1\n.control\n$block\nquit 0\n.endc\n.end\n"
    set l [lindex [dict get [bicorner::session::run $deck $dir -arcs t/rise/p0./setup] lines] 0]
    return [list $lo $hi [dict get $l status] [dict get $l moves] [dict get $l count] [dict get $l value]]
}

test refine-bracket-2 {a bracket from a neighbour: an end 0.01 ps past its high end moves it outward once; 0.01 ps inside, it does not move} -body {
    list [::refine_test::from_neighbour 50.25 [file join $tmp past]] [::refine_test::from_neighbour 50.23 [file join $tmp inside]]
} -result {{49.76 50.24 converged 1 3 50.48} {49.76 50.24 converged 0 3 50.24}}

test refine-bracket-3 {a bracket from a neighbour: an end 0.01 ps below its low end moves it outward, downwards} -body {
    ::refine_test::from_neighbour 49.75 [file join $tmp below]
} -result {49.76 50.24 converged 1 4 49.76}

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
