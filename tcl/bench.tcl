# bench.tcl: a cell's arcs as ngspice sessions
#
# Constraint arcs (setup/hold, recovery/removal), delay and transition tables, min_pulse_width and
# pin capacitance. Every session is one deck made from decks/*.sp; bisections run inside its
# .control block and print one `BC arc=ID status=...` line each. Times inside .control are kept
# in ps, since ngspice prints set variables to 6 significant digits.

namespace eval ::bicorner::bench {
    # outward moves a warm bisection bracket may make before its end is unbracketed
    variable grow_moves 8
    namespace path ::bicorner
}

# ---------------------------------------------------------------------------------------------
# Cell classes and levels

# Returns the cell's class: ff, latch or clock_gate, read off the kit's ff, latch or statetable group.
proc ::bicorner::bench::cell_class {cell} {
    if {[dict exists $cell ff]} { return ff }
    if {[dict exists $cell latch]} { return latch }
    if {[dict exists $cell statetable]} { return clock_gate }
    error "cell [dict get $cell name]: no ff, latch or statetable group"
}

# Returns {PIN EDGE} for the closing (capturing) edge of a sequential cell: the clocked_on pin of
# an ff group, or the enable pin of a latch at the edge where the enable goes false.
proc ::bicorner::bench::closing_edge {cell} {
    switch -- [cell_class $cell] {
        ff {
            set expr [string trim [dict get $cell ff clocked_on]]
            if {[regexp {^!\s*\(?\s*(\w+)\s*\)?$} $expr -> pin]} { return [list $pin fall] }
            if {[regexp {^\(?\s*(\w+)\s*\)?$} $expr -> pin]} { return [list $pin rise] }
        }
        latch {
            set expr [string trim [dict get $cell latch enable]]
            if {[regexp {^!\s*\(?\s*(\w+)\s*\)?$} $expr -> pin]} { return [list $pin rise] }
            if {[regexp {^\(?\s*(\w+)\s*\)?$} $expr -> pin]} { return [list $pin fall] }
        }
        clock_gate {
            set g [gate_structure $cell]
            return [list [dict get $g clock] [dict get $g closing]]
        }
    }
    error "cell [dict get $cell name]: cannot read a single closing edge from its function"
}

# Returns the Liberty timing_type suffix of an edge: rising or falling.
proc ::bicorner::bench::edge_word {edge} {
    return [expr {$edge eq "rise" ? "rising" : "falling"}]
}

# Returns a dict {PIN LEVEL} of the inactive level (0 or 1) of each asynchronous pin of the cell.
proc ::bicorner::bench::async_pins {cell} {
    set out {}
    set grp [expr {[dict exists $cell ff] ? [dict get $cell ff] : ([dict exists $cell latch] ? [dict get $cell latch] : {})}]
    foreach key {clear preset} {
        if {![dict exists $grp $key]} continue
        set expr [string trim [dict get $grp $key]]
        if {[regexp {^!\s*(\w+)$} $expr -> pin]} {
            dict set out $pin 1
        } elseif {[regexp {^(\w+)$} $expr -> pin]} {
            dict set out $pin 0
        } else {
            error "cell [dict get $cell name]: $key \"$expr\" is not a single pin"
        }
    }
    return $out
}

# Returns {PIN INVERTED} for the output that carries the stored state: a pin whose function is the
# ff or latch group's first variable (INVERTED 0), else its second (INVERTED 1).
proc ::bicorner::bench::state_output {cell} {
    if {[cell_class $cell] eq "clock_gate"} {
        # the gated clock is high when the clock and the stored enable both are
        return [list [dict get [gate_structure $cell] output] 0]
    }
    set grp [expr {[dict exists $cell ff] ? [dict get $cell ff] : [dict get $cell latch]}]
    lassign [dict get $grp args] iq iqn
    foreach inv {0 1} var [list $iq $iqn] {
        dict for {pin p} [dict get $cell pins] {
            if {[dict exists $p function] && [string trim [dict get $p function] {"() }] eq $var} {
                return [list $pin $inv]
            }
        }
    }
    error "cell [dict get $cell name]: no output carries $iq or $iqn"
}

# Returns the structure of a clock gate read off its statetable and the output's state_function:
# a dict {clock PIN data PIN state NODE closing rise|fall output PIN}. The statetable's rows that
# keep the state (N) fix the clock pin at the level that holds; the closing edge moves into it.
proc ::bicorner::bench::gate_structure {cell} {
    set st [dict get $cell statetable]
    lassign [dict get $st args] ins state
    set ins [string trim $ins {" }]
    set state [string trim $state {" }]
    set clock ""
    set hold ""
    foreach row [split [string trim [dict get $st table] {" }] ,] {
        set parts [split $row :]
        if {[llength $parts] != 3} { error "cell [dict get $cell name]: statetable row \"$row\" is not IN : STATE : NEXT" }
        lassign $parts in cur next
        if {[string trim $next] ne "N"} continue
        foreach p $ins v [regexp -all -inline {\S+} $in] {
            if {$v in {H L}} { set clock $p; set hold $v }
        }
    }
    if {$clock eq ""} { error "cell [dict get $cell name]: the statetable has no row that holds the state" }
    set data [lsearch -all -inline -not -exact $ins $clock]
    if {[llength $data] != 1} { error "cell [dict get $cell name]: statetable inputs [join $ins] are not one clock and one data pin" }
    set output ""
    dict for {p a} [dict get $cell pins] {
        if {[dict exists $a state_function] && [regexp "\\m$state\\M" [dict get $a state_function]]} { set output $p }
    }
    if {$output eq ""} { error "cell [dict get $cell name]: no output's state_function reads $state" }
    return [dict create clock $clock data [lindex $data 0] state $state \
        closing [expr {$hold eq "H" ? "rise" : "fall"}] output $output]
}

# Returns the value of the asynchronous pin's clear (0) or preset (1) action on the state.
proc ::bicorner::bench::async_state {cell pin} {
    set grp [expr {[dict exists $cell ff] ? [dict get $cell ff] : [dict get $cell latch]}]
    foreach key {clear preset} val {0 1} {
        if {[dict exists $grp $key] && [regexp "\\m$pin\\M" [dict get $grp $key]]} { return $val }
    }
    error "cell [dict get $cell name]: $pin is neither clear nor preset"
}

# ---------------------------------------------------------------------------------------------
# Numbers and waveforms

# Returns seconds converted to ps, rounded to 0.01 ps, as a plain decimal string.
proc ::bicorner::bench::ps {s} {
    return [format %.2f [expr {$s * 1e12}]]
}

# Returns the full-swing ramp time in seconds of a table transition for an edge.
proc ::bicorner::bench::full_ramp {ctx transition edge} {
    return [deck::ramp_time $transition [dict get $ctx header] $edge]
}

# Returns a flat PWL list {t v ...} (seconds) of a waveform that starts at level LEVEL0 (0/1) and
# has edges {T50 TRANSITION} (50% time and table transition, seconds), each edge toggling the
# level; each ramp's full-swing time follows from the header's thresholds for its direction.
proc ::bicorner::bench::edges_pwl {ctx level0 edges} {
    set vdd [dict get $ctx vdd]
    set v [expr {$level0 * $vdd}]
    set lv $level0
    set pts [list 0 $v]
    foreach e $edges {
        lassign $e t50 trans
        set full [full_ramp $ctx $trans [expr {$lv ? "fall" : "rise"}]]
        set lv [expr {1 - $lv}]
        set nv [expr {$vdd - $v}]
        lappend pts [expr {$t50 - $full / 2.0}] $v [expr {$t50 + $full / 2.0}] $nv
        set v $nv
    }
    return $pts
}

# Returns the PWL text of a flat list after deck::pwl checks that its times increase.
proc ::bicorner::bench::pwl_text {pts} {
    return [deck::pwl $pts]
}

# Returns control-language lines that build vector VEC as a PWL, from a start level and edges
# whose 50% times are control-language expressions in ps (strings); FULL in ps.
proc ::bicorner::bench::control_pwl {ctx vec level0 edges} {
    set vdd [dict get $ctx vdd]
    set v [expr {$level0 * $vdd}]
    set n [expr {2 + 4 * [llength $edges]}]
    set lines [list "  let $vec = vector($n)" "  let $vec\[0\] = 0" "  let $vec\[1\] = $v"]
    set i 2
    foreach e $edges {
        lassign $e texpr full
        set nv [expr {$vdd - $v}]
        set h [format %.2f [expr {$full / 2.0}]]
        lappend lines "  let $vec\[$i\] = (($texpr) - $h) * 1e-12" "  let $vec\[[expr {$i+1}]\] = $v"
        lappend lines "  let $vec\[[expr {$i+2}]\] = (($texpr) + $h) * 1e-12" "  let $vec\[[expr {$i+3}]\] = $nv"
        incr i 4
        set v $nv
    }
    return [join $lines \n]
}

# Returns the SPICE source name of an input pin.
proc ::bicorner::bench::src {pin} {
    return "vin_[string tolower $pin]"
}

# ---------------------------------------------------------------------------------------------
# Deck assembly

# Returns the text of a whole session deck: header.sp filled with the cell, its sources and loads
# and the control lines.
proc ::bicorner::bench::deck {ctx title sources loads control} {
    set cell [dict get $ctx cell]
    set map [dict create \
        TITLE $title \
        MODELS [dict get $ctx models] \
        NETLIST [dict get $ctx netlist] \
        TEMP [dict get $ctx temp] \
        OPTIONS [dict get $ctx options] \
        VDD [dict get $ctx vdd] \
        PORTS [dict get $cell ports] \
        CELL [dict get $cell name] \
        SOURCES [join $sources \n] \
        LOADS [join $loads \n] \
        CONTROL [join $control \n]]
    return [deck::fill [deck::template header] $map header.sp]
}

# Returns source lines for every input pin of the cell: PWL from LEVELS {PIN level} (constant),
# overridden by WAVES {PIN pwltext}.
proc ::bicorner::bench::sources {ctx levels waves} {
    set vdd [dict get $ctx vdd]
    set out {}
    foreach pin [input_pins [dict get $ctx cell]] {
        if {[dict exists $waves $pin]} {
            lappend out "[src $pin] $pin 0 pwl([dict get $waves $pin])"
        } else {
            set lv [expr {[dict exists $levels $pin] ? [dict get $levels $pin] : 0}]
            set v [expr {$lv * $vdd}]
            lappend out "[src $pin] $pin 0 pwl(0 $v 1 $v)"
        }
    }
    return $out
}

# Returns the cell's signal pins of direction DIR (input, output), in port order.
proc ::bicorner::bench::pins_of {cell dir} {
    set out {}
    foreach p [dict get $cell ports] {
        if {[dict exists $cell pins $p direction] && [dict get $cell pins $p direction] eq $dir} {
            lappend out $p
        }
    }
    return $out
}

# Returns the cell's input signal pins, in port order.
proc ::bicorner::bench::input_pins {cell} {
    return [pins_of $cell input]
}

# Returns the cell's output signal pins, in port order.
proc ::bicorner::bench::output_pins {cell} {
    return [pins_of $cell output]
}

# Returns load lines: a capacitor on each output, named cload_PIN, of CAP farads.
proc ::bicorner::bench::loads {ctx cap} {
    set out {}
    foreach p [output_pins [dict get $ctx cell]] {
        lappend out "cload_[string tolower $p] $p 0 $cap"
    }
    return $out
}

# Returns the threshold voltage of a percentage attribute of the header, e.g. input_threshold_pct,
# for an edge.
proc ::bicorner::bench::vth {ctx attr edge} {
    return [expr {[dict get $ctx header ${attr}_$edge] / 100.0 * [dict get $ctx vdd]}]
}

# Returns rise or fall for a level change from LEVEL0.
proc ::bicorner::bench::dir {level0} {
    return [expr {$level0 ? "fall" : "rise"}]
}

# ---------------------------------------------------------------------------------------------
# Constraint arcs: setup/hold and recovery/removal

# Returns the stimulus plan of a constraint arc at one slew pair: a dict with the timeline (ps)
# and the criterion settings. R is the relaxed skew and REF the reference delay (seconds; {} while
# it is being measured). The related edge of each trial sits at $tk, set by `trial` from the
# trial's own skews: a data edge never lies less than `base` from the start, and the transient
# stops `tail` after the last data edge that the trial moves after the related edge.
proc ::bicorner::bench::constraint_timeline {ctx arc trel tcon R {ref {}}} {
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
    if {$class eq "ff" && [dict get $arc kind] eq "setup_hold"} {
        # a preamble pulse of the related pin loads the state before the measured edge; a
        # recovery_removal arc needs none: the asserted pin holds the state from the operating
        # point on, as a long reset does (a preamble leaves dfrtp_2's master feedback stack
        # floating near 1 V, which moved its removal end by more than 30 ps)
        set tpre [expr {100.0 + $Trp / 2.0}]
        set tfall [expr {$tpre + 400.0 + $Trp}]
        set pre [list [list $tpre $Trp] [list $tfall $Trp]]
        set base [expr {ceil($tfall + $Trp + 200.0 + $Tcp / 2.0)}]
        # side pins move from their preamble levels to the measured ones while the clock is high
        set tsw [expr {$tpre + $Trp / 2.0 + 300.0}]
    } else {
        set pre {}
        set tsw {}
        set base [expr {ceil(200.0 + $Tcp / 2.0 + $Trp / 2.0)}]
    }
    # the output has settled 3 reference delays after the related edge, 4 ns while none is known
    set settle [expr {$ref eq "" ? 4000.0 : 3.0 * $ref * 1e12}]
    set tail [expr {ceil($Tcp / 2.0 + $Trp / 2.0 + $settle + 300.0)}]
    return [dict create rpin $rpin redge $redge rl0 $rl0 Tr $Trp Tc $Tcp \
        Tc_rise [expr {$Tc * 1e12}] Tc_fall [expr {$Tcf * 1e12}] R [format %.2f $Rp] \
        tclk {$tk} base $base tail $tail pre $pre class $class tsw $tsw]
}

# Returns the control-language lines of a transient: TSTOP a number of ps or a set variable
# holding seconds; with a ctx key tmax (seconds) its largest internal step.
proc ::bicorner::bench::tran_line {ctx tstep tstop} {
    set stop [expr {[string index $tstop 0] eq "\$" ? $tstop : "${tstop}p"}]
    if {[dict exists $ctx tmax]} { return "tran $tstep $stop 0 [format %g [dict get $ctx tmax]]" }
    return "tran $tstep $stop"
}

# Returns control lines of one trial: the constrained pin's PWL from edge times (ps expressions),
# the transient and the criterion, leaving set variable `ok` at 1 (pass) or 0 (fail) and `dmeas`.
# On a constraint timeline (key base) LEAD and TAIL (ps expressions) are how far the trial's data
# edges reach before and after the related edge: the related edge is placed at base + LEAD and the
# transient ends the timeline's tail after the later of the related edge and its last data edge.
proc ::bicorner::bench::trial {ctx tl pin level0 edges crit {lead 0} {tail 0}} {
    set vec pwc
    set lv $level0
    set fe {}
    foreach e $edges {
        lappend fe [list $e [dict get $tl Tc_[dir $lv]]]
        set lv [expr {1 - $lv}]
    }
    set lines {}
    if {[dict exists $tl base]} {
        set base [dict get $tl base]
        lappend lines "  let tkv = $base + ($lead)" "  if tkv lt $base" "    let tkv = $base" "  end" \
            {  set tk = "$&tkv"}
        set redges [concat [dict get $tl pre] [list [list {$tk} [dict get $tl Tr]]]]
        lappend lines [control_pwl $ctx pwk [dict get $tl rl0] $redges] "  alter @[src [dict get $tl rpin]]\[pwl\] = pwk"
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
    lappend lines "  [tran_line $ctx [dict get $ctx tstep] $tstop]"
    # levels are read 1 ps before the end: the printed stop time may round past the last point
    lappend lines {*}[criterion $ctx $tl $pin $level0 $edges $crit $tmeas]
    lappend lines {  set ok = "$&bc_ok"} {  set dmeas = "$&bc_d"}
    return [join $lines \n]
}

# Returns the criterion lines (setting vectors okv and d) of a trial kind:
# capture (related edge to output within $dlim and output at the new level at the end),
# follow (data edge to output within $dlim, output at the new level at the end),
# stay (output within the glitch limit of its level from a time on, which is an expression in ps).
proc ::bicorner::bench::criterion {ctx tl pin level0 edges crit tstop} {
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
                set td "[format %.2f [expr {[dict get $tl tclk] - [dict get $tl Tr] / 2.0 - 1.0}]]p"
            } else {
                lappend lines "  let tdv = ([dict get $tl tclk] - [format %.2f [expr {[dict get $tl Tr] / 2.0 + 1.0}]]) * 1e-12" \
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

# Returns the bisection block (decks/constraint.sp filled) for variable x over [lo, hi] ps. GROW
# {LOMIN HIMAX STEP} lets a bracket that does not bracket move outward within [LOMIN, HIMAX] by a
# doubling step, at most grow_moves times; without it the bracket is fixed.
proc ::bicorner::bench::bisection {ctx id var lo hi trial save {lopass unbracketed} {k0 0} {grow {}}} {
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

# Returns a number formatted to 0.01 (ps), or a control-language variable reference as it is.
proc ::bicorner::bench::num_or_var {v} {
    if {[string index $v 0] eq "\$"} { return $v }
    return [format %.2f $v]
}

# Returns the edges (ps expressions) of the constrained pin for a trial of a setup_hold arc with
# setup skew TS and hold skew TH (each a number or "$x").
proc ::bicorner::bench::pulse_edges {tl ts th} {
    set tclk [dict get $tl tclk]
    return [list "$tclk - ($ts)" "$tclk + ($th)"]
}

# Returns the relaxed skew R (seconds) of a slew pair: both full ramps plus twice the reference
# delay REF (seconds), never less than the spec's floor.
proc ::bicorner::bench::relaxed {ctx trel tcon ref} {
    set cell [dict get $ctx cell]
    lassign [closing_edge $cell] rpin redge
    set r [expr {[full_ramp $ctx $tcon rise] + [full_ramp $ctx $trel $redge] + 2.0 * $ref}]
    return [expr {max($r, [dict get $ctx spec relaxed_floor])}]
}

# Returns the control lines for one constraint arc at one slew pair (index i of the related
# transition, j of the constrained one): reference delays at R and 1.5 R, their flatness check,
# both ends for each polarity and, when CONTOUR > 0, that many contour points between them.
# Arc ids: ARC/POL/I.J/END with END setup|hold|recovery|removal|ref|contour.K.
# Options: -mode all|refs (refs: the reference delays alone), -warm {POL/END {LO HI}} (ps; such an
# end starts from that bracket and moves it outward when it does not bracket), -want {POL/END ...}
# (only those ends and their polarities' references; all when empty), -ref S (the reference delay
# expected, which sets how long a transient runs after the related edge), -known {POL/refSFX
# BCDICT} (reference lines an earlier session printed at this pair and relaxed skew: their values
# are used and those trials not run again).
proc ::bicorner::bench::constraint_pair {ctx arc i j trel tcon R contour args} {
    set o [dict merge {-mode all -warm {} -want {} -ref {} -known {}} $args]
    foreach k [dict keys $o] { if {$k ni {-mode -warm -want -ref -known}} { error "constraint_pair: unknown option $k" } }
    set mode [dict get $o -mode]
    set warm [dict get $o -warm]
    set want [dict get $o -want]
    set cell [dict get $ctx cell]
    set kind [dict get $arc kind]
    set pin [dict get $arc pin]
    set tl [constraint_timeline $ctx $arc $trel $tcon $R [dict get $o -ref]]
    set Rp [dict get $tl R]
    set Tc [dict get $tl Tc]
    set tclk [dict get $tl tclk]
    set p [dict get $ctx spec pushout]
    lassign [state_output $cell] out inv
    set lines [list "* ==== [dict get $arc id] slew pair $i.$j: related [dict get $tl rpin] [ps $trel] ps, constrained $pin [ps $tcon] ps, relaxed $Rp ps"]
    set lo_edge [format %.2f [expr {$Tc - $Rp + 1.0}]]
    if {$kind eq "setup_hold"} {
        set pols {rise fall}
    } else {
        # the asynchronous pin's release edge is its only constrained edge
        set act [async_state $cell $pin]
        set pols [list [expr {[dict get [async_pins $cell] $pin] ? "rise" : "fall"}]]
    }
    set states [expr {$kind eq "setup_hold" && [dict get $tl class] eq "ff" ? [arc_states $ctx $arc] : [list {}]}]
    set multi [expr {[llength $states] > 1}]
    set plist {}
    foreach state $states k [range [llength $states]] { foreach pol $pols { lappend plist [list $pol $state $k] } }
    set all_ends [expr {$kind eq "setup_hold" ? {setup hold} : {recovery removal}}]
    foreach item $plist {
        lassign $item pol state k
        set run_ends [expr {[llength $want] ? [lmap e $all_ends {expr {"$pol/$e" in $want ? $e : [continue]}}] : $all_ends}]
        if {$contour > 0} { set run_ends $all_ends }
        if {![llength $run_ends]} continue
        set sfx [expr {$multi ? ".s$k" : ""}]
        set base "[dict get $arc id]/$pol/$i.$j"
        set l0 [expr {$pol eq "rise" ? 0 : 1}]
        set lp $l0
        set pre_edges {}
        if {$kind eq "setup_hold" && [dict get $tl class] eq "ff"} {
            set plan [ff_plan $ctx $arc $state $pol]
            set ol0 [expr {[dict get $plan q0] ^ $inv}]
            set crit_s [dict create kind [dict get $plan kind] output [list $out $ol0]]
            if {[dict get $plan kind] eq "stay"} {
                dict set crit_s hold $ol0
                dict set crit_s from "$tclk - [expr {[dict get $tl Tr] / 2.0}]"
            }
            # side pins: levels at the preamble's edge, then the main levels while the clock is high
            set lp [dict get $plan pre $pin]
            if {$lp != $l0} { set pre_edges [list [dict get $tl tsw]] }
            # every side pin is set in each block: an earlier block may have moved it
            dict for {sp sv} [dict get $plan main] {
                set pv [dict get $plan pre $sp]
                set e [expr {$pv == $sv ? {} : [list [list [expr {[dict get $tl tsw] * 1e-12}] 10e-12]]}]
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
        set R15 [expr {1.5 * $Rp}]
        if {$mode eq "refs"} {
            lappend lines "set dlim = 1" [trial $ctx $tl $pin $lp $ref_edges $crit_s $Rp] {set ref1 = "$dmeas"} \
                "echo \"BC arc=$base/ref0$sfx status=measured value=\$ref1 relaxed=$Rp unit=s\""
            continue
        }
        # the references a session at this pair and relaxed skew has measured are not run again
        set known {}
        if {[dict exists $o -known $pol/ref$sfx]} { set known [dict get $o -known $pol/ref$sfx] }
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
                {  if $relv le 0.005} {    set flat = 1} {  end} {end} \
                {if $flat eq 1}
        }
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
                lappend lines "if \$s_${pol}_ok eq 1" "if \$h_${pol}_ok eq 1"
                # contour hold skews from the hold end, or from where a pulse of full-swing ramps
                # at the setup end first fits (ts + th > Tc), up to relaxed
                lappend lines "let th0v = $Tc - \$s_$pol + 2" "if th0v lt \$h_$pol" "  let th0v = \$h_$pol" {end} \
                    {set th0 = "$&th0v"} "echo \"BC arc=$base/contour$sfx/start status=measured value=\$th0 unit=ps\""
                for {set k 1} {$k <= $contour} {incr k} {
                    lappend lines "let thv = \$th0 + ($Rp - \$th0) * [format %.6f [expr {($k / ($contour + 1.0)) ** 2}]]" {set thk = "$&thv"} \
                        "let lov = \$s_$pol - 1" "let lo2 = $Tc - \$thk + 1" \
                        {if lo2 gt lov} {  let lov = lo2} {end} {set clo = "$&lov"} \
                        [bisection $ctx $base/contour.$k$sfx ts {$clo} $Rp \
                            [trial $ctx $tl $pin $lp [concat $pre_edges [pulse_edges $tl {$x} {$thk}]] $crit_s {$x} {$thk}] c_$k ramp_bound] \
                        "echo \"BC arc=$base/contour.$k$sfx/th status=measured value=\$thk unit=ps\""
                }
                lappend lines "end" "end"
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

# Returns the control lines of the two reference trials, at relaxed (R) and at 1.5 x relaxed
# (R15), leaving their results (set variable FROM of each trial) in the set variables VARS; with
# KNOWN, an earlier session's reference line, its fields KEYS are used and no trial is run.
proc ::bicorner::bench::reference_lines {ctx tl pin lp edges edges15 crit R R15 known vars keys from} {
    lassign $vars v1 v2
    lassign $keys k1 k2
    if {[llength $known]} {
        return [list "set dlim = 1" "set $v1 = [dict get $known $k1]" "set $v2 = [dict get $known $k2]"]
    }
    return [list "set dlim = 1" \
        [trial $ctx $tl $pin $lp $edges $crit $R] "set $v1 = \"\$$from\"" \
        [trial $ctx $tl $pin $lp $edges15 $crit $R15] "set $v2 = \"\$$from\""]
}

# Returns the bisection bracket {LO HI GROW} (ps) of an end: the warm bracket WARM gives for KEY
# (POL/END), clipped to the cold one [LO, HI], with GROW {LO HI WIDTH} letting it move outward
# within the cold one; else the cold one and no GROW.
proc ::bicorner::bench::bracket {warm key lo hi} {
    if {![dict exists $warm $key]} { return [list $lo $hi {}] }
    lassign [dict get $warm $key] wlo whi
    set wlo [expr {max($wlo, $lo)}]
    set whi [expr {min($whi, $hi)}]
    if {!($wlo < $whi)} { return [list $lo $hi {}] }
    return [list [format %.2f $wlo] [format %.2f $whi] [list $lo $hi [format %.2f [expr {$whi - $wlo}]]]]
}

# Returns the side levels {PIN level} of a constraint arc: asynchronous pins inactive, and for a
# recovery_removal arc the next_state pin at the level opposite to the asynchronous action.
proc ::bicorner::bench::constraint_levels {ctx arc} {
    set cell [dict get $ctx cell]
    set levels [async_pins $cell]
    if {[dict get $arc kind] eq "recovery_removal"} {
        set pin [dict get $arc pin]
        set act [async_state $cell $pin]
        dict set levels $pin [expr {1 - [dict get $levels $pin]}]
        # next_state's inputs at levels that capture the level opposite to the action
        set a [data_levels $cell [expr {1 - $act}]]
        set levels [dict merge $levels $a]
    }
    return $levels
}

# ---------------------------------------------------------------------------------------------
# Delay and transition tables

# Returns the stimulus of a delay arc at one input transition: a dict with the waveforms {PIN pwl}
# of the inputs that move, the static levels, the stop time (s) and the measured edges, each
# {related_pin related_edge occurrence output output_edge after_s}.
# Kinds: clock (ff closing edge to the state outputs), async (clear/preset pin to an output),
# data (latch data to output while transparent), enable (latch opening edge to output).
proc ::bicorner::bench::delay_stimulus {ctx arc trans side} {
    set cell [dict get $ctx cell]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set class [cell_class $cell]
    lassign [state_output $cell] sout sinv
    set inv [expr {$to eq $sout ? $sinv : 1 - $sinv}]
    set kind [delay_kind $cell $arc]
    set W [expr {[full_ramp $ctx $trans rise] + 4e-9}]
    set fast 10e-12
    set levels [async_pins $cell]
    set waves {}
    set edges {}
    switch -- $kind {
        clock {
            # three closing edges: load 0, capture 1, capture 0
            lassign [closing_edge $cell] cpin cedge
            set c0 [expr {$cedge eq "rise" ? 0 : 1}]
            # the side state holds every next_state input but one, the data pin, which moves
            set ns [data_pin $cell $side]
            set levels [dict merge $levels $side]
            set sign [ns_value $cell [dict merge $side [dict create $ns 1]]]
            dict set waves $cpin [edges_pwl $ctx $c0 [list [list $W $trans] [list [expr {2*$W}] $trans] \
                [list [expr {3*$W}] $trans] [list [expr {4*$W}] $trans] [list [expr {5*$W}] $trans]]]
            dict set waves $ns [edges_pwl $ctx 0 [list [list [expr {2.5*$W}] $fast] [list [expr {4.5*$W}] $fast]]]
            set e1 [expr {$inv ^ $sign ? "rise" : "fall"}]
            set e2 [expr {$inv ^ $sign ? "fall" : "rise"}]
            lappend edges [list $cpin $cedge 2 $to $e1 [expr {3*$W - $W/2}]] [list $cpin $cedge 3 $to $e2 [expr {5*$W - $W/2}]]
            set tstop [expr {6*$W}]
        }
        async {
            # load the state opposite to the action, move the side pins to SIDE, then assert
            set act [async_state $cell $from]
            set off [dict get $levels $from]
            lassign [closing_edge $cell] cpin cedge
            set c0 [expr {$cedge eq "rise" ? 0 : 1}]
            set cl [dict get $side $cpin]
            set cwave [list [list [expr {0.5*$W}] $fast]]
            if {$cl == $c0} { lappend cwave [list [expr {1.2*$W}] $fast] }
            dict set waves $cpin [edges_pwl $ctx $c0 $cwave]
            # next_state's inputs load the opposite state, then move to the side state's levels
            dict for {ns a} [data_levels $cell [expr {1 - $act}]] {
                set dwave {}
                if {[dict get $side $ns] != $a} { lappend dwave [list [expr {1.5*$W}] $fast] }
                dict set waves $ns [edges_pwl $ctx $a $dwave]
            }
            dict set waves $from [edges_pwl $ctx $off [list [list [expr {2*$W}] $trans] [list [expr {3.5*$W}] $fast]]]
            set oe [expr {($act ^ $inv) ? "rise" : "fall"}]
            lappend edges [list $from [expr {$off ? "fall" : "rise"}] 1 $to $oe [expr {2*$W - $W/2}]]
            set tstop [expr {3*$W}]
        }
        data {
            lassign [closing_edge $cell] gpin gedge
            dict set levels $gpin [expr {$gedge eq "rise" ? 0 : 1}]
            dict set waves $from [edges_pwl $ctx 0 [list [list $W $trans] [list [expr {2*$W}] $trans]]]
            set e1 [expr {$inv ? "fall" : "rise"}]
            set e2 [expr {$inv ? "rise" : "fall"}]
            lappend edges [list $from rise 1 $to $e1 [expr {$W/2}]] [list $from fall 1 $to $e2 [expr {1.5*$W}]]
            set tstop [expr {3*$W}]
        }
        gate {
            # enabled (the data pin high, so the stored enable is 1): the clock passes through
            set g [gate_structure $cell]
            dict set levels [dict get $g data] 1
            dict set waves $from [edges_pwl $ctx 0 [list [list $W $trans] [list [expr {2*$W}] $trans]]]
            lappend edges [list $from rise 1 $to rise [expr {$W/2}]] [list $from fall 1 $to fall [expr {1.5*$W}]]
            set tstop [expr {3*$W}]
        }
        enable {
            # closed, data to 1, open (output rises); closed, data to 0, open (output falls)
            lassign [closing_edge $cell] gpin gedge
            set g0 [expr {$gedge eq "rise" ? 0 : 1}]
            set oedge [expr {$gedge eq "rise" ? "fall" : "rise"}]
            dict set waves $gpin [edges_pwl $ctx $g0 [list [list [expr {0.5*$W}] $fast] [list [expr {2*$W}] $trans] \
                [list [expr {3*$W}] $fast] [list [expr {4*$W}] $trans]]]
            set dpin [string trim [dict get $cell latch data_in] {"() }]
            dict set waves $dpin [edges_pwl $ctx 0 [list [list [expr {1.5*$W}] $fast] [list [expr {3.5*$W}] $fast]]]
            set e1 [expr {$inv ? "fall" : "rise"}]
            set e2 [expr {$inv ? "rise" : "fall"}]
            lappend edges [list $gpin $oedge 1 $to $e1 [expr {1.5*$W}]] [list $gpin $oedge 2 $to $e2 [expr {3.5*$W}]]
            set tstop [expr {5*$W}]
        }
    }
    return [dict create waves $waves levels $levels edges $edges tstop $tstop kind $kind]
}

# Returns the kind of a delay arc: clock, async, data or enable (see delay_stimulus).
proc ::bicorner::bench::delay_kind {cell arc} {
    set from [dict get $arc from]
    if {[dict exists [async_pins $cell] $from]} { return async }
    lassign [closing_edge $cell] cpin cedge
    set class [cell_class $cell]
    if {$class eq "ff" && $from eq $cpin} { return clock }
    if {$class eq "latch" && $from eq $cpin} { return enable }
    if {$class eq "latch" && $from eq [string trim [dict get $cell latch data_in] {"() }]} { return data }
    if {$class eq "clock_gate" && $from eq $cpin} { return gate }
    error "cell [dict get $cell name]: no delay bench for [dict get $arc from] -> [dict get $arc to]"
}

# Returns the side states {{PIN level ...} ...} that a delay arc may be taken in: for an
# asynchronous arc the closing pin and the next_state pin at either level; else one empty state.
proc ::bicorner::bench::side_states {ctx arc} {
    set cell [dict get $ctx cell]
    set kind [delay_kind $cell $arc]
    if {$kind eq "clock"} { return [clock_states $cell] }
    if {$kind ne "async"} { return [list {}] }
    lassign [closing_edge $cell] cpin
    lassign [dict get $cell ff args] iq
    set pins [lmap p [func::pins [next_state $cell]] {expr {$p eq $iq ? [continue] : $p}}]
    set out {}
    set n [llength $pins]
    foreach c {0 1} {
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set st [dict create $cpin $c]
            foreach p $pins b [range $n] { dict set st $p [expr {($k >> ($n - 1 - $b)) & 1}] }
            lappend out $st
        }
    }
    return $out
}

# Returns the side states of a flip-flop's clock arc: each holds every next_state input but one
# (the data pin) at levels that let the data pin alone decide the next state whatever the stored
# one; a next_state of one pin gives one empty state.
proc ::bicorner::bench::clock_states {cell} {
    lassign [dict get $cell ff args] iq
    set pins [lmap p [func::pins [next_state $cell]] {expr {$p eq $iq ? [continue] : $p}}]
    set out {}
    foreach d $pins {
        set others [lsearch -all -inline -not -exact $pins $d]
        set n [llength $others]
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set st {}
            foreach p $others b [range $n] { dict set st $p [expr {($k >> ($n - 1 - $b)) & 1}] }
            set v0 [ns_value $cell [dict merge $st [dict create $d 0]]]
            set v1 [ns_value $cell [dict merge $st [dict create $d 1]]]
            if {$v0 ne "" && $v1 ne "" && $v0 != $v1} { lappend out $st }
        }
    }
    if {![llength $out]} { error "cell [dict get $cell name]: no input moves next_state alone" }
    return $out
}

# Returns the data pin of a clock side state: the one next_state input the state leaves free.
proc ::bicorner::bench::data_pin {cell side} {
    lassign [dict get $cell ff args] iq
    set free [lmap p [func::pins [next_state $cell]] {expr {$p eq $iq || [dict exists $side $p] ? [continue] : $p}}]
    if {[llength $free] != 1} { error "cell [dict get $cell name]: side state $side leaves [llength $free] data pins" }
    return [lindex $free 0]
}

# Returns control lines measuring one grid point: loads, transient, and for each measured edge the
# delay and transition, printed as `BC arc=ID status=measured cell_EDGE= EDGE_transition=`.
proc ::bicorner::bench::delay_point {ctx id stim cap} {
    set vdd [dict get $ctx vdd]
    set derate [dict get $ctx header slew_derate_from_library]
    set lines {}
    dict for {pin pts} [dict get $stim waves] {
        lappend lines "alter @[src $pin]\[pwl\] = \[ [pwl_text $pts] \]"
    }
    set cmin [dict get $ctx cmin]
    foreach p [output_pins [dict get $ctx cell]] { lappend lines "alter cload_[string tolower $p] = $cmin" }
    set outs [lsort -unique [lmap e [dict get $stim edges] {lindex $e 3}]]
    foreach o $outs { lappend lines "alter cload_[string tolower $o] = $cap" }
    lappend lines [tran_line $ctx [dict get $ctx tstep_delay] "[format %.4e [expr {[dict get $stim tstop] * 1e12}]]"]
    set fields {}
    set n 0
    foreach e [dict get $stim edges] {
        lassign $e rp re occ out oe after
        set vr [vth $ctx input_threshold_pct $re]
        set vo [vth $ctx output_threshold_pct $oe]
        set lo [expr {[dict get $ctx header slew_lower_threshold_pct_$oe] / 100.0 * $vdd}]
        set hi [expr {[dict get $ctx header slew_upper_threshold_pct_$oe] / 100.0 * $vdd}]
        set td [format %.4e $after]
        incr n
        lappend lines "let bc_d$n = -1" "let bc_a$n = -1" "let bc_b$n = -1" \
            "meas tran bc_d$n trig v($rp) val=$vr $re=$occ targ v($out) val=$vo $oe=1 td=$td" \
            "meas tran bc_a$n when v($out)=[expr {$oe eq "rise" ? $lo : $hi}] $oe=1 td=$td" \
            "meas tran bc_b$n when v($out)=[expr {$oe eq "rise" ? $hi : $lo}] $oe=1 td=$td" \
            "let bc_s$n = (bc_b$n - bc_a$n) / $derate" \
            "if bc_a$n lt 0" "  let bc_s$n = -1" "end" "if bc_b$n lt 0" "  let bc_s$n = -1" "end"
        lappend fields "cell_$oe=\$&bc_d$n ${oe}_transition=\$&bc_s$n"
    }
    lappend lines "echo \"BC arc=$id status=measured [join $fields { }]\""
    return $lines
}

# Returns the integers 0 .. N-1.
proc ::bicorner::bench::range {n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out $i }
    return $out
}

# Returns the pulse polarities a constraint arc is run in: both for setup_hold; for
# recovery_removal the asynchronous pin's release edge only.
proc ::bicorner::bench::polarities {ctx arc} {
    if {[dict get $arc kind] eq "setup_hold"} { return {rise fall} }
    set off [dict get [async_pins [dict get $ctx cell]] [dict get $arc pin]]
    return [list [expr {$off ? "rise" : "fall"}]]
}

# Returns the ends a constraint arc reports per polarity.
proc ::bicorner::bench::ends {arc} {
    return [expr {[dict get $arc kind] eq "setup_hold" ? {setup hold} : {recovery removal}}]
}

# Returns {TIMING_TYPE TABLE POLARITY END ...}: which bisection fills which Liberty table. A
# constraint is named by the constrained pin's own edge: a pulse 0-1-0 (polarity rise) gives the
# setup rise_constraint by its first edge and the hold fall_constraint by its second; a pulse
# 1-0-1 the setup fall_constraint and the hold rise_constraint. A release edge gives recovery and
# removal tables of that edge.
proc ::bicorner::bench::table_map {ctx arc} {
    if {[dict get $arc kind] eq "setup_hold"} {
        return {setup rise_constraint rise setup setup fall_constraint fall setup
                hold rise_constraint fall hold hold fall_constraint rise hold}
    }
    set e [polarities $ctx $arc]
    return [list recovery ${e}_constraint $e recovery removal ${e}_constraint $e removal]
}

# ---------------------------------------------------------------------------------------------
# min_pulse_width

# Returns the role of a pin for min_pulse_width: clock (ff closing pin), enable (latch enable pin)
# or async (clear/preset pin).
proc ::bicorner::bench::pulse_role {cell pin} {
    if {[dict exists [async_pins $cell] $pin]} { return async }
    lassign [closing_edge $cell] cpin
    if {$pin eq $cpin} {
        return [dict get {ff clock latch enable clock_gate gate_clock} [cell_class $cell]]
    }
    error "cell [dict get $cell name]: no min_pulse_width bench for pin $pin"
}

# Returns {waves levels block ids} for the min_pulse_width bisection of PIN at LEVEL (high|low),
# input transition TRANS: the static waves of the other pins, the bisection block on the pulse
# width (ps, 50% to 50%) and the status ids. A pulse no wider than its full-swing ramps that
# passes gives status ramp_bound: the width is bounded by the ramp, not by the cell.
proc ::bicorner::bench::pulse_block {ctx arc level i trans {dir up}} {
    set cell [dict get $ctx cell]
    set pin [dict get $arc pin]
    set role [pulse_role $cell $pin]
    lassign [state_output $cell] out inv
    set T [expr {[full_ramp $ctx $trans rise] * 1e12}]
    set Tf [expr {[full_ramp $ctx $trans fall] * 1e12}]
    set Tm [expr {max($T, $Tf)}]
    set lo [expr {$Tm}]
    set hi [expr {max(2000.0, 3.0 * $Tm + 1000.0)}]
    set fast 10e-12
    set levels [async_pins $cell]
    set waves {}
    set id "[dict get $arc id]/$level/$i[expr {$dir eq "up" ? "" : ".$dir"}]"
    # up: the pulse lets the stored state go from 0 to 1; down: from 1 to 0
    set d0 [expr {$dir eq "up" ? 0 : 1}]
    switch -- $role {
        clock {
            lassign [closing_edge $cell] cpin cedge
            set c0 [expr {$cedge eq "rise" ? 0 : 1}]
            # the data pin of the first clock side state in which it moves the state up
            set cs {}
            foreach st [clock_states $cell] {
                if {[ns_value $cell [dict merge $st [dict create [data_pin $cell $st] 1]]] == 1} { set cs $st; break }
            }
            set ns [data_pin $cell $cs]
            set levels [dict merge $levels $cs]
            set e1 [expr {200.0 + $Tm / 2.0}]
            # the closing-direction pulse captures; the other one opens the master first
            set closing [expr {($level eq "high") == ($c0 == 0)}]
            if {$closing} {
                set e2 [expr {$e1 + 1000.0 + $Tm}]
                set tp [expr {$e2 + 1000.0 + $Tm}]
                set pre [list $e1 $e2]
                dict set waves $ns [edges_pwl $ctx $d0 [list [list [expr {($e2 + 500.0) * 1e-12}] $fast]]]
                set edges [list {*}$pre $tp "$tp + (\$x)"]
                set td [expr {$tp - $Tm / 2.0 - 1.0}]
            } else {
                set tp [expr {$e1 + 1500.0 + $Tm}]
                dict set waves $ns [edges_pwl $ctx $d0 [list [list [expr {($e1 + 500.0 + $Tm) * 1e-12}] $fast]]]
                set edges [list $e1 $tp "$tp + (\$x)"]
                set td $tp
            }
            set ol0 [expr {$d0 ^ $inv}]
            set crit [dict create kind capture output [list $out $ol0] td $td]
            set l0 $c0
        }
        enable {
            lassign [closing_edge $cell] gpin gedge
            set g0 [expr {$gedge eq "rise" ? 0 : 1}]
            set dpin [string trim [dict get $cell latch data_in] {"() }]
            set e1 [expr {200.0 + $Tm / 2.0}]
            set tp [expr {$e1 + 1500.0 + $Tm}]
            dict set waves $dpin [edges_pwl $ctx $d0 [list [list [expr {($e1 + 500.0 + $Tm) * 1e-12}] $fast]]]
            set edges [list $e1 $tp "$tp + (\$x)"]
            set crit [dict create kind final output [list $out [expr {$d0 ^ $inv}]]]
            set l0 $g0
        }
        gate_clock {
            # closed with the enable 0, the enable to 1, then the open (low) pulse: the next
            # clock edge must reach the gated clock
            if {$level ne "low"} { error "cell [dict get $cell name]: a clock gate's pulse width is the open (low) pulse only" }
            set g [gate_structure $cell]
            set c0 [expr {[dict get $g closing] eq "rise" ? 0 : 1}]
            set e1 [expr {200.0 + $Tm / 2.0}]
            set tp [expr {$e1 + 1500.0 + $Tm}]
            dict set waves [dict get $g data] [edges_pwl $ctx 0 [list [list [expr {($e1 + 500.0 + $Tm) * 1e-12}] $fast]]]
            set edges [list $e1 $tp "$tp + (\$x)"]
            set crit [dict create kind capture output [list [dict get $g output] 0] td $tp]
            set l0 $c0
        }
        async {
            set act [async_state $cell $pin]
            set off [dict get $levels $pin]
            lassign [closing_edge $cell] cpin cedge
            set c0 [expr {$cedge eq "rise" ? 0 : 1}]
            set levels [dict merge $levels [data_levels $cell [expr {1 - $act}]]]
            dict set waves $cpin [edges_pwl $ctx $c0 [list [list 200e-12 $fast]]]
            set tp [expr {1500.0 + $Tm}]
            set edges [list $tp "$tp + (\$x)"]
            set crit [dict create kind final output [list $out [expr {(1 - $act) ^ $inv}]]]
            set l0 $off
        }
    }
    set tstop [expr {ceil($tp + $hi + $Tm + 1500.0)}]
    set tl [dict create rpin $pin redge [expr {$l0 ? "fall" : "rise"}] tclk $tp Tr $Tm tstop $tstop \
        Tc_rise $T Tc_fall $Tf class [cell_class $cell]]
    if {$role in {clock gate_clock}} {
        # the capturing edge of a pulse in the other direction is its second edge
        dict set tl redge [lindex {rise fall} $c0]
    }
    set lines [list "* ==== $id: [dict get $arc pin] $level pulse, transition [ps $trans] ps" "set dlim = 1" \
        [trial $ctx $tl $pin $l0 [lreplace $edges end end "$tp + $hi"] $crit] {set ref1 = "$dmeas"} \
        "let dl = \$ref1 * [expr {1.0 + [dict get $ctx spec pushout]}]" {set dlim = "$&dl"} \
        [bisection $ctx $id width $lo $hi [trial $ctx $tl $pin $l0 $edges $crit] p_$i ramp_bound]]
    return [dict create waves $waves levels $levels block [join $lines \n] ids [list $id]]
}

# ---------------------------------------------------------------------------------------------
# Pin capacitance

# Returns {levels waves lines ids} measuring the input capacitance of PIN as charge over swing:
# the pin rises and falls once with transition TRANS; each edge's charge from its source,
# integrated from the ramp's start to 1 ns after its end, over the supply.
proc ::bicorner::bench::cap_block {ctx pin trans} {
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx vdd]
    set levels [async_pins $cell]
    dict unset levels $pin
    set full [full_ramp $ctx $trans rise]
    set t1 2e-9
    set t2 [expr {$t1 + $full + 3e-9}]
    set tstop [expr {$t2 + $full + 2e-9}]
    set waves [dict create $pin [edges_pwl $ctx 0 [list [list $t1 $trans] [list $t2 $trans]]]]
    set id "capacitance.$pin"
    set s [src $pin]
    set lines [list "* ==== $id" "tran 5p [format %.4e $tstop]" \
        "let bc_qr = 0" "let bc_qf = 0" \
        "meas tran bc_qr integ i($s) from=[format %.4e [expr {$t1 - $full}]] to=[format %.4e [expr {$t1 + $full + 1e-9}]]" \
        "meas tran bc_qf integ i($s) from=[format %.4e [expr {$t2 - $full}]] to=[format %.4e [expr {$t2 + $full + 1e-9}]]" \
        "let bc_cr = abs(bc_qr) / $vdd" "let bc_cf = abs(bc_qf) / $vdd" \
        "echo \"BC arc=$id status=measured rise_capacitance=\$&bc_cr fall_capacitance=\$&bc_cf unit=F\""]
    return [dict create levels $levels waves $waves lines $lines ids [list $id]]
}

# Returns the integers 1 .. N.
proc ::bicorner::bench::range1 {n} {
    return [lmap i [range $n] {expr {$i + 1}}]
}

# ---------------------------------------------------------------------------------------------
# Flip-flop constraint plans from the cell's function (when conditions, side states)

# Returns the next_state function of a flip-flop, quotes and outer blanks removed.
proc ::bicorner::bench::next_state {cell} {
    return [string trim [dict get $cell ff next_state] {" }]
}

# Returns the side states of a constraint arc, each a dict {levels {PIN level ...} iq Q0}: from
# the arc's side_states (a state may name an output pin, which sets the stored state: Q 0, or
# Q_N 1), else one state from its `when` (the first assignment that makes it true), else one
# empty state. IQ0 is {} where the state leaves the stored state free.
proc ::bicorner::bench::arc_states {ctx arc} {
    set cell [dict get $ctx cell]
    set out {}
    if {[dict exists $arc side_states] && [llength [dict get $arc side_states]]} {
        foreach st [dict get $arc side_states] {
            set levels {}
            set iq {}
            dict for {p v} $st {
                if {[dict exists $cell pins $p direction] && [dict get $cell pins $p direction] eq "output"} {
                    lassign [state_output $cell] sout sinv
                    set iq [expr {$v ^ ($p eq $sout ? $sinv : 1 - $sinv)}]
                } else {
                    dict set levels $p $v
                }
            }
            lappend out [dict create levels $levels iq $iq]
        }
        return $out
    }
    set levels {}
    if {[dict exists $arc when] && [dict get $arc when] ne ""} {
        set sol [func::solutions [dict get $arc when] 1]
        if {![llength $sol]} { error "cell [dict get $cell name]: when \"[dict get $arc when]\" is never true" }
        set levels [lindex $sol 0]
    }
    return [list [dict create levels $levels iq {}]]
}

# Returns the value of next_state under VALUES when it does not depend on the stored state
# (IQ), else {}.
proc ::bicorner::bench::ns_value {cell values} {
    set f [next_state $cell]
    lassign [dict get $cell ff args] iq
    if {$iq ni [func::pins $f]} { return [func::eval $f $values] }
    set a [func::eval $f [dict merge $values [dict create $iq 0]]]
    set b [func::eval $f [dict merge $values [dict create $iq 1]]]
    return [expr {$a == $b ? $a : ""}]
}

# Returns the plan of a flip-flop setup_hold arc in side state STATE for the pulse polarity POL:
# a dict with l0 (the constrained pin's level before and after its pulse), main (the other
# next_state pins' levels around the measured edge), pre (every next_state pin's level at the
# preamble's capturing edge, which loads q0), q0 and q1 (stored state before and after the
# measured edge when the pulse is in time) and kind: capture (q1 differs from q0: the output
# moves) or stay (q1 equals q0, and a late pulse would change it: the output must hold).
proc ::bicorner::bench::ff_plan {ctx arc state pol} {
    set cell [dict get $ctx cell]
    set pin [dict get $arc pin]
    set f [next_state $cell]
    lassign [dict get $cell ff args] iqname
    set l0 [expr {$pol eq "rise" ? 0 : 1}]
    set l1 [expr {1 - $l0}]
    set main {}
    foreach p [func::pins $f] {
        if {$p eq $pin || $p eq $iqname} continue
        dict set main $p [expr {[dict exists $state levels $p] ? [dict get $state levels $p] : 0}]
    }
    set q0 [dict get $state iq]
    set with [dict merge $main [dict create $pin $l1]]
    if {$q0 eq ""} {
        set q1 [ns_value $cell $with]
        if {$q1 eq ""} { error "cell [dict get $cell name] arc [dict get $arc id]: the state after the edge depends on the stored state; give it in side_states" }
        set q0 [expr {1 - $q1}]
    }
    set q1 [func::eval $f [dict merge $with [dict create $iqname $q0]]]
    set qalt [func::eval $f [dict merge $main [dict create $pin $l0 $iqname $q0]]]
    if {$q1 == $qalt} {
        # the pin's level at the edge does not change what is stored: nothing to measure
        error "cell [dict get $cell name] arc [dict get $arc id]: $pin moves nothing in side state [dict get $state levels]"
    }
    set kind [expr {$q1 != $q0 ? "capture" : "stay"}]
    # the preamble loads q0: the main levels with the pin at l0 when they do, else the assignment
    # closest to them that does
    set pre [dict merge $main [dict create $pin $l0]]
    if {[ns_value $cell $pre] ne $q0} {
        set best {}
        set bestd 99
        foreach sol [func::solutions $f $q0 [dict create $iqname 0]] {
            set sol [dict remove $sol $iqname]
            if {[ns_value $cell $sol] ne $q0} continue
            set d 0
            dict for {p v} $sol { if {[dict get $pre $p] != $v} { incr d } }
            if {$d < $bestd} { set best $sol; set bestd $d }
        }
        if {$best eq ""} { error "cell [dict get $cell name]: no input loads the stored state $q0" }
        set pre $best
    }
    return [dict create l0 $l0 main $main pre $pre q0 $q0 q1 $q1 kind $kind]
}

# Returns levels {PIN level} of next_state's inputs that make it WANT whatever the stored state,
# the one with the most zeros (the first of equals).
proc ::bicorner::bench::data_levels {cell want} {
    set f [next_state $cell]
    lassign [dict get $cell ff args] iq
    set best {}
    set bestn -1
    foreach sol [func::solutions $f $want [dict create $iq 0]] {
        set sol [dict remove $sol $iq]
        if {[ns_value $cell $sol] ne $want} continue
        set n 0
        dict for {p v} $sol { if {!$v} { incr n } }
        if {$n > $bestn} { set best $sol; set bestn $n }
    }
    if {$bestn < 0} { error "cell [dict get $cell name]: no input makes next_state $want" }
    return $best
}

# Returns the suffixes of a constraint arc's status ids, one per side state: {""} for one state,
# {.s0 .s1 ...} for several (their larger setup and larger hold are written).
proc ::bicorner::bench::state_suffixes {ctx arc} {
    if {[dict get $arc kind] ne "setup_hold" || [cell_class [dict get $ctx cell]] ne "ff"} { return [list ""] }
    set n [llength [arc_states $ctx $arc]]
    if {$n <= 1} { return [list ""] }
    return [lmap k [range $n] {set _ .s$k}]
}

# Returns the data directions a pin's min_pulse_width is taken in (the larger width is written):
# up and down for a flip-flop's clock and a latch's enable, up alone otherwise.
proc ::bicorner::bench::pulse_dirs {cell pin} {
    return [expr {[pulse_role $cell $pin] in {clock enable} ? {up down} : {up}}]
}
