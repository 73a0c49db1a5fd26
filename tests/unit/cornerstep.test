# Tests of tcl/method/cornerstep.tcl and tcl/method/cover.tcl.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

set root $::bicorner::root

# cover entry of corner C: member PERF of SENSE simulated AT at the corner and EXT at its extreme
# (ps)
proc member {c perf sense at ext} {
    return [dict create corner $c cell dfrtp_2 performance $perf sense $sense at_corner $at at_extreme $ext \
        margin [expr {$sense eq "max" ? $at - $ext : $ext - $at}]]
}

# spec/ci.spec with its build folder named for this test run
proc test_spec {} {
    set spec [::bicorner::spec::read [file join $::root spec ci.spec]]
    dict set spec name cornerstep_[pid]
    return $spec
}

# SURFACES are {CELL PERF A B1 B2 ...}, y = A + B.x over sw_polycd and sw_activecd
proc write_fit {spec env surfaces} {
    set cells {}
    foreach s $surfaces {
        lassign $s cell perf a b1 b2
        set fit [dict create k 2 a $a b [list $b1 $b2] B {{0.0 0.0} {0.0 0.0}} rank 6 residual_rms 0.0 points 9]
        dict set cells $cell $perf [dict create values {0 1} held_values {} range 1 fit $fit check {} used 1 miss ""]
    }
    set r [dict create environment $env z 3.0 variables {sw_polycd sw_activecd} kept {sw_polycd sw_activecd} \
        design {} held_out {} tolerance_ps 0.25 cells $cells transients 0 seconds 0 cpu_seconds 0]
    file mkdir [file join [::bicorner::steps::build_dir $spec] $env]
    ::bicorner::jsonio::write_file [::bicorner::method::out_path $spec $env rsm.json] $r [::bicorner::method::fit_schema]
}

test cornerstep-name-1 {corner names: environment, z and index; a fractional z spells its point} -body {
    list [::bicorner::cornerstep::corner_name slow 3.0 1] [::bicorner::cornerstep::corner_name fast 4.5 2]
} -result {slow_z3_c1 fast_z4p5_c2}

test cornerstep-point-1 {full_point: kept coordinates in place, the others 0} -body {
    ::bicorner::cornerstep::full_point {a b c} {c a} {2.0 -1.0}
} -result {-1.0 0.0 2.0}

# Two linear performances at right angles (setup along sw_polycd, hold along sw_activecd), each
# |b| = 10 ps, z = 3: extremes at -+3 on each axis; scales 60 ps. An extreme of one is at the
# same distance (sqrt(2)/2) from both extremes of the other, so the tie goes to the lowest index
# pair, setup's min (0) with hold's min (2), and then 1 with 3. Each representative lies at 45
# degrees between its members' extremes, so alpha = 1/cos(45) = sqrt(2) and the corner sits at
# radius 3 sqrt(2) on the diagonal.
test cornerstep-corners-1 {corners: two linear performances give two corners on the diagonals at alpha sqrt(2), named by their lowest extreme} -setup {
    set spec [test_spec]
    write_fit $spec slow {{c D/setup_rising/rise_constraint 100 10 0} {c D/hold_rising/rise_constraint -50 0 10}}
} -body {
    set r [::bicorner::cornerstep::corners $spec slow]
    set out [list [dict get $r choice K] [format %.6f [dict get $r choice alpha]]]
    foreach c [dict get $r corners] {
        lappend out [dict get $c name] [dict get $c members] [lmap v [dict get $c x] {format %.4f $v}] \
            [format %.4f [dict get $c radius]] [expr {[dict get $c score] <= [dict get $c best_extreme_score] + 1e-12}]
    }
    set out
} -cleanup {
    file delete -force [::bicorner::steps::build_dir $spec]
} -result {2 1.414214 slow_z3_c1 {0 2} {-3.0000 -3.0000} 4.2426 1 slow_z3_c2 {1 3} {3.0000 3.0000} 4.2426 1}

test cornerstep-corners-2 {corners: a fit without a used surface, and a missing fit, fail naming the file} -setup {
    set spec [test_spec]
} -body {
    set a [fails { ::bicorner::cornerstep::corners $spec slow }]
    write_fit $spec slow {{c D/setup_rising/rise_constraint 100 10 0}}
    set path [::bicorner::method::out_path $spec slow rsm.json]
    set r [::bicorner::jsonio::read_file $path]
    dict set r cells c D/setup_rising/rise_constraint used 0
    ::bicorner::jsonio::write_file $path $r [::bicorner::method::fit_schema]
    set b [fails { ::bicorner::cornerstep::corners $spec slow }]
    list [string match "*rsm.json: missing*" $a] [string match "*rsm.json: no surface passed the held-out gate*" $b]
} -cleanup {
    file delete -force [::bicorner::steps::build_dir $spec]
} -result {1 1}

test cornerstep-judge-1 {cover gate: a member 0.25 ps short of its extreme passes, 0.26 ps short fails} -body {
    set ok [::bicorner::cover::judge {} [list [member slow_z3_c1 p max 99.75 100.0]] 0.25 3.0 3.0]
    set miss [fails { ::bicorner::cover::judge {} [list [member slow_z3_c1 p max 99.74 100.0]] 0.25 3.0 3.0 }]
    list [lindex $ok end] [lindex [split $miss \n] end]
} -result {{cover: slow_z3_c1 worst margin -0.25 ps, dfrtp_2 p max: 99.75 ps at the corner against 100.00 ps at its extreme: PASS} {cover: slow_z3_c1 worst margin -0.26 ps, dfrtp_2 p max: 99.74 ps at the corner against 100.00 ps at its extreme: MISSED}}

test cornerstep-judge-2 {cover gate: the worst margin of a corner is picked with unequal margins in both orders, for min and max} -body {
    set a [member c1 p max 103.0 100.0]
    set b [member c1 q min 49.0 50.0]
    list [lindex [::bicorner::cover::judge {} [list $a $b] 0.25 3.0 3.0] end] \
        [lindex [::bicorner::cover::judge {} [list $b $a] 0.25 3.0 3.0] end]
} -result {{cover: c1 worst margin 1.00 ps, dfrtp_2 q min: 49.00 ps at the corner against 50.00 ps at its extreme: PASS} {cover: c1 worst margin 1.00 ps, dfrtp_2 q min: 49.00 ps at the corner against 50.00 ps at its extreme: PASS}}

test cornerstep-judge-3 {cover gate: a member without a value, no corner at all, and a shell miss each fail} -body {
    set m [dict create corner c1 cell dfrtp_2 performance p sense max at_corner unbracketed at_extreme 100.0 margin {}]
    set a [fails { ::bicorner::cover::judge {} [list $m] 0.25 3.0 3.0 }]
    set b [fails { ::bicorner::cover::judge {} {} 0.25 3.0 3.0 }]
    set shell [dict create cell dfrtp_2 performance p values {1 2} missing "" \
        check {worst_err 0.8 worst_index 2 worst_sim 100 bound1 5.0 bound2 0.5 ok1 1 ok2 0 errors {0.1 0.8}}]
    set c [fails { ::bicorner::cover::judge [list $shell] [list [member c1 p max 101 100]] 0.25 4.0 3.0 }]
    list [lindex [split $a \n] end] [lindex [split $b \n] end] [lindex [split $c \n] 0]
} -result {{cover: c1 dfrtp_2 p has no value (corner unbracketed, extreme 100.0): MISSED} {cover: no corner to judge: MISSED} {shells: dfrtp_2 p worst 0.80 ps at point 2 of 2 (radius 3 to 4.00), bounds 5.00 and 0.50 ps: MISSED}}

test cornerstep-judge-4 {cover gate: a representative that scores worse than a member's own extreme fails, one that scores the same passes} -body {
    set ok [dict create name c1 score -0.5 best_extreme_score -0.5]
    set bad [dict create name c2 score -0.1 best_extreme_score -0.5]
    set m [list [member c1 p max 101 100]]
    list [llength [::bicorner::cover::judge {} $m 0.25 3.0 3.0 [list $ok]]] \
        [lindex [split [fails { ::bicorner::cover::judge {} $m 0.25 3.0 3.0 [list $ok $bad] }] \n] 0]
} -result {2 {cover: c2 representative scores -0.100000, worse than a member's own extreme (-0.500000): MISSED}}

# SCRIPT with cover::cover giving the members MEMBERS and no shell, and the corners file empty
proc with_cover {spec members script} {
    ::bicorner::util::write_file [::bicorner::method::out_path $spec slow corners.json] "{\"corners\": \[\]}\n"
    rename ::bicorner::cover::cover ::cover_real
    proc ::bicorner::cover::cover {spec env} [list return [list {} $members 12 3.0]]
    set code [catch {uplevel 1 $script} result]
    rename ::bicorner::cover::cover {}
    rename ::cover_real ::bicorner::cover::cover
    return -code $code $result
}

test cornerstep-cover-json-1 {cover.json holds its lines as a list of lines, on a pass as on a fail} -setup {
    set spec [test_spec]
} -body {
    set out {}
    foreach {ya ye} {99.75 100.0 99.74 100.0} {
        with_cover $spec [list [member slow_z3_c1 p max $ya $ye]] {
            set code [catch {::bicorner::cover::step_gate_cover $spec slow}]
        }
        set j [::bicorner::jsonio::read_file [::bicorner::method::out_path $spec slow cover.json]]
        lappend out $code [dict get $j passed] [llength [dict get $j lines]] [lindex [dict get $j lines] end]
    }
    set out
} -cleanup {
    file delete -force [::bicorner::steps::build_dir $spec]
} -result {0 true 2 {cover: slow_z3_c1 worst margin -0.25 ps, dfrtp_2 p max: 99.75 ps at the corner against 100.00 ps at its extreme: PASS} 1 false 2 {cover: slow_z3_c1 worst margin -0.26 ps, dfrtp_2 p max: 99.74 ps at the corner against 100.00 ps at its extreme: MISSED}}

cleanupTests
