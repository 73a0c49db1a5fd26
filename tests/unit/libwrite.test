package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::libwrite_test {}

# the error of SCRIPT, "no error" when it succeeds
proc ::libwrite_test::message {script} {
    if {[catch {uplevel 1 $script} m]} {
        return $m
    }
    return "no error"
}

# rows of numbers at %.6g, for comparing tables
proc ::libwrite_test::g6 {rows} {
    return [lmap row $rows {lmap x $row {format %.6g $x}}]
}

# the first timing group of PIN with timing_type TTYPE, or {}
proc ::libwrite_test::timing {pin ttype} {
    foreach t [bicorner::liberty::find $pin timing] {
        if {[bicorner::liberty::attr $t timing_type ""] eq $ttype} {
            return $t
        }
    }
    return {}
}

# bad_entries

test libwrite-bad-1 {bad_entries of a 2-D status table names each entry short of a value as I.J:status} -body {
    bicorner::libwrite::bad_entries {index_1 {1 2 3} index_2 {1 2 3}
        status {{converged converged converged} {converged converged unbracketed} {unconverged converged converged}}}
} -result {1.2:unbracketed 2.0:unconverged}

test libwrite-bad-2 {bad_entries of a 1-D status table names entries as I:status} -body {
    bicorner::libwrite::bad_entries {index_1 {1 2 3} status {converged unconverged converged}}
} -result {1:unconverged}

test libwrite-bad-3 {bad_entries of tables all converged is empty, 2-D and 1-D} -body {
    list [bicorner::libwrite::bad_entries {index_1 {1 2} index_2 {1 2} status {{converged converged} {converged converged}}}] \
        [bicorner::libwrite::bad_entries {index_1 {1 2} status {converged converged}}]
} -result {{} {}}

test libwrite-bad-4 {bad_entries of a 2-D table of one column (3 x 1) reads it as 2-D} -body {
    bicorner::libwrite::bad_entries {index_1 {1 2 3} index_2 {1} status {converged unbracketed converged}}
} -result {1.0:unbracketed}

# template_name

test libwrite-template-1 {template_name of 2-D and 1-D kinds} -body {
    list [bicorner::libwrite::template_name constraint 3 3] [bicorner::libwrite::template_name delay 7 7] \
        [bicorner::libwrite::template_name mpw 3 0] [bicorner::libwrite::template_name delay 8 7]
} -result {constraint_template_3x3 delay_template_7x7 mpw_template_3 delay_template_8x7}

# cell_fragment on a made-up kit

# The kit's pins carry capacitance figures (0.0099, 0.0097, 0.0101) and a max_capacitance
# (0.1304) that must not reach the written cell: only the measured cap part's values may.
set kit_pin_caps {capacitance 0.0099 rise_capacitance 0.0097 fall_capacitance 0.0101}
set pgp {related_ground_pin VGND related_power_pin VPWR}
set cell_dfrtp [dict create \
    name sky130_fd_sc_hd__dfrtp_2 area 25.024 \
    pg_pins {VGND {pg_type primary_ground voltage_name VGND} VNB {pg_type pwell voltage_name VNB}
             VPB {pg_type nwell voltage_name VPB} VPWR {pg_type primary_power voltage_name VPWR}} \
    pins [dict create \
        CLK [dict merge {direction input clock true} $kit_pin_caps $pgp] \
        D [dict merge {direction input} $kit_pin_caps $pgp] \
        RESET_B [dict merge {direction input} $kit_pin_caps $pgp] \
        Q [dict merge {direction output function IQ max_capacitance 0.1304} $pgp]] \
    ports {CLK D RESET_B VGND VNB VPB VPWR Q} \
    ff {args {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B} \
    delay_index {}]
set kit [dict create header {time_scale 1e-9 cap_scale 1e-12} cells [dict create sky130_fd_sc_hd__dfrtp_2 $cell_dfrtp]]

set cidx {1e-11 5e-10 1.5e-09}
set ok3 {{converged converged converged} {converged converged converged} {converged converged converged}}
# a 3x3 constraint table whose centres' direct values equal its bilinear interpolation, except
# where CHANGED {{T C} VALUE} gives another
proc ::libwrite_test::ctable {values status {changed {}}} {
    set t [dict create index_1 $::cidx index_2 $::cidx values $values status $status]
    set cs {}
    foreach p [bicorner::cellsim::centres $::cidx $::cidx] {
        lassign $p x1 x2
        set v [expr {[dict exists $changed $p] ? [dict get $changed $p] : [bicorner::table::lookup $t $x1 $x2]}]
        lappend cs [list $x1 $x2 converged $v]
    }
    dict set t centres $cs
    return $t
}
set tables [dict create \
    setup_rising [dict create \
        rise_constraint [::libwrite_test::ctable {{1.2e-10 1.5e-10 2.1e-10} {1.3e-10 1.6e-10 2.2e-10} {1.8e-10 2.1e-10 2.7e-10}} $ok3] \
        fall_constraint [::libwrite_test::ctable {{2.3e-10 2.6e-10 3.2e-10} {2.4e-10 2.7e-10 3.3e-10} {2.9e-10 3.2e-10 3.8e-10}} $ok3]] \
    hold_rising [dict create \
        rise_constraint [::libwrite_test::ctable {{-4.1e-11 -6.2e-11 -1.03e-10} {-3.5e-11 -5.6e-11 -9.7e-11} {-1.1e-11 -3.2e-11 -7.3e-11}} $ok3] \
        fall_constraint [::libwrite_test::ctable {{-5.1e-11 -7.2e-11 -1.13e-10} {-4.5e-11 -6.6e-11 0.0} {-2.1e-11 -4.2e-11 -8.3e-11}} \
            {{converged converged converged} {converged converged unbracketed} {converged converged converged}}]]]
set parts [dict create \
    constraint [dict create cell sky130_fd_sc_hd__dfrtp_2 part constraint arcs [list [dict create \
        id D kind setup_hold pin D related_pin CLK relaxed {} tables $tables]]] \
    delay [dict create cell sky130_fd_sc_hd__dfrtp_2 part delay arcs [list [dict create \
        id CLK_Q from CLK to Q kind clock timing_type "" miss "" \
        tables [dict create \
            cell_rise {index_1 {1e-11 2.3e-10} index_2 {5e-16 1.3e-15} values {{3.01e-10 3.22e-10} {3.15e-10 3.36e-10}}} \
            rise_transition {index_1 {1e-11 2.3e-10} index_2 {5e-16 1.3e-15} values {{3.3e-11 5.4e-11} {3.4e-11 5.5e-11}}}]]]] \
    cap [dict create cell sky130_fd_sc_hd__dfrtp_2 part cap pins [dict create \
        CLK {rise_capacitance 1.81e-15 fall_capacitance 1.77e-15 transition 1e-11} \
        D {rise_capacitance 1.71e-15 fall_capacitance 1.79e-15 transition 1e-11} \
        RESET_B {rise_capacitance 3.42e-15 fall_capacitance 3.38e-15 transition 1e-11}]]]

lassign [bicorner::libwrite::cell_fragment $kit sky130_fd_sc_hd__dfrtp_2 $parts] frag frag_misses

test libwrite-fragment-1 {the fragment text reads with liberty::read_string as one cell group} -body {
    set g [bicorner::liberty::read_string $frag libwrite_fragment]
    lrange $g 0 2
} -result {group cell sky130_fd_sc_hd__dfrtp_2}

test libwrite-fragment-2 {the fragment reads back and writes again byte for byte} -body {
    string equal [bicorner::liberty::write [bicorner::liberty::read_string $frag libwrite_fragment]] $frag
} -result 1

set fg [bicorner::liberty::read_string $frag libwrite_fragment]
set pinD [lindex [bicorner::liberty::find $fg pin D] 0]

test libwrite-fragment-3 {the setup_rising rise_constraint is written in ns (values / 1e-9), related_pin CLK} -body {
    set t [::libwrite_test::timing $pinD setup_rising]
    set tab [bicorner::liberty::table [lindex [bicorner::liberty::find $t rise_constraint] 0]]
    list [bicorner::liberty::attr $t related_pin] [lindex [bicorner::liberty::find $t rise_constraint] 0 2] \
        [::libwrite_test::g6 [list [dict get $tab index_1] [dict get $tab index_2]]] [::libwrite_test::g6 [dict get $tab values]]
} -result {CLK constraint_template_3x3 {{0.01 0.5 1.5} {0.01 0.5 1.5}} {{0.12 0.15 0.21} {0.13 0.16 0.22} {0.18 0.21 0.27}}}

test libwrite-fragment-4 {the hold_rising fall_constraint with one unbracketed entry is left out; its rise_constraint stays} -body {
    set t [::libwrite_test::timing $pinD hold_rising]
    list [llength [bicorner::liberty::find $t fall_constraint]] [llength [bicorner::liberty::find $t rise_constraint]] \
        [::libwrite_test::g6 [dict get [bicorner::liberty::table [lindex [bicorner::liberty::find $t rise_constraint] 0]] values]]
} -result {0 1 {{-0.041 -0.062 -0.103} {-0.035 -0.056 -0.097} {-0.011 -0.032 -0.073}}}

test libwrite-fragment-5 {the misses name the left-out table and its entry: CELL/D/hold_rising/fall_constraint 1.2:unbracketed} -body {
    set frag_misses
} -result {{sky130_fd_sc_hd__dfrtp_2/D/hold_rising/fall_constraint 1.2:unbracketed}}

test libwrite-fragment-6 {no capacitance figure of the kit (0.0099, 0.0097, 0.0101, 0.1304) appears in the fragment} -body {
    lmap v {0.0099 0.0097 0.0101 0.1304} {string first $v $frag}
} -result {-1 -1 -1 -1}

test libwrite-fragment-7 {pin D carries the measured capacitances in pF: rise 0.00171, fall 0.00179, their mean 0.00175} -body {
    lmap a {capacitance rise_capacitance fall_capacitance} {bicorner::liberty::attr $pinD $a}
} -result {0.00175 0.00171 0.00179}

test libwrite-fragment-8 {pins keep the kit's direction, clock and function; the ff group is the kit's} -body {
    set clk [lindex [bicorner::liberty::find $fg pin CLK] 0]
    set q [lindex [bicorner::liberty::find $fg pin Q] 0]
    set ff [lindex [bicorner::liberty::find $fg ff] 0]
    list [bicorner::liberty::attr $clk clock] [bicorner::liberty::attr $q direction] [bicorner::liberty::attr $q function] \
        [lindex $ff 2] [lmap a {clocked_on next_state clear} {bicorner::liberty::attr $ff $a}]
} -result {true output IQ {IQ IQ_N} {CLK D !RESET_B}}

test libwrite-fragment-9 {the CLK->Q delay table has index_1 in ns, index_2 in pF; Q's max_capacitance is the last load} -body {
    set q [lindex [bicorner::liberty::find $fg pin Q] 0]
    set t [::libwrite_test::timing $q rising_edge]
    set tab [bicorner::liberty::table [lindex [bicorner::liberty::find $t cell_rise] 0]]
    list [bicorner::liberty::attr $t timing_sense] [::libwrite_test::g6 [list [dict get $tab index_1] [dict get $tab index_2]]] \
        [::libwrite_test::g6 [dict get $tab values]] [bicorner::liberty::attr $q max_capacitance]
} -result {non_unate {{0.01 0.23} {0.0005 0.0013}} {{0.301 0.322} {0.315 0.336}} 0.0013}

test libwrite-fragment-13 {a delay arc with a when in the spec is written with its when and sdf_cond; one without has neither} -body {
    set arcs {{id CLK_Q kind delay from CLK to Q when "RESET_B"}}
    lassign [bicorner::libwrite::cell_fragment $kit sky130_fd_sc_hd__dfrtp_2 $parts $arcs] text
    set q [lindex [bicorner::liberty::find [bicorner::liberty::read_string $text t] pin Q] 0]
    set t [::libwrite_test::timing $q rising_edge]
    set q0 [lindex [bicorner::liberty::find $fg pin Q] 0]
    set t0 [::libwrite_test::timing $q0 rising_edge]
    list [bicorner::liberty::attr $t when] [bicorner::liberty::attr $t sdf_cond] [bicorner::liberty::attr $t0 when none]
} -result {RESET_B {RESET_B == 1'b1} none}

test libwrite-fragment-10 {a timing group whose tables are all left out is not written; each table is a miss} -body {
    set bad {{converged unconverged converged} {converged converged converged} {converged converged converged}}
    set t2 [dict create setup_rising [dict create \
        rise_constraint [::libwrite_test::ctable {{1 1 1} {1 1 1} {1 1 1}} $bad] \
        fall_constraint [::libwrite_test::ctable {{1 1 1} {1 1 1} {1 1 1}} $bad]]]
    set p2 [dict create constraint [dict create arcs [list [dict create id D kind setup_hold pin D related_pin CLK tables $t2]]]]
    lassign [bicorner::libwrite::cell_fragment $kit sky130_fd_sc_hd__dfrtp_2 $p2] text misses
    set d [lindex [bicorner::liberty::find [bicorner::liberty::read_string $text t] pin D] 0]
    list [llength [bicorner::liberty::find $d timing]] $misses
} -result {0 {{sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint 0.1:unconverged} {sky130_fd_sc_hd__dfrtp_2/D/setup_rising/fall_constraint 0.1:unconverged}}}

# A flat 20 ps table: a centre's limit is the 2 ps floor. The first centre is
# (2.55e-10, 2.55e-10), the last (1e-9, 1e-9).
set flat20 {{2e-11 2e-11 2e-11} {2e-11 2e-11 2e-11} {2e-11 2e-11 2e-11}}
proc ::libwrite_test::centre_case {changed} {
    set t [dict create setup_rising [dict create rise_constraint [::libwrite_test::ctable $::flat20 $::ok3 $changed]]]
    set p [dict create constraint [dict create arcs [list [dict create id D kind setup_hold pin D related_pin CLK tables $t]]]]
    lassign [bicorner::libwrite::cell_fragment $::kit sky130_fd_sc_hd__dfrtp_2 $p] text misses
    set d [lindex [bicorner::liberty::find [bicorner::liberty::read_string $text t] pin D] 0]
    return [list [llength [bicorner::liberty::find $d timing]] $misses]
}

test libwrite-centre-1 {a centre 2.00 ps off a 20 ps table is within the bound: the table is written, no miss} -body {
    ::libwrite_test::centre_case {{2.55e-10 2.55e-10} 1.8e-11}
} -result {1 {}}

test libwrite-centre-2 {a centre 2.01 ps off is just past the bound: the table is left out and listed with the error} -body {
    ::libwrite_test::centre_case {{2.55e-10 2.55e-10} 1.799e-11}
} -result {0 {{sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint centre_error=2.01ps(11.2%) related=255.00ps constrained=255.00ps interpolated=20.00ps direct=17.99ps}}}

test libwrite-centre-3 {unequal centre errors in both orders: the worse (3 ps) is the one listed} -body {
    set a [::libwrite_test::centre_case {{2.55e-10 2.55e-10} 1.7e-11 {1e-9 1e-9} 2.1e-11}]
    set b [::libwrite_test::centre_case {{2.55e-10 2.55e-10} 2.1e-11 {1e-9 1e-9} 1.7e-11}]
    list [regexp -inline {related=\S+} [lindex $a 1 0]] [regexp -inline {related=\S+} [lindex $b 1 0]]
} -result {related=255.00ps related=1000.00ps}

test libwrite-centre-4 {a table with a centre that gave no value is left out and listed} -body {
    set t [::libwrite_test::ctable $::flat20 $::ok3]
    dict set t centres [lreplace [dict get $t centres] 1 1 [list 2.55e-10 1.005e-09 unbracketed 0.0]]
    set p [dict create constraint [dict create arcs [list [dict create id D kind setup_hold pin D related_pin CLK \
        tables [dict create setup_rising [dict create rise_constraint $t]]]]]]
    lindex [bicorner::libwrite::cell_fragment $::kit sky130_fd_sc_hd__dfrtp_2 $p] 1
} -result {{sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint centre:centre_at_255.00_ps,_1005.00_ps_is_unbracketed}}

test libwrite-centre-5 {a constraint table without centres is left out and listed} -body {
    set t [dict remove [::libwrite_test::ctable $::flat20 $::ok3] centres]
    set p [dict create constraint [dict create arcs [list [dict create id D kind setup_hold pin D related_pin CLK \
        tables [dict create setup_rising [dict create rise_constraint $t]]]]]]
    lindex [bicorner::libwrite::cell_fragment $::kit sky130_fd_sc_hd__dfrtp_2 $p] 1
} -result {{sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint centre:no_centre_was_simulated}}

# a 1-D min_pulse_width table on cidx whose centres' direct values equal its interpolation, except
# where CHANGED {X VALUE} gives another
proc ::libwrite_test::ptable {values {changed {}}} {
    set t [dict create index_1 $::cidx values $values status {converged converged converged}]
    set look [dict create index_1 $::cidx index_2 {} values [list $values]]
    set cs {}
    foreach a [lrange $::cidx 0 end-1] b [lrange $::cidx 1 end] {
        set x [expr {($a + $b) / 2.0}]
        lappend cs [list $x converged [expr {[dict exists $changed $x] ? [dict get $changed $x] : [bicorner::table::lookup $look $x]}]]
    }
    dict set t centres $cs
    return $t
}

# the misses of a CLK min_pulse_width rise_constraint T, and whether it was written
proc ::libwrite_test::pulse_case {t} {
    set p [dict create pulse [dict create arcs [list [dict create id CLK_mpw pin CLK tables [dict create rise_constraint $t]]]]]
    lassign [bicorner::libwrite::cell_fragment $::kit sky130_fd_sc_hd__dfrtp_2 $p] text misses
    set clk [lindex [bicorner::liberty::find [bicorner::liberty::read_string $text t] pin CLK] 0]
    return [list [llength [bicorner::liberty::find $clk timing]] $misses]
}

# A flat 20 ps table, so the limit is the 2 ps floor; its first centre lies at 255 ps.
test libwrite-pulse-1 {a min_pulse_width centre exactly 2 ps off a 20 ps table is at the bound: the table is written} -body {
    ::libwrite_test::pulse_case [::libwrite_test::ptable {2e-11 2e-11 2e-11} {2.55e-10 1.8e-11}]
} -result {1 {}}

test libwrite-pulse-2 {a min_pulse_width centre 2.01 ps off is just past the bound: the table is left out and listed with its error} -body {
    ::libwrite_test::pulse_case [::libwrite_test::ptable {2e-11 2e-11 2e-11} {2.55e-10 1.799e-11}]
} -result {0 {{sky130_fd_sc_hd__dfrtp_2/CLK/min_pulse_width/rise_constraint centre_error=2.01ps(11.2%) related=255.00ps interpolated=20.00ps direct=17.99ps}}}

test libwrite-pulse-3 {a min_pulse_width table whose centre gave no value is left out and listed} -body {
    set t [::libwrite_test::ptable {2e-11 2e-11 2e-11}]
    dict set t centres [lreplace [dict get $t centres] 1 1 {1.005e-09 unbracketed 0.0}]
    ::libwrite_test::pulse_case $t
} -result {0 {{sky130_fd_sc_hd__dfrtp_2/CLK/min_pulse_width/rise_constraint centre:centre_at_1005.00_ps_is_unbracketed}}}

test libwrite-pulse-4 {a min_pulse_width table without centres is left out and listed} -body {
    ::libwrite_test::pulse_case [dict remove [::libwrite_test::ptable {2e-11 2e-11 2e-11}] centres]
} -result {0 {{sky130_fd_sc_hd__dfrtp_2/CLK/min_pulse_width/rise_constraint centre:no_centre_was_simulated}}}

test libwrite-fragment-12 {a min_pulse_width table is written 1-D in ns; one with an unconverged entry is a miss, as is a delay arc with a miss} -body {
    set p3 [dict create \
        pulse [dict create arcs [list [dict create id CLK_mpw pin CLK tables [dict create \
            rise_constraint [::libwrite_test::ptable {2.5e-10 3.1e-10 4.4e-10}] \
            fall_constraint [dict create index_1 $cidx values {2.2e-10 0.0 4.1e-10} status {converged unconverged converged}]]]]] \
        delay [dict create arcs [list [dict create id RESET_B_Q from RESET_B to Q kind async timing_type "" \
            miss "side state: no value" tables {}]]]]
    lassign [bicorner::libwrite::cell_fragment $kit sky130_fd_sc_hd__dfrtp_2 $p3] text misses
    set clk [lindex [bicorner::liberty::find [bicorner::liberty::read_string $text t] pin CLK] 0]
    set t [::libwrite_test::timing $clk min_pulse_width]
    set g [lindex [bicorner::liberty::find $t rise_constraint] 0]
    set tab [bicorner::liberty::table $g]
    list [bicorner::liberty::attr $t related_pin] [lindex $g 2] [::libwrite_test::g6 [dict get $tab index_1]] \
        [::libwrite_test::g6 [dict get $tab values]] [llength [bicorner::liberty::find $t fall_constraint]] $misses
} -result {CLK mpw_template_3 {0.01 0.5 1.5} {{0.25 0.31 0.44}} 0 {{sky130_fd_sc_hd__dfrtp_2/CLK/min_pulse_width/fall_constraint 1:unconverged} {sky130_fd_sc_hd__dfrtp_2/Q/RESET_B_Q/all side state: no value}}}

test libwrite-fragment-11 {a cell the kit dict does not hold fails} -body {
    catch {bicorner::libwrite::cell_fragment $kit sky130_fd_sc_hd__nokit_1 $parts}
} -result 1

# library

set full_header [dict create \
    time_scale 1e-9 cap_scale 1e-12 delay_model table_lookup time_unit 1ns voltage_unit 1V \
    current_unit 1mA pulling_resistance_unit 1kohm leakage_power_unit 1nW capacitive_load_unit {1.0 pf} \
    input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 \
    output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 \
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1 \
    nom_voltage 1.8 nom_temperature 25 nom_process 1 voltage_map {VPWR 1.8 VGND 0} \
    operating_conditions {case_typical {voltage 1.8 process 1 temperature 25 tree_type balanced_tree}} \
    default_operating_conditions case_typical]

test libwrite-library-1 {library reads back byte-stable and declares the templates its cells use} -body {
    set text [bicorner::libwrite::library [dict create header $full_header] case_library [list $frag]]
    set lib [bicorner::liberty::read_string $text case_library.lib]
    list [string equal [bicorner::liberty::write $lib] $text] \
        [lmap t [bicorner::liberty::find $lib lu_table_template] {lindex $t 2 0}] \
        [lmap c [bicorner::liberty::find $lib cell] {lindex $c 2 0}]
} -result {1 {constraint_template_3x3 delay_template_2x2} sky130_fd_sc_hd__dfrtp_2}

test libwrite-library-2 {library carries the header's thresholds and derate} -body {
    set lib [bicorner::liberty::read_string [bicorner::libwrite::library [dict create header $full_header] case_library [list $frag]] l]
    lmap a {slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library default_operating_conditions} {
        bicorner::liberty::attr $lib $a
    }
} -result {20 80 1 case_typical}

# write and merge stopped at each of their file steps

set wspec [dict create name libwrite_[pid] file spec/ci.spec library sky130_fd_sc_hd \
    cells [dict create sky130_fd_sc_hd__dfrtp_2 {arcs {}}]]
set wdir [file join [bicorner::steps::build_dir $wspec] lib typical]

# the cell's parts at the typical environment: OLD with its unbracketed hold entry, else all converged
proc ::libwrite_test::write_parts {old} {
    set p $::parts
    dict set p pulse {cell sky130_fd_sc_hd__dfrtp_2 part pulse arcs {}}
    set arc [lindex [dict get $p constraint arcs] 0]
    dict unset arc relaxed
    if {!$old} {
        dict set arc tables hold_rising fall_constraint status $::ok3
    }
    dict set p constraint arcs [list $arc]
    foreach part {constraint pulse delay cap} {
        bicorner::jsonio::write_file [file join [bicorner::steps::build_dir $::wspec] sim typical \
            sky130_fd_sc_hd__dfrtp_2.$part.json] [dict get $p $part] [bicorner::cellsim::part_schema $part]
    }
}

# SCRIPT with the kit read from the test's dict, and with its Kth `file rename` or `file delete`
# stopped by an error, as a kill between two renames would; {CODE STEPS}
proc ::libwrite_test::stop_at {k script} {
    variable calls 0
    variable stop $k
    rename ::bicorner::steps::kit ::libwrite_test::kit_real
    proc ::bicorner::steps::kit {spec env} {
        return [dict create header $::full_header cells [dict get $::kit cells]]
    }
    rename ::file ::libwrite_test::file_real
    proc ::file {command args} {
        if {$command in {rename delete}} {
            incr ::libwrite_test::calls
            if {$::libwrite_test::calls == $::libwrite_test::stop} {
                error "stopped before `file $command [lindex $args end]`"
            }
        }
        tailcall ::libwrite_test::file_real $command {*}$args
    }
    set code [catch {uplevel 1 $script} result]
    rename ::file {}
    rename ::libwrite_test::file_real ::file
    rename ::bicorner::steps::kit {}
    rename ::libwrite_test::kit_real ::bicorner::steps::kit
    return [list $code $calls]
}

# old, new or none: the library TARGET and the file MISSES left on disk, against the pairs OLD
# and NEW; "mixed" when a library stands beside a misses file of another run
proc ::libwrite_test::pair {target misses old new} {
    if {![file exists $target]} { return none }
    set now [list [bicorner::util::read_file $target] [bicorner::util::read_file $misses]]
    if {$now eq $old} { return old }
    if {$now eq $new} { return new }
    return mixed
}

test libwrite-publish-1 {write stopped at each of its four file steps leaves the old pair or no library, so make writes it again} -body {
    set lib [file join $wdir sky130_fd_sc_hd__dfrtp_2.lib]
    set mis [file join $wdir sky130_fd_sc_hd__dfrtp_2.misses]
    set out {}
    for {set k 1} {$k <= 5} {incr k} {
        ::libwrite_test::write_parts 1
        ::libwrite_test::stop_at 0 { bicorner::libwrite::step_write $wspec typical sky130_fd_sc_hd__dfrtp_2 }
        set old [list [bicorner::util::read_file $lib] [bicorner::util::read_file $mis]]
        ::libwrite_test::write_parts 0
        lassign [::libwrite_test::stop_at $k { bicorner::libwrite::step_write $wspec typical sky130_fd_sc_hd__dfrtp_2 }] code calls
        if {$k == 5} {
            set new [list [bicorner::util::read_file $lib] [bicorner::util::read_file $mis]]
        }
        lappend out [list $code $calls [::libwrite_test::pair $lib $mis $old [expr {$k == 5 ? $new : {}}]]]
    }
    lappend out [string trim [lindex $old 1]] [lindex $new 1]
} -cleanup {
    file delete -force [bicorner::steps::build_dir $wspec]
} -result {{1 1 old} {1 2 none} {1 3 none} {1 4 none} {0 4 new} {sky130_fd_sc_hd__dfrtp_2/D/hold_rising/fall_constraint 1.2:unbracketed} {}}

test libwrite-publish-2 {merge stopped at each of its three file steps leaves the old pair or no library, so make merges again} -body {
    set lib [file join [file dirname $wdir] typical.lib]
    set mis [file join [file dirname $wdir] typical.misses]
    set out {}
    for {set k 1} {$k <= 4} {incr k} {
        ::libwrite_test::write_parts 1
        ::libwrite_test::stop_at 0 {
            bicorner::libwrite::step_write $wspec typical sky130_fd_sc_hd__dfrtp_2
            bicorner::libwrite::step_merge $wspec typical
        }
        set old [list [bicorner::util::read_file $lib] [bicorner::util::read_file $mis]]
        ::libwrite_test::write_parts 0
        ::libwrite_test::stop_at 0 { bicorner::libwrite::step_write $wspec typical sky130_fd_sc_hd__dfrtp_2 }
        lassign [::libwrite_test::stop_at $k { bicorner::libwrite::step_merge $wspec typical }] code calls
        if {$k == 4} {
            set new [list [bicorner::util::read_file $lib] [bicorner::util::read_file $mis]]
        }
        lappend out [list $code $calls [::libwrite_test::pair $lib $mis $old [expr {$k == 4 ? $new : {}}]]]
    }
    lappend out [string trim [lindex $old 1]] [lindex $new 1]
} -cleanup {
    file delete -force [bicorner::steps::build_dir $wspec]
} -result {{1 1 old} {1 2 none} {1 3 none} {0 3 new} {typical sky130_fd_sc_hd__dfrtp_2/D/hold_rising/fall_constraint 1.2:unbracketed} {}}

test libwrite-publish-3 {publish: a library stopped before its rename is gone, not left older beside a newer misses file} -body {
    set d [file join [::tcltest::configure -tmpdir] publish.[pid]]
    file mkdir $d
    bicorner::util::write_file $d/a.lib "old lib\n"
    bicorner::util::write_file $d/a.misses "old miss\n"
    lassign [::libwrite_test::stop_at 3 { bicorner::libwrite::publish $d/a.lib "new lib\n" [list $d/a.misses "new miss\n"] }] code calls
    list $code $calls [file exists $d/a.lib] [bicorner::util::read_file $d/a.misses] \
        [string equal [lsort [glob -nocomplain -tails -directory $d *]] [list a.lib.tmp.[pid] a.misses]]
} -cleanup {
    file delete -force $d
} -result {1 3 0 {new miss
} 1}

# timing_words

set cell_dfsbp [dict create name case_dfsbp ff {args {IQ IQ_N} clocked_on CLK next_state D preset !SET_B} \
    pins {CLK {direction input} D {direction input} SET_B {direction input} Q {direction output function IQ}
          Q_N {direction output function IQ_N}} ports {CLK D SET_B Q Q_N}]
set cell_dlxtn [dict create name case_dlxtn latch {args {IQ IQ_N} enable !GATE_N data_in D} \
    pins {D {direction input} GATE_N {direction input} Q {direction output function IQ}} ports {D GATE_N Q}]
set cell_dlxtp [dict create name case_dlxtp latch {args {IQ IQ_N} enable G data_in D} \
    pins {D {direction input} G {direction input} Q {direction output function IQ}} ports {D G Q}]

test libwrite-words-1 {a clock arc of an ff clocked_on CLK: rising_edge non_unate} -body {
    bicorner::libwrite::timing_words $cell_dfrtp {kind clock from CLK to Q timing_type ""}
} -result {rising_edge non_unate}

test libwrite-words-2 {an async clear on active-low RESET_B to Q: clear positive_unate (RESET_B falls, Q falls)} -body {
    bicorner::libwrite::timing_words $cell_dfrtp {kind async from RESET_B to Q timing_type ""}
} -result {clear positive_unate}

test libwrite-words-3 {an async preset on active-low SET_B: to Q preset negative_unate, to Q_N preset positive_unate} -body {
    list [bicorner::libwrite::timing_words $cell_dfsbp {kind async from SET_B to Q timing_type ""}] \
        [bicorner::libwrite::timing_words $cell_dfsbp {kind async from SET_B to Q_N timing_type ""}]
} -result {{preset negative_unate} {preset positive_unate}}

test libwrite-words-4 {a latch data arc D->Q: combinational positive_unate} -body {
    bicorner::libwrite::timing_words $cell_dlxtn {kind data from D to Q timing_type ""}
} -result {combinational positive_unate}

test libwrite-words-5 {a latch enable arc on !GATE_N (opens as GATE_N falls): falling_edge non_unate} -body {
    bicorner::libwrite::timing_words $cell_dlxtn {kind enable from GATE_N to Q timing_type ""}
} -result {falling_edge non_unate}

test libwrite-words-6 {a latch enable arc on G (opens as G rises): rising_edge non_unate} -body {
    bicorner::libwrite::timing_words $cell_dlxtp {kind enable from G to Q timing_type ""}
} -result {rising_edge non_unate}

test libwrite-words-7 {an arc kind with no timing words fails naming it} -body {
    ::libwrite_test::message { bicorner::libwrite::timing_words $cell_dfrtp {kind scan from D to Q timing_type ""} }
} -result {no timing words for scan}

# table_map, closing_edge, edges_pwl

test bench-table-map-1 {table_map of a setup_hold arc: setup rise_constraint from polarity rise, hold rise_constraint from polarity fall (R4)} -body {
    set m [bicorner::constraint::table_map [dict create cell $cell_dfrtp] {kind setup_hold pin D id D}]
    set out {}
    foreach {ttype table pol end} $m { dict set out "$ttype $table" [list $pol $end] }
    lmap k {{setup rise_constraint} {setup fall_constraint} {hold rise_constraint} {hold fall_constraint}} {dict get $out $k}
} -result {{rise setup} {fall setup} {fall hold} {rise hold}}

test bench-table-map-2 {table_map of recovery_removal on RESET_B (released by a rising edge): rise_constraint tables} -body {
    bicorner::constraint::table_map [dict create cell $cell_dfrtp] {kind recovery_removal pin RESET_B id RESET_B}
} -result {recovery rise_constraint rise recovery removal rise_constraint rise removal}

test bench-closing-1 {closing_edge: ff clocked_on "CLK" is {CLK rise}, "!CLK" {CLK fall}} -body {
    list [bicorner::bench::closing_edge {name a ff {args {IQ IQ_N} clocked_on CLK}}] \
        [bicorner::bench::closing_edge {name b ff {args {IQ IQ_N} clocked_on !CLK}}]
} -result {{CLK rise} {CLK fall}}

test bench-closing-2 {closing_edge: latch enable "!GATE_N" is {GATE_N rise}, enable "G" {G fall}} -body {
    list [bicorner::bench::closing_edge $cell_dlxtn] [bicorner::bench::closing_edge $cell_dlxtp]
} -result {{GATE_N rise} {G fall}}

test bench-closing-3 {closing_edge of a clocked_on of two pins fails naming the cell} -body {
    ::libwrite_test::message { bicorner::bench::closing_edge {name case_gated ff {args {IQ IQ_N} clocked_on "CLK&EN"}} }
} -result {case_gated: cannot read a single closing edge from its function}

set pwl_ctx {vdd 1.8 header {slew_derate_from_library 1 slew_upper_threshold_pct_rise 80 slew_lower_threshold_pct_rise 20
    slew_upper_threshold_pct_fall 80 slew_lower_threshold_pct_fall 20}}

# A table transition of 0.6 ns between 20% and 80% with derate 1 is a full-swing ramp of
# 0.6 / 0.6 = 1 ns, centred on the 50% time: an edge at 1 ns runs from 0.5 ns to 1.5 ns.
test bench-pwl-1 {edges_pwl: a rising edge of transition 0.6 ns at 1 ns ramps 0 V to 1.8 V from 0.5 ns to 1.5 ns} -body {
    lmap x [bicorner::bench::edges_pwl $pwl_ctx 0 {{1e-9 0.6e-9}}] {format %.6g $x}
} -result {0 0 5e-10 0 1.5e-09 1.8}

test bench-pwl-2 {edges_pwl then pwl_text: a falling edge 1 ps clear of the rising one's ramp passes} -body {
    # rise ends at 1.5 ns; the fall at 2.001 ns starts at 1.501 ns
    bicorner::bench::pwl_text [bicorner::bench::edges_pwl $pwl_ctx 0 {{1e-9 0.6e-9} {2.001e-9 0.6e-9}}]
} -result {0.000000000000e+00 0 5.000000000000e-10 0 1.500000000000e-09 1.8 1.501000000000e-09 1.8 2.501000000000e-09 0}

test bench-pwl-3 {edges_pwl then pwl_text: two edges whose ramps overlap by 1 ps fail (R1)} -body {
    # rise ends at 1.5 ns; the fall at 1.999 ns starts at 1.499 ns
    ::libwrite_test::message { bicorner::bench::pwl_text [bicorner::bench::edges_pwl $pwl_ctx 0 {{1e-9 0.6e-9} {1.999e-9 0.6e-9}}] }
} -result {PWL times do not increase at point 3 (t=1.499000000000e-09)}

test bench-pwl-4 {edges_pwl then pwl_text: two edges 0.5 ns apart with 1 ns ramps fail} -body {
    string match {PWL times do not increase at point *} \
        [::libwrite_test::message { bicorner::bench::pwl_text [bicorner::bench::edges_pwl $pwl_ctx 1 {{1e-9 0.6e-9} {1.5e-9 0.6e-9}}] }]
} -result 1

cleanupTests
