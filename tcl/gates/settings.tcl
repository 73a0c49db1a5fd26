# The production ngspice settings against a fine reference, on a fixed short list of constraint
# ends and delay points. The fine bisection starts from a bracket around the production value, at
# the same relaxed skew and reference delay. Each constraint end is also run with the clock pulse
# before every trial instead of the stored state, and every item must agree within its limit.

namespace eval ::bicorner::settings {
    namespace path ::bicorner
    # constraint ends {CELL ARC POL/END RELATED_NS CONSTRAINED_NS}
    variable ends {
        {sky130_fd_sc_hd__dfrtp_2 setup_hold.D.CLK rise/setup 0.01 0.01}
        {sky130_fd_sc_hd__dfrtp_2 setup_hold.D.CLK fall/hold 0.01 0.01}
        {sky130_fd_sc_hd__dfrtp_2 setup_hold.D.CLK rise/setup 0.5 0.5}
        {sky130_fd_sc_hd__dfrtp_2 setup_hold.D.CLK fall/hold 0.5 0.5}
        {sky130_fd_sc_hd__dfrtp_2 recovery_removal.RESET_B.CLK rise/recovery 0.5 0.5}
        {sky130_fd_sc_hd__dfrtp_2 recovery_removal.RESET_B.CLK rise/removal 0.5 0.5}
        {sky130_fd_sc_hd__dlxtn_1 setup_hold.D.GATE_N rise/setup 0.5 0.5}
        {sky130_fd_sc_hd__dlxtn_1 setup_hold.D.GATE_N fall/hold 0.5 0.5}
    }
    # delay points {CELL ARC AT}, AT the smallest or the middle point of the kit's delay index
    variable points {
        {sky130_fd_sc_hd__dfrtp_2 delay.CLK.Q smallest}
        {sky130_fd_sc_hd__dfrtp_2 delay.CLK.Q middle}
        {sky130_fd_sc_hd__dlxtn_1 delay.D.Q smallest}
        {sky130_fd_sc_hd__dlxtn_1 delay.D.Q middle}
    }
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
    # the fine reference: largest internal step 1 ps, reltol 1e-5
    variable fine {options "trtol=1 reltol=1e-5" tmax 1e-12}
    # half width (ps) of the fine bisection's bracket around the production value
    variable warm_ps 3.0
    # limits: a constraint end within 0.5 ps (of the fine reference, and of the same end after a
    # clock pulse), a delay or transition within 0.5% or 0.5 ps
    variable end_ps 0.5
    variable delay_pct 0.5
    variable delay_ps 0.5
}

# comparison

proc ::bicorner::settings::limit {kind fine} {
    variable end_ps
    variable delay_pct
    variable delay_ps
    switch -- $kind {
        constraint - history { return [expr {$end_ps * 1e-12}] }
        delay { return [expr {max($delay_pct / 100.0 * abs($fine), $delay_ps * 1e-12)}] }
    }
    error "unknown kind of item \"$kind\" (constraint, history or delay)"
}

# ITEM {CELL ITEM KIND PRODUCTION FINE} in seconds, or {CELL ITEM history PULSE STORED};
# {difference D limit L ratio R pass 0|1}
proc ::bicorner::settings::judge {item} {
    lassign $item cell name kind prod fine
    set whats [expr {$kind eq "history" ? {pulse stored} : {production fine}}]
    if {[llength $item] < 5} {
        set what [lindex $whats [expr {[llength $item] < 4 ? 0 : 1}]]
        error "$cell $name: the $what value is missing"
    }
    if {[llength $item] > 5} { error "$cell $name: [llength $item] fields, not 5" }
    foreach what $whats v [list $prod $fine] {
        util::number $v "$cell $name: the $what value"
    }
    set d [expr {abs($prod - $fine)}]
    set l [limit $kind $fine]
    set r [expr {$d / $l}]
    # a difference exactly at the limit passes; 1e-9 absorbs the rounding of the division
    return [dict create difference $d limit $l ratio $r pass [expr {$r <= 1.0 + 1e-9}]]
}

# dict {cell item kind production fine difference limit ratio pass} of the greatest difference
# over its limit, the first of equals
proc ::bicorner::settings::compare {items} {
    if {![llength $items]} { error "no item to judge" }
    set worst {}
    foreach it $items {
        set j [judge $it]
        if {$worst eq "" || [dict get $j ratio] > [dict get $worst ratio]} {
            lassign $it cell name kind prod fine
            set worst [dict merge [dict create cell $cell item $name kind $kind production $prod fine $fine] $j]
        }
    }
    return $worst
}

proc ::bicorner::settings::cell_ps {v} {
    if {[string is double -strict $v]} { return [format %.3f [expr {$v * 1e12}]] }
    if {$v eq ""} { return "(none)" }
    return $v
}

# the report's table of ITEMS, the two values headed A and B
proc ::bicorner::settings::table {items {a production} {b fine}} {
    set fmt "%-25s %-60s %10s %10s %10s %7s  %s"
    set lines [list [format $fmt cell item $a $b "difference" "limit" ""]]
    foreach it $items {
        lassign $it cell name kind prod fine
        if {[catch {judge $it} j]} {
            lappend lines [format $fmt $cell $name [cell_ps $prod] [cell_ps $fine] - - "MISSED (no value)"]
            continue
        }
        lappend lines [format $fmt $cell $name [cell_ps $prod] [cell_ps $fine] \
            [format %.3f [expr {[dict get $j difference] * 1e12}]] [format %.3f [expr {[dict get $j limit] * 1e12}]] \
            [expr {[dict get $j pass] ? "pass" : "MISSED"}]]
    }
    return $lines
}

# sessions

# production's context, with the options and largest step (tmax, seconds) that OVER gives
proc ::bicorner::settings::apply {ctx kind over} {
    set ctx [cellsim::with_options $ctx $kind]
    dict for {k v} $over {
        if {$k ni {options tmax}} { error "unknown setting \"$k\" (options or tmax)" }
        dict set ctx $k $v
    }
    return $ctx
}

# {CELL CTX} of the cells of both lists, each on its netlist NETDIR/CELL.spice
proc ::bicorner::settings::contexts {spec kit netdir} {
    variable ends
    variable points
    set out {}
    foreach cell [lsort -unique [concat [lmap e $ends {lindex $e 0}] [lmap p $points {lindex $p 0}]]] {
        if {![dict exists $spec cells $cell]} { error "the spec does not name $cell" }
        if {![dict exists $kit cells $cell]} { error "the kit has no cell $cell" }
        set net [file normalize [file join $netdir $cell.spice]]
        if {![file isfile $net]} { error "$net: missing (run `bicorner netlist [dict get $spec file] $cell` first)" }
        dict set out $cell [cellsim::context $spec $kit $cell $net]
    }
    return $out
}

proc ::bicorner::settings::arc {ctx id} {
    foreach a [dict get $ctx spec cells [dict get $ctx cell name] arcs] {
        if {[dict get $a id] eq $id} { return $a }
    }
    error "[dict get $ctx cell name] $id: the spec gives the cell no such arc"
}

# {DECKTEXT RUNDIR -arcs IDS}, built as cellsim::session does but with no cache, so that every
# session runs and its seconds are measured
proc ::bicorner::settings::session {ctx rundir title levels control ids} {
    set text [bench::deck $ctx $title [bench::sources $ctx $levels {}] \
        [bench::loads $ctx [dict get $ctx cmin]] $control]
    return [list $text $rundir -arcs $ids]
}

# {RESULTS SECONDS}: RESULTS as session::run_many gives them, and the seconds of each session.
# The first failing session's error is raised only after all have ended.
proc ::bicorner::settings::run_timed {jobs sessions} {
    set pending $sessions
    set running {}
    set results {}
    set seconds {}
    set n 0
    set first ""
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            set pending [lassign $pending s]
            if {[catch {session::start {*}$s} job]} {
                if {$first eq ""} { set first $job }
                dict set results $n {}
                dict set seconds $n 0.0
            } else {
                dict set running $n [list $job [clock milliseconds]]
            }
            incr n
        }
        set done 0
        dict for {k r} $running {
            lassign $r job t0
            if {![session::ended $job]} continue
            dict set seconds $k [expr {([clock milliseconds] - $t0) / 1000.0}]
            if {[catch {session::finish $job} res]} {
                if {$first eq ""} { set first $res }
                set res {}
            }
            dict set results $k $res
            dict unset running $k
            set done 1
        }
        if {!$done && [dict size $running]} { after 50 }
    }
    if {$first ne ""} { error $first }
    set order [lsort -integer [dict keys $results]]
    return [list [lmap k $order {dict get $results $k}] [lmap k $order {dict get $seconds $k}]]
}

# a bisection's count, two for the reference trials before its ends (at the relaxed skew and
# 1.5 times it) unless they were reused, one for a reference delay or a delay point, each trial
# times the transients PER {ARC_ID N} gives its arc (one when it names none)
proc ::bicorner::settings::transients {lines {per {}}} {
    set n 0
    foreach l $lines {
        if {![dict exists $l status]} continue
        set a [lindex [split [dict get $l arc] /] 0]
        set m [expr {[dict exists $per $a] ? [dict get $per $a] : 1}]
        if {[dict exists $l count]} {
            incr n [expr {$m * [dict get $l count]}]
        } elseif {[regexp {/ref(\.s[0-9]+)?$} [dict get $l arc]]} {
            if {![dict exists $l reused] || ![dict get $l reused]} { incr n [expr {2 * $m}] }
        } elseif {[dict get $l status] eq "measured"} {
            incr n $m
        }
    }
    return $n
}

# {ARC_ID N}, the transients a trial of each constraint arc of CONTEXTS runs
proc ::bicorner::settings::trial_counts {contexts} {
    set out {}
    dict for {cell ctx} $contexts {
        foreach a [dict get $ctx spec cells $cell arcs] {
            if {[dict get $a kind] in {setup_hold recovery_removal}} { dict set out [dict get $a id] [constraint::trial_transients $a] }
        }
    }
    return $out
}

# {RESULTS STATS}, STATS with each session's transients and seconds added under its tag in TAGS
# ("KIND SETTING"), PER as `transients` takes it
proc ::bicorner::settings::batch {sessions tags stats {per {}}} {
    lassign [run_timed [cellsim::jobs] $sessions] results seconds
    foreach r $results s $seconds tag $tags {
        if {![dict exists $stats $tag]} { dict set stats $tag {transients 0 seconds 0.0 sessions 0} }
        dict set stats $tag transients [expr {[dict get $stats $tag transients] + [transients [dict get $r lines] $per]}]
        dict set stats $tag seconds [expr {[dict get $stats $tag seconds] + $s}]
        dict set stats $tag sessions [expr {[dict get $stats $tag sessions] + 1}]
    }
    return [list $results $stats]
}

# constraint ends

# E {CELL ARC POL/END RELATED CONSTRAINED} checked against its arc; {CTX ARC POL END TREL TCON}
# with the arc dict and the slews in seconds
proc ::bicorner::settings::end_plan {contexts e} {
    lassign $e cell id pe trel tcon
    set ctx [dict get $contexts $cell]
    set a [arc $ctx $id]
    if {[dict get $a kind] ni {setup_hold recovery_removal}} { error "$cell $id: not a constraint arc" }
    lassign [split $pe /] pol end
    if {$pol ni [constraint::polarities $ctx $a] || $end ni [constraint::ends $a]} {
        error "$cell $id: no end $pe"
    }
    return [list $ctx $a $pol $end [expr {$trel * 1e-9}] [expr {$tcon * 1e-9}]]
}

# {CELL ARC RELATED CONSTRAINED}
proc ::bicorner::settings::pair_key {e} {
    lassign $e cell id pe trel tcon
    return [list $cell $id $trel $tcon]
}

# {KEYS SESSIONS}: one reference session a slew pair, at production settings and a generous skew
proc ::bicorner::settings::reference_plan {contexts ends rundir} {
    set keys {}
    set sessions {}
    foreach e $ends {
        set key [pair_key $e]
        if {$key in $keys} continue
        lassign [end_plan $contexts $e] ctx a pol end trel tcon
        set ctx [apply $ctx constraint {}]
        set id [dict get $a id]
        set R0 [constraint::relaxed $ctx $trel $tcon 2e-9]
        set ids {}
        foreach p [constraint::polarities $ctx $a] {
            foreach x [bench::state_suffixes $ctx $a] { lappend ids $id/$p/r.r/ref0$x }
        }
        lappend sessions [session $ctx $rundir.[llength $keys] "[lindex $e 0] $id reference delays" \
            [constraint::constraint_levels $ctx $a] [list [constraint::constraint_pair $ctx $a r r $trel $tcon $R0 0 -mode refs]] $ids]
        lappend keys $key
    }
    return [list $keys $sessions]
}

# {KEY {REF R}} in seconds: the reference delay, the greatest over polarities and side states,
# and the relaxed skew. As the build does, a pair with no reference measured takes 2 ns.
proc ::bicorner::settings::reference_read {contexts ends keys results} {
    set out {}
    foreach key $keys r $results {
        lassign $key cell id trel tcon
        set ref 0.0
        foreach l [dict get $r lines] {
            if {![dict exists $l arc] || ![string match */ref0* [dict get $l arc]]} continue
            set v [dict get $l value]
            if {![string is double -strict $v]} { error "$cell [dict get $l arc]: reference delay \"$v\" is not a number" }
            set ref [expr {max($ref, $v)}]
        }
        if {$ref <= 0} { set ref 2e-9 }
        set ctx [dict get $contexts $cell]
        dict set out $key [list $ref [constraint::relaxed $ctx [expr {$trel * 1e-9}] [expr {$tcon * 1e-9}] $ref]]
    }
    return $out
}

# WARM holds each end's bracket centre in seconds, {} for a cold bisection or "skip" for an end
# that is not run. HISTORY is stored, or pulse for a clock pulse before every trial. Gives
# {SESSIONS INDEX}, INDEX the position of each session's end.
proc ::bicorner::settings::bisect_plan {contexts ends refs over warm rundir {history stored}} {
    variable warm_ps
    set sessions {}
    set index {}
    foreach e $ends centre $warm k [util::range [llength $ends]] {
        if {$centre eq "skip"} continue
        lassign [end_plan $contexts $e] ctx a pol end trel tcon
        set ctx [apply $ctx constraint $over]
        if {$history eq "pulse"} { dict set ctx history pulse }
        set id [dict get $a id]
        lassign [dict get $refs [pair_key $e]] ref R
        set opts [list -want [list $pol/$end] -ref $ref]
        if {$centre ne ""} {
            set c [expr {$centre * 1e12}]
            lappend opts -warm [list $pol/$end [list [expr {$c - $warm_ps}] [expr {$c + $warm_ps}]]]
        }
        set ids [lmap x [bench::state_suffixes $ctx $a] {set _ $id/$pol/b.b/$end$x}]
        lappend sessions [session $ctx $rundir.$k "[lindex $e 0] $id $pol/$end" [constraint::constraint_levels $ctx $a] \
            [list [constraint::constraint_pair $ctx $a b b $trel $tcon $R 0 {*}$opts]] $ids]
        lappend index $k
    }
    return [list $sessions $index]
}

# each end's value in seconds, the larger over side states as the written table holds, else its
# status or "not run"
proc ::bicorner::settings::bisect_read {contexts ends index results} {
    set out [lrepeat [llength $ends] "not run"]
    foreach k $index r $results {
        lassign [end_plan $contexts [lindex $ends $k]] ctx a pol end
        set id [dict get $a id]
        set res [cellsim::by_arc [dict get $r lines]]
        set l [constraint::larger_end [lmap x [bench::state_suffixes $ctx $a] {dict get $res $id/$pol/b.b/$end$x}]]
        set v [dict get $l status]
        if {$v eq "converged"} { set v [expr {[dict get $l value] * 1e-12}] }
        lset out $k $v
    }
    return $out
}

# delay points

# P {CELL ARC AT}; {CTX ARC TRANS LOAD SIDE}
proc ::bicorner::settings::point_plan {contexts p} {
    lassign $p cell id at
    set ctx [dict get $contexts $cell]
    set a [arc $ctx $id]
    if {[dict get $a kind] ne "delay"} { error "$cell $id: not a delay arc" }
    set key "[dict get $a from],[dict get $a to]"
    if {![dict exists $ctx cell delay_index $key]} { error "$cell $id: the kit has no delay index for $key" }
    set idx1 [dict get $ctx cell delay_index $key index_1]
    set idx2 [dict get $ctx cell delay_index $key index_2]
    switch -- $at {
        smallest { set t [lindex $idx1 0]; set c [lindex $idx2 0] }
        middle {
            # the middle point of the kit's index
            set t [lindex $idx1 [expr {[llength $idx1] / 2}]]
            set c [lindex $idx2 [expr {[llength $idx2] / 2}]]
        }
        default { error "$cell $id: delay point \"$at\" is neither smallest nor middle" }
    }
    # an arc of several side states takes each entry's slowest, which this check does not repeat
    set states [delay::side_states $ctx $a]
    if {[llength $states] != 1} { error "$cell $id: [llength $states] side states, but the check takes arcs with one" }
    return [list $ctx $a $t $c [lindex $states 0]]
}

proc ::bicorner::settings::delay_plan {contexts points over rundir} {
    set sessions {}
    foreach p $points k [util::range [llength $points]] {
        lassign [point_plan $contexts $p] ctx a t c side
        set ctx [apply $ctx delay $over]
        set stim [delay::delay_stimulus $ctx $a $t $side]
        set id [dict get $a id]/p
        lappend sessions [session $ctx $rundir.$k "[lindex $p 0] [dict get $a id] [lindex $p 2] point" \
            [dict get $stim levels] [delay::delay_point $ctx $id $stim $c] [list $id]]
    }
    return $sessions
}

# each point's {QUANTITY VALUE} in seconds; a quantity not measured keeps the text printed for
# it, or "missing"
proc ::bicorner::settings::delay_read {contexts points results} {
    variable quantities
    set out {}
    foreach p $points r $results {
        lassign [point_plan $contexts $p] ctx a
        set l [dict get [cellsim::by_arc [dict get $r lines]] [dict get $a id]/p]
        set vals {}
        foreach q $quantities {
            set v [expr {[dict exists $l $q] ? [dict get $l $q] : "missing"}]
            if {[string is double -strict $v] && $v <= 0} { set v "not measured ($v)" }
            dict set vals $q $v
        }
        lappend out $vals
    }
    return $out
}

# the check

# {CELL ITEM history PULSE STORED}, each constraint end after a clock pulse and from the stored
# state
proc ::bicorner::settings::history_items {pulse stored} {
    variable ends
    set out {}
    foreach e $ends pv $pulse sv $stored {
        lassign $e cell id pe trel tcon
        lappend out [list $cell "$id $pe ($trel ns, $tcon ns)" history $pv $sv]
    }
    return $out
}

# the verdict line of ITEMS' worst, and whether it passes
proc ::bicorner::settings::verdict {items what} {
    if {[catch {compare $items} w]} { return [list "$what failed: $w" 0] }
    set pass [dict get $w pass]
    return [list [format "%s worst: %s %s, difference %.3f ps of %.3f ps allowed: %s" $what [dict get $w cell] \
        [dict get $w item] [expr {[dict get $w difference] * 1e12}] [expr {[dict get $w limit] * 1e12}] \
        [expr {$pass ? "pass" : "MISSED"}]] $pass]
}

# {CELL ITEM KIND PRODUCTION FINE} of both lists
proc ::bicorner::settings::items {contexts pends fends pdelays fdelays} {
    variable ends
    variable points
    variable quantities
    set out {}
    foreach e $ends pv $pends fv $fends {
        lassign $e cell id pe trel tcon
        lappend out [list $cell "$id $pe ($trel ns, $tcon ns)" constraint $pv $fv]
    }
    foreach p $points pv $pdelays fv $fdelays {
        lassign [point_plan $contexts $p] ctx a t c
        foreach q $quantities {
            lappend out [list [lindex $p 0] [format "%s %s (%.3f ns, %.2f fF)" [dict get $a id] $q [expr {$t * 1e9}] [expr {$c * 1e15}]] \
                delay [dict get $pv $q] [dict get $fv $q]]
        }
    }
    return $out
}

proc ::bicorner::settings::cost {stats tag} {
    if {![dict exists $stats $tag] || [dict get $stats $tag transients] == 0} { return "$tag: no transient" }
    set n [dict get $stats $tag transients]
    set s [dict get $stats $tag seconds]
    return [format "%-22s %5d transients in %3d sessions, %8.1f s, %.3f s a transient" \
        $tag $n [dict get $stats $tag sessions] $s [expr {$s / $n}]]
}

# fine over production cost of a transient, "-" when either ran none
proc ::bicorner::settings::cost_ratio {stats kind} {
    foreach s {production fine} {
        if {![dict exists $stats "$kind $s"]} { return - }
        set n [dict get $stats "$kind $s" transients]
        if {$n == 0 || [dict get $stats "$kind $s" seconds] <= 0} { return - }
        set each($s) [expr {[dict get $stats "$kind $s" seconds] / $n}]
    }
    return [format %.1f [expr {$each(fine) / $each(production)}]]
}

# An item that misses or has no value raises the report's lines as the error.
proc ::bicorner::settings::run {spec env kit netdir outdir} {
    variable ends
    variable points
    variable fine
    variable end_ps
    variable delay_pct
    variable delay_ps
    set t0 [clock milliseconds]
    set rundir [file join $outdir run]
    set contexts [dict map {cell ctx} [contexts $spec $kit $netdir] {dict replace $ctx state_dir [file join $rundir state]}]
    set stats {}
    file delete [file join $outdir report.txt]

    # the stored states of every end at both settings, side by side
    set needs {}
    foreach e $ends {
        lassign [end_plan $contexts $e] ctx a pol end trel tcon
        foreach over [list {} $fine] { lappend needs [list [apply $ctx constraint $over] $a $trel $tcon] }
    }
    constraint::record_states $needs

    # reference delays and both settings' delay points
    lassign [reference_plan $contexts $ends $rundir/ref] keys rs
    set pd [delay_plan $contexts $points {} $rundir/delay.production]
    set fd [delay_plan $contexts $points $fine $rundir/delay.fine]
    set tags [concat [lrepeat [llength $rs] "constraint production"] [lrepeat [llength $pd] "delay production"] \
        [lrepeat [llength $fd] "delay fine"]]
    set per [trial_counts $contexts]
    lassign [batch [concat $rs $pd $fd] $tags $stats $per] results stats
    set n1 [llength $rs]
    set n2 [expr {$n1 + [llength $pd]}]
    set refs [reference_read $contexts $ends $keys [lrange $results 0 $n1-1]]
    set pdelays [delay_read $contexts $points [lrange $results $n1 $n2-1]]
    set fdelays [delay_read $contexts $points [lrange $results $n2 end]]

    # production bisections, cold
    lassign [bisect_plan $contexts $ends $refs {} [lrepeat [llength $ends] {}] $rundir/production] ss index
    lassign [batch $ss [lrepeat [llength $ss] "constraint production"] $stats $per] results stats
    set pends [bisect_read $contexts $ends $index $results]

    # fine bisections and, at production settings, bisections after a clock pulse, each from a
    # bracket around the production value
    set warm [lmap v $pends {expr {[string is double -strict $v] ? $v : "skip"}}]
    lassign [bisect_plan $contexts $ends $refs $fine $warm $rundir/fine] fs findex
    lassign [bisect_plan $contexts $ends $refs {} $warm $rundir/pulse pulse] ps pindex
    set tags [concat [lrepeat [llength $fs] "constraint fine"] [lrepeat [llength $ps] "constraint pulse"]]
    lassign [batch [concat $fs $ps] $tags $stats $per] results stats
    set fends [bisect_read $contexts $ends $findex [lrange $results 0 [llength $fs]-1]]
    set pulse [bisect_read $contexts $ends $pindex [lrange $results [llength $fs] end]]

    set items [items $contexts $pends $fends $pdelays $fdelays]
    set lines [list "settings check: [dict get $spec file] $env; production against a fine reference\
        (.option [dict get $fine options], largest step [bench::ps [dict get $fine tmax]] ps);\
        limits: constraint end $end_ps ps, delay or transition $delay_pct% or $delay_ps ps"]
    lappend lines {*}[table $items]
    set hitems [history_items $pulse $pends]
    lappend lines "constraint ends after a clock pulse (pulse) and from the stored state (stored), production\
        settings; limit $end_ps ps"
    lappend lines {*}[table $hitems pulse stored]
    foreach tag {"constraint production" "constraint fine" "constraint pulse" "delay production" "delay fine"} {
        lappend lines [cost $stats $tag]
    }
    lappend lines "fine over production cost of a transient: constraint [cost_ratio $stats constraint]x,\
        delay [cost_ratio $stats delay]x"
    lassign [verdict $items "fine reference"] line pass1
    lassign [verdict $hitems "clock history"] hline pass2
    lappend lines $line $hline
    set pass [expr {$pass1 && $pass2}]
    lappend lines [format "the check took %.1f s with at most %d sessions at once" \
        [expr {([clock milliseconds] - $t0) / 1000.0}] [cellsim::jobs]]
    file mkdir $outdir
    util::write_file [file join $outdir report.txt] [join $lines \n]\n
    if {!$pass} { error [join $lines \n] }
    return $lines
}

proc ::bicorner::settings::step_check_settings {spec env} {
    set b [steps::build_dir $spec]
    return [settings::run $spec $env [steps::kit $spec $env] [file join $b netlists] [file join $b gates settings $env]]
}
