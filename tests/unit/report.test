# Tests of tcl/release/report.tcl.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::report_test {}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
set tmp [file join [::tcltest::configure -tmpdir] report.[pid]]
file mkdir $tmp

# a spec with what the report reads: the slow environment only, z = 3
proc ::report_test::spec {} {
    return [dict create file spec/report.spec name report kit sky130A kit_root /opt/pdk/sky130A \
        library sky130_fd_sc_hd \
        environments {slow {liberty ss_100C_1v60}} method {environments slow z 3.0} \
        cells {sky130_fd_sc_hd__dfrtp_2 {} sky130_fd_sc_hd__dlxtn_1 {}}]
}

# A new build folder NAME under the temporary folder, laid out as build/SPEC, holding the report
# cases. MAP is applied to the text of FILE (vars, screen or rsm), and a file named in SKIP is
# left out.
proc ::report_test::build {name {file ""} {map {}} {skip {}}} {
    set dir [file join $::tmp $name]
    file delete -force $dir
    file mkdir [file join $dir slow]
    foreach {key case target} {vars report_vars.json vars.json screen report_slow_screen.json slow/screen.json
            rsm report_slow_rsm.json slow/rsm.json} {
        if {$key in $skip} continue
        set text [bicorner::util::read_file [file join $::cases $case]]
        if {$key eq $file} { set text [string map $map $text] }
        bicorner::util::write_file [file join $dir $target] $text
    }
    return $dir
}

proc ::report_test::lines {text prefix} {
    return [lsearch -all -inline -glob [split $text \n] "$prefix*"]
}

# the part of TEXT under HEADING, up to the next heading of its level
proc ::report_test::part {text heading} {
    set start [string first "\n$heading\n" $text]
    set end [string first "\n### " $text [expr {$start + 1}]]
    return [string range $text $start [expr {$end < 0 ? "end" : $end}]]
}

# the trimmed cells of the Markdown table row that starts with PREFIX
proc ::report_test::row {text prefix} {
    set l [lindex [lines $text $prefix] 0]
    return [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
}

# histogram

test report-hist-1 {counts on unequal bins: the first edge, an inner edge and the last edge} -body {
    bicorner::report::histogram {0 0.0999 0.1 0.3 0.2 1 0.34 0.35 0.5} {0 0.1 0.3 0.35 1}
} -result {2 2 2 3}

test report-hist-2 {a value just past the last edge fails naming it} -body {
    fails { bicorner::report::histogram {0.5 1.0001} {0 0.1 1} }
} -result {value 1.0001 lies outside the bins 0 to 1}

test report-hist-3 {a value just below the first edge fails naming it} -body {
    fails { bicorner::report::histogram {-0.0001 0.5} {0 0.1 1} }
} -result {value -0.0001 lies outside the bins 0 to 1}

test report-hist-4 {edges that repeat fail} -body {
    fails { bicorner::report::histogram {0.5} {0 0.2 0.2 1} }
} -result {edges must increase: 0.2 follows 0.2}

test report-hist-5 {edges that fall fail} -body {
    fails { bicorner::report::histogram {0.1} {0 0.5 0.3} }
} -result {edges must increase: 0.3 follows 0.5}

test report-hist-6 {a word among the values fails naming it} -body {
    fails { bicorner::report::histogram {0.1 fast 0.2} {0 0.5 1} }
} -result {value: 'fast' is not a finite number}

test report-hist-7 {a word among the edges fails naming it} -body {
    fails { bicorner::report::histogram {0.1} {0 half 1} }
} -result {edge: 'half' is not a finite number}

test report-hist-8 {a single edge fails} -body {
    fails { bicorner::report::histogram {0.1} {0} }
} -result {at least two edges are needed, got 1}

test report-hist-9 {no value gives empty bins} -body {
    bicorner::report::histogram {} {0 1 2}
} -result {0 0}

# histogram_text

test report-text-1 {three values, line by line} -body {
    bicorner::report::histogram_text {0.05 0.12 0.15} {0 0.1 0.2 0.3} ps
} -result [list {0.00-0.10 ps   1 #} {0.10-0.20 ps   2 ##} {0.20-0.30 ps   0}]

test report-text-2 {edges finer than two decimals get more} -body {
    bicorner::report::histogram_text {0.001 0.004} {0 0.0025 0.005} ps
} -result [list {0.0000-0.0025 ps   1 #} {0.0025-0.0050 ps   1 #}]

# bin edges and the largest entry

test report-edges-1 {a largest value on a round top keeps that top} -body {
    bicorner::report::bin_edges 0.4
} -result {0.0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4}

test report-edges-2 {a largest value just past a round top takes the next width} -body {
    bicorner::report::bin_edges 0.4001
} -result {0.0 0.06 0.12 0.18 0.24 0.3 0.36 0.42 0.48}

test report-edges-3 {widths above 1} -body {
    bicorner::report::bin_edges 13
} -result {0.0 2.0 4.0 6.0 8.0 10.0 12.0 14.0 16.0}

test report-edges-4 {a largest value of 0 fails} -body {
    fails { bicorner::report::bin_edges 0 }
} -result {the largest value must be above 0, got 0}

test report-largest-1 {the largest magnitude, the negative entry first} -body {
    bicorner::report::largest_abs {-0.3 0.2} B
} -result 0.3

test report-largest-2 {the largest magnitude, the negative entry last} -body {
    bicorner::report::largest_abs {0.2 -0.3} B
} -result 0.3

test report-largest-3 {the largest magnitude, the positive entry larger, in both orders} -body {
    list [bicorner::report::largest_abs {0.25 -0.2} B] [bicorner::report::largest_abs {-0.2 0.25} B]
} -result {0.25 0.25}

# method_section on the cases

set section [bicorner::report::method_section [::report_test::spec] "run T, the unit test" [::report_test::build good]]

test report-section-1 {the first sentence names the run} -body {
    string match "This section reads the build of run T, the unit test, *" [lindex [::report_test::lines $section "This section"] 0]
} -result 1

test report-section-2 {the variables table: std, defined at relative to the kit root, devices} -body {
    ::report_test::row $section "| sw_activecd"
} -result {sw_activecd 5e-9 libs.tech/combined/continuous/parameters_fet_tt.spice:20 {sky130_fd_pr__pfet_01v8_hvt, sky130_fd_pr__nfet_01v8}}

test report-section-3 {the counts of the other terms} -body {
    regexp {holds 5 statistical terms in all. Besides the 2 above, 2 are inert in `.lib mc` \(1 of these are read by the cells' devices\) and 1 are live} $section
} -result 1

test report-section-4 {the special nfet is quoted from its own facts only} -body {
    ::report_test::lines $section ">"
} -result [list {> sky130_fd_pr__special_nfet_01v8 is not defined in `.lib mc` (libs.tech/combined/sky130.lib.spice lines 535 to 557), so a cell that instantiates it cannot run under that section.} \
    > {> sky130_fd_pr__special_nfet_01v8 is defined in `.lib tt` and carries no process variable.}]

test report-section-5 {screening: effects, an effect at the threshold unmarked, a missing value} -body {
    list [::report_test::row $section "| dfrtp_2 | D/setup_rising/rise_constraint | 95"] \
        [::report_test::row $section "| dfrtp_2 | D/hold_rising/fall_constraint  | -145"] \
        [::report_test::row [::report_test::part $section "### Screening"] "| dlxtn_1 | D/setup_rising/rise_constraint | -"]
} -result [list {dfrtp_2 D/setup_rising/rise_constraint 95.03 1.00 {7.42 *} 1.00} \
    {dfrtp_2 D/hold_rising/fall_constraint -145.90 1.46 {-11.80 *} -1.45} \
    {dlxtn_1 D/setup_rising/rise_constraint - - {no value at point 3: unbracketed} -}]

test report-section-6 {screening: N, z and the kept variables} -body {
    list [regexp {design has N = 4 points at \+3 and -3 standard deviations \(z = 3\) over 2 variables} $section] \
        [::report_test::lines $section "At slow we kept"]
} -result {1 {{At slow we kept sw_polycd and dropped sw_activecd.}}}

test report-section-7 {fit: a used surface with its worst held-out error and bounds} -body {
    ::report_test::row [::report_test::part $section "### Response surfaces"] "| dfrtp_2 | D/setup_rising/rise_constraint | 95.03"
} -result {dfrtp_2 D/setup_rising/rise_constraint 95.03 1.236 0.002 0.033 {0.20 at 2} 4.77 {0.20 at 2} 0.74 yes}

test report-section-8 {fit: a surface left out with its miss reason, the largest abs B negative} -body {
    ::report_test::row [::report_test::part $section "### Response surfaces"] "| dfrtp_2 | D/hold_rising/fall_constraint  | -146"
} -result {dfrtp_2 D/hold_rising/fall_constraint -146.06 1.998 0.113 0.148 {0.95 at 3} 7.53 {1.35 at 1} 1.19 {no: held-out error 0.95 ps at point 3 (simulated -150.69 ps) past 10% of the range or twice the tolerance = 1.19 ps}}

test report-section-9 {fit: a surface without a fit} -body {
    ::report_test::row [::report_test::part $section "### Response surfaces"] "| dlxtn_1 | D/setup_rising/rise_constraint | -"
} -result {dlxtn_1 D/setup_rising/rise_constraint - - - - - - - - {no: no value at design point 3: unbracketed}}

test report-section-10 {the histogram holds the used surfaces' errors only} -body {
    set block [lrange [split $section \n] [expr {[lsearch [split $section \n] "```"] + 1}] end]
    list [lindex [::report_test::lines $section "The histogram shows the 3 held-out"] 0] [lrange $block 0 [expr {[lsearch $block "```"] - 1}]]
} -result [list {The histogram shows the 3 held-out errors |prediction - simulation| of the 1 used surfaces at slow. The largest is 0.205 ps.} \
    [list {0.00-0.03 ps   1 #} {0.03-0.06 ps   0} {0.06-0.09 ps   0} {0.09-0.12 ps   1 #} {0.12-0.15 ps   0} \
        {0.15-0.18 ps   0} {0.18-0.21 ps   1 #} {0.21-0.24 ps   0}]]

test report-section-11 {the cost table} -body {
    list [::report_test::row $section "| slow        | screen"] [::report_test::row $section "| slow        | fit"]
} -result {{slow screen 613 31.8 52.4} {slow fit 2310 11.6 11.4}}

# failures

test report-fail-1 {a missing rsm.json fails naming it} -body {
    set dir [::report_test::build norsm "" {} rsm]
    fails { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "[file join $tmp norsm slow rsm.json]: does not exist"

test report-fail-2 {a missing vars.json fails naming it} -body {
    set dir [::report_test::build novars "" {} vars]
    fails { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "[file join $tmp novars vars.json]: does not exist"

test report-fail-3 {a surface without its used flag fails naming the file and the key} -body {
    set dir [::report_test::build noused rsm {{"used": true,} {}}]
    fails { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "[file join $tmp noused slow rsm.json]: cells/sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint: used is missing"

test report-fail-4 {garbled JSON fails naming the file and the line} -body {
    set dir [::report_test::build garbled screen {{"threshold_pct": 1,} {"threshold_pct": 1,,}}]
    string match "[file join $tmp garbled slow screen.json]:8: not valid JSON: *" \
        [fails { bicorner::report::method_section [::report_test::spec] T $dir }]
} -result 1

test report-fail-5 {an effect just past the threshold that the file does not keep fails} -body {
    set dir [::report_test::build pastlimit screen {{"sw_activecd": -1.45} {"sw_activecd": -1.46}}]
    fails { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "[file join $tmp pastlimit slow screen.json]: cells/sky130_fd_sc_hd__dfrtp_2/performances/D/hold_rising/fall_constraint: the kept flag of sw_activecd is false, but its effect -1.4600 ps against the threshold 1.4590 ps says 1"

test report-fail-6 {a kept list that differs from the effects fails} -body {
    set dir [::report_test::build keptlist screen {{"kept": ["sw_polycd"],} {"kept": ["sw_polycd", "sw_activecd"],}}]
    fails { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "[file join $tmp keptlist slow screen.json]: kept is {sw_polycd sw_activecd}, but the effects past the thresholds keep {sw_polycd}"

test report-fail-7 {a screening at another z fails} -body {
    set dir [::report_test::build otherz screen {{"z": 3,} {"z": 2,}}]
    fails { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "[file join $tmp otherz slow screen.json]: screened at z = 2.0, but the spec asks 3"

test report-fail-8 {a word for a number fails naming the file and the key} -body {
    set dir [::report_test::build word rsm {{"residual_rms": 0.0329574956} {"residual_rms": "small"}}]
    fails { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "[file join $tmp word slow rsm.json]: cells/sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint: residual_rms: 'small' is not a finite number"

test report-fail-9 {a fit file of another environment fails} -body {
    set dir [::report_test::build otherenv rsm {{"environment": "slow"} {"environment": "fast"}}]
    fails { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "[file join $tmp otherenv slow rsm.json]: the fit of fast, not of slow"

test report-fail-10 {a used flag that is neither true nor false fails naming the file and the key} -body {
    set dir [::report_test::build badflag rsm {{"used": true,} {"used": "often",}}]
    fails { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "[file join $tmp badflag slow rsm.json]: cells/sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint: used is not true or false: \"often\""

test report-fail-11 {a surface left out without a reason fails naming the file and the surface} -body {
    set dir [::report_test::build noreason rsm {{"used": true,} {"used": false,}}]
    fails { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "[file join $tmp noreason slow rsm.json]: cells/sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint: the surface is not used and gives no reason"

test report-fail-12 {a fit whose kept variables differ from the screening's fails naming both files} -body {
    set dir [::report_test::build stale rsm {{"kept": ["sw_polycd"],} {"kept": ["sw_polycd", "sw_activecd"],}}]
    fails { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "[file join $tmp stale slow rsm.json]: kept is {sw_polycd sw_activecd}, but [file join $tmp stale slow screen.json] has {sw_polycd}: the two files are not of one run"

test report-none-1 {no used surface: the section says so instead of a histogram} -body {
    set dir [::report_test::build noneused rsm {{"used": true,} {"used": false,} {"miss": ""} {"miss": "left out for the test"}}]
    set text [bicorner::report::method_section [::report_test::spec] T $dir]
    list [llength [::report_test::lines $text "```"]] [::report_test::lines $text "No surface is used"]
} -result {0 {{No surface is used, so there is no held-out error to show.}}}

# corners_section

# the report spec with what the corners section reads besides: the stop rule's CAP and jump,
# and the gate's tolerance
proc ::report_test::corner_spec {{cap 2}} {
    return [dict merge [spec] [dict create tolerance 2.5e-13 corners [dict create cap $cap jump 0.05 shell_points 6]]]
}

# A new build folder NAME as `build` makes it, with the corners cases added. MAP is applied to the
# text of FILE (corners or cover), and a file named in SKIP is left out.
proc ::report_test::corner_build {name {file ""} {map {}} {skip {}}} {
    set dir [build $name]
    foreach {key case target} {corners report_slow_corners.json slow/corners.json
            cover report_slow_cover.json slow/cover.json} {
        if {$key in $skip} continue
        set text [bicorner::util::read_file [file join $::cases $case]]
        if {$key eq $file} {
            set changed [string map $map $text]
            if {$changed eq $text} { error "corner_build: the map changes nothing in $case" }
            set text $changed
        }
        bicorner::util::write_file [file join $dir $target] $text
    }
    return $dir
}

set corners [bicorner::report::corners_section [::report_test::corner_spec] "run T, the unit test" [::report_test::corner_build cgood]]

test report-corners-1 {the first sentence names the run, and the paper is cited once} -body {
    list [string match "This section reads the build of run T, the unit test, *" [lindex [::report_test::lines $corners "This section"] 0]] \
        [regexp -all {Application-Specific Worst Case Corners} $corners] [regexp -all {sections II-B to II-E} $corners]
} -result {1 1 1}

test report-corners-2 {the extremes: a hard case, an interior one, and the notes on both} -body {
    list [::report_test::row $corners "| 2 "] [::report_test::row $corners "| 3 "] \
        [regexp {Extreme 2 is of the hard case} $corners] [regexp {The surface of extreme 3 has its stationary point inside the ball} $corners]
} -result [list {2 dfrtp_2 D/hold_rising/rise_constraint min -80.05 {(2.400, 1.800)} hard no} \
    {3 dfrtp_2 D/hold_rising/rise_constraint max -72.27 {(-2.400, -1.800)} normal yes} 1 1]

test report-corners-3 {the merge sequence: the first count, a merge, and an unreachable alpha} -body {
    list [::report_test::row $corners "| 4   |"] [::report_test::row $corners "| 3   |"] [::report_test::row $corners "| 2   |"]
} -result {{4 - - 1.0000} {3 {{0} + {3}} 0.0123 1.0100} {2 {{1} + {2}} 0.5000 unreachable}}

test report-corners-4 {the choice: K_jump from the unreachable merge and the cap exceeded} -body {
    ::report_test::lines $corners "The merge to K"
} -result [list {The merge to K = 2 leaves alpha unreachable, so K_jump = 3. The cap of 2 corners lies below K_jump, so the cap, not the jump, sets the count. The cap was exceeded, because alpha is unreachable at K = 2. K = 3 is the smallest count above the cap with a reachable alpha. We chose K = 3, with alpha(3) = 1.0100.}]

test report-corners-5 {the corners table: members, x, radius and alpha} -body {
    list [::report_test::row $corners "| slow_z3_c1 | 0, 3"] [::report_test::row $corners "| slow_z3_c3 | 2 "]
} -result {{slow_z3_c1 {0, 3} {(-2.424, -1.818)} 3.030 1.0100} {slow_z3_c3 2 {(2.400, 1.800)} 3.000 1.0000}}

test report-corners-6 {the cover gate: the least margin of a corner, the largest shell error, the verdict} -body {
    list [::report_test::row $corners "| slow_z3_c1 | 2 "] [::report_test::lines $corners "The cover gate"]
} -result [list {slow_z3_c1 2 -0.12 {dfrtp_2 D/hold_rising/rise_constraint max} -72.39 -72.27} \
    [list {The cover gate ran 84 transients at slow. At the points between radius 3 and 3.030 (held-out draws on shells, every corner point and the screening points in that range), 2 of the 2 used surfaces meet both bounds. The largest error is 0.34 ps (dfrtp_2 D/hold_rising/rise_constraint at point 1, bound2 0.75 ps).} \
        {The cover gate passed at slow.}]]

test report-corners-7 {a cap at K_jump chooses K_jump itself, without the cap sentences} -body {
    set text [bicorner::report::corners_section [::report_test::corner_spec 3] T [::report_test::corner_build cap3 corners \
        {{"cap_exceeded": true} {"cap_exceeded": false}}]]
    ::report_test::lines $text "The merge to K"
} -result [list {The merge to K = 2 leaves alpha unreachable, so K_jump = 3. We chose K = 3, with alpha(3) = 1.0100.}]

test report-corners-8 {a choice that the spec's stop rule does not give fails naming the file and the key} -body {
    set dir [::report_test::corner_build cap4]
    fails { bicorner::report::corners_section [::report_test::corner_spec 4] T $dir }
} -result "[file join $tmp cap4 slow corners.json]: choice: cap_exceeded is 1, but the stop rule (cap 4, jump 0.05) on the alpha(K) of the sequence gives 0"

test report-corners-9 {a failed gate shows its own lines} -body {
    set text [bicorner::report::corners_section [::report_test::corner_spec] T [::report_test::corner_build failed cover \
        {{"passed": true} {"passed": false}}]]
    list [::report_test::lines $text "The cover gate failed"] [llength [::report_test::lines $text "cover: slow_z3_c"]]
} -result {{{The cover gate failed at slow, and its report reads:}} 3}

test report-corners-10 {a shell without a value is named, and the largest error comes from the others} -body {
    set text [bicorner::report::corners_section [::report_test::corner_spec] T [::report_test::corner_build noshell cover \
        {{"values": [-78.86, -75.1, -81.17],
      "missing": "",} {"values": [],
      "missing": "unbracketed",}}]]
    ::report_test::lines $text "The cover gate ran"
} -result [list {The cover gate ran 84 transients at slow. At the points between radius 3 and 3.030 (held-out draws on shells, every corner point and the screening points in that range), 1 of the 2 used surfaces meet both bounds. The largest error is 0.21 ps (dfrtp_2 D/setup_rising/rise_constraint at point 2, bound2 0.76 ps). No value was found at a point beyond z for dfrtp_2 D/hold_rising/rise_constraint (unbracketed).}]

test report-corners-11 {a member without a value is the corner's worst} -body {
    set text [bicorner::report::corners_section [::report_test::corner_spec] T [::report_test::corner_build nomargin cover \
        {{"at_corner": 90.92,
      "at_extreme": 91.32,
      "margin": 0.4} {"at_corner": "unbracketed",
      "at_extreme": 91.32,
      "margin": ""}}]]
    ::report_test::row $text "| slow_z3_c1 | 2 "
} -result {slow_z3_c1 2 {no value} {dfrtp_2 D/setup_rising/rise_constraint min} unbracketed 91.32}

# the worst of the cover and of the shells

test report-worst-1 {the least margin, the negative one last and first} -body {
    set a [dict create corner c1 cell x performance p sense min at_corner 1 at_extreme 1 margin 0.4]
    set b [dict create corner c1 cell x performance q sense max at_corner 1 at_extreme 1 margin -0.12]
    list [lindex [dict get [bicorner::report::worst_margins [list $a $b] f] c1] 0] \
        [lindex [dict get [bicorner::report::worst_margins [list $b $a] f] c1] 0]
} -result {-0.12 -0.12}

test report-worst-2 {the least margin of two positive ones, in both orders} -body {
    set a [dict create corner c1 cell x performance p sense min at_corner 1 at_extreme 1 margin 0.4]
    set b [dict create corner c1 cell x performance q sense max at_corner 1 at_extreme 1 margin 0.05]
    list [dict get [lindex [dict get [bicorner::report::worst_margins [list $a $b] f] c1] 1] performance] \
        [dict get [lindex [dict get [bicorner::report::worst_margins [list $b $a] f] c1] 1] performance]
} -result {q q}

test report-worst-3 {a member without a value wins over one with a value, in both orders} -body {
    set a [dict create corner c1 cell x performance p sense min at_corner 1 at_extreme 1 margin -3]
    set b [dict create corner c1 cell x performance q sense max at_corner unbracketed at_extreme 1 margin {}]
    list [dict get [bicorner::report::worst_margins [list $a $b] f] c1] [dict get [bicorner::report::worst_margins [list $b $a] f] c1]
} -result [list [list {} {corner c1 cell x performance q sense max at_corner unbracketed at_extreme 1 margin {}}] \
    [list {} {corner c1 cell x performance q sense max at_corner unbracketed at_extreme 1 margin {}}]]

test report-worst-4 {the largest shell error, in both orders} -body {
    set a [dict create cell x performance p missing "" check {max_err 0.21}]
    set b [dict create cell x performance q missing "" check {max_err 0.34}]
    set ab [bicorner::report::largest_shell [list $a $b] f]
    set ba [bicorner::report::largest_shell [list $b $a] f]
    list [lindex $ab 0] [lindex $ab 2] [lindex $ba 0] [lindex $ba 2]
} -result {0.34 2 0.34 1}

test report-worst-5 {the largest shell error skips a shell without a value} -body {
    set a [dict create cell x performance p missing "" check {max_err 0.21}]
    set b [dict create cell x performance q missing unbracketed check {}]
    list [lindex [bicorner::report::largest_shell [list $a $b] f] 0] [lindex [bicorner::report::largest_shell [list $b $a] f] 0] \
        [bicorner::report::largest_shell [list $b] f]
} -result {0.21 0.21 {}}

# corners_section failures

test report-cfail-1 {a missing corners.json fails naming it} -body {
    set dir [::report_test::corner_build nocorners "" {} corners]
    fails { bicorner::report::corners_section [::report_test::corner_spec] T $dir }
} -result "[file join $tmp nocorners slow corners.json]: does not exist"

test report-cfail-2 {a missing cover.json fails naming it} -body {
    set dir [::report_test::corner_build nocover "" {} cover]
    fails { bicorner::report::corners_section [::report_test::corner_spec] T $dir }
} -result "[file join $tmp nocover slow cover.json]: does not exist"

test report-cfail-3 {a word for an extreme's value fails naming the file and the key} -body {
    set dir [::report_test::corner_build wordvalue corners {{"value": -80.04652099} {"value": "many"}}]
    fails { bicorner::report::corners_section [::report_test::corner_spec] T $dir }
} -result "[file join $tmp wordvalue slow corners.json]: extremes entry 2: value: 'many' is not a finite number"

test report-cfail-4 {a word for a margin fails naming the file and the key} -body {
    set dir [::report_test::corner_build wordmargin cover {{"margin": 0.4} {"margin": "wide"}}]
    fails { bicorner::report::corners_section [::report_test::corner_spec] T $dir }
} -result "[file join $tmp wordmargin slow cover.json]: cover entry 1: margin: 'wide' is not a finite number"

test report-cfail-5 {garbled JSON fails naming the file and the line} -body {
    set dir [::report_test::corner_build garbledc corners {{"scales": [7.913992197, 7.774804654],} {"scales": [7.913992197,, 7.774804654],}}]
    string match "[file join $tmp garbledc slow corners.json]:52: not valid JSON: *" \
        [fails { bicorner::report::corners_section [::report_test::corner_spec] T $dir }]
} -result 1

test report-cfail-6 {a radius just past its tolerance from the norm of x fails; one just inside passes} -body {
    set past [::report_test::corner_build radiuspast corners {{"radius": 3.03} {"radius": 3.0300031}}]
    set inside [::report_test::corner_build radiusin corners {{"radius": 3.03} {"radius": 3.0300029}}]
    list [fails { bicorner::report::corners_section [::report_test::corner_spec] T $past }] \
        [::report_test::row [bicorner::report::corners_section [::report_test::corner_spec] T $inside] "| slow_z3_c1 | 0, 3"]
} -result [list "[file join $tmp radiuspast slow corners.json]: corners entry 0: radius is 3.0300031, but ||x|| is 3.030000" \
    {slow_z3_c1 {0, 3} {(-2.424, -1.818)} 3.030 1.0100}]

test report-cfail-7 {an alpha(K) that is not its clusters' greatest fails} -body {
    set dir [::report_test::corner_build alphak corners {{"alpha": 1.01,
      "clusters"} {"alpha": 1.02,
      "clusters"}}]
    fails { bicorner::report::corners_section [::report_test::corner_spec] T $dir }
} -result "[file join $tmp alphak slow corners.json]: sequence entry 1: alpha is \"1.02\", but the greatest alpha of its clusters is 1.01"

test report-cfail-8 {a cover of a corner that corners.json does not hold fails naming both files} -body {
    set dir [::report_test::corner_build stalecover cover {{"corner": "slow_z3_c3"} {"corner": "slow_z3_c4"}}]
    fails { bicorner::report::corners_section [::report_test::corner_spec] T $dir }
} -result "[file join $tmp stalecover slow cover.json]: the cover names corner slow_z3_c4, which [file join $tmp stalecover slow corners.json] does not hold: the two files are not of one run"

test report-cfail-9 {corners that leave an extreme out fail} -body {
    set dir [::report_test::corner_build leftout corners {{"members": [2],
      "x": [2.4, 1.8]} {"members": [0],
      "x": [2.4, 1.8]}}]
    fails { bicorner::report::corners_section [::report_test::corner_spec] T $dir }
} -result "[file join $tmp leftout slow corners.json]: corners entry 2: extreme 0 is in two corners"

# write_report

test report-whole-1 {the report holds the title, the opening paragraph and both sections in order} -body {
    set dir [::report_test::corner_build whole]
    set path [bicorner::report::write_report [::report_test::corner_spec] "run T, the unit test" [file join $tmp whole reports bicorner.md] $dir]
    set method [bicorner::report::method_section [::report_test::corner_spec] "run T, the unit test" $dir]
    set cornerpart [bicorner::report::corners_section [::report_test::corner_spec] "run T, the unit test" $dir]
    set text [bicorner::util::read_file $path]
    set first [string first "\n## Process variables, screening and response surfaces\n" $text]
    set second [string first "\n## Worst-case corners\n" $text]
    list [lindex [split $text \n] 0] [regexp {worst-case corners found on those surfaces} $text] \
        [regexp {Liberty at the corners, its comparison with the kit's ss and ff models and tables, and the Monte Carlo comparison are not in it yet} $text] \
        [expr {$first > 0 && $second > $first}] [string match *\n$cornerpart $text] \
        [string equal $method\n [string range $text [expr {$first + 1}] $second]]
} -result {{# bicorner report} 1 1 1 1 1}

file delete -force $tmp
cleanupTests
