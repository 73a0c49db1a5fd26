# Designs of experiments on standard normal process variables, after "Application-Specific Worst
# Case Corners Using Response Surfaces and Statistical Models", section II-A. Screening uses a
# two-level Plackett-Burman design and keeps the variables with a large main effect. The response
# surface is fitted on a spherical central composite design, and held-out points are drawn inside
# a ball or shell with a generator of our own. A design is a list of points of k numbers each.

namespace eval ::bicorner::doe {
    namespace path ::bicorner
    namespace export pb_size pb_design main_effects keep ccd ccd_fraction ball_points

    # Cyclic generator rows of Plackett and Burman, "The design of optimum multifactorial
    # experiments", by run count N. The N-1 cyclic shifts of the row and one row of all -1
    # make the design.
    variable pb_generators {
        12 {+ + - + + + - - - + -}
        20 {+ + - - + + + + - + - + - - - - + + -}
        24 {+ + + + + - + - + + - - + + - - + - + - - - -}
    }

    # Sylvester doubling of the Hadamard matrix
    variable pb_sylvester {4 8 16 32}

    # Resolution V two-level fractions for the central composite design: the count of base
    # factors (a full factorial) and, for each added factor, the 0-based base factors whose
    # product it is.
    variable ccd_fractions {
        5 {4 {{0 1 2 3}}}
        6 {5 {{0 1 2 3 4}}}
        7 {6 {{0 1 2 3 4 5}}}
        8 {6 {{0 1 2 3} {0 1 4 5}}}
    }

    # Park-Miller minimal standard generator
    variable lcg_a 16807
    variable lcg_m 2147483647
}

proc ::bicorner::doe::check_count {value what least} {
    if {![string is entier -strict $value] || $value < $least} {
        error "$what '$value' is not an integer of at least $least"
    }
}

# screening

proc ::bicorner::doe::pb_size {k} {
    check_count $k k 1
    return [expr {4 * ($k / 4 + 1)}]
}

# Hadamard matrix of order N, a power of 2, with its first row and column all +1
proc ::bicorner::doe::sylvester {n} {
    set h {{1}}
    while {[llength $h] < $n} {
        set top {}
        set bottom {}
        foreach row $h {
            lappend top [concat $row $row]
            lappend bottom [concat $row [lmap v $row {expr {-$v}}]]
        }
        set h [concat $top $bottom]
    }
    return $h
}

# N = pb_size K rows of K entries 1 or -1: the first K of the N-1 balanced and pairwise
# orthogonal columns
proc ::bicorner::doe::pb_design {k} {
    variable pb_generators
    variable pb_sylvester
    set n [pb_size $k]

    if {$n in $pb_sylvester} {
        set full [lmap row [sylvester $n] {lrange $row 1 end}]
    } elseif {[dict exists $pb_generators $n]} {
        set generator [lmap s [dict get $pb_generators $n] {expr {$s eq "+" ? 1 : -1}}]
        set full {}
        for {set i 0} {$i < $n - 1} {incr i} {
            lappend full [concat [lrange $generator end-[expr {$i - 1}] end] \
                [lrange $generator 0 end-$i]]
        }
        lappend full [lrepeat [expr {$n - 1}] -1]
    } else {
        set known [lsort -integer [concat $pb_sylvester [dict keys $pb_generators]]]
        error "k = $k needs $n runs, and only designs of [join $known {, }] runs are\
            built here"
    }

    return [lmap row $full {lrange $row 0 [expr {$k - 1}]}]
}

# The main effect of a column of DESIGN (rows of 1 or -1) is the mean of YS over the rows where
# the column is 1 minus the mean where it is -1.
proc ::bicorner::doe::main_effects {design ys} {
    set rows [llength $design]
    if {$rows == 0} {
        error "the design has no rows"
    }
    if {[llength $ys] != $rows} {
        error "[llength $ys] responses for $rows design rows"
    }
    set k [llength [lindex $design 0]]
    if {$k == 0} {
        error "design row 1 is empty"
    }

    set row 0
    foreach point $design y $ys {
        incr row
        if {[llength $point] != $k} {
            error "design row $row has [llength $point] entries, row 1 has $k"
        }
        foreach v $point {
            if {![string is double -strict $v] || ($v != 1 && $v != -1)} {
                error "design row $row holds '$v', not 1 or -1"
            }
        }
        util::number $y "response of row $row"
    }

    set effects {}
    for {set j 0} {$j < $k} {incr j} {
        set sum(1) 0.0
        set sum(-1) 0.0
        set count(1) 0
        set count(-1) 0
        foreach point $design y $ys {
            set level [expr {[lindex $point $j] > 0 ? 1 : -1}]
            set sum($level) [expr {$sum($level) + $y}]
            incr count($level)
        }
        if {$count(1) == 0 || $count(-1) == 0} {
            error "column [expr {$j + 1}] does not take both levels"
        }
        lappend effects [expr {$sum(1) / $count(1) - $sum(-1) / $count(-1)}]
    }
    return $effects
}

# 1 when |EFFECT| exceeds max(THRESHOLD, PCT/100 * |SCALE|), with THRESHOLD in the effect's unit
# and SCALE the performance's mean value. An effect equal to the limit is dropped.
proc ::bicorner::doe::keep {effect scale threshold pct} {
    foreach {value what} [list $effect effect $scale scale $threshold threshold $pct pct] {
        util::number $value $what
    }
    if {$threshold < 0 || $pct < 0} {
        error "threshold '$threshold' and pct '$pct' must not be negative"
    }
    set limit [expr {max($threshold, $pct * abs($scale) / 100.0)}]
    return [expr {abs($effect) > $limit}]
}

# response surface

# the full 2^K factorial for K <= 4 and a resolution V fraction for 5 <= K <= 8, rows of 1 or -1
# in which the first variable changes fastest
proc ::bicorner::doe::ccd_fraction {k} {
    variable ccd_fractions
    check_count $k k 1
    if {$k > 8} {
        error "k = $k is above 8, the largest design built here"
    }

    if {$k <= 4} {
        set base $k
        set generators {}
    } else {
        lassign [dict get $ccd_fractions $k] base generators
    }

    set rows {}
    for {set i 0} {$i < (1 << $base)} {incr i} {
        set row {}
        for {set j 0} {$j < $base} {incr j} {
            lappend row [expr {($i >> $j) & 1 ? 1 : -1}]
        }
        foreach factors $generators {
            set v 1
            foreach f $factors {
                set v [expr {$v * [lindex $row $f]}]
            }
            lappend row $v
        }
        lappend rows $row
    }
    return $rows
}

# The factorial points come first with each coordinate +-Z/sqrt(K), then the 2K axial points (-Z
# and +Z along each axis in turn), then the centre. Every point but the centre lies at radius Z.
proc ::bicorner::doe::ccd {k z} {
    check_count $k k 1
    if {$k > 8} {
        error "k = $k is above 8, the largest design built here"
    }
    util::number $z "z"
    if {$z <= 0} {
        error "z '$z' is not positive"
    }

    set side [expr {double($z) / sqrt($k)}]
    set points [lmap row [ccd_fraction $k] {lmap v $row {expr {$v * $side}}}]

    for {set axis 0} {$axis < $k} {incr axis} {
        foreach sign {-1 1} {
            set point [lrepeat $k 0.0]
            lset point $axis [expr {$sign * double($z)}]
            lappend points $point
        }
    }

    lappend points [lrepeat $k 0.0]
    return $points
}

# held-out points

# the next uniform number in (0, 1) of the Park-Miller stream, whose state STATE_VAR advances
proc ::bicorner::doe::lcg_next {state_var} {
    variable lcg_a
    variable lcg_m
    upvar 1 $state_var state
    set state [expr {($lcg_a * $state) % $lcg_m}]
    return [expr {double($state) / $lcg_m}]
}

# N points in K dimensions with a radius uniform in volume between RMIN and RMAX (RMIN = 0 fills
# the ball), drawn from the stream started at SEED. Each point draws its direction from K standard
# normals (Box-Muller, a pair of uniforms for two normals), then one uniform u for
# r = (RMIN^K + u (RMAX^K - RMIN^K))^(1/K).
proc ::bicorner::doe::ball_points {n k rmin rmax seed} {
    variable lcg_m
    check_count $n n 1
    check_count $k k 1
    util::number $rmin "rmin"
    util::number $rmax "rmax"
    if {$rmax <= 0} {
        error "rmax '$rmax' is not positive"
    }
    if {$rmin < 0 || $rmin > $rmax} {
        error "rmin '$rmin' is not between 0 and rmax '$rmax'"
    }
    # a seed of m or above would repeat or zero the stream
    if {![string is entier -strict $seed] || $seed < 1 || $seed >= $lcg_m} {
        error "seed '$seed' is not an integer from 1 to [expr {$lcg_m - 1}]"
    }

    set state $seed
    set inner [expr {pow($rmin, $k)}]
    set span [expr {pow($rmax, $k) - $inner}]
    set points {}
    while {[llength $points] < $n} {
        # direction
        set normals {}
        while {[llength $normals] < $k} {
            set u1 [lcg_next state]
            set u2 [lcg_next state]
            set rho [expr {sqrt(-2.0 * log($u1))}]
            lappend normals [expr {$rho * cos(2.0 * acos(-1) * $u2)}] \
                [expr {$rho * sin(2.0 * acos(-1) * $u2)}]
        }
        set normals [lrange $normals 0 [expr {$k - 1}]]
        set norm 0.0
        foreach g $normals {
            set norm [expr {$norm + $g * $g}]
        }
        set norm [expr {sqrt($norm)}]

        # radius
        set u [lcg_next state]
        set r [expr {min($rmax, max($rmin, pow($inner + $u * $span, 1.0 / $k)))}]

        # a zero vector has no direction, so its draws are spent and the point is drawn again
        if {$norm == 0} {
            continue
        }
        lappend points [lmap g $normals {expr {$r * $g / $norm}}]
    }
    return $points
}
