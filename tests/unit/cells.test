# How the benches read cell functions.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

namespace eval ::cells_test {
    variable sdfrtp [dict create name sky130_fd_sc_hd__sdfrtp_1 ports {CLK D RESET_B SCD SCE Q} \
        ff {args {IQ IQ_N} clocked_on CLK next_state {(D&!SCE) | (SCD&SCE)} clear !RESET_B} \
        pins {CLK {direction input clock true} D {direction input} RESET_B {direction input}
              SCD {direction input} SCE {direction input} Q {direction output function IQ}}]
    variable edfxtp [dict create name sky130_fd_sc_hd__edfxtp_1 ports {CLK D DE Q} \
        ff {args {IQ IQ_N} clocked_on CLK next_state {(D&DE) | (IQ&!DE)}} \
        pins {CLK {direction input clock true} D {direction input} DE {direction input} Q {direction output function IQ}}]
    variable dlclkp [dict create name sky130_fd_sc_hd__dlclkp_4 ports {CLK GATE GCLK} \
        statetable {args {{CLK GATE} M0} table {L L : - : L,L H : - : H,H - : - : N}} \
        pins {CLK {direction input clock true} GATE {direction input} GCLK {direction output state_function (CLK*M0)}
              M0 {direction internal internal_node M0}}]
    # a context holding CELL and a 20/80 header at 1.8 V
    proc ctx {cell} {
        return [dict create cell $cell vdd 1.8 header [dict create slew_derate_from_library 1 \
            slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 \
            slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 \
            input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50] \
            spec [dict create pushout 0.1 glitch_limit 0.1 reference_flatness 0.005 tolerance 0.25e-12 iterations 24 \
                relaxed_floor 2e-9] tstep 50p]
    }
    # CTX with a made-up stored state for each block of ARC at slews TREL and TCON, two nodes a
    # block
    proc with_state {ctx arc {trel 10e-12} {tcon 10e-12}} {
        set values {}
        foreach item [bicorner::constraint::items $ctx $arc] {
            dict set values [lindex $item 0][lindex $item 3] {a_1# 0.61 a_2# 1.8}
        }
        dict set ctx stored [bicorner::constraint::stored_key $arc $trel $tcon] $values
        return $ctx
    }
}

test cells-states-1 {a when condition sets the side pins: D when !SCE runs with SCE 0} -body {
    set arc {id setup_hold.D.CLK kind setup_hold pin D when !SCE}
    bicorner::bench::arc_states [::cells_test::ctx $::cells_test::sdfrtp] $arc
} -result {{levels {SCE 0} iq {}}}

test cells-states-2 {side states naming an output set the stored state (Q 0 gives IQ 0)} -body {
    set arc {id setup_hold.DE.CLK kind setup_hold pin DE side_states {{D 1 Q 0} {D 0 Q 1}}}
    bicorner::bench::arc_states [::cells_test::ctx $::cells_test::edfxtp] $arc
} -result {{levels {D 1} iq 0} {levels {D 0} iq 1}}

test cells-plan-1 {SCE rising with D 1 SCD 0: the output falls (capture); the preamble loads 1} -body {
    set ctx [::cells_test::ctx $::cells_test::sdfrtp]
    set arc {id setup_hold.SCE.CLK kind setup_hold pin SCE side_states {{D 1 SCD 0} {D 0 SCD 1}}}
    set p [bicorner::bench::ff_plan $ctx $arc [lindex [bicorner::bench::arc_states $ctx $arc] 0] rise]
    list [dict get $p kind] [dict get $p q0] [dict get $p q1] [dict get $p l0]
} -result {capture 1 0 0}

test cells-plan-2 {DE falling with D 1 Q 0: the stored state must stay (stay); the preamble needs D 0 DE 1} -body {
    set ctx [::cells_test::ctx $::cells_test::edfxtp]
    set arc {id setup_hold.DE.CLK kind setup_hold pin DE side_states {{D 1 Q 0} {D 0 Q 1}}}
    set p [bicorner::bench::ff_plan $ctx $arc [lindex [bicorner::bench::arc_states $ctx $arc] 0] fall]
    list [dict get $p kind] [dict get $p q0] [dict get $p pre]
} -result {stay 0 {D 0 DE 1}}

test cells-plan-3 {a side state in which the pin moves nothing fails naming it} -body {
    set ctx [::cells_test::ctx $::cells_test::sdfrtp]
    set arc {id setup_hold.SCE.CLK kind setup_hold pin SCE side_states {{D 1 SCD 1}}}
    bicorner::bench::ff_plan $ctx $arc [lindex [bicorner::bench::arc_states $ctx $arc] 0] rise
} -returnCodes error -match glob -result {*SCE moves nothing*}

test cells-r4-1 {R4: the SCE setup rise_constraint comes from SCE's own rising edge in the deck} -body {
    # table_map: setup rise_constraint <- polarity rise; in that block SCE's PWL starts at 0
    # and its first edge goes to VDD, whatever the captured value (with D 1 SCD 0 it is 0)
    set arc {id setup_hold.SCE.CLK kind setup_hold pin SCE side_states {{D 1 SCD 0} {D 0 SCD 1}}}
    set ctx [::cells_test::with_state [::cells_test::ctx $::cells_test::sdfrtp] $arc]
    set text [bicorner::constraint::constraint_pair $ctx $arc 0 0 10e-12 10e-12 2e-9 0]
    set map [bicorner::constraint::table_map $ctx $arc]
    set i [string first "bisection of ts" [string range $text [string first "setup_hold.SCE.CLK/rise/0.0/setup.s0" $text] end]]
    set block [string range $text [string first "setup_hold.SCE.CLK/rise/0.0/setup.s0" $text] end]
    list [lrange $map 0 3] [regexp {let pwc\[1\] = 0\.0\n  let pwc\[2\][^\n]*\n  let pwc\[3\] = 0\.0\n  let pwc\[4\][^\n]*\n  let pwc\[5\] = 1\.8} $block] \
        [regexp {alter @vin_sce\[pwl\] = pwc} $block]
} -result {{setup rise_constraint rise setup} 1 1}

# Transient windows worked out from the timeline, 20/80 thresholds and derate 1 (full ramp =
# transition / 0.6): related 60 ps (ramp 100 ps), constrained 120 ps (ramp 200 ps), reference
# 200 ps.
# edfxtp_1 D (flip-flop) with the pulse history: preamble CLK edges at 150 ps and 150 + 400 + 100
# = 650 ps; the data edge no earlier than 650 + 100 + 200 + 100 = 1050 ps; the tail 100 + 50 + 3 x
# 200 + 300 = 1050 ps. The state is taken at 700 ps, when the clock's last ramp ends (the side
# ramp centred at 150 + 50 + 300 = 500 ps ends at 600 ps), so that the data edge from the stored
# state comes 1050 - 700 = 350 ps in.
test cells-window-1 {a flip-flop's constraint timeline: preamble, earliest data edge and tail} -body {
    set ctx [::cells_test::ctx $::cells_test::edfxtp]
    set arc {id setup_hold.D.CLK kind setup_hold pin D when DE}
    set tl [bicorner::constraint::constraint_timeline [dict replace $ctx history pulse] $arc 60e-12 120e-12 2e-9 200e-12]
    set out [list [dict get $tl pre] [dict get $tl base] [dict get $tl tail] [dict get $tl tclk]]
    set tl [bicorner::constraint::constraint_timeline $ctx $arc 60e-12 120e-12 2e-9 200e-12]
    lappend out [dict get $tl pre] [dict get $tl base] [dict get $tl history]
} -result {{{150.0 100.0} {650.0 100.0}} 1050.0 1050.0 {$tk} {} 350.0 stored}

# edfxtp_1 DE moves inside the pulse at its own slew. At related 10 ps (ramp 16.67 ps) and
# constrained 1.5 ns (ramp 2500 ps) its ramp, centred 300 ps after the clock's first ramp ends,
# would start at 108.33 + 8.33 + 300 - 1250 = -833.33 ps, so the pulse starts at 1041.67 ps and
# the ramp at 100 ps. At constrained 120 ps (ramp 200 ps) the pulse keeps its 108.33 ps.
test cells-window-4 {a constrained pin that moves inside the pulse at a slow slew starts its ramp after the quiet start} -body {
    set ctx [::cells_test::ctx $::cells_test::edfxtp]
    set arc {id setup_hold.DE.CLK kind setup_hold pin DE side_states {{D 1 Q 0} {D 0 Q 1}}}
    set out {}
    foreach tcon {1.5e-9 120e-12} {
        set tl [bicorner::constraint::constraint_timeline [dict replace $ctx history pulse] $arc 10e-12 $tcon 2e-9 200e-12]
        set ramp [expr {[dict get $tl tsw] - [dict get $tl Tc] / 2.0}]
        set pwl [bicorner::bench::pwl_text [bicorner::bench::edges_pwl $ctx 1 [list [list [expr {[dict get $tl tsw] * 1e-12}] $tcon]]]]
        lappend out [format %.2f [lindex [dict get $tl pre] 0 0]] [format %.2f $ramp] [llength $pwl]
    }
    set out
} -result {1041.67 100.00 6 108.33 316.67 6}

test cells-window-2 {a trial places the related edge at base + lead (never before base) and stops tail after its last edge} -body {
    set ctx [::cells_test::ctx $::cells_test::edfxtp]
    set tl [bicorner::constraint::constraint_timeline $ctx {id setup_hold.D.CLK kind setup_hold pin D when DE} 60e-12 120e-12 2e-9 200e-12]
    set t [bicorner::constraint::trial $ctx $tl D 0 [bicorner::constraint::pulse_edges $tl {$x} 2000] \
        [dict create kind capture output {Q 0}] {$x} 0]
    list [regexp {let tkv = 350.0 \+ \(\$x\)\n  if tkv lt 350.0\n    let tkv = 350.0} $t] \
        [regexp {let tsv = \(\$tk \+ tsv \+ 1050\.0\) \* 1e-12} $t] [regexp {destroy all\n  tran 50p \$tss} $t] \
        [regexp {alter @vin_clk\[pwl\] = pwk} $t] [regexp {find v\(Q\) at=\$tse} $t]
} -result {1 1 1 1 1}

test cells-window-3 {a latch from its stored state has no preamble; with the pulse history it closes and reopens first} -body {
    set cell [dict create name l ports {D GATE_N Q} latch {args {IQ IQ_N} enable !GATE_N data_in D} \
        pins {D {direction input} GATE_N {direction input} Q {direction output function IQ}}]
    set ctx [::cells_test::ctx $cell]
    set arc {id setup_hold.D.GATE_N kind setup_hold pin D}
    set tl [bicorner::constraint::constraint_timeline $ctx $arc 60e-12 120e-12 2e-9 200e-12]
    set out [list [dict get $tl pre] [dict get $tl base]]
    set tl [bicorner::constraint::constraint_timeline [dict replace $ctx history pulse] $arc 60e-12 120e-12 2e-9 200e-12]
    lappend out [dict get $tl pre] [dict get $tl rl0] [dict get $tl base]
} -result {{} 350.0 {{150.0 100.0} {650.0 100.0}} 0 1050.0}

test cells-flat-1 {the spec's reference_flatness is the limit the deck puts on the reference's change} -body {
    set arc {id setup_hold.D.CLK kind setup_hold pin D when DE}
    set ctx [::cells_test::with_state [::cells_test::ctx $::cells_test::edfxtp] $arc]
    set out [regexp -all {\n  if \$relv le 0\.005\n} [bicorner::constraint::constraint_pair $ctx $arc 0 0 10e-12 10e-12 2e-9 0]]
    dict set ctx spec reference_flatness 0.02
    lappend out [regexp -all {\n  if \$relv le 0\.02\n} [bicorner::constraint::constraint_pair $ctx $arc 0 0 10e-12 10e-12 2e-9 0]]
} -result {2 2}

test cells-options-1 {constraint_pair: an unknown option fails naming the cell and the arc} -body {
    set ctx [::cells_test::ctx $::cells_test::edfxtp]
    fails { bicorner::constraint::constraint_pair $ctx {id setup_hold.D.CLK kind setup_hold pin D} 0 0 10e-12 10e-12 2e-9 0 -reference 1e-10 }
} -result {sky130_fd_sc_hd__edfxtp_1 setup_hold.D.CLK: unknown option -reference (expected -mode, -warm, -want, -ref, -known)}

test cells-r4-2 {R4: the DE hold fall_constraint comes from the pulse whose second edge falls (polarity rise)} -body {
    set ctx [::cells_test::ctx $::cells_test::edfxtp]
    set arc {id setup_hold.DE.CLK kind setup_hold pin DE side_states {{D 1 Q 0} {D 0 Q 1}}}
    lrange [bicorner::constraint::table_map $ctx $arc] 12 15
} -result {hold fall_constraint rise hold}

test cells-gate-1 {the clock gate's statetable: CLK holds when high, so CLK rising closes; GATE is data} -body {
    bicorner::bench::gate_structure $::cells_test::dlclkp
} -result {clock CLK data GATE state M0 closing rise output GCLK}

test cells-gate-2 {a garbled statetable row fails naming it} -body {
    set c $::cells_test::dlclkp
    dict set c statetable table {L L : L,H - : - : N}
    bicorner::bench::gate_structure $c
} -returnCodes error -match glob -result {*statetable row "L L : L" is not IN : STATE : NEXT*}

test cells-clock-1 {clock side states of sdfrtp: D with SCE 0, SCD with SCE 1, SCE with D != SCD} -body {
    lsort [lmap s [bicorner::bench::clock_states $::cells_test::sdfrtp] {list [bicorner::bench::data_pin $::cells_test::sdfrtp $s] $s}]
} -result {{D {SCE 0 SCD 0}} {D {SCE 0 SCD 1}} {SCD {D 0 SCE 1}} {SCD {D 1 SCE 1}} {SCE {D 0 SCD 1}} {SCE {D 1 SCD 0}}}

test cells-clock-2 {edfxtp: only D with DE 1 moves the next state whatever the stored one} -body {
    bicorner::bench::clock_states $::cells_test::edfxtp
} -result {{DE 1}}

test cells-larger-1 {larger_end: the greater value in both orders; a failed state gives no value} -body {
    set a {status converged value 10}
    set b {status converged value 12}
    set u {status unbracketed value 0}
    list [dict get [bicorner::constraint::larger_end [list $a $b]] value] [dict get [bicorner::constraint::larger_end [list $b $a]] value] \
        [dict get [bicorner::constraint::larger_end [list $a $u]] status] [dict get [bicorner::constraint::larger_end [list $u $a]] status]
} -result {12 12 unbracketed unbracketed}

test cells-sdf-1 {sdf_cond of when conditions; a disjunction fails} -body {
    list [bicorner::libwrite::sdf_cond !SCE] [bicorner::libwrite::sdf_cond DE] [catch {bicorner::libwrite::sdf_cond {A | B}}]
} -result {{SCE == 1'b0} {DE == 1'b1} 1}

test cells-pulse-1 {a flip-flop clock's pulse width is taken with the data going up and down} -body {
    list [bicorner::bench::pulse_dirs $::cells_test::edfxtp CLK] [bicorner::bench::pulse_dirs $::cells_test::sdfrtp RESET_B]
} -result {{up down} up}

cleanupTests
