# Tests of tcl/gates/paths.tcl: the comparison and its limit, the choice of cases from the spec's
# cells, the OpenSTA report parser, the load check, the SDC units, the ngspice decks,
# hand-calculated arrivals on made-up libraries, and the whole gate on the written library
# build/ci/lib/typical.lib (the release check runs it on build/release).
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
package require sha256

set cases [file join $::bicorner::root tests cases]
set small [file join $cases paths_small.lib]
set gatedlib [file join $cases paths_gated.lib]
set written [file join $::bicorner::root build ci lib typical.lib]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kitroot [file join $pdk sky130A]
set kitspice [file join $kitroot libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set tmp [file join [::tcltest::configure -tmpdir] paths.[pid]]
file delete -force $tmp
file mkdir $tmp
# The whole gate needs the written library; CI builds it before the tests run (make, then
# make check), so with CI=true a missing library fails the test instead of leaving it out.
testConstraint lib [expr {[file isfile $written]
    || ([info exists ::env(CI)] && $::env(CI) eq "true")}]

set chain [bicorner::paths::case chain]
set gated [bicorner::paths::case gated_clock]

proc near {a b tol} {
    return [expr {abs($a - $b) <= $tol}]
}

# the first line matching RE replaced by NEW ("" deletes it)
proc edit_line {text re new} {
    set out {}
    set done 0
    foreach line [split $text \n] {
        if {!$done && [regexp $re $line]} {
            set done 1
            if {$new ne ""} { lappend out $new }
            continue
        }
        lappend out $line
    }
    if {!$done} { error "edit_line: no line matches $re" }
    return [join $out \n]
}

proc drop_lines {text re} {
    return [join [lsearch -all -inline -not -regexp [split $text \n] $re] \n]
}

# the number from 1 of the first line matching RE, or 0
proc line_no {text re} {
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp $re $line]} { return $n }
    }
    return 0
}

# TEXT without its lines FROM to TO, numbered from 1, both left out
proc cut_lines {text from to} {
    set lines [split $text \n]
    return [join [concat [lrange $lines 0 $from-2] [lrange $lines $to end]] \n]
}

# OpenSTA 3.1's log of the gate's sta.tcl on tests/cases/paths_small.lib (made-up tables).
set small_log {BC report=rise
Startpoint: ff1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: ff2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000   clock clk (rise edge)
                           0.000000    0.000000   clock network delay (propagated)
               0.100000    0.000000    0.000000 ^ ff1/CLK (sky130_fd_sc_hd__dfrtp_2)
   0.006000    0.060000    0.280000    0.280000 ^ ff1/Q (sky130_fd_sc_hd__dfrtp_2)
               0.060000    0.000000    0.280000 ^ lat1/D (sky130_fd_sc_hd__dlxtn_1)
   0.002000    0.050000    0.346000    0.626000 ^ lat1/Q (sky130_fd_sc_hd__dlxtn_1)
               0.050000    0.000000    0.626000 ^ lat2/D (sky130_fd_sc_hd__dlxtn_1)
   0.016600    0.050000    0.457800    1.083800 ^ lat2/Q (sky130_fd_sc_hd__dlxtn_1)
               0.050000    0.000000    1.083800 ^ ff2/D (sky130_fd_sc_hd__dfrtp_2)
                                       1.083800   data arrival time

                          10.000000   10.000000   clock clk (rise edge)
                           0.000000   10.000000   clock network delay (propagated)
                           0.000000   10.000000   clock reconvergence pessimism
                                      10.000000 ^ ff2/CLK (sky130_fd_sc_hd__dfrtp_2)
                          -0.100000    9.900001   library setup time
                                       9.900001   data required time
---------------------------------------------------------------------------------------
                                       9.900001   data required time
                                      -1.083800   data arrival time
---------------------------------------------------------------------------------------
                                       8.816200   slack (MET)


BC report=fall
Startpoint: ff1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: ff2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000   clock clk (rise edge)
                           0.000000    0.000000   clock network delay (propagated)
               0.100000    0.000000    0.000000 ^ ff1/CLK (sky130_fd_sc_hd__dfrtp_2)
   0.005000    0.040000    0.310000    0.310000 v ff1/Q (sky130_fd_sc_hd__dfrtp_2)
               0.040000    0.000000    0.310000 v lat1/D (sky130_fd_sc_hd__dlxtn_1)
   0.001000    0.050000    0.288000    0.598000 v lat1/Q (sky130_fd_sc_hd__dlxtn_1)
               0.050000    0.000000    0.598000 v lat2/D (sky130_fd_sc_hd__dlxtn_1)
   0.016400    0.050000    0.416200    1.014200 v lat2/Q (sky130_fd_sc_hd__dlxtn_1)
               0.050000    0.000000    1.014200 v ff2/D (sky130_fd_sc_hd__dfrtp_2)
                                       1.014200   data arrival time

                          10.000000   10.000000   clock clk (rise edge)
                           0.000000   10.000000   clock network delay (propagated)
                           0.000000   10.000000   clock reconvergence pessimism
                                      10.000000 ^ ff2/CLK (sky130_fd_sc_hd__dfrtp_2)
                          -0.100000    9.900001   library setup time
                                       9.900001   data required time
---------------------------------------------------------------------------------------
                                       9.900001   data required time
                                      -1.014200   data arrival time
---------------------------------------------------------------------------------------
                                       8.885800   slack (MET)


BC end
}

# The arrivals (ns) of the chain on paths_small.lib worked out from its linear tables
# (d = a + b s + c C at input slew s, load C = set_load + pin caps): ff1/Q rise 0.20 + 0.2*0.1
# + 10*(0.004 + 0.002) = 0.28; lat1/Q rise 0.28 + 0.30 + 0.5*0.06 + 8*0.002 = 0.626; lat2/Q
# rise 0.626 + 0.30 + 0.5*0.05 + 8*(0.015 + 0.0016) = 1.0838. Falls: 0.24 + 0.02 + 10*0.005 =
# 0.31; 0.31 + 0.26 + 0.5*0.04 + 8*0.001 = 0.598; 0.598 + 0.26 + 0.5*0.05 + 8*0.0164 = 1.0142.
# OpenSTA takes the slew at a latch's Q from its GATE_N->Q arc (0.05 ns in this library), not
# from D->Q (annotateDelaySlew in its dcalc/GraphDelayCalc.cc merges no latch D->Q slew), hence
# s = 0.05 at lat2.
set small_arrivals {
    {ff1/Q rise} 0.28 {ff1/Q fall} 0.31 {lat1/Q rise} 0.626 {lat1/Q fall} 0.598
    {lat2/Q rise} 1.0838 {lat2/Q fall} 1.0142 {ff2/D rise} 1.0838 {ff2/D fall} 1.0142
}

# dict {"STAGE EDGE" arrival} of sta_rows on the parsed log TEXT
proc times {text {transition 0.1} {case ""}} {
    if {$case eq ""} { set case $::chain }
    set rows [bicorner::paths::sta_rows $case [bicorner::paths::parse_sta $text sta.log] sta.log $transition]
    set out {}
    dict for {k r} $rows { dict set out $k [dict get $r arrival] }
    return $out
}

# 1 when GOT {KEY number} holds the keys of WANT in order, each within TOL
proc same_numbers {got want tol} {
    if {[dict keys $got] ne [dict keys $want]} { return 0 }
    dict for {k v} $want {
        if {![near [dict get $got $k] $v $tol]} { return 0 }
    }
    return 1
}

# OpenSTA 3.1's log of the gate's sta.tcl for the gated clock case on
# tests/cases/paths_gated.lib (made-up bilinear tables).
set gated_log [bicorner::util::read_file [file join $cases paths_gated_sta.txt]]

# The arrivals (ns) of the gated clock case on paths_gated.lib, worked out from its tables at
# input slew s and load C (set_load plus the pin caps of the edge). GCLK rise: s = 0.1, C =
# 0.006 + 0.0025 + 0.0019 = 0.0104. Bilinear between index_1 (0.02, 0.18) and index_2 (0.0005,
# 0.0205) at u = (0.1 - 0.02)/0.16 = 0.5, v = (0.0104 - 0.0005)/0.02 = 0.495, the weights of
# the corners (s1,C1) (s1,C2) (s2,C1) (s2,C2) are 0.2525, 0.2475, 0.2525, 0.2475:
#   cell_rise       0.2525 (0.1092 + 0.1508) + 0.2475 (0.2772 + 0.3828) = 0.229
#   rise_transition 0.2525 (0.024 + 0.04) + 0.2475 (0.104 + 0.12) = 0.0716
# fsb/Q_N rise: s = 0.0716 (GCLK's slew at fsb/CLK), C = 0.015, u = 0.3225, v = 0.725,
# weights 0.1863125, 0.4911875, 0.0886875, 0.2338125 on the CLK->Q_N cell_rise corners
# 0.36956, 0.59196, 0.40204, 0.64364: 0.545764. Arrival 0.229 + 0.545764 = 0.774764; with
# cell_fall's corners (a swapped edge) it would be 0.804764.
# The same sums from the library's formulas: GCLK fall 0.16 + 0.3*0.1 + 6*0.0100 +
# 10*0.1*0.0100 = 0.26 from the clock's fall; sff/Q rise 0.229 + 0.28 + 0.2*0.0716 + 9*0.0065
# + 5*0.0716*0.0065 = 0.584147, fall 0.229 + 0.32 + 0.01432 + 7*0.0062 + 5*0.0716*0.0062 =
# 0.6089396; fsb/Q rise 0.229 + 0.30 + 0.25*0.0716 + 10*0.006 + 4*0.0716*0.006 = 0.6086184,
# fall 0.229 + 0.34 + 0.0179 + 8*0.006 + 0.0017184 = 0.6366184; fsb/Q_N fall 0.229 + 0.42 +
# 0.01432 + 9*0.015 + 6*0.0716*0.015 = 0.804764.
set gated_arrivals {
    {cg/GCLK rise} 0.229 {cg/GCLK fall} 0.26 {sff/Q rise} 0.584147 {sff/Q fall} 0.6089396
    {fsb/D rise} 0.584147 {fsb/D fall} 0.6089396 {fsb/Q rise} 0.6086184 {fsb/Q fall} 0.6366184
    {fsb/Q_N rise} 0.774764 {fsb/Q_N fall} 0.804764
}

proc gated_fails {text} {
    fails {times $text 0.1 $::gated}
}

# TABLE as liberty::table gives it; a point outside the index fails
proc bilinear {table x1 x2} {
    set i1 [dict get $table index_1]
    set i2 [dict get $table index_2]
    set v [dict get $table values]
    foreach x [list $x1 $x2] ix [list $i1 $i2] name {index_1 index_2} {
        if {$x < [lindex $ix 0] || $x > [lindex $ix end]} { error "bilinear: $x outside $name $ix" }
    }
    for {set a 0} {$a < [llength $i1] - 2 && $x1 > [lindex $i1 $a+1]} {incr a} {}
    for {set b 0} {$b < [llength $i2] - 2 && $x2 > [lindex $i2 $b+1]} {incr b} {}
    set u [expr {($x1 - [lindex $i1 $a]) / double([lindex $i1 $a+1] - [lindex $i1 $a])}]
    set w [expr {($x2 - [lindex $i2 $b]) / double([lindex $i2 $b+1] - [lindex $i2 $b])}]
    set v00 [lindex $v $a $b]
    set v01 [lindex $v $a $b+1]
    set v10 [lindex $v $a+1 $b]
    set v11 [lindex $v $a+1 $b+1]
    return [expr {(1 - $u) * (1 - $w) * $v00 + (1 - $u) * $w * $v01 + $u * (1 - $w) * $v10 + $u * $w * $v11}]
}

# QUANTITY (cell_rise, rise_transition, ...) of the timing group of CELL's pin PIN related to
# RELATED
proc lib_table {tree cell pin related quantity} {
    set c [lindex [bicorner::liberty::find $tree cell $cell] 0]
    set p [lindex [bicorner::liberty::find $c pin $pin] 0]
    set arcs {}
    foreach t [bicorner::liberty::find $p timing] {
        if {[bicorner::liberty::attr $t related_pin] eq $related} { lappend arcs $t }
    }
    if {[llength $arcs] != 1} { error "lib_table: $cell $pin has [llength $arcs] timing groups from $related" }
    set g [lindex [bicorner::liberty::find [lindex $arcs 0] $quantity] 0]
    set t [bicorner::liberty::table $g]
    # a table without its own index takes its lu_table_template's
    set tmpl [lindex [bicorner::liberty::find $tree lu_table_template [lindex $g 2 0]] 0]
    foreach k {index_1 index_2} {
        if {![llength [dict get $t $k]]} {
            dict set t $k [concat {*}[bicorner::liberty::numbers $tmpl $k]]
        }
    }
    return $t
}

# The hand sum (ns) of the table lookups on the gated case's path to fsb/Q_N EDGE: dlclkp_4
# CLK->GCLK cell_rise at the clock's 0.1 ns and GCLK's rising load, then dfsbp_1 CLK->Q_N
# cell_EDGE at GCLK's rise_transition and 0.015 pF.
proc qn_sum {tree libpath edge} {
    set g [expr {0.006 + [bicorner::paths::pin_cap $tree $libpath sky130_fd_sc_hd__sdfrtp_1 CLK rise]
        + [bicorner::paths::pin_cap $tree $libpath sky130_fd_sc_hd__dfsbp_1 CLK rise]}]
    set d1 [bilinear [lib_table $tree sky130_fd_sc_hd__dlclkp_4 GCLK CLK cell_rise] 0.1 $g]
    set s1 [bilinear [lib_table $tree sky130_fd_sc_hd__dlclkp_4 GCLK CLK rise_transition] 0.1 $g]
    set d2 [bilinear [lib_table $tree sky130_fd_sc_hd__dfsbp_1 Q_N CLK cell_$edge] $s1 0.015]
    return [expr {$d1 + $d2}]
}

# compare: the 10% limit

test paths-compare-1 {compare: an error of exactly 10% passes} -body {
    set c [bicorner::paths::compare {{lat1/Q rise} 1.1e-9} {{lat1/Q rise} 1.0e-9} 0.10]
    list [dict get $c pass] [dict get $c worst] [format %.6f [dict get $c error]]
} -result {1 {lat1/Q rise} 0.100000}

test paths-compare-2 {compare: 10.01% fails} -body {
    set c [bicorner::paths::compare {{lat1/Q rise} 1.1001e-9} {{lat1/Q rise} 1.0e-9} 0.10]
    list [dict get $c pass] [dict get $c worst] [format %.4f [dict get $c error]]
} -result {0 {lat1/Q rise} 0.1001}

test paths-compare-3 {compare: OpenSTA below ngspice: -10% passes, -10.01% fails} -body {
    set a [bicorner::paths::compare {{ff1/Q fall} 0.9e-9} {{ff1/Q fall} 1.0e-9} 0.10]
    set b [bicorner::paths::compare {{ff1/Q fall} 0.8999e-9} {{ff1/Q fall} 1.0e-9} 0.10]
    list [dict get $a pass] [dict get $b pass]
} -result {1 0}

test paths-compare-4 {compare: the worst of unequal errors, 8% after 5%} -body {
    set c [bicorner::paths::compare {{ff1/Q rise} 1.05e-9 {lat2/Q fall} 0.92e-9} \
        {{ff1/Q rise} 1.0e-9 {lat2/Q fall} 1.0e-9} 0.10]
    list [dict get $c worst] [format %.4f [dict get $c error]] [dict get $c pass]
} -result {{lat2/Q fall} 0.0800 1}

test paths-compare-5 {compare: the worst of unequal errors, 8% before 5%} -body {
    set c [bicorner::paths::compare {{lat2/Q fall} 0.92e-9 {ff1/Q rise} 1.05e-9} \
        {{lat2/Q fall} 1.0e-9 {ff1/Q rise} 1.0e-9} 0.10]
    list [dict get $c worst] [format %.4f [dict get $c error]] [dict get $c pass]
} -result {{lat2/Q fall} 0.0800 1}

test paths-compare-6 {compare: error is relative to ngspice, not to OpenSTA} -body {
    # |2 - 1| / 1 = 100%, not |2 - 1| / 2 = 50%
    set c [bicorner::paths::compare {{ff1/Q rise} 2e-10} {{ff1/Q rise} 1e-10} 0.6]
    list [format %.3f [dict get $c error]] [dict get $c pass]
} -result {1.000 0}

test paths-compare-7 {compare: a stage without an OpenSTA arrival fails naming it} -body {
    fails {bicorner::paths::compare {{ff1/Q rise} 1e-10} {{ff1/Q rise} 1e-10 {lat1/Q rise} 2e-10} 0.1}
} -result {no STA arrival for lat1/Q rise}

test paths-compare-8 {compare: an OpenSTA arrival without ngspice's fails naming it} -body {
    fails {bicorner::paths::compare {{ff1/Q rise} 1e-10 {ff2/D fall} 2e-10} {{ff1/Q rise} 1e-10} 0.1}
} -result {no ngspice arrival for ff2/D fall (OpenSTA gives 2e-10)}

test paths-compare-9 {compare: a garbled OpenSTA number fails naming the item} -body {
    fails {bicorner::paths::compare {{ff1/Q rise} 0.3x} {{ff1/Q rise} 1e-10} 0.1}
} -result {STA arrival of ff1/Q rise is not a number: "0.3x"}

test paths-compare-10 {compare: an ngspice arrival of 0 fails (no division by it)} -body {
    fails {bicorner::paths::compare {{ff1/Q rise} 1e-10} {{ff1/Q rise} 0} 0.1}
} -result {ngspice arrival of ff1/Q rise is not a number > 0: "0"}

test paths-compare-11 {compare: a limit that is no number fails} -body {
    fails {bicorner::paths::compare {{ff1/Q rise} 1e-10} {{ff1/Q rise} 1e-10} ten}
} -result {limit "ten" is not a number >= 0}

test paths-compare-12 {compare: nothing to compare fails} -body {
    fails {bicorner::paths::compare {} {} 0.1}
} -result {no ngspice arrival to compare}

test paths-compare-13 {compare: gated clock keys, OpenSTA 10.01% above and below ngspice both fail} -body {
    set a [bicorner::paths::compare {{cg/GCLK fall} 1.1001e-10} {{cg/GCLK fall} 1.0e-10} 0.10]
    set b [bicorner::paths::compare {{fsb/Q_N rise} 0.8999e-9} {{fsb/Q_N rise} 1.0e-9} 0.10]
    list [dict get $a pass] [dict get $b pass] [format %.4f [dict get $a error]] [format %.4f [dict get $b error]]
} -result {0 0 0.1001 0.1001}

test paths-compare-14 {compare: gated clock keys, 9.99% above and below both pass} -body {
    set a [bicorner::paths::compare {{cg/GCLK fall} 1.0999e-10} {{cg/GCLK fall} 1.0e-10} 0.10]
    set b [bicorner::paths::compare {{fsb/Q_N rise} 0.9001e-9} {{fsb/Q_N rise} 1.0e-9} 0.10]
    list [dict get $a pass] [dict get $b pass]
} -result {1 1}

test paths-compare-15 {compare: the worst of a case's items, 10.01% after 9.99%, then before it} -body {
    set spice {{cg/GCLK rise} 1e-10 {fsb/Q fall} 4e-10}
    set a [bicorner::paths::compare {{cg/GCLK rise} 1.0999e-10 {fsb/Q fall} 4.4004e-10} $spice 0.10]
    set b [bicorner::paths::compare {{cg/GCLK rise} 1.1001e-10 {fsb/Q fall} 4.3996e-10} $spice 0.10]
    list [dict get $a worst] [dict get $a pass] [dict get $b worst] [dict get $b pass]
} -result {{fsb/Q fall} 0 {cg/GCLK rise} 0}

# select: the cases the spec's cells allow

set cispec [bicorner::spec::read [file join $::bicorner::root spec ci.spec]]
set relspec [bicorner::spec::read [file join $::bicorner::root spec release.spec]]

test paths-select-1 {select: the CI spec (dfrtp_2, dlxtn_1) runs the chain alone and says why the gated clock is not run} -body {
    set s [bicorner::paths::select [dict keys [dict get $cispec cells]] ci.spec]
    list [dict get $s run] [dict get $s skipped]
} -result {chain {gated_clock {the spec holds no sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__sdfrtp_1, sky130_fd_sc_hd__dfsbp_1}}}

test paths-select-2 {select: the release spec (six cells) runs both cases} -body {
    set s [bicorner::paths::select [dict keys [dict get $relspec cells]] release.spec]
    list [dict get $s run] [dict get $s skipped]
} -result {{chain gated_clock} {}}

test paths-select-3 {select: the release spec without dlclkp_4 leaves the gated clock out, naming that cell} -body {
    set cells [lsearch -all -inline -not -exact [dict keys [dict get $relspec cells]] sky130_fd_sc_hd__dlclkp_4]
    set s [bicorner::paths::select $cells nogate.spec]
    list [dict get $s run] [dict get $s skipped]
} -result {chain {gated_clock {the spec holds no sky130_fd_sc_hd__dlclkp_4}}}

test paths-select-4 {select: the gated clock's cells without dlxtn_1 run the gated clock alone} -body {
    set s [bicorner::paths::select {sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__sdfrtp_1 sky130_fd_sc_hd__dfsbp_1} four.spec]
    list [dict get $s run] [dict get $s skipped]
} -result {gated_clock {chain {the spec holds no sky130_fd_sc_hd__dlxtn_1}}}

test paths-select-5 {select: a spec holding the cells of no case fails naming it and each case's cells} -body {
    fails {bicorner::paths::select {sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dfrtp_2} one.spec}
} -result {one.spec: the spec holds the cells of no case of the gate (chain needs sky130_fd_sc_hd__dfrtp_2, sky130_fd_sc_hd__dlxtn_1; gated clock needs sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__sdfrtp_1, sky130_fd_sc_hd__dfsbp_1)}

test paths-select-6 {run: a spec holding no case fails before OpenSTA or ngspice runs} -body {
    set s [dict replace $cispec cells [dict create sky130_fd_sc_hd__edfxtp_1 {}] file one.spec]
    fails {bicorner::paths::run $s $written $tmp/nocase}
} -match glob -result {one.spec: the spec holds the cells of no case of the gate (*)}

test paths-report-1 {report_text: a case not run has its own section with the reason} -body {
    set item [dict create sta 2.4e-10 spice 2.41e-10 error 0.0041 clock rise sta_slew 4e-11 spice_slew 4e-11 cap 5e-15]
    set items {}
    foreach {stage net} [dict get $chain stages] {
        foreach e {rise fall} { dict set items [list $stage $e] $item }
    }
    set r [dict create library /l/typical.lib pass 1 limit 0.10 sta_version 3.1.0 ngspice ngspice-45 \
        wire_load none report /r/report.txt skipped {gated_clock {the spec holds no sky130_fd_sc_hd__dlclkp_4}} \
        cases [dict create chain [dict create title chain items $items worst {ff1/Q rise} error 0.0041 \
            pass 1 sta_log /r/sta.log deck /r/deck.sp log /r/ngspice.log cache_key k warnings {}]]]
    set text [bicorner::paths::report_text $r]
    list [regexp -line {^# cases run: chain; not run: gated clock$} $text] \
        [regexp -line {^case gated clock: not run, the spec holds no sky130_fd_sc_hd__dlclkp_4$} $text] \
        [regexp -line {^worst ff1/Q rise 0.41% \(limit 10%\): pass$} $text] \
        [regexp -line {^paths gate: pass \(1 case\(s\) run, 1 not run\)$} $text] \
        [regexp -all -line {^ff1/Q +(rise|fall) +rise } $text]
} -result {1 1 1 1 2}

# parse_sta and sta_rows on OpenSTA's report

test paths-parse-1 {parse_sta: the Time column of each stage, rise and fall (hand calculation)} -body {
    same_numbers [times $small_log] $small_arrivals 1e-9
} -result 1

test paths-parse-2 {parse_sta: the load and slew columns of a driving stage} -body {
    set r [dict get [bicorner::paths::parse_sta $small_log sta.log] reports fall rows]
    set q [lindex [lsearch -all -inline -index 1 $r lat2/Q] 0]
    list [dict get $q cap] [dict get $q slew] [dict get $q delay] [dict get $q edge] [dict get $q line]
} -result {0.016400 0.050000 0.416200 fall 48}

test paths-parse-3 {parse_sta: a stage absent from the report fails naming the line where the times stop adding up} -body {
    fails {times [drop_lines $small_log { lat1/Q }]}
} -result {sta.log:14: report rise: time 0.626000 at lat2/D is not 0.280000 at lat1/D plus the delay "0.000000"}

test paths-parse-3b {sta_rows: a stage of the case that no report holds fails naming it} -body {
    set c [dict replace $chain stages [concat [dict get $chain stages] {ff2/Q q}]]
    fails {times $small_log 0.1 $c}
} -result {sta.log: OpenSTA reports give no rise arrival at ff2/Q}

test paths-parse-4 {parse_sta: a garbled path row (a number under no column) fails naming the line} -body {
    set text [edit_line $small_log { lat1/Q } \
        "   0.002000    0.050000   0.346000    0.626000 ^ lat1/Q (sky130_fd_sc_hd__dlxtn_1)"]
    fails {times $text}
} -result {sta.log:14: not a path row: "0.002000    0.050000   0.346000    0.626000 ^ lat1/Q (sky130_fd_sc_hd__dlxtn_1)"}

test paths-parse-5 {parse_sta: a row with an unknown description fails naming the line} -body {
    set text [edit_line $small_log {library setup time} \
        "                          -0.100000    9.900001   library sethold time"]
    fails {times $text}
} -result {sta.log:24: unknown path row "library sethold time"}

test paths-parse-6 {parse_sta: a line outside every pattern of the header fails naming it} -body {
    set text [edit_line $small_log {^Path Type: max} "Path Type max"]
    fails {times $text}
} -result {sta.log:5: not a report header line: "Path Type max"}

test paths-parse-7 {parse_sta: a missing report section fails} -body {
    set at [line_no $small_log {^BC report=fall}]
    set end [line_no $small_log {^BC end}]
    set lines [split $small_log \n]
    set text [join [concat [lrange $lines 0 $at-2] [lrange $lines $end-1 end]] \n]
    fails {times $text}
} -result {sta.log: no report fall (no `BC report=fall` line)}

test paths-parse-8 {parse_sta: a log cut short (no BC end) fails} -body {
    fails {times [drop_lines $small_log {^BC end}]}
} -result {sta.log: no `BC end` line: the OpenSTA script did not finish}

test paths-parse-9 {parse_sta: a report cut before its slack fails naming where it ends} -body {
    set lines [split $small_log \n]
    set at [line_no $small_log {^BC report=fall}]
    fails {times [join [concat [lrange $lines 0 20] [lrange $lines $at-1 end]] \n]}
} -result {sta.log:22: report rise ends before its slack line}

test paths-parse-10 {parse_sta: "No paths found." fails} -body {
    set text [string map [list "Path Group: clk\nPath Type: max" "No paths found."] $small_log]
    fails {times $text}
} -result {sta.log:4: report rise finds no path}

test paths-parse-11 {parse_sta: an Error line fails naming it} -body {
    fails {times "Error: chain.v line 3, syntax error\n$small_log"}
} -result {sta.log:1: Error: chain.v line 3, syntax error}

test paths-parse-12 {parse_sta: a Warning line is kept, and the numbers still read} -body {
    set p [bicorner::paths::parse_sta "Warning: x.lib line 4, attribute foo ignored.\n$small_log" sta.log]
    dict get $p warnings
} -result {{sta.log:1: Warning: x.lib line 4, attribute foo ignored.}}

test paths-parse-13 {parse_sta: text after BC end fails} -body {
    fails {times "${small_log}Segmentation fault\n"}
} -match glob -result {sta.log:*: a line after `BC end`: "Segmentation fault"}

test paths-rows-1 {sta_rows: a launching CLK slew other than the set input transition fails} -body {
    fails {times $small_log 0.2}
} -result {sta.log:11: report rise: ff1/CLK is not a rise at time 0 with slew 0.2 (the clock's input transition)}

test paths-rows-2 {sta_rows: a path ending anywhere but ff2 fails} -body {
    set text [string map [list "Endpoint: ff2 (" "Endpoint: lat1 ("] $small_log]
    fails {times $text}
} -result {sta.log:1: report rise runs from ff1 to lat1, not from ff1 to ff2}

test paths-rows-3 {sta_rows: two reports disagreeing on one stage's arrival fails} -body {
    set text [string map [list "v lat2/D (" "^ lat2/D ("] $small_log]
    fails {times $text}
} -result {sta.log:47: OpenSTA gives lat2/D rise two arrivals: 0.626000 from the clock's rise (line 15) and 0.598000 from its rise (line 47)}

test paths-rows-4 {sta_rows: a row whose time is not the previous time plus its delay fails naming the line} -body {
    set text [edit_line $small_log { lat1/Q } \
        "   0.002000    0.050000    0.346000    0.726000 ^ lat1/Q (sky130_fd_sc_hd__dlxtn_1)"]
    fails {times $text}
} -result {sta.log:14: report rise: time 0.726000 at lat1/Q is not 0.280000 at lat1/D plus the delay "0.346000"}

# parse_sta and sta_rows on the gated clock case's report

test paths-gparse-1 {sta_rows: every stage and edge of the gated clock case from its log (hand calculation)} -body {
    same_numbers [times $gated_log 0.1 $gated] $gated_arrivals 1e-6
} -result 1

test paths-gparse-2 {sta_rows: GCLK's fall is timed from the clock's fall, every other item from its rise} -body {
    set rows [bicorner::paths::sta_rows $gated [bicorner::paths::parse_sta $gated_log sta.log] sta.log 0.1]
    lmap k [dict keys $rows] {string cat [join $k] " " [dict get $rows $k clock]}
} -result {{cg/GCLK rise rise} {cg/GCLK fall fall} {sff/Q rise rise} {sff/Q fall rise} {fsb/D rise rise} {fsb/D fall rise} {fsb/Q rise rise} {fsb/Q fall rise} {fsb/Q_N rise rise} {fsb/Q_N fall rise}}

test paths-gparse-3 {sta_rows: a missing report_path section fails naming the log and where the sections end} -body {
    gated_fails [cut_lines $gated_log 95 104]
} -result {sta.log: no report_path fsb/Q fall: no `BC path=fsb/Q fall` line before `BC end` at line 115}

test paths-gparse-4 {parse_sta: a report_path section that printed nothing fails naming its line and where it ends} -body {
    gated_fails [cut_lines $gated_log 96 104]
} -result {sta.log:96: report_path fsb/Q fall (line 95) ends without a path}

test paths-gparse-5 {parse_sta: a report_path section with its header and no row fails} -body {
    gated_fails [cut_lines $gated_log 98 104]
} -result {sta.log:98: report_path fsb/Q fall (line 95) ends without a path}

test paths-gparse-6 {parse_sta: a garbled row of a report_path section fails naming the line} -body {
    gated_fails [edit_line $gated_log {v fsb/Q \(} \
        "   0.006000    0.051580    0.407618  0.636618 v fsb/Q (sky130_fd_sc_hd__dfsbp_1)"]
} -result {sta.log:104: not a path row: "0.006000    0.051580    0.407618  0.636618 v fsb/Q (sky130_fd_sc_hd__dfsbp_1)"}

test paths-gparse-7 {parse_sta: a garbled column header of a report_path section fails naming the line} -body {
    set lines [split $gated_log \n]
    lset lines 95 "        Cap        Slew       Delay        Tim   Description"
    gated_fails [join $lines \n]
} -result {sta.log:96: not a report header line: "Cap        Slew       Delay        Tim   Description"}

test paths-gparse-8 {sta_rows: a flop's path that does not pass the clock gate fails naming the section} -body {
    set lines [split $gated_log \n]
    gated_fails [join [lreplace $lines 101 101] \n]
} -result {sta.log:95: report_path fsb/Q fall does not pass cg/GCLK (rise) after cg/CLK}

test paths-gparse-9 {sta_rows: a Q arrival without the clock gate's delay fails naming the line} -body {
    gated_fails [edit_line $gated_log {v fsb/Q \(} \
        "   0.006000    0.051580    0.407618    0.407618 v fsb/Q (sky130_fd_sc_hd__dfsbp_1)"]
} -result {sta.log:104: report_path fsb/Q fall: time 0.407618 at fsb/Q is not 0.229000 at fsb/CLK plus the delay "0.407618"}

test paths-gparse-10 {sta_rows: a report_path section that ends at another pin fails naming the line} -body {
    set lines [split $gated_log \n]
    gated_fails [join [lreplace $lines 103 103] \n]
} -result {sta.log:103: report_path fsb/Q fall ends at fsb/CLK rise, not at fsb/Q fall}

test paths-gparse-11 {sta_rows: GCLK's fall launched by the clock's rise at 5 ns fails naming the line} -body {
    gated_fails [string map {{clock clk (fall edge)} {clock clk (rise edge)}} $gated_log]
} -result {sta.log:82: report_path cg/GCLK fall: clk is not a rise at time 5 with slew 0.1 (the clock's input transition)}

test paths-gparse-12 {sta_rows: a clock slew other than the input transition in the report_checks path fails} -body {
    fails {times $gated_log 0.2 $gated}
} -result {sta.log:11: report rise: clk is not a rise at time 0 with slew 0.2 (the clock's input transition)}

test paths-gparse-13 {sta_rows: a section the case does not ask for fails naming its line} -body {
    set text [string map [list "BC path=cg/GCLK rise" "BC path=sff/CLK rise"] $gated_log]
    gated_fails $text
} -result {sta.log:69: report sff/CLK rise is not one of the case gated clock}

test paths-gparse-14 {sta_rows: the chain's case does not take the gated clock's log} -body {
    fails {times $gated_log}
} -result {sta.log:69: report cg/GCLK rise is not one of the case chain}

# check_loads: no wire load

set smalltree [bicorner::liberty::read_file $small]
set smallhead [bicorner::kit::header $smalltree $small]
set smallrows [bicorner::paths::sta_rows $chain [bicorner::paths::parse_sta $small_log sta.log] sta.log 0.1]

# check_loads on the small rows with lat2/Q rise's load moved by DC pF
proc loads_with {dc} {
    set rows $::smallrows
    dict set rows {lat2/Q rise} cap [expr {[dict get $rows {lat2/Q rise} cap] + $dc}]
    fails {bicorner::paths::check_loads $::chain $rows $::smalltree $::small $::smallhead sta.log}
}

test paths-loads-1 {check_loads: each reported load is the pin caps plus set_load} -body {
    loads_with 0
} -result {}

test paths-loads-2 {check_loads: 0.9e-6 pF above the sum (under one printed digit) passes} -body {
    loads_with 0.9e-6
} -result {}

test paths-loads-3 {check_loads: 1.1e-6 pF above the sum (a wire load) fails naming the stage} -body {
    loads_with 1.1e-6
} -result {sta.log:16: OpenSTA load at lat2/Q rise is "0.0166011", not the pin caps plus set_load of n3, 0.016600: a wire load adds capacitance}

test paths-loads-4 {check_loads: a load 1.1e-6 pF below the sum fails too} -body {
    string match {*lat2/Q rise*a wire load adds capacitance} [loads_with -1.1e-6]
} -result 1

test paths-loads-5 {net_load: set_load plus the rise and the fall capacitance of the loads} -body {
    lmap {net e} {n3 rise n3 fall n2 rise} {
        format %.6g [bicorner::paths::net_load $chain $smalltree $small $smallhead $net $e]
    }
} -result {0.0166 0.0164 0.002}

test paths-loads-6 {has_wire_load: the made-up library has none} -body {
    bicorner::paths::has_wire_load $smalltree
} -result 0

# SDC, Verilog and the OpenSTA run on the made-up library

test paths-sdc-1 {sdc: ns and pF} -body {
    lrange [split [bicorner::paths::sdc $chain $smallhead] \n] 1 end-1
} -result {{create_clock -name clk -period 10 [get_ports clk]} {set_propagated_clock [get_clocks clk]} {set_input_transition 0.1 [get_ports clk]} {set_case_analysis 1 [get_ports rst_n]} {set_case_analysis 0 [get_ports gn]} {set_load 0.004 [get_nets n1]} {set_load 0.015 [get_nets n3]}}

test paths-sdc-2 {sdc: a library in ps and fF gets 100 ps and 4 fF} -body {
    set h [dict merge $smallhead {time_scale 1e-12 cap_scale 1e-15}]
    lsearch -all -inline -regexp [split [bicorner::paths::sdc $chain $h] \n] {set_input_transition|set_load|create_clock}
} -result {{create_clock -name clk -period 10000 [get_ports clk]} {set_input_transition 100 [get_ports clk]} {set_load 4 [get_nets n1]} {set_load 15 [get_nets n3]}}

test paths-verilog-1 {verilog: the chain's ports, wires and instances} -body {
    lrange [split [bicorner::paths::verilog $chain] \n] 1 end-1
} -result {{module paths_chain (clk, d, rst_n, gn, q);} {  input clk, d, rst_n, gn;} {  output q;} {  wire n1, n2, n3;} {  sky130_fd_sc_hd__dfrtp_2 ff1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(n1));} {  sky130_fd_sc_hd__dlxtn_1 lat1 (.D(n1), .GATE_N(gn), .Q(n2));} {  sky130_fd_sc_hd__dlxtn_1 lat2 (.D(n2), .GATE_N(gn), .Q(n3));} {  sky130_fd_sc_hd__dfrtp_2 ff2 (.CLK(clk), .D(n3), .RESET_B(rst_n), .Q(q));} endmodule}

test paths-sta-1 {sta_side: OpenSTA on the made-up library gives the hand-calculated arrivals} -body {
    set s [bicorner::paths::sta_side $chain $small $tmp/small]
    set got {}
    dict for {k r} [dict get $s rows] { dict set got $k [dict get $r time] }
    list [same_numbers $got $small_arrivals 1e-6] [dict get $s warnings]
} -result {1 {}}

test paths-sta-2 {sta_side: a library that does not exist fails naming it} -body {
    fails {bicorner::paths::sta_side $chain $tmp/none.lib $tmp/none}
} -result "$tmp/none.lib: the library does not exist"

test paths-sta-3 {sta_side: a library without the chain's cells fails naming the cell} -body {
    bicorner::util::write_file $tmp/nocell.lib [string map {sky130_fd_sc_hd__dlxtn_1 other_latch} [bicorner::util::read_file $small]]\n
    fails {bicorner::paths::sta_side $chain $tmp/nocell.lib $tmp/nocell}
} -result "$tmp/nocell.lib: 0 cell group(s) sky130_fd_sc_hd__dlxtn_1, not one"

# the ngspice deck

test paths-deck-1 {deck_text: instances in the kit's port order, DC ties, loads} -body {
    set d [bicorner::paths::deck_text $chain $kitroot $kitspice $smallhead]
    lsearch -all -inline -regexp [split $d \n] {^(X|Vrst_n|Vgn|cload_)}
} -result {{Xff1 clk d rst_n VGND VNB VPB VPWR n1 sky130_fd_sc_hd__dfrtp_2} {Xlat1 n1 gn VGND VNB VPB VPWR n2 sky130_fd_sc_hd__dlxtn_1} {Xlat2 n2 gn VGND VNB VPB VPWR n3 sky130_fd_sc_hd__dlxtn_1} {Xff2 clk n3 rst_n VGND VNB VPB VPWR q sky130_fd_sc_hd__dfrtp_2} {Vrst_n rst_n 0 dc 1.8} {Vgn gn 0 dc 0} {cload_n1 n1 0 4e-15} {cload_n3 n3 0 1.5e-14}}

test paths-deck-2 {deck_text: the CLK edge of 0.1 ns (20-80%) is a 0.1/0.6 ns ramp centred on 1 ns} -body {
    set d [bicorner::paths::deck_text $chain $kitroot $kitspice $smallhead]
    set line [lsearch -inline -regexp [split $d \n] {^Vclk }]
    regexp {pwl\(([^)]*)\)} $line -> pts
    list [format %.4f [expr {[lindex $pts 2] * 1e9}]] [format %.4f [expr {[lindex $pts 4] * 1e9}]] \
        [format %.4f [expr {([lindex $pts 4] - [lindex $pts 2]) * 1e9}]] [lindex $pts 5]
} -result {0.9167 1.0833 0.1667 1.8}

test paths-deck-3 {deck_text: the rise of lat1/Q is measured from the CLK 50% crossing after 4 ns} -body {
    set d [bicorner::paths::deck_text $chain $kitroot $kitspice $smallhead]
    lsearch -inline -regexp [split $d \n] {^meas tran bc_d3 }
} -result {meas tran bc_d3 trig v(clk) val=0.9 rise=1 td=4.000000e-09 targ v(n2) val=0.9 rise=1 td=4.000000e-09}

test paths-spice-1 {spice_arrivals: an output that never crossed fails naming arc, deck and log} -body {
    set lines {}
    foreach {stage net} [dict get $chain stages] {
        foreach e {rise fall} {
            lappend lines [dict create arc path.$stage.$e status measured value 2e-10 slew 3e-11]
        }
    }
    lset lines 3 [dict create arc path.lat1/Q.fall status measured value -1 slew -1]
    fails {bicorner::paths::spice_arrivals $chain [dict create lines $lines deck /r/deck.sp log /r/ngspice.log]}
} -result {/r/ngspice.log: ngspice arc path.lat1/Q.fall: n2 gave no fall arrival after the clock edge (status measured, value "-1", deck /r/deck.sp)}

# the gated clock case: Verilog, SDC, OpenSTA on its made-up library, deck

set gatedtree [bicorner::liberty::read_file $gatedlib]
set gatedhead [bicorner::kit::header $gatedtree $gatedlib]

test paths-verilog-2 {verilog: the gated clock's ports, wires and instances} -body {
    lrange [split [bicorner::paths::verilog $gated] \n] 1 end-1
} -result {{module paths_gated (clk, d, en, scd, sce, rst_n, set_n, q, qn);} {  input clk, d, en, scd, sce, rst_n, set_n;} {  output q, qn;} {  wire gclk, n1;} {  sky130_fd_sc_hd__dlclkp_4 cg (.CLK(clk), .GATE(en), .GCLK(gclk));} {  sky130_fd_sc_hd__sdfrtp_1 sff (.CLK(gclk), .D(d), .SCD(scd), .SCE(sce), .RESET_B(rst_n), .Q(n1));} {  sky130_fd_sc_hd__dfsbp_1 fsb (.CLK(gclk), .D(n1), .SET_B(set_n), .Q(q), .Q_N(qn));} endmodule}

test paths-sdc-3 {sdc: the gated clock's ties (GATE high, SCE low) and loads in ns and pF} -body {
    lrange [split [bicorner::paths::sdc $gated $gatedhead] \n] 1 end-1
} -result {{create_clock -name clk -period 10 [get_ports clk]} {set_propagated_clock [get_clocks clk]} {set_input_transition 0.1 [get_ports clk]} {set_case_analysis 1 [get_ports en]} {set_case_analysis 0 [get_ports scd]} {set_case_analysis 0 [get_ports sce]} {set_case_analysis 1 [get_ports rst_n]} {set_case_analysis 1 [get_ports set_n]} {set_load 0.006 [get_nets gclk]} {set_load 0.004 [get_nets n1]} {set_load 0.006 [get_nets q]} {set_load 0.015 [get_nets qn]}}

test paths-script-1 {sta_script: the chain has two report_checks and no report_path} -body {
    set s [bicorner::paths::sta_script $chain /l.lib /d.v /d.sdc]
    list [regexp -all -line {^report_checks .* -format full -fields} $s] [regexp -all -line {^report_path } $s]
} -result {2 0}

test paths-script-2 {sta_script: the gated clock reports GCLK and fsb's outputs with report_path after its report_checks} -body {
    set lines [split [bicorner::paths::sta_script $gated /l.lib /d.v /d.sdc] \n]
    list [llength [lsearch -all -regexp $lines {^report_checks .* -format full_clock_expanded }]] \
        [lmap l [lsearch -all -inline -regexp $lines {^report_path }] {
            regexp {get_pins (\S+)\] (rise|fall)} $l -> pin edge
            string cat $pin " " $edge
        }] \
        [expr {[lsearch -regexp $lines {^report_path }] > [lindex [lsearch -all -regexp $lines {^report_checks }] end]}]
} -result {2 {{cg/GCLK rise} {cg/GCLK fall} {fsb/Q rise} {fsb/Q fall} {fsb/Q_N rise} {fsb/Q_N fall}} 1}

test paths-sta-4 {sta_side: OpenSTA on paths_gated.lib gives the hand-calculated arrivals of the gated clock} -body {
    set s [bicorner::paths::sta_side $gated $gatedlib $tmp/gated]
    set got {}
    dict for {k r} [dict get $s rows] { dict set got $k [dict get $r arrival] }
    list [same_numbers $got $gated_arrivals 1e-6] [dict get $s warnings]
} -result {1 {}}

test paths-sta-6 {sta_side: tests/cases/paths_gated_sta.txt is OpenSTA's log of the current script on paths_gated.lib} -body {
    bicorner::paths::sta_side $gated $gatedlib $tmp/gatedlog
    expr {[bicorner::util::read_file $tmp/gatedlog/sta.log] eq $gated_log}
} -result 1

test paths-hand-2 {OpenSTA's fsb/Q_N rise on paths_gated.lib is the hand sum of its bilinear lookups (0.774764 ns), not the swapped edge's 0.804764 ns} -body {
    set s [bicorner::paths::sta_side $gated $gatedlib $tmp/gated]
    set sta [dict get $s rows {fsb/Q_N rise} arrival]
    list [near $sta 0.774764 1e-6] [near [qn_sum $gatedtree $gatedlib rise] 0.774764 1e-9] \
        [near [qn_sum $gatedtree $gatedlib fall] 0.804764 1e-9] [near $sta [qn_sum $gatedtree $gatedlib fall] 0.01]
} -result {1 1 1 0}

test paths-loads-7 {check_loads: the gated clock's loads on paths_gated.lib; GCLK's rise 1.1e-6 pF off fails} -body {
    set rows [bicorner::paths::sta_rows $gated [bicorner::paths::parse_sta $gated_log sta.log] sta.log 0.1]
    set a [fails {bicorner::paths::check_loads $gated $rows $gatedtree $gatedlib $gatedhead sta.log}]
    dict set rows {cg/GCLK rise} cap [expr {[dict get $rows {cg/GCLK rise} cap] + 1.1e-6}]
    set b [fails {bicorner::paths::check_loads $gated $rows $gatedtree $gatedlib $gatedhead sta.log}]
    list $a $b
} -result {{} {sta.log:13: OpenSTA load at cg/GCLK rise is "0.0104011", not the pin caps plus set_load of gclk, 0.010400: a wire load adds capacitance}}

test paths-loads-8 {every load of both cases, and its extra load and pin loads alone, lies strictly between index_2 points of the kit's table of the driving arc} -body {
    set kitlib [file join $kitroot libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set kittree [bicorner::liberty::read_file $kitlib]
    set kithead [bicorner::kit::header $kittree $kitlib]
    set bad {}
    foreach {name stage related} {
        chain ff1/Q CLK chain lat1/Q D chain lat2/Q D gated_clock cg/GCLK CLK gated_clock sff/Q CLK
        gated_clock fsb/Q CLK gated_clock fsb/Q_N CLK
    } {
        set c [bicorner::paths::case $name]
        set net [dict get [dict get $c stages] $stage]
        lassign [split $stage /] inst pin
        set cell [bicorner::paths::inst_cell $c $inst]
        set extra [expr {[dict exists $c loads $net] ? [dict get $c loads $net] / [dict get $kithead cap_scale] : 0.0}]
        foreach e {rise fall} {
            set total [bicorner::paths::net_load $c $kittree $kitlib $kithead $net $e]
            set index [dict get [lib_table $kittree $cell $pin $related cell_$e] index_2]
            foreach what {total extra pins} x [list $total $extra [expr {$total - $extra}]] {
                if {$x < 1e-9} continue
                set inside 0
                foreach lo [lrange $index 0 end-1] hi [lrange $index 1 end] {
                    if {$x > $lo * (1 + 1e-6) && $x < $hi * (1 - 1e-6)} { set inside 1 }
                }
                if {!$inside} { lappend bad "$name $stage $e $what [format %.6g $x] pF" }
            }
        }
    }
    set bad
} -result {}

test paths-sta-5 {sta_side: a library without dlclkp_4 fails the gated clock naming the cell} -body {
    fails {bicorner::paths::sta_side $gated $small $tmp/gsmall}
} -result "$small: 0 cell group(s) sky130_fd_sc_hd__dlclkp_4, not one"

test paths-deck-4 {deck_text: the chain's deck text is unchanged, so its cached session is found (sha256 with the kit root as @KIT@)} -body {
    set d [bicorner::paths::deck_text $chain $kitroot $kitspice $smallhead]
    ::sha2::sha256 -hex [string map [list $kitroot @KIT@] $d]
} -result 29c47e6d4a7666c59e481f7892d6ff486b79938c6ae3b752969e2b1bc6e97014

test paths-deck-5 {deck_text: the gated clock's instances in the kit's port order, DC ties, loads} -body {
    set d [bicorner::paths::deck_text $gated $kitroot $kitspice $gatedhead]
    lsearch -all -inline -regexp [split $d \n] {^(X|Ven|Vscd|Vsce|Vrst_n|Vset_n|cload_)}
} -result {{Xcg clk en VGND VNB VPB VPWR gclk sky130_fd_sc_hd__dlclkp_4} {Xsff gclk d rst_n scd sce VGND VNB VPB VPWR n1 sky130_fd_sc_hd__sdfrtp_1} {Xfsb gclk n1 set_n VGND VNB VPB VPWR q qn sky130_fd_sc_hd__dfsbp_1} {Ven en 0 dc 1.8} {Vscd scd 0 dc 0} {Vsce sce 0 dc 0} {Vrst_n rst_n 0 dc 1.8} {Vset_n set_n 0 dc 1.8} {cload_gclk gclk 0 6e-15} {cload_n1 n1 0 4e-15} {cload_q q 0 6e-15} {cload_qn qn 0 1.5e-14}}

test paths-deck-6 {deck_text: GCLK's fall is measured from the clock's fall after 6 ns, fsb/Q's fall from its rise after 12 ns} -body {
    set lines [split [bicorner::paths::deck_text $gated $kitroot $kitspice $gatedhead] \n]
    list [lsearch -inline -regexp $lines {^meas tran bc_d2 }] [lsearch -inline -regexp $lines {^meas tran bc_d8 }]
} -result {{meas tran bc_d2 trig v(clk) val=0.9 fall=1 td=6.000000e-09 targ v(gclk) val=0.9 fall=1 td=6.000000e-09} {meas tran bc_d8 trig v(clk) val=0.9 rise=1 td=1.200000e-08 targ v(q) val=0.9 fall=1 td=1.200000e-08}}

test paths-deck-7 {deck_text: the clock of the gated case rises at 1, 5, 9 and 13 ns and the session ends at 16 ns} -body {
    set lines [split [bicorner::paths::deck_text $gated $kitroot $kitspice $gatedhead] \n]
    regexp {pwl\(([^)]*)\)} [lsearch -inline -regexp $lines {^Vclk }] -> pts
    set mids {}
    foreach {t0 v0 t1 v1} [lrange $pts 2 end] { lappend mids [format %.3f [expr {($t0 + $t1) / 2 * 1e9}]] $v1 }
    list $mids [lsearch -inline -regexp $lines {^tran }]
} -result {{1.000 1.8 3.000 0 5.000 1.8 7.000 0 9.000 1.8 11.000 0 13.000 1.8} {tran 5e-11 1.6e-08}}

# the gate on the written libraries

set spec $cispec
set gate ""

# the gate on the written CI library, run once per test file
proc gate {} {
    if {$::gate eq ""} {
        set ::gate [bicorner::paths::run $::spec $::written $::tmp/gate]
    }
    return $::gate
}


test paths-run-1 {run: a missing library fails naming it} -body {
    fails {bicorner::paths::run $spec $tmp/none.lib $tmp/none}
} -result "$tmp/none.lib: the library does not exist"

test paths-run-2 {run: the CI spec runs the chain alone, within 10% of ngspice at every stage and edge, and says the gated clock was not run} -constraints lib -body {
    set r [gate]
    set text [bicorner::util::read_file [dict get $r report]]
    set c [dict get $r cases chain]
    puts "paths gate: chain worst [dict get $c worst] [format %.2f [expr {100 * [dict get $c error]}]]%\
        ([dict get $r report])"
    list [dict get $r pass] [dict keys [dict get $r cases]] [dict size [dict get $c items]] \
        [expr {[dict get $c error] <= 0.10}] \
        [regexp -all -line {^(ff1/Q|lat1/Q|lat2/Q|ff2/D) +(rise|fall) +rise } $text] \
        [regexp -line {^case gated clock: not run, the spec holds no sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__sdfrtp_1, sky130_fd_sc_hd__dfsbp_1$} $text] \
        [regexp {has no wire_load group and no default_wire_load} [dict get $r wire_load]]
} -result {1 chain 8 1 8 1 1}

test paths-run-3 {run: the kit's own tt Liberty misses the gate (its tables hold wiring the plain netlists lack), naming the case and the worst item} -body {
    set kitlib [file join $kitroot libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set msg [fails {bicorner::paths::run $spec $kitlib $tmp/kit}]
    set text [bicorner::util::read_file $tmp/kit/report.txt]
    list [string match "gate missed in case chain at * * OpenSTA * ns, ngspice * ns, error *% > 10% (report $tmp/kit/report.txt)" $msg] \
        [regexp -line {^worst \S+ (rise|fall) [0-9.]+% \(limit 10%\): FAIL$} $text] \
        [regexp -line {^paths gate: FAIL \(1 case\(s\) run, 1 not run\)$} $text] \
        [regexp {has a wire_load group or default_wire_load; each load OpenSTA reports equals the pin caps plus set_load} $text]
} -result {1 1 1 1}

test paths-run-4 {run: a spec without dlclkp_4 runs the chain and reports the gated clock not run for that cell} -constraints lib -body {
    set s [dict replace $relspec cells [dict remove [dict get $relspec cells] sky130_fd_sc_hd__dlclkp_4]]
    set r [bicorner::paths::run $s $written $tmp/nogate]
    set text [bicorner::util::read_file [dict get $r report]]
    list [dict get $r pass] [dict keys [dict get $r cases]] [dict get $r skipped] \
        [regexp -line {^# cases run: chain; not run: gated clock$} $text] \
        [regexp -line {^case gated clock: not run, the spec holds no sky130_fd_sc_hd__dlclkp_4$} $text] \
        [expr {[dict get $r cases chain cache_key] eq [dict get [gate] cases chain cache_key]}]
} -result {1 chain {gated_clock {the spec holds no sky130_fd_sc_hd__dlclkp_4}} 1 1 1}

test paths-hand-1 {ngspice stage 1 (ff1 CLK->Q) against the written cell_rise and cell_fall at the same slew and load, within 5%} -constraints lib -body {
    set r [gate]
    set tree [bicorner::liberty::read_file $written]
    set cell [lindex [bicorner::liberty::find $tree cell sky130_fd_sc_hd__dfrtp_2] 0]
    set q [lindex [bicorner::liberty::find $cell pin Q] 0]
    set arc {}
    foreach t [bicorner::liberty::find $q timing] {
        if {[bicorner::liberty::attr $t related_pin] eq "CLK"} { set arc $t }
    }
    set out {}
    foreach e {rise fall} {
        # load on n1: set_load 0.004 pF plus lat1/D's capacitance for the edge
        set load [expr {0.004 + [bicorner::paths::pin_cap $tree $written sky130_fd_sc_hd__dlxtn_1 D $e]}]
        set table [bicorner::liberty::table [lindex [bicorner::liberty::find $arc cell_$e] 0]]
        set want [bicorner::table::lookup $table 0.1 $load]
        set got [expr {[dict get $r cases chain items [list ff1/Q $e] spice] * 1e9}]
        lappend out [expr {abs($got - $want) / $want <= 0.05}]
    }
    set out
} -result {1 1}

file delete -force $tmp
cleanupTests
