# refine.test: the between-point refinement of constraint grids (cellsim::point_ratios,
# max_ratio, warm_brackets, split_list; bench::bracket) and parallel sessions (sim::run_many).
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner

set tmp [file join [::tcltest::configure -tmpdir] refine.[pid]]
file mkdir $tmp

namespace eval ::refine_test {
    # A setup_hold arc of a flip-flop clocked on CLK (rising edge), for table_map.
    variable ctx [dict create cell [dict create name c ff [dict create args {IQ IQ_N} clocked_on CLK next_state D]]]
    variable arc [dict create kind setup_hold id setup_hold.D.CLK pin D]

    # Returns run_pairs-shaped results on the grid points and extra points of F(t, c) (ps), all
    # four ends carrying the same value.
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
    # A surface that bilinear interpolation reproduces exactly.
    proc flat {t c} { return [expr {100.0 + 2e11 * $t + 1e11 * $c + 1e20 * $t * $c}] }
}

test refine-split-1 {split_list keeps order and cuts at the size} -body {
    bicorner::cellsim::split_list {a b c d e} 2
} -result {{a b} {c d} e}

test refine-split-2 {split_list does not depend on a job count: size 3 of 9 gives 3 chunks} -body {
    llength [bicorner::cellsim::split_list {1 2 3 4 5 6 7 8 9} 3]
} -result 3

test refine-split-3 {split_list refuses a size of 0} -body {
    bicorner::cellsim::split_list {a b} 0
} -returnCodes error -match glob -result {*positive integer*}

test refine-ratio-1 {point_ratios: an exactly bilinear surface gives ratio 0 at a centre} -body {
    set idx {1e-11 5e-10}
    set grid {{1e-11 1e-11} {1e-11 5e-10} {5e-10 1e-11} {5e-10 5e-10} {2.55e-10 2.55e-10}}
    set r [::refine_test::results $grid ::refine_test::flat]
    set d [bicorner::cellsim::point_ratios $::refine_test::ctx $::refine_test::arc $idx $idx $r {{2.55e-10 2.55e-10}}]
    format %.6f [dict get $d {2.55e-10 2.55e-10}]
} -result 0.000000

test refine-ratio-2 {point_ratios: a centre 2 ps off a 20 ps value is at the limit (ratio 1), 2.1 ps past it} -body {
    # grid values all 20 ps (2e-11 s after the ps->s step below); the centre direct value is
    # 22 ps or 22.1 ps; the limit is max(5%, 2 ps) of the direct value: 2 ps for both.
    set idx {1e-11 5e-10}
    set grid {{1e-11 1e-11} {1e-11 5e-10} {5e-10 1e-11} {5e-10 5e-10}}
    set out {}
    foreach dv {22.0 22.1} {
        set r [::refine_test::results $grid {apply {{t c} {return 20.0}}}]
        set centre [::refine_test::results {{2.55e-10 2.55e-10}} [list apply [list {t c} "return $dv"]]]
        set r [dict merge $r $centre]
        lappend out [format %.3f [bicorner::cellsim::max_ratio \
            [bicorner::cellsim::point_ratios $::refine_test::ctx $::refine_test::arc $idx $idx $r {{2.55e-10 2.55e-10}}]]]
    }
    set out
} -result {1.000 1.050}

test refine-ratio-3 {point_ratios passes over a table with an entry short of a value} -body {
    set idx {1e-11 5e-10}
    set grid {{1e-11 1e-11} {1e-11 5e-10} {5e-10 1e-11} {5e-10 5e-10} {2.55e-10 2.55e-10}}
    set r [::refine_test::results $grid ::refine_test::flat]
    foreach k {rise/setup fall/setup rise/hold fall/hold} {
        dict set r {1e-11 1e-11} ends $k [dict create status unbracketed value 0]
    }
    bicorner::cellsim::point_ratios $::refine_test::ctx $::refine_test::arc $idx $idx $r {{2.55e-10 2.55e-10}}
} -result {{2.55e-10 2.55e-10} 0.0}

test refine-max-1 {max_ratio picks the greatest in both orders, 0 for none} -body {
    list [bicorner::cellsim::max_ratio {a 1.5 b 0.5}] [bicorner::cellsim::max_ratio {a 0.5 b 1.5}] \
        [bicorner::cellsim::max_ratio {}]
} -result {1.5 1.5 0.0}

test refine-warm-1 {warm_brackets: estimate plus and minus max(20 ps, 10%)} -body {
    # values in ps through end_value's 1e-12: grid all 100 ps and 300 ps rows
    set idx {1e-11 5e-10}
    set r {}
    foreach p {{1e-11 1e-11} {1e-11 5e-10}} { dict set r $p [dict create ends [dict create rise/setup {status converged value 100} fall/setup {status converged value 100} rise/hold {status converged value 100} fall/hold {status converged value 100}]] }
    foreach p {{5e-10 1e-11} {5e-10 5e-10}} { dict set r $p [dict create ends [dict create rise/setup {status converged value 300} fall/setup {status converged value 300} rise/hold {status converged value 300} fall/hold {status converged value 300}]] }
    set w [bicorner::cellsim::warm_brackets $::refine_test::ctx $::refine_test::arc $idx $idx $r {{2.55e-10 1e-11}}]
    lmap x [dict get $w {2.55e-10 1e-11} rise/setup] {format %.2f $x}
} -result {180.00 220.00}

test refine-bracket-1 {bench::bracket clips a warm bracket to the cold one, else gives the cold one} -body {
    list [bicorner::bench::bracket {rise/setup {-50 50}} rise/setup -20 2000] \
        [bicorner::bench::bracket {} rise/setup -20 2000] \
        [bicorner::bench::bracket {rise/setup {3000 4000}} rise/setup -20 2000]
} -result {{-20.00 50.00} {-20 2000} {-20 2000}}

proc ::refine_test::deck {v fail} {
    set q [expr {$fail ? "quit 3" : "quit 0"}]
    return "* run_many test\nR1 a 0 1k\nV1 a 0 $v\n.control\nop\nlet x = v(a)\necho \"BC arc=a status=measured v=\$&x\"\n$q\n.endc\n.end\n"
}

test refine-many-1 {run_many returns every session's lines in order, two at once} -body {
    set s {}
    foreach v {1 2 3} { lappend s [list [::refine_test::deck $v 0] [file join $tmp many$v] -arcs a] }
    lmap r [bicorner::sim::run_many 2 $s] {dict get [lindex [dict get $r lines] 0] v}
} -result {1 2 3}

test refine-many-2 {run_many raises a failed session's error after all have ended} -body {
    set s [list [list [::refine_test::deck 1 0] [file join $tmp fail1] -arcs a] \
        [list [::refine_test::deck 2 1] [file join $tmp fail2] -arcs a]]
    list [catch {bicorner::sim::run_many 2 $s} e] [string match {*exited with status 3*fail2*} $e] \
        [file exists [file join $tmp fail1 exit.code]]
} -result {1 1 1}

test refine-many-3 {run_many refuses a job count of 0} -body {
    bicorner::sim::run_many 0 {}
} -returnCodes error -match glob -result {*positive integer*}

file delete -force $tmp
cleanupTests
