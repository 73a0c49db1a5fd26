# The cover gate on held-out shells and on each corner's members against their own extremes.

namespace eval ::bicorner::cover {
    namespace path {::bicorner ::bicorner::cornerstep}
    # half width (ps) of a bracket around a surface's prediction: the surfaces met their held-out
    # points within 0.4 ps, and a bracket that misses moves outward
    variable warm_half 2.0
}

# brackets {PERF {LO HI}} of CELL's used surfaces of fit R at XS, a point over the fit's variables
proc ::bicorner::cover::warm {r cell xs} {
    variable warm_half
    set kx [method::kept_point [dict get $r variables] [dict get $r kept] $xs]
    set w {}
    dict for {perf s} [dict get $r cells $cell] {
        if {![dict get $s used]} continue
        set y [rsm::predict [dict get $s fit] $kx]
        dict set w $perf [list [format %.2f [expr {$y - $warm_half}]] [format %.2f [expr {$y + $warm_half}]]]
    }
    return $w
}

# {SHELL COVER N RMAX}. SHELL lists per used surface the check, with the fit's bounds, of every
# point simulated beyond z and within the largest corner radius RMAX: held-out points drawn on
# shells between the two, the screening points in that range, and every corner point (all
# performances of every cell). COVER lists per corner and member the value simulated at the
# corner and at the member's own extreme point, and the margin (ps) by which the corner is at or
# past it. These sessions bisect to a quarter of the spec's tolerance, so that a margin is known
# to well within the tolerance the gate allows.
proc ::bicorner::cover::cover {spec env} {
    lassign [read_fit $spec $env] r path
    set cp [method::out_path $spec $env corners.json]
    if {![file isfile $cp]} { error "$cp: missing, run `bicorner corners [dict get $spec file] $env` first" }
    set c [jsonio::read_file $cp]
    set names [dict get $r variables]
    set kept [dict get $r kept]
    set z [dict get $r z]
    set sp [method::out_path $spec $env screen.json]
    if {![file isfile $sp]} { error "$sp: missing, run `bicorner screen [dict get $spec file] $env` first" }
    set scr [jsonio::read_file $sp]
    set refs [method::screen_refs $scr]
    set cells [dict keys [dict get $spec cells]]
    set fine $spec
    dict set fine tolerance [expr {[dict get $spec tolerance] / 4.0}]

    # shell points out to the largest corner radius
    set rmax $z
    foreach corner [dict get $c corners] { set rmax [expr {max($rmax, [dict get $corner radius])}] }
    set shell {}
    if {$rmax > $z} {
        set shell [doe::ball_points [dict get $spec corners shell_points] [llength $names] $z $rmax \
            [expr {[dict get $spec held_out seed] + 1}]]
    }

    # sessions, one a cell and point: shells and corners for every cell, extremes for their own cell
    set sessions {}
    set index {}
    set beyond $shell
    foreach corner [dict get $c corners] { lappend beyond [dict get $corner x] }
    foreach xs $beyond {
        foreach cell $cells {
            if {[dict exists $index [list $cell $xs]]} continue
            dict set index [list $cell $xs] [llength $sessions]
            lappend sessions [list $cell $xs [warm $r $cell $xs]]
        }
    }
    foreach corner [dict get $c corners] {
        foreach p [dict get $corner members] {
            set e [lindex [dict get $c extremes] $p]
            set cell [dict get $e cell]
            set xs [full_point $names $kept [dict get $e x]]
            if {[dict exists $index [list $cell $xs]]} continue
            dict set index [list $cell $xs] [llength $sessions]
            lappend sessions [list $cell $xs [warm $r $cell $xs]]
        }
    }
    set rundir [file join [steps::build_dir $spec] run $env cover]
    set k 0
    foreach q $sessions {
        lset sessions $k end+1 $rundir/point.$k
        incr k
    }
    lassign [method::run_sessions $fine $env $names $sessions $refs] values n

    # the screening's points between z and the largest corner radius
    set screened {}
    foreach xs [dict get $scr design] k [util::range [llength [dict get $scr design]]] {
        set radius [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap v $xs {expr {$v * $v}}]])}]
        if {$radius > $z && $radius <= $rmax} { lappend screened [list $xs $k] }
    }

    # every point beyond z against the surfaces in use
    set shells {}
    dict for {cell ps} [dict get $r cells] {
        dict for {perf s} $ps {
            if {![dict get $s used]} continue
            set xs_all {}
            set ys {}
            set missing ""
            foreach xs $beyond {
                set l [dict get [lindex $values [dict get $index [list $cell $xs]]] $perf]
                if {[dict get $l status] ne "converged"} { set missing [dict get $l status]; break }
                lappend xs_all $xs
                lappend ys [dict get $l value]
            }
            foreach pk $screened {
                lassign $pk xs k
                set sp [dict get $scr cells $cell performances $perf]
                if {[llength [dict get $sp missing]]} { set missing "no value at screening point [expr {$k + 1}]"; break }
                lappend xs_all $xs
                lappend ys [lindex [dict get $sp values] $k]
            }
            # no corner and no point beyond z, so nothing to judge here
            if {$missing eq "" && ![llength $ys]} continue
            set chk {}
            if {$missing eq ""} {
                set hx [lmap xs $xs_all {method::kept_point $names $kept $xs}]
                set chk [rsm::held_out [dict get $s fit] $hx $ys [rsm::spread [dict get $s values]] [dict get $r tolerance_ps]]
            }
            lappend shells [dict create cell $cell performance $perf values $ys missing $missing check $chk \
                points [llength $ys] screening [llength $screened]]
        }
    }

    # each member at its corner against its own extreme
    set cover {}
    foreach corner [dict get $c corners] {
        foreach p [dict get $corner members] {
            set e [lindex [dict get $c extremes] $p]
            set cell [dict get $e cell]
            set perf [dict get $e performance]
            set at [dict get [lindex $values [dict get $index [list $cell [dict get $corner x]]]] $perf]
            set ext [dict get [lindex $values [dict get $index [list $cell [full_point $names $kept [dict get $e x]]]]] $perf]
            set m [dict create corner [dict get $corner name] cell $cell performance $perf sense [dict get $e sense] \
                at_corner [dict get $at status] at_extreme [dict get $ext status] margin {}]
            if {[dict get $at status] eq "converged" && [dict get $ext status] eq "converged"} {
                set ya [dict get $at value]
                set ye [dict get $ext value]
                dict set m at_corner $ya
                dict set m at_extreme $ye
                dict set m margin [expr {[dict get $e sense] eq "max" ? $ya - $ye : $ye - $ya}]
            }
            lappend cover $m
        }
    }
    return [list $shells $cover $n $rmax]
}

# The report lines on SHELLS and COVER, with tolerance TOL (ps) and the CORNERS of corners.json,
# are raised as an error when a member falls short of its extreme by more than TOL, when a value
# is missing, when a surface in use misses a held-out bound beyond z, or when a corner's
# representative scores worse than one of its members' own extremes (the cluster objective is
# then not the one the method minimises).
proc ::bicorner::cover::judge {shells cover tol rmax z {corners {}}} {
    set lines {}
    set bad 0
    foreach corner $corners {
        set sc [dict get $corner score]
        set best [dict get $corner best_extreme_score]
        if {$sc > $best + 1e-9 * max(1.0, abs($best))} {
            lappend lines [format "cover: %s representative scores %.6f, worse than a member's own extreme (%.6f): MISSED" \
                [dict get $corner name] $sc $best]
            set bad 1
        }
    }
    if {![llength $shells]} {
        lappend lines "shells: no surface in use to judge beyond z = [format %g $z]"
    }
    foreach s $shells {
        set who "[dict get $s cell] [dict get $s performance]"
        if {[dict get $s missing] ne ""} {
            lappend lines "shells: $who has no value at a shell point ([dict get $s missing]): MISSED"
            set bad 1
            continue
        }
        set chk [dict get $s check]
        set ok [expr {[dict get $chk ok1] && [dict get $chk ok2]}]
        lappend lines [format "shells: %s worst %.2f ps at point %d of %d (radius %g to %.2f), bounds %.2f and %.2f ps: %s" \
            $who [dict get $chk worst_err] [dict get $chk worst_index] [llength [dict get $chk errors]] $z $rmax \
            [dict get $chk bound1] [dict get $chk bound2] [expr {$ok ? "PASS" : "MISSED"}]]
        if {!$ok} { set bad 1 }
    }
    if {![llength $cover]} {
        lappend lines "cover: no corner to judge: MISSED"
        error [join $lines \n]
    }
    set worst {}
    foreach m $cover {
        set name [dict get $m corner]
        if {[dict get $m margin] eq ""} {
            lappend lines "cover: $name [dict get $m cell] [dict get $m performance] has no value (corner [dict get $m at_corner], extreme [dict get $m at_extreme]): MISSED"
            set bad 1
            continue
        }
        if {![dict exists $worst $name] || [dict get $m margin] < [lindex [dict get $worst $name] 0]} {
            dict set worst $name [list [dict get $m margin] $m]
        }
    }
    dict for {name wm} $worst {
        lassign $wm margin m
        set ok [expr {$margin >= -$tol}]
        lappend lines [format "cover: %s worst margin %.2f ps, %s %s %s: %.2f ps at the corner against %.2f ps at its extreme: %s" \
            $name $margin [dict get $m cell] [dict get $m performance] [dict get $m sense] \
            [dict get $m at_corner] [dict get $m at_extreme] [expr {$ok ? "PASS" : "MISSED"}]]
        if {!$ok} { set bad 1 }
    }
    if {$bad} { error [join $lines \n] }
    return $lines
}

proc ::bicorner::cover::step_gate_cover {spec env} {
    method::check_env $spec $env
    lassign [cover $spec $env] shells cover n rmax
    set tol [expr {[dict get $spec tolerance] * 1e12}]
    set c [jsonio::read_file [method::out_path $spec $env corners.json]]
    set status [catch {judge $shells $cover $tol $rmax [dict get $spec method z] [dict get $c corners]} lines]
    # judge returns its lines as a list and raises them joined by newlines
    set listed [expr {$status ? [split $lines \n] : $lines}]
    jsonio::write_file [method::out_path $spec $env cover.json] \
        [dict create shells $shells cover $cover transients $n radius $rmax lines $listed passed [expr {!$status}]] \
        [list object shells [list list [list object cell string performance string values {list number} missing string \
            points number screening number \
            check {object worst_err number worst_index number worst_sim number max_err number max_index number
                bound1 number bound2 number ok1 bool ok2 bool errors {list number}}]] \
            cover {list {dict auto}} transients number radius number lines {list string} passed bool]
    if {$status} { error $lines }
    return $lines
}
