# Tests of tcl/method/rsm.tcl.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

namespace eval ::rsm_test {}

# the 9 points of the 2-variable spherical CCD at RADIUS: factorial, axial, centre
proc ::rsm_test::ccd {radius} {
    set r [expr {$radius / sqrt(2.0)}]
    set m [expr {-$radius}]
    return [list [list $r $r] [list $r -$r] [list -$r $r] [list -$r -$r] \
        [list $radius 0] [list $m 0] [list 0 $radius] [list 0 $m] {0 0}]
}

# the hand surface 5 + 2 x1 - x2 + 0.5 x1^2 + 0.25 x1 x2 - x2^2 at X
proc ::rsm_test::hand {x} {
    lassign $x x1 x2
    return [expr {5 + 2 * $x1 - $x2 + 0.5 * $x1 * $x1 + 0.25 * $x1 * $x2 - $x2 * $x2}]
}

# greatest absolute difference between the numbers of the equal-shaped lists U and V
proc ::rsm_test::diff {u v} {
    set d 0.0
    foreach a [concat {*}$u] b [concat {*}$v] {
        set d [expr {max($d, abs($a - $b))}]
    }
    return $d
}

# a fit of k = 1 that predicts A + B x
proc ::rsm_test::line {a {b 0.0}} {
    return [dict create k 1 a $a b [list $b] B {{0.0}}]
}

# {ok1 ok2} of FIT at the point {0} simulated at Y
proc ::rsm_test::verdict {fit y range tol} {
    set h [bicorner::rsm::held_out $fit {{0}} [list $y] $range $tol]
    return [list [dict get $h ok1] [dict get $h ok2]]
}

set design [::rsm_test::ccd 3]
set hand_fit [bicorner::rsm::fit $design [lmap x $design {::rsm_test::hand $x}]]

# model rows

test rsm-terms-1 {the model row of k = 2: 1, x1, x2, x1^2, x1 x2, x2^2} -body {
    bicorner::rsm::terms {2 3}
} -result {1.0 2.0 3.0 4.0 6.0 9.0}

test rsm-terms-2 {the model row of k = 3 takes the products in the order (1,1) (1,2) (1,3) (2,2) (2,3) (3,3)} -body {
    bicorner::rsm::terms {2 3 5}
} -result {1.0 2.0 3.0 5.0 4.0 6.0 10.0 9.0 15.0 25.0}

test rsm-terms-3 {term counts} -body {
    lmap k {0 1 2 3 4 5} {bicorner::rsm::nterms $k}
} -result {1 3 6 10 15 21}

test rsm-terms-4 {a garbled coordinate names its place} -body {
    fails {bicorner::rsm::terms {2 x3}}
} -result {coordinate 2: 'x3' is not a finite number}

# the hand case

test rsm-fit-1 {the hand case on the CCD at radius 3 recovers a, b and B to 1e-12} -body {
    list [expr {abs([dict get $hand_fit a] - 5) < 1e-12}] \
        [expr {[::rsm_test::diff [dict get $hand_fit b] {2 -1}] < 1e-12}] \
        [expr {[::rsm_test::diff [dict get $hand_fit B] {{0.5 0.125} {0.125 -1}}] < 1e-12}]
} -result {1 1 1}

test rsm-fit-2 {the hand fit is exact and reports its size} -body {
    list [dict get $hand_fit k] [dict get $hand_fit rank] [dict get $hand_fit points] \
        [expr {[dict get $hand_fit residual_rms] < 1e-12}]
} -result {2 6 9 1}

test rsm-fit-3 {B stays symmetric with its off-diagonal at half the x1 x2 coefficient} -body {
    set B [dict get $hand_fit B]
    list [expr {[lindex $B 0 1] == [lindex $B 1 0]}] [expr {abs([lindex $B 0 1] - 0.125) < 1e-12}]
} -result {1 1}

test rsm-predict-1 {prediction off the design matches the formula} -body {
    # 5 + 3 + 0.7 + 1.125 - 0.2625 - 0.49 = 9.0725
    set x {1.5 -0.7}
    list [expr {abs([bicorner::rsm::predict $hand_fit $x] - [::rsm_test::hand $x]) < 1e-12}] \
        [expr {abs([bicorner::rsm::predict $hand_fit $x] - 9.0725) < 1e-12}]
} -result {1 1}

test rsm-predict-2 {a point of the wrong length names both lengths} -body {
    fails {bicorner::rsm::predict $hand_fit {1 2 3}}
} -result {the point has 3 coordinates, the fit has 2}

test rsm-predict-3 {a fit without B fails} -body {
    fails {bicorner::rsm::predict [dict remove $hand_fit B] {1 2}}
} -result {the fit has no B}

test rsm-fit-4 {a disturbed factorial point leaves a residual, the RMS of the fit's own errors} -body {
    # a stays 5: on this design the centre point alone sets the intercept
    set ys [lmap x $design {::rsm_test::hand $x}]
    lset ys 0 [expr {[lindex $ys 0] + 0.9}]
    set f [bicorner::rsm::fit $design $ys]
    set sum 0.0
    foreach x $design y $ys {
        set sum [expr {$sum + ([bicorner::rsm::predict $f $x] - $y) ** 2}]
    }
    list [expr {[dict get $f residual_rms] > 0.01}] \
        [expr {abs([dict get $f residual_rms] - sqrt($sum / 9)) < 1e-12}] \
        [expr {abs([dict get $f a] - 5) < 1e-12}]
} -result {1 1 1}

# limits of the fit

test rsm-fit-5 {five points for six terms fail} -body {
    fails {bicorner::rsm::fit {{0 0} {1 0} {0 1} {-1 0} {0 -1}} {1 2 3 4 5}}
} -result {5 points are too few for the 6 terms of a quadratic in 2 variables}

test rsm-fit-6 {six points off a common conic fit the six terms exactly} -body {
    set points {{0 0} {1 0} {0 1} {-1 0} {0 -1} {1 1}}
    set f [bicorner::rsm::fit $points [lmap x $points {::rsm_test::hand $x}]]
    list [dict get $f rank] [expr {[::rsm_test::diff [dict get $f B] {{0.5 0.125} {0.125 -1}}] < 1e-12}]
} -result {6 1}

test rsm-fit-7 {points all on the line x2 = 2 x1 fail as rank-deficient at x2} -body {
    set points [lmap t {-2 -1.5 -1 -0.5 0 0.5 1 1.5 2} {list $t [expr {2 * $t}]}]
    fails {bicorner::rsm::fit $points [lmap x $points {::rsm_test::hand $x}]}
} -match glob -result {rank-deficient model matrix: the pivot of term x2 is *, below 1e-10 times the largest column norm *}

test rsm-fit-8 {a CCD at radius 1e-6 falls below the pivot limit at its squares} -body {
    set points [::rsm_test::ccd 1e-6]
    fails {bicorner::rsm::fit $points [lmap x $points {::rsm_test::hand $x}]}
} -match glob -result {rank-deficient model matrix: the pivot of term x1^2 is *}

test rsm-fit-9 {a CCD at radius 1e-4 stays above the pivot limit} -body {
    set points [::rsm_test::ccd 1e-4]
    set f [bicorner::rsm::fit $points [lmap x $points {::rsm_test::hand $x}]]
    list [dict get $f rank] [expr {abs([dict get $f a] - 5) < 1e-9}]
} -result {6 1}

# garbled input

test rsm-fit-10 {a point of the wrong length names its index} -body {
    set points $design
    lset points 3 {1 2 3}
    fails {bicorner::rsm::fit $points {1 2 3 4 5 6 7 8 9}}
} -result {point 4 has 3 coordinates, point 1 has 2}

test rsm-fit-11 {a garbled coordinate names its point} -body {
    set points $design
    lset points 2 1 abc
    fails {bicorner::rsm::fit $points {1 2 3 4 5 6 7 8 9}}
} -result {point 3 coordinate 2: 'abc' is not a finite number}

test rsm-fit-12 {a garbled value names its point} -body {
    fails {bicorner::rsm::fit $design {1 2 3 4 5ps 6 7 8 9}}
} -result {point 5 value: '5ps' is not a finite number}

test rsm-fit-13 {a value of NaN names its point} -body {
    fails {bicorner::rsm::fit $design {1 2 3 4 5 6 NaN 8 9}}
} -result {point 7 value: 'NaN' is not a finite number}

test rsm-fit-14 {a point that is not a list names its index} -body {
    set points $design
    lset points 1 "\{1 2"
    fails {bicorner::rsm::fit $points {1 2 3 4 5 6 7 8 9}}
} -result {point 2 is not a list}

test rsm-fit-15 {a value count that differs fails} -body {
    fails {bicorner::rsm::fit $design {1 2 3 4 5 6 7 8}}
} -result {8 values for 9 points}

test rsm-fit-16 {no points fail} -body {
    fails {bicorner::rsm::fit {} {}}
} -result {no design points}

# range

test rsm-range-1 {the range in both orders} -body {
    list [bicorner::rsm::spread {98 102 100}] [bicorner::rsm::spread {102 98 100}] [bicorner::rsm::spread {7}]
} -result {4.0 4.0 0.0}

test rsm-range-2 {an empty list and a garbled value fail} -body {
    list [fails {bicorner::rsm::spread {}}] [fails {bicorner::rsm::spread {1 2 -}}]
} -result {{no values} {value 3: '-' is not a finite number}}

# held-out bounds: a setup end moving from 98 to 102 ps across the ball, fitted with a wrong slope

set setup_design [lmap x $design {expr {100 + (2.0 / 3) * [lindex $x 0]}}]
set setup_inside {{1.5 0.5} {-2.0 1.0} {0.5 -2.5} {2.5 1.0}}
set setup_sim [lmap x $setup_inside {expr {100 + (2.0 / 3) * [lindex $x 0]}}]

test rsm-held-1 {case 2: the setup end spans 4 ps over the design points} -body {
    bicorner::rsm::spread $setup_design
} -result 4.0

test rsm-held-2 {case 2: the reversed slope passes the first bound and fails the second} -body {
    set f [bicorner::rsm::fit $design [lmap x $design {expr {100 - (2.0 / 3) * [lindex $x 0]}}]]
    set h [bicorner::rsm::held_out $f $setup_inside $setup_sim [bicorner::rsm::spread $setup_design] 0.25]
    # errors 4/3 |x1|: 2, 2.67, 0.67, 3.33 ps; the last has the greatest ratio 3.33 / 5.08
    list [dict get $h ok1] [dict get $h ok2] [dict get $h bound2] [dict get $h worst_index] \
        [format %.4f [dict get $h worst_err]] [format %.4f [dict get $h bound1]]
} -result {1 0 0.5 4 3.3333 5.0833}

test rsm-held-3 {case 2: the flat surface passes the first bound and fails the second} -body {
    set f [bicorner::rsm::fit $design [lrepeat 9 100]]
    set h [bicorner::rsm::held_out $f $setup_inside $setup_sim [bicorner::rsm::spread $setup_design] 0.25]
    list [dict get $h ok1] [dict get $h ok2] [dict get $h bound2] [format %.4f [dict get $h max_err]]
} -result {1 0 0.5 1.6667}

test rsm-held-4 {case 2: a surface 0.49 ps off passes both bounds} -body {
    set f [bicorner::rsm::fit $design [lmap x $design {expr {100.49 + (2.0 / 3) * [lindex $x 0]}}]]
    set h [bicorner::rsm::held_out $f $setup_inside $setup_sim [bicorner::rsm::spread $setup_design] 0.25]
    list [dict get $h ok1] [dict get $h ok2] [format %.6f [dict get $h max_err]]
} -result {1 1 0.490000}

test rsm-held-5 {case 2: a surface 0.51 ps off fails the second bound alone} -body {
    set f [bicorner::rsm::fit $design [lmap x $design {expr {100.51 + (2.0 / 3) * [lindex $x 0]}}]]
    set h [bicorner::rsm::held_out $f $setup_inside $setup_sim [bicorner::rsm::spread $setup_design] 0.25]
    list [dict get $h ok1] [dict get $h ok2]
} -result {1 0}

# held-out bounds at their limits

test rsm-held-6 {5% of |y|: just inside, equal, just past with a large range} -body {
    lmap a {104.99 105 105.01} {::rsm_test::verdict [::rsm_test::line $a] 100 200 0.25}
} -result {{1 1} {1 1} {0 1}}

test rsm-held-7 {the 2 ps floor of the first bound: just inside, equal, just past} -body {
    list {*}[lmap a {11.99 12 12.01} {::rsm_test::verdict [::rsm_test::line $a] 10 200 0.25}] \
        [dict get [bicorner::rsm::held_out [::rsm_test::line 12] {{0}} {10} 200 0.25] bound1]
} -result {{1 1} {1 1} {0 1} 2.0}

test rsm-held-8 {10% of a small range: just inside, just past} -body {
    # bound2 = max(0.4, 0.2) = 0.4
    lmap a {100.39 100.41} {::rsm_test::verdict [::rsm_test::line $a] 100 4 0.1}
} -result {{1 1} {1 0}}

test rsm-held-9 {10% of the range: equal passes, just past fails} -body {
    # bound2 = max(4.0, 0.2) = 4.0
    lmap a {104 104.01} {::rsm_test::verdict [::rsm_test::line $a] 100 40 0.1}
} -result {{1 1} {1 0}}

test rsm-held-10 {2 tol takes over when 10% of the range is smaller} -body {
    # bound2 = max(0.4, 0.5) = 0.5: 0.45 ps would fail 10% of the range alone
    list {*}[lmap a {100.45 100.5 100.51} {::rsm_test::verdict [::rsm_test::line $a] 100 4 0.25}] \
        [dict get [bicorner::rsm::held_out [::rsm_test::line 100] {{0}} {100} 4 0.25] bound2] \
        [dict get [bicorner::rsm::held_out [::rsm_test::line 100] {{0}} {100} 10 0.25] bound2]
} -result {{1 1} {1 1} {1 0} 0.5 1.0}

test rsm-held-11 {one point past the first bound among passing ones fails ok1} -body {
    set h [bicorner::rsm::held_out [::rsm_test::line 100] {{0} {0} {0}} {101 94 99} 200 0.25]
    list [dict get $h ok1] [dict get $h worst_index] [dict get $h errors]
} -result {0 2 {1.0 6.0 1.0}}

# the worst point

test rsm-worst-1 {unequal errors in both orders} -body {
    set f [::rsm_test::line 100]
    list [dict get [bicorner::rsm::held_out $f {{0} {0}} {101 103} 200 0.25] worst_index] \
        [dict get [bicorner::rsm::held_out $f {{0} {0}} {103 101} 200 0.25] worst_index] \
        [dict get [bicorner::rsm::held_out $f {{0} {0}} {101 103} 200 0.25] worst_err] \
        [dict get [bicorner::rsm::held_out $f {{0} {0}} {103 101} 200 0.25] worst_sim]
} -result {2 1 3.0 103.0}

test rsm-worst-2 {the worst goes by ratio to the first bound, the second bound by the greatest error} -body {
    # point 1: y = 1000, error 10, ratio 0.2; point 2: y = 10, error 1, ratio 0.5
    set f [::rsm_test::line 0.0 1.0]
    set h [bicorner::rsm::held_out $f {{1010} {11}} {1000 10} 50 0.25]
    set g [bicorner::rsm::held_out $f {{11} {1010}} {10 1000} 50 0.25]
    list [dict get $h worst_index] [dict get $h worst_err] [dict get $h bound1] \
        [dict get $h max_index] [dict get $h max_err] [dict get $h ok2] \
        [dict get $g worst_index] [dict get $g max_index] [dict get $g ok2]
} -result {2 1.0 2.0 1 10.0 0 1 2 0}

test rsm-worst-3 {equal ratios keep the first point in both orders} -body {
    # y = 100, error 2.5 and y = 10, error 1: both at half their bound
    set f [::rsm_test::line 0.0 1.0]
    list [dict get [bicorner::rsm::held_out $f {{102.5} {11}} {100 10} 200 0.25] worst_err] \
        [dict get [bicorner::rsm::held_out $f {{11} {102.5}} {10 100} 200 0.25] worst_err]
} -result {2.5 1.0}

# garbled held-out input

test rsm-held-12 {no held-out points fail} -body {
    fails {bicorner::rsm::held_out [::rsm_test::line 100] {} {} 4 0.25}
} -result {no held-out points}

test rsm-held-13 {a value count that differs fails} -body {
    fails {bicorner::rsm::held_out [::rsm_test::line 100] {{0} {1}} {100} 4 0.25}
} -result {1 values for 2 points}

test rsm-held-14 {a point of the wrong length names its index} -body {
    fails {bicorner::rsm::held_out $hand_fit {{0 0} {1 2 3}} {5 5} 4 0.25}
} -result {point 2 has 3 coordinates, the fit has 2}

test rsm-held-15 {a garbled value names its point} -body {
    fails {bicorner::rsm::held_out [::rsm_test::line 100] {{0} {1} {2}} {100 100 x} 4 0.25}
} -result {point 3 value: 'x' is not a finite number}

test rsm-held-16 {a garbled coordinate names its point} -body {
    fails {bicorner::rsm::held_out [::rsm_test::line 100] {{0} {?}} {100 100} 4 0.25}
} -result {point 2 coordinate 1: '?' is not a finite number}

test rsm-held-17 {a negative range fails} -body {
    fails {bicorner::rsm::held_out [::rsm_test::line 100] {{0}} {100} -4 0.25}
} -result {range -4.0 and tolerance 0.25 must not be negative}

cleanupTests
