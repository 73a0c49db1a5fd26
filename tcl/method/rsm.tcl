# Quadratic response surfaces y = a + b'x + x'Bx: least-squares fit, prediction, held-out bounds.

namespace eval ::bicorner::rsm {
    namespace path ::bicorner
    namespace export terms nterms fit predict held_out spread
}

proc ::bicorner::rsm::nterms {k} {
    if {![string is integer -strict $k] || $k < 0} {
        error "'$k' is not a count of variables"
    }
    return [expr {1 + $k + $k * ($k + 1) / 2}]
}

# model row of X: 1, x_1 .. x_k, then x_i x_j for i <= j in the order (1,1), (1,2) .. (1,k),
# (2,2) .. (k,k)
proc ::bicorner::rsm::terms {x} {
    if {[catch {llength $x} k]} {
        error "the point is not a list"
    }
    set xs {}
    set i 0
    foreach v $x {
        incr i
        lappend xs [util::number $v "coordinate $i"]
    }
    set row [list 1.0 {*}$xs]
    for {set i 0} {$i < $k} {incr i} {
        for {set j $i} {$j < $k} {incr j} {
            lappend row [expr {[lindex $xs $i] * [lindex $xs $j]}]
        }
    }
    return $row
}

proc ::bicorner::rsm::term_names {k} {
    set names {1}
    for {set i 1} {$i <= $k} {incr i} {
        lappend names x$i
    }
    for {set i 1} {$i <= $k} {incr i} {
        for {set j $i} {$j <= $k} {incr j} {
            lappend names [expr {$i == $j ? "x$i^2" : "x$i*x$j"}]
        }
    }
    return $names
}

proc ::bicorner::rsm::dot {u v} {
    set s 0.0
    foreach a $u b $v {
        set s [expr {$s + $a * $b}]
    }
    return $s
}

# V is the Householder vector of the rows from J on and VV its squared norm. Entries above J stay.
proc ::bicorner::rsm::reflect {column v vv j} {
    set tail [lrange $column $j end]
    set s [expr {2.0 * [dot $v $tail] / $vv}]
    set out [lrange $column 0 [expr {$j - 1}]]
    foreach a $tail h $v {
        lappend out [expr {$a - $s * $h}]
    }
    return $out
}

# POINTS are lists of k numbers, YS their values. The fit is a dict {k a b B rank residual_rms
# points} with B symmetric: B_ii is the coefficient of x_i^2, B_ij = B_ji half that of x_i x_j.
proc ::bicorner::rsm::fit {points ys} {
    if {[catch {llength $points} n]} {
        error "the point list is not a list"
    }
    if {[catch {llength $ys} count]} {
        error "the value list is not a list"
    }
    if {$n == 0} {
        error "no design points"
    }
    if {$count != $n} {
        error "$count values for $n points"
    }

    # model rows
    set rows {}
    set values {}
    set index 0
    foreach x $points y $ys {
        incr index
        if {[catch {llength $x} length]} {
            error "point $index is not a list"
        }
        if {$index == 1} {
            set k $length
            if {$k == 0} {
                error "point 1 has no coordinates"
            }
        } elseif {$length != $k} {
            error "point $index has $length coordinates, point 1 has $k"
        }
        set c 0
        foreach v $x {
            incr c
            util::number $v "point $index coordinate $c"
        }
        lappend values [util::number $y "point $index value"]
        lappend rows [terms $x]
    }
    set p [nterms $k]
    if {$n < $p} {
        error "$n points are too few for the $p terms of a quadratic in $k variables"
    }

    # model matrix by columns
    set columns {}
    set largest 0.0
    for {set c 0} {$c < $p} {incr c} {
        set column [lmap row $rows {lindex $row $c}]
        set largest [expr {max($largest, sqrt([dot $column $column]))}]
        lappend columns $column
    }
    set limit [expr {1e-10 * $largest}]
    set names [term_names $k]

    # Householder QR, applied to the values as it goes
    set rhs $values
    for {set j 0} {$j < $p} {incr j} {
        set v [lrange [lindex $columns $j] $j end]
        set norm [expr {sqrt([dot $v $v])}]
        if {$norm < $limit} {
            error "rank-deficient model matrix: the pivot of term [lindex $names $j]\
                is $norm, below 1e-10 times the largest column norm $largest"
        }
        set x0 [lindex $v 0]
        set alpha [expr {$x0 >= 0.0 ? -$norm : $norm}]
        lset v 0 [expr {$x0 - $alpha}]
        set vv [dot $v $v]
        lset columns $j $j $alpha
        for {set c [expr {$j + 1}]} {$c < $p} {incr c} {
            lset columns $c [reflect [lindex $columns $c] $v $vv $j]
        }
        set rhs [reflect $rhs $v $vv $j]
    }

    # back substitution
    set beta [lrepeat $p 0.0]
    for {set j [expr {$p - 1}]} {$j >= 0} {incr j -1} {
        set s [lindex $rhs $j]
        for {set c [expr {$j + 1}]} {$c < $p} {incr c} {
            set s [expr {$s - [lindex $columns $c $j] * [lindex $beta $c]}]
        }
        lset beta $j [expr {$s / [lindex $columns $j $j]}]
    }

    # residuals
    set sum 0.0
    foreach row $rows y $values {
        set r [expr {$y - [dot $row $beta]}]
        set sum [expr {$sum + $r * $r}]
    }

    # coefficients
    set a [lindex $beta 0]
    set b [lrange $beta 1 $k]
    set B [lrepeat $k [lrepeat $k 0.0]]
    set t [expr {$k + 1}]
    for {set i 0} {$i < $k} {incr i} {
        for {set j $i} {$j < $k} {incr j} {
            set coefficient [lindex $beta $t]
            incr t
            if {$i == $j} {
                lset B $i $i $coefficient
            } else {
                lset B $i $j [expr {$coefficient / 2.0}]
                lset B $j $i [expr {$coefficient / 2.0}]
            }
        }
    }
    return [dict create k $k a $a b $b B $B rank $p \
        residual_rms [expr {sqrt($sum / $n)}] points $n]
}

# k of FIT, once a, b and B are checked against it
proc ::bicorner::rsm::check_fit {fit} {
    foreach key {k a b B} {
        if {[catch {dict exists $fit $key} found] || !$found} {
            error "the fit has no $key"
        }
    }
    set k [dict get $fit k]
    if {![string is integer -strict $k] || $k < 0} {
        error "the fit's k '$k' is not a count of variables"
    }
    set B [dict get $fit B]
    if {[llength [dict get $fit b]] != $k || [llength $B] != $k
            || [llength [lsort -unique [lmap row $B {llength $row}]]] > 1
            || ($k > 0 && [llength [lindex $B 0]] != $k)} {
        error "the fit's b or B does not match k = $k"
    }
    return $k
}

proc ::bicorner::rsm::predict {fit x} {
    set k [check_fit $fit]
    if {[catch {llength $x} length]} {
        error "the point is not a list"
    }
    if {$length != $k} {
        error "the point has $length coordinates, the fit has $k"
    }
    set xs {}
    set i 0
    foreach v $x {
        incr i
        lappend xs [util::number $v "coordinate $i"]
    }
    set B [dict get $fit B]
    set y [dict get $fit a]
    foreach xi $xs bi [dict get $fit b] row $B {
        set y [expr {$y + $bi * $xi + $xi * [dot $row $xs]}]
    }
    return $y
}

# Errors (ps) of FIT at the held-out POINTS against their simulated values YS, with two bounds:
# bound1 = max(5% of |y|, 2 ps) at every point and bound2 = max(10% of RANGE, 2 TOL) on the
# greatest error. RANGE is the performance's simulated range over the design points and TOL the
# bisection tolerance. The worst point has the greatest ratio of error to bound1 (the first among
# equals). max_err and max_index give the greatest error, which bound2 judges.
proc ::bicorner::rsm::held_out {fit points ys range tol} {
    if {[catch {llength $points} n]} {
        error "the point list is not a list"
    }
    if {[catch {llength $ys} count]} {
        error "the value list is not a list"
    }
    if {$n == 0} {
        error "no held-out points"
    }
    if {$count != $n} {
        error "$count values for $n points"
    }
    set range [util::number $range "range"]
    set tol [util::number $tol "tolerance"]
    if {$range < 0.0 || $tol < 0.0} {
        error "range $range and tolerance $tol must not be negative"
    }
    set k [check_fit $fit]
    set bound2 [expr {max(0.10 * $range, 2.0 * $tol)}]

    set errors {}
    set ok1 1
    set worst 0
    set most 0
    set index 0
    foreach x $points y $ys {
        incr index
        if {[catch {llength $x} length]} {
            error "point $index is not a list"
        }
        if {$length != $k} {
            error "point $index has $length coordinates, the fit has $k"
        }
        set c 0
        foreach v $x {
            incr c
            util::number $v "point $index coordinate $c"
        }
        set y [util::number $y "point $index value"]
        set err [expr {abs([predict $fit $x] - $y)}]
        lappend errors $err
        set bound [expr {max(0.05 * abs($y), 2.0)}]
        set ratio [expr {$err / $bound}]
        if {$err > $bound} {
            set ok1 0
        }
        if {$worst == 0 || $ratio > $worst_ratio} {
            set worst $index
            set worst_ratio $ratio
            set worst_err $err
            set worst_sim $y
            set bound1 $bound
        }
        if {$most == 0 || $err > $max_err} {
            set most $index
            set max_err $err
        }
    }
    return [dict create worst_err $worst_err worst_index $worst worst_sim $worst_sim \
        bound1 $bound1 bound2 $bound2 ok1 $ok1 ok2 [expr {$max_err <= $bound2}] \
        max_err $max_err max_index $most errors $errors]
}

proc ::bicorner::rsm::spread {ys} {
    if {[catch {llength $ys} n]} {
        error "the value list is not a list"
    }
    if {$n == 0} {
        error "no values"
    }
    set index 0
    foreach y $ys {
        incr index
        set y [util::number $y "value $index"]
        if {$index == 1} {
            set low $y
            set high $y
        }
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    return [expr {$high - $low}]
}
