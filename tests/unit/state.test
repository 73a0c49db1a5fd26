# The stored state before constraint trials: its nodes, recording, reading and deck lines.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::state_test {}

set root $::bicorner::root
set tmp [file join [::tcltest::configure -tmpdir] state.[pid]]
file mkdir $tmp
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# a made-up flip-flop subcircuit: two ports inside, a continuation line, ground and a resistor
set netlist [file join $tmp cells.spice]
bicorner::util::write_file $netlist {* two cells
.subckt other A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.SUBCKT ff CLK D VGND VNB VPB VPWR Q
X0 n1# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u
+ l=150000u
X1 Q n2# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
* a comment naming n9#
R1 n2# n3# 100
M1 n3# D 0 VNB nmos
.ends
}

namespace eval ::state_test {
    variable cell [dict create name ff ports {CLK D VGND VNB VPB VPWR Q} \
        ff {args {IQ IQ_N} clocked_on CLK next_state D} \
        pins {CLK {direction input clock true} D {direction input} Q {direction output function IQ}}]
    variable arc {id setup_hold.D.CLK kind setup_hold pin D related_pin CLK}
    # a context of the made-up cell: a 20/80 header at 1.8 V, reference slews 0.5 ns
    proc ctx {} {
        variable cell
        return [dict create cell $cell vdd 1.8 temp 25.0 models "* no models" netlist $::netlist options "reltol=1e-5" \
            cmin 5e-16 tstep 50p tmax 200e-12 header [dict create slew_derate_from_library 1 \
            slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 \
            slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 \
            input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50] \
            spec [dict create pushout 0.1 glitch_limit 0.1 reference_flatness 0.005 tolerance 0.25e-12 iterations 24 \
                relaxed_floor 2e-9 reference_slews [dict create related 0.5e-9 constrained 0.5e-9]]]
    }
    # the status lines a recording of the made-up cell prints, VALUE for every node
    proc lines {{value 0.5}} {
        set out {}
        foreach b {rise fall} {
            foreach n {n1# n2# n3#} {
                lappend out [dict create arc state.setup_hold.D.CLK/$b/$n status measured value $value unit V]
            }
        }
        return $out
    }
}

# the cell's nodes

test state-nodes-1 {every node of the subcircuit but its ports and ground, in order of first use} -body {
    bicorner::bench::internal_nodes $netlist ff
} -result {n1# n2# n3#}

test state-nodes-2 {a cell the netlist lacks fails naming both} -body {
    fails { bicorner::bench::internal_nodes $netlist nokit_cell }
} -result "$netlist: no subcircuit nokit_cell"

test state-nodes-3 {an element whose nodes are not read fails naming its line} -body {
    set f [file join $tmp odd.spice]
    bicorner::util::write_file $f ".subckt odd A Y\nX0 Y A n1 sub\nE1 n1 0 A 0 2\n.ends\n"
    fails { bicorner::bench::internal_nodes $f odd }
} -result "[file join $tmp odd.spice]:3: element e1 of odd is not read for its nodes"

# the deck

test state-deck-1 {netlist cards in the control lines go before .control once each, in order} -body {
    set ctx [::state_test::ctx]
    set text [bicorner::bench::deck $ctx t {} {} [list ".param bc_ic0=0\n.ic v(xdut.n1#)={bc_ic0}\nop\n.save v(Q)" \
        ".param bc_ic0=0\n.save v(Q)\necho x"]]
    set lines [split $text \n]
    set c [lsearch $lines .control]
    list [lrange $lines $c-3 $c-1] [lrange $lines $c+2 $c+3]
} -result {{{.param bc_ic0=0} {.ic v(xdut.n1#)={bc_ic0}} {.save v(Q)}} {op {echo x}}}

test state-deck-2 {a block from the stored state: cards, then per polarity the .ic values and a reset before every alter and trial} -body {
    set ctx [::state_test::ctx]
    dict set ctx stored {setup_hold.D.CLK 10.00 10.00} {rise {n1# 0.61 n2# 1.8 n3# 0} fall {n1# 0 n2# 0 n3# 1.2}}
    set text [bicorner::constraint::constraint_pair $ctx $::state_test::arc 0 0 10e-12 10e-12 2e-9 0 -want rise/setup]
    set lines [split $text \n]
    set reset [lsearch $lines reset]
    set alter [lsearch -glob $lines "alter *"]
    list [lsearch -all -inline -glob $lines .*] [lrange $lines $reset-3 $reset] [expr {$alter > $reset}] \
        [llength [lsearch -all $lines reset]] [regexp {destroy all\n  tran } $text] \
        [llength [regexp -all -inline {\n  tran } $text]] [llength [regexp -all -inline {destroy all\n  tran } $text]]
} -result {{{.param bc_ic0=0} {.ic v(xdut.n1#)={bc_ic0}} {.param bc_ic1=0} {.ic v(xdut.n2#)={bc_ic1}} {.param bc_ic2=0} {.ic v(xdut.n3#)={bc_ic2}} {.save v(CLK) v(D) v(Q)}} {{alterparam bc_ic0 = 0.61} {alterparam bc_ic1 = 1.8} {alterparam bc_ic2 = 0} reset} 1 1 1 3 3}

test state-deck-3 {with the pulse history a block has no .ic, no reset and the clock pulse before its edge} -body {
    set ctx [::state_test::ctx]
    dict set ctx history pulse
    set text [bicorner::constraint::constraint_pair $ctx $::state_test::arc 0 0 10e-12 10e-12 2e-9 0 -want rise/setup]
    list [regexp {\.ic|alterparam|\nreset} $text] [regexp {let pwk = vector\(14\)} $text] [regexp {\.save v\(CLK\) v\(D\) v\(Q\)} $text]
} -result {0 1 1}

test state-deck-4 {a block whose polarity has no stored state fails naming it} -body {
    set ctx [::state_test::ctx]
    dict set ctx stored {setup_hold.D.CLK 10.00 10.00} {rise {n1# 0.61 n2# 1.8 n3# 0}}
    fails { bicorner::constraint::constraint_pair $ctx $::state_test::arc 0 0 10e-12 10e-12 2e-9 0 }
} -result {ff setup_hold.D.CLK: no stored state for fall}

test state-deck-5 {a stored state short of a node fails naming it} -body {
    set ctx [::state_test::ctx]
    dict set ctx stored {setup_hold.D.CLK 10.00 10.00} {rise {n1# 0.61 n2# 1.8 n3# 0} fall {n1# 0 n2# 0}}
    fails { bicorner::constraint::constraint_pair $ctx $::state_test::arc 0 0 10e-12 10e-12 2e-9 0 }
} -result {ff setup_hold.D.CLK: the stored state has no value for node n3#}

test state-deck-6 {contour points run from the relaxed hold skew inwards, each bracket one tolerance either side of the point before, free to move within the cold one} -body {
    set ctx [::state_test::ctx]
    dict set ctx stored {setup_hold.D.CLK 10.00 10.00} {rise {n1# 0.61 n2# 1.8 n3# 0} fall {n1# 0 n2# 0 n3# 1.2}}
    set text [bicorner::constraint::constraint_pair $ctx $::state_test::arc 0 0 10e-12 10e-12 2e-9 2 -want rise/setup]
    set lines [split $text \n]
    set rise [lrange $lines 0 [lsearch $lines {set cprev = "$s_fall"}]-1]
    list [lmap l [lsearch -all -inline -glob $rise {* ---- *contour*}] {lindex [regexp -inline {contour\.\d+: .*\]} $l] 0}] \
        [lsearch -all -inline -glob $rise {set cprev*}] [lsearch -all -inline -glob $rise {let wlo = *}] \
        [lsearch -all -inline -glob $rise {let whi = wlo*}] [llength [lsearch -all $rise {*within \[$clo, 2000.00\], at most 8 moves.}]]
} -result {{{contour.2: bisection of ts in ps over [$cwlo (fail), $cwhi (pass)]} {contour.1: bisection of ts in ps over [$cwlo (fail), $cwhi (pass)]}} {{set cprev = "$s_rise"} {set cprev = "$c_2"} {set cprev = "$c_1"}} {{let wlo = $cprev - 0.2500} {let wlo = $cprev - 0.2500}} {{let whi = wlo + 0.5000} {let whi = wlo + 0.5000}} 2}

test state-deck-7 {a contour runs once both ends converged, and its if prints one line when it is not taken} -body {
    set ctx [::state_test::ctx]
    dict set ctx stored {setup_hold.D.CLK 10.00 10.00} {rise {n1# 0.61 n2# 1.8 n3# 0} fall {n1# 0 n2# 0 n3# 1.2}}
    set lines [split [bicorner::constraint::constraint_pair $ctx $::state_test::arc 0 0 10e-12 10e-12 2e-9 2] \n]
    set i [lsearch $lines {if $s_rise_ok eq 1}]
    set e [lsearch -glob $lines {*BC arc=setup_hold.D.CLK/rise/0.0/contour status=*}]
    list [lrange $lines $i-1 $i+5] [lrange $lines $e-1 $e+1]
} -result {{{set c_ok = 0} {if $s_rise_ok eq 1} {  if $h_rise_ok eq 1} {    set c_ok = 1} {  end} end {if $c_ok eq 1}} {else {  echo "BC arc=setup_hold.D.CLK/rise/0.0/contour status=measured value=0 unit=points"} end}}

test state-deck-8 {a stored state given for one slew pair is used at that pair only} -body {
    set ctx [::state_test::ctx]
    dict set ctx stored [bicorner::constraint::stored_key $::state_test::arc 1e-11 10e-12] {rise {n1# 0.61 n2# 1.8 n3# 0} fall {n1# 0 n2# 0 n3# 1.2}}
    dict set ctx state_dir [file join $tmp override]
    dict set ctx state_cache ""
    set here [bicorner::constraint::stored_state $ctx $::state_test::arc 10e-12 1e-11]
    set err [fails { bicorner::constraint::stored_state $ctx $::state_test::arc 10e-12 20e-12 }]
    list [dict get $here rise n1#] [bicorner::constraint::stored_key $::state_test::arc 10e-12 20e-12] \
        [string match "[file join $tmp override]/ff.setup_hold.D.CLK.*/deck.sp: *" $err]
} -constraints ngspice -result {0.61 {setup_hold.D.CLK 10.00 20.00} 1}

# the recording

test state-record-1 {the recording runs the clock pulse at the trials' slews and reads every node once its inputs rest} -body {
    set ctx [::state_test::ctx]
    lassign [bicorner::constraint::record_session $ctx $::state_test::arc 0.5e-9 0.5e-9] text ids
    set tl [bicorner::constraint::constraint_timeline [dict replace $ctx history pulse] $::state_test::arc 0.5e-9 0.5e-9 0]
    set stop [format %.2f [dict get $tl tstate]]
    list [llength $ids] [lindex $ids 0] [llength [regexp -all -inline "destroy all\ntran 50p ${stop}p 0 2e-10" $text]] \
        [regexp {alter @vin_clk\[pwl\] = \[ 0\.0+e\+00 0 [^\]]* 1\.8 [^\]]* 0 \]} $text] \
        [regexp {let bc_v = v\(xdut\.n1#\)\[bc_n\]} $text] [regexp {\.ic|\.save} $text]
} -result {6 state.setup_hold.D.CLK/rise/n1# 2 1 1 0}

# The clock pulse of 0.5 ns ramps (833.33 ps full swing) ends at 1750 + 416.67 ps, so the state
# is read at 2167 ps, the same at every constrained slew.
test state-record-2 {a recovery_removal arc records the state a clock pulse leaves with its pin asserted throughout, and the operating point before it} -body {
    set ctx [::state_test::ctx]
    dict set ctx cell ff clear !D
    set arc {id recovery_removal.D.CLK kind recovery_removal pin D related_pin CLK}
    lassign [bicorner::constraint::record_session $ctx $arc 0.5e-9 0.5e-9] text ids
    lassign [bicorner::constraint::record_session $ctx $arc 0.5e-9 0.01e-9] text2
    list [llength $ids] [lindex $ids 0] [lindex $ids 3] \
        [regexp {alter @vin_clk\[pwl\] = \[ 0\.0+e\+00 0 1\.0+e-10 0 9\.3+e-10 1\.8 1\.3+e-09 1\.8 2\.16+7e-09 0 \]\nalter @vin_d\[pwl\] = \[ 0\.0+e\+00 0 \]\ndestroy all\ntran 50p 2167\.00p 0 2e-10\n} $text] \
        [regexp {let bc_v = v\(xdut\.n1#\)\[0\]\necho "BC arc=state\.recovery_removal\.D\.CLK/rise\.op/n1# } $text] \
        [llength [regexp -all -inline {\ntran } $text]] [regexp {\nop\n} $text] [string equal $text $text2]
} -result {6 state.recovery_removal.D.CLK/rise/n1# state.recovery_removal.D.CLK/rise.op/n1# 1 1 1 0 1}

test state-record-3 {the stored history of a recovery_removal arc starts its trials where the pulse history's would be at that time} -body {
    set ctx [::state_test::ctx]
    dict set ctx cell ff clear !D
    set arc {id recovery_removal.D.CLK kind recovery_removal pin D related_pin CLK}
    set p [bicorner::constraint::constraint_timeline [dict replace $ctx history pulse] $arc 0.5e-9 0.5e-9 2e-9]
    set s [bicorner::constraint::constraint_timeline $ctx $arc 0.5e-9 0.5e-9 2e-9]
    list [dict get $p history] [llength [dict get $p pre]] [dict get $p base] [dict get $s history] [dict get $s pre] \
        [dict get $s tstate] [expr {[dict get $p base] - [dict get $s base]}]
} -result {pulse 2 3201.0 stored {} 2167.0 2167.0}

test state-read-1 {a whole recording reads as each polarity's node voltages} -body {
    bicorner::constraint::read_state [::state_test::ctx] $::state_test::arc [::state_test::lines] "deck d, log l"
} -result {rise {n1# 0.5 n2# 0.5 n3# 0.5} fall {n1# 0.5 n2# 0.5 n3# 0.5}}

test state-read-6 {a recovery_removal recording reads both states; one short of an operating point line fails naming it} -body {
    set ctx [::state_test::ctx]
    dict set ctx cell ff clear !D
    set arc {id recovery_removal.D.CLK kind recovery_removal pin D related_pin CLK}
    set lines {}
    foreach b {rise rise.op} v {0.6 0.01} {
        foreach n {n1# n2# n3#} { lappend lines [dict create arc state.recovery_removal.D.CLK/$b/$n status measured value $v unit V] }
    }
    list [bicorner::constraint::read_state $ctx $arc $lines w] \
        [fails { bicorner::constraint::read_state $ctx $arc [lrange $lines 0 end-1] w }]
} -result {{rise {n1# 0.6 n2# 0.6 n3# 0.6} rise.op {n1# 0.01 n2# 0.01 n3# 0.01}} {ff recovery_removal.D.CLK: the stored state rise.op has no line for node n3# (w)}}

test state-read-2 {a recording without a node's line fails naming the node, the polarity and the log} -body {
    set lines [lreplace [::state_test::lines] 4 4]
    fails { bicorner::constraint::read_state [::state_test::ctx] $::state_test::arc $lines "deck d.sp, log d.log" }
} -result {ff setup_hold.D.CLK: the stored state fall has no line for node n2# (deck d.sp, log d.log)}

test state-read-3 {a value that is not a number fails naming the node and the value} -body {
    set lines [::state_test::lines]
    lset lines 2 [dict replace [lindex $lines 2] value 0.5x]
    fails { bicorner::constraint::read_state [::state_test::ctx] $::state_test::arc $lines "deck d.sp, log d.log" }
} -result {ff setup_hold.D.CLK: the stored state rise gives node n3# "0.5x", not a voltage within half a supply of the rails (deck d.sp, log d.log)}

test state-read-4 {an empty value, as ngspice prints for a vector it lacks, fails} -body {
    fails { bicorner::constraint::read_state [::state_test::ctx] $::state_test::arc [::state_test::lines ""] "deck d.sp, log d.log" }
} -match glob -result {*rise gives node n1# "", not a voltage*}

test state-read-5 {a value just past half a supply above the rail fails, one at it passes} -body {
    list [fails { bicorner::constraint::read_state [::state_test::ctx] $::state_test::arc [::state_test::lines 2.7001] "w" }] \
        [dict get [bicorner::constraint::read_state [::state_test::ctx] $::state_test::arc [::state_test::lines 2.7] "w"] rise n1#]
} -result {{ff setup_hold.D.CLK: the stored state rise gives node n1# "2.7001", not a voltage within half a supply of the rails (w)} 2.7}

# recovery and removal from both histories

namespace eval ::state_test {
    variable recovery {id recovery_removal.D.CLK kind recovery_removal pin D related_pin CLK}
    # the made-up cell with D as an active-low clear
    proc rctx {} {
        set ctx [ctx]
        dict set ctx cell ff clear !D
        return $ctx
    }
    # the lines of TEXT that show a dual trial's order: branches, transients, kept results and loads
    proc marks {text} {
        return [lmap l [split $text \n] {
            expr {[regexp {^ *(if \$bc_|else|tran |set bc_(ok|at)|set ok|load )} $l] ? [string trim $l] : [continue]}
        }]
    }
}

test state-dual-1 {a recovery or removal trial from the stored state runs both histories, each once, from whichever is loaded, and ANDs them} -body {
    set ctx [::state_test::rctx]
    set tl [bicorner::constraint::constraint_timeline $ctx $::state_test::recovery 10e-12 10e-12 2e-9]
    dict set tl restore {{{load p}} {{load o}}}
    set t [bicorner::constraint::trial $ctx $tl D 0 [list {$tk + ($x)}] {kind final output {Q 0}} {-($x)} {$x}]
    list [dict get $tl dual] [::state_test::marks $t] [lrange [split $t \n] end-9 end]
} -result {1 {{if $bc_at eq 1} {tran 50p $tss 0 2e-10} {set ok = "$&bc_ok"} {set bc_okp = "$ok"} {load o} {set bc_at = 2} {tran 50p $tss 0 2e-10} {set ok = "$&bc_ok"} {set bc_oko = "$ok"} else {tran 50p $tss 0 2e-10} {set ok = "$&bc_ok"} {set bc_oko = "$ok"} {load p} {set bc_at = 1} {tran 50p $tss 0 2e-10} {set ok = "$&bc_ok"} {set bc_okp = "$ok"} {set ok = 0} {if $bc_okp eq 1} {if $bc_oko eq 1} {set ok = 1} {if $bc_do gt $bc_dp}} {{  set ok = 0} {  if $bc_okp eq 1} {    if $bc_oko eq 1} {      set ok = 1} {    end} {  end} {  set dmeas = "$bc_dp"} {  if $bc_do gt $bc_dp} {    set dmeas = "$bc_do"} {  end}}}

test state-dual-2 {with the pulse history a recovery or removal trial runs the clock pulse before its first transient and nothing before its second} -body {
    set ctx [dict replace [::state_test::rctx] history pulse]
    set tl [bicorner::constraint::constraint_timeline $ctx $::state_test::recovery 10e-12 10e-12 2e-9]
    set t [bicorner::constraint::trial $ctx $tl D 0 [list {$tk + ($x)}] {kind final output {Q 0}} {-($x)} {$x}]
    list [::state_test::marks $t] [regexp -all -inline {let pwk = vector\(\d+\)} $t] [regexp {\nreset|alterparam} $t]
} -result {{{tran 50p $tss 0 2e-10} {set ok = "$&bc_ok"} {set bc_okp = "$ok"} {tran 50p $tss 0 2e-10} {set ok = "$&bc_ok"} {set bc_oko = "$ok"} {set ok = 0} {if $bc_okp eq 1} {if $bc_oko eq 1} {set ok = 1} {if $bc_do gt $bc_dp}} {{let pwk = vector(14)} {let pwk = vector(6)}} 0}

test state-dual-3 {a recovery_removal block loads the pulse's state first and gives each trial both states' lines; a block without the operating point's state fails} -body {
    set ctx [::state_test::rctx]
    set key [bicorner::constraint::stored_key $::state_test::recovery 10e-12 10e-12]
    dict set ctx stored $key {rise {n1# 0.61 n2# 1.8 n3# 0} rise.op {n1# 0.01 n2# 1.8 n3# 0}}
    set lines [split [bicorner::constraint::constraint_pair $ctx $::state_test::recovery 0 0 10e-12 10e-12 2e-9 0 -want rise/removal] \n]
    set first [lsearch $lines reset]
    set out [list [lrange $lines $first-3 $first] [lindex $lines $first+3] [llength [lsearch -all $lines {alterparam bc_ic0 = 0.61}]] \
        [llength [lsearch -all $lines {alterparam bc_ic0 = 0.01}]] [llength [lsearch -all -regexp $lines {^  tran }]]]
    dict set ctx stored $key {rise {n1# 0.61 n2# 1.8 n3# 0}}
    lappend out [fails { bicorner::constraint::constraint_pair $ctx $::state_test::recovery 0 0 10e-12 10e-12 2e-9 0 }]
} -result {{{alterparam bc_ic0 = 0.61} {alterparam bc_ic1 = 1.8} {alterparam bc_ic2 = 0} reset} {set bc_at = 1} 4 3 12 {ff recovery_removal.D.CLK: no stored state for rise.op}}

# The transients of a dual trial are replaced by lines that pass or fail by the loaded state, so
# that ngspice runs the trial's own control lines: every order of pass and fail, from either state.
test state-dual-4 {a dual trial passes only when both histories pass, from either loaded state, and keeps the larger delay} -constraints ngspice -setup {
    rename ::bicorner::constraint::transient ::state_test::transient
    proc ::bicorner::constraint::transient {args} {
        return [join {{  let rv = $ran * 10 + $loaded} {  set ran = "$&rv"} {  if $loaded eq 1} {    set ok = "$pok"} {    set dmeas = "$pd"}
            {  else} {    set ok = "$ook"} {    set dmeas = "$od"} {  end}} \n]
    }
} -body {
    set ctx [::state_test::rctx]
    set tl [bicorner::constraint::constraint_timeline $ctx $::state_test::recovery 10e-12 10e-12 2e-9]
    dict set tl restore {{{set loaded = 1}} {{set loaded = 2}}}
    set t [bicorner::constraint::trial $ctx $tl D 0 [list {$tk + ($x)}] {kind final output {Q 0}} {-($x)} {$x}]
    set deck "* dual trial\nR1 a 0 1\n.control\n"
    set ids {}
    set k 0
    foreach {pok ook pd od} {1 0 3e-10 4e-10  0 1 4e-10 3e-10  1 1 3e-10 4e-10  0 0 4e-10 3e-10} {
        foreach at {1 2} {
            append deck "set pok = $pok\nset ook = $ook\nset pd = $pd\nset od = $od\nset bc_at = $at\nset loaded = $at\nset ran = 0\n$t\n" \
                "echo \"BC arc=c$k status=measured value=\$ok dmeas=\$dmeas ran=\$ran at=\$bc_at\"\n"
            lappend ids c$k
            incr k
        }
    }
    append deck "quit 0\n.endc\n.end\n"
    set res [bicorner::cellsim::by_arc [dict get [bicorner::session::run $deck [file join $tmp dual] -arcs $ids] lines]]
    lmap id $ids { list [dict get $res $id value] [format %g [dict get $res $id dmeas]] [dict get $res $id ran] [dict get $res $id at] }
} -cleanup {
    rename ::bicorner::constraint::transient {}
    rename ::state_test::transient ::bicorner::constraint::transient
} -result {{0 4e-10 12 2} {0 4e-10 21 1} {0 4e-10 12 2} {0 4e-10 21 1} {1 4e-10 12 2} {1 4e-10 21 1} {0 4e-10 12 2} {0 4e-10 21 1}}

# The digests are of the same blocks built before recovery and removal trials ran both histories.
test state-dual-5 {a setup_hold block is unchanged by the two-history trials, from the stored state and with the pulse} -body {
    set ctx [::state_test::ctx]
    dict set ctx stored {setup_hold.D.CLK 10.00 10.00} {rise {n1# 0.61 n2# 1.8 n3# 0} fall {n1# 0 n2# 0 n3# 1.2}}
    set text [bicorner::constraint::constraint_pair $ctx $::state_test::arc 0 0 10e-12 10e-12 2e-9 2]
    set pulse [bicorner::constraint::constraint_pair [dict replace $ctx history pulse] $::state_test::arc 0 0 10e-12 10e-12 2e-9 0]
    list [regexp {bc_at|bc_ok[po]} $text$pulse] [bicorner::session::text_sha $text] [bicorner::session::text_sha $pulse]
} -result {0 04ca476d69c1aa1cad81789c7155df122bea2da9d3338efc7360e514fe8d7e9a f351ccf436961ffe2068c42aa2727cdf00f605e290d19f4c0e8987916d3a9b68}

# ngspice

testConstraint kit [expr {[file isdirectory /opt/pdk/sky130A] && [file isfile [file join $root build ci typical kit.json]]
    && [file isfile [file join $root build ci netlists sky130_fd_sc_hd__dfrtp_2.spice]]}]

# A reset builds the circuit again from the deck: it applies a new .ic parameter and drops an
# alter made before it, so the state lines set every input after the reset.
test state-reset-1 {alterparam and reset set the .ic; an alter before the reset is lost, one after it holds} -constraints ngspice -body {
    set deck "* reset test\n.param p=0.1\n.ic v(a)={p}\nR1 a b 1meg\nC1 a 0 1p\nV1 b 0 pwl(0 0 1 0)\n.control\n"
    set show "let x = v(a)\[0\]\nlet y = v(b)\[0\]\necho \"BC arc=%s status=measured value=\$&x b=\$&y\"\n"
    append deck "alter @V1\[pwl\] = \[ 0 1 1 1 \]\nalterparam p = 0.7\nreset\ntran 1n 10n\n[format $show a]"
    append deck "alter @V1\[pwl\] = \[ 0 1 1 1 \]\ntran 1n 10n\n[format $show b]quit 0\n.endc\n.end\n"
    set res [bicorner::cellsim::by_arc [dict get [bicorner::session::run $deck [file join $tmp reset] -arcs {a b}] lines]]
    list [format %.2f [dict get $res a value]] [format %.2f [dict get $res a b]] [format %.2f [dict get $res b value]] \
        [format %.2f [dict get $res b b]]
} -result {0.70 0.00 0.70 1.00}

# dfrtp_2's master feedback stack (a_639_47) floats: the operating point leaves it near 0 V, a
# clock pulse near 0.6 V, and the recording keeps the latter.
test state-dfrtp-1 {dfrtp_2's recorded state holds the floating stack node where a clock pulse leaves it} -constraints kit -body {
    set spec [::bicorner::spec::read [file join $root spec ci.spec]]
    set name sky130_fd_sc_hd__dfrtp_2
    set ctx [::bicorner::cellsim::with_options [::bicorner::cellsim::context $spec [::bicorner::steps::kit $spec typical] $name \
        [file join $root build ci netlists $name.spice]] constraint]
    dict set ctx state_dir [file join $tmp rec]
    dict set ctx state_cache ""
    set states [::bicorner::constraint::stored_state $ctx [lindex [dict get $spec cells $name arcs] 0] 0.5e-9 0.5e-9]
    set v [dict get $states rise a_639_47#]
    list [dict keys $states] [dict size [dict get $states fall]] [expr {$v > 0.4 && $v < 0.8}]
} -result {{rise fall} 13 1}

test state-dfrtp-2 {record_states records each slew pair once; the decks built after it run no session} -setup {
    # states recorded by earlier test files in this process would be found, not recorded
    set kept $::bicorner::constraint::recorded
    set ::bicorner::constraint::recorded {}
} -body {
    set spec [::bicorner::spec::read [file join $root spec ci.spec]]
    set name sky130_fd_sc_hd__dfrtp_2
    set ctx [::bicorner::cellsim::with_options [::bicorner::cellsim::context $spec [::bicorner::steps::kit $spec typical] $name \
        [file join $root build ci netlists $name.spice]] constraint]
    dict set ctx state_dir [file join $tmp rec2]
    dict set ctx state_cache ""
    set arcs [dict get $spec cells $name arcs]
    ::bicorner::constraint::record_states [list [list $ctx [lindex $arcs 0] 0.1e-9 0.4e-9] [list $ctx [lindex $arcs 1] 0.1e-9 0.4e-9] \
        [list $ctx [lindex $arcs 0] 0.1e-9 0.4e-9] [list $ctx [lindex $arcs 2] 0.1e-9 0.4e-9]]
    set n1 [dict size $::bicorner::constraint::recorded]
    file delete -force [file join $tmp rec2]
    set states [::bicorner::constraint::stored_state $ctx [lindex $arcs 1] 0.1e-9 0.4e-9]
    list $n1 [dict keys $states] [file exists [file join $tmp rec2]] [dict size $::bicorner::constraint::recorded]
} -cleanup {
    set ::bicorner::constraint::recorded [dict merge $kept $::bicorner::constraint::recorded]
} -constraints kit -result {2 {rise rise.op} 0 2}

file delete -force $tmp
cleanupTests
