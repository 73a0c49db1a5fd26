# cornerstep.tcl: the corners step, the held-out shells out to the corners and the cover gate,
# after "Application-Specific Worst Case Corners Using Response Surfaces and Statistical Models",
# sections II-B to II-E. The numerics are corner.tcl's; this file reads the fits, names the
# corners, writes their model decks and simulates what the gates compare.

namespace eval ::bicorner::cornerstep {
    namespace path ::bicorner
    # half width (ps) of a bracket around a surface's prediction: the surfaces met their held-out
    # points within 0.4 ps, and a bracket that misses moves outward
    variable warm_half 2.0
}

# Returns the fit of ENV (build/SPEC/ENV/rsm.json) read, with its path.
proc ::bicorner::cornerstep::read_fit {spec env} {
    set path [method::out_path $spec $env rsm.json]
    if {![file isfile $path]} { error "$path is missing: run `bicorner fit [dict get $spec file] $env` first" }
    return [list [jsonio::read_file $path] $path]
}

# Returns {SURFACES FITS}: the used surfaces of fit R in a stable order, each {CELL PERF}, and
# their fits.
proc ::bicorner::cornerstep::used_surfaces {r path} {
    set surfaces {}
    set fits {}
    dict for {cell ps} [dict get $r cells] {
        dict for {perf s} $ps {
            if {![dict get $s used]} continue
            lappend surfaces [list $cell $perf]
            lappend fits [dict get $s fit]
        }
    }
    if {![llength $surfaces]} { error "$path: no surface passed the held-out gate, so there is no corner to seek" }
    return [list $surfaces $fits]
}

# Returns the corner name of environment ENV, radius Z and index I (from 1): slow_z3_c1, and
# slow_z4p5_c2 at z = 4.5.
proc ::bicorner::cornerstep::corner_name {env z i} {
    set zt [string map {. p} [regsub {\.0+$} [format %g $z] ""]]
    return ${env}_z${zt}_c$i
}

# Returns the process point dict over NAMES of the point XS over KEPT (the others at 0).
proc ::bicorner::cornerstep::full_point {names kept xs} {
    return [lmap name $names {
        set i [lsearch -exact $kept $name]
        expr {$i < 0 ? 0.0 : [lindex $xs $i]}
    }]
}

# Returns {SCORE BEST}: the cluster score sum of m_k (y_k(x) - ystat_k) / s_k (m_k = +1 for a
# minimum, -1 for a maximum) at the representative point X and the least score at the members' own
# extreme points, evaluated from the surfaces FITS directly. The representative minimises the score
# on the sphere, on which the extremes lie too, so SCORE can exceed BEST only by rounding.
proc ::bicorner::cornerstep::scores {fits scales extremes owners members x} {
    set score {}
    foreach pt [concat [list $x] [lmap p $members {dict get [lindex $extremes $p] x}]] {
        set sum 0.0
        foreach p $members {
            lassign [lindex $owners $p] k sense
            set y [rsm::predict [lindex $fits $k] $pt]
            set d [expr {($y - [dict get [lindex $extremes $p] value]) / [lindex $scales $k]}]
            set sum [expr {$sense eq "min" ? $sum + $d : $sum - $d}]
        }
        lappend score $sum
    }
    return [list [lindex $score 0] [tcl::mathfunc::min {*}[lrange $score 1 end]]]
}

# Returns the corners of ENV (section II-B to II-E): the 2m extremes of the used surfaces on the
# sphere of radius z, the merge sequence, the representative and relaxation factor of every
# cluster at every K, alpha(K), the chosen K and each corner's point, radius and members.
proc ::bicorner::cornerstep::corners {spec env} {
    method::check_env $spec $env
    lassign [read_fit $spec $env] r path
    lassign [used_surfaces $r $path] surfaces fits
    set z [dict get $r z]
    set names [dict get $r variables]
    set kept [dict get $r kept]
    set cap [dict get $spec corners cap]
    set jump [dict get $spec corners jump]

    # extremes, two a surface: min then max
    set exts [corner::extremes $fits $z]
    set points {}
    set owners {}
    set extremes {}
    set j 0
    foreach e $exts s $surfaces {
        foreach sense {min max} {
            set ext [dict get $e $sense]
            lappend points [dict get $ext x]
            lappend owners [list $j $sense]
            lappend extremes [dict create cell [lindex $s 0] performance [lindex $s 1] sense $sense \
                x [dict get $ext x] value [dict get $ext value] case [dict get $ext case] \
                interior [dict get $ext interior] lambda [dict get $ext lambda]]
        }
        incr j
    }
    set Y [lmap x $points {lmap f $fits {rsm::predict $f $x}}]
    set scales [corner::scales $exts]

    # merges, and alpha at every K
    set sequence {}
    set alphas {}
    foreach step [corner::merge_sequence $Y $scales $owners] {
        lassign $step K clusters merged dist
        set cs {}
        set worst 0.0
        set reach 1
        foreach members $clusters {
            set mem [lmap p $members {
                lassign [lindex $owners $p] k sense
                list $k $sense [dict get [lindex $extremes $p] value]
            }]
            set rep [corner::representative $fits $mem $scales $z]
            if {[dict get $rep degenerate]} {
                set a [dict create alpha {} reachable 0 steps 0]
            } else {
                set a [corner::alpha $fits $mem [dict get $rep x]]
            }
            if {![dict get $a reachable]} {
                set reach 0
            } elseif {[dict get $a alpha] > $worst} {
                set worst [dict get $a alpha]
            }
            lappend cs [dict create members $members x [dict get $rep x] F [dict get $rep F] \
                degenerate [dict get $rep degenerate] alpha [dict get $a alpha] reachable [dict get $a reachable]]
        }
        set aK [expr {$reach ? $worst : {}}]
        lappend alphas [list $K $aK]
        lappend sequence [dict create K $K merged $merged distance $dist alpha $aK clusters $cs]
    }
    if {![llength [lsearch -all -not -exact [lmap a $alphas {lindex $a 1}] {}]]} {
        # no count has a corner whose members reach their extremes together: nothing to build
        set choice [dict create K 0 alpha {} k_jump 0 cap_exceeded 0 \
            reason "no count of corners has a reachable relaxation factor"]
        return [dict create environment $env z $z variables $names kept $kept \
            surfaces [lmap s $surfaces {join $s /}] extremes $extremes scales $scales \
            sequence $sequence choice $choice corners {}]
    }
    set choice [corner::choose $alphas $cap $jump]
    set K [dict get $choice K]

    # the corners of the chosen K, named by the lowest extreme index each holds
    set chosen [lindex $sequence [lsearch -exact [lmap s $sequence {dict get $s K}] $K]]
    set cs [lsort -command [list apply {{a b} {
        expr {[lindex [dict get $a members] 0] - [lindex [dict get $b members] 0]}}}] [dict get $chosen clusters]]
    set corners {}
    set i 1
    foreach c $cs {
        set alpha [dict get $c alpha]
        set xasc [lmap v [dict get $c x] {expr {$alpha * $v}}]
        set radius 0.0
        foreach v $xasc { set radius [expr {$radius + $v * $v}] }
        lassign [scores $fits $scales $extremes $owners [dict get $c members] [dict get $c x]] score best
        lappend corners [dict create name [corner_name $env $z $i] members [dict get $c members] \
            x [full_point $names $kept $xasc] x_cluster [full_point $names $kept [dict get $c x]] \
            alpha $alpha radius [expr {sqrt($radius)}] score $score best_extreme_score $best]
        incr i
    }
    return [dict create environment $env z $z variables $names kept $kept \
        surfaces [lmap s $surfaces {join $s /}] extremes $extremes scales $scales \
        sequence $sequence choice $choice corners $corners]
}

# Returns the schema of corners.json.
proc ::bicorner::cornerstep::schema {} {
    set cl {object members {list number} x {list number} F number degenerate bool alpha auto reachable bool}
    return [list object environment string z number variables {list string} kept {list string} \
        surfaces {list string} \
        extremes {list {object cell string performance string sense string x {list number} value number
            case string interior bool lambda number}} \
        scales {list number} \
        sequence [list list [list object K number merged {list {list number}} distance auto alpha auto clusters [list list $cl]]] \
        choice {object K number alpha auto k_jump number cap_exceeded bool reason string} \
        corners {list {object name string members {list number} x {list number} x_cluster {list number}
            alpha number radius number score number best_extreme_score number}}]
}

# Step corners: build/SPEC/ENV/corners.json, and each corner's build/SPEC/corners/C/models.spice
# and CELL.spice.
proc ::bicorner::cornerstep::step_corners {spec env} {
    set r [corners $spec $env]
    set b [steps::build_dir $spec]
    # corners of an earlier run at this environment go, so that the folder holds only these
    foreach d [glob -nocomplain -type d -directory [file join $b corners] ${env}_z*] { file delete -force $d }
    lassign [method::variables $spec] names stds
    set cells [lmap cell [dict keys [dict get $spec cells]] {list $cell [file join $b netlists $cell.spice]}]
    foreach c [dict get $r corners] {
        set x {}
        foreach n [dict get $r variables] v [dict get $c x] { dict set x $n $v }
        cornerdeck::write [file join $b corners [dict get $c name]] [dict get $spec kit_root] $x $stds \
            [dict get $c name] $cells
    }
    return [jsonio::write_file [method::out_path $spec $env corners.json] $r [schema]]
}

# ---------------------------------------------------------------------------------------------
# Held-out shells and the cover gate

# Returns the warm brackets {PERF {LO HI}} of CELL's used surfaces of fit R at the point XS over
# the fit's variables.
proc ::bicorner::cornerstep::warm {r cell xs} {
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

# Returns the cover of ENV's corners: {SHELL COVER N RMAX}. SHELL lists per used surface the
# check, with the fit's bounds, of every point simulated beyond z and within the largest corner
# radius RMAX: held-out points drawn on shells between the two, the screening points in that
# range, and every corner point (all performances of every cell). COVER lists per corner and
# member the value simulated at the corner and at the member's own extreme point, and the margin
# by which the corner is at or past it (ps). These sessions bisect to a quarter of the spec's
# tolerance, so that a margin is known to well within the tolerance the gate allows.
proc ::bicorner::cornerstep::cover {spec env} {
    lassign [read_fit $spec $env] r path
    set cp [method::out_path $spec $env corners.json]
    if {![file isfile $cp]} { error "$cp is missing: run `bicorner corners [dict get $spec file] $env` first" }
    set c [jsonio::read_file $cp]
    set names [dict get $r variables]
    set kept [dict get $r kept]
    set z [dict get $r z]
    set sp [method::out_path $spec $env screen.json]
    if {![file isfile $sp]} { error "$sp is missing: run `bicorner screen [dict get $spec file] $env` first" }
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

    # sessions: shells and corners for every cell, extremes for their own cell; one a cell and point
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
    foreach xs [dict get $scr design] k [bicorner::bench::range [llength [dict get $scr design]]] {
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
            # no corner, no point beyond z: nothing to judge here
            if {$missing eq "" && ![llength $ys]} continue
            set chk {}
            if {$missing eq ""} {
                set hx [lmap xs $xs_all {method::kept_point $names $kept $xs}]
                set chk [rsm::held_out [dict get $s fit] $hx $ys [rsm::range [dict get $s values]] [dict get $r tolerance_ps]]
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

# Returns the cover gate's report lines on SHELLS and COVER (cover's results) with tolerance TOL
# (ps) and the CORNERS of corners.json; raises an error holding them when a member falls short of
# its extreme by more than TOL, when a value is missing, when a surface in use misses a held-out
# bound beyond z, or when a corner's representative scores worse than one of its members' own
# extremes (the cluster objective is then not the one the method minimises).
proc ::bicorner::cornerstep::judge {shells cover tol rmax z {corners {}}} {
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

# Step gate-cover: the held-out shells and the cover of ENV's corners, simulated; the report is
# build/SPEC/ENV/cover.json.
proc ::bicorner::cornerstep::step_gate_cover {spec env} {
    method::check_env $spec $env
    lassign [cover $spec $env] shells cover n rmax
    set tol [expr {[dict get $spec tolerance] * 1e12}]
    set c [jsonio::read_file [method::out_path $spec $env corners.json]]
    set status [catch {judge $shells $cover $tol $rmax [dict get $spec method z] [dict get $c corners]} lines]
    jsonio::write_file [method::out_path $spec $env cover.json] \
        [dict create shells $shells cover $cover transients $n radius $rmax lines [split $lines \n] passed [expr {!$status}]] \
        [list object shells [list list [list object cell string performance string values {list number} missing string \
            points number screening number \
            check {object worst_err number worst_index number worst_sim number max_err number max_index number
                bound1 number bound2 number ok1 bool ok2 bool errors {list number}}]] \
            cover {list {dict auto}} transients number radius number lines {list string} passed bool]
    if {$status} { error $lines }
    return $lines
}
