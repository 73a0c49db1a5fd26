# Worst-case corners on the sphere: the surfaces' extremes on ||x|| = z, their clustering, each
# cluster's representative point and its relaxation factor, and the choice of the corner count K.
# The method is that of "Application-Specific Worst Case Corners Using Response Surfaces and
# Statistical Models", sections II-B to II-E. Performances and extremes are numbered from 0, and
# extreme 2k is the minimum of performance k, extreme 2k + 1 its maximum.

namespace eval ::bicorner::corner {
    namespace path ::bicorner
    namespace export eigen sphere_extreme extremes scales distance_matrix merge_sequence \
        objective representative alpha choose

    # iteration limits
    variable sweeps 100
    variable halvings 200
    variable step 0.005
    variable steps 400
}

proc ::bicorner::corner::norm {v} {
    return [expr {sqrt([::bicorner::rsm::dot $v $v])}]
}

proc ::bicorner::corner::largest {m} {
    set top 0.0
    foreach row $m {
        foreach v $row {
            set top [expr {max($top, abs($v))}]
        }
    }
    return $top
}

# WHERE, such as "surface 2", goes before the messages
proc ::bicorner::corner::square {m {where ""}} {
    set at [expr {$where eq "" ? "" : "$where: "}]
    if {[catch {llength $m} n]} {
        error "${at}B is not a list"
    }
    if {$n == 0} {
        error "${at}B is empty"
    }
    set out {}
    set i 0
    foreach row $m {
        incr i
        if {[catch {llength $row} length]} {
            error "${at}B row $i is not a list"
        }
        if {$length != $n} {
            error "${at}B row $i has $length entries, B has $n rows"
        }
        set j 0
        lappend out [lmap v $row {
            incr j
            util::number $v "${at}B row $i column $j"
        }]
    }
    return $out
}

# {k a b B} of FIT with every entry checked, WHERE as for square
proc ::bicorner::corner::surface {fit {where ""}} {
    set at [expr {$where eq "" ? "" : "$where: "}]
    foreach key {k a b B} {
        if {[catch {dict exists $fit $key} found] || !$found} {
            error "${at}the surface has no $key"
        }
    }
    set k [dict get $fit k]
    if {![string is integer -strict $k] || $k < 1} {
        error "${at}the surface's k '$k' is not a count of variables"
    }
    set a [util::number [dict get $fit a] "${at}a"]
    set b [dict get $fit b]
    if {[catch {llength $b} length] || $length != $k} {
        error "${at}b has [expr {[string is integer -strict $length] ? $length : "no"}]\
            entries, k is $k"
    }
    set i 0
    set b [lmap v $b {
        incr i
        util::number $v "${at}b entry $i"
    }]
    set B [dict get $fit B]
    if {[catch {llength $B} rows] || $rows != $k} {
        error "${at}B has [expr {[string is integer -strict $rows] ? $rows : "no"}]\
            rows, k is $k"
    }
    set B [square $B $where]
    return [list $k $a $b $B]
}

# {VALUES VECTORS} of the symmetric matrix B by cyclic Jacobi rotations: the eigenvalues in
# ascending order and the unit eigenvectors as a list of columns. Each vector is signed so that
# its first component of largest magnitude is positive. Components within 1e-9 relative of the
# largest count as equal to it, so a vector such as (1, -1)/sqrt(2) keeps a positive first entry
# whatever the rounding.
proc ::bicorner::corner::eigen {B} {
    variable sweeps
    set a [square $B]
    set n [llength $a]
    set top [largest $a]

    # symmetry
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set upper [lindex $a $i $j]
            set lower [lindex $a $j $i]
            if {abs($upper - $lower) > 1e-12 * $top} {
                error "B is not symmetric: row [expr {$i + 1}] column\
                    [expr {$j + 1}] is $upper, row [expr {$j + 1}] column [expr {$i + 1}]\
                    is $lower"
            }
            set mean [expr {($upper + $lower) / 2.0}]
            lset a $i $j $mean
            lset a $j $i $mean
        }
    }

    # rotations
    set v [lmap i [util::range $n] {
        set row [lrepeat $n 0.0]
        lset row $i 1.0
    }]
    set frobenius2 0.0
    foreach row $a {
        set frobenius2 [expr {$frobenius2 + [::bicorner::rsm::dot $row $row]}]
    }
    set converged 0
    for {set sweep 0} {$sweep <= $sweeps} {incr sweep} {
        set off 0.0
        for {set p 0} {$p < $n} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $n} {incr q} {
                set off [expr {$off + [lindex $a $p $q] ** 2}]
            }
        }
        if {$off <= 1e-30 * $frobenius2} {
            set converged 1
            break
        }
        if {$sweep == $sweeps} {
            break
        }
        for {set p 0} {$p < $n} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $n} {incr q} {
                set apq [lindex $a $p $q]
                if {$apq == 0.0} {
                    continue
                }
                set app [lindex $a $p $p]
                set aqq [lindex $a $q $q]
                set theta [expr {($aqq - $app) / (2.0 * $apq)}]
                if {abs($theta) > 1e150} {
                    set t [expr {0.5 / $theta}]
                } else {
                    set sign [expr {$theta >= 0.0 ? 1.0 : -1.0}]
                    set t [expr {$sign / (abs($theta) + sqrt($theta * $theta + 1.0))}]
                }
                set c [expr {1.0 / sqrt($t * $t + 1.0)}]
                set s [expr {$t * $c}]
                for {set r 0} {$r < $n} {incr r} {
                    if {$r == $p || $r == $q} {
                        continue
                    }
                    set arp [lindex $a $r $p]
                    set arq [lindex $a $r $q]
                    set np [expr {$c * $arp - $s * $arq}]
                    set nq [expr {$s * $arp + $c * $arq}]
                    lset a $r $p $np
                    lset a $p $r $np
                    lset a $r $q $nq
                    lset a $q $r $nq
                }
                lset a $p $p [expr {$app - $t * $apq}]
                lset a $q $q [expr {$aqq + $t * $apq}]
                lset a $p $q 0.0
                lset a $q $p 0.0
                for {set r 0} {$r < $n} {incr r} {
                    set vrp [lindex $v $r $p]
                    set vrq [lindex $v $r $q]
                    lset v $r $p [expr {$c * $vrp - $s * $vrq}]
                    lset v $r $q [expr {$s * $vrp + $c * $vrq}]
                }
            }
        }
    }
    if {!$converged} {
        error "the Jacobi rotations did not converge in $sweeps sweeps"
    }

    # order and sign
    set values [lmap i [util::range $n] {lindex $a $i $i}]
    set order [lsort -real -indices $values]
    set sorted {}
    set vectors {}
    foreach i $order {
        lappend sorted [lindex $values $i]
        set column [lmap row $v {lindex $row $i}]
        set length [norm $column]
        set column [lmap x $column {expr {$x / $length}}]
        set most 0.0
        foreach x $column {
            set most [expr {max($most, abs($x))}]
        }
        foreach x $column {
            if {abs($x) >= $most * (1.0 - 1e-9)} {
                if {$x < 0.0} {
                    set column [lmap y $column {expr {-$y}}]
                }
                break
            }
        }
        lappend vectors $column
    }
    return [list $sorted $vectors]
}

# The extreme of FIT on the sphere ||x|| = Z, SENSE min or max, is a dict {x value lambda case
# interior iterations}. With the eigenvalues d_i and the components c_i of b along the
# eigenvectors, x(lambda) = -1/2 (B + lambda I)^-1 b and the root of ||x(lambda)|| = z is sought
# at lambda = -e + s t, t > 0. For the minimum e is the least eigenvalue and s = +1, for the
# maximum e is the greatest and s = -1. Then |d_i + lambda| = g_i + t with the gap
# g_i = s (d_i - e) >= 0, and ||x|| falls with t. Bisection runs on t, the distance from the pole,
# so that a root close to the pole keeps its relative precision.
proc ::bicorner::corner::sphere_extreme {fit z sense} {
    variable halvings
    lassign [surface $fit] k a b B
    set z [util::number $z "z"]
    if {$z <= 0.0} {
        error "the radius z = $z is not positive"
    }
    switch -- $sense {
        min {set s 1.0}
        max {set s -1.0}
        default {error "sense '$sense' is neither min nor max"}
    }
    set bnorm [norm $b]
    set top [largest $B]
    if {$bnorm == 0.0 && $top == 0.0} {
        error "the surface is flat (b = 0 and B = 0), it has no extreme"
    }

    # linear surface
    if {$top <= 1e-15 * $bnorm} {
        set x [lmap v $b {expr {-$s * $z * $v / $bnorm}}]
        return [dict create x $x value [::bicorner::rsm::predict $fit $x] \
            lambda [expr {$s * $bnorm / (2.0 * $z)}] case linear interior 0 iterations 0]
    }

    # eigen coordinates
    lassign [eigen $B] d vectors
    set c [lmap v $vectors {::bicorner::rsm::dot $v $b}]
    set pole [expr {$s > 0 ? 0 : $k - 1}]
    set e [lindex $d $pole]
    set g [lmap di $d {expr {$s * ($di - $e)}}]
    set spread 0.0
    foreach di $d {
        set spread [expr {max($spread, abs($di))}]
    }

    # interior stationary point
    set interior 0
    if {$s * [lindex $d 0] > 0.0 && $s * [lindex $d end] > 0.0} {
        set u [lmap ci $c di $d {expr {-$ci / (2.0 * $di)}}]
        set interior [expr {[norm $u] < $z}]
    }

    # hard case: no pull along the eigenvectors of the extreme eigenvalue
    set hard 1
    set p {}
    foreach ci $c gi $g {
        if {$gi <= 1e-12 * $spread} {
            if {abs($ci) > 1e-10 * $bnorm} {
                set hard 0
            }
            lappend p 0.0
        } else {
            lappend p [expr {-$ci / (2.0 * $s * $gi)}]
        }
    }
    if {$hard && [norm $p] < $z} {
        set t [expr {sqrt($z * $z - [::bicorner::rsm::dot $p $p])}]
        lset p $pole $t
        set x [combine $vectors $p]
        return [dict create x $x value [::bicorner::rsm::predict $fit $x] lambda [expr {0.0 - $e}] \
            case hard interior $interior iterations 0]
    }

    # bisection on t: ||x(t)|| <= ||b|| / (2t), so t = ||b|| / (2z) closes the bracket
    set low 0.0
    set high [expr {$bnorm / (2.0 * $z)}]
    set t $high
    set count 0
    set found 0
    while 1 {
        set r [secular $c $g $t]
        if {abs($r - $z) <= 1e-12 * $z} {
            set found 1
            break
        }
        if {$count >= $halvings} {
            break
        }
        if {$r > $z} {
            set low $t
        } else {
            set high $t
        }
        set t [expr {($low + $high) / 2.0}]
        incr count
    }
    if {!$found} {
        error "the $sense on the sphere z = $z did not converge in\
            $halvings halvings (||x|| = $r)"
    }
    set u [lmap ci $c gi $g {expr {-$ci / (2.0 * $s * ($gi + $t))}}]
    set x [combine $vectors $u]
    set length [norm $x]
    if {abs($length - $z) > 1e-12 * $z} {
        error "the $sense lies at ||x|| = $length, not on the sphere z = $z"
    }
    return [dict create x $x value [::bicorner::rsm::predict $fit $x] lambda [expr {$s * $t - $e}] \
        case normal interior $interior iterations $count]
}

# ||x(t)|| = 1/2 sqrt(sum c_i^2 / (g_i + t)^2)
proc ::bicorner::corner::secular {c g t} {
    set sum 0.0
    foreach ci $c gi $g {
        set sum [expr {$sum + ($ci / ($gi + $t)) ** 2}]
    }
    return [expr {0.5 * sqrt($sum)}]
}

# sum of u_i v_i over the columns VECTORS and the coefficients U
proc ::bicorner::corner::combine {vectors u} {
    set x [lrepeat [llength [lindex $vectors 0]] 0.0]
    foreach v $vectors ui $u {
        set i 0
        foreach vi $v {
            lset x $i [expr {[lindex $x $i] + $ui * $vi}]
            incr i
        }
    }
    return $x
}

# {min EXT max EXT} of each surface of FITS on the sphere of radius Z, in the order of FITS
proc ::bicorner::corner::extremes {fits z} {
    if {[catch {llength $fits} m] || $m == 0} {
        error "no surfaces"
    }
    set out {}
    set index 0
    foreach fit $fits {
        set k [lindex [surface $fit "surface $index"] 0]
        if {$index == 0} {
            set first $k
        } elseif {$k != $first} {
            error "surface $index has k = $k, surface 0 has k = $first"
        }
        lappend out [dict create min [sphere_extreme $fit $z min] max [sphere_extreme $fit $z max]]
        incr index
    }
    return $out
}

# the scale of each performance from its extremes EXTS: max(y_max - y_min, 2 ps)
proc ::bicorner::corner::scales {exts} {
    set out {}
    set index 0
    foreach ext $exts {
        if {[catch {dict get $ext min value} low] || [catch {dict get $ext max value} high]} {
            error "performance $index has no min and max value"
        }
        set low [util::number $low "performance $index min"]
        set high [util::number $high "performance $index max"]
        lappend out [expr {max($high - $low, 2.0)}]
        incr index
    }
    return $out
}

# Y is a list over extremes of lists over performances, with one positive scale a performance.
proc ::bicorner::corner::table {Y scales} {
    if {[catch {llength $scales} m] || $m == 0} {
        error "no scales"
    }
    set k 0
    set scales [lmap v $scales {
        set v [util::number $v "scale of performance $k"]
        if {$v <= 0.0} {
            error "the scale of performance $k is $v, not positive"
        }
        incr k
        set v
    }]
    if {[catch {llength $Y} n] || $n == 0} {
        error "Y holds no extremes"
    }
    set p 0
    set out {}
    foreach row $Y {
        if {[catch {llength $row} length] || $length != $m} {
            error "Y row of extreme $p does not hold $m values, one a performance"
        }
        set k 0
        lappend out [lmap v $row {
            set v [util::number $v "Y of extreme $p, performance $k"]
            incr k
            set v
        }]
        incr p
    }
    return [list $out $scales]
}

# the distance of two extremes is the norm of (y_k(x_p) - y_k(x_q)) / s_k over the performances
proc ::bicorner::corner::distance_matrix {Y scales} {
    lassign [table $Y $scales] Y scales
    set out {}
    foreach yp $Y {
        set row {}
        foreach yq $Y {
            set sum 0.0
            foreach u $yp v $yq s $scales {
                set sum [expr {$sum + (($u - $v) / $s) ** 2}]
            }
            lappend row [expr {sqrt($sum)}]
        }
        lappend out $row
    }
    return $out
}

# complete linkage of the clusters A and B (lists of extremes), Inf when the two hold the minimum
# and the maximum of one performance
proc ::bicorner::corner::linkage {distances owners A B} {
    set most 0.0
    foreach p $A {
        foreach q $B {
            lassign [lindex $owners $p] kp sp
            lassign [lindex $owners $q] kq sq
            if {$kp == $kq && $sp ne $sq} {
                return Inf
            }
            set most [expr {max($most, [lindex $distances $p $q])}]
        }
    }
    return $most
}

# The merge sequence starts from one cluster an extreme and is a list of {K CLUSTERS MERGED DIST}
# from K = n down to the last K reached by a finite merge. CLUSTERS are sorted member lists
# ordered by their lowest member, MERGED the two clusters just merged and DIST their distance
# (both {} at K = n). OWNERS gives each extreme's {K SENSE}. Distances within 1e-12 relative of
# each other count as a tie, so that a symmetric case does not turn on rounding. A tie goes to
# the lowest pair of clusters, compared by their lowest members, the first cluster first.
proc ::bicorner::corner::merge_sequence {Y scales owners} {
    set distances [distance_matrix $Y $scales]
    set n [llength $distances]
    set m [llength $scales]
    if {[catch {llength $owners} count] || $count != $n} {
        error "[expr {[string is integer -strict $count] ? $count : "no"}]\
            owners for $n extremes"
    }
    set p 0
    foreach owner $owners {
        if {[catch {llength $owner} length] || $length != 2} {
            error "the owner of extreme $p is not {K SENSE}"
        }
        lassign $owner k sense
        if {![string is integer -strict $k] || $k < 0 || $k >= $m} {
            error "extreme $p names performance '$k', there are $m"
        }
        if {$sense ni {min max}} {
            error "extreme $p has sense '$sense', neither min nor max"
        }
        incr p
    }

    # merges, nearest pair first
    set clusters [lmap p [util::range $n] {list $p}]
    set out [list [list $n $clusters {} {}]]
    while {[llength $clusters] > 1} {
        set best {}
        set count [llength $clusters]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set dist [linkage $distances $owners [lindex $clusters $i] [lindex $clusters $j]]
                if {$dist == Inf} {
                    continue
                }
                if {$best eq {} || $dist < $least * (1.0 - 1e-12)} {
                    set best [list $i $j]
                    set least $dist
                }
            }
        }
        if {$best eq {}} {
            break
        }
        lassign $best i j
        set merged [list [lindex $clusters $i] [lindex $clusters $j]]
        set joined [lsort -integer [concat {*}$merged]]
        set clusters [lreplace $clusters $j $j]
        lset clusters $i $joined
        set clusters [lsort -integer -index 0 $clusters]
        lappend out [list [llength $clusters] $clusters $merged $least]
    }
    return $out
}

# each member is {K SENSE YSTAT}, K the index of its surface in FITS
proc ::bicorner::corner::members {fits members} {
    if {[catch {llength $members} n] || $n == 0} {
        error "no members"
    }
    set m [llength $fits]
    set out {}
    set i 0
    foreach member $members {
        if {[catch {llength $member} length] || $length != 3} {
            error "member $i is not {K SENSE YSTAT}"
        }
        lassign $member k sense ystat
        if {![string is integer -strict $k] || $k < 0 || $k >= $m} {
            error "member $i names performance '$k', there are $m"
        }
        if {$sense ni {min max}} {
            error "member $i has sense '$sense', neither min nor max"
        }
        lappend out [list $k $sense [util::number $ystat "member $i extreme"]]
        incr i
    }
    return $out
}

# F(x) = sum m_k (y_k(x) - y_k,stat) / s_k over MEMBERS as a surface {k a b B}, with m_k = +1 for a
# minimum and -1 for a maximum
proc ::bicorner::corner::objective {fits members scales} {
    set members [members $fits $members]
    set first {}
    set index 0
    foreach fit $fits {
        set k [lindex [surface $fit "surface $index"] 0]
        if {$first eq {}} {
            set first $k
        } elseif {$k != $first} {
            error "surface $index has k = $k, surface 0 has k = $first"
        }
        incr index
    }
    set k $first
    if {[catch {llength $scales} count] || $count != [llength $fits]} {
        error "[expr {[string is integer -strict $count] ? $count : "no"}]\
            scales for [llength $fits] surfaces"
    }
    set a 0.0
    set b [lrepeat $k 0.0]
    set B [lrepeat $k [lrepeat $k 0.0]]
    foreach member $members {
        lassign $member index sense ystat
        lassign [surface [lindex $fits $index]] - ak bk Bk
        set scale [util::number [lindex $scales $index] "scale of performance $index"]
        if {$scale <= 0.0} {
            error "the scale of performance $index is $scale, not positive"
        }
        set w [expr {($sense eq "min" ? 1.0 : -1.0) / $scale}]
        set a [expr {$a + $w * ($ak - $ystat)}]
        set b [lmap u $b v $bk {expr {$u + $w * $v}}]
        set B [lmap row $B rowk $Bk {lmap u $row v $rowk {expr {$u + $w * $v}}}]
    }
    return [dict create k $k a $a b $b B $B]
}

# The representative point of a cluster is the minimum of its objective F on the sphere of radius
# Z, as {x F lambda case interior iterations root degenerate}. Both roots of the secular equation
# are solved and the one of smaller F is kept (root min or max). An objective whose b and B both
# fall below 1e-9 times the sum over the members of (||b_k|| + max |B_k|) / s_k has cancelled
# out. It is returned unsolved, with degenerate 1 and x {}.
proc ::bicorner::corner::representative {fits members scales z} {
    set F [objective $fits $members $scales]
    set size 0.0
    foreach member $members {
        lassign $member index
        set fit [lindex $fits $index]
        set size [expr {$size + ([norm [dict get $fit b]] + [largest [dict get $fit B]])
            / [lindex $scales $index]}]
    }
    set limit [expr {1e-9 * $size}]
    if {[norm [dict get $F b]] <= $limit && [largest [dict get $F B]] <= $limit} {
        return [dict create x {} F {} lambda {} case {} interior {} iterations {} root {} \
            degenerate 1]
    }
    set low [sphere_extreme $F $z min]
    set high [sphere_extreme $F $z max]
    if {[dict get $high value] < [dict get $low value]} {
        set kept $high
        set root max
    } else {
        set kept $low
        set root min
    }
    return [dict create x [dict get $kept x] F [dict get $kept value] \
        lambda [dict get $kept lambda] case [dict get $kept case] \
        interior [dict get $kept interior] iterations [dict get $kept iterations] \
        root $root degenerate 0]
}

# every member at or past its extreme at alpha X, within 1e-9 ps
proc ::bicorner::corner::past {fits members x alpha} {
    set point [lmap v $x {expr {$alpha * $v}}]
    foreach member $members {
        lassign $member k sense ystat
        set y [::bicorner::rsm::predict [lindex $fits $k] $point]
        if {$sense eq "max" ? $y < $ystat - 1e-9 : $y > $ystat + 1e-9} {
            return 0
        }
    }
    return 1
}

# The least alpha >= 1 at which every member is at or past its extreme at alpha X_C, as {alpha
# reachable steps}. Alpha steps from 1 by step, up to steps steps, and the first step at which all
# are past is bisected against the one before it down to 1e-9 or 60 halvings. Surfaces need not
# be monotonic along the ray, so the members are tested together at each alpha rather than each
# at its own least alpha.
proc ::bicorner::corner::alpha {fits members x_c} {
    variable step
    variable steps
    set members [members $fits $members]
    set k [lindex [surface [lindex $fits 0]] 0]
    if {[catch {llength $x_c} length] || $length != $k} {
        error "the point x_c does not hold $k coordinates"
    }
    set i 0
    set x [lmap v $x_c {
        incr i
        util::number $v "x_c coordinate $i"
    }]
    foreach member $members {
        surface [lindex $fits [lindex $member 0]]
    }

    if {[past $fits $members $x 1.0]} {
        return [dict create alpha 1.0 reachable 1 steps 0]
    }
    for {set i 1} {$i <= $steps} {incr i} {
        set high [expr {1.0 + $i * $step}]
        if {[past $fits $members $x $high]} {
            set low [expr {1.0 + ($i - 1) * $step}]
            for {set h 0} {$h < 60 && $high - $low > 1e-9} {incr h} {
                set mid [expr {($low + $high) / 2.0}]
                if {[past $fits $members $x $mid]} {
                    set high $mid
                } else {
                    set low $mid
                }
            }
            return [dict create alpha $high reachable 1 steps $i]
        }
    }
    return [dict create alpha {} reachable 0 steps $steps]
}

# ALPHAS is a list of {K ALPHA} in merge order (K falling, {} for an unreachable alpha), and the
# choice is {K alpha k_jump cap_exceeded reason}. K_jump is the count just before the first merge
# whose alpha is unreachable or rises by more than JUMP over the one before, or the last count
# when no merge does. The candidate is min(K_jump, CAP). The cap never selects a count whose
# alpha is unreachable or that the sequence never reached, so K is the smallest listed count at
# or above the candidate with a reachable alpha, and cap_exceeded is 1 when that K lies above the
# cap.
proc ::bicorner::corner::choose {alphas cap jump} {
    if {![string is integer -strict $cap] || $cap < 1} {
        error "the cap '$cap' is not a positive count"
    }
    set jump [util::number $jump "jump"]
    if {$jump < 0.0} {
        error "the jump $jump is negative"
    }
    if {[catch {llength $alphas} n] || $n == 0} {
        error "no alphas"
    }
    set counts {}
    set values {}
    set i 0
    foreach entry $alphas {
        if {[catch {llength $entry} length] || $length != 2} {
            error "entry $i is not {K ALPHA}"
        }
        lassign $entry k value
        if {![string is integer -strict $k] || $k < 1} {
            error "entry $i has the count '$k'"
        }
        if {$i > 0 && $k >= [lindex $counts end]} {
            error "entry $i has K = $k after K = [lindex $counts end],\
                the counts must fall"
        }
        if {$value ne {}} {
            set value [util::number $value "alpha at K = $k"]
        }
        lappend counts $k
        lappend values $value
        incr i
    }

    # the first jump
    set kjump [lindex $counts end]
    set reason "no merge raises alpha by more than $jump, so K_jump is the last count $kjump"
    for {set i 1} {$i < $n} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set now [lindex $values $i]
        set k [lindex $counts $i]
        if {$now eq {}} {
            set kjump [lindex $counts [expr {$i - 1}]]
            set reason "the merge to K = $k leaves alpha unreachable, so K_jump is $kjump"
            break
        }
        if {$before ne {} && $now - $before > $jump} {
            set kjump [lindex $counts [expr {$i - 1}]]
            set reason "the merge to K = $k raises alpha from $before to $now, more than $jump,\
                so K_jump is $kjump"
            break
        }
    }

    # the cap
    set candidate [expr {min($kjump, $cap)}]
    set chosen {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $counts $i] >= $candidate && [lindex $values $i] ne {}} {
            set chosen $i
            break
        }
    }
    if {$chosen eq {}} {
        error "no count at or above $candidate has a reachable alpha"
    }
    set k [lindex $counts $chosen]
    set exceeded [expr {$k > $cap}]
    if {$exceeded} {
        append reason "; the cap $cap is exceeded: K = $k is the smallest count at or above\
            $candidate with a reachable alpha"
    } elseif {$cap < $kjump} {
        append reason "; the cap $cap, not the jump, chose K = $k"
    }
    return [dict create K $k alpha [lindex $values $chosen] k_jump $kjump \
        cap_exceeded $exceeded reason $reason]
}
