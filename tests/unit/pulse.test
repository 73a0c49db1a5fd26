# Tests of the min_pulse_width refinement and of dfrtp_2's written CLK tables between index points.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::pulse_test {}

set root $::bicorner::root
set tmp [file join [::tcltest::configure -tmpdir] pulse.[pid]]
file delete -force $tmp
file mkdir $tmp

# A 1-D table on {10 100 400} ps flat at 20 ps, so every limit is the 2 ps floor and the split
# share 1.6 ps. Its centres lie at 55 and 250 ps, each on the interpolation unless CHANGED
# {X VALUE} gives another.
proc ::pulse_test::table {{changed {}} {values {2e-11 2e-11 2e-11}}} {
    set idx {1e-11 1e-10 4e-10}
    set look [dict create index_1 $idx index_2 {} values [list $values]]
    set cs {}
    foreach x [bicorner::pulse::midpoints $idx] {
        lappend cs [list $x converged [expr {[dict exists $changed $x] ? [dict get $changed $x] : [bicorner::table::lookup $look $x]}]]
    }
    return [dict create index_1 $idx values $values status {converged converged converged} centres $cs]
}

# the split of an interval

test pulse-split-1 {a centre 1.601 ps off (0.8005 of the limit) is split, one 1.599 ps off is not} -body {
    list [bicorner::pulse::split_points [::pulse_test::table {5.5e-11 21.601e-12}] 8] \
        [bicorner::pulse::split_points [::pulse_test::table {5.5e-11 21.599e-12}] 8]
} -result {5.5e-11 {}}

test pulse-split-2 {unequal centre errors in both orders: the worse is split first and the budget keeps it alone} -body {
    list [bicorner::pulse::split_points [::pulse_test::table {5.5e-11 23e-12 2.5e-10 22e-12}] 1] \
        [bicorner::pulse::split_points [::pulse_test::table {5.5e-11 22e-12 2.5e-10 23e-12}] 1] \
        [bicorner::pulse::split_points [::pulse_test::table {5.5e-11 22e-12 2.5e-10 23e-12}] 8]
} -result {5.5e-11 2.5e-10 {2.5e-10 5.5e-11}}

test pulse-split-3 {a table whose budget is spent gains no point however far its centres miss} -body {
    list [bicorner::pulse::split_points [::pulse_test::table {5.5e-11 30e-12}] 0] \
        [bicorner::pulse::split_points [::pulse_test::table {5.5e-11 30e-12}] -1]
} -result {{} {}}

test pulse-split-4 {a centre without a value is not split and the table is listed, never written} -body {
    set t [::pulse_test::table {2.5e-10 30e-12}]
    dict set t centres [lreplace [dict get $t centres] 0 0 {5.5e-11 unbracketed 0.0}]
    list [bicorner::pulse::split_points $t 8] [bicorner::libwrite::centre_miss $t]
} -cleanup {
    unset -nocomplain t
} -result {2.5e-10 centre:centre_at_55.00_ps_is_unbracketed}

test pulse-split-5 {a table with an entry short of a value gains no point} -body {
    set t [::pulse_test::table {5.5e-11 30e-12}]
    dict set t status {converged unconverged converged}
    bicorner::pulse::split_points $t 8
} -cleanup {
    unset -nocomplain t
} -result {}

test pulse-split-6 {a split point joins the index and the two intervals beside it give the centres to run} -body {
    bicorner::pulse::add_points {1e-11 1e-10 4e-10 1.5e-9} {5.5e-11 9.5e-10}
} -result {{1e-11 5.5e-11 1e-10 4e-10 9.5e-10 1.5e-9} {3.25e-11 7.75e-11 6.75e-10 1.225e-9}}

test pulse-split-7 {a centre's label is its transition in whole fs} -body {
    lmap x {5.5e-11 3.25e-11 7.03125e-13} {bicorner::pulse::centre_label $x}
} -cleanup {
    unset -nocomplain x
} -result {c55000 c32500 c703}

# an entry's width

test pulse-entry-1 {an entry is the larger width over the data directions, a ramp-bounded one the ramp's width} -body {
    list [bicorner::pulse::entry_width {{status converged value 88.2 lo 50 count 9} {status converged value 69.2 lo 50 count 9}}] \
        [bicorner::pulse::entry_width {{status converged value 80.1 lo 50 count 9} {status ramp_bound value 2000 lo 83.33 count 2}}]
} -result {{converged 8.82e-11} {converged 8.333e-11}}

test pulse-entry-2 {an entry with a direction short of a width has no value} -body {
    bicorner::pulse::entry_width {{status converged value 88.2 lo 50 count 9} {status unbracketed value 2000 lo 50 count 1}}
} -result {unbracketed 0.0}

# the centres of a 1-D table

test pulse-centre-1 {a centre in the last interval is judged on that interval's line, and the table extrapolates past the last point from it} -body {
    set t [::pulse_test::table {2.5e-10 23e-12} {1e-11 2e-11 5e-11}]
    lassign [lindex [bicorner::constraint::centre_errors $t] 1] p st r est dv
    set look [dict create index_1 [dict get $t index_1] index_2 {} values [list [dict get $t values]]]
    list $p $st [format %.3f $r] [format %.4g $est] [format %.4g [bicorner::table::lookup $look 7e-10]] \
        [bicorner::pulse::split_points $t 8]
} -cleanup {
    unset -nocomplain t p st r est dv look
} -result {2.5e-10 converged 6.000 3.5e-11 8e-11 2.5e-10}

test pulse-centre-2 {the worst centre of a 1-D table is found in both orders of its errors} -body {
    lmap c {{5.5e-11 23e-12 2.5e-10 22e-12} {5.5e-11 22e-12 2.5e-10 23e-12}} {
        lassign [bicorner::constraint::centre_worst [::pulse_test::table $c]] r p est dv
        list [format %.3f $r] $p [format %.4g $est] [format %.4g $dv]
    }
} -cleanup {
    unset -nocomplain c r p est dv
} -result {{1.500 5.5e-11 2e-11 2.3e-11} {1.500 2.5e-10 2e-11 2.3e-11}}

test pulse-centre-3 {a 1-D table's centre that does not read as {X STATUS VALUE} fails naming it} -body {
    set t [::pulse_test::table]
    dict set t centres {{5.5e-11 1e-10 converged 2e-11}}
    fails { bicorner::constraint::centre_errors $t }
} -cleanup {
    unset -nocomplain t
} -result {centre "5.5e-11 1e-10 converged 2e-11" is not {X STATUS VALUE}}

# ngspice

set written [file join $root build ci lib typical.lib]
set kitjson [file join $root build ci typical kit.json]
set dfrtp [file join $root build ci netlists sky130_fd_sc_hd__dfrtp_2.spice]
# CI builds the library before the tests, so there a missing input fails instead of skipping
testConstraint kit [expr {([file isdirectory /opt/pdk/sky130A] && [file isfile $kitjson] && [file isfile $dfrtp]
    && [file isfile $written]) || ([info exists ::env(CI)] && $::env(CI) eq "true")}]

# {WIDTH STATUS} (s) of ARC's LEVEL pulse at transition TRANS (s), each data direction bisected
# in a session of its own under DIR, as pulse_part takes an entry: the larger width, a
# ramp-bounded one the ramp's, and no width when a direction gave none
proc ::pulse_test::direct_width {ctx arc level trans dir} {
    set name [dict get $ctx cell name]
    set runs {}
    set ids {}
    foreach d [bicorner::bench::pulse_dirs [dict get $ctx cell] [dict get $arc pin]] {
        set b [bicorner::pulse::pulse_block $ctx $arc $level 0 $trans $d]
        set text [bicorner::bench::deck $ctx "$name [dict get $arc id] $level" \
            [bicorner::bench::sources $ctx [dict get $b levels] [dict get $b waves]] \
            [bicorner::bench::loads $ctx [dict get $ctx cmin]] [list [dict get $b block]]]
        lappend runs [list $text [file join $dir $d] -arcs [dict get $b ids]]
        lappend ids [lindex [dict get $b ids] 0]
    }
    set width 0.0
    set status converged
    foreach r [bicorner::session::run_many 2 $runs] id $ids {
        set l [dict get [bicorner::cellsim::by_arc [dict get $r lines]] $id]
        switch -- [dict get $l status] {
            converged { set w [dict get $l value] }
            ramp_bound { set w [dict get $l lo] }
            default {
                set w 0.0
                set status [dict get $l status]
            }
        }
        set width [expr {max($width, $w)}]
    }
    return [list [expr {$width * 1e-12}] $status]
}

# the written min_pulse_width TABLE of CELL's PIN in library TREE, index and values in seconds
proc ::pulse_test::written_table {tree cell pin table scale} {
    set c [lindex [bicorner::liberty::find $tree cell $cell] 0]
    if {$c eq ""} { error "the library has no cell $cell" }
    set p [lindex [bicorner::liberty::find $c pin $pin] 0]
    if {$p eq ""} { error "$cell has no pin $pin" }
    foreach t [bicorner::liberty::find $p timing] {
        if {[bicorner::liberty::attr $t timing_type ""] ne "min_pulse_width"} continue
        set g [lindex [bicorner::liberty::find $t $table] 0]
        if {$g eq ""} break
        set tab [bicorner::liberty::table $g]
        return [dict create index_1 [lmap x [dict get $tab index_1] {expr {$x * $scale}}] index_2 {} \
            values [list [lmap x [lindex [dict get $tab values] 0] {expr {$x * $scale}}]]]
    }
    error "$cell/$pin: the library has no min_pulse_width $table"
}

# {within} when dfrtp_2's written min_pulse_width TABLE of CLK lies within max(5%, 2 ps) of a
# direct bisection of the LEVEL pulse at transition TRANS (s), else the figures
proc ::pulse_test::dfrtp_clk {level table trans} {
    foreach f [list $::written $::kitjson $::dfrtp] {
        if {![file isfile $f]} { error "$f: missing, the build must make it before this test" }
    }
    set spec [bicorner::spec::read [file join $::root spec ci.spec]]
    set name sky130_fd_sc_hd__dfrtp_2
    set kit [bicorner::steps::kit $spec typical]
    set ctx [bicorner::cellsim::with_options [bicorner::cellsim::context $spec $kit $name $::dfrtp] constraint]
    set arc {}
    foreach a [dict get $spec cells $name arcs] {
        if {[dict get $a kind] eq "min_pulse_width" && [dict get $a pin] eq "CLK"} { set arc $a }
    }
    lassign [direct_width $ctx $arc $level $trans [file join $::tmp dfrtp_clk_$level]] direct status
    if {$status ne "converged"} { error "the direct bisection of CLK $level at [bicorner::bench::ps $trans] ps gave no width ($status)" }
    set tab [written_table [bicorner::liberty::read_file $::written] $name CLK $table [dict get $kit header time_scale]]
    set est [bicorner::table::lookup $tab $trans]
    set limit [bicorner::constraints_gate::limit $direct]
    set figures [format "CLK %s at %s ps: direct %.2f ps, table %.2f ps, error %.2f ps, limit %.2f ps" $level \
        [bicorner::bench::ps $trans] [expr {$direct * 1e12}] [expr {$est * 1e12}] [expr {($est - $direct) * 1e12}] \
        [expr {$limit * 1e12}]]
    puts "dfrtp_2 $figures"
    return [expr {abs($est - $direct) <= $limit ? "within" : $figures}]
}

# At 0.03 ns the full-swing ramp (50 ps) is shorter than the cell's own width, while from 0.1 ns
# on the written width is the ramp's, so the tables bend between 0.01 and 0.1 ns.
test pulse-dfrtp-1 {dfrtp_2 CLK high at 0.03 ns: the written rise_constraint lies within max(5%, 2 ps) of a direct bisection} -constraints kit -body {
    ::pulse_test::dfrtp_clk high rise_constraint 0.03e-9
} -result within

test pulse-dfrtp-2 {dfrtp_2 CLK low at 0.03 ns: the written fall_constraint lies within max(5%, 2 ps) of a direct bisection} -constraints kit -body {
    ::pulse_test::dfrtp_clk low fall_constraint 0.03e-9
} -result within

file delete -force $tmp
cleanupTests
