# Tests of tcl/method/corner.tcl, each against a case whose answer is known in closed form.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

namespace eval ::corner_test {}

# 1 when the numbers of the equal-shaped lists U and V differ by at most TOL
proc ::corner_test::close {u v tol} {
    set u [concat {*}[concat {*}$u]]
    set v [concat {*}[concat {*}$v]]
    if {[llength $u] != [llength $v]} {
        return 0
    }
    foreach a $u b $v {
        if {abs($a - $b) > $tol} {
            return 0
        }
    }
    return 1
}

# A + B'x + x'Bx in two variables
proc ::corner_test::surface {a b B} {
    return [dict create k [llength $b] a $a b $b B $B]
}

# five linear performances in two variables, y_k = 100 + 10 k + 10 u_k'x with u_k at 72 k degrees
proc ::corner_test::pentagon {} {
    set pi [expr {acos(-1.0)}]
    set fits {}
    for {set k 0} {$k < 5} {incr k} {
        set phi [expr {72.0 * $k * $pi / 180.0}]
        lappend fits [surface [expr {100.0 + 10 * $k}] \
            [list [expr {10.0 * cos($phi)}] [expr {10.0 * sin($phi)}]] {{0 0} {0 0}}]
    }
    return $fits
}

# {Y owners} of FITS at their extremes EXTS, extreme 2k the minimum of performance k and 2k + 1
# its maximum
proc ::corner_test::table {fits exts} {
    set Y {}
    set owners {}
    set k 0
    foreach ext $exts {
        foreach sense {min max} {
            set x [dict get $ext $sense x]
            lappend Y [lmap fit $fits {bicorner::rsm::predict $fit $x}]
            lappend owners [list $k $sense]
        }
        incr k
    }
    return [list $Y $owners]
}

# members {K SENSE YSTAT} of the cluster CLUSTER of extremes
proc ::corner_test::members {exts cluster} {
    lmap p $cluster {
        set k [expr {$p / 2}]
        set sense [expr {$p % 2 ? "max" : "min"}]
        list $k $sense [dict get [lindex $exts $k] $sense value]
    }
}

# {K ALPHA} of every clustering of SEQUENCE, ALPHA the greatest over the clusters or {} when a
# cluster is unreachable
proc ::corner_test::alphas {fits exts scales sequence z} {
    set out {}
    foreach record $sequence {
        lassign $record K clusters
        set worst 0.0
        foreach cluster $clusters {
            set members [members $exts $cluster]
            set rep [bicorner::corner::representative $fits $members $scales $z]
            set a [bicorner::corner::alpha $fits $members [dict get $rep x]]
            if {![dict get $a reachable]} {
                set worst {}
                break
            }
            set worst [expr {max($worst, [dict get $a alpha])}]
        }
        lappend out [list $K $worst]
    }
    return $out
}

# eigenvalues

test corner-eigen-1 {2x2: eigenvalues 1 and 3, vectors (1, -1)/sqrt 2 and (1, 1)/sqrt 2} -body {
    lassign [bicorner::corner::eigen {{2 1} {1 2}}] values vectors
    set h [expr {sqrt(0.5)}]
    list [::corner_test::close $values {1 3} 1e-14] \
        [::corner_test::close $vectors [list [list $h -$h] [list $h $h]] 1e-14]
} -result {1 1}

test corner-eigen-2 {3x3 tridiagonal (2, -1): eigenvalues 2 - sqrt 2, 2, 2 + sqrt 2, largest component positive} -body {
    # vectors (1, sqrt 2, 1)/2, (1, 0, -1)/sqrt 2 and (1, -sqrt 2, 1)/2, the last negated so that
    # its middle entry, the largest, is positive
    lassign [bicorner::corner::eigen {{2 -1 0} {-1 2 -1} {0 -1 2}}] values vectors
    set r [expr {sqrt(2.0)}]
    set h [expr {sqrt(0.5)}]
    list [::corner_test::close $values [list [expr {2 - $r}] 2 [expr {2 + $r}]] 1e-14] \
        [::corner_test::close $vectors [list [list 0.5 $h 0.5] [list $h 0 -$h] \
            [list -0.5 $h -0.5]] 1e-14]
} -result {1 1}

test corner-eigen-3 {a diagonal matrix comes back sorted with unit vectors in both orders} -body {
    list [bicorner::corner::eigen {{3 0} {0 -2}}] [bicorner::corner::eigen {{-2 0} {0 3}}]
} -result {{{-2.0 3.0} {{0.0 1.0} {1.0 0.0}}} {{-2.0 3.0} {{1.0 0.0} {0.0 1.0}}}}

test corner-eigen-9 {a 1x1 matrix and a repeated eigenvalue} -body {
    lassign [bicorner::corner::eigen {{2 0 0} {0 2 0} {0 0 -1}}] values vectors
    list [bicorner::corner::eigen {{5}}] $values [::corner_test::close $vectors {{0 0 1} {1 0 0} {0 1 0}} 0]
} -result {{5.0 1.0} {-1.0 2.0 2.0} 1}

test corner-eigen-4 {a non-symmetric matrix fails naming both entries} -body {
    fails {bicorner::corner::eigen {{1 2} {3 1}}}
} -result {B is not symmetric: row 1 column 2 is 2.0, row 2 column 1 is 3.0}

test corner-eigen-5 {asymmetry of 2e-12 relative fails, 0.5e-12 passes} -body {
    list [string match {*not symmetric*} [fails {bicorner::corner::eigen {{1 1} {1.000000000002 1}}}]] \
        [fails {bicorner::corner::eigen {{1 1} {1.0000000000005 1}}}]
} -result {1 {}}

test corner-eigen-6 {a matrix that is not square fails} -body {
    list [fails {bicorner::corner::eigen {{1 2} {2}}}] [fails {bicorner::corner::eigen {}}]
} -result {{B row 2 has 1 entries, B has 2 rows} {B is empty}}

test corner-eigen-7 {one sweep is not enough for the 3x3 and fails} -setup {
    set saved $::bicorner::corner::sweeps
    set ::bicorner::corner::sweeps 1
} -body {
    fails {bicorner::corner::eigen {{2 -1 0} {-1 2 -1} {0 -1 2}}}
} -cleanup {
    set ::bicorner::corner::sweeps $saved
} -result {the Jacobi rotations did not converge in 1 sweeps}

test corner-eigen-8 {a garbled entry names its place} -body {
    fails {bicorner::corner::eigen {{1 2} {2 x}}}
} -result {B row 2 column 2: 'x' is not a finite number}

# extremes on the sphere

test corner-sphere-1 {linear surface: lambda = +-|b|/(2z), x = -+z b/|b|} -body {
    # b = (3, -4), |b| = 5, z = 3: the minimum at (-1.8, 2.4) with lambda 5/6 and 100 - 15, the
    # maximum at (1.8, -2.4) with lambda -5/6 and 100 + 15
    set f [::corner_test::surface 100 {3 -4} {{0 0} {0 0}}]
    set low [bicorner::corner::sphere_extreme $f 3 min]
    set high [bicorner::corner::sphere_extreme $f 3 max]
    list [dict get $low case] [::corner_test::close [dict get $low x] {-1.8 2.4} 1e-9] \
        [::corner_test::close [list [dict get $low lambda] [dict get $low value]] \
            [list [expr {5.0 / 6}] 85] 1e-9] \
        [dict get $high case] [::corner_test::close [dict get $high x] {1.8 -2.4} 1e-9] \
        [::corner_test::close [list [dict get $high lambda] [dict get $high value]] \
            [list [expr {-5.0 / 6}] 115] 1e-9]
} -result {linear 1 1 linear 1 1}

test corner-sphere-2 {B of 4e-15 against |b| = 5 counts as zero, 6e-15 does not} -body {
    set f [::corner_test::surface 100 {3 -4} {{4e-15 0} {0 0}}]
    set g [::corner_test::surface 100 {3 -4} {{6e-15 0} {0 0}}]
    set low [bicorner::corner::sphere_extreme $g 3 min]
    list [dict get [bicorner::corner::sphere_extreme $f 3 min] case] [dict get $low case] \
        [::corner_test::close [dict get $low x] {-1.8 2.4} 1e-9]
} -result {linear normal 1}

test corner-sphere-3 {diagonal B, b off-axis: the minimum from the secular equation} -body {
    # y = 100 + 12 x1 + 24 x2 + x1^2 + 2 x2^2 on z = 5. x_i = -b_i / (2 (d_i + lambda)): at
    # lambda = 1, x = (-12/4, -24/6) = (-3, -4) and ||x|| = 5; lambda > -1 = -eig_min, where
    # ||x(lambda)|| falls, so this is the only root. y = 100 - 36 - 96 + 9 + 32 = 9.
    set f [::corner_test::surface 100 {12 24} {{1 0} {0 2}}]
    set e [bicorner::corner::sphere_extreme $f 5 min]
    list [dict get $e case] [dict get $e interior] [::corner_test::close [dict get $e x] {-3 -4} 1e-9] \
        [::corner_test::close [list [dict get $e lambda] [dict get $e value]] {1 9} 1e-9]
} -result {normal 0 1 1}

test corner-sphere-4 {diagonal B, b off-axis: the maximum from the secular equation} -body {
    # y = 100 + 12 x1 + 8 x2 + x1^2 + 2 x2^2 on z = 5. At lambda = -3, d + lambda = (-2, -1) and
    # x = (12/4, 8/2) = (3, 4), ||x|| = 5, lambda < -2 = -eig_max. y = 100 + 36 + 32 + 9 + 32 = 209.
    set f [::corner_test::surface 100 {12 8} {{1 0} {0 2}}]
    set e [bicorner::corner::sphere_extreme $f 5 max]
    list [dict get $e case] [::corner_test::close [dict get $e x] {3 4} 1e-9] \
        [::corner_test::close [list [dict get $e lambda] [dict get $e value]] {-3 209} 1e-9]
} -result {normal 1 1}

test corner-sphere-5 {y = x1 + x1^2 on z = 1: the maximum at (1, 0), the minimum a hard case} -body {
    # maximum: x1 + x1^2 is largest at x1 = 1, y = 2; x1 = -1 / (2 (1 + lambda)) = 1 at
    # lambda = -3/2. Minimum: x1 = -1/2, y = -1/4, x2 = +sqrt(3)/2 along the eigenvector (0, 1)
    # of eigenvalue 0, which b = (1, 0) does not touch; lambda = 0.
    set f [::corner_test::surface 0 {1 0} {{1 0} {0 0}}]
    set high [bicorner::corner::sphere_extreme $f 1 max]
    set low [bicorner::corner::sphere_extreme $f 1 min]
    list [dict get $high case] [::corner_test::close [dict get $high x] {1 0} 1e-9] \
        [::corner_test::close [list [dict get $high lambda] [dict get $high value]] {-1.5 2} 1e-9] \
        [dict get $low case] \
        [::corner_test::close [dict get $low x] [list -0.5 [expr {sqrt(0.75)}]] 1e-12] \
        [::corner_test::close [list [dict get $low lambda] [dict get $low value]] {0 -0.25} 1e-12]
} -result {normal 1 1 hard 1 1}

test corner-sphere-6 {hard case: b = (1, 0), B = diag(0, -1), minimum on z = 1} -body {
    # y = x1 - x2^2 = x1 - (1 - x1^2) is least at x1 = -1/2: y = -1.25, x2 = +sqrt(3)/2 along
    # the eigenvector (0, 1) of eigenvalue -1; lambda = 1; ||x|| = 1
    set f [::corner_test::surface 0 {1 0} {{0 0} {0 -1}}]
    set e [bicorner::corner::sphere_extreme $f 1 min]
    lassign [dict get $e x] x1 x2
    list [dict get $e case] [::corner_test::close [dict get $e x] [list -0.5 [expr {sqrt(0.75)}]] 1e-12] \
        [::corner_test::close [list [dict get $e lambda] [dict get $e value]] {1 -1.25} 1e-12] \
        [expr {abs(hypot($x1, $x2) - 1) < 1e-12}]
} -result {hard 1 1 1}

test corner-sphere-7 {hard case for the maximum: b = (0, 1), B = diag(1, 0) on z = 1} -body {
    # y = x2 + x1^2 = x2 + 1 - x2^2 is largest at x2 = 1/2: y = 1.25, x1 = +sqrt(3)/2; lambda = -1
    set f [::corner_test::surface 0 {0 1} {{1 0} {0 0}}]
    set e [bicorner::corner::sphere_extreme $f 1 max]
    list [dict get $e case] [::corner_test::close [dict get $e x] [list [expr {sqrt(0.75)}] 0.5] 1e-12] \
        [::corner_test::close [list [dict get $e lambda] [dict get $e value]] {-1 1.25} 1e-12]
} -result {hard 1 1}

test corner-sphere-8 {a pull of 0.5e-10 along the eigenvector is a hard case, 2e-10 is not} -body {
    # both give y = -1.25 to far below 1e-9; the second solves the secular equation near its pole
    set f [::corner_test::surface 0 {1 0.5e-10} {{0 0} {0 -1}}]
    set g [::corner_test::surface 0 {1 2e-10} {{0 0} {0 -1}}]
    set ef [bicorner::corner::sphere_extreme $f 1 min]
    set eg [bicorner::corner::sphere_extreme $g 1 min]
    list [dict get $ef case] [dict get $eg case] \
        [::corner_test::close [list [dict get $ef value] [dict get $eg value]] {-1.25 -1.25} 1e-9]
} -result {hard normal 1}

test corner-sphere-9 {b = 0: the extreme of x'Bx lies along the extreme eigenvector} -body {
    # B = diag(2, -1), z = 3: the minimum -9 at (0, 3), the maximum 18 at (3, 0)
    set f [::corner_test::surface 0 {0 0} {{2 0} {0 -1}}]
    set low [bicorner::corner::sphere_extreme $f 3 min]
    set high [bicorner::corner::sphere_extreme $f 3 max]
    list [dict get $low case] [::corner_test::close [list [dict get $low x] [dict get $low value]] {{0 3} -9} 1e-12] \
        [dict get $high case] [::corner_test::close [list [dict get $high x] [dict get $high value]] {{3 0} 18} 1e-12]
} -result {hard 1 hard 1}

test corner-sphere-10 {an interior stationary point is flagged for the minimum, not the maximum} -body {
    # y = 100 + x1 + x1^2 + x2^2: stationary at (-1/2, 0), inside z = 3. The minimum on the
    # sphere is at (-3, 0): x1 = -1 / (2 (1 + lambda)) = -3 at lambda = -5/6, y = 106. The
    # maximum at (3, 0): lambda = -7/6, y = 112.
    set f [::corner_test::surface 100 {1 0} {{1 0} {0 1}}]
    set low [bicorner::corner::sphere_extreme $f 3 min]
    set high [bicorner::corner::sphere_extreme $f 3 max]
    list [dict get $low interior] [::corner_test::close [list [dict get $low x] [dict get $low lambda] \
            [dict get $low value]] [list {-3 0} [expr {-5.0 / 6}] 106] 1e-9] \
        [dict get $high interior] [::corner_test::close [list [dict get $high x] [dict get $high lambda] \
            [dict get $high value]] [list {3 0} [expr {-7.0 / 6}] 112] 1e-9]
} -result {1 1 0 1}

test corner-sphere-11 {the stationary point at ||x|| = z is not interior; just inside it is} -body {
    set f [::corner_test::surface 100 {1 0} {{1 0} {0 1}}]
    list [dict get [bicorner::corner::sphere_extreme $f 0.5 min] interior] \
        [dict get [bicorner::corner::sphere_extreme $f 0.5000001 min] interior]
} -result {0 1}

test corner-sphere-12 {a rotated B agrees with its diagonal form} -body {
    # the surface of corner-sphere-3 in coordinates turned by 30 degrees: the extreme turns with
    # it and keeps its value 9
    set c [expr {cos(acos(-1) / 6)}]
    set s [expr {sin(acos(-1) / 6)}]
    set R [list [list $c [expr {-$s}]] [list $s $c]]
    set b [list [expr {12 * $c - 24 * $s}] [expr {12 * $s + 24 * $c}]]
    set B [list [list [expr {$c * $c + 2 * $s * $s}] [expr {$c * $s - 2 * $s * $c}]] \
        [list [expr {$c * $s - 2 * $s * $c}] [expr {$s * $s + 2 * $c * $c}]]]
    set e [bicorner::corner::sphere_extreme [::corner_test::surface 100 $b $B] 5 min]
    set want [list [expr {-3 * $c + 4 * $s}] [expr {-3 * $s - 4 * $c}]]
    list [::corner_test::close [dict get $e x] $want 1e-9] [::corner_test::close [dict get $e value] 9 1e-9]
} -result {1 1}

test corner-sphere-13 {b = 0 and B = 0 fails as flat} -body {
    fails {bicorner::corner::sphere_extreme [::corner_test::surface 100 {0 0} {{0 0} {0 0}}] 3 min}
} -result {the surface is flat (b = 0 and B = 0), it has no extreme}

test corner-sphere-14 {dimensions that disagree name them} -body {
    list [fails {bicorner::corner::sphere_extreme {k 2 a 0 b {1 2 3} B {{1 0} {0 1}}} 3 min}] \
        [fails {bicorner::corner::sphere_extreme {k 2 a 0 b {1 2} B {{1 0 0} {0 1 0}}} 3 min}] \
        [fails {bicorner::corner::sphere_extreme {k 3 a 0 b {1 2 3} B {{1 0} {0 1}}} 3 min}]
} -result {{b has 3 entries, k is 2} {B row 1 has 3 entries, B has 2 rows} {B has 2 rows, k is 3}}

test corner-sphere-15 {z of 0 or below, a garbled z, a wrong sense and a missing B fail} -body {
    set f [::corner_test::surface 100 {1 0} {{1 0} {0 1}}]
    list [fails {bicorner::corner::sphere_extreme $f 0 min}] \
        [fails {bicorner::corner::sphere_extreme $f -1 min}] \
        [fails {bicorner::corner::sphere_extreme $f three min}] \
        [fails {bicorner::corner::sphere_extreme $f 3 least}] \
        [fails {bicorner::corner::sphere_extreme [dict remove $f B] 3 min}]
} -result {{the radius z = 0.0 is not positive} {the radius z = -1.0 is not positive} {z: 'three' is not a finite number} {sense 'least' is neither min nor max} {the surface has no B}}

test corner-sphere-16 {five halvings cannot reach the root and fail} -setup {
    set saved $::bicorner::corner::halvings
    set ::bicorner::corner::halvings 5
} -body {
    fails {bicorner::corner::sphere_extreme [::corner_test::surface 100 {12 24} {{1 0} {0 2}}] 5 min}
} -cleanup {
    set ::bicorner::corner::halvings $saved
} -match glob -result {the min on the sphere z = 5.0 did not converge in 5 halvings (||x|| = *)}

test corner-sphere-17 {a non-symmetric B fails through the surface} -body {
    fails {bicorner::corner::sphere_extreme [::corner_test::surface 0 {1 0} {{1 2} {0 1}}] 3 min}
} -result {B is not symmetric: row 1 column 2 is 2.0, row 2 column 1 is 0.0}

# extremes and scales

test corner-extremes-1 {min and max of each surface in order} -body {
    set fits [list [::corner_test::surface 100 {3 -4} {{0 0} {0 0}}] \
        [::corner_test::surface 100 {12 24} {{1 0} {0 2}}]]
    set exts [bicorner::corner::extremes $fits 5]
    list [llength $exts] [::corner_test::close [list [dict get [lindex $exts 0] min value] \
        [dict get [lindex $exts 0] max value] [dict get [lindex $exts 1] min value]] {75 125 9} 1e-9]
} -result {2 1}

test corner-extremes-2 {surfaces of different k fail naming the first that differs} -body {
    fails {bicorner::corner::extremes [list [::corner_test::surface 0 {1 0} {{1 0} {0 1}}] \
        [::corner_test::surface 0 {1 0} {{1 0} {0 1}}] [::corner_test::surface 0 {1} {{1}}]] 3}
} -result {surface 2 has k = 1, surface 0 has k = 2}

test corner-scales-1 {ranges 60 and 2.04 ps are kept, 0.6 ps and a range just under 2 ps give the 2 ps floor} -body {
    # linear surfaces on z = 3: range 2 z |b| = 6 |b|
    set fits [lmap b {10 0.34 0.1 0.3333333333333333} {::corner_test::surface 100 [list $b 0] {{0 0} {0 0}}}]
    set s [bicorner::corner::scales [bicorner::corner::extremes $fits 3]]
    ::corner_test::close $s {60 2.04 2 2} 1e-12
} -result 1

test corner-scales-2 {an extreme without a value fails} -body {
    fails {bicorner::corner::scales {{min {value 1} max {value 4}} {min {x 1}}}}
} -result {performance 1 has no min and max value}

# clustering

test corner-cluster-1 {three extremes by hand: distances and the merges down to K = 1} -body {
    # scales (10, 10, 20); y at the extremes (0, 0, 0), (3, 4, 0), (6, 0, 20):
    # d01 = sqrt(0.3^2 + 0.4^2) = 0.5, d02 = sqrt(0.6^2 + 1) = sqrt(1.36),
    # d12 = sqrt(0.3^2 + 0.4^2 + 1) = sqrt(1.25). {0} and {1} merge at 0.5; {0 1} and {2} are
    # at max(d02, d12) = sqrt(1.36) = 1.16619. The three belong to three performances.
    set Y {{0 0 0} {3 4 0} {6 0 20}}
    set D [bicorner::corner::distance_matrix $Y {10 10 20}]
    set seq [bicorner::corner::merge_sequence $Y {10 10 20} {{0 min} {1 max} {2 min}}]
    list [::corner_test::close $D [list [list 0 0.5 [expr {sqrt(1.36)}]] \
            [list 0.5 0 [expr {sqrt(1.25)}]] [list [expr {sqrt(1.36)}] [expr {sqrt(1.25)}] 0]] 1e-14] \
        [lmap r $seq {lrange $r 0 2}] \
        [::corner_test::close [lmap r [lrange $seq 1 end] {lindex $r 3}] [list 0.5 [expr {sqrt(1.36)}]] 1e-14]
} -result {1 {{3 {0 1 2} {}} {2 {{0 1} 2} {0 1}} {1 {{0 1 2}} {{0 1} 2}}} 1}

test corner-cluster-2 {the same three extremes in reverse order merge the same pair} -body {
    # now {1} and {2} are the pair at 0.5, and the last merge is again at sqrt(1.36)
    set seq [bicorner::corner::merge_sequence {{6 0 20} {3 4 0} {0 0 0}} {10 10 20} \
        {{2 min} {1 max} {0 min}}]
    list [lmap r $seq {lrange $r 0 2}] \
        [::corner_test::close [lmap r [lrange $seq 1 end] {lindex $r 3}] [list 0.5 [expr {sqrt(1.36)}]] 1e-14]
} -result {{{3 {0 1 2} {}} {2 {0 {1 2}} {1 2}} {1 {{0 1 2}} {0 {1 2}}}} 1}

test corner-cluster-3 {a tie between (0, 1) and (2, 3) goes to (0, 1)} -body {
    # y1 along one performance at 0, 10, 30, 40 ps, scale 10: d01 = d23 = 1, then {0 1} and
    # {2 3} at 4
    set Y {{0 0 0 0} {10 0 0 0} {30 0 0 0} {40 0 0 0}}
    set seq [bicorner::corner::merge_sequence $Y {10 10 10 10} {{0 min} {1 min} {2 min} {3 min}}]
    lmap r $seq {lrange $r 1 3}
} -result {{{0 1 2 3} {} {}} {{{0 1} 2 3} {0 1} 1.0} {{{0 1} {2 3}} {2 3} 1.0} {{{0 1 2 3}} {{0 1} {2 3}} 4.0}}

test corner-cluster-4 {a tie in the first cluster goes to the lower second: (0, 1) before (0, 2)} -body {
    # 10, 0 and 20 ps: d01 = d02 = 1, d12 = 2
    set seq [bicorner::corner::merge_sequence {{10 0 0} {0 0 0} {20 0 0}} {10 10 10} \
        {{0 min} {1 min} {2 min}}]
    lmap r $seq {lrange $r 1 3}
} -result {{{0 1 2} {} {}} {{{0 1} 2} {0 1} 1.0} {{{0 1 2}} {{0 1} 2} 2.0}}

test corner-cluster-8 {distances 2e-12 apart are not a tie, 0.5e-12 apart are} -body {
    # d01 = 1 + 2e-12 against d23 = 1 picks (2, 3); d01 = 1 + 0.5e-12 ties and keeps (0, 1)
    set owners {{0 min} {1 min} {2 min} {3 min}}
    set apart [bicorner::corner::merge_sequence {{0 0 0 0} {10.00000000002 0 0 0} {30 0 0 0} \
        {40 0 0 0}} {10 10 10 10} $owners]
    set tied [bicorner::corner::merge_sequence {{0 0 0 0} {10.000000000005 0 0 0} {30 0 0 0} \
        {40 0 0 0}} {10 10 10 10} $owners]
    list [lindex $apart 1 2] [lindex $tied 1 2]
} -result {{2 3} {0 1}}

test corner-cluster-5 {the min and max of one performance are never merged} -body {
    # extremes 0, 1 are the min and max of performance 0, extremes 2, 3 of performance 1; scales
    # 10: d01 = 0.1 (barred), d12 = 0.4, then {0} and {3} at 0.9 ({1 2} and {3} hold 2 and 3);
    # {0 3} and {1 2} hold both ends of both performances, so the sequence ends at K = 2
    set Y {{0 0} {1 0} {5 0} {0 9}}
    set seq [bicorner::corner::merge_sequence $Y {10 10} {{0 min} {0 max} {1 min} {1 max}}]
    list [::corner_test::close [lindex [bicorner::corner::distance_matrix $Y {10 10}] 0 1] 0.1 1e-14] \
        [lmap r $seq {lrange $r 0 2}] \
        [::corner_test::close [lmap r [lrange $seq 1 end] {lindex $r 3}] {0.4 0.9} 1e-14]
} -result {1 {{4 {0 1 2 3} {}} {3 {0 {1 2} 3} {1 2}} {2 {{0 3} {1 2}} {0 3}}} 1}

test corner-cluster-6 {two extremes of one performance give the K = n record alone} -body {
    bicorner::corner::merge_sequence {{0} {5}} {10} {{0 min} {0 max}}
} -result {{2 {0 1} {} {}}}

test corner-cluster-7 {a garbled Y, a missing value and wrong owners fail naming the place} -body {
    list [fails {bicorner::corner::distance_matrix {{0 0} {1 abc}} {10 10}}] \
        [fails {bicorner::corner::distance_matrix {{0 0} {1}} {10 10}}] \
        [fails {bicorner::corner::distance_matrix {{0 0} {1 1}} {10 0}}] \
        [fails {bicorner::corner::merge_sequence {{0 0} {1 1}} {10 10} {{0 min} {2 max}}}] \
        [fails {bicorner::corner::merge_sequence {{0 0} {1 1}} {10 10} {{0 min} {1 top}}}] \
        [fails {bicorner::corner::merge_sequence {{0 0} {1 1}} {10 10} {{0 min}}}]
} -result {{Y of extreme 1, performance 1: 'abc' is not a finite number} {Y row of extreme 1 does not hold 2 values, one a performance} {the scale of performance 1 is 0.0, not positive} {extreme 1 names performance '2', there are 2} {extreme 1 has sense 'top', neither min nor max} {1 owners for 2 extremes}}

# representatives

test corner-rep-1 {two linear maxima: the representative on the diagonal, F = 1 - 1/sqrt 2} -body {
    # y0 = 100 + 10 x1, y1 = 50 + 10 x2 on z = 3, scales 60, maxima 130 and 80:
    # F = -(10 x1 - 30)/60 - (10 x2 - 30)/60, least at x = (3, 3)/sqrt 2 where
    # F = 2 (30 - 30/sqrt 2)/60 = 1 - 1/sqrt 2 = 0.29289
    set fits [list [::corner_test::surface 100 {10 0} {{0 0} {0 0}}] \
        [::corner_test::surface 50 {0 10} {{0 0} {0 0}}]]
    set r [bicorner::corner::representative $fits {{0 max 130} {1 max 80}} {60 60} 3]
    set h [expr {3 / sqrt(2)}]
    list [::corner_test::close [dict get $r x] [list $h $h] 1e-12] \
        [::corner_test::close [dict get $r F] [expr {1 - sqrt(0.5)}] 1e-12] \
        [dict get $r root] [dict get $r degenerate]
} -result {1 1 min 0}

test corner-rep-2 {the same with the second member a minimum: x2 goes to the opposite side} -body {
    # member 1 is now the minimum 20: F = -(10 x1 - 30)/60 + (10 x2 + 30)/60, least at
    # x = (3, -3)/sqrt 2 with the same F = 1 - 1/sqrt 2
    set fits [list [::corner_test::surface 100 {10 0} {{0 0} {0 0}}] \
        [::corner_test::surface 50 {0 10} {{0 0} {0 0}}]]
    set r [bicorner::corner::representative $fits {{0 max 130} {1 min 20}} {60 60} 3]
    set h [expr {3 / sqrt(2)}]
    list [::corner_test::close [dict get $r x] [list $h -$h] 1e-12] \
        [::corner_test::close [dict get $r F] [expr {1 - sqrt(0.5)}] 1e-12]
} -result {1 1}

test corner-rep-3 {the objective is the signed, scaled sum of the surfaces} -body {
    # -(100 + 10 x1 + x1^2 - 130)/60 + (50 + 10 x2 - 20)/20
    set fits [list [::corner_test::surface 100 {10 0} {{1 0} {0 0}}] \
        [::corner_test::surface 50 {0 10} {{0 0} {0 0}}]]
    set F [bicorner::corner::objective $fits {{0 max 130} {1 min 20}} {60 20}]
    ::corner_test::close [list [dict get $F a] [dict get $F b] [dict get $F B]] \
        [list [expr {30.0 / 60 + 30.0 / 20}] [list [expr {-10.0 / 60}] 0.5] \
            [list [list [expr {-1.0 / 60}] 0] {0 0}]] 1e-15
} -result 1

test corner-rep-4 {a quadratic minimum alone: the representative is the surface's own minimum} -body {
    # the surface of corner-sphere-3: F = (y - 9)/s is least at (-3, -4) with F = 0
    set fits [list [::corner_test::surface 100 {12 24} {{1 0} {0 2}}]]
    set r [bicorner::corner::representative $fits {{0 min 9}} {200} 5]
    list [::corner_test::close [dict get $r x] {-3 -4} 1e-9] [::corner_test::close [dict get $r F] 0 1e-12] \
        [dict get $r case]
} -result {1 1 normal}

test corner-rep-5 {terms that cancel are reported as degenerate and not solved} -body {
    # the maximum of 100 + 5 x1 and the minimum of 50 + 5 x1 at equal scales: b_F = B_F = 0
    set fits [list [::corner_test::surface 100 {5 0} {{0 0} {0 0}}] \
        [::corner_test::surface 50 {5 0} {{0 0} {0 0}}]]
    set r [bicorner::corner::representative $fits {{0 max 115} {1 min 35}} {30 30} 3]
    list [dict get $r degenerate] [dict get $r x]
} -result {1 {}}

test corner-rep-6 {a leftover of 2e-9 of the terms is solved, 0.5e-9 is degenerate} -body {
    # the sum of the members' |b| / s is 2/6; b_F is the slope difference over 30
    set make {apply {{slope} {
        list [::corner_test::surface 100 {5 0} {{0 0} {0 0}}] \
            [::corner_test::surface 50 [list $slope 0] {{0 0} {0 0}}]
    }}}
    set over [expr {5 + 2e-9 * 30 / 3}]
    set under [expr {5 + 0.5e-9 * 30 / 3}]
    list [dict get [bicorner::corner::representative [{*}$make $over] {{0 max 115} {1 min 35}} {30 30} 3] degenerate] \
        [dict get [bicorner::corner::representative [{*}$make $under] {{0 max 115} {1 min 35}} {30 30} 3] degenerate]
} -result {0 1}

test corner-rep-7 {a member naming a performance that does not exist fails} -body {
    set fits [list [::corner_test::surface 100 {10 0} {{0 0} {0 0}}]]
    list [fails {bicorner::corner::representative $fits {{0 max 130} {3 min 20}} {60} 3}] \
        [fails {bicorner::corner::objective $fits {{0 top 130}} {60}}] \
        [fails {bicorner::corner::objective $fits {{0 max 1x}} {60}}]
} -result {{member 1 names performance '3', there are 1} {member 0 has sense 'top', neither min nor max} {member 0 extreme: '1x' is not a finite number}}

# relaxation factors

test corner-alpha-1 {a member that rises and falls along the ray: y = 100 + 100 alpha - 45 alpha^2 reaches 155.4 at 1.0523} -body {
    # 45 alpha^2 - 100 alpha + 55.4 = 0: alpha = (100 - sqrt(10000 - 4 * 45 * 55.4)) / 90
    # = (100 - sqrt 28) / 90 = 1.0523164; the step at 1.055 is the first past (step 11)
    set fits [list [::corner_test::surface 100 {100} {{-45}}]]
    set a [bicorner::corner::alpha $fits {{0 max 155.4}} {1}]
    list [expr {abs([dict get $a alpha] - (100 - sqrt(28)) / 90) < 1e-6}] [dict get $a reachable] \
        [dict get $a steps]
} -result {1 1 11}

test corner-alpha-2 {a member already past at 1 gives 1, as a max and as a min} -body {
    set fits [list [::corner_test::surface 100 {10} {{0}}]]
    list [dict get [bicorner::corner::alpha $fits {{0 max 120}} {3}] alpha] \
        [dict get [bicorner::corner::alpha $fits {{0 min 80}} {-3}] alpha]
} -result {1.0 1.0}

test corner-alpha-3 {a member that moves the wrong way is unreachable} -body {
    set fits [list [::corner_test::surface 100 {10} {{0}}]]
    bicorner::corner::alpha $fits {{0 max 140}} {-3}
} -result {alpha {} reachable 0 steps 400}

test corner-alpha-4 {alpha 3, the last step, is reached; 3.001 is not} -body {
    # y = 100 + 10 alpha at x_c = (1)
    set fits [list [::corner_test::surface 100 {10} {{0}}]]
    set a [bicorner::corner::alpha $fits {{0 max 130}} {1}]
    list [expr {abs([dict get $a alpha] - 3) < 1e-9}] [dict get $a steps] \
        [dict get [bicorner::corner::alpha $fits {{0 max 130.01}} {1}] reachable]
} -result {1 400 0}

test corner-alpha-5 {within 1e-9 ps of the extreme counts as past, 2e-9 does not} -body {
    set fits [list [::corner_test::surface 100 {10} {{0}}]]
    set inside [bicorner::corner::alpha $fits {{0 max 110.0000000005}} {1}]
    set outside [bicorner::corner::alpha $fits {{0 max 110.000000002}} {1}]
    list [dict get $inside alpha] [expr {[dict get $outside alpha] > 1 && [dict get $outside alpha] < 1 + 2e-9}]
} -result {1.0 1}

test corner-alpha-6 {two members must be past together, in both orders} -body {
    # member A (the rising and falling one of corner-alpha-1) is past on [1.0523, 1.1700]; member B, y = 100 + 10 alpha as a max
    # of 111, only from 1.1: together from 1.1. With B's extreme at 112 (from 1.2) the ranges
    # never meet, though each member alone is reachable.
    set fits [list [::corner_test::surface 100 {100} {{-45}}] [::corner_test::surface 100 {10} {{0}}]]
    set ab [bicorner::corner::alpha $fits {{0 max 155.4} {1 max 111}} {1}]
    set ba [bicorner::corner::alpha $fits {{1 max 111} {0 max 155.4}} {1}]
    list [expr {abs([dict get $ab alpha] - 1.1) < 1e-8}] [expr {abs([dict get $ba alpha] - 1.1) < 1e-8}] \
        [dict get [bicorner::corner::alpha $fits {{0 max 155.4} {1 max 112}} {1}] reachable] \
        [dict get [bicorner::corner::alpha $fits {{1 max 112}} {1}] reachable]
} -result {1 1 0 1}

test corner-alpha-7 {a garbled point or member fails} -body {
    set fits [list [::corner_test::surface 100 {10} {{0}}]]
    list [fails {bicorner::corner::alpha $fits {{0 max 130}} {1 2}}] \
        [fails {bicorner::corner::alpha $fits {{0 max 130}} {one}}] \
        [fails {bicorner::corner::alpha $fits {{1 max 130}} {1}}]
} -result {{the point x_c does not hold 1 coordinates} {x_c coordinate 1: 'one' is not a finite number} {member 0 names performance '1', there are 1}}

# choice of K

test corner-choose-1 {a rise of 0.0501 is a jump: K = 3 before it} -body {
    dict get [bicorner::corner::choose {{4 1.0} {3 1.02} {2 1.0701} {1 1.08}} 4 0.05] K
} -result 3

test corner-choose-2 {a rise of 0.0499 is not: no jump, K is the last count} -body {
    set c [bicorner::corner::choose {{4 1.0} {3 1.02} {2 1.0699} {1 1.08}} 4 0.05]
    list [dict get $c K] [dict get $c k_jump] [dict get $c alpha] [dict get $c cap_exceeded]
} -result {1 1 1.08 0}

test corner-choose-3 {an unreachable alpha counts as a jump} -body {
    set c [bicorner::corner::choose {{3 1.0} {2 {}} {1 {}}} 4 0.05]
    list [dict get $c K] [dict get $c k_jump] [dict get $c alpha] [dict get $c cap_exceeded]
} -result {3 3 1.0 0}

test corner-choose-4 {the cap below K_jump chooses K when its alpha is reachable} -body {
    set c [bicorner::corner::choose {{4 1.0} {3 1.01} {2 1.02} {1 1.5}} 1 0.05]
    list [dict get $c K] [dict get $c k_jump] [dict get $c cap_exceeded] \
        [string match {*the cap 1, not the jump, chose K = 1} [dict get $c reason]]
} -result {1 2 0 1}

test corner-choose-5 {the cap is forced up past an unreachable alpha} -body {
    # K_jump = 3 (the merge to 2 is unreachable); the candidate min(3, 2) = 2 has no alpha, so
    # K = 3 and the cap is exceeded
    set c [bicorner::corner::choose {{5 1.0} {4 1.01} {3 1.02} {2 {}} {1 {}}} 2 0.05]
    list [dict get $c K] [dict get $c alpha] [dict get $c k_jump] [dict get $c cap_exceeded]
} -result {3 1.02 3 1}

test corner-choose-6 {a cap below the last count reached is forced up to it} -body {
    set c [bicorner::corner::choose {{4 1.0} {3 1.01}} 2 0.05]
    list [dict get $c K] [dict get $c cap_exceeded]
} -result {3 1}

test corner-choose-7 {garbled alphas, counts that do not fall and a bad cap fail} -body {
    list [fails {bicorner::corner::choose {{3 1.0} {2 abc}} 2 0.05}] \
        [fails {bicorner::corner::choose {{3 1.0} {3 1.1}} 2 0.05}] \
        [fails {bicorner::corner::choose {{3 1.0}} 0 0.05}] \
        [fails {bicorner::corner::choose {{3 {}} {2 {}}} 2 0.05}]
} -result {{alpha at K = 2: 'abc' is not a finite number} {entry 1 has K = 3 after K = 3, the counts must fall} {the cap '0' is not a positive count} {no count at or above 2 has a reachable alpha}}

# five linear performances in two variables, extremes 36 degrees apart
#
# u_k at 72 k degrees, |b| = 10, z = 3: every range is 60 ps, so every scale is 60. Extreme 2k
# (the minimum of k) lies at 72 k + 180 degrees and 2k + 1 (the maximum) at 72 k, so the ten
# extremes sit 36 degrees apart: 0 at 180, 1 at 0, 2 at 252, 3 at 72, 4 at 324, 5 at 144, 6 at
# 36, 7 at 216, 8 at 108, 9 at 288. Since sum_k cos(a - 72k) cos(b - 72k) = 5/2 cos(a - b), two
# extremes an angle D apart are sqrt(5/2) sin(D/2) apart, so a cluster's distance grows with the
# arc it spans. Ties go to the lowest pair:
#   K = 9: {0 5} (144 to 180)         K = 8: {1 4} (324 to 0)
#   K = 7: {2 7} (216 to 252)         K = 6: {3 6} (36 to 72)
#   K = 5: {0 5 8} (108 to 180)       K = 4: {1 4 9} (288 to 0)
#   K = 3: {0 2 5 7 8} (108 to 252)   K = 2: {1 3 4 6 9} (288 to 72)
# and the two last clusters hold both ends of performance 0 (extremes 0 and 1).
# Each objective is linear with b_F = -(1/6) sum of the members' unit directions, so the
# representative bisects the arc, and a member theta off it reaches its extreme at
# 1/cos(theta). alpha(K) is 1 at K = 10, 1/cos 18 = 1.0514622 for K = 9 to 6, 1/cos 36 =
# 1.2360680 for K = 5 and 4, and 1/cos 72 = 3.2360680, past the last step at 3, for K = 3 and 2.
# The first merge already rises by 0.0515, more than 0.05, so K_jump = 10. Cap 4: K = 4 with
# alpha 1.2360680. Cap 2: alpha(2) is unreachable and the smallest count above it with a
# reachable alpha is 4, so K = 4 and the cap is exceeded.

set case4_fits [::corner_test::pentagon]
set case4_exts [bicorner::corner::extremes $case4_fits 3]
set case4_scales [bicorner::corner::scales $case4_exts]
lassign [::corner_test::table $case4_fits $case4_exts] case4_Y case4_owners
set case4_seq [bicorner::corner::merge_sequence $case4_Y $case4_scales $case4_owners]
set case4_alphas [::corner_test::alphas $case4_fits $case4_exts $case4_scales $case4_seq 3]

test corner-case4-1 {the scales are 60 ps} -body {
    ::corner_test::close $case4_scales {60 60 60 60 60} 1e-12
} -result 1

test corner-case4-2 {the merges by hand} -body {
    lmap r $case4_seq {lrange $r 0 1}
} -result {{10 {0 1 2 3 4 5 6 7 8 9}} {9 {{0 5} 1 2 3 4 6 7 8 9}} {8 {{0 5} {1 4} 2 3 6 7 8 9}} {7 {{0 5} {1 4} {2 7} 3 6 8 9}} {6 {{0 5} {1 4} {2 7} {3 6} 8 9}} {5 {{0 5 8} {1 4} {2 7} {3 6} 9}} {4 {{0 5 8} {1 4 9} {2 7} {3 6}}} {3 {{0 2 5 7 8} {1 4 9} {3 6}}} {2 {{0 2 5 7 8} {1 3 4 6 9}}}}

test corner-case4-3 {the merge distances are sqrt(5/2) sin of half the spanned arc} -body {
    set pi [expr {acos(-1.0)}]
    set want [lmap span {36 36 36 36 72 72 144 144} {expr {sqrt(2.5) * sin($span / 2.0 * $pi / 180)}}]
    ::corner_test::close [lmap r [lrange $case4_seq 1 end] {lindex $r 3}] $want 1e-12
} -result 1

test corner-case4-4 {alpha(K) against 1/cos of the half arc for every K} -body {
    set pi [expr {acos(-1.0)}]
    set a18 [expr {1 / cos(18 * $pi / 180)}]
    set a36 [expr {1 / cos(36 * $pi / 180)}]
    set got [lmap pair $case4_alphas {lindex $pair 1}]
    list [lmap pair $case4_alphas {lindex $pair 0}] \
        [::corner_test::close [lrange $got 0 6] [list 1 $a18 $a18 $a18 $a18 $a36 $a36] 2e-9] \
        [lrange $got 7 end]
} -result {{10 9 8 7 6 5 4 3 2} 1 {{} {}}}

test corner-case4-5 {cap 4 chooses K = 4; cap 2 is forced up to K = 4} -body {
    set four [bicorner::corner::choose $case4_alphas 4 0.05]
    set two [bicorner::corner::choose $case4_alphas 2 0.05]
    list [dict get $four K] [dict get $four k_jump] [dict get $four cap_exceeded] \
        [dict get $two K] [dict get $two k_jump] [dict get $two cap_exceeded] \
        [expr {abs([dict get $two alpha] - 1 / cos(acos(-1) / 5)) < 2e-9}]
} -result {4 10 0 4 10 1 1}

cleanupTests
