# Tests of tcl/sim/deck.tcl: templates, @KEY@ fields, PWL lists, ramp times and the model header.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "(PDK_ROOT unset)"}] sky130A]
set cases [file join $::bicorner::root tests cases]
set tmp [file join [::tcltest::configure -tmpdir] deck.[pid]]
file delete -force $tmp
file mkdir $tmp

interp alias {} slurp {} ::bicorner::util::read_file

# KEY on the status line of ARC in the session result R
proc bc_value {r arc key} {
    foreach d [dict get $r lines] {
        if {[dict exists $d arc] && [dict get $d arc] eq $arc} {
            return [dict get $d $key]
        }
    }
    error "no BC line for arc $arc"
}

# BC value v of deck_probe.sp with model header HEADER, run in DIR
proc probe {header dir} {
    set text [bicorner::deck::fill [slurp $::cases/deck_probe.sp] [dict create MODELS $header] deck_probe]
    return [bc_value [bicorner::session::run $text $dir -arcs probe] probe v]
}

test deck-kit-1 {the kit is at $PDK_ROOT/sky130A (the model header tests need it)} -body {
    file isfile $kit/libs.tech/combined/sky130.lib.spice
} -result 1

# template and fill

test deck-template-1 {template: a missing template fails naming its path} -body {
    fails {bicorner::deck::template nosuchdeck}
} -result "[file join $::bicorner::root decks nosuchdeck.sp]: no template nosuchdeck, the file does not exist"

test deck-template-2 {template: reads decks/NAME.sp under the project root} -setup {
    set saved $::bicorner::root
    file mkdir $tmp/root/decks
    set f [open $tmp/root/decks/t.sp w]
    puts -nonewline $f "* t\nR1 a 0 @R@\n"
    close $f
    set ::bicorner::root $tmp/root
} -body {
    bicorner::deck::template t
} -cleanup {
    set ::bicorner::root $saved
} -result "* t\nR1 a 0 @R@\n"

test deck-fill-1 {fill: every @KEY@ replaced, @ in device names untouched} -body {
    bicorner::deck::fill "R1 a 0 @R1@\nalter @vd\[pwl\] = @T@ @T@\n" {R1 1k T 2n} bench
} -result "R1 a 0 1k\nalter @vd\[pwl\] = 2n 2n\n"

test deck-fill-2 {fill: an @KEY@ missing from the map fails naming it, its line and the deck} -body {
    fails {bicorner::deck::fill "* x\nR1 a 0 @R1@\nR2 a 0 @R2@\n" {R1 1k} constraint}
} -result {constraint: @R2@ (line 3) left unfilled (not in the map)}

test deck-fill-3 {fill: a map key that the text does not hold fails naming it} -body {
    fails {bicorner::deck::fill "R1 a 0 @R1@\n" {R1 1k R9 2k} delay}
} -result {delay: no @R9@ in the text for the map's key(s)}

test deck-fill-4 {fill: the deck cases fill completely} -body {
    set probe [bicorner::deck::fill [slurp $cases/deck_probe.sp] {MODELS {* m}} deck_probe]
    set dff [bicorner::deck::fill [slurp $cases/deck_dfrtp2.sp] {MODELS {* m} CELLS c.spice RBPWL {0 0} CLKPWL {0 0}} deck_dfrtp2]
    list [regexp {@[A-Za-z_]+@} $probe] [regexp {@[A-Za-z_]+@} $dff]
} -result {0 0}

# pwl

test deck-pwl-1 {pwl: increasing times are written with %.12e} -body {
    bicorner::deck::pwl {0 0 1e-9 0 1.05e-9 1.8}
} -result {0.000000000000e+00 0 1.000000000000e-09 0 1.050000000000e-09 1.8}

test deck-pwl-2 {pwl: equal times fail at that point} -body {
    fails {bicorner::deck::pwl {0 0 1e-9 0 1e-9 1.8}}
} -result {PWL times do not increase at point 2 (t=1.000000000000e-09)}

test deck-pwl-3 {pwl: decreasing times fail at that point} -body {
    fails {bicorner::deck::pwl {0 0 2e-9 0 1e-9 1.8 3e-9 0}}
} -result {PWL times do not increase at point 2 (t=1.000000000000e-09)}

test deck-pwl-4 {pwl: times 1e-22 s apart, equal as written, fail} -body {
    fails {bicorner::deck::pwl {1e-9 0 1.0000000000001e-9 1.8}}
} -result {PWL times do not increase at point 1 (t=1.000000000000e-09)}

test deck-pwl-5 {pwl: an odd count and a non-number fail} -body {
    list [fails {bicorner::deck::pwl {0 0 1e-9}}] [fails {bicorner::deck::pwl {0 0 1n 1.8}}]
} -result {{PWL needs pairs of time and value, got 3 numbers} {PWL time at point 1: '1n' is not a finite number}}

# ramp_time

set hdr {slew_derate_from_library 1 slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90}

test deck-ramp-1 {ramp_time: 0.5 ns, 20/80, derate 1 gives 0.8333 ns} -body {
    format %.4e [bicorner::deck::ramp_time 0.5e-9 $hdr rise]
} -result 8.3333e-10

test deck-ramp-2 {ramp_time: 0.5 ns, 10/90, derate 0.5 gives 0.3125 ns} -body {
    format %.4e [bicorner::deck::ramp_time 0.5e-9 [dict replace $hdr slew_derate_from_library 0.5] fall]
} -result 3.1250e-10

test deck-ramp-3 {ramp_time: the edge picks its own thresholds; rise is the default} -body {
    list [format %.4e [bicorner::deck::ramp_time 0.5e-9 $hdr]] [format %.4e [bicorner::deck::ramp_time 0.5e-9 $hdr fall]]
} -result {8.3333e-10 6.2500e-10}

test deck-ramp-4 {ramp_time: a missing header key fails naming it} -body {
    fails {bicorner::deck::ramp_time 1e-9 [dict remove $hdr slew_upper_threshold_pct_fall] fall}
} -result {Liberty header has no slew_upper_threshold_pct_fall}

test deck-ramp-5 {ramp_time: thresholds in the wrong order, a bad derate, a bad edge fail} -body {
    list [fails {bicorner::deck::ramp_time 1e-9 [dict replace $hdr slew_lower_threshold_pct_rise 80 slew_upper_threshold_pct_rise 20]}] \
        [fails {bicorner::deck::ramp_time 1e-9 [dict replace $hdr slew_derate_from_library 0]}] \
        [fails {bicorner::deck::ramp_time 1e-9 $hdr up}] \
        [fails {bicorner::deck::ramp_time -1e-9 $hdr}]
} -result {{slew thresholds 80% to 20% (rise) are not 0 <= lower < upper <= 100} {slew_derate_from_library 0 lies outside (0, 1]} {edge must be rise or fall, not "up"} {transition must be >= 0, not "-1e-9"}}

test deck-ramp-6 {ramp_time: limits: derate 1 and thresholds 0/100 pass, derate 1.0001 and lower = upper fail} -body {
    list [format %.4e [bicorner::deck::ramp_time 1e-9 [dict replace $hdr slew_lower_threshold_pct_rise 0 slew_upper_threshold_pct_rise 100]]] \
        [bicorner::deck::ramp_time 0 $hdr] \
        [fails {bicorner::deck::ramp_time 1e-9 [dict replace $hdr slew_derate_from_library 1.0001]}] \
        [fails {bicorner::deck::ramp_time 1e-9 [dict replace $hdr slew_lower_threshold_pct_fall 50 slew_upper_threshold_pct_fall 50] fall}] \
        [fails {bicorner::deck::ramp_time 1e-9 [dict replace $hdr slew_upper_threshold_pct_rise 100.5]}] \
        [fails {bicorner::deck::ramp_time 1e-9 [dict replace $hdr slew_derate_from_library 0.5x]}]
} -result {1.0000e-09 0.0 {slew_derate_from_library 1.0001 lies outside (0, 1]} {slew thresholds 50% to 50% (fall) are not 0 <= lower < upper <= 100} {slew thresholds 20% to 100.5% (rise) are not 0 <= lower < upper <= 100} {slew_derate_from_library: '0.5x' is not a finite number}}

# model header

test deck-include-1 {include_ref: .include, .inc, quoted, .lib FILE SECTION, .lib NAME} -body {
    lmap line {{.include a.sp} {.INC "b c.sp"} {  .lib 'd.lib' tt} {.lib tt} {.libx e} {* .include f}} {
        bicorner::deck::include_ref $line
    }
} -result {{a.sp {}} {{b c.sp} {}} {d.lib tt} {} {} {}}

test deck-header-1 {model_header: X = {} is the kit's tt: switches, inline text unchanged, includes in order} -body {
    set h [bicorner::deck::model_header $kit {}]
    set params [slurp $kit/libs.tech/combined/continuous/parameters_fet_tt.spice]
    set lines [split $h \n]
    list [lrange $lines 1 5] [expr {[string first [string trimright $params \n] $h] > 0}] [regexp -line {^\.param x_} $h] \
        [lmap l [lsearch -all -inline $lines .include*] {file tail [lindex $l 1]}]
} -result {{{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1}} 1 0 {parameters_res_nom.spice models_global.spice models_fet.spice sky130_fd_pr__special_nfet_01v8__tt.pm3.spice sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice}}

test deck-header-2 {model_header: the AGAUSS product of sw_polycd becomes (mu+x*a/s), x first} -body {
    set h [bicorner::deck::model_header $kit {sw_polycd 1}]
    list [lindex [split $h \n] 1] [lsearch -inline [split $h \n] {.param sw_polycd *}] \
        [lsearch -inline [split $h \n] {.param sw_activecd *}]
} -result {{.param x_sw_polycd = 1.0} {.param sw_polycd = {(0.0+corner_factor*0.0) + (0+x_sw_polycd*1.5e-09/1)}} {.param sw_activecd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,5e-09,1)}}

test deck-header-3 {model_header: sw_polycd at x = 1 moves it by 1.5 nm, read back through a probe (R3)} -body {
    set v0 [probe [bicorner::deck::model_header $kit {}] $tmp/probe0]
    set v1 [probe [bicorner::deck::model_header $kit {sw_polycd 1}] $tmp/probe1]
    set vm [probe [bicorner::deck::model_header $kit {sw_polycd -2 sw_activecd 1}] $tmp/probe2]
    list [expr {abs($v0 - 1.0) < 1e-9}] [expr {abs(($v1 - $v0) - 1.5) < 1e-9}] [expr {abs(($vm - $v0) + 3.0) < 1e-9}]
} -result {1 1 1}

test deck-header-4 {model_header: a variable the file does not hold fails naming it} -body {
    fails {bicorner::deck::model_header $kit {nosuchvar 1}}
} -result "$kit/libs.tech/combined/continuous/parameters_fet_tt.spice: no .param line for variable nosuchvar"

test deck-header-5 {model_header: variables without a plain AGAUSS product fail naming them} -body {
    list [fails {bicorner::deck::model_header $kit {sw_nldd 1}}] [fails {bicorner::deck::model_header $kit {sw_nw_rs_mult 1}}] \
        [fails {bicorner::deck::model_header $kit {sw_tox_lv_corner 1}}]
} -match glob -result {{*:28: variable sw_nldd has no process_mc_factor*MC_PR_SWITCH*AGAUSS(mu,a,s) product: *} {*:21: variable sw_nw_rs_mult has no * product: *EXP(AGAUSS(0,0.12,1))} {*:17: variable sw_tox_lv_corner has no * product: *}}

test deck-header-6 {model_header: a non-number x and a wrong kit root fail} -body {
    list [fails {bicorner::deck::model_header $kit {sw_polycd 1.5x}}] [fails {bicorner::deck::model_header $tmp/nokit {}}]
} -result [list {x of sw_polycd: '1.5x' is not a finite number} "$tmp/nokit/libs.tech/combined/sky130.lib.spice: cannot be read: no such file or directory"]

test deck-header-7 {model_header -mc: the kit's text with MC_PR_SWITCH=1 and the seed option} -body {
    set h [bicorner::deck::model_header $kit {} -mc 7]
    set params [slurp $kit/libs.tech/combined/continuous/parameters_fet_tt.spice]
    list [lindex [split $h \n] 1] [lindex [split $h \n] 3] [expr {[string first [string trimright $params \n] $h] > 0}]
} -result {{.options seed=7} {.param MC_PR_SWITCH=1} 1}

test deck-header-8 {model_header -mc: one seed gives one draw, another seed another} -body {
    set a [probe [bicorner::deck::model_header $kit {} -mc 7] $tmp/mc7a]
    set b [probe [bicorner::deck::model_header $kit {} -mc 7] $tmp/mc7b]
    set c [probe [bicorner::deck::model_header $kit {} -mc 8] $tmp/mc8]
    list [expr {$a == $b}] [expr {$a != $c}] [expr {$a != 1.0}]
} -result {1 1 1}

test deck-header-9 {model_header -mc: a process point or a bad seed fails} -body {
    list [fails {bicorner::deck::model_header $kit {sw_polycd 1} -mc 7}] [fails {bicorner::deck::model_header $kit {} -mc 0}] \
        [fails {bicorner::deck::model_header $kit {} -seed 7}]
} -result {{-mc draws every variable, so the process point must be {}} {-mc takes a positive integer seed, not "0"} {model header: unknown option -seed (expected -mc)}}

test deck-header-10 {model_header: X = {} gives the CLK->Q delay of dfrtp_2 that `.lib sky130.lib.spice tt` gives, to 1e-15 s} -body {
    set map [dict create CELLS $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
                 RBPWL [bicorner::deck::pwl {0 0 2e-10 0 2.5e-10 1.8}] \
                 CLKPWL [bicorner::deck::pwl {0 0 1e-9 0 1.05e-9 1.8}]]
    set template [slurp $cases/deck_dfrtp2.sp]
    set ours [bicorner::deck::fill $template [dict replace $map MODELS [bicorner::deck::model_header $kit {}]] deck_dfrtp2]
    set lib [bicorner::deck::fill $template [dict replace $map MODELS ".lib $kit/libs.tech/combined/sky130.lib.spice tt"] deck_dfrtp2]
    set a [bc_value [bicorner::session::run $ours $tmp/dff_header -arcs clkq] clkq value]
    set b [bc_value [bicorner::session::run $lib $tmp/dff_lib -arcs clkq] clkq value]
    list [expr {$a > 5e-11 && $a < 1e-9}] [expr {abs($a - $b) <= 1e-15}]
} -result {1 1}

# Monte Carlo samples

test deck-seed-1 {sample_seed: base + index; 2147483647 passes, one past it fails} -body {
    list [bicorner::deck::sample_seed 20261220 0] [bicorner::deck::sample_seed 20261220 199] \
        [bicorner::deck::sample_seed 1 0] [bicorner::deck::sample_seed 2147483646 1] \
        [fails {bicorner::deck::sample_seed 2147483647 1}] [fails {bicorner::deck::sample_seed 2147483648 0}]
} -result {20261220 20261419 1 2147483647 {seed 2147483647 + 1 = 2147483648 exceeds 2147483647, the largest seed ngspice takes} {seed 2147483648 + 0 = 2147483648 exceeds 2147483647, the largest seed ngspice takes}}

test deck-seed-2 {sample_seed: a base that is not a positive integer and a negative or garbled index fail} -body {
    concat [lmap base {0 -1 1.5 abc {} 010 +5 0x10} {fails {bicorner::deck::sample_seed $base 0}}] \
        [lmap index {-1 1.0 x {} 01} {fails {bicorner::deck::sample_seed 7 $index}}]
} -result {{base seed must be a positive integer, not "0"} {base seed must be a positive integer, not "-1"} {base seed must be a positive integer, not "1.5"} {base seed must be a positive integer, not "abc"} {base seed must be a positive integer, not ""} {base seed must be a positive integer, not "010"} {base seed must be a positive integer, not "+5"} {base seed must be a positive integer, not "0x10"} {sample index must be an integer >= 0, not "-1"} {sample index must be an integer >= 0, not "1.0"} {sample index must be an integer >= 0, not "x"} {sample index must be an integer >= 0, not ""} {sample index must be an integer >= 0, not "01"}}

# The Monte Carlo header of KITROOT at seed BASE without its `.options seed` line. mc_source reads
# the whole deck again, so that line would set every draw of deck_draws.sp back to BASE (5 draws
# gave one value).
proc loop_header {kitroot base} {
    set h [bicorner::deck::model_header $kitroot {} -mc $base]
    if {[regsub -line -all {^\.options seed=\S+\s*$} $h "" h] != 1} {
        error "the Monte Carlo header at seed $base has no single `.options seed=` line"
    }
    return $h
}

# {SEED I ...} of each draw of deck_draws.sp in the session result R, in order
proc draw_currents {r} {
    set out {}
    set k 0
    foreach d [dict get $r lines] {
        if {![dict exists $d k]} continue
        foreach key {k seed i} {
            if {![dict exists $d $key]} {
                error "[dict get $r log]: draw line $k has no $key= ($d)"
            }
        }
        if {[dict get $d k] ne $k} {
            error "[dict get $r log]: draw line $k carries k=[dict get $d k]"
        }
        set i [dict get $d i]
        if {![string is double -strict $i] || $i == 0} {
            error "[dict get $r log]: draw $k: current \"$i\" is not a non-zero number"
        }
        lappend out [dict get $d seed] $i
        incr k
    }
    return $out
}

# {N MEAN SD}
proc stats {xs} {
    set n [llength $xs]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
    return [list $n $mean [expr {sqrt($ss / ($n - 1))}]]
}

set ci [bicorner::spec::read [file join $::bicorner::root spec ci.spec]]

test deck-mc-1 {Monte Carlo: the spec's draws of sw_polycd over the reader's std are standard normal} -body {
    set base [dict get $ci monte_carlo seed]
    set samples [dict get $ci monte_carlo samples]
    set root [dict get $ci kit_root]

    # the reader's std of sw_polycd
    set a [bicorner::procvars::analyse [file join $root libs.tech combined sky130.lib.spice] \
        [bicorner::procvars::cell_devices [bicorner::procvars::cell_sources $ci]]]
    set found [lmap v [dict get $a variables] {
        expr {[dict get $v name] eq "sw_polycd" && [dict get $v live] && [dict get $v reaches] ? $v : [continue]}
    }]
    if {[llength $found] != 1} {
        error "the kit's analysis has [llength $found] live variables sw_polycd that reach the cells, not 1"
    }
    set std [dict get [lindex $found 0] std]

    # one session, sample k at seed base + k
    set seeds {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend seeds [bicorner::deck::sample_seed $base $k]
    }
    set text [bicorner::deck::fill [slurp $cases/deck_draws.sp] \
        [dict create MODELS [loop_header $root $base] SEEDS $seeds] deck_draws]
    set t0 [clock milliseconds]
    set loop [bicorner::session::run $text $tmp/draws -arcs draws]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set drawn [draw_currents $loop]

    set xs [lmap {seed i} $drawn {expr {(-1.0 / $i - 1.0) * 1e-9 / $std}}]
    lassign [stats $xs] n mean sd
    puts [format "deck-mc-1: %d draws of sw_polycd (std %g), seeds %d to %d: mean %.4f, std %.4f, %.2f s" \
        $n $std [lindex $seeds 0] [lindex $seeds end] $mean $sd $seconds]
    list $n [expr {[dict keys $drawn] eq $seeds}] [expr {abs($mean) < 3 / sqrt($n)}] \
        [expr {abs($sd - 1) < 3 / sqrt(2.0 * ($n - 1))}]
} -result {200 1 1 1}

test deck-mc-2 {Monte Carlo: samples 0 and 1 as their own decks give the loop's first two currents} -body {
    set one [slurp $cases/deck_draws_one.sp]
    set own {}
    foreach k {0 1} {
        set h [bicorner::deck::model_header $root {} -mc [bicorner::deck::sample_seed $base $k]]
        set text [bicorner::deck::fill $one [dict create MODELS $h] deck_draws_one]
        lappend own [bc_value [bicorner::session::run $text $tmp/draw$k -arcs draw] draw i]
    }
    set first [lmap {seed i} [lrange $drawn 0 3] {set i}]
    list [expr {$own eq $first}] [expr {[lindex $own 0] != [lindex $own 1]}]
} -result {1 1}

test deck-mc-3 {Monte Carlo: a draw line without a current, with a garbled one or out of order fails naming the log} -body {
    set log $tmp/draws/ngspice.log
    lmap lines {
        {{k 0 seed 5 i -1.2} {k 1 seed 6}}
        {{k 0 seed 5 i -1.2} {k 1 seed 6 i 1.2x}}
        {{k 0 seed 5 i 0}}
        {{k 1 seed 6 i -1.2}}
    } {fails {draw_currents [dict create lines $lines log $log]}}
} -result [list "$tmp/draws/ngspice.log: draw line 1 has no i= (k 1 seed 6)" \
    "$tmp/draws/ngspice.log: draw 1: current \"1.2x\" is not a non-zero number" \
    "$tmp/draws/ngspice.log: draw 0: current \"0\" is not a non-zero number" \
    "$tmp/draws/ngspice.log: draw line 0 carries k=1"]

file delete -force $tmp
cleanupTests
