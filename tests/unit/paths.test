# Tests of tcl/paths.tcl: the comparison and its limit, the OpenSTA report parser, the load
# check, the SDC units, the ngspice deck, a hand-calculated chain on a made-up library, and
# the whole gate on the written library build/ci/lib/typical.lib.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner

set cases [file join $::bicorner::root tests cases]
set small [file join $cases paths_small.lib]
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

# Returns the error message of SCRIPT run at the caller's level ("" when it succeeds).
proc fails {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return ""
}

# Returns 1 when the numbers A and B differ by at most TOL.
proc near {a b tol} {
    return [expr {abs($a - $b) <= $tol}]
}

# Returns TEXT with the first line matching the regexp RE replaced by NEW ("" deletes it).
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

# Returns TEXT without any line matching the regexp RE.
proc drop_lines {text re} {
    return [join [lsearch -all -inline -not -regexp [split $text \n] $re] \n]
}

# Returns the 1-based number of the first line of TEXT matching the regexp RE, or 0.
proc line_no {text re} {
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp $re $line]} { return $n }
    }
    return 0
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

# Returns the dict {"STAGE EDGE" time} of sta_rows on the parsed log TEXT.
proc times {text {transition 0.1}} {
    set rows [bicorner::paths::sta_rows [bicorner::paths::parse_sta $text sta.log] sta.log $transition]
    set out {}
    dict for {k r} $rows { dict set out $k [dict get $r time] }
    return $out
}

# Returns 1 when the dict GOT {KEY number} holds the keys of WANT in order, each within TOL.
proc same_numbers {got want tol} {
    if {[dict keys $got] ne [dict keys $want]} { return 0 }
    dict for {k v} $want {
        if {![near [dict get $got $k] $v $tol]} { return 0 }
    }
    return 1
}

# --- compare: the 10% limit ----------------------------------------------------------------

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
} -result {paths::compare: no STA arrival for lat1/Q rise}

test paths-compare-8 {compare: an OpenSTA arrival without ngspice's fails naming it} -body {
    fails {bicorner::paths::compare {{ff1/Q rise} 1e-10 {ff2/D fall} 2e-10} {{ff1/Q rise} 1e-10} 0.1}
} -result {paths::compare: no ngspice arrival for ff2/D fall (OpenSTA gives 2e-10)}

test paths-compare-9 {compare: a garbled OpenSTA number fails naming the item} -body {
    fails {bicorner::paths::compare {{ff1/Q rise} 0.3x} {{ff1/Q rise} 1e-10} 0.1}
} -result {paths::compare: STA arrival of ff1/Q rise is not a number: "0.3x"}

test paths-compare-10 {compare: an ngspice arrival of 0 fails (no division by it)} -body {
    fails {bicorner::paths::compare {{ff1/Q rise} 1e-10} {{ff1/Q rise} 0} 0.1}
} -result {paths::compare: ngspice arrival of ff1/Q rise is not a number > 0: "0"}

test paths-compare-11 {compare: a limit that is no number fails} -body {
    fails {bicorner::paths::compare {{ff1/Q rise} 1e-10} {{ff1/Q rise} 1e-10} ten}
} -result {paths::compare: limit "ten" is not a number >= 0}

test paths-compare-12 {compare: nothing to compare fails} -body {
    fails {bicorner::paths::compare {} {} 0.1}
} -result {paths::compare: no ngspice arrival to compare}

# --- parse_sta and sta_rows on OpenSTA's report --------------------------------------------

test paths-parse-1 {parse_sta: the Time column of each stage, rise and fall (hand calculation)} -body {
    same_numbers [times $small_log] $small_arrivals 1e-9
} -result 1

test paths-parse-2 {parse_sta: the load and slew columns of a driving stage} -body {
    set r [dict get [bicorner::paths::parse_sta $small_log sta.log] fall rows]
    set q [lindex [lsearch -all -inline -index 1 $r lat2/Q] 0]
    list [dict get $q cap] [dict get $q slew] [dict get $q delay] [dict get $q edge] [dict get $q line]
} -result {0.016400 0.050000 0.416200 fall 48}

test paths-parse-3 {parse_sta: a stage absent from the report fails naming it} -body {
    fails {times [drop_lines $small_log { lat1/Q }]}
} -result {paths: OpenSTA reports give no rise arrival at lat1/Q (sta.log)}

test paths-parse-4 {parse_sta: a garbled path row (a number under no column) fails naming the line} -body {
    set text [edit_line $small_log { lat1/Q } \
        "   0.002000    0.050000   0.346000    0.626000 ^ lat1/Q (sky130_fd_sc_hd__dlxtn_1)"]
    fails {times $text}
} -result {paths: OpenSTA log sta.log line 14 is not a path row: "0.002000    0.050000   0.346000    0.626000 ^ lat1/Q (sky130_fd_sc_hd__dlxtn_1)"}

test paths-parse-5 {parse_sta: a row with an unknown description fails naming the line} -body {
    set text [edit_line $small_log {library setup time} \
        "                          -0.100000    9.900001   library sethold time"]
    fails {times $text}
} -result {paths: OpenSTA log sta.log line 24: unknown path row "library sethold time"}

test paths-parse-6 {parse_sta: a line outside every pattern of the header fails naming it} -body {
    set text [edit_line $small_log {^Path Type: max} "Path Type max"]
    fails {times $text}
} -result {paths: OpenSTA log sta.log line 5 is not a report header line: "Path Type max"}

test paths-parse-7 {parse_sta: a missing report section fails} -body {
    set at [line_no $small_log {^BC report=fall}]
    set end [line_no $small_log {^BC end}]
    set lines [split $small_log \n]
    set text [join [concat [lrange $lines 0 $at-2] [lrange $lines $end-1 end]] \n]
    fails {times $text}
} -result {paths: OpenSTA log sta.log has no report fall (no `BC report=fall` line)}

test paths-parse-8 {parse_sta: a log cut short (no BC end) fails} -body {
    fails {times [drop_lines $small_log {^BC end}]}
} -result {paths: OpenSTA log sta.log has no `BC end` line: the script did not finish}

test paths-parse-9 {parse_sta: a report cut before its slack fails naming where it ends} -body {
    set lines [split $small_log \n]
    set at [line_no $small_log {^BC report=fall}]
    fails {times [join [concat [lrange $lines 0 20] [lrange $lines $at-1 end]] \n]}
} -result {paths: OpenSTA report rise ends at sta.log line 22 before its slack line}

test paths-parse-10 {parse_sta: "No paths found." fails} -body {
    set text [string map [list "Path Group: clk\nPath Type: max" "No paths found."] $small_log]
    fails {times $text}
} -result {paths: OpenSTA report rise finds no path (sta.log line 4)}

test paths-parse-11 {parse_sta: an Error line fails naming it} -body {
    fails {times "Error: chain.v line 3, syntax error\n$small_log"}
} -result {paths: OpenSTA error at sta.log line 1: Error: chain.v line 3, syntax error}

test paths-parse-12 {parse_sta: a Warning line is kept, and the numbers still read} -body {
    set p [bicorner::paths::parse_sta "Warning: x.lib line 4, attribute foo ignored.\n$small_log" sta.log]
    dict get $p warnings
} -result {{sta.log line 1: Warning: x.lib line 4, attribute foo ignored.}}

test paths-parse-13 {parse_sta: text after BC end fails} -body {
    fails {times "${small_log}Segmentation fault\n"}
} -match glob -result {paths: OpenSTA log sta.log line * follows `BC end`: "Segmentation fault"}

test paths-rows-1 {sta_rows: a launching CLK slew other than the set input transition fails} -body {
    fails {times $small_log 0.2}
} -result {paths: OpenSTA report rise (sta.log line 11): ff1/CLK is not a rise at time 0 with slew 0.2 (the clock's input transition)}

test paths-rows-2 {sta_rows: a path ending anywhere but ff2 fails} -body {
    set text [string map [list "Endpoint: ff2 (" "Endpoint: lat1 ("] $small_log]
    fails {times $text}
} -result {paths: OpenSTA report rise (sta.log line 1) runs from ff1 to lat1, not from ff1 to ff2}

test paths-rows-3 {sta_rows: two reports disagreeing on one stage's arrival fails} -body {
    set text [string map [list "v lat2/D (" "^ lat2/D ("] $small_log]
    fails {times $text}
} -result {paths: OpenSTA gives lat2/D rise two arrivals: 0.626000 (sta.log line 15) and 0.598000 (sta.log line 47)}

# --- check_loads: no wire load ------------------------------------------------------------

set smalltree [bicorner::liberty::read_file $small]
set smallhead [bicorner::kit::header $smalltree $small]
set smallrows [bicorner::paths::sta_rows [bicorner::paths::parse_sta $small_log sta.log] sta.log 0.1]

# Returns the message of check_loads on the small rows with lat2/Q rise's load moved by DC pF.
proc loads_with {dc} {
    set rows $::smallrows
    dict set rows {lat2/Q rise} cap [expr {[dict get $rows {lat2/Q rise} cap] + $dc}]
    fails {bicorner::paths::check_loads $rows $::smalltree $::small $::smallhead sta.log}
} 

test paths-loads-1 {check_loads: each reported load is the pin caps plus set_load} -body {
    loads_with 0
} -result {}

test paths-loads-2 {check_loads: 0.9e-6 pF above the sum (under one printed digit) passes} -body {
    loads_with 0.9e-6
} -result {}

test paths-loads-3 {check_loads: 1.1e-6 pF above the sum (a wire load) fails naming the stage} -body {
    loads_with 1.1e-6
} -result {paths: OpenSTA load at lat2/Q rise is "0.0166011" (sta.log line 16), not the pin caps plus set_load of n3, 0.016600: a wire load adds capacitance}

test paths-loads-4 {check_loads: a load 1.1e-6 pF below the sum fails too} -body {
    string match {*lat2/Q rise*a wire load adds capacitance} [loads_with -1.1e-6]
} -result 1

test paths-loads-5 {net_load: set_load plus the rise and the fall capacitance of the loads} -body {
    lmap {net e} {n3 rise n3 fall n2 rise} {
        format %.6g [bicorner::paths::net_load $smalltree $small $smallhead $net $e]
    }
} -result {0.0166 0.0164 0.002}

test paths-loads-6 {has_wire_load: the made-up library has none} -body {
    bicorner::paths::has_wire_load $smalltree
} -result 0

# --- SDC, Verilog and the OpenSTA run on the made-up library ---------------------------------

test paths-sdc-1 {sdc: ns and pF} -body {
    lrange [split [bicorner::paths::sdc $smallhead] \n] 1 end-1
} -result {{create_clock -name clk -period 10 [get_ports clk]} {set_propagated_clock [get_clocks clk]} {set_input_transition 0.1 [get_ports clk]} {set_case_analysis 1 [get_ports rst_n]} {set_case_analysis 0 [get_ports gn]} {set_load 0.004 [get_nets n1]} {set_load 0.015 [get_nets n3]}}

test paths-sdc-2 {sdc: a library in ps and fF gets 100 ps and 4 fF} -body {
    set h [dict merge $smallhead {time_scale 1e-12 cap_scale 1e-15}]
    lsearch -all -inline -regexp [split [bicorner::paths::sdc $h] \n] {set_input_transition|set_load|create_clock}
} -result {{create_clock -name clk -period 10000 [get_ports clk]} {set_input_transition 100 [get_ports clk]} {set_load 4 [get_nets n1]} {set_load 15 [get_nets n3]}}

test paths-verilog-1 {verilog: the chain's ports, wires and instances} -body {
    lrange [split [bicorner::paths::verilog] \n] 1 end-1
} -result {{module paths_chain (clk, d, rst_n, gn, q);} {  input clk, d, rst_n, gn;} {  output q;} {  wire n1, n2, n3;} {  sky130_fd_sc_hd__dfrtp_2 ff1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(n1));} {  sky130_fd_sc_hd__dlxtn_1 lat1 (.D(n1), .GATE_N(gn), .Q(n2));} {  sky130_fd_sc_hd__dlxtn_1 lat2 (.D(n2), .GATE_N(gn), .Q(n3));} {  sky130_fd_sc_hd__dfrtp_2 ff2 (.CLK(clk), .D(n3), .RESET_B(rst_n), .Q(q));} endmodule}

test paths-sta-1 {sta_side: OpenSTA on the made-up library gives the hand-calculated arrivals} -body {
    set s [bicorner::paths::sta_side $small $tmp/small]
    set got {}
    dict for {k r} [dict get $s rows] { dict set got $k [dict get $r time] }
    list [same_numbers $got $small_arrivals 1e-6] [dict get $s warnings]
} -result {1 {}}

test paths-sta-2 {sta_side: a library that does not exist fails naming it} -body {
    fails {bicorner::paths::sta_side $tmp/none.lib $tmp/none}
} -result "paths: library $tmp/none.lib does not exist"

test paths-sta-3 {sta_side: a library without the chain's cells fails naming the cell} -body {
    set f [open $tmp/nocell.lib w]
    puts $f [string map {sky130_fd_sc_hd__dlxtn_1 other_latch} [bicorner::sim::slurp $small]]
    close $f
    fails {bicorner::paths::sta_side $tmp/nocell.lib $tmp/nocell}
} -result "paths: $tmp/nocell.lib holds 0 cell group(s) sky130_fd_sc_hd__dlxtn_1, not one"

# --- the ngspice deck ----------------------------------------------------------------------

test paths-deck-1 {deck_text: instances in the kit's port order, DC ties, loads} -body {
    set d [bicorner::paths::deck_text $kitroot $kitspice $smallhead]
    lsearch -all -inline -regexp [split $d \n] {^(X|Vrst_n|Vgn|cload_)}
} -result {{Xff1 clk d rst_n VGND VNB VPB VPWR n1 sky130_fd_sc_hd__dfrtp_2} {Xlat1 n1 gn VGND VNB VPB VPWR n2 sky130_fd_sc_hd__dlxtn_1} {Xlat2 n2 gn VGND VNB VPB VPWR n3 sky130_fd_sc_hd__dlxtn_1} {Xff2 clk n3 rst_n VGND VNB VPB VPWR q sky130_fd_sc_hd__dfrtp_2} {Vrst_n rst_n 0 dc 1.8} {Vgn gn 0 dc 0} {cload_n1 n1 0 4e-15} {cload_n3 n3 0 1.5e-14}}

test paths-deck-2 {deck_text: the CLK edge of 0.1 ns (20-80%) is a 0.1/0.6 ns ramp centred on 1 ns} -body {
    set d [bicorner::paths::deck_text $kitroot $kitspice $smallhead]
    set line [lsearch -inline -regexp [split $d \n] {^Vclk }]
    regexp {pwl\(([^)]*)\)} $line -> pts
    list [format %.4f [expr {[lindex $pts 2] * 1e9}]] [format %.4f [expr {[lindex $pts 4] * 1e9}]] \
        [format %.4f [expr {([lindex $pts 4] - [lindex $pts 2]) * 1e9}]] [lindex $pts 5]
} -result {0.9167 1.0833 0.1667 1.8}

test paths-deck-3 {deck_text: the rise of lat1/Q is measured from the CLK 50% crossing after 4 ns} -body {
    set d [bicorner::paths::deck_text $kitroot $kitspice $smallhead]
    lsearch -inline -regexp [split $d \n] {^meas tran bc_d3 }
} -result {meas tran bc_d3 trig v(clk) val=0.9 rise=1 td=4.000000e-09 targ v(n2) val=0.9 rise=1 td=4.000000e-09}

test paths-spice-1 {spice_arrivals: an output that never crossed fails naming arc, deck and log} -body {
    set lines {}
    foreach {stage net} $bicorner::paths::stages {
        foreach e {rise fall} {
            lappend lines [dict create arc path.$stage.$e status measured value 2e-10 slew 3e-11]
        }
    }
    lset lines 3 [dict create arc path.lat1/Q.fall status measured value -1 slew -1]
    fails {bicorner::paths::spice_arrivals [dict create lines $lines deck /r/deck.sp log /r/ngspice.log]}
} -result {paths: ngspice arc path.lat1/Q.fall: n2 gave no fall arrival after the CLK edge (status measured, value "-1") (deck /r/deck.sp, log /r/ngspice.log)}

# --- the gate on the written library -------------------------------------------------------

set spec [bicorner::spec::read [file join $::bicorner::root spec ci.spec]]
set gate ""

# Returns the report dict of the gate on the written library (run once per test file).
proc gate {} {
    if {$::gate eq ""} {
        set ::gate [bicorner::paths::run $::spec $::written $::tmp/gate]
    }
    return $::gate
}

test paths-run-1 {run: a missing library fails naming it} -body {
    fails {bicorner::paths::run $spec $tmp/none.lib $tmp/none}
} -result "paths: library $tmp/none.lib does not exist"

test paths-run-2 {run: OpenSTA on the written library within 10% of ngspice at every stage and edge} -constraints lib -body {
    set r [gate]
    set text [bicorner::sim::slurp [dict get $r report]]
    puts "paths gate: worst [dict get $r worst] [format %.2f [expr {100 * [dict get $r error]}]]%\
        ([dict get $r report])"
    list [dict get $r pass] [dict size [dict get $r items]] [expr {[dict get $r error] <= 0.10}] \
        [regexp -all -line {^(ff1/Q|lat1/Q|lat2/Q|ff2/D) +(rise|fall) } $text] \
        [regexp {has no wire_load group and no default_wire_load} [dict get $r wire_load]]
} -result {1 8 1 8 1}

test paths-run-3 {run: the kit's own tt Liberty misses the gate (its tables hold wiring the plain netlists lack), naming the worst item} -body {
    set kitlib [file join $kitroot libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set msg [fails {bicorner::paths::run $spec $kitlib $tmp/kit}]
    set text [bicorner::sim::slurp $tmp/kit/report.txt]
    list [string match "paths: gate missed at * * OpenSTA * ns, ngspice * ns, error *% > 10% (report $tmp/kit/report.txt)" $msg] \
        [regexp -line {^worst \S+ (rise|fall) [0-9.]+% \(limit 10%\): FAIL$} $text] \
        [regexp {has a wire_load group or default_wire_load; each load OpenSTA reports equals the pin caps plus set_load} $text]
} -result {1 1 1}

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
        set got [expr {[dict get $r items [list ff1/Q $e] spice] * 1e9}]
        lappend out [expr {abs($got - $want) / $want <= 0.05}]
    }
    set out
} -result {1 1}

file delete -force $tmp
cleanupTests
