# Tests of tcl/method/doe.tcl.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

namespace eval ::doe_test {}

proc ::doe_test::dot {a b} {
    set s 0
    foreach x $a y $b {
        set s [expr {$s + $x * $y}]
    }
    return $s
}

proc ::doe_test::column {rows j} {
    lmap row $rows {lindex $row $j}
}

# problems of the two-level design ROWS of K columns: an entry other than 1 or -1, a column sum
# other than 0 or a pair of columns with a non-zero dot product
proc ::doe_test::pb_problems {rows k} {
    set problems {}
    foreach row $rows {
        if {[llength $row] != $k} {
            lappend problems "row '$row' has [llength $row] entries"
        }
        foreach v $row {
            if {$v ni {1 -1}} {
                lappend problems "entry '$v'"
            }
        }
    }
    for {set a 0} {$a < $k} {incr a} {
        set ca [column $rows $a]
        if {[tcl::mathop::+ {*}$ca] != 0} {
            lappend problems "column $a is unbalanced"
        }
        for {set b [expr {$a + 1}]} {$b < $k} {incr b} {
            if {[dot $ca [column $rows $b]] != 0} {
                lappend problems "columns $a and $b are not orthogonal"
            }
        }
    }
    return $problems
}

# pairs of aliased columns among the K mains and their two-factor products on the two-level rows
# ROWS, none in a resolution V design
proc ::doe_test::aliases {rows k} {
    set names {}
    set columns {}
    for {set a 0} {$a < $k} {incr a} {
        lappend names $a
        lappend columns [column $rows $a]
    }
    for {set a 0} {$a < $k} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $k} {incr b} {
            lappend names $a*$b
            lappend columns [lmap x [column $rows $a] y [column $rows $b] {expr {$x * $y}}]
        }
    }
    set aliased {}
    for {set i 0} {$i < [llength $columns]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $columns]} {incr j} {
            if {[dot [lindex $columns $i] [lindex $columns $j]] != 0} {
                lappend aliased [list [lindex $names $i] [lindex $names $j]]
            }
        }
    }
    return $aliased
}

proc ::doe_test::norm {point} {
    expr {sqrt([dot $point $point])}
}

# pb_size

test doe-pbsize-1 {least multiple of 4 above k, on both sides of each step} -body {
    lmap k {1 3 4 7 8 11 12} {bicorner::doe::pb_size $k}
} -result {4 4 8 8 12 12 16}

test doe-pbsize-2 {k below 1 or not an integer fails} -body {
    lmap k {0 -3 2.5 two {}} {fails {bicorner::doe::pb_size $k}}
} -result [lmap k {0 -3 2.5 two {}} {
    string cat "k '$k' is not an integer of at least 1"
}]

# pb_design

test doe-pbdesign-1 {run counts and shape} -body {
    lmap k {2 3 7 11 19 23} {
        set d [bicorner::doe::pb_design $k]
        list [llength $d] [lsort -unique [lmap row $d {llength $row}]]
    }
} -result {{4 2} {4 3} {8 7} {12 11} {20 19} {24 23}}

test doe-pbdesign-2 {columns balanced and pairwise orthogonal} -body {
    lmap k {2 3 7 11 19 23} {::doe_test::pb_problems [bicorner::doe::pb_design $k] $k}
} -result {{} {} {} {} {} {}}

test doe-pbdesign-3 {the Sylvester design of 32 runs, its 31 columns} -body {
    ::doe_test::pb_problems [bicorner::doe::pb_design 31] 31
} -result {}

test doe-pbdesign-4 {the checker finds an unbalanced and a non-orthogonal design} -body {
    list [::doe_test::pb_problems {{1 1} {1 -1} {-1 1} {1 1}} 2] \
        [::doe_test::pb_problems {{1 1} {1 1} {-1 -1} {-1 -1}} 2]
} -result {{{column 0 is unbalanced} {column 1 is unbalanced}} {{columns 0 and 1 are not orthogonal}}}

test doe-pbdesign-5 {12 runs: the generator row of Plackett and Burman, shifted, and a row of -1} -body {
    set d [bicorner::doe::pb_design 11]
    list [lindex $d 0] [lindex $d 1] [lindex $d end]
} -result {{1 1 -1 1 1 1 -1 -1 -1 1 -1} {-1 1 1 -1 1 1 1 -1 -1 -1 1} {-1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1}}

test doe-pbdesign-6 {k needing 28 runs fails naming k} -body {
    fails {bicorner::doe::pb_design 24}
} -match glob -result {k = 24 needs 28 runs, *}

test doe-pbdesign-7 {a bad k fails} -body {
    fails {bicorner::doe::pb_design 0}
} -result {k '0' is not an integer of at least 1}

# main_effects

set ::doe_test::d4 {{-1 -1} {1 -1} {-1 1} {1 1}}

test doe-effects-1 {y = 10 + 2 x1 - 3 x2 gives effects 4 and -6} -body {
    set ys [lmap row $::doe_test::d4 {expr {10 + 2 * [lindex $row 0] - 3 * [lindex $row 1]}}]
    list $ys [bicorner::doe::main_effects $::doe_test::d4 $ys]
} -result {{11 15 5 9} {4.0 -6.0}}

test doe-effects-2 {the same coefficients on swapped variables, effects swapped} -body {
    set ys [lmap row $::doe_test::d4 {expr {10 - 3 * [lindex $row 0] + 2 * [lindex $row 1]}}]
    bicorner::doe::main_effects $::doe_test::d4 $ys
} -result {-6.0 4.0}

test doe-effects-3 {a word among the responses fails naming the row} -body {
    fails {bicorner::doe::main_effects $::doe_test::d4 {11 15 five 9}}
} -result {response of row 3: 'five' is not a finite number}

test doe-effects-4 {one response short fails} -body {
    fails {bicorner::doe::main_effects $::doe_test::d4 {11 15 5}}
} -result {3 responses for 4 design rows}

test doe-effects-5 {a design entry other than 1 or -1 fails naming the row} -body {
    list [fails {bicorner::doe::main_effects {{1 1} {-1 0} {1 -1} {-1 -1}} {1 2 3 4}}] \
        [fails {bicorner::doe::main_effects {{1 1} {-1 1} {1} {-1 -1}} {1 2 3 4}}]
} -result {{design row 2 holds '0', not 1 or -1} {design row 3 has 1 entries, row 1 has 2}}

test doe-effects-6 {a column on one level fails} -body {
    fails {bicorner::doe::main_effects {{1 1} {1 -1}} {1 2}}
} -result {column 1 does not take both levels}

test doe-effects-7 {on an 8-run design each coefficient comes back as twice itself} -body {
    set d [bicorner::doe::pb_design 7]
    set b {0.5 -1.25 0 3 -0.75 2 -2}
    set ys [lmap row $d {expr {1 + [::doe_test::dot $b $row]}}]
    bicorner::doe::main_effects $d $ys
} -result {1.0 -2.5 0.0 6.0 -1.5 4.0 -4.0}

# keep

test doe-keep-1 {just past the threshold is kept, just under and equal are dropped} -body {
    list [bicorner::doe::keep 1.001e-12 50e-12 1e-12 1] \
        [bicorner::doe::keep 0.999e-12 50e-12 1e-12 1] \
        [bicorner::doe::keep 1e-12 50e-12 1e-12 1] \
        [bicorner::doe::keep -1.001e-12 50e-12 1e-12 1]
} -result {1 0 0 1}

test doe-keep-2 {on a large scale the percentage takes over} -body {
    # 1% of 1 ns is 10 ps, above the 1 ps threshold
    list [bicorner::doe::keep 5e-12 1e-9 1e-12 1] \
        [bicorner::doe::keep 9.99e-12 -1e-9 1e-12 1] \
        [bicorner::doe::keep 10.01e-12 1e-9 1e-12 1] \
        [bicorner::doe::keep -10.01e-12 -1e-9 1e-12 1]
} -result {0 0 1 1}

test doe-keep-3 {a word or a negative limit fails} -body {
    list [fails {bicorner::doe::keep 1e-12 big 1e-12 1}] \
        [fails {bicorner::doe::keep 1e-12 1e-9 -1e-12 1}]
} -result {{scale: 'big' is not a finite number} {threshold '-1e-12' and pct '1' must not be negative}}

# ccd

test doe-ccd-1 {point counts: full factorial to k = 4, half fraction at 5, 6, 7, quarter at 8} -body {
    lmap k {1 2 3 4 5 6 7 8} {llength [bicorner::doe::ccd $k 3]}
} -result [list 5 [expr {4 + 4 + 1}] [expr {8 + 6 + 1}] [expr {16 + 8 + 1}] \
    [expr {16 + 10 + 1}] [expr {32 + 12 + 1}] [expr {64 + 14 + 1}] [expr {64 + 16 + 1}]]

test doe-ccd-2 {every point but the last at radius z, the last the centre} -body {
    set bad {}
    foreach k {1 2 3 4 5 6 7 8} {
        foreach z {1 3 4.5} {
            set points [bicorner::doe::ccd $k $z]
            foreach p [lrange $points 0 end-1] {
                if {abs([::doe_test::norm $p] - $z) > 1e-12} {
                    lappend bad "k $k z $z: $p"
                }
            }
            if {[lindex $points end] != [lrepeat $k 0.0]} {
                lappend bad "k $k: last point [lindex $points end]"
            }
        }
    }
    set bad
} -result {}

test doe-ccd-3 {order: factorial, axial, centre} -body {
    bicorner::doe::ccd 2 2
} -result [list {*}[lmap p {{-1 -1} {1 -1} {-1 1} {1 1}} {lmap v $p {expr {$v * 2 / sqrt(2)}}}] \
    {-2.0 0.0} {2.0 0.0} {0.0 -2.0} {0.0 2.0} {0.0 0.0}]

test doe-ccd-4 {the factorial part of 5 to 8 variables is of resolution V} -body {
    lmap k {5 6 7 8} {::doe_test::aliases [bicorner::doe::ccd_fraction $k] $k}
} -result {{} {} {} {}}

test doe-ccd-5 {the alias check finds a resolution IV fraction (E = ABC)} -body {
    set rows [lmap row [bicorner::doe::ccd_fraction 4] {
        concat $row [expr {[lindex $row 0] * [lindex $row 1] * [lindex $row 2]}]
    }]
    # AB = CE, AC = BE, BC = AE
    ::doe_test::aliases $rows 5
} -result {{0*1 2*4} {0*2 1*4} {0*4 1*2}}

test doe-ccd-6 {k outside 1 to 8, or z not positive, fails} -body {
    list [fails {bicorner::doe::ccd 9 3}] [fails {bicorner::doe::ccd 0 3}] \
        [fails {bicorner::doe::ccd 2 0}] [fails {bicorner::doe::ccd 2 z}] \
        [fails {bicorner::doe::ccd_fraction 9}]
} -result {{k = 9 is above 8, the largest design built here} {k '0' is not an integer of at least 1} {z '0' is not positive} {z: 'z' is not a finite number} {k = 9 is above 8, the largest design built here}}

# ball_points

test doe-ball-1 {the same seed gives the same points, another seed others} -body {
    set a [bicorner::doe::ball_points 20 3 0 3 12345]
    expr {srand(7)}
    set b [bicorner::doe::ball_points 20 3 0 3 12345]
    set c [bicorner::doe::ball_points 20 3 0 3 12346]
    list [expr {$a eq $b}] [expr {$a eq $c}] [llength $a] [lsort -unique [lmap p $a {llength $p}]]
} -result {1 0 20 3}

test doe-ball-2 {the first draws of the stream from seed 1} -body {
    # Park-Miller from seed 1: 16807, 282475249, 1622650073
    set u1 [expr {16807 / 2147483647.0}]
    set u2 [expr {282475249 / 2147483647.0}]
    set u3 [expr {1622650073 / 2147483647.0}]
    set rho [expr {sqrt(-2.0 * log($u1))}]
    set g1 [expr {$rho * cos(2.0 * acos(-1) * $u2)}]
    set g2 [expr {$rho * sin(2.0 * acos(-1) * $u2)}]
    set r [expr {sqrt($u3) * 3}]
    set want [list [expr {$r * $g1 / hypot($g1, $g2)}] [expr {$r * $g2 / hypot($g1, $g2)}]]
    set got [lindex [bicorner::doe::ball_points 1 2 0 3 1] 0]
    expr {abs([lindex $got 0] - [lindex $want 0]) < 1e-12 && abs([lindex $got 1] - [lindex $want 1]) < 1e-12}
} -result 1

test doe-ball-3 {every radius within rmin and rmax} -body {
    # 1e-12 covers the rounding of the norm taken again here
    set bad {}
    foreach {k rmin rmax} {1 0 3 2 0 3 3 2 4 5 2.9 3.1 8 3 3} {
        foreach p [bicorner::doe::ball_points 500 $k $rmin $rmax 99] {
            set r [::doe_test::norm $p]
            if {$r < $rmin - 1e-12 || $r > $rmax + 1e-12} {
                lappend bad "k $k: r $r"
            }
        }
    }
    set bad
} -result {}

test doe-ball-4 {k = 2, rmin 0: mean of r^2/z^2 within sampling error of k/(k+2)} -body {
    # r^2/z^2 is uniform on (0, 1) here: standard deviation of the mean sqrt(1/12/2000)
    set z 3.0
    set sum 0.0
    foreach p [bicorner::doe::ball_points 2000 2 0 $z 2024] {
        set sum [expr {$sum + [::doe_test::dot $p $p] / ($z * $z)}]
    }
    set mean [expr {$sum / 2000}]
    expr {abs($mean - 2.0 / 4.0) < 4 * sqrt(1.0 / 12 / 2000) ? "ok" : "mean $mean"}
} -result ok

test doe-ball-5 {a shell: the mean of r^k matches the uniform volume between the radii} -body {
    # r^3 is uniform between 2^3 and 4^3
    set sum 0.0
    set values {}
    foreach p [bicorner::doe::ball_points 2000 3 2 4 5] {
        set sum [expr {$sum + pow([::doe_test::norm $p], 3)}]
    }
    set mean [expr {$sum / 2000}]
    set sd [expr {(64 - 8) / sqrt(12 * 2000)}]
    expr {abs($mean - (64 + 8) / 2.0) < 4 * $sd ? "ok" : "mean $mean"}
} -result ok

test doe-ball-6 {bad arguments fail} -body {
    lmap args {{0 2 0 3 1} {5 2 4 3 1} {5 2 0 0 1} {5 2 -1 3 1} {5 2 0 3 0} {5 2 0 3 1.5}
        {5 2 0 3 2147483647} {5 0 0 3 1} {5 2 0 x 1}} {
        fails {bicorner::doe::ball_points {*}$args}
    }
} -result [list {n '0' is not an integer of at least 1} \
    {rmin '4' is not between 0 and rmax '3'} \
    {rmax '0' is not positive} \
    {rmin '-1' is not between 0 and rmax '3'} \
    {seed '0' is not an integer from 1 to 2147483646} \
    {seed '1.5' is not an integer from 1 to 2147483646} \
    {seed '2147483647' is not an integer from 1 to 2147483646} \
    {k '0' is not an integer of at least 1} \
    {rmax: 'x' is not a finite number}]

cleanupTests
