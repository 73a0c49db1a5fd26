# The corners step, after "Application-Specific Worst Case Corners Using Response Surfaces and
# Statistical Models", sections II-B to II-E. The numerics are corner.tcl's. Here the fits are
# read, the corners named and their model decks written.

namespace eval ::bicorner::cornerstep {
    namespace path ::bicorner
}

# {FIT PATH}: build/SPEC/ENV/rsm.json as read, and its path
proc ::bicorner::cornerstep::read_fit {spec env} {
    set path [method::out_path $spec $env rsm.json]
    if {![file isfile $path]} { error "$path: missing, run `bicorner fit [dict get $spec file] $env` first" }
    return [list [jsonio::read_file $path] $path]
}

# {SURFACES FITS}: the used surfaces of fit R in a stable order, each {CELL PERF}, and their fits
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

# I counts from 1: slow_z3_c1, and slow_z4p5_c2 at z = 4.5
proc ::bicorner::cornerstep::corner_name {env z i} {
    set zt [string map {. p} [regsub {\.0+$} [format %g $z] ""]]
    return ${env}_z${zt}_c$i
}

# XS over KEPT as a point over NAMES, the others at 0
proc ::bicorner::cornerstep::full_point {names kept xs} {
    return [lmap name $names {
        set i [lsearch -exact $kept $name]
        expr {$i < 0 ? 0.0 : [lindex $xs $i]}
    }]
}

# {SCORE BEST}: the cluster score sum of m_k (y_k(x) - ystat_k) / s_k (m_k = +1 for a minimum, -1
# for a maximum) at the representative point X, and the least score at the members' own extreme
# points, both from the surfaces FITS directly. The representative minimises the score on the
# sphere, on which the extremes lie too, so SCORE can exceed BEST only by rounding.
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

# The corners of ENV hold the 2m extremes of the used surfaces on the sphere of radius z, the merge
# sequence, the representative and relaxation factor of every cluster at every K, alpha(K), the
# chosen K and each corner's point, radius and members.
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
        # no count has a corner whose members reach their extremes together, so none is built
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
