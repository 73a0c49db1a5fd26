# The bisection block of decks/constraint.sp at its limits, and hand checks of the benches.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

set root $::bicorner::root
set tmp [file join [::tcltest::configure -tmpdir] bench.[pid]]
file mkdir $tmp

# the status line of a bisection of x over [LO, HI] ps whose trial passes when x >= T; GROW
# {LOMIN HIMAX STEP} lets the bracket move outward
proc run_bisection {name tol iterations lo hi t {grow {}}} {
    global tmp
    set ctx [dict create spec [dict create tolerance $tol iterations $iterations]]
    set trial "  let bc_ok = \$x ge $t\n  set ok = \"\$&bc_ok\""
    set b [::bicorner::constraint::bisection $ctx t1 x $lo $hi $trial s1 unbracketed 0 $grow]
    set deck "* bisection test $name\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n$b\nquit 0\n.endc\n.end\n"
    set r [::bicorner::session::run $deck [file join $tmp $name] -arcs t1]
    return [lindex [dict get $r lines] 0]
}

test bench-bisect-1 {converges to the pass end within the tolerance} -body {
    set l [run_bisection conv 0.25e-12 24 0 1000 123.4]
    list [dict get $l status] [expr {[dict get $l value] >= 123.4 && [dict get $l value] - 123.4 <= 0.25}]
} -result {converged 1}

test bench-bisect-2 {at the iteration limit the status is unconverged} -body {
    dict get [run_bisection iter 0.25e-12 3 0 1000 123.4] status
} -result unconverged

test bench-bisect-3 {three halvings at the iteration limit: count is 2 end checks + 3} -body {
    dict get [run_bisection iter3 0.25e-12 3 0 1000 123.4] count
} -result 5

test bench-bisect-4 {a low end that passes does not bracket} -body {
    dict get [run_bisection lopass 0.25e-12 24 200 1000 123.4] status
} -result unbracketed

test bench-bisect-5 {a high end that fails does not bracket} -body {
    dict get [run_bisection hifail 0.25e-12 24 0 100 123.4] status
} -result unbracketed

test bench-bisect-6 {a width exactly at the tolerance stops: [0,1] ps halves twice to 0.25 ps} -body {
    set l [run_bisection tolat 0.25e-12 24 0 1 0.3]
    list [dict get $l status] [dict get $l count] [dict get $l width]
} -result {converged 4 0.25}

test bench-bisect-7 {a tolerance just under 0.25 ps needs one more halving} -body {
    set l [run_bisection tolpast 0.2499e-12 24 0 1 0.3]
    list [dict get $l status] [dict get $l count] [dict get $l width]
} -result {converged 5 0.125}

test bench-bisect-8 {a warm bracket below the end moves up: [100, 110] step 10 checks 110, 120, 140, then halves 20 ps} -body {
    set l [run_bisection growup 0.25e-12 24 100 110 123.4 {-1000 1000 10}]
    list [dict get $l status] [dict get $l moves] [dict get $l count] \
        [expr {[dict get $l value] >= 123.4 && [dict get $l value] - 123.4 <= 0.25}]
} -result {converged 2 10 1}

test bench-bisect-9 {a warm bracket above the end moves down with a doubling step until its low end fails} -body {
    set l [run_bisection growdown 0.25e-12 24 200 210 123.4 {-1000 1000 10}]
    list [dict get $l status] [dict get $l moves] [dict get $l lo] [dict get $l hi] \
        [expr {[dict get $l value] >= 123.4 && [dict get $l value] - 123.4 <= 0.25}]
} -result {converged 4 123.281 123.438 1}

test bench-bisect-10 {a bracket that moves down to its cold low end, which still passes, does not bracket} -body {
    set l [run_bisection growfloor 0.25e-12 24 200 210 123.4 {150 1000 10}]
    list [dict get $l status] [dict get $l moves] [dict get $l lo]
} -result {unbracketed 3 150}

test bench-bisect-11 {at most 8 moves: an end 1000 ps above a 0.01 ps step is unbracketed} -body {
    set l [run_bisection growmax 0.25e-12 24 0 0.01 1000 {-1e6 1e6 0.01}]
    list [dict get $l status] [dict get $l moves]
} -result {unbracketed 8}

# Hand check of a delay: delay::delay_point on an RC low-pass (tests/cases/bench_rc.sp),
# R = 10 kohm, C = 100 fF, driven by a 1 ps ramp: 50% delay RC ln 2 = 693.1 ps, 20-80%
# transition RC ln 4 = 1386.3 ps. A factor of 2 or a swapped edge fails the 1% bound.
test bench-hand-delay {delay and transition of an RC against RC ln 2 and RC ln 4} -body {
    set header [dict create input_threshold_pct_rise 50 input_threshold_pct_fall 50 \
        output_threshold_pct_rise 50 output_threshold_pct_fall 50 \
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 \
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1]
    set cell [dict create name bench_rc ports {A VGND VNB VPB VPWR Y} \
        pins [dict create A {direction input} Y {direction output}]]
    set ctx [dict create header $header cell $cell vdd 1.8 temp 25 options "" tstep_delay 1p \
        cmin 1e-18 models "* no device models: the RC needs none" netlist [file join $root tests cases bench_rc.sp]]
    set stim [dict create waves [dict create A {0 0 1e-9 0 1.001e-9 1.8}] levels {} tstop 8e-9 \
        edges [list {A rise 1 Y rise 0.5e-9}]]
    set lines [::bicorner::delay::delay_point $ctx rc $stim 1e-18]
    set deck [::bicorner::bench::deck $ctx "RC hand check" [::bicorner::bench::sources $ctx {} {}] \
        [::bicorner::bench::loads $ctx 1e-18] $lines]
    set l [lindex [dict get [::bicorner::session::run $deck [file join $tmp rc] -arcs rc] lines] 0]
    set d [dict get $l cell_rise]
    set s [dict get $l rise_transition]
    set hd [expr {1e-9 * log(2)}]
    set hs [expr {1e-9 * log(4)}]
    list [expr {abs($d - $hd) / $hd < 0.01}] [expr {abs($s - $hs) / $hs < 0.01}]
} -result {1 1}

# Hand check of a setup end: the dfrtp_2 D setup rise_constraint at slews 10 ps / 10 ps by the
# bisection inside .control, which starts from the stored state, against a second simulation
# without the control loop: plain decks whose CLK runs the pulse history's clock pulse before
# the measured edge, and .meas lines at fixed skews around the end, judged here by the same rule
# (CLK to Q within 1.1 times the reference, Q ending at its new level). The stored state and the
# pulse agree within 0.5 ps, so the skews 0.6 ps either side of the end fall on their own sides.
testConstraint kit [file isdirectory /opt/pdk/sky130A]
test bench-hand-setup {setup end by bisection against a plain sweep of fixed skews} -constraints kit -body {
    set spec [::bicorner::spec::read [file join $root spec ci.spec]]
    set kit [::bicorner::kit::load $spec typical]
    set name sky130_fd_sc_hd__dfrtp_2
    set lib [dict get $spec library]
    set netlist [file join [dict get $spec kit_root] libs.ref $lib spice $lib.spice]
    set ctx [::bicorner::cellsim::with_options [::bicorner::cellsim::context $spec $kit $name $netlist] constraint]
    dict set ctx state_dir [file join $tmp state]
    dict set ctx state_cache ""
    set arc [lindex [dict get $spec cells $name arcs] 0]
    set t 10e-12
    set R [::bicorner::constraint::relaxed $ctx $t $t 0.3e-9]
    set levels [::bicorner::constraint::constraint_levels $ctx $arc]
    set res [::bicorner::cellsim::by_arc [::bicorner::cellsim::session $ctx [file join $tmp setup] "" \
        "setup hand check" $levels [list [::bicorner::constraint::constraint_pair $ctx $arc 0 0 $t $t $R 0 -want rise/setup -ref 0.3e-9]] \
        [list setup_hold.D.CLK/rise/0.0/setup]]]
    set v [dict get $res setup_hold.D.CLK/rise/0.0/setup value]
    set tl [::bicorner::constraint::constraint_timeline [dict replace $ctx history pulse] $arc $t $t $R 0.3e-9]
    set Rp [dict get $tl R]
    set h [expr {[dict get $tl Tc_rise] / 2.0}]
    # one plain deck a skew: the clock pulse, then the CLK edge at base + ts, D rising ts before
    # it and falling R after
    set out {}
    foreach ts [list $Rp [expr {$v - 2.0}] [expr {$v - 0.6}] [expr {$v + 0.6}] [expr {$v + 2.0}]] {
        set tclk [expr {[dict get $tl base] + max($ts, 0.0)}]
        set tstop [expr {$tclk + [dict get $tl tail]}]
        set clk [::bicorner::bench::edges_pwl $ctx 0 [concat [lmap e [dict get $tl pre] {list [expr {[lindex $e 0] * 1e-12}] $t}] \
            [list [list [expr {$tclk * 1e-12}] $t]]]]
        set d [list 0 0 [expr {($tclk - $ts - $h) * 1e-12}] 0 [expr {($tclk - $ts + $h) * 1e-12}] 1.8 \
            [expr {($tclk + $Rp - $h) * 1e-12}] 1.8 [expr {($tclk + $Rp + $h) * 1e-12}] 0]
        set text "* plain sweep ts=$ts ps\n[dict get $ctx models].include $netlist\n.temp 25\n"
        append text ".option [dict get $ctx options]\nVvpwr VPWR 0 1.8\nVvgnd VGND 0 0\nVvpb VPB 0 1.8\nVvnb VNB 0 0\n"
        append text "Xdut CLK D RESET_B VGND VNB VPB VPWR Q $name\nvr RESET_B 0 1.8\ncl Q 0 5e-16\n"
        append text "vc CLK 0 pwl([::bicorner::deck::pwl $clk])\nvd D 0 pwl([::bicorner::deck::pwl $d])\n"
        append text ".tran 50p ${tstop}p 0 [format %g [dict get $ctx tmax]]\n"
        append text ".meas tran dq trig v(CLK) val=0.9 rise=1 td=[expr {$tclk - 20}]p targ v(Q) val=0.9 rise=1 td=[expr {$tclk - 20}]p\n"
        append text ".meas tran qe find v(Q) at=[expr {$tstop - 1}]p\n.end\n"
        set dir [file join $tmp sweep[llength $out]]
        file mkdir $dir
        set f [open [file join $dir deck.sp] w]; puts $f $text; close $f
        catch {exec /bin/sh -c "cd $dir && ngspice -b deck.sp" 2>@1} log
        set dq -1
        regexp -line {^dq\s+=\s+(\S+)} $log -> dq
        regexp -line {^qe\s+=\s+(\S+)} $log -> qe
        lappend out [list $ts $dq $qe]
    }
    set ref [lindex $out 0 1]
    set verdicts {}
    foreach o [lrange $out 1 end] {
        lassign $o ts dq qe
        lappend verdicts [expr {$dq > 0 && $dq <= 1.1 * $ref && abs($qe - 1.8) <= 0.18}]
    }
    set verdicts
} -result {0 0 1 1}

# The clock gate's enabling setup (GATE pulsing high before CLK rises): the gated clock must rise
# within the push-out and keep its level. At slews 10 ps / 10 ps its end lies far below the
# relaxed skew; a keep measurement that never runs makes every trial fail and the end land on
# the relaxed skew.
test bench-clock-gate-1 {dlclkp_4 GATE setup rise_constraint converges well below the relaxed skew} -constraints kit -body {
    set spec [::bicorner::spec::read [file join $root spec release.spec]]
    set kit [::bicorner::kit::load $spec typical]
    set name sky130_fd_sc_hd__dlclkp_4
    set lib [dict get $spec library]
    set netlist [file join [dict get $spec kit_root] libs.ref $lib spice $lib.spice]
    set ctx [::bicorner::cellsim::with_options [::bicorner::cellsim::context $spec $kit $name $netlist] constraint]
    set arc [lindex [dict get $spec cells $name arcs] 0]
    set t 10e-12
    set R [::bicorner::constraint::relaxed $ctx $t $t 0.1e-9]
    set block [::bicorner::constraint::constraint_pair $ctx $arc 0 0 $t $t $R 0 -want rise/setup -ref 0.1e-9]
    set res [::bicorner::cellsim::by_arc [::bicorner::cellsim::session $ctx [file join $tmp gate] "" \
        "clock gate setup" [::bicorner::constraint::constraint_levels $ctx $arc] [list $block] \
        [list setup_hold.GATE.CLK/rise/0.0/setup]]]
    set l [dict get $res setup_hold.GATE.CLK/rise/0.0/setup]
    list [regexp {td=\$tds\w} $block] [dict get $l status] [expr {[dict get $l value] < 0.5 * $R * 1e12}]
} -result {0 converged 1}

file delete -force $tmp
cleanupTests
