package require tcltest 2.5; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]; package require bicorner
source [file join [file dirname [info script]] common.tcl]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
set ci [file join $root spec ci.spec]
set release [file join $root spec release.spec]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]]}]

# a copy of spec/ci.spec in the test directory in which, for each PATTERN NEW, the first line
# matching regexp PATTERN is replaced by NEW (several lines when NEW holds newlines)
proc variant {args} {
    set f [open $::ci r]
    set lines [split [read $f] \n]
    close $f
    foreach {pattern new} $args {
        set k [lsearch -regexp $lines $pattern]
        if {$k < 0} {
            error "no line of $::ci matches $pattern"
        }
        set lines [lreplace $lines $k $k $new]
    }
    return [makeFile [join $lines \n] spec_variant.spec]
}

# the error of reading spec file PATH, or "read" when it reads
proc read_error {path} {
    if {[catch {bicorner::spec::read $path} msg]} {
        return $msg
    }
    return read
}

proc variant_value {pattern new key} {
    return [dict get [bicorner::spec::read [variant $pattern $new]] {*}$key]
}

proc arc_ids {d cell} {
    set out {}
    foreach a [dict get $d cells $cell arcs] {
        lappend out [dict get $a id]
    }
    return $out
}

proc arc {d cell id} {
    foreach a [dict get $d cells $cell arcs] {
        if {[dict get $a id] eq $id} {
            return $a
        }
    }
    error "no arc $id"
}

test spec-ci-1 {ci.spec: kit, library, environment and build} -constraints kit -body {
    set d [bicorner::spec::read $ci]
    list [dict get $d name] [dict get $d kit] [dict get $d kit_root] [dict get $d library] \
        [dict get $d netlist] [dict keys [dict get $d environments]] \
        [dict get $d environments typical liberty] \
        [file tail [dict get $d environments typical liberty_path]] [dict get $d build]
} -result [list ci sky130A [file join $pdk sky130A] sky130_fd_sc_hd plain {typical slow fast} \
    tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80.lib typical]

test spec-method-1 {ci.spec: the process search at slow and fast, z, screening threshold, held-out points and Monte Carlo seed} -constraints kit -body {
    set d [bicorner::spec::read $ci]
    list [dict get $d method] [dict get $d screening] [dict get $d held_out] [dict get $d monte_carlo] [dict get $d corners]
} -result {{environments {slow fast} z 3.0} {threshold 1e-12 threshold_pct 1.0} {points 12 seed 20261220} {samples 200 seed 20261220} {cap 2 jump 0.05 shell_points 6}}

test spec-method-2 {method, screening, held_out and monte_carlo: an undefined environment, z out of range, a missing option and a zero count fail naming the line} -constraints kit -body {
    list [read_error [variant {^method} "method -environments {slow nokit} -z 3"]] \
        [read_error [variant {^method} "method -environments {slow fast} -z 12"]] \
        [read_error [variant {^screening} "screening -threshold_ps 1"]] \
        [read_error [variant {^held_out} "held_out -points 0 -seed 1"]] \
        [read_error [variant {^monte_carlo} "monte_carlo -samples 200 -seed x"]] \
        [read_error [variant {^corners} "corners -cap 0 -jump 0.05 -shell_points 6"]] \
        [dict get [bicorner::spec::read [variant {^method} "# no search"]] method]
} -match glob -result {{*spec_variant.spec:36: environment 'nokit' named by method is not defined} {*spec_variant.spec:36: method -z: 12 is outside the open range 0..10} {*spec_variant.spec:37: screening: option -threshold_pct is missing} {*spec_variant.spec:38: held_out -points: 0 is outside 1..1000} {*spec_variant.spec:39: monte_carlo -seed: 'x' is not an integer} {*spec_variant.spec:40: corners -cap: 0 is outside 1..64} {environments {} z 3.0}}

test spec-ci-2 {ci.spec: numbers in seconds} -constraints kit -body {
    set d [bicorner::spec::read $ci]
    list [expr {[dict get $d tolerance] == 0.25e-12}] [dict get $d iterations] \
        [expr {[dict get $d relaxed_floor] == 2.0e-9}] \
        [expr {[dict get $d reference_slews related] == 0.5e-9}] \
        [expr {[dict get $d reference_slews constrained] == 0.5e-9}] \
        [expr {[lindex [dict get $d constraint_index] 0] == 0.01e-9}] \
        [expr {[lindex [dict get $d constraint_index] 1] == 0.1e-9}] \
        [expr {[lindex [dict get $d constraint_index] 3] == 1.5e-9}] \
        [llength [dict get $d constraint_index]] \
        [expr {[dict get $d pushout] == 0.10}] [expr {[dict get $d glitch_limit] == 0.10}] \
        [expr {[dict get $d between_points error_pct] == 5}] \
        [expr {[dict get $d between_points error_ps] == 2e-12}] \
        [dict get $d between_points max_added] [dict get $d contour_points] \
        [dict get $d delay_index]
} -result {1 24 1 1 1 1 1 1 4 1 1 1 1 4 5 kit}

test spec-ci-3 {ci.spec: cells, arcs and their lines} -constraints kit -body {
    set d [bicorner::spec::read $ci]
    set c sky130_fd_sc_hd__dfrtp_2
    list [dict keys [dict get $d cells]] [arc_ids $d $c] [arc_ids $d sky130_fd_sc_hd__dlxtn_1] \
        [dict get $d cells $c capacitance] [dict get $d cells $c line] \
        [dict get [arc $d $c delay.RESET_B.Q] timing_type] \
        [dict get [arc $d $c delay.CLK.Q] timing_type] \
        [dict get [arc $d $c min_pulse_width.CLK] levels] \
        [dict get [arc $d $c setup_hold.D.CLK] line] \
        [dict get [arc $d $c recovery_removal.RESET_B.CLK] pin] \
        [dict get [arc $d $c recovery_removal.RESET_B.CLK] related]
} -result {{sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtn_1} {setup_hold.D.CLK recovery_removal.RESET_B.CLK delay.CLK.Q delay.RESET_B.Q min_pulse_width.CLK min_pulse_width.RESET_B} {setup_hold.D.GATE_N delay.D.Q delay.GATE_N.Q min_pulse_width.GATE_N} {CLK D RESET_B} 17 clear {} {high low} 18 RESET_B CLK}

test spec-ci-4 {ci.spec: sha256 of the file's bytes, file and name} -constraints kit -body {
    package require sha256
    set d [bicorner::spec::read $ci]
    list [expr {[dict get $d sha256] eq [sha2::sha256 -hex -filename $ci]}] \
        [string length [dict get $d sha256]] [dict get $d file]
} -result [list 1 64 $ci]

test spec-release-1 {release.spec: three environments, the typical one built, six cells} -constraints kit -body {
    set d [bicorner::spec::read $release]
    set envs {}
    dict for {e v} [dict get $d environments] {
        lappend envs $e [dict get $v liberty] [file tail [dict get $v liberty_path]]
    }
    list [dict get $d name] $envs [dict get $d build] [dict keys [dict get $d cells]] \
        [expr {[dict get $d tolerance] == 0.25e-12}] \
        [expr {[lindex [dict get $d constraint_index] 3] == 1.5e-9}]
} -result {release {typical tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80.lib slow ss_100C_1v60 sky130_fd_sc_hd__ss_100C_1v60.lib fast ff_n40C_1v95 sky130_fd_sc_hd__ff_n40C_1v95.lib} typical {sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__sdfrtp_1 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dlclkp_4} 1 1}

test spec-release-2 {release.spec: when and side states of the scan and enable cells} -constraints kit -body {
    set d [bicorner::spec::read $release]
    set s sky130_fd_sc_hd__sdfrtp_1
    set e sky130_fd_sc_hd__edfxtp_1
    list [arc_ids $d $s] [dict get [arc $d $s setup_hold.D.CLK] when] \
        [dict get [arc $d $s setup_hold.SCD.CLK] when] \
        [dict get [arc $d $s setup_hold.SCE.CLK] side_states] \
        [dict get [arc $d $s setup_hold.SCE.CLK] when] \
        [dict get $d cells $s capacitance] \
        [dict get [arc $d $e setup_hold.D.CLK] when] \
        [dict get [arc $d $e setup_hold.DE.CLK] side_states]
} -result {{setup_hold.D.CLK setup_hold.SCD.CLK setup_hold.SCE.CLK recovery_removal.RESET_B.CLK delay.CLK.Q delay.RESET_B.Q min_pulse_width.CLK min_pulse_width.RESET_B} !SCE SCE {{D 1 SCD 0} {D 0 SCD 1}} {} {CLK D SCD SCE RESET_B} DE {{D 1 Q 0} {D 0 Q 1}}}

test spec-release-3 {release.spec: dfsbp_1 preset and clear, dlclkp_4 arcs} -constraints kit -body {
    set d [bicorner::spec::read $release]
    set s sky130_fd_sc_hd__dfsbp_1
    list [arc_ids $d $s] [dict get [arc $d $s delay.SET_B.Q] timing_type] \
        [dict get [arc $d $s delay.SET_B.Q_N] timing_type] \
        [dict get [arc $d $s delay.SET_B.Q_N] from] [dict get [arc $d $s delay.SET_B.Q_N] to] \
        [arc_ids $d sky130_fd_sc_hd__dlclkp_4] \
        [dict get $d cells sky130_fd_sc_hd__dlclkp_4 capacitance]
} -result {{setup_hold.D.CLK recovery_removal.SET_B.CLK delay.CLK.Q delay.CLK.Q_N delay.SET_B.Q delay.SET_B.Q_N min_pulse_width.CLK min_pulse_width.SET_B} preset clear SET_B Q_N {setup_hold.GATE.CLK delay.CLK.GCLK min_pulse_width.CLK} {CLK GATE}}

test spec-minimal-1 {settings left out take the reader's values; multi-line side states} -constraints kit -body {
    set d [bicorner::spec::read [file join $cases spec_minimal.spec]]
    set c sky130_fd_sc_hd__edfxtp_1
    list [dict get $d name] [dict get $d netlist] [dict get $d pushout] [dict get $d glitch_limit] \
        [expr {[dict get $d relaxed_floor] == 2e-9}] [dict get $d contour_points] \
        [expr {[dict get $d tolerance] == 0.1e-12}] [dict get $d iterations] \
        [expr {[dict get $d reference_slews related] == 0.7e-9}] \
        [expr {[dict get $d reference_slews constrained] == 0.2e-9}] \
        [dict get [arc $d $c setup_hold.DE.CLK] side_states] \
        [dict get [arc $d $c delay.CLK.Q] when] [dict get [arc $d $c delay.CLK.Q] line] \
        [dict get $d cells $c capacitance] [dict get $d build]
} -result {spec_minimal plain 0.1 0.1 1 5 1 12 1 1 {{D 1 Q 0} {D 0 Q 1}} DE 13 {} slow}

# Errors from the case files: each names the file and the line of the failing command.

test spec-error-1 {a garbled brace inside a cell body names its own line} -constraints kit -body {
    read_error [file join $cases spec_garbled_brace.spec]
} -result [file join $cases spec_garbled_brace.spec]:12:\ unbalanced\ brace\ or\ quote

test spec-error-2 {an open quote names its line} -constraints kit -body {
    read_error [file join $cases spec_garbled_quote.spec]
} -result [file join $cases spec_garbled_quote.spec]:3:\ unbalanced\ brace\ or\ quote

test spec-error-3 {a cell body never closed names the cell's line} -constraints kit -body {
    read_error [file join $cases spec_unclosed.spec]
} -result [file join $cases spec_unclosed.spec]:9:\ brace\ opened\ here\ is\ not\ closed

test spec-error-4 {an unknown command names its line} -constraints kit -body {
    read_error [file join $cases spec_unknown.spec]
} -result "[file join $cases spec_unknown.spec]:6: unknown command 'pushout_pct'"

test spec-error-4b {gate_slews_ns, no longer a setting, is an unknown command naming its line} -constraints kit -body {
    set path [variant {^contour_points } "contour_points 5\ngate_slews_ns -related 0.2 -constrained 0.9"]
    set f [open $path]; set k [lsearch -regexp [split [read $f] \n] {^gate_slews_ns }]; close $f
    list [string map [list "$path:[expr {$k + 1}]:" FILE:LINE:] [read_error $path]] \
        [dict exists [bicorner::spec::read $ci] gate_slews]
} -result {{FILE:LINE: unknown command 'gate_slews_ns'} 0}

test spec-error-5 {kit nokit} -constraints kit -body {
    read_error [file join $cases spec_nokit.spec]
} -result "[file join $cases spec_nokit.spec]:2: kit 'nokit' is not installed under $pdk"

test spec-error-6 {build names an environment not defined by the end of the file} -constraints kit -body {
    read_error [file join $cases spec_build_undefined.spec]
} -result "[file join $cases spec_build_undefined.spec]:5: environment 'slow' named by build is not defined"

test spec-error-7 {pushout 1.5} -constraints kit -body {
    read_error [file join $cases spec_pushout.spec]
} -result "[file join $cases spec_pushout.spec]:6: pushout: 1.5 is outside the open range 0..1"

test spec-error-8 {bisection -iterations 0} -constraints kit -body {
    read_error [file join $cases spec_iterations.spec]
} -result "[file join $cases spec_iterations.spec]:6: bisection -iterations: 0 is outside 1..64"

test spec-error-9 {an arc command at top level is unknown} -constraints kit -body {
    read_error [file join $cases spec_toplevel_arc.spec]
} -result "[file join $cases spec_toplevel_arc.spec]:9: unknown command 'setup_hold'"

test spec-error-10 {an error inside a cell body names the inner line} -constraints kit -body {
    read_error [file join $cases spec_inner.spec]
} -result "[file join $cases spec_inner.spec]:15: delay: unknown option -edge (expected -to, -timing_type, -when)"

test spec-error-11 {a top-level setting inside a cell body is unknown there} -constraints kit -body {
    read_error [file join $cases spec_top_in_cell.spec]
} -result "[file join $cases spec_top_in_cell.spec]:13: unknown command 'pushout'"

test spec-error-12 {a mandatory setting missing from the file} -constraints kit -body {
    read_error [file join $cases spec_no_index.spec]
} -result "[file join $cases spec_no_index.spec]: mandatory setting 'constraint_index_ns' is missing"

test spec-error-13 {a spec file that does not exist} -body {
    read_error [file join $cases spec_absent.spec]
} -result "[file join $cases spec_absent.spec]: spec file does not exist"

test spec-error-14 {PDK_ROOT unset} -constraints kit -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    read_error $ci
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result "$ci:2: PDK_ROOT is not set, so kit 'sky130A' cannot be found"

test spec-error-15 {each mandatory setting missing from the file fails naming it} -constraints kit -body {
    set out {}
    foreach {pattern name} {
        {^build} build {^bisection} bisection {^reference_slews_ns} reference_slews_ns
        {^constraint_index_ns} constraint_index_ns
    } {
        lappend out [read_error [variant $pattern "# $name left out"]]
    }
    lappend out [read_error [variant {^environment} "# environment left out" {^environment} # {^environment} # {^method} #]]
    lappend out [read_error [file join $cases spec_no_cell.spec]]
    lappend out [read_error [variant {^library} "# library left out"]]
    lappend out [read_error [variant {^kit} "# kit left out"]]
    string map [list [temporaryDirectory]/ "" $cases/ ""] $out
} -result {{spec_variant.spec: mandatory setting 'build' is missing} {spec_variant.spec: mandatory setting 'bisection' is missing} {spec_variant.spec: mandatory setting 'reference_slews_ns' is missing} {spec_variant.spec: mandatory setting 'constraint_index_ns' is missing} {spec_variant.spec: mandatory setting 'environment' is missing (no environment is defined)} {spec_no_cell.spec: mandatory setting 'cell' is missing (no cell is defined)} {spec_variant.spec:5: environment typical comes before kit and library} {spec_variant.spec:3: library comes before kit}}

# Limits: a value just inside and just past each.

test spec-limit-1 {pushout: 0 and 1 fail, 0.999 and 0.001 read} -constraints kit -body {
    list [read_error [variant {^pushout} {pushout 0}]] \
        [read_error [variant {^pushout} {pushout 1}]] \
        [read_error [variant {^pushout} {pushout -0.1}]] \
        [variant_value {^pushout} {pushout 0.999} pushout] \
        [variant_value {^pushout} {pushout 0.001} pushout]
} -match glob -result {{*:7: pushout: 0 is outside the open range 0..1} {*:7: pushout: 1 is outside the open range 0..1} {*:7: pushout: -0.1 is outside the open range 0..1} 0.999 0.001}

test spec-limit-2 {glitch_limit: 1 fails, 0.99 reads; a word is not a number} -constraints kit -body {
    list [read_error [variant {^glitch_limit} {glitch_limit 1.0}]] \
        [variant_value {^glitch_limit} {glitch_limit 0.99} glitch_limit] \
        [read_error [variant {^glitch_limit} {glitch_limit ten}]] \
        [read_error [variant {^glitch_limit} {glitch_limit 0x1}]]
} -match glob -result {{*:8: glitch_limit: 1.0 is outside the open range 0..1} 0.99 {*:8: glitch_limit: 'ten' is not a finite number} {*:8: glitch_limit: '0x1' is not a finite number}}

test spec-limit-3 {bisection -iterations: 64 and 1 read, 65 and 2.5 fail} -constraints kit -body {
    list [variant_value {^bisection} {bisection -tolerance_ps 0.25 -iterations 64} iterations] \
        [variant_value {^bisection} {bisection -tolerance_ps 0.25 -iterations 1} iterations] \
        [read_error [variant {^bisection} {bisection -tolerance_ps 0.25 -iterations 65}]] \
        [read_error [variant {^bisection} {bisection -tolerance_ps 0.25 -iterations 2.5}]]
} -match glob -result {64 1 {*:10: bisection -iterations: 65 is outside 1..64} {*:10: bisection -iterations: '2.5' is not an integer}}

test spec-limit-4 {bisection -tolerance_ps: 0 and -0.25 fail, 1e-3 reads in seconds} -constraints kit -body {
    list [read_error [variant {^bisection} {bisection -tolerance_ps 0 -iterations 24}]] \
        [read_error [variant {^bisection} {bisection -tolerance_ps -0.25 -iterations 24}]] \
        [expr {[variant_value {^bisection} {bisection -tolerance_ps 1e-3 -iterations 24} tolerance] == 1e-15}]
} -match glob -result {{*:10: bisection -tolerance_ps: 0 is not greater than 0} {*:10: bisection -tolerance_ps: -0.25 is not greater than 0} 1}

test spec-limit-5 {bisection: a missing, a repeated and an unknown option} -constraints kit -body {
    list [read_error [variant {^bisection} {bisection -tolerance_ps 0.25}]] \
        [read_error [variant {^bisection} {bisection -tolerance_ps 0.25 -iterations 24 -iterations 12}]] \
        [read_error [variant {^bisection} {bisection -tol 0.25 -iterations 24}]] \
        [read_error [variant {^bisection} {bisection -tolerance_ps 0.25 -iterations}]]
} -match glob -result {{*:10: bisection: option -iterations is missing} {*:10: bisection: option -iterations is given twice} {*:10: bisection: unknown option -tol (expected -tolerance_ps, -iterations)} {*:10: bisection: option -iterations has no value}}

test spec-limit-6 {constraint_index_ns: strictly increasing and positive} -constraints kit -body {
    list [read_error [variant {^constraint_index_ns} {constraint_index_ns {0.01 0.5 0.5}}]] \
        [read_error [variant {^constraint_index_ns} {constraint_index_ns {0.5 0.01 1.5}}]] \
        [read_error [variant {^constraint_index_ns} {constraint_index_ns {0 0.5}}]] \
        [read_error [variant {^constraint_index_ns} {constraint_index_ns {0.5}}]] \
        [read_error [variant {^constraint_index_ns} {constraint_index_ns {0.01 {0.5}1.5}}]] \
        [variant_value {^constraint_index_ns} {constraint_index_ns {0.01 0.02}} constraint_index]
} -match glob -result {{*:13: constraint_index_ns: 0.5 does not increase on the value before it} {*:13: constraint_index_ns: 0.01 does not increase on the value before it} {*:13: constraint_index_ns: 0 is not greater than 0} {*:13: constraint_index_ns: expected a list of at least 2 values} {*:13: constraint_index_ns: expected a list of at least 2 values} {1e-11 2e-11}}

test spec-limit-7 {relaxed_floor_ns, reference_slews_ns, between_points and contour_points} -constraints kit -body {
    list [read_error [variant {^relaxed_floor_ns} {relaxed_floor_ns 0}]] \
        [expr {[variant_value {^relaxed_floor_ns} {relaxed_floor_ns 0.001} relaxed_floor] == 1e-12}] \
        [read_error [variant {^reference_slews_ns} {reference_slews_ns -related 0.5}]] \
        [read_error [variant {^between_points} {between_points -error_pct 5 -error_ps 2 -max_added 65}]] \
        [variant_value {^between_points} {between_points -error_pct 5 -error_ps 2 -max_added 0} {between_points max_added}] \
        [read_error [variant {^contour_points} {contour_points 0}]] \
        [variant_value {^contour_points} {contour_points 64} contour_points] \
        [read_error [variant {^contour_points} {contour_points 65}]]
} -match glob -result {{*:11: relaxed_floor_ns: 0 is not greater than 0} 1 {*:12: reference_slews_ns: option -constrained is missing} {*:15: between_points -max_added: 65 is outside 0..64} 0 {*:16: contour_points: 0 is outside 1..64} 64 {*:16: contour_points: 65 is outside 1..64}}

test spec-flatness-1 {reference_flatness: 0.005 in ci.spec and by default, 0.999 reads, 1 and 0 fail, a percentage is not a number} -constraints kit -body {
    list [dict get [bicorner::spec::read $ci] reference_flatness] \
        [variant_value {^reference_flatness} {# reference_flatness left out} reference_flatness] \
        [variant_value {^reference_flatness} {reference_flatness 0.999} reference_flatness] \
        [read_error [variant {^reference_flatness} {reference_flatness 1}]] \
        [read_error [variant {^reference_flatness} {reference_flatness 0}]] \
        [read_error [variant {^reference_flatness} {reference_flatness 0.5%}]]
} -match glob -result {0.005 0.005 0.999 {*:9: reference_flatness: 1 is outside the open range 0..1} {*:9: reference_flatness: 0 is outside the open range 0..1} {*:9: reference_flatness: '0.5%' is not a finite number}}

# Other checks of the reader.

test spec-check-1 {a setting given twice names both lines} -constraints kit -body {
    read_error [variant {^pushout} "pushout 0.1\npushout 0.2"]
} -match glob -result {*:8: pushout is set twice (first at line 7)}

test spec-check-2 {library and environment corner not in the kit} -constraints kit -body {
    list [read_error [variant {^library} {library nokit}]] \
        [read_error [variant {^environment} {environment typical -liberty nokit}]]
} -match glob -result [list "*:3: library 'nokit' is not in kit sky130A (*/sky130A/libs.ref/nokit does not exist)" \
    "*:5: environment 'typical': kit Liberty */sky130_fd_sc_hd/lib/sky130_fd_sc_hd__nokit.lib does not exist"]

test spec-check-3 {an environment before the library; one defined twice} -constraints kit -body {
    list [read_error [variant {^kit} "environment typical -liberty tt_025C_1v80\nkit sky130A"]] \
        [read_error [variant {^build} "environment typical -liberty tt_025C_1v80\nbuild typical"]]
} -match glob -result {{*:2: environment typical comes before kit and library} {*:6: environment 'typical' is defined twice (first at line 5)}}

test spec-check-4 {netlist, delay_index and cell names} -constraints kit -body {
    list [variant_value {^netlist} {netlist extracted} netlist] \
        [read_error [variant {^netlist} {netlist spef}]] \
        [read_error [variant {^delay_index} {delay_index {0.1 0.2}}]] \
        [read_error [variant {^cell sky130_fd_sc_hd__dlxtn_1} "cell nokit__dlxtn_1 \{"]]
} -match glob -result {extracted {*:4: netlist: 'spef' is neither plain nor extracted} {*:14: delay_index: '0.1 0.2' is not kit (the only index this release takes)} {*:26: cell 'nokit__dlxtn_1' is not a cell of library sky130_fd_sc_hd}}

test spec-check-5 {arc options checked inside the body, at the inner line} -constraints kit -body {
    list [read_error [variant {delay RESET_B} {    delay RESET_B -to Q -timing_type reset}]] \
        [read_error [variant {min_pulse_width CLK} {    min_pulse_width CLK -levels {high high}}]] \
        [read_error [variant {min_pulse_width CLK} {    min_pulse_width CLK -levels {rise}}]] \
        [read_error [variant {setup_hold D -related CLK} {    setup_hold D -related CLK -side_states {{D 2}}}]] \
        [read_error [variant {setup_hold D -related CLK} {    setup_hold D -side_states {{SCE 1}}}]] \
        [read_error [variant {recovery_removal RESET_B} {    recovery_removal RESET_B -related CLK -when RESET_B}]]
} -match glob -result {{*:21: delay -timing_type: 'reset' is not one of combinational, rising_edge, falling_edge, preset, clear} {*:22: min_pulse_width -levels: 'high' is given twice} {*:22: min_pulse_width -levels: 'rise' is neither high nor low} {*:18: setup_hold -side_states: level '2' of D is neither 0 nor 1} {*:18: setup_hold: option -related is missing} {*:19: recovery_removal: unknown option -when (expected -related)}}

test spec-check-6 {an arc given twice in one cell names both lines} -constraints kit -body {
    read_error [variant {delay CLK -to Q} "    delay CLK -to Q\n    delay CLK -to Q -when RESET_B"]
} -match glob -result {*:21: arc delay.CLK.Q is given twice in cell sky130_fd_sc_hd__dfrtp_2 (first at line 20)}

test spec-check-7 {a one-line cell body reports errors at the cell's line} -constraints kit -body {
    read_error [variant {^cell sky130_fd_sc_hd__dlxtn_1} "cell sky130_fd_sc_hd__dfrtp_1 {delay D -to Q -edge rise}\ncell sky130_fd_sc_hd__dlxtn_1 \{"]
} -match glob -result {*:26: delay: unknown option -edge (expected -to, -timing_type, -when)}

test spec-check-8 {no command substitution or variables: built-in commands are hidden} -constraints kit -body {
    list [read_error [variant {^pushout} {pushout [set x 0.2]}]] \
        [read_error [variant {^pushout} {pushout $x}]]
} -match glob -result {{*:7: unknown command 'set'} {*:7: can't read "x": no such variable}}

test spec-check-9 {two commands on one line both apply} -constraints kit -body {
    set d [bicorner::spec::read [variant {^glitch_limit} {# glitch_limit below} \
        {^pushout} {pushout 0.2; glitch_limit 0.3}]]
    list [dict get $d pushout] [dict get $d glitch_limit]
} -result {0.2 0.3}



test spec-cellmax-1 {a cell's own constraint_max_added: read, 64 is the limit, 65 fails, twice fails} -constraints kit -body {
    set base [bicorner::spec::read $ci]
    set out {}
    foreach n {3 64 65} {
        set p [file join [::tcltest::configure -tmpdir] spec_cellmax.spec]
        set f [open $ci]; set t [read $f]; close $f
        set t [string map [list "    setup_hold D -related GATE_N" "    constraint_max_added $n\n    setup_hold D -related GATE_N"] $t]
        set f [open $p w]; puts -nonewline $f $t; close $f
        if {[catch {bicorner::spec::read $p} d]} {
            lappend out [string match {*constraint_max_added: 65 is outside 0..64*} $d]
        } else {
            lappend out [dict get $d cells sky130_fd_sc_hd__dlxtn_1 constraint_max_added]
        }
        file delete $p
    }
    set out
} -result {3 64 1}
cleanupTests
