# Delay and transition tables: the benches and the refinement between points.

namespace eval ::bicorner::delay {
    namespace path {::bicorner ::bicorner::bench ::bicorner::cellsim}
    # Every phase of the bench lasts the input's full ramp plus this settle (s), so that the output
    # has settled before the next input edge.
    variable settle 4e-9
}

# A dict of the waves {PIN pwl} of the inputs that move, the static levels, tstop (s), the kind and
# the measured edges, each {related_pin related_edge occurrence output output_edge after_s}.
# Kinds: clock (ff closing edge to the state outputs), async (clear or preset pin to an output),
# data (latch data to output while transparent), enable (latch opening edge to output) and gate
# (clock gate's clock to its output).
proc ::bicorner::delay::delay_stimulus {ctx arc trans side} {
    variable settle
    set cell [dict get $ctx cell]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set class [cell_class $cell]
    lassign [state_output $cell] sout sinv
    set inv [expr {$to eq $sout ? $sinv : 1 - $sinv}]
    set kind [delay_kind $cell $arc]
    set W [expr {[full_ramp $ctx $trans rise] + $settle}]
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

proc ::bicorner::delay::delay_kind {cell arc} {
    set from [dict get $arc from]
    if {[dict exists [async_pins $cell] $from]} { return async }
    lassign [closing_edge $cell] cpin cedge
    set class [cell_class $cell]
    if {$class eq "ff" && $from eq $cpin} { return clock }
    if {$class eq "latch" && $from eq $cpin} { return enable }
    if {$class eq "latch" && $from eq [string trim [dict get $cell latch data_in] {"() }]} { return data }
    if {$class eq "clock_gate" && $from eq $cpin} { return gate }
    error "[dict get $cell name] [dict get $arc id]: no delay bench for [dict get $arc from] -> [dict get $arc to]"
}

# Side states {{PIN level ...} ...} of a delay arc: clock_states for a clock arc, every level of
# the closing pin and the next_state pins for an asynchronous arc, else one empty state; those in
# which the arc's `when` is false are dropped.
proc ::bicorner::delay::side_states {ctx arc} {
    set cell [dict get $ctx cell]
    set kind [delay_kind $cell $arc]
    if {$kind eq "clock"} {
        set out [clock_states $cell]
    } elseif {$kind ne "async"} {
        set out [list {}]
    } else {
        lassign [closing_edge $cell] cpin
        lassign [dict get $cell ff args] iq
        set pins [lmap p [func::pins [next_state $cell]] {expr {$p eq $iq ? [continue] : $p}}]
        set out {}
        set n [llength $pins]
        foreach c {0 1} {
            foreach k [util::range [expr {1 << $n}]] {
                set st [dict create $cpin $c]
                foreach p $pins b [util::range $n] { dict set st $p [expr {($k >> ($n - 1 - $b)) & 1}] }
                lappend out $st
            }
        }
    }
    if {![dict exists $arc when] || [dict get $arc when] eq ""} { return $out }

    set when [dict get $arc when]
    set what "[dict get $cell name] [dict get $arc id]"
    set kept {}
    foreach st $out {
        foreach p [func::pins $when] {
            if {![dict exists $st $p]} { error "$what: when \"$when\" names $p, which the arc's side states leave free" }
        }
        if {[func::eval $when $st]} { lappend kept $st }
    }
    if {![llength $kept]} { error "$what: when \"$when\" holds in none of the arc's side states" }
    return $kept
}

# Control lines of one grid point: loads, the transient, and each measured edge's delay and
# transition, printed as `BC arc=ID status=measured cell_EDGE= EDGE_transition=`.
proc ::bicorner::delay::delay_point {ctx id stim cap} {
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
    set saved {}
    foreach e [dict get $stim edges] { lappend saved "v([lindex $e 0])" "v([lindex $e 3])" }
    lappend lines [save_card $saved] "destroy all" \
        [tran_line $ctx [dict get $ctx tstep_delay] "[format %.4e [expr {[dict get $stim tstop] * 1e12}]]"]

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

# delay part

# dict {"T C" {BCDICT ...}} over POINTS {T C} (transition, load), one BCDICT a side state of
# STATES, in order. Each state runs in sessions of its own, since its levels are the sessions'
# static sources.
proc ::bicorner::delay::delay_points {ctx arc states points rundir cache} {
    set name [dict get $ctx cell name]
    set id [dict get $arc id]
    set sessions {}
    set keys {}
    foreach side $states k [util::range [llength $states]] {
        set sfx [expr {[llength $states] > 1 ? "/s$k" : ""}]
        set n 0
        set chunks {}
        foreach part [split_list $points 16] {
            set ctl {}
            set ids {}
            foreach p $part {
                lassign $p t c
                set stim [delay::delay_stimulus $ctx $arc $t $side]
                set pid "$id$sfx/p$n"
                lappend ctl {*}[delay::delay_point $ctx $pid $stim $c]
                lappend ids $pid
                lappend keys $p $pid
                incr n
            }
            lappend chunks [list $ctl $ids]
        }
        set dir [expr {$sfx eq "" ? $rundir : "$rundir.s$k"}]
        lappend sessions {*}[chunk_sessions $ctx $dir $cache "$name $id$sfx $n points" [dict get $stim levels] $chunks]
    }

    set lines {}
    foreach r [run_sessions $sessions] { lappend lines {*}[dict get $r lines] }
    set res [by_arc $lines]
    set out {}
    foreach {p pid} $keys { dict lappend out $p [dict get $res $pid] }
    return $out
}

# The entry at point P from BCS, one BC dict a side state of STATES: each quantity the greatest
# over the states, and the index of the state that gave it (the first of equals) under
# state_QUANTITY. A quantity that some state did not measure is an error naming the point and
# the state, since the slowest state is then unknown.
proc ::bicorner::delay::slowest_entry {p bcs states} {
    set qs [quantities [lindex $bcs 0]]
    set out {}
    foreach bc $bcs st $states k [util::range [llength $bcs]] {
        if {[quantities $bc] ne $qs} {
            error "delay point transition [lindex $p 0] load [lindex $p 1]: side state {$st} measured [quantities $bc], another $qs"
        }
        foreach q $qs {
            set v [dict get $bc $q]
            if {![string is double -strict $v] || $v <= 0} {
                error "delay point transition [lindex $p 0] load [lindex $p 1]: $q not measured in side state {$st} (\"$v\")"
            }
            if {![dict exists $out $q] || $v > [dict get $out $q]} {
                dict set out $q $v
                dict set out state_$q $k
            }
        }
    }
    return $out
}

# slowest_entry at every point of delay_points' result R
proc ::bicorner::delay::slowest_grid {r states} {
    set out {}
    dict for {p bcs} $r { dict set out $p [slowest_entry $p $bcs $states] }
    return $out
}

# cell_rise, rise_transition and the like, sorted
proc ::bicorner::delay::quantities {bc} {
    return [lsort [lmap k [dict keys $bc] {expr {[regexp {^(cell_(rise|fall)|(rise|fall)_transition)$} $k] ? $k : [continue]}}]]
}

# The worst miss between points {RATIO I J QUANTITY INTERPOLATED SIMULATED}, RATIO being error over
# limit (above 1 a miss), over every cell whose centre is in CENTRES {"T C" BCDICT}.
proc ::bicorner::delay::worst_centre {ctx idx1 idx2 grid centres} {
    set pct [dict get $ctx spec between_points error_pct]
    set floor [dict get $ctx spec between_points error_ps]

    set worst [list 0 -1 -1 {} 0 0]
    dict for {p bc} $centres {
        lassign $p t c
        set i [lindex [table::bracket $idx1 $t] 0]
        set j [lindex [table::bracket $idx2 $c] 0]
        foreach q [quantities $bc] {
            set tab [dict create index_1 $idx1 index_2 $idx2 values [grid_values $grid $idx1 $idx2 $q]]
            set est [table::lookup $tab $t $c]
            set sim [dict get $bc $q]
            set lim [expr {max($pct / 100.0 * abs($sim), $floor)}]
            set r [expr {abs($est - $sim) / $lim}]
            if {$r > [lindex $worst 0]} { set worst [list $r $i $j $q $est $sim] }
        }
    }
    return $worst
}

# The greatest error over limit in one grid cell that its centre's error implies, taken as a bend
# E 4s(1-s) along either axis (s the fraction along it), which bilinear interpolation misses most
# at the centre. The limit max(PCT%, FLOOR) shrinks with the value, so the ratio can peak off the
# centre. CORNERS {V00 V01 V10 V11} (index_1 first), SIM the centre's fresh value.
proc ::bicorner::delay::bend_ratio {corners sim pct floor} {
    if {[llength $corners] != 4} { error "bend_ratio: [llength $corners] corner values, not 4" }
    foreach v [concat $corners [list $sim $pct $floor]] {
        if {![string is double -strict $v]} { error "bend_ratio: \"$v\" is not a number" }
    }
    lassign $corners a b c d
    set e [expr {$sim - ($a + $b + $c + $d) / 4.0}]
    set worst 0.0
    for {set u 0} {$u <= 16} {incr u} {
        set s [expr {$u / 16.0}]
        for {set v 0} {$v <= 16} {incr v} {
            set t [expr {$v / 16.0}]
            set est [expr {$a * (1 - $s) * (1 - $t) + $b * (1 - $s) * $t + $c * $s * (1 - $t) + $d * $s * $t}]
            foreach g [list [expr {4 * $s * (1 - $s)}] [expr {4 * $t * (1 - $t)}]] {
                set err [expr {$e * $g}]
                set r [expr {abs($err) / max($pct / 100.0 * abs($est + $err), $floor)}]
                if {$r > $worst} { set worst $r }
            }
        }
    }
    return $worst
}

# The greatest bend_ratio {RATIO I J QUANTITY} over every cell whose centre is in CENTRES
# {"T C" BCDICT} and every quantity
proc ::bicorner::delay::worst_bend {ctx idx1 idx2 grid centres} {
    set pct [dict get $ctx spec between_points error_pct]
    set floor [dict get $ctx spec between_points error_ps]
    set best [list 0 -1 -1 {}]
    dict for {p bc} $centres {
        lassign $p t c
        set i [lindex [table::bracket $idx1 $t] 0]
        set j [lindex [table::bracket $idx2 $c] 0]
        foreach q [quantities $bc] {
            set rows [grid_values $grid [lrange $idx1 $i $i+1] [lrange $idx2 $j $j+1] $q]
            set r [bend_ratio [concat {*}$rows] [dict get $bc $q] $pct $floor]
            if {$r > [lindex $best 0]} { set best [list $r $i $j $q] }
        }
    }
    return $best
}

# worst_bend's BEND when its ratio passes constraint::split_share, the cell to split; else {}. The
# share leaves room for a bend that is not the parabola bend_ratio takes.
proc ::bicorner::delay::split_cell {bend} {
    if {[lindex $bend 0] <= $::bicorner::constraint::split_share} { return {} }
    return $bend
}

# {} when worst_centre's WORST is within max(5%, 2 ps) (an error exactly at the limit passes),
# else the error, the quantity, the centre and both values
proc ::bicorner::delay::between_miss {worst idx1 idx2} {
    lassign $worst r i j q est sim
    if {$r <= 1.0 + 1e-9} { return "" }
    return [format "between_error=%.2fps(%.1f%%) quantity=%s transition=%sps load=%sfF interpolated=%.2fps direct=%.2fps" \
        [expr {abs($est - $sim) * 1e12}] [expr {100.0 * abs($est - $sim) / $sim}] $q \
        [bench::ps [expr {([lindex $idx1 $i] + [lindex $idx1 $i+1]) / 2.0}]] \
        [format %.4g [expr {([lindex $idx2 $j] + [lindex $idx2 $j+1]) / 2.0 * 1e15}]] [expr {$est * 1e12}] [expr {$sim * 1e12}]]
}

# rows of Q over GRID {"T C" BCDICT}; a point without a positive value fails
proc ::bicorner::delay::grid_values {grid idx1 idx2 q} {
    set rows {}
    foreach t $idx1 {
        set row {}
        foreach c $idx2 {
            if {![dict exists $grid [list $t $c] $q]} {
                error "delay point transition $t load $c: $q not measured (no value)"
            }
            set v [dict get $grid [list $t $c] $q]
            if {![string is double -strict $v] || $v <= 0} {
                error "delay point transition $t load $c: $q not measured (\"$v\")"
            }
            lappend row $v
        }
        lappend rows $row
    }
    return $rows
}

# Per delay arc: its side states, the index (the kit's, with both midpoints of a cell added while
# the greatest worst_bend passes split_share, up to between_points -max_added a side), a table per
# measured quantity with the state that gave each entry, and the worst centre left. Every point,
# grid or centre, runs in every side state and takes each quantity's greatest, because the
# slowest state changes across the grid (dfrtp_2's clear arc has the slower fall_transition with
# CLK high at small transitions and large loads, and the slower cell_fall with CLK low elsewhere).
# A worst centre still past max(5%, 2 ps) when the points to add are spent leaves the arc out, as
# a miss.
proc ::bicorner::delay::delay_part {ctx rundir cache} {
    set ctx [with_options $ctx delay]
    set spec [dict get $ctx spec]
    set cell [dict get $ctx cell]
    set name [dict get $cell name]
    set arcs {}
    set transients 0
    foreach arc [dict get $spec cells $name arcs] {
        if {[dict get $arc kind] ne "delay"} continue
        set id [dict get $arc id]
        set key "[dict get $arc from],[dict get $arc to]"
        if {![dict exists $cell delay_index $key]} {
            error "$name $id: the kit has no delay index for $key"
        }
        set idx1 [dict get $cell delay_index $key index_1]
        set idx2 [dict get $cell delay_index $key index_2]
        set states [delay::side_states $ctx $arc]
        set ns [llength $states]

        # the grid, then every cell centre; the cell of the greatest bend past the share adds both
        # its midpoints, and the new cells' centres are run
        set grid [slowest_grid [delay_points $ctx $arc $states [grid_points $idx1 $idx2] $rundir/$id.grid $cache] $states]
        incr transients [expr {$ns * [dict size $grid]}]
        set added 0
        set round 0
        set cdone {}
        while 1 {
            set want {}
            foreach p [centres $idx1 $idx2] { if {![dict exists $cdone $p]} { lappend want $p } }
            if {[llength $want]} {
                set cdone [dict merge $cdone [slowest_grid [delay_points $ctx $arc $states $want $rundir/$id.centre$round $cache] $states]]
                incr transients [expr {$ns * [llength $want]}]
            }
            set centre [dict filter $cdone script {p v} {expr {$p in [centres $idx1 $idx2]}}]
            set worst [worst_centre $ctx $idx1 $idx2 $grid $centre]
            set bend [worst_bend $ctx $idx1 $idx2 $grid $centre]
            set split [split_cell $bend]
            if {![llength $split] || $added >= [dict get $spec between_points max_added]} break
            lassign $split ratio i j
            set t [expr {([lindex $idx1 $i] + [lindex $idx1 $i+1]) / 2.0}]
            set c [expr {([lindex $idx2 $j] + [lindex $idx2 $j+1]) / 2.0}]
            set idx1 [lsort -real [linsert $idx1 end $t]]
            set idx2 [lsort -real [linsert $idx2 end $c]]
            incr added
            incr round
            set new {}
            foreach p [grid_points $idx1 $idx2] { if {![dict exists $grid $p]} { lappend new $p } }
            set more [slowest_grid [delay_points $ctx $arc $states $new $rundir/$id.add$round $cache] $states]
            set grid [dict merge $grid $more]
            incr transients [expr {$ns * [dict size $more]}]
        }

        set tables {}
        foreach q [quantities [dict get $grid [list [lindex $idx1 0] [lindex $idx2 0]]]] {
            set from [lmap t $idx1 {lmap c $idx2 {dict get $grid [list $t $c] state_$q}}]
            dict set tables $q [dict create index_1 $idx1 index_2 $idx2 values [grid_values $grid $idx1 $idx2 $q] state $from]
        }
        lassign $worst r i j wq west wsim
        lappend arcs [dict create id $id from [dict get $arc from] to [dict get $arc to] \
            kind [delay::delay_kind $cell $arc] timing_type [dict get $arc timing_type] \
            states $states added $added miss [between_miss $worst $idx1 $idx2] tables $tables \
            between [dict create ratio $r quantity $wq interpolated $west simulated $wsim bend [lindex $bend 0]]]
    }
    return [dict create cell $name part delay arcs $arcs transients $transients]
}
