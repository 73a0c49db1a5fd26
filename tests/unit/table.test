package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::table_test {}

# A 3x4 table of f(x1, x2) = x1^2 + 3*x1*x2 + x2^3 on the uneven grid
# index_1 = 1 2 4, index_2 = 0.5 1 2 3 (rows follow index_1):
#   x1=1: 1+1.5+0.125=2.625   1+3+1=5     1+6+8=15    1+9+27=37
#   x1=2: 4+3+0.125=7.125     4+6+1=11    4+12+8=24   4+18+27=49
#   x1=4: 16+6+0.125=22.125   16+12+1=29  16+24+8=48  16+36+27=79
# The corners 2.625, 37, 22.125, 79 all differ, and f is not bilinear, so a
# lookup that uses the wrong cell or the wrong axis gives another number.
set T {
    index_1 {1 2 4}
    index_2 {0.5 1 2 3}
    values {{2.625 5 15 37} {7.125 11 24 49} {22.125 29 48 79}}
}

# rounded to 9 decimals for comparing
proc ::table_test::r9 {x} {
    return [format %.9f $x]
}

# the error of SCRIPT, "no error" when it succeeds
proc ::table_test::message {script} {
    if {[catch {uplevel 1 $script} m]} {
        return $m
    }
    return "no error"
}

test table-grid-1 {at grid points the grid values} -body {
    lmap p {{1 0.5} {2 2} {4 3} {2 1} {4 0.5}} {::table_test::r9 [bicorner::table::lookup $T {*}$p]}
} -result [lmap v {2.625 24 79 11 22.125} {::table_test::r9 $v}]

test table-inner-1 {inside an interior interval, off the grid in both axes} -body {
    # x1 = 1.25: interval 0 [1, 2], t = 0.25; x2 = 1.75: interval 1 [1, 2], u = 0.75
    # row x1=1: 5 + 0.75 * (15 - 5) = 12.5
    # row x1=2: 11 + 0.75 * (24 - 11) = 20.75
    # value: 12.5 + 0.25 * (20.75 - 12.5) = 14.5625  (f itself: 13.484375)
    ::table_test::r9 [bicorner::table::lookup $T 1.25 1.75]
} -result [::table_test::r9 14.5625]

test table-last-1 {in the last interval of both axes} -body {
    # x1 = 3.5: interval 1 [2, 4], t = 0.75; x2 = 2.2: interval 2 [2, 3], u = 0.2
    # row x1=2: 24 + 0.2 * (49 - 24) = 29
    # row x1=4: 48 + 0.2 * (79 - 48) = 54.2
    # value: 29 + 0.75 * (54.2 - 29) = 47.9
    ::table_test::r9 [bicorner::table::lookup $T 3.5 2.2]
} -result [::table_test::r9 47.9]

test table-extra-1 {above the grid in both axes: the last intervals, extended} -body {
    # x1 = 5: interval 1 [2, 4], t = 1.5; x2 = 4: interval 2 [2, 3], u = 2
    # row x1=2: 24 + 2 * (49 - 24) = 74
    # row x1=4: 48 + 2 * (79 - 48) = 110
    # value: 74 + 1.5 * (110 - 74) = 128
    ::table_test::r9 [bicorner::table::lookup $T 5 4]
} -result [::table_test::r9 128]

test table-extra-2 {below the grid in both axes: the first intervals, extended} -body {
    # x1 = 0.5: interval 0 [1, 2], t = -0.5; x2 = 0.25: interval 0 [0.5, 1], u = -0.5
    # row x1=1: 2.625 - 0.5 * (5 - 2.625) = 1.4375
    # row x1=2: 7.125 - 0.5 * (11 - 7.125) = 5.1875
    # value: 1.4375 - 0.5 * (5.1875 - 1.4375) = -0.4375
    ::table_test::r9 [bicorner::table::lookup $T 0.5 0.25]
} -result [::table_test::r9 -0.4375]

test table-extra-3 {below in index_1, above in index_2} -body {
    # x1 = 0: interval 0, t = -1; x2 = 3.5: interval 2, u = 1.5
    # row x1=1: 15 + 1.5 * (37 - 15) = 48
    # row x1=2: 24 + 1.5 * (49 - 24) = 61.5
    # value: 48 - 1 * (61.5 - 48) = 34.5
    ::table_test::r9 [bicorner::table::lookup $T 0 3.5]
} -result [::table_test::r9 34.5]

test table-swap-1 {swapped axes give another, wrong value} -body {
    # lookup at (1.75, 1.25): t = 0.75 in [1, 2], u = 0.25 in [1, 2]
    # row x1=1: 5 + 0.25 * 10 = 7.5; row x1=2: 11 + 0.25 * 13 = 14.25
    # value: 7.5 + 0.75 * 6.75 = 12.5625, not the 14.5625 of (1.25, 1.75)
    list [::table_test::r9 [bicorner::table::lookup $T 1.75 1.25]] [::table_test::r9 [bicorner::table::lookup $T 1.25 1.75]]
} -result [list [::table_test::r9 12.5625] [::table_test::r9 14.5625]]

test table-1d-1 {1-D table: inside, at a point, both sides outside} -body {
    # index 0.1 0.3 1.0, values 1 2 9
    # 0.2: 1 + 0.5 * 1 = 1.5; 0.65: 2 + 0.5 * 7 = 5.5
    # 1.5: t = (1.5 - 0.3) / 0.7 = 12/7, 2 + 12/7 * 7 = 14; 0: t = -0.5, 1 - 0.5 * 1 = 0.5
    set d {index_1 {0.1 0.3 1.0} index_2 {} values {{1 2 9}}}
    lmap x {0.2 0.3 0.65 1.5 0} {::table_test::r9 [bicorner::table::lookup $d $x]}
} -result [lmap v {1.5 2 5.5 14 0.5} {::table_test::r9 $v}]

test table-1d-2 {1-D table takes one argument} -body {
    ::table_test::message {bicorner::table::lookup {index_1 {1 2} index_2 {} values {{1 2}}} 1 2}
} -result {a 1-D table takes one argument, got 2}

test table-2d-1 {2-D table needs two arguments} -body {
    ::table_test::message {bicorner::table::lookup $T 1}
} -result {a 2-D table takes two arguments, got 1}

test table-single-1 {a single-point axis is constant along it} -body {
    # index_1 one point: the row along index_2 whatever x1; x2 = 1.5: 10 + 0.5 * 10 = 15
    set d {index_1 {0.5} index_2 {1 2} values {{10 20}}}
    lmap x1 {0 0.5 7} {::table_test::r9 [bicorner::table::lookup $d $x1 1.5]}
} -result [lmap v {15 15 15} {::table_test::r9 $v}]

test table-single-2 {a single-point index_2 is constant along it} -body {
    # x1 = 3 in [2, 4]: 10 + 0.5 * (30 - 10) = 20, for any x2
    set d {index_1 {2 4} index_2 {0.1} values {{10} {30}}}
    lmap x2 {0 0.1 9} {::table_test::r9 [bicorner::table::lookup $d 3 $x2]}
} -result [lmap v {20 20 20} {::table_test::r9 $v}]

test table-order-1 {an index_1 that is not strictly increasing fails} -body {
    ::table_test::message {bicorner::table::lookup {index_1 {1 2 2} index_2 {1 2} values {{1 2} {3 4} {5 6}}} 1 1}
} -result {index_1 is not strictly increasing: 2 then 2}

test table-order-2 {a decreasing index_2 fails} -body {
    ::table_test::message {bicorner::table::lookup {index_1 {1 2} index_2 {3 2 1} values {{1 2 3} {4 5 6}}} 1 1}
} -result {index_2 is not strictly increasing: 3 then 2}

test table-shape-1 {rows of values for another index_1 length fail} -body {
    ::table_test::message {bicorner::table::lookup {index_1 {1 2 3} index_2 {1 2} values {{1 2} {3 4}}} 1 1}
} -result {2 rows of values for 3 index_1 points}

test table-shape-2 {a short row fails} -body {
    ::table_test::message {bicorner::table::lookup {index_1 {1 2} index_2 {1 2} values {{1 2} {3}}} 1 1}
} -result {values row 2 has 1 entries for 2 index points}

test table-shape-3 {a value that is not a number fails} -body {
    ::table_test::message {bicorner::table::lookup {index_1 {1 2} index_2 {} values {{1 abc}}} 1}
} -result {1-D values entry 'abc' is not a number}

test table-shape-4 {a table without values fails} -body {
    ::table_test::message {bicorner::table::lookup {index_1 {1 2} index_2 {}} 1}
} -result {no values in the table}

test table-bracket-1 {bracket: interval and fraction inside, at points, outside} -body {
    lmap x {1 1.5 2 3 4 0 6} {bicorner::table::bracket {1 2 4} $x}
} -result {{0 0.0} {0 0.5} {1 0.0} {1 0.5} {1 1.0} {0 -1.0} {1 2.0}}

test table-bracket-2 {bracket: one point, and an argument that is not a number} -body {
    list [bicorner::table::bracket {3} 7] [::table_test::message {bicorner::table::bracket {1 2} x}]
} -result {{0 0.0} {'x' is not a number}}

test table-bracket-3 {bracket: empty index fails} -body {
    ::table_test::message {bicorner::table::bracket {} 1}
} -result {index is empty}

namespace delete ::table_test
cleanupTests
