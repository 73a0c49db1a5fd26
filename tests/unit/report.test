package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
namespace eval ::report_test {}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
set tmp [file join [::tcltest::configure -tmpdir] report.[pid]]
file mkdir $tmp

# Returns the message of the error SCRIPT raises, or "no error".
proc ::report_test::message {script} {
    if {[catch {uplevel 1 $script} m]} {
        return $m
    }
    return "no error"
}

# Returns a spec dict with what the report reads: the slow environment only, z = 3.
proc ::report_test::spec {} {
    return [dict create file spec/report.spec name report kit sky130A kit_root /opt/pdk/sky130A \
        library sky130_fd_sc_hd \
        environments {slow {liberty ss_100C_1v60}} method {environments slow z 3.0} \
        cells {sky130_fd_sc_hd__dfrtp_2 {} sky130_fd_sc_hd__dlxtn_1 {}}]
}

# Returns a new build folder NAME under the temporary folder, laid out as build/SPEC, holding the
# report cases; MAP is applied to the text of FILE (vars, screen or rsm), and a file named in
# SKIP is left out.
proc ::report_test::build {name {file ""} {map {}} {skip {}}} {
    set dir [file join $::tmp $name]
    file delete -force $dir
    file mkdir [file join $dir slow]
    foreach {key case target} {vars report_vars.json vars.json screen report_slow_screen.json slow/screen.json
            rsm report_slow_rsm.json slow/rsm.json} {
        if {$key in $skip} continue
        set f [open [file join $::cases $case]]
        set text [read $f]
        close $f
        if {$key eq $file} { set text [string map $map $text] }
        set f [open [file join $dir $target] w]
        puts -nonewline $f $text
        close $f
    }
    return $dir
}

# Returns the lines of TEXT that start with PREFIX.
proc ::report_test::lines {text prefix} {
    return [lsearch -all -inline -glob [split $text \n] "$prefix*"]
}

# Returns the part of TEXT under the heading HEADING, up to the next heading of its level.
proc ::report_test::part {text heading} {
    set start [string first "\n$heading\n" $text]
    set end [string first "\n### " $text [expr {$start + 1}]]
    return [string range $text $start [expr {$end < 0 ? "end" : $end}]]
}

# Returns the cells of the Markdown table row of TEXT that starts with PREFIX, trimmed.
proc ::report_test::row {text prefix} {
    set l [lindex [lines $text $prefix] 0]
    return [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
}

# --- histogram

test report-hist-1 {counts on unequal bins: the first edge, an inner edge and the last edge} -body {
    bicorner::report::histogram {0 0.0999 0.1 0.3 0.2 1 0.34 0.35 0.5} {0 0.1 0.3 0.35 1}
} -result {2 2 2 3}

test report-hist-2 {a value just past the last edge fails naming it} -body {
    ::report_test::message { bicorner::report::histogram {0.5 1.0001} {0 0.1 1} }
} -result {histogram: value 1.0001 lies outside the bins 0 to 1}

test report-hist-3 {a value just below the first edge fails naming it} -body {
    ::report_test::message { bicorner::report::histogram {-0.0001 0.5} {0 0.1 1} }
} -result {histogram: value -0.0001 lies outside the bins 0 to 1}

test report-hist-4 {edges that repeat fail} -body {
    ::report_test::message { bicorner::report::histogram {0.5} {0 0.2 0.2 1} }
} -result {histogram: edges must increase: 0.2 follows 0.2}

test report-hist-5 {edges that fall fail} -body {
    ::report_test::message { bicorner::report::histogram {0.1} {0 0.5 0.3} }
} -result {histogram: edges must increase: 0.3 follows 0.5}

test report-hist-6 {a word among the values fails naming it} -body {
    ::report_test::message { bicorner::report::histogram {0.1 fast 0.2} {0 0.5 1} }
} -result {histogram: value is not a number: "fast"}

test report-hist-7 {a word among the edges fails naming it} -body {
    ::report_test::message { bicorner::report::histogram {0.1} {0 half 1} }
} -result {histogram: edge is not a number: "half"}

test report-hist-8 {a single edge fails} -body {
    ::report_test::message { bicorner::report::histogram {0.1} {0} }
} -result {histogram: at least two edges are needed, got 1}

test report-hist-9 {no value gives empty bins} -body {
    bicorner::report::histogram {} {0 1 2}
} -result {0 0}

# --- histogram_text

test report-text-1 {three values, line by line} -body {
    bicorner::report::histogram_text {0.05 0.12 0.15} {0 0.1 0.2 0.3} ps
} -result [list {0.00-0.10 ps   1 #} {0.10-0.20 ps   2 ##} {0.20-0.30 ps   0}]

test report-text-2 {edges finer than two decimals get more} -body {
    bicorner::report::histogram_text {0.001 0.004} {0 0.0025 0.005} ps
} -result [list {0.0000-0.0025 ps   1 #} {0.0025-0.0050 ps   1 #}]

# --- bin edges and the largest entry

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
    ::report_test::message { bicorner::report::bin_edges 0 }
} -result {bin_edges: the largest value must be above 0, got 0}

test report-largest-1 {the largest magnitude, the negative entry first} -body {
    bicorner::report::largest_abs {-0.3 0.2} B
} -result 0.3

test report-largest-2 {the largest magnitude, the negative entry last} -body {
    bicorner::report::largest_abs {0.2 -0.3} B
} -result 0.3

test report-largest-3 {the largest magnitude, the positive entry larger, in both orders} -body {
    list [bicorner::report::largest_abs {0.25 -0.2} B] [bicorner::report::largest_abs {-0.2 0.25} B]
} -result {0.25 0.25}

# --- method_section on the cases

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
        [::report_test::lines $section "Kept at slow"]
} -result {1 {{Kept at slow: sw_polycd. Dropped: sw_activecd.}}}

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
    list [lindex [::report_test::lines $section "The 3 held-out"] 0] [lrange $block 0 [expr {[lsearch $block "```"] - 1}]]
} -result [list {The 3 held-out errors of the 1 used surfaces at slow (each |prediction - simulation|), the largest 0.205 ps:} \
    [list {0.00-0.03 ps   1 #} {0.03-0.06 ps   0} {0.06-0.09 ps   0} {0.09-0.12 ps   1 #} {0.12-0.15 ps   0} \
        {0.15-0.18 ps   0} {0.18-0.21 ps   1 #} {0.21-0.24 ps   0}]]

test report-section-11 {the cost table} -body {
    list [::report_test::row $section "| slow        | screen"] [::report_test::row $section "| slow        | fit"]
} -result {{slow screen 613 31.8 52.4} {slow fit 2310 11.6 11.4}}

# --- failures

test report-fail-1 {a missing rsm.json fails naming it} -body {
    set dir [::report_test::build norsm "" {} rsm]
    ::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "report: [file join $tmp norsm slow rsm.json] is missing"

test report-fail-2 {a missing vars.json fails naming it} -body {
    set dir [::report_test::build novars "" {} vars]
    ::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "report: [file join $tmp novars vars.json] is missing"

test report-fail-3 {a surface without its used flag fails naming the file and the key} -body {
    set dir [::report_test::build noused rsm {{"used": true,} {}}]
    ::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "report: [file join $tmp noused slow rsm.json]: cells/sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint has no used"

test report-fail-4 {garbled JSON fails naming the file and the line} -body {
    set dir [::report_test::build garbled screen {{"threshold_pct": 1,} {"threshold_pct": 1,,}}]
    string match "jsonio: [file join $tmp garbled slow screen.json] is not valid JSON: at *screen.json:8:*" \
        [::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }]
} -result 1

test report-fail-5 {an effect just past the threshold that the file does not keep fails} -body {
    set dir [::report_test::build pastlimit screen {{"sw_activecd": -1.45} {"sw_activecd": -1.46}}]
    ::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "report: [file join $tmp pastlimit slow screen.json]: cells/sky130_fd_sc_hd__dfrtp_2/performances/D/hold_rising/fall_constraint: the kept flag of sw_activecd is false, but its effect -1.4600 ps against the threshold 1.4590 ps says 1"

test report-fail-6 {a kept list that differs from the effects fails} -body {
    set dir [::report_test::build keptlist screen {{"kept": ["sw_polycd"],} {"kept": ["sw_polycd", "sw_activecd"],}}]
    ::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "report: [file join $tmp keptlist slow screen.json] keeps {sw_polycd sw_activecd}, but the effects past the thresholds keep {sw_polycd}"

test report-fail-7 {a screening at another z fails} -body {
    set dir [::report_test::build otherz screen {{"z": 3,} {"z": 2,}}]
    ::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "report: [file join $tmp otherz slow screen.json] was screened at z = 2.0, the spec asks 3"

test report-fail-8 {a word for a number fails naming the file and the key} -body {
    set dir [::report_test::build word rsm {{"residual_rms": 0.0329574956} {"residual_rms": "small"}}]
    ::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "report: [file join $tmp word slow rsm.json]: cells/sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint: residual_rms is not a number: \"small\""

test report-fail-9 {a fit file of another environment fails} -body {
    set dir [::report_test::build otherenv rsm {{"environment": "slow"} {"environment": "fast"}}]
    ::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "report: [file join $tmp otherenv slow rsm.json] is the fit of fast, not slow"

test report-fail-10 {a used flag that is neither true nor false fails naming the file and the key} -body {
    set dir [::report_test::build badflag rsm {{"used": true,} {"used": "often",}}]
    ::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "report: [file join $tmp badflag slow rsm.json]: cells/sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint: used is not true or false: \"often\""

test report-fail-11 {a surface left out without a reason fails naming the file and the surface} -body {
    set dir [::report_test::build noreason rsm {{"used": true,} {"used": false,}}]
    ::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "report: [file join $tmp noreason slow rsm.json]: cells/sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint is not used and gives no reason"

test report-fail-12 {a fit whose kept variables differ from the screening's fails naming both files} -body {
    set dir [::report_test::build stale rsm {{"kept": ["sw_polycd"],} {"kept": ["sw_polycd", "sw_activecd"],}}]
    ::report_test::message { bicorner::report::method_section [::report_test::spec] T $dir }
} -result "report: [file join $tmp stale slow rsm.json] has kept {sw_polycd sw_activecd}, but [file join $tmp stale slow screen.json] has {sw_polycd}: the two files are not of one run"

test report-none-1 {no used surface: the section says so instead of a histogram} -body {
    set dir [::report_test::build noneused rsm {{"used": true,} {"used": false,} {"miss": ""} {"miss": "left out for the test"}}]
    set text [bicorner::report::method_section [::report_test::spec] T $dir]
    list [llength [::report_test::lines $text "```"]] [::report_test::lines $text "No surface is used"]
} -result {0 {{No surface is used, so there is no held-out error to show.}}}

# --- write_method

test report-write-1 {the report holds the title, the opening paragraph and the section} -body {
    set path [bicorner::report::write_method [::report_test::spec] "run T, the unit test" [file join $tmp out reports bicorner.md] [::report_test::build good]]
    set f [open $path]
    set text [read $f]
    close $f
    list [lindex [split $text \n] 0] [regexp {Monte Carlo comparison are not in it yet} $text] \
        [llength [::report_test::lines $text "## Process variables, screening and response surfaces"]] \
        [string match *\n$section $text]
} -result {{# bicorner report} 1 1 1}

file delete -force $tmp
cleanupTests
