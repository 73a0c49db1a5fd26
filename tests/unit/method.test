# Tests of tcl/method/method.tcl and tcl/method/performance.tcl.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

set root $::bicorner::root
set tmp [file join [::tcltest::configure -tmpdir] method.[pid]]
file delete -force $tmp
file mkdir $tmp

proc converged {value} {
    return [dict create status converged value $value]
}

# {CENTRE VALUES} for cell c with one performance p: CENTRE ps at x = 0 and, at each +-1 row of
# DESIGN, CENTRE + sum of EFFECTS/2 times the row's signs
proc screened {design centre effects} {
    set vs {}
    foreach row $design {
        set y $centre
        foreach s $row e $effects { set y [expr {$y + $s * $e / 2.0}] }
        lappend vs [dict create p [converged $y]]
    }
    return [list [dict create c [list [dict create p [converged $centre]]]] [dict create c $vs]]
}

# y = A + S x1 on two variables, fitted on the spherical CCD at radius 3
proc line_fit {a s} {
    set pts [::bicorner::doe::ccd 2 3.0]
    return [::bicorner::rsm::fit $pts [lmap p $pts {expr {$a + $s * [lindex $p 0]}}]]
}

# a fit result as fit writes it, for cell c with one surface p: simulated values 100 + (2/3) x1
# at the design and at the held-out points HELD, fitted by FIT, marked USED
proc one_surface {fit held used {miss ""}} {
    set design [::bicorner::doe::ccd 2 3.0]
    set ys [lmap p $design {expr {100.0 + 2.0 / 3.0 * [lindex $p 0]}}]
    set hys [lmap p $held {expr {100.0 + 2.0 / 3.0 * [lindex $p 0]}}]
    set s [dict create values $ys held_values $hys range [::bicorner::rsm::spread $ys] fit $fit check {} used $used miss $miss]
    return [dict create environment slow z 3.0 variables {sw_polycd sw_activecd} kept {sw_polycd sw_activecd} \
        design $design held_out $held tolerance_ps 0.25 cells [dict create c [dict create D/setup_rising/rise_constraint $s]]]
}

set held {{2.0 0.0} {-2.0 1.0} {0.5 -2.5}}

test method-effects-1 {screening: an effect just past max(1 ps, 1% of 50 ps) is kept, one just under is dropped, in both orders} -body {
    set design [::bicorner::doe::pb_design 2]
    lassign [screened $design 50.0 {1.01 0.99}] c v
    lassign [::bicorner::method::effects {a b} $design $c $v 1.0 1.0] cells kept1
    set e [dict get $cells c performances p effects]
    lassign [screened $design 50.0 {-0.99 -1.01}] c v
    lassign [::bicorner::method::effects {a b} $design $c $v 1.0 1.0] cells kept2
    list [format %.4f [dict get $e a]] [format %.4f [dict get $e b]] $kept1 $kept2 [dict get $cells c performances p kept]
} -result {1.0100 0.9900 a b {a 0 b 1}}

test method-effects-2 {screening: on a 200 ps performance 1% (2 ps) takes over from 1 ps} -body {
    set design [::bicorner::doe::pb_design 2]
    lassign [screened $design 200.0 {1.5 2.01}] c v
    lassign [::bicorner::method::effects {a b} $design $c $v 1.0 1.0] cells kept
    set kept
} -result {b}

test method-effects-3 {screening: a performance without a value at a point has no effects and keeps nothing} -body {
    set design [::bicorner::doe::pb_design 2]
    lassign [screened $design 50.0 {10 10}] c v
    dict set v c [lreplace [dict get $v c] 2 2 [dict create p [dict create status unbracketed]]]
    lassign [::bicorner::method::effects {a b} $design $c $v 1.0 1.0] cells kept
    list $kept [dict get $cells c performances p missing] [dict get $cells c performances p effects]
} -result {{} {3 unbracketed} {}}

test method-point-1 {point: the centre is the kit's tt header ({}), any other point a dict} -body {
    list [::bicorner::method::point {a b} {0 0.0}] [::bicorner::method::point {a b} {0 -3}]
} -result {{} {a 0.0 b -3.0}}

test method-gate-1 {held-out gate: a surface fitted on its own line passes, with its worst error printed} -body {
    set r [one_surface [line_fit 100.0 [expr {2.0 / 3.0}]] $held 1]
    ::bicorner::method::gate_heldout $r rsm.json {}
} -result {{held-out: c D/setup_rising/rise_constraint worst 0.00 ps at point 2 of 3 (simulated 98.67 ps), bounds 4.93 and 0.50 ps: PASS}}

test method-gate-2 {held-out gate: a used surface with the reversed slope of a setup end moving from 98 to 102 ps misses the second bound and fails} -body {
    set r [one_surface [line_fit 100.0 [expr {-2.0 / 3.0}]] $held 1]
    fails { ::bicorner::method::gate_heldout $r rsm.json {} }
} -result {held-out: c D/setup_rising/rise_constraint worst 2.67 ps at point 2 of 3 (simulated 98.67 ps), bounds 4.93 and 0.50 ps: MISSED}

test method-gate-3 {held-out gate: a flat surface misses too; one 0.49 ps off passes} -body {
    set flat [fails { ::bicorner::method::gate_heldout [one_surface [line_fit 100.0 0.0] $held 1] rsm.json {} }]
    set near [::bicorner::method::gate_heldout [one_surface [line_fit 100.49 [expr {2.0 / 3.0}]] $held 1] rsm.json {}]
    list [string match *MISSED $flat] [string match {*worst 0.49 ps*PASS} [lindex $near 0]]
} -result {1 1}

test method-gate-4 {held-out gate: a surface left out passes only with its miss line} -body {
    set r [one_surface [line_fit 100.0 0.0] $held 0 "held-out error 1.33 ps"]
    set listed [::bicorner::method::gate_heldout $r rsm.json {{slow c/D/setup_rising/rise_constraint}}]
    list $listed [fails { ::bicorner::method::gate_heldout $r rsm.json {} }]
} -result {{{held-out: c D/setup_rising/rise_constraint left out and listed (held-out error 1.33 ps)}} {held-out: c D/setup_rising/rise_constraint is not used and has no miss line: MISSED}}

test method-gate-5 {held-out gate: a missing key, no surface, or a used surface without values cannot be judged and fails} -body {
    set r [one_surface [line_fit 100.0 0.0] $held 1]
    set a [fails { ::bicorner::method::gate_heldout [dict remove $r held_out] rsm.json {} }]
    set b [fails { ::bicorner::method::gate_heldout [dict set r cells {}] rsm.json {} }]
    set r [one_surface [line_fit 100.0 0.0] $held 1]
    dict set r cells c D/setup_rising/rise_constraint held_values {}
    set c [fails { ::bicorner::method::gate_heldout $r rsm.json {} }]
    list $a $b $c
} -result {{rsm.json: no held_out: the held-out gate cannot run} {rsm.json: no surface: the held-out gate has nothing to judge} {rsm.json: c D/setup_rising/rise_constraint is used but has no fit or held-out values}}

test method-gate-6 {gate-heldout step: a missing rsm.json, and a garbled miss line, fail naming the file and line} -setup {
    set spec [::bicorner::spec::read [file join $root spec ci.spec]]
    dict set spec name method_gate_[pid]
    set b [::bicorner::steps::build_dir $spec]
} -body {
    set a [fails { ::bicorner::method::step_gate_heldout $spec slow }]
    file mkdir $b/slow
    set f [open $b/slow/rsm.json w]; puts $f "{}"; close $f
    set f [open $b/slow/rsm.misses w]; puts $f "slow c/D/setup_rising/rise_constraint surface: x\nslow-garbled"; close $f
    set c [fails { ::bicorner::method::step_gate_heldout $spec slow }]
    list [string match "*rsm.json: missing*" $a] [string match "*rsm.misses:2: a miss is*" $c] \
        [string match "*not searched*" [fails { ::bicorner::method::step_gate_heldout $spec typical }]]
} -cleanup {
    file delete -force $b
} -result {1 1 1}

test method-misses-1 {miss lines of unused surfaces read as pending keys bicorner:miss:SPEC/ENV/CELL/PIN/TIMING_TYPE/TABLE} -body {
    set r [one_surface [line_fit 100.0 0.0] $held 0 "held-out error 1.33 ps at point 1"]
    set lines [::bicorner::method::miss_lines $r]
    set f [open $tmp/misses.txt w]; puts $f [join $lines \n]; close $f
    list $lines [::bicorner::pending::miss_keys $tmp/misses.txt ci]
} -result {{{slow c/D/setup_rising/rise_constraint surface: held-out error 1.33 ps at point 1}} bicorner:miss:ci/slow/c/D/setup_rising/rise_constraint}

# The performance session runs every constraint arc of a cell in one deck, each block setting its
# own static levels; the sim step's bench runs one arc a session. Both at the typical environment,
# x = 0, at the reference slews and the same relaxed skew.
test method-perf-1 {performances: dfrtp_2's six ends in one session equal the sim step's bench, an arc a session, within twice the tolerance} -body {
    set spec [::bicorner::spec::read [file join $root spec ci.spec]]
    set cell sky130_fd_sc_hd__dfrtp_2
    set kit [::bicorner::steps::kit $spec typical]
    set ctx [::bicorner::cellsim::context $spec $kit $cell [file join [::bicorner::steps::build_dir $spec] netlists $cell.spice]]
    set cache [file join $tmp cache]
    lassign [::bicorner::performance::performance_refs $ctx $tmp/refs $cache] refs
    lassign [::bicorner::performance::performances $ctx $tmp/perf $cache $refs] values
    set pair [list [dict get $spec reference_slews related] [dict get $spec reference_slews constrained]]
    set ctxc [::bicorner::cellsim::with_options $ctx constraint]
    set out {}
    foreach arc [::bicorner::performance::constraint_arcs $ctx] {
        set id [dict get $arc id]
        lassign [::bicorner::constraint::run_pairs $ctxc $arc [list [list $pair {} {} [dict get $refs $id] {}]] $tmp/pairs x $cache {}] res
        dict for {perf where} [::bicorner::performance::performance_names $ctx] {
            lassign $where aid pol end
            if {$aid ne $id} continue
            set a [dict get $values $perf value]
            set b [dict get $res $pair ends $pol/$end value]
            puts "method-perf-1: $perf one session [format %.3f $a] ps, own session [format %.3f $b] ps"
            lappend out [expr {abs($a - $b) <= 2 * 0.25}]
        }
    }
    set out
} -result {1 1 1 1 1 1}

test method-states-1 {a performance deck needs one stored state a constraint arc, at the reference slews and with the constraint options} -body {
    set spec [::bicorner::spec::read [file join $root spec ci.spec]]
    set cell sky130_fd_sc_hd__dfrtp_2
    set ctx [::bicorner::cellsim::context $spec [::bicorner::steps::kit $spec typical] $cell \
        [file join [::bicorner::steps::build_dir $spec] netlists $cell.spice]]
    set needs [::bicorner::performance::state_needs $ctx]
    list [lmap n $needs {dict get [lindex $n 1] id}] [lsort -unique [lmap n $needs {lrange $n 2 3}]] \
        [lsort -unique [lmap n $needs {expr {[lindex $n 0] eq [::bicorner::cellsim::with_options $ctx constraint]}}]]
} -result {{setup_hold.D.CLK recovery_removal.RESET_B.CLK} {{5e-10 5e-10}} 1}

# make with a stand-in for bin/bicorner that only logs its steps and touches their outputs
test method-remake-1 {a spec's fits live in build/SPEC; a second spec makes its own, and a changed spec text remakes screening and fit} -setup {
    set fake $tmp/fake.tcl
    set f [open $fake w]
    puts $f {
        set b $::env(FAKE_B)
        set f [open $::env(FAKE_LOG) a]; puts $f $argv; close $f
        lassign $argv step spec x
        switch -- $step {
            kit { set out $b/$x/kit.json }
            netlist { set out $b/netlists/$x.spice }
            vars { set out $b/vars.json }
            screen { set out $b/$x/screen.json }
            fit { set out $b/$x/rsm.json }
            default { exit 1 }
        }
        file mkdir [file dirname $out]
        close [open $out w]
    }
    close $f
    file copy -force [file join $root spec ci.spec] $tmp/one.spec
    file copy -force [file join $root spec ci.spec] $tmp/two.spec
    # the steps that make fits logs for spec NAME
    proc run_fits {name} {
        global tmp root fake
        set ::env(FAKE_B) $tmp/build/$name
        set ::env(FAKE_LOG) $tmp/$name.log
        close [open $tmp/$name.log w]
        exec make -s -C $root fits SPEC=$name SPECFILE=$tmp/$name.spec B=$tmp/build/$name "BICORNER=tclsh $fake" 2>@1
        set f [open $tmp/$name.log]; set t [read $f]; close $f
        return [lmap l [split [string trim $t] \n] {lindex $l 0}]
    }
} -body {
    set first [run_fits one]
    set again [run_fits one]
    set other [run_fits two]
    after 1100
    set f [open $tmp/one.spec a]; puts $f "# changed"; close $f
    set changed [run_fits one]
    list [lsort -unique $first] $again [lsort -unique $other] [lsort -unique $changed] \
        [file isfile $tmp/build/one/slow/rsm.json] [file isfile $tmp/build/two/fast/rsm.json]
} -cleanup {
    unset -nocomplain ::env(FAKE_B) ::env(FAKE_LOG)
    rename run_fits {}
} -result {{fit kit netlist screen vars} {} {fit kit netlist screen vars} {fit kit netlist screen vars} 1 1}


file delete -force $tmp
cleanupTests
