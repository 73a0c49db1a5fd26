# The setup, hold, recovery and removal benches, and the refinement of their tables. Every end is
# found by a bisection inside ngspice's control loop, one slew pair at a time, and each table then
# gains index points where bilinear interpolation misses a direct bisection at a cell's centre.

namespace eval ::bicorner::constraint {
    namespace path {::bicorner ::bicorner::bench ::bicorner::cellsim}
    # stored states recorded by this process, keyed by the recording deck's text
    variable recorded {}
    # half width (ps) of a bracket around an end's estimate at a starting grid point, which is
    # extrapolated from few pairs; elsewhere one bisection narrows a bracket to the tolerance
    variable grid_width 4.0
    # an end's estimate fits the values at this many nearest pairs
    variable neighbours 10
    # a constraint table's cell is split when its centre error passes this share of the bound:
    # in a cell bent like a square root (small slews) the worst error lies near the quarter
    # point, about 1.2 times the centre's
    variable split_share 0.8
    # outward moves a warm bisection bracket may make before its end is unbracketed
    variable grow_moves 8

    # Before every constraint trial the cell holds the state opposite to the one the trial
    # captures, as a pulse of the related pin leaves it (a recovery or removal trial's with its
    # asynchronous pin asserted). The trial starts from that state as recorded, or runs the pulse
    # itself as a preamble. A recovery or removal trial runs twice, once from that state and once
    # from the operating point with the pin asserted (a reset with the clock stopped), and passes
    # only when both pass. The pulse's first ramp starts 100 ps in, after a quiet start
    # from the operating point, and the pulse holds its level 400 ps between its ramps. A
    # flip-flop's side pins move to their measured levels 300 ps into that level, once the state
    # is loaded and 100 ps before the pulse ends.
    variable preamble_start 100.0
    variable preamble_width 400.0
    variable side_switch 300.0
    # a trial's earliest data edge lies 200 ps plus half a related ramp after the preamble's
    # last ramp, or after the start, so that the cell is at rest when the trial begins
    variable quiet 200.0
    # the side pins' transition (s) is short, 10 ps, because they move inside the preamble, away
    # from every measured edge
    variable side_edge 10e-12
    # a transient runs 3 reference delays past the related edge, and a generous 4 ns (in ps)
    # while no reference delay is known yet
    variable settle_unknown 4000.0
    # Bisection brackets start 1 ps past the skews at which a pulse of full-swing ramps first fits
    # (ts + th > Tc), so that the pulse's ramps never meet. A contour point's bracket reaches at
    # most 1 ps below the setup end, and the contour's first hold skew lies 2 ps past the fit at
    # the setup end, so that this low end still fits by 1 ps. All three are integers: they are
    # written into the control loop as they are.
    variable fit_margin 1
    variable below_setup 1
    variable contour_margin 2
    # a capture's delay is measured from 1 ps before the related ramp begins
    variable td_lead 1.0
}

# Stimulus plan of a constraint arc at one slew pair, timeline in ps. R is the relaxed skew and
# REF the reference delay (s), {} while it is being measured. The related edge of each trial sits
# at $tk, which `trial` sets from the trial's own skews. A data edge never lies less than `base`
# from the start, and the transient stops `tail` after the last data edge that the trial moves
# after the related edge.
proc ::bicorner::constraint::constraint_timeline {ctx arc trel tcon R {ref {}}} {
    variable preamble_start
    variable preamble_width
    variable side_switch
    variable quiet
    variable settle_unknown
    set cell [dict get $ctx cell]
    set class [cell_class $cell]
    lassign [closing_edge $cell] rpin redge
    set rl0 [expr {$redge eq "rise" ? 0 : 1}]
    set Tr [full_ramp $ctx $trel $redge]
    set Tc [full_ramp $ctx $tcon rise]
    set Tcf [full_ramp $ctx $tcon fall]
    set Rp [expr {$R * 1e12}]
    set Trp [expr {$Tr * 1e12}]
    set Tcp [expr {max($Tc, $Tcf) * 1e12}]
    set hist [history $ctx $arc]
    set tstate {}
    if {$hist in {pulse stored}} {
        set moves [expr {$class eq "ff" && [dict get $arc kind] eq "setup_hold" && [pin_moves $ctx $arc]}]
        # A constrained pin that moves inside the pulse ramps at its own slew, whose half ramp
        # can reach back past the start (edfxtp_1 DE at 1.5 ns), so the pulse starts late enough
        # for that ramp to begin after the quiet start too.
        set tpre [expr {$preamble_start + $Trp / 2.0}]
        if {$moves} { set tpre [expr {max($tpre, $preamble_start + $Tcp / 2.0 - $Trp / 2.0 - $side_switch)}] }
        set tfall [expr {$tpre + $preamble_width + $Trp}]
        set pre [list [list $tpre $Trp] [list $tfall $Trp]]
        set base [expr {ceil($tfall + $Trp + $quiet + $Tcp / 2.0)}]
        set tsw [expr {$tpre + $Trp / 2.0 + $side_switch}]
        # the stored state is the pulse's at the first whole ps after its last ramp (the
        # constrained pin's, when it moves inside the pulse, may end after the clock's)
        set tstate [expr {ceil(max($tfall + $Trp / 2.0, $moves ? $tsw + $Tcp / 2.0 : 0.0))}]
    }
    if {$hist eq "stored"} {
        # A trial from the stored state runs as the same trial after the pulse would from
        # tstate on, so that nodes still settling after the pulse (dfsbp_1's, 200 ps on) settle
        # alike: its timeline is the pulse's moved earlier by tstate.
        set pre {}
        set tsw {}
        set base [expr {$base - $tstate}]
    }
    set settle [expr {$ref eq "" ? $settle_unknown : 3.0 * $ref * 1e12}]
    set tail [expr {ceil($Tcp / 2.0 + $Trp / 2.0 + $settle + 300.0)}]
    return [dict create rpin $rpin redge $redge rl0 $rl0 Tr $Trp Tc $Tcp \
        Tc_rise [expr {$Tc * 1e12}] Tc_fall [expr {$Tcf * 1e12}] R [format %.2f $Rp] \
        tclk {$tk} base $base tail $tail pre $pre class $class tsw $tsw history $hist tstate $tstate \
        dual [expr {[dict get $arc kind] eq "recovery_removal"}]]
}

# Control lines of one trial, leaving set variables `ok` (1 pass, 0 fail) and `dmeas`. EDGES are
# the constrained pin's edge times (ps expressions). On a constraint timeline (key base) LEAD and
# TAIL (ps expressions) are how far the trial's data edges reach before and after the related
# edge. The related edge is placed at base + LEAD, and the transient ends the timeline's tail
# after the later of the related edge and its last data edge. A timeline with key dual set runs
# the trial from both histories (dual_trial).
proc ::bicorner::constraint::trial {ctx tl pin level0 edges crit {lead 0} {tail 0}} {
    if {[dict exists $tl dual] && [dict get $tl dual]} {
        return [dual_trial $ctx $tl $pin $level0 $edges $crit $lead $tail]
    }
    return [transient $ctx $tl $pin $level0 $edges $crit $lead $tail]
}

# A recovery or removal trial, passing only when the cell passes both after the clock pulse (with
# the pin asserted) and from the operating point (with the pin asserted), in two transients. A
# pulse timeline runs the pulse before the first and no preamble before the second. A stored one
# takes its two states from the timeline's key restore {PULSE_LINES OP_LINES}. Each reset costs
# about as much as a transient, so the trial starts from whichever state is loaded (set variable
# bc_at, 1 the pulse's, 2 the operating point's) and loads the other once.
proc ::bicorner::constraint::dual_trial {ctx tl pin level0 edges crit lead tail} {
    set one [list $pin $level0 $edges $crit $lead $tail]
    set keep(p) [list {set bc_okp = "$ok"} {set bc_dp = "$dmeas"}]
    set keep(o) [list {set bc_oko = "$ok"} {set bc_do = "$dmeas"}]
    if {[dict get $tl history] eq "pulse"} {
        set lines [list [transient $ctx $tl {*}$one] {*}$keep(p) \
            [transient $ctx [dict replace $tl pre {}] {*}$one] {*}$keep(o)]
    } else {
        lassign [dict get $tl restore] load(p) load(o)
        set t [transient $ctx $tl {*}$one]
        set lines [list {  if $bc_at eq 1} $t {*}$keep(p) {*}$load(o) {  set bc_at = 2} $t {*}$keep(o) \
            {  else} $t {*}$keep(o) {*}$load(p) {  set bc_at = 1} $t {*}$keep(p) {  end}]
    }
    # dmeas is the larger delay of the two, the slower history's, which then sets both push-out limits
    lappend lines {  set ok = 0} {  if $bc_okp eq 1} {    if $bc_oko eq 1} {      set ok = 1} {    end} {  end} \
        {  set dmeas = "$bc_dp"} {  if $bc_do gt $bc_dp} {    set dmeas = "$bc_do"} {  end}
    return [join $lines \n]
}

# control lines of one transient of a trial, as `trial` takes them
proc ::bicorner::constraint::transient {ctx tl pin level0 edges crit lead tail} {
    set vec pwc
    set lv $level0
    set fe {}
    foreach e $edges {
        lappend fe [list $e [dict get $tl Tc_[dir $lv]]]
        set lv [expr {1 - $lv}]
    }

    # related edge and stop time
    set lines {}
    if {[dict exists $tl base]} {
        set base [dict get $tl base]
        lappend lines "  let tkv = $base + ($lead)" "  if tkv lt $base" "    let tkv = $base" "  end" \
            {  set tk = "$&tkv"}
        set redges [concat [dict get $tl pre] [list [list {$tk} [dict get $tl Tr]]]]
        lappend lines [control_pwl $ctx pwk [dict get $tl rl0] $redges] "  alter @[src [dict get $tl rpin]]\[pwl\] = pwk"
        # levels are read 1 ps before the end, because the printed stop time may round past the
        # last point
        lappend lines "  let tsv = $tail" "  if tsv lt 0" "    let tsv = 0" "  end" \
            "  let tsv = (\$tk + tsv + [dict get $tl tail]) * 1e-12" {  set tss = "$&tsv"} \
            {  let tsv = tsv - 1e-12} {  set tse = "$&tsv"}
        set tstop {$tss}
        set tmeas {$tse}
    } else {
        set tstop [dict get $tl tstop]
        set tmeas $tstop
    }

    lappend lines [control_pwl $ctx $vec $level0 $fe]
    lappend lines "  alter @[src $pin]\[pwl\] = $vec"
    # the plots of earlier trials go, since each one makes the next transient slower
    lappend lines "  destroy all" "  [tran_line $ctx [dict get $ctx tstep] $tstop]"
    lappend lines {*}[criterion $ctx $tl $pin $level0 $edges $crit $tmeas]
    lappend lines {  set ok = "$&bc_ok"} {  set dmeas = "$&bc_d"}
    return [join $lines \n]
}

# Criterion lines of a trial, setting bc_ok and bc_d, by kind:
#   capture  related edge to output within $dlim, and the output at its new level at the end
#   follow   data edge to output within $dlim, and the output at its new level at the end
#   stay     the output within the glitch limit of its level from a time on (a ps expression)
#   final    the output at its new level at the end
proc ::bicorner::constraint::criterion {ctx tl pin level0 edges crit tstop} {
    variable td_lead
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx vdd]
    set g [expr {[dict get $ctx spec glitch_limit] * $vdd}]
    lassign [dict get $crit output] out olevel0
    set olevel1 [expr {1 - $olevel0}]
    set oedge [dir $olevel0]
    set vout [vth $ctx output_threshold_pct $oedge]
    if {[string index $tstop 0] ne "\$"} { set tstop "${tstop}p" }
    set lines {}
    switch -- [dict get $crit kind] {
        capture {
            set redge [dict get $tl redge]
            set vrel [vth $ctx input_threshold_pct $redge]
            if {[dict exists $crit td]} {
                set td "[format %.2f [dict get $crit td]]p"
            } elseif {[string is double -strict [dict get $tl tclk]]} {
                set td "[format %.2f [expr {[dict get $tl tclk] - [dict get $tl Tr] / 2.0 - $td_lead}]]p"
            } else {
                lappend lines "  let tdv = ([dict get $tl tclk] - [format %.2f [expr {[dict get $tl Tr] / 2.0 + $td_lead}]]) * 1e-12" \
                    {  set tds = "$&tdv"}
                set td {$tds}
            }
            lappend lines "  let bc_d = -1" \
                "  meas tran bc_d trig v([dict get $tl rpin]) val=$vrel [dict get $tl redge]=1 td=$td targ v($out) val=$vout $oedge=1 td=$td"
            set ql [expr {$olevel1 * $vdd}]
            lappend lines "  let bc_qe = -1" "  meas tran bc_qe find v($out) at=$tstop" \
                "  let bc_ok = (bc_d gt 0) and (bc_d le \$dlim) and (abs(bc_qe - $ql) le $g)"
            if {[dict exists $crit keep] && [dict get $crit keep]} {
                # the output keeps its new level, within the glitch limit, from when it first
                # enters that band to the end
                set band [expr {$olevel1 ? $ql - $g : $ql + $g}]
                lappend lines "  let bc_kt = -1" \
                    "  meas tran bc_kt when v($out)=$band $oedge=1 td=$td" \
                    "  let bc_kf = abs(bc_kt) + 1e-12" {  set kfs = "$&bc_kf"} \
                    "  let bc_km = -1" "  meas tran bc_km [expr {$olevel1 ? "min" : "max"}] v($out) from=\$kfs to=$tstop" \
                    "  let bc_ok = bc_ok and (bc_kt gt 0) and (bc_km gt -1) and (abs(bc_km - $ql) le $g + 1e-6)"
            }
        }
        follow {
            set cedge [dir $level0]
            set vin [vth $ctx input_threshold_pct $cedge]
            lappend lines "  let bc_d = -1" \
                "  meas tran bc_d trig v($pin) val=$vin $cedge=1 targ v($out) val=$vout $oedge=1"
            set ql [expr {$olevel1 * $vdd}]
            lappend lines "  let bc_qe = -1" "  meas tran bc_qe find v($out) at=$tstop" \
                "  let bc_ok = (bc_d gt 0) and (bc_d le \$dlim) and (abs(bc_qe - $ql) le $g)"
        }
        stay {
            # the output must hold level `hold` (0/1) from time `from` (ps expression) to the end
            set hl [expr {[dict get $crit hold] * $vdd}]
            lappend lines "  let bc_tf = ([dict get $crit from]) * 1e-12" {  set tfs = "$&bc_tf"} \
                "  let bc_d = -1" "  let bc_qmin = -1" "  let bc_qmax = -1" \
                "  meas tran bc_qmin min v($out) from=\$tfs to=$tstop" \
                "  meas tran bc_qmax max v($out) from=\$tfs to=$tstop" \
                "  let bc_ok = (bc_qmin gt -1) and (abs(bc_qmin - $hl) le $g) and (abs(bc_qmax - $hl) le $g)"
        }
        final {
            # the output ends within the glitch limit of its new level
            set ql [expr {(1 - $olevel0) * $vdd}]
            lappend lines "  let bc_d = 0" "  let bc_qe = -1" "  meas tran bc_qe find v($out) at=$tstop" \
                "  let bc_ok = (abs(bc_qe - $ql) le $g)"
        }
        default { error "unknown criterion [dict get $crit kind]" }
    }
    return $lines
}

# The bisection block (decks/constraint.sp) of variable VAR over [LO, HI] ps. GROW {LOMIN HIMAX
# STEP} lets a bracket that does not bracket move outward within [LOMIN, HIMAX] by a doubling
# step, at most grow_moves times. Without it the bracket is fixed.
proc ::bicorner::constraint::bisection {ctx id var lo hi trial save {lopass unbracketed} {k0 0} {grow {}}} {
    variable grow_moves
    set tol [format %.4f [expr {[dict get $ctx spec tolerance] * 1e12}]]
    set kmax [expr {[dict get $ctx spec iterations] + 1}]
    if {[llength $grow]} {
        lassign $grow lomin himax step
        set gmax $grow_moves
    } else {
        lassign [list $lo $hi 0] lomin himax step
        set gmax 0
    }
    return [deck::fill [deck::template constraint] [dict create ARC $id VAR $var \
        LO [num_or_var $lo] HI [num_or_var $hi] TOL $tol KMAX $kmax TRIAL $trial SAVE $save LOPASS $lopass K0 $k0 \
        LOMIN [num_or_var $lomin] HIMAX [num_or_var $himax] STEP [num_or_var $step] GROWMAX $gmax] constraint.sp]
}

# a number to 0.01 (ps), or a control-language variable reference as it is
proc ::bicorner::constraint::num_or_var {v} {
    if {[string index $v 0] eq "\$"} { return $v }
    return [format %.2f $v]
}

# the constrained pin's edges (ps expressions) at setup skew TS and hold skew TH, each a number
# or "$x"
proc ::bicorner::constraint::pulse_edges {tl ts th} {
    set tclk [dict get $tl tclk]
    return [list "$tclk - ($ts)" "$tclk + ($th)"]
}

# the relaxed skew (s): both full ramps plus twice the reference delay REF (s), never less than
# the spec's floor
proc ::bicorner::constraint::relaxed {ctx trel tcon ref} {
    set cell [dict get $ctx cell]
    lassign [closing_edge $cell] rpin redge
    set r [expr {[full_ramp $ctx $tcon rise] + [full_ramp $ctx $trel $redge] + 2.0 * $ref}]
    return [expr {max($r, [dict get $ctx spec relaxed_floor])}]
}

# Control lines of one constraint arc at one slew pair (I of the related transition, J of the
# constrained one): reference delays at R and 1.5 R and their flatness check, both ends of each
# polarity, and CONTOUR contour points between them. Status ids read ARC/POL/I.J/END, END being
# setup, hold, recovery, removal, ref or contour.K.
#   -mode all|refs     refs runs the reference delays alone
#   -warm {POL/END {LO HI}}  brackets (ps) such ends start from, moving outward when they do not
#                      bracket
#   -want {POL/END ...}  only those ends and their polarities' references (all when empty)
#   -ref S             the reference delay expected, which sets how long a transient runs
#   -known {POL/refSFX BCDICT}  reference lines an earlier session printed at this pair and
#                      relaxed skew, whose values are used instead of running those trials again
proc ::bicorner::constraint::constraint_pair {ctx arc i j trel tcon R contour args} {
    variable side_edge
    variable fit_margin
    variable below_setup
    variable contour_margin
    set cell [dict get $ctx cell]
    set o [dict merge {mode all warm {} want {} ref {} known {}} \
        [util::options "[dict get $cell name] [dict get $arc id]" $args {mode warm want ref known}]]
    set mode [dict get $o mode]
    set warm [dict get $o warm]
    set want [dict get $o want]
    set kind [dict get $arc kind]
    set pin [dict get $arc pin]

    set tl [constraint_timeline $ctx $arc $trel $tcon $R [dict get $o ref]]
    set Rp [dict get $tl R]
    set Tc [dict get $tl Tc]
    set tclk [dict get $tl tclk]
    set p [dict get $ctx spec pushout]
    set flatness [dict get $ctx spec reference_flatness]
    lassign [state_output $cell] out inv
    set lines [list "* ==== [dict get $arc id] slew pair $i.$j: related [dict get $tl rpin] [ps $trel] ps, constrained $pin [ps $tcon] ps, relaxed $Rp ps"]
    set lo_edge [format %.2f [expr {$Tc - $Rp + $fit_margin}]]

    if {$kind eq "setup_hold"} {
        set pols {rise fall}
    } else {
        # the asynchronous pin's release edge is its only constrained edge
        set act [async_state $cell $pin]
        set pols [list [expr {[dict get [async_pins $cell] $pin] ? "rise" : "fall"}]]
    }
    set plist [items $ctx $arc]
    set all_ends [expr {$kind eq "setup_hold" ? {setup hold} : {recovery removal}}]
    set hist [dict get $tl history]
    if {$hist eq "stored"} {
        set stored [stored_state $ctx $arc $trel $tcon]
        set nodes [dict keys [lindex [dict values $stored] 0]]
        lappend lines {*}[state_cards $nodes]
    }
    lappend lines [save_card [list "v([dict get $tl rpin])" "v($pin)" "v($out)"]]

    set tl0 $tl
    foreach item $plist {
        lassign $item pol state k sfx
        set tl $tl0
        set run_ends [expr {[llength $want] ? [lmap e $all_ends {expr {"$pol/$e" in $want ? $e : [continue]}}] : $all_ends}]
        if {$contour > 0} { set run_ends $all_ends }
        if {![llength $run_ends]} continue
        set base "[dict get $arc id]/$pol/$i.$j"
        set l0 [expr {$pol eq "rise" ? 0 : 1}]
        set lp $l0
        set pre_edges {}

        # the stored state
        if {$hist eq "stored"} {
            if {![dict exists $stored $pol$sfx]} { error "[dict get $cell name] [dict get $arc id]: no stored state for $pol$sfx" }
            lappend lines {*}[state_lines $ctx $arc $nodes [dict get $stored $pol$sfx]]
            if {[dict get $tl dual]} {
                if {![dict exists $stored $pol$sfx.op]} { error "[dict get $cell name] [dict get $arc id]: no stored state for $pol$sfx.op" }
                dict set tl restore [list [state_lines $ctx $arc $nodes [dict get $stored $pol$sfx]] \
                    [state_lines $ctx $arc $nodes [dict get $stored $pol$sfx.op]]]
                lappend lines "set bc_at = 1"
            }
        }

        # stimulus and criterion
        if {$kind eq "setup_hold" && [dict get $tl class] eq "ff"} {
            set plan [ff_plan $ctx $arc $state $pol]
            set ol0 [expr {[dict get $plan q0] ^ $inv}]
            set crit_s [dict create kind [dict get $plan kind] output [list $out $ol0]]
            if {[dict get $plan kind] eq "stay"} {
                dict set crit_s hold $ol0
                dict set crit_s from "$tclk - [expr {[dict get $tl Tr] / 2.0}]"
            }
            # With a clock pulse, the side pins take their levels at the pulse's edge, then the
            # main levels while the clock is high. From a stored state they hold the main levels.
            # Every side pin is set in each block, because an earlier block may have moved it.
            if {$hist eq "pulse"} {
                set lp [dict get $plan pre $pin]
                if {$lp != $l0} { set pre_edges [list [dict get $tl tsw]] }
            }
            dict for {sp sv} [dict get $plan main] {
                set pv [expr {$hist eq "pulse" ? [dict get $plan pre $sp] : $sv}]
                set e [expr {$pv == $sv ? {} : [list [list [expr {[dict get $tl tsw] * 1e-12}] $side_edge]]}]
                lappend lines "alter @[src $sp]\[pwl\] = \[ [pwl_text [edges_pwl $ctx $pv $e]] \]"
            }
            set ref_edges [concat $pre_edges [pulse_edges $tl $Rp $Rp]]
            set ref2_edges [concat $pre_edges [pulse_edges $tl [expr {1.5 * $Rp}] [expr {1.5 * $Rp}]]]
        } elseif {$kind eq "setup_hold" && [dict get $tl class] eq "clock_gate"} {
            # enabling (the enable pulses high): the clock edge reaches the gated clock within
            # the push-out, which then keeps its level; disabling: the gated clock stays low
            set ol0 0
            if {$l0 == 0} {
                set crit_s [dict create kind capture output [list $out 0] keep 1]
            } else {
                set crit_s [dict create kind stay output [list $out 0] hold 0 \
                    from "$tclk - [expr {[dict get $tl Tr] / 2.0}]"]
            }
            set ref_edges [pulse_edges $tl $Rp $Rp]
            set ref2_edges [pulse_edges $tl [expr {1.5 * $Rp}] [expr {1.5 * $Rp}]]
        } elseif {$kind eq "setup_hold"} {
            set ol0 [expr {$l0 ^ $inv}]
            set crit_s [dict create kind follow output [list $out $ol0]]
            set ref_edges [pulse_edges $tl $Rp $Rp]
            set ref2_edges [pulse_edges $tl [expr {1.5 * $Rp}] [expr {1.5 * $Rp}]]
        } else {
            set ol0 [expr {$act ^ $inv}]
            set crit_s [dict create kind capture output [list $out $ol0]]
            set ref_edges [list "$tclk - $Rp"]
            set ref2_edges [list "$tclk - [expr {1.5 * $Rp}]"]
        }

        # reference delays
        set R15 [expr {1.5 * $Rp}]
        if {$mode eq "refs"} {
            lappend lines "set dlim = 1" [trial $ctx $tl $pin $lp $ref_edges $crit_s $Rp] {set ref1 = "$dmeas"} \
                "echo \"BC arc=$base/ref0$sfx status=measured value=\$ref1 relaxed=$Rp unit=s\""
            continue
        }
        # the references a session at this pair and relaxed skew has measured are not run again
        set known {}
        if {[dict exists $o known $pol/ref$sfx]} { set known [dict get $o known $pol/ref$sfx] }
        set refs [list $ctx $tl $pin $lp $ref_edges $ref2_edges $crit_s $Rp $R15 $known]
        if {[dict get $crit_s kind] eq "stay"} {
            # no delay to refer to: the output must hold at relaxed and at 1.5 x relaxed
            lappend lines {*}[reference_lines {*}$refs {ok1 ok2} {holds holds15} ok]
            lappend lines \
                "echo \"BC arc=$base/ref$sfx status=measured value=0 holds=\$ok1 holds15=\$ok2 relaxed=$Rp reused=[llength $known] unit=s\"" \
                {set flat = 0} {set ref1 = 0} {set ref2 = 0} \
                {if $ok1 eq 1} {  if $ok2 eq 1} {    set flat = 1} {  end} {end} \
                {if $flat eq 1}
        } else {
            lappend lines {*}[reference_lines {*}$refs {ref1 ref2} {value value15} dmeas]
            lappend lines \
                {let rel = abs($ref2 - $ref1) / abs($ref1)} {set relv = "$&rel"} \
                "echo \"BC arc=$base/ref$sfx status=measured value=\$ref1 value15=\$ref2 flat=\$relv relaxed=$Rp reused=[llength $known] unit=s\"" \
                "let dl = \$ref1 * [expr {1.0 + $p}]" {set dlim = "$&dl"} \
                {set flat = 0} \
                {if $ref1 gt 0} \
                "  if \$relv le $flatness" {    set flat = 1} {  end} {end} \
                {if $flat eq 1}
        }

        # ends, when the reference is flat
        if {$kind eq "setup_hold"} {
            set crit_h [expr {[dict get $tl class] in {ff clock_gate} ? $crit_s :
                [dict create kind stay output [list $out $ol0] hold [expr {1 - $ol0}] from "$tclk + \$x - [expr {$Tc / 2.0}]"]}]
            if {"setup" in $run_ends} {
                lassign [bracket $warm $pol/setup $lo_edge $Rp] slo shi sgrow
                # a cold bracket's high end is the relaxed trial that passed above: it is not run again
                set sk [expr {$shi == $Rp ? 1 : 0}]
                lappend lines [bisection $ctx $base/setup$sfx ts $slo $shi \
                    [trial $ctx $tl $pin $lp [concat $pre_edges [pulse_edges $tl {$x} $Rp]] $crit_s {$x} 0] \
                    s_$pol unbracketed $sk $sgrow]
            }
            if {"hold" in $run_ends} {
                lassign [bracket $warm $pol/hold $lo_edge $Rp] hlo hhi hgrow
                set hk [expr {$hhi == $Rp && $crit_h eq $crit_s ? 1 : 0}]
                lappend lines [bisection $ctx $base/hold$sfx th $hlo $hhi \
                    [trial $ctx $tl $pin $lp [concat $pre_edges [pulse_edges $tl $Rp {$x}]] $crit_h $Rp {$x}] \
                    h_$pol unbracketed $hk $hgrow]
            }
            if {$contour > 0} {
                # A contour runs once both ends converged. Otherwise one line says so, so that a
                # cache entry short of every contour line is never taken for one that ran none.
                lappend lines "set c_ok = 0" "if \$s_${pol}_ok eq 1" "  if \$h_${pol}_ok eq 1" "    set c_ok = 1" "  end" "end" \
                    {if $c_ok eq 1}
                # contour hold skews from the hold end, or from where a pulse of full-swing ramps
                # at the setup end first fits (ts + th > Tc), up to relaxed
                lappend lines "let th0v = $Tc - \$s_$pol + $contour_margin" "if th0v lt \$h_$pol" "  let th0v = \$h_$pol" {end} \
                    {set th0 = "$&th0v"} "echo \"BC arc=$base/contour$sfx/start status=measured value=\$th0 unit=ps\""
                # From the relaxed hold skew inwards, each point's bracket starts one tolerance
                # either side of the point before (the setup end for the first) and moves outward
                # within [clo, relaxed], since the contour rises only where the hold skew is short.
                set half [format %.4f [expr {[dict get $ctx spec tolerance] * 1e12}]]
                set cw [format %.4f [expr {2.0 * $half}]]
                lappend lines "set cprev = \"\$s_$pol\""
                for {set k $contour} {$k >= 1} {incr k -1} {
                    lappend lines "let thv = \$th0 + ($Rp - \$th0) * [format %.6f [expr {($k / ($contour + 1.0)) ** 2}]]" {set thk = "$&thv"} \
                        "let lov = \$s_$pol - $below_setup" "let lo2 = $Tc - \$thk + $fit_margin" \
                        {if lo2 gt lov} {  let lov = lo2} {end} {set clo = "$&lov"} \
                        "let wlo = \$cprev - $half" {if wlo lt lov} {  let wlo = lov} {end} {set cwlo = "$&wlo"} \
                        "let whi = wlo + $cw" "if whi gt $Rp" "  let whi = $Rp" {end} {set cwhi = "$&whi"} \
                        [bisection $ctx $base/contour.$k$sfx ts {$cwlo} {$cwhi} \
                            [trial $ctx $tl $pin $lp [concat $pre_edges [pulse_edges $tl {$x} {$thk}]] $crit_s {$x} {$thk}] c_$k ramp_bound \
                            0 [list {$clo} $Rp $cw]] \
                        "set cprev = \"\$c_$k\"" \
                        "echo \"BC arc=$base/contour.$k$sfx/th status=measured value=\$thk unit=ps\""
                }
                lappend lines "else" "  echo \"BC arc=$base/contour$sfx status=measured value=0 unit=points\"" "end"
            }
        } else {
            set crit_r [dict create kind stay output [list $out $ol0] hold $ol0 \
                from "$tclk - [expr {[dict get $tl Tr] / 2.0}]"]
            if {"recovery" in $run_ends} {
                lassign [bracket $warm $pol/recovery [expr {-$Rp}] $Rp] rlo rhi rgrow
                lappend lines [bisection $ctx $base/recovery ts $rlo $rhi \
                    [trial $ctx $tl $pin $l0 [list "$tclk - (\$x)"] $crit_s {$x} {-($x)}] r_$pol unbracketed \
                    [expr {$rhi == $Rp ? 1 : 0}] $rgrow]
            }
            if {"removal" in $run_ends} {
                lassign [bracket $warm $pol/removal [expr {-$Rp}] $Rp] mlo mhi mgrow
                lappend lines [bisection $ctx $base/removal th $mlo $mhi \
                    [trial $ctx $tl $pin $l0 [list "$tclk + (\$x)"] $crit_r {-($x)} {$x}] m_$pol unbracketed 0 $mgrow]
            }
        }

        lappend lines "else"
        foreach e $run_ends {
            lappend lines "  echo \"BC arc=$base/$e$sfx status=unflat value=0 ref=\$ref1 ref15=\$ref2\""
        }
        lappend lines "end"
    }
    return [join $lines \n]
}

# The two reference trials, at relaxed (R) and at 1.5 x relaxed (R15), leave their results (set
# variable FROM of each) in the set variables VARS. With KNOWN, an earlier session's reference
# line, its fields KEYS are used and no trial is run.
proc ::bicorner::constraint::reference_lines {ctx tl pin lp edges edges15 crit R R15 known vars keys from} {
    lassign $vars v1 v2
    lassign $keys k1 k2
    if {[llength $known]} {
        return [list "set dlim = 1" "set $v1 = [dict get $known $k1]" "set $v2 = [dict get $known $k2]"]
    }
    return [list "set dlim = 1" \
        [trial $ctx $tl $pin $lp $edges $crit $R] "set $v1 = \"\$$from\"" \
        [trial $ctx $tl $pin $lp $edges15 $crit $R15] "set $v2 = \"\$$from\""]
}

# {LO HI GROW} (ps): the warm bracket WARM gives for KEY (POL/END), clipped to the cold one [LO, HI]
# and free to move outward within it by GROW {LO HI WIDTH}, else the cold one and no GROW
proc ::bicorner::constraint::bracket {warm key lo hi} {
    if {![dict exists $warm $key]} { return [list $lo $hi {}] }
    lassign [dict get $warm $key] wlo whi
    set wlo [expr {max($wlo, $lo)}]
    set whi [expr {min($whi, $hi)}]
    if {!($wlo < $whi)} { return [list $lo $hi {}] }
    return [list [format %.2f $wlo] [format %.2f $whi] [list $lo $hi [format %.2f [expr {$whi - $wlo}]]]]
}

# side levels {PIN level}: asynchronous pins inactive, and for a recovery_removal arc the
# next_state inputs at levels that capture the level opposite to the asynchronous action
proc ::bicorner::constraint::constraint_levels {ctx arc} {
    set cell [dict get $ctx cell]
    set levels [async_pins $cell]
    if {[dict get $arc kind] eq "recovery_removal"} {
        set pin [dict get $arc pin]
        set act [async_state $cell $pin]
        dict set levels $pin [expr {1 - [dict get $levels $pin]}]
        set a [data_levels $cell [expr {1 - $act}]]
        set levels [dict merge $levels $a]
    }
    return $levels
}

# stored state

# {POL STATE K SFX} of each block of an arc's trials: every side state (a flip-flop's setup_hold
# arc may have several) at each polarity, SFX the side state's status suffix
proc ::bicorner::constraint::items {ctx arc} {
    set ff [expr {[dict get $arc kind] eq "setup_hold" && [cell_class [dict get $ctx cell]] eq "ff"}]
    set states [expr {$ff ? [arc_states $ctx $arc] : [list {}]}]
    set multi [expr {[llength $states] > 1}]
    set out {}
    foreach state $states k [util::range [llength $states]] {
        foreach pol [polarities $ctx $arc] { lappend out [list $pol $state $k [expr {$multi ? ".s$k" : ""}]] }
    }
    return $out
}

# The history before an arc's trials: the state a clock pulse leaves, as recorded (stored), or
# the pulse itself when the context's key history is pulse (pulse). A recovery_removal arc takes
# the same history with its asynchronous pin asserted through the pulse, because the floating
# nodes of the feedback stacks follow the clock while the pin holds the latches: from the
# operating point instead, dfrtp_2's recovery ends came out up to 24 ps optimistic. The operating
# point is a history too (a reset with the clock stopped), from which dfrtp_2's removal ends come
# out up to 116 ps larger, so a recovery_removal trial passes only from both (dual_trial).
proc ::bicorner::constraint::history {ctx arc} {
    if {[dict exists $ctx history] && [dict get $ctx history] eq "pulse"} { return pulse }
    return stored
}

# 1 when a flip-flop's constrained pin moves inside the clock pulse in a block of ARC (its level
# loading the stored state differs from its level before the trial's pulse)
proc ::bicorner::constraint::pin_moves {ctx arc} {
    foreach item [items $ctx $arc] {
        lassign $item pol state
        set plan [ff_plan $ctx $arc $state $pol]
        if {[dict get $plan pre [dict get $arc pin]] != [dict get $plan l0]} { return 1 }
    }
    return 0
}

# the cards of a stored state: an .ic on every node of NODES at a parameter that each block sets
proc ::bicorner::constraint::state_cards {nodes} {
    set out {}
    foreach node $nodes k [util::range [llength $nodes]] {
        lappend out ".param bc_ic$k=0" ".ic v(xdut.$node)={bc_ic$k}"
    }
    return $out
}

# Control lines that start a block from the stored state VALUES {NODE V} of NODES. The reset
# applies the new .ic parameters by building the circuit again, which drops every alter made
# before it, so every input is set to the arc's static level after it.
proc ::bicorner::constraint::state_lines {ctx arc nodes values} {
    set lines {}
    foreach node $nodes k [util::range [llength $nodes]] {
        if {![dict exists $values $node]} { error "[dict get $ctx cell name] [dict get $arc id]: the stored state has no value for node $node" }
        lappend lines "alterparam bc_ic$k = [format %.6g [dict get $values $node]]"
    }
    lappend lines reset
    set levels [constraint_levels $ctx $arc]
    foreach pin [input_pins [dict get $ctx cell]] {
        set lv [expr {[dict exists $levels $pin] ? [dict get $levels $pin] : 0}]
        lappend lines "alter @[src $pin]\[pwl\] = \[ [pwl_text [edges_pwl $ctx $lv {}]] \]"
    }
    return $lines
}

# The stored state of each block of ARC at slews TREL and TCON (s), {POLSFX {NODE V ...}} in
# volts. The context's key stored {KEY STATES}, KEY as stored_key gives it, holds states made up
# by a test; else a session of its own records the state, once a process for each deck text. The
# state is recorded at the trials' own slews, because the charge a pulse leaves on floating nodes
# follows its ramps: recorded at 0.5 ns and used at 0.01 ns, it moved edfxtp_1's DE setup end by
# 14 ps. The drivers record every state they need beforehand, side by side (record_states), so
# that this finds it recorded.
proc ::bicorner::constraint::stored_state {ctx arc trel tcon} {
    variable recorded
    set over [stored_key $arc $trel $tcon]
    if {[dict exists $ctx stored $over]} { return [dict get $ctx stored $over] }
    set text [lindex [record_session $ctx $arc $trel $tcon] 0]
    if {![dict exists $recorded $text]} { record_states [list [list $ctx $arc $trel $tcon]] }
    return [dict get $recorded $text]
}

# the key of a context's stored states: the arc's id and both slews in ps
proc ::bicorner::constraint::stored_key {arc trel tcon} {
    return [list [dict get $arc id] [ps $trel] [ps $tcon]]
}

# Records the stored states of each {CTX ARC TREL TCON} of NEEDS that this process has not, as
# cellsim::run_sessions runs sessions (inside a task, in the pool the other tasks share), so that
# the decks built after it run none. States are looked up by the recording deck's text. DIR is
# the calling step's own folder for the recordings, which the context's state_dir overrides.
proc ::bicorner::constraint::record_states {needs {dir {}}} {
    variable recorded
    set todo {}
    set sessions {}
    foreach p $needs {
        lassign $p ctx arc trel tcon
        if {[dict get $arc kind] ni {setup_hold recovery_removal} || [history $ctx $arc] ne "stored"} continue
        if {[dict exists $ctx stored [stored_key $arc $trel $tcon]]} continue
        lassign [record_session $ctx $arc $trel $tcon] text ids
        if {[dict exists $recorded $text] || [dict exists $todo $text]} continue
        dict set todo $text [list $ctx $arc]
        lappend sessions [state_job $ctx $arc $text $ids $dir]
    }
    foreach text [dict keys $todo] r [run_sessions $sessions] {
        lassign [dict get $todo $text] ctx arc
        dict set recorded $text [read_state $ctx $arc [dict get $r lines] "deck [dict get $r deck], log [dict get $r log]"]
    }
}

# The session, as session::run takes it, of the recording deck TEXT of ARC's stored states, whose
# lines are IDS. It runs in CELL.ARC.SHA12 under the context's state_dir, else under DIR, else
# under build/SPEC/run/state for a caller without a run folder of its own. Processes share a
# recording through the session cache (the context's state_cache, else the project's).
proc ::bicorner::constraint::state_job {ctx arc text ids {dir {}}} {
    if {[dict exists $ctx state_dir]} {
        set dir [dict get $ctx state_dir]
    } elseif {$dir eq ""} {
        set dir [file join [steps::build_dir [dict get $ctx spec]] run state]
    }
    set cache [expr {[dict exists $ctx state_cache] ? [dict get $ctx state_cache] : [steps::cache_dir]}]
    set sha [session::text_sha $text]
    set rundir [file join $dir [dict get $ctx cell name].[dict get $arc id].[string range $sha 0 11]]
    return [list $text $rundir -arcs $ids -cache $cache]
}

# {TEXT IDS}: the deck that records the stored state of each block of ARC at slews TREL and TCON
# (s) and the status ids it prints, one a node and block. Each block runs the clock pulse and
# records every internal node at the timeline's tstate, once every input is at rest. A
# recovery_removal block holds its pin asserted throughout and records the operating point too,
# as block POLSFX.op.
proc ::bicorner::constraint::record_session {ctx arc trel tcon} {
    variable side_edge
    set cell [dict get $ctx cell]
    set name [dict get $cell name]
    set id [dict get $arc id]
    set pin [dict get $arc pin]
    set setup [expr {[dict get $arc kind] eq "setup_hold"}]
    set nodes [internal_nodes [dict get $ctx netlist] $name]
    set tl [constraint_timeline [dict replace $ctx history pulse] $arc $trel $tcon 0]
    set rpin [dict get $tl rpin]
    set levels [constraint_levels $ctx $arc]
    set lines {}
    set ids {}
    foreach item [items $ctx $arc] {
        lassign $item pol state k sfx
        set l0 [expr {$pol eq "rise" ? 0 : 1}]
        lappend lines "* ---- $id/$pol$sfx"
        foreach p [input_pins $cell] {
            set lv [expr {[dict exists $levels $p] ? [dict get $levels $p] : 0}]
            lappend lines "alter @[src $p]\[pwl\] = \[ [pwl_text [edges_pwl $ctx $lv {}]] \]"
        }

        # side pins and the constrained pin as the pulse history moves them
        set lp $l0
        set pin_edges {}
        if {$setup && [dict get $tl class] eq "ff"} {
            set plan [ff_plan $ctx $arc $state $pol]
            set tsw [expr {[dict get $tl tsw] * 1e-12}]
            set lp [dict get $plan pre $pin]
            if {$lp != $l0} { set pin_edges [list [list $tsw $tcon]] }
            dict for {sp sv} [dict get $plan main] {
                set pv [dict get $plan pre $sp]
                set e [expr {$pv == $sv ? {} : [list [list $tsw $side_edge]]}]
                lappend lines "alter @[src $sp]\[pwl\] = \[ [pwl_text [edges_pwl $ctx $pv $e]] \]"
            }
        }
        set redges [lmap e [dict get $tl pre] {list [expr {[lindex $e 0] * 1e-12}] $trel}]
        set trec [format %.2f [dict get $tl tstate]]
        lappend lines "alter @[src $rpin]\[pwl\] = \[ [pwl_text [edges_pwl $ctx [dict get $tl rl0] $redges]] \]" \
            "alter @[src $pin]\[pwl\] = \[ [pwl_text [edges_pwl $ctx $lp $pin_edges]] \]" \
            "destroy all" [tran_line $ctx [dict get $ctx tstep] $trec] "let bc_n = length(time) - 1"
        foreach node $nodes {
            lappend lines "let bc_v = v(xdut.$node)\[bc_n\]" \
                "echo \"BC arc=state.$id/$pol$sfx/$node status=measured value=\$&bc_v unit=V\""
            lappend ids state.$id/$pol$sfx/$node
        }

        # the operating point with the pin asserted, the transient's first point
        if {!$setup} {
            foreach node $nodes {
                lappend lines "let bc_v = v(xdut.$node)\[0\]" \
                    "echo \"BC arc=state.$id/$pol$sfx.op/$node status=measured value=\$&bc_v unit=V\""
                lappend ids state.$id/$pol$sfx.op/$node
            }
        }
    }
    # a title without the slews a recording does not depend on, so that slew pairs share it
    set title "$name $id stored states, related [ps $trel] ps"
    if {$setup && [dict get $tl class] eq "ff" && [pin_moves $ctx $arc]} { append title ", constrained [ps $tcon] ps" }
    set text [bench::deck $ctx $title [bench::sources $ctx $levels {}] \
        [bench::loads $ctx [dict get $ctx cmin]] $lines]
    return [list $text $ids]
}

# {POLSFX {NODE V}} read from the BC LINES of a recording session: every node of every block of
# ARC a number within half a supply of the rails. WHERE names the deck and log in errors.
proc ::bicorner::constraint::read_state {ctx arc lines where} {
    set name [dict get $ctx cell name]
    set id [dict get $arc id]
    set vdd [dict get $ctx vdd]
    set res [by_arc $lines]
    set out {}
    foreach b [state_blocks $ctx $arc] {
        foreach node [internal_nodes [dict get $ctx netlist] $name] {
            set key state.$id/$b/$node
            if {![dict exists $res $key]} { error "$name $id: the stored state $b has no line for node $node ($where)" }
            set v [expr {[dict exists $res $key value] ? [dict get $res $key value] : ""}]
            if {![string is double -strict $v] || $v < -0.5 * $vdd || $v > 1.5 * $vdd} {
                error "$name $id: the stored state $b gives node $node \"$v\", not a voltage within half a supply of the rails ($where)"
            }
            dict set out $b $node $v
        }
    }
    return $out
}

# the recorded states of ARC: POLSFX of each block, and POLSFX.op after it for a recovery_removal arc
proc ::bicorner::constraint::state_blocks {ctx arc} {
    set out {}
    foreach item [items $ctx $arc] {
        set b [lindex $item 0][lindex $item 3]
        lappend out $b
        if {[dict get $arc kind] eq "recovery_removal"} { lappend out $b.op }
    }
    return $out
}

# transients a trial of ARC runs: two for a recovery_removal arc (dual_trial), else one
proc ::bicorner::constraint::trial_transients {arc} {
    return [expr {[dict get $arc kind] eq "recovery_removal" ? 2 : 1}]
}

# {I J} of the reference slews in the constraint index, or {} when they are not index values
proc ::bicorner::constraint::reference_pair {spec} {
    set idx [dict get $spec constraint_index]
    set i [lsearch -exact -real $idx [dict get $spec reference_slews related]]
    set j [lsearch -exact -real $idx [dict get $spec reference_slews constrained]]
    if {$i < 0 || $j < 0} { return {} }
    return [list $i $j]
}

# constraint part

# {RESULTS N}, RESULTS {"TREL TCON" {relaxed R ref REF ends {POL/END BCDICT}}} and N the
# transients. Each job is {PAIR WANT WARM REF KNOWN}: the ends POL/END to run (all when empty),
# warm brackets {POL/END {LO HI}} (ps), the reference delay (s) and the reference lines measured
# there before {POL/refSFX BCDICT}. A job without a reference delay first measures it in a
# reference session at a generous skew. CONTOUR names the pair whose contour is taken, or {}, and
# RSCALE multiplies the relaxed skew.
proc ::bicorner::constraint::run_pairs {ctx arc jobs rundir tag cache contour {rscale 1}} {
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set id [dict get $arc id]
    set levels [constraint::constraint_levels $ctx $arc]
    set pols [constraint::polarities $ctx $arc]
    set sfx [bench::state_suffixes $ctx $arc]
    set n 0
    record_states [lmap job $jobs {list $ctx $arc {*}[lindex $job 0]}] [file join $rundir state]

    # reference delays where none is known
    set need {}
    foreach job $jobs {
        lassign $job p want warm ref known
        if {$ref eq "" && $p ni $need} { lappend need $p }
    }
    set refs {}
    if {[llength $need]} {
        lassign [reference_delays $ctx $arc $need $rundir/$id.$tag.ref $cache "$name $id reference delays"] refs m
        incr n $m
    }

    # the bisections, about 8 ends a session
    set blocks {}
    set order {}
    set k 0
    set out {}
    foreach job $jobs {
        lassign $job p want warm ref known
        lassign $p trel tcon
        if {$ref eq ""} { set ref [dict get $refs $p] }
        set R [expr {$rscale * [constraint::relaxed $ctx $trel $tcon $ref]}]
        # references measured at another relaxed skew do not serve
        set known [dict filter $known script {key l} {expr {[dict exists $l relaxed] &&
            [dict get $l relaxed] eq [format %.2f [expr {$R * 1e12}]]}}]
        set nc [expr {[dict get $arc kind] eq "setup_hold" && $p eq $contour ? [dict get $spec contour_points] : 0}]
        if {$nc} { set want {} }
        set block [constraint::constraint_pair $ctx $arc p$k "" $trel $tcon $R $nc -warm $warm -want $want -ref $ref -known $known]
        set run {}
        foreach pol $pols {
            foreach e [constraint::ends $arc] {
                if {![llength $want] || "$pol/$e" in $want} { lappend run $pol/$e }
            }
        }
        set ids {}
        foreach pe $run {
            lassign [split $pe /] pol e
            foreach x $sfx { lappend ids $id/$pol/p$k./$e$x }
        }
        lappend blocks [list $block $ids]
        lappend order $p
        dict set out $p [dict create relaxed $R ref $ref label p$k. run $run contour $nc]
        incr k
    }
    set chunks [pack_blocks $blocks 8]
    set res [by_arc [session_chunks $ctx $rundir/$id.$tag $cache "$name $id" $levels $chunks]]

    # the session folder of each pair
    set where {}
    foreach chunk $chunks c [util::range [llength $chunks]] {
        foreach b [lindex $chunk 0] {
            set order [lassign $order p]
            dict set where $p [file join $rundir $id.$tag.$c]
        }
    }

    # transients and ends
    set per [trial_transients $arc]
    dict for {key l} $res {
        if {[dict exists $l count]} { incr n [expr {$per * [dict get $l count]}] }
        # a reference line: two trials unless an earlier session's were reused
        if {[dict exists $l reused] && ![dict get $l reused]} { incr n [expr {2 * $per}] }
    }
    dict for {p d} $out {
        set lab [dict get $d label]
        set ends {}
        dict for {key l} $res {
            set re [format {^%s/(\w+)/%s/(.+)$} [regsub -all {\.} $id {\.}] [regsub -all {\.} $lab {\.}]]
            if {[regexp $re $key -> pol rest]} { dict set ends $pol/$rest $l }
        }
        # several side states: each end is the larger of theirs, with a value only when all have one
        if {[llength $sfx] > 1} {
            foreach pe [dict get $d run] {
                dict set ends $pe [larger_end [lmap x $sfx {dict get $ends $pe$x}]]
            }
        }
        # a contour's lines as its own session printed them, before retries replace any end
        if {[dict get $d contour]} {
            dict set out $p contour [dict create session [dict get $where $p] ends $ends]
        } else {
            dict unset out $p contour
        }
        dict set out $p ends $ends
        dict unset out $p run
    }
    return [list $out $n]
}

# {REFS N}, REFS {PAIR REF} the reference delay (s) at each of PAIRS and N the transients. A
# reference is the greatest over the arc's polarities and side states, taken at the relaxed skew
# of a 2 ns delay, four pairs a session in RUNDIR.*.
proc ::bicorner::constraint::reference_delays {ctx arc pairs rundir cache title} {
    set id [dict get $arc id]
    set pols [constraint::polarities $ctx $arc]
    set sfx [bench::state_suffixes $ctx $arc]
    record_states [lmap p $pairs {list $ctx $arc {*}$p}] [file join [file dirname $rundir] state]
    set chunks {}
    set k 0
    foreach part [split_list $pairs 4] {
        set ctl {}
        set ids {}
        foreach p $part {
            lassign $p trel tcon
            set R0 [constraint::relaxed $ctx $trel $tcon 2e-9]
            lappend ctl [constraint::constraint_pair $ctx $arc p$k "" $trel $tcon $R0 0 -mode refs]
            foreach pol $pols { foreach x $sfx { lappend ids $id/$pol/p$k./ref0$x } }
            incr k
        }
        lappend chunks [list $ctl $ids]
    }

    set ref0 [by_arc [session_chunks $ctx $rundir $cache $title [constraint::constraint_levels $ctx $arc] $chunks]]

    set refs {}
    set k 0
    foreach p $pairs {
        set ref 0
        foreach pol $pols { foreach x $sfx { set ref [expr {max($ref, [dict get $ref0 $id/$pol/p$k./ref0$x value])}] } }
        if {$ref <= 0} { set ref 2e-9 }
        dict set refs $p $ref
        incr k
    }
    return [list $refs [expr {[llength $pairs] * [llength $pols] * [llength $sfx] * [trial_transients $arc]}]]
}

# The status line of an end over side states: the first that gave no value when any did not
# converge (the entry then has none), else the greatest.
proc ::bicorner::constraint::larger_end {lines} {
    set m [lindex $lines 0]
    foreach l [lrange $lines 1 end] {
        if {[dict get $m status] ne "converged"} break
        if {[dict get $l status] ne "converged" || [dict get $l value] > [dict get $m value]} { set m $l }
    }
    return $m
}

# the value (s) of end POL/END at pair P, or {} when it was not run there or gave none
proc ::bicorner::constraint::end_value {results p pol end} {
    if {![dict exists $results $p ends $pol/$end]} { return {} }
    set l [dict get $results $p ends $pol/$end]
    if {[dict get $l status] ne "converged"} { return {} }
    return [expr {[dict get $l value] * 1e-12}]
}

# {index_1 index_2 values} (s) of one end on IDX1 x IDX2, or {} when an entry has no value
proc ::bicorner::constraint::end_table {results idx1 idx2 pol end} {
    set vals {}
    foreach t $idx1 {
        set row {}
        foreach c $idx2 {
            set v [end_value $results [list $t $c] $pol $end]
            if {$v eq ""} { return {} }
            lappend row $v
        }
        lappend vals $row
    }
    return [dict create index_1 $idx1 index_2 $idx2 values $vals]
}

# {POINT RATIO} at each of POINTS where the end has a value, the ratio |bilinear on IDX1 x IDX2 -
# direct| / max(5%, 2 ps), and empty when the table has an entry short of a value
proc ::bicorner::constraint::end_ratios {results idx1 idx2 pol end points} {
    set tab [end_table $results $idx1 $idx2 $pol $end]
    if {$tab eq ""} { return {} }
    set out {}
    foreach p $points {
        set dv [end_value $results $p $pol $end]
        if {$dv eq ""} continue
        lassign $p t c
        dict set out $p [expr {abs([table::lookup $tab $t $c] - $dv) / [constraints_gate::limit $dv]}]
    }
    return $out
}

# 0 for an empty dict
proc ::bicorner::constraint::max_ratio {d} {
    set m 0.0
    dict for {k v} $d { if {$v > $m} { set m $v } }
    return $m
}

# {ESTIMATE DISTANCE} (ps) of end PE (POL/END) at PAIR from its converged values at the other
# pairs of RESULTS. The estimate fits the nearest `neighbours` of them by weighted least squares
# in the square roots of the slews, quadratic from 8 values on and linear from 3, and takes the
# nearest value below that or where the fit is singular. DISTANCE is the nearest pair's, in the
# same coordinates. Empty when no other pair has a value, and an error naming the pair when a
# converged end has no number.
proc ::bicorner::constraint::estimate {results pe pair} {
    variable neighbours
    set pts {}
    dict for {p d} $results {
        if {![dict exists $d ends $pe]} continue
        set l [dict get $d ends $pe]
        if {[dict get $l status] ne "converged"} continue
        lassign $p t c
        if {![dict exists $l value] || ![string is double -strict [dict get $l value]]} {
            error "end $pe at [ps $t] ps, [ps $c] ps is converged without a number for its value\
                ([expr {[dict exists $l value] ? "\"[dict get $l value]\"" : "none"}])"
        }
        if {$t == [lindex $pair 0] && $c == [lindex $pair 1]} continue
        lappend pts [list {*}[offset $p $pair] [dict get $l value]]
    }
    if {![llength $pts]} { return {} }
    set pts [lrange [nearest $pts] 0 [expr {$neighbours - 1}]]
    set near [expr {hypot([lindex $pts 0 0], [lindex $pts 0 1])}]
    set far [expr {hypot([lindex $pts end 0], [lindex $pts end 1])}]

    # weighted least squares on offsets scaled by the farthest
    set n [llength $pts]
    foreach order {6 3} {
        if {$n < ($order == 6 ? 8 : 3)} continue
        set a [lrepeat $order [lrepeat $order 0.0]]
        set b [lrepeat $order 0.0]
        foreach pt $pts {
            lassign $pt du dv v
            set w [expr {(1.0 / (hypot($du, $dv) / $far + 0.05)) ** 2}]
            set x [expr {$du / $far}]
            set y [expr {$dv / $far}]
            set row [lrange [list 1.0 $x $y [expr {$x * $x}] [expr {$x * $y}] [expr {$y * $y}]] 0 $order-1]
            for {set i 0} {$i < $order} {incr i} {
                lset b $i [expr {[lindex $b $i] + $w * [lindex $row $i] * $v}]
                for {set j 0} {$j < $order} {incr j} {
                    lset a $i $j [expr {[lindex $a $i $j] + $w * [lindex $row $i] * [lindex $row $j]}]
                }
            }
        }
        set beta [solve $a $b]
        if {[llength $beta]} { return [list [lindex $beta 0] $near] }
    }
    return [list [lindex $pts 0 2] $near]
}

# {DU DV} of pair P from pair FROM, in the square roots of the slews (s)
proc ::bicorner::constraint::offset {p from} {
    lassign $p t c
    lassign $from t0 c0
    return [list [expr {sqrt($t) - sqrt($t0)}] [expr {sqrt($c) - sqrt($c0)}]]
}

# ITEMS {DU DV ...} by their distance hypot(DU, DV), the first of equal distances first
proc ::bicorner::constraint::nearest {items} {
    set keyed [lmap it $items {list [expr {hypot([lindex $it 0], [lindex $it 1])}] $it}]
    return [lmap k [lsort -real -index 0 $keyed] {lindex $k 1}]
}

# The solution of A x = B by elimination with partial pivoting, or empty when a pivot is below
# 1e-9 of the largest entry of A
proc ::bicorner::constraint::solve {a b} {
    set n [llength $b]
    set big 0.0
    foreach row $a { foreach x $row { set big [expr {max($big, abs($x))}] } }
    if {$big == 0.0} { return {} }
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $p $k])} { set p $i }
        }
        if {abs([lindex $a $p $k]) < 1e-9 * $big} { return {} }
        if {$p != $k} {
            set r [lindex $a $p]
            lset a $p [lindex $a $k]
            lset a $k $r
            set r [lindex $b $p]
            lset b $p [lindex $b $k]
            lset b $k $r
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {double([lindex $a $i $k]) / [lindex $a $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $f * [lindex $a $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $f * [lindex $b $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set s [expr {$s - [lindex $a $i $j] * [lindex $x $j]}] }
        lset x $i [expr {double($s) / [lindex $a $i $i]}]
    }
    return $x
}

# {LO HI} (ps, to 0.01) of half width W around estimate EST, exactly 2 W wide
proc ::bicorner::constraint::around {est w} {
    set lo [format %.2f [expr {$est - $w}]]
    return [list $lo [format %.2f [expr {$lo + 2.0 * $w}]]]
}

# POINTS (pairs) in waves, the nearest to FROM first as `nearest` orders them: each wave as large
# as the count of pairs measured before it, KNOWN at first, and at least 2
proc ::bicorner::constraint::waves {points from known} {
    set order [lmap it [nearest [lmap p $points {list {*}[offset $p $from] $p}]] {lindex $it 2}]
    set out {}
    while {[llength $order]} {
        set size [expr {max(2, $known)}]
        lappend out [lrange $order 0 $size-1]
        set order [lrange $order $size end]
        incr known $size
    }
    return $out
}

# the reference delay (s) expected at PAIR, bilinear in REFS {PAIR REF} of the starting grid
# IDX x IDX, or {} when one is missing
proc ::bicorner::constraint::expected_ref {refs idx pair} {
    set vals {}
    foreach t $idx {
        set row {}
        foreach c $idx {
            if {![dict exists $refs [list $t $c]]} { return {} }
            lappend row [dict get $refs [list $t $c]]
        }
        lappend vals $row
    }
    lassign $pair t c
    return [table::lookup [dict create index_1 $idx index_2 $idx values $vals] $t $c]
}

# {RESULTS N}, RESULTS with the ends WANTS {PAIR {POL/END ...}} measured and merged in, and N the
# transients. With a half width WIDTH (ps) each end starts from a bracket that wide around its
# estimate from the values RESULTS holds, else from a cold bracket. A pair's reference delay is
# RESULTS's, else REFS's {PAIR REF}, else interpolated in REFS on the starting grid REFIDX x
# REFIDX. Ends whose warm bracket or expected reference did not serve (unbracketed, unflat) run
# again cold, and ends that still do not bracket run at twice the relaxed skew. CONTOUR as
# run_pairs takes it.
proc ::bicorner::constraint::measure {ctx arc wants rundir tag cache contour results width refs refidx} {
    if {![dict size $wants]} { return [list $results 0] }
    set jobs {}
    dict for {p want} $wants {
        set ref {}
        if {[dict exists $results $p ref]} {
            set ref [dict get $results $p ref]
        } elseif {[dict exists $refs $p]} {
            set ref [dict get $refs $p]
        } elseif {[llength $refidx]} {
            set ref [expected_ref $refs $refidx $p]
        }
        set warm {}
        if {$width ne ""} {
            foreach pe $want {
                set e [estimate $results $pe $p]
                if {[llength $e]} { dict set warm $pe [around [lindex $e 0] $width] }
            }
        }
        set known {}
        if {[dict exists $results $p ends]} {
            dict for {key l} [dict get $results $p ends] {
                if {[regexp {^\w+/ref(\.s\d+)?$} $key] && [dict get $l status] eq "measured"} { dict set known $key $l }
            }
        }
        lappend jobs [list $p $want $warm $ref $known]
    }

    lassign [run_pairs $ctx $arc $jobs $rundir $tag $cache $contour] more n
    set retry [retry_jobs $more $wants {unbracketed unflat}]
    if {[llength $retry]} {
        lassign [run_pairs $ctx $arc $retry $rundir ${tag}cold $cache {}] again m
        incr n $m
        set more [merge_converged $more $again]
    }

    # An end that still does not bracket may lie where a pulse of full-swing ramps cannot reach
    # at the relaxed skew (ts + th > the constrained ramp), and a reference that still moves by
    # more than the spec's reference flatness from relaxed to 1.5 x relaxed was taken too close.
    # Those ends run once more at twice the relaxed skew.
    set wide [retry_jobs $more $wants {unbracketed unflat}]
    if {[llength $wide]} {
        lassign [run_pairs $ctx $arc $wide $rundir ${tag}wide $cache {} 2] again m
        incr n $m
        set more [merge_converged $more $again]
    }
    return [list [merge_results $results $more] $n]
}

# Cold jobs {PAIR WANT {} {}} for the ends of WANTS whose status in MORE is one of STATUSES. Only
# constraint ends (POL/setup, POL/hold, POL/recovery, POL/removal) run again, and a contour point
# that does not bracket stays as it is.
proc ::bicorner::constraint::retry_jobs {more wants statuses} {
    set jobs {}
    dict for {p want} $wants {
        set again {}
        foreach pe [expr {[llength $want] ? $want : [dict keys [dict get $more $p ends]]}] {
            if {![regexp {^\w+/(setup|hold|recovery|removal)$} $pe]} continue
            if {[dict exists $more $p ends $pe] && [dict get $more $p ends $pe status] in $statuses} { lappend again $pe }
        }
        if {[llength $again]} { lappend jobs [list $p $again {} {}] }
    }
    return $jobs
}

# an end of AGAIN replaces MORE's only when it converged and MORE's did not
proc ::bicorner::constraint::merge_converged {more again} {
    dict for {p d} $again {
        dict for {pe l} [dict get $d ends] {
            if {[dict get $l status] eq "converged" && (![dict exists $more $p ends $pe] ||
                    [dict get $more $p ends $pe status] ne "converged")} {
                dict set more $p ends $pe $l
            }
        }
    }
    return $more
}

# end by end, a pair keeping its first relaxed skew and reference
proc ::bicorner::constraint::merge_results {results more} {
    dict for {p d} $more {
        if {![dict exists $results $p]} {
            dict set results $p $d
            continue
        }
        dict for {pe l} [dict get $d ends] { dict set results $p ends $pe $l }
    }
    return $results
}

# The part dict of a cell's constraint arcs: per arc its Liberty tables, each on its own refined
# index with every entry's status and the direct value at each centre of its final index, and
# the contours at the reference slews. The arcs, and the polarities within each, run as tasks
# that share the step's sessions (cellsim::run_tasks).
proc ::bicorner::constraint::constraint_part {ctx rundir cache {only {}}} {
    set ctx [with_options $ctx constraint]
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set tasks {}
    foreach arc [dict get $spec cells $name arcs] {
        if {[dict get $arc kind] ni {setup_hold recovery_removal}} continue
        if {[llength $only] && [dict get $arc id] ni $only} continue
        lappend tasks [list ::bicorner::constraint::arc_part $ctx $arc $rundir $cache]
    }
    set arcs {}
    set contours {}
    set transients 0
    set ends 0
    foreach r [run_tasks $tasks] {
        lassign $r tables c n e
        lappend arcs $tables
        lappend contours {*}$c
        incr transients $n
        incr ends $e
    }
    return [dict create cell $name part constraint arcs $arcs contours $contours transients $transients \
        converged_ends $ends]
}

# Each Liberty table of a constraint arc (one polarity and end) refines on its own index. The
# reference slews are measured first from cold brackets, with their contour. The spec's starting
# grid follows in waves outward from them, and then its cell centres, each end from a bracket
# around its estimate from the pairs measured before. A table whose bilinear interpolation then
# misses a centre by more than split_share of max(5%, 2 ps) gains index points where it bends,
# and only its own end is simulated there. A bracket that misses moves outward.

# {TABLES CONTOURS TRANSIENTS ENDS} of constraint arc ARC: the reference delays of the starting
# grid and the reference slews, the reference slews' ends and contour, then each polarity's
# tables in a task of its own
proc ::bicorner::constraint::arc_part {ctx arc rundir cache} {
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set id [dict get $arc id]
    set idx0 [dict get $spec constraint_index]
    set grid [grid_points $idx0 $idx0]
    set refpair [reference_slews $spec]

    set pairs $grid
    if {$refpair ni $grid} { lappend pairs $refpair }
    lassign [reference_delays $ctx $arc $pairs $rundir/$id.r0.ref $cache "$name $id reference delays"] refs transients
    lassign [measure $ctx $arc [dict create $refpair {}] $rundir r0 $cache $refpair {} {} $refs {}] results n
    incr transients $n

    set tasks [lmap pol [polarities $ctx $arc] {
        list ::bicorner::constraint::polarity_tables $ctx $arc $pol $results $refs $rundir $cache
    }]
    set indices {}
    set added {}
    foreach r [spawn $tasks] {
        lassign $r more n ind add
        set results [merge_results $results $more]
        incr transients $n
        set indices [dict merge $indices $ind]
        set added [dict merge $added $add]
    }

    set contours {}
    if {[dict get $arc kind] eq "setup_hold" && [dict exists $results $refpair]} {
        foreach pol [polarities $ctx $arc] {
            lappend contours [contour $ctx $arc $pol $refpair [dict get $results $refpair] [dict get $spec contour_points]]
        }
    }
    set ends [converged_ends $results [expr {[llength [bench::state_suffixes $ctx $arc]] > 1}]]
    return [list [constraint_tables $ctx $arc $results $indices $added] $contours $transients $ends]
}

# the reference slews {T C} (s), written as the starting grid writes them when they are index
# values
proc ::bicorner::constraint::reference_slews {spec} {
    set idx [dict get $spec constraint_index]
    set out {}
    foreach v [list [dict get $spec reference_slews related] [dict get $spec reference_slews constrained]] {
        set i [lsearch -exact -real $idx $v]
        if {$i >= 0} { set v [lindex $idx $i] }
        lappend out $v
    }
    return $out
}

# {RESULTS N INDICES ADDED} of the tables of polarity POL of ARC, from RESULTS of the reference
# slews and the starting grid's reference delays REFS. A table gains at most between_points
# -constraint_max_added index points a side, or the cell's own count.
proc ::bicorner::constraint::polarity_tables {ctx arc pol results refs rundir cache} {
    variable split_share
    variable grid_width
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set idx0 [dict get $spec constraint_index]
    set budget [dict get $spec between_points constraint_max_added]
    if {[dict exists $spec cells $name constraint_max_added]} { set budget [dict get $spec cells $name constraint_max_added] }
    # one bisection narrows a bracket of this half width to the tolerance
    set width [expr {0.96 * [dict get $spec tolerance] * 1e12}]
    set keys {}
    foreach {ttype table p end} [table_map $ctx $arc] {
        if {$p eq $pol} { lappend keys $pol/$end }
    }
    set indices {}
    set added {}
    foreach pe $keys {
        dict set indices $pe [list $idx0 $idx0]
        dict set added $pe {0 0}
    }
    set transients 0

    # the starting grid, outward from the reference slews
    set todo [lmap p [grid_points $idx0 $idx0] {expr {[dict exists $results $p] ? [continue] : $p}}]
    set k 0
    foreach wave [waves $todo [reference_slews $spec] [dict size $results]] {
        set wants {}
        foreach p $wave { dict set wants $p $keys }
        lassign [measure $ctx $arc $wants $rundir $pol.g$k $cache {} $results $grid_width $refs {}] results n
        incr transients $n
        incr k
    }

    # the starting grid's centres
    set wants {}
    foreach p [centres $idx0 $idx0] { dict set wants $p $keys }
    lassign [measure $ctx $arc $wants $rundir $pol.r0c $cache {} $results $width $refs $idx0] results n
    incr transients $n

    set round 0
    while 1 {
        # each table whose centres miss: the edge midpoints of its missed cells tell which
        # axis bends there
        set probes {}
        set missed {}
        foreach pe $keys {
            lassign [split $pe /] pol end
            lassign [dict get $indices $pe] idx1 idx2
            lassign [dict get $added $pe] a1 a2
            if {$a1 >= $budget && $a2 >= $budget} continue
            set cells {}
            dict for {p r} [end_ratios $results $idx1 $idx2 $pol $end [centres $idx1 $idx2]] {
                if {$r <= $split_share} continue
                lassign $p t c
                lassign [table::bracket $idx1 $t] i
                lassign [table::bracket $idx2 $c] j
                set e1 [list [list $t [lindex $idx2 $j]] [list $t [lindex $idx2 $j+1]]]
                set e2 [list [list [lindex $idx1 $i] $c] [list [lindex $idx1 $i+1] $c]]
                lappend cells [list $r $t $c $e1 $e2]
                foreach q [concat $e1 $e2] {
                    if {![dict exists $results $q ends $pe]} { dict lappend probes $q $pe }
                }
            }
            if {[llength $cells]} { dict set missed $pe [lsort -real -decreasing -index 0 $cells] }
        }
        if {![dict size $missed]} break
        incr round
        set probes [dict map {q l} $probes {lsort -unique $l}]
        lassign [measure $ctx $arc $probes $rundir $pol.r${round}e $cache {} $results $width $refs $idx0] results n
        incr transients $n

        # the axis whose edge midpoints miss is split (both when both miss, or when neither
        # does and only the cross term is left)
        set wants {}
        set grew 0
        dict for {pe cells} $missed {
            lassign [split $pe /] pol end
            lassign [dict get $indices $pe] idx1 idx2
            lassign [dict get $added $pe] a1 a2
            set new1 {}
            set new2 {}
            foreach cl $cells {
                lassign $cl r t c e1 e2
                set r1 [max_ratio [end_ratios $results $idx1 $idx2 $pol $end $e1]]
                set r2 [max_ratio [end_ratios $results $idx1 $idx2 $pol $end $e2]]
                if {($r1 > $split_share || $r2 <= $split_share) && $a1 + [llength $new1] < $budget && $t ni $new1} { lappend new1 $t }
                if {($r2 > $split_share || $r1 <= $split_share) && $a2 + [llength $new2] < $budget && $c ni $new2} { lappend new2 $c }
            }
            if {![llength $new1] && ![llength $new2]} continue
            set grew 1
            set idx1 [lsort -real [concat $idx1 $new1]]
            set idx2 [lsort -real [concat $idx2 $new2]]
            dict set indices $pe [list $idx1 $idx2]
            dict set added $pe [list [expr {$a1 + [llength $new1]}] [expr {$a2 + [llength $new2]}]]
            foreach q [concat [grid_points $idx1 $idx2] [centres $idx1 $idx2]] {
                if {![dict exists $results $q ends $pe]} { dict lappend wants $q $pe }
            }
        }
        if {!$grew} break

        lassign [measure $ctx $arc $wants $rundir $pol.r$round $cache {} $results $width $refs $idx0] results n
        incr transients $n
    }
    return [list $results $transients $indices $added]
}

# converged bisections in RESULTS, each side state's own when STATES is true (the merged end
# repeats one of them), else each end and contour point
proc ::bicorner::constraint::converged_ends {results states} {
    set re [expr {$states ? {^\w+/(setup|hold|recovery|removal|contour\.\d+)\.s\d+$} :
        {^\w+/(setup|hold|recovery|removal|contour\.\d+)$}}]
    set n 0
    dict for {p d} $results {
        dict for {key l} [dict get $d ends] {
            if {[regexp $re $key] && [dict get $l status] eq "converged"} { incr n }
        }
    }
    return $n
}

# A constraint arc's {id kind pin related_pin tables}, tables {TIMING_TYPE {rise_constraint|
# fall_constraint {index_1 index_2 values status relaxed added centres}}} each on its own index
# from INDICES {POL/END {IDX1 IDX2}}. Values are in seconds, with a status per entry, and centres
# {{T C STATUS VALUE} ...} holds the direct bisection at each centre of the index.
proc ::bicorner::constraint::constraint_tables {ctx arc results indices added} {
    set cell [dict get $ctx cell]
    lassign [bench::closing_edge $cell] rpin redge
    set w [bench::edge_word $redge]
    set tables {}
    foreach {ttype table pol end} [constraint::table_map $ctx $arc] {
        lassign [dict get $indices $pol/$end] idx1 idx2
        set values {}
        set status {}
        set relaxed {}
        foreach t $idx1 {
            set vrow {}
            set srow {}
            set rrow {}
            foreach c $idx2 {
                set p [list $t $c]
                set l [dict get $results $p ends $pol/$end]
                set st [dict get $l status]
                lappend srow $st
                lappend vrow [expr {$st eq "converged" ? [dict get $l value] * 1e-12 : 0.0}]
                lappend rrow [dict get $results $p relaxed]
            }
            lappend values $vrow
            lappend status $srow
            lappend relaxed $rrow
        }
        set cs {}
        foreach p [centres $idx1 $idx2] {
            lassign $p t c
            if {![dict exists $results $p ends $pol/$end]} {
                lappend cs [list $t $c none 0.0]
                continue
            }
            set l [dict get $results $p ends $pol/$end]
            set st [dict get $l status]
            lappend cs [list $t $c $st [expr {$st eq "converged" ? [dict get $l value] * 1e-12 : 0.0}]]
        }
        dict set tables ${ttype}_$w $table [dict create index_1 $idx1 index_2 $idx2 values $values \
            status $status relaxed $relaxed added [dict get $added $pol/$end] centres $cs]
    }
    return [dict create id [dict get $arc id] kind [dict get $arc kind] pin [dict get $arc pin] \
        related_pin $rpin tables $tables]
}

# {RATIO POINT INTERPOLATED DIRECT} of the worst centre of a written table T, RATIO the error over
# max(5%, 2 ps) and the first of equal ratios taken. A table without centres, or one whose centre
# has no value, is an error naming it.
proc ::bicorner::constraint::centre_worst {t} {
    if {![dict exists $t centres] || ![llength [dict get $t centres]]} { error "no centre was simulated" }
    set worst {}
    foreach e [centre_errors $t] {
        lassign $e p st r est dv
        if {$st ne "converged"} { error "centre at [join [lmap x $p {bench::ps $x}] { ps, }] ps is $st" }
        if {$worst eq "" || $r > [lindex $worst 0]} { set worst [list $r $p $est $dv] }
    }
    return $worst
}

# {POINT STATUS RATIO INTERPOLATED DIRECT} of each centre of table T (index_1, values and centres,
# s), RATIO the error of the interpolation over max(5%, 2 ps), and the last three empty where the
# centre gave no value. A 2-D table (index_2) holds centres {{T C STATUS VALUE} ...} and POINT is
# {T C}; a 1-D table holds {{X STATUS VALUE} ...} and POINT is {X}.
proc ::bicorner::constraint::centre_errors {t} {
    set n [expr {[dict exists $t index_2] ? 2 : 1}]
    set look $t
    if {$n == 1} { set look [dict create index_1 [dict get $t index_1] index_2 {} values [list [dict get $t values]]] }
    set out {}
    foreach cv [dict get $t centres] {
        if {[llength $cv] != $n + 2} { error "centre \"$cv\" is not [expr {$n == 2 ? "{T C STATUS VALUE}" : "{X STATUS VALUE}"}]" }
        set p [lrange $cv 0 $n-1]
        lassign [lrange $cv $n end] st dv
        if {$st ne "converged"} {
            lappend out [list $p $st {} {} {}]
            continue
        }
        set est [table::lookup $look {*}$p]
        lappend out [list $p $st [expr {abs($est - $dv) / [constraints_gate::limit $dv]}] $est $dv]
    }
    return $out
}

# One polarity's contour at the reference pair from its run_pairs result R: the setup end, the
# hold end and the N points between, each {th ts status count} in seconds, all as the contour's
# own session printed them. With several side states it is the contour of the state whose setup
# end the table holds. A contour whose ends both converged must have every point, else this fails
# naming the session.
proc ::bicorner::constraint::contour {ctx arc pol pair r n} {
    set what "[dict get $ctx cell name] [dict get $arc id]"
    if {![dict exists $r contour]} { error "$what: no contour was run at [ps [lindex $pair 0]] ps, [ps [lindex $pair 1]] ps" }
    set lines [dict get $r contour ends]
    set session [dict get $r contour session]
    set x ""
    set sfx [bench::state_suffixes $ctx $arc]
    if {[llength $sfx] > 1} {
        set x [lindex $sfx 0]
        foreach s $sfx {
            if {[dict exists $lines $pol/setup$s] && [dict get $lines $pol/setup$s] eq [dict get $lines $pol/setup]} {
                set x $s
                break
            }
        }
    }
    set ends {}
    set both 1
    foreach end {setup hold} {
        if {![dict exists $lines $pol/$end$x]} { error "$what: the contour's session has no $pol/$end$x line (session $session)" }
        set l [dict get $lines $pol/$end$x]
        if {[dict get $l status] ne "converged"} { set both 0 }
        dict set ends $end [dict create status [dict get $l status] value [expr {[dict get $l value] * 1e-12}] \
            count [expr {[dict exists $l count] ? [dict get $l count] : 0}]]
    }
    set points {}
    set start {}
    if {$both} {
        set lacks {}
        foreach k [util::range 1 $n] {
            if {![dict exists $lines $pol/contour.$k$x] || ![dict exists $lines $pol/contour.$k$x/th]} { lappend lacks "point $k" }
        }
        if {![dict exists $lines $pol/contour$x/start]} { set lacks [linsert $lacks 0 start] }
        if {[llength $lacks]} {
            error "$what: the $pol$x contour has no line for [join $lacks {, }], though its setup and hold ends\
                converged (session $session)"
        }
        set start [expr {[dict get $lines $pol/contour$x/start value] * 1e-12}]
        foreach k [util::range 1 $n] {
            set l [dict get $lines $pol/contour.$k$x]
            lappend points [dict create th [expr {[dict get $lines $pol/contour.$k$x/th value] * 1e-12}] \
                ts [expr {[dict get $l value] * 1e-12}] status [dict get $l status] count [dict get $l count]]
        }
    }
    return [dict create id [dict get $arc id] polarity $pol pair $pair relaxed [dict get $r relaxed] \
        start $start setup [dict get $ends setup] hold [dict get $ends hold] points $points]
}

# both pulse polarities for setup_hold, the asynchronous pin's release edge for recovery_removal
proc ::bicorner::constraint::polarities {ctx arc} {
    if {[dict get $arc kind] eq "setup_hold"} { return {rise fall} }
    set off [dict get [async_pins [dict get $ctx cell]] [dict get $arc pin]]
    return [list [expr {$off ? "rise" : "fall"}]]
}

proc ::bicorner::constraint::ends {arc} {
    return [expr {[dict get $arc kind] eq "setup_hold" ? {setup hold} : {recovery removal}}]
}

# {TIMING_TYPE TABLE POLARITY END ...}, the bisection that fills each Liberty table. A constraint
# is named by the constrained pin's own edge. A pulse 0-1-0 (polarity rise) gives the setup
# rise_constraint by its first edge and the hold fall_constraint by its second, and a pulse 1-0-1
# the setup fall_constraint and the hold rise_constraint. A release edge gives recovery and
# removal tables of that edge.
proc ::bicorner::constraint::table_map {ctx arc} {
    if {[dict get $arc kind] eq "setup_hold"} {
        return {setup rise_constraint rise setup setup fall_constraint fall setup
                hold rise_constraint fall hold hold fall_constraint rise hold}
    }
    set e [polarities $ctx $arc]
    return [list recovery ${e}_constraint $e recovery removal ${e}_constraint $e removal]
}
