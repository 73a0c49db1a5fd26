# cellsim.tcl: the `sim` step. Runs a cell's sessions for one part (constraint, delay, pulse,
# cap) at one environment and returns the measured tables as a dict that jsonio writes to
# build/SPEC/sim/ENV/CELL.PART.json. No value is ever filled in for a failed measurement: an
# entry carries its status, and a table with any entry short of a value is left out by `write`.

namespace eval ::bicorner::cellsim {
    namespace path ::bicorner
    # ngspice options and output step per kind of session, chosen on dfrtp_2 CLK->Q against
    # tstep 2 ps (delays and slews within 0.15 ps; constraint ends within 2.5 ps of tstep 5 ps)
    variable options {
        constraint {options "trtol=1 reltol=1e-4" tstep 50p}
        delay {options "trtol=1 reltol=1e-5" tstep 50p}
    }
}

# Returns the context dict of a cell at an environment: kit header and cell, spec, supply,
# temperature, model header at x = 0 and the netlist the benches include.
proc ::bicorner::cellsim::context {spec kit cellname netlist {x {}}} {
    variable options
    set header [dict get $kit header]
    set oc [dict get $header default_operating_conditions]
    set cond [dict get $header operating_conditions $oc]
    set cell [dict get $kit cells $cellname]
    set cmin 0.5e-15
    if {[dict size [dict get $cell delay_index]]} {
        set cmin [lindex [dict get [lindex [dict values [dict get $cell delay_index]] 0] index_2] 0]
    }
    return [dict create header $header cell $cell spec $spec \
        vdd [expr {double([dict get $cond voltage])}] temp [expr {double([dict get $cond temperature])}] \
        models [deck::model_header [dict get $spec kit_root] $x] netlist $netlist \
        options [dict get $options constraint options] tstep [dict get $options constraint tstep] \
        tstep_delay [dict get $options delay tstep] cmin $cmin]
}

# Returns the context with the ngspice options of a session kind.
proc ::bicorner::cellsim::with_options {ctx kind} {
    variable options
    dict set ctx options [dict get $options $kind options]
    return $ctx
}

# Returns the BC lines of one session: the deck from CONTROL lines, input levels and loads, run in
# RUNDIR with the cache under CACHE; every id in IDS must print a status line.
proc ::bicorner::cellsim::session {ctx rundir cache title levels control ids} {
    set cell [dict get $ctx cell]
    set text [bench::deck $ctx $title [bench::sources $ctx $levels {}] \
        [bench::loads $ctx [dict get $ctx cmin]] $control]
    set r [sim::run $text $rundir -arcs $ids -cache $cache]
    return [dict get $r lines]
}

# Returns the number of ngspice sessions a step runs at once: $BICORNER_JOBS, else 1.
proc ::bicorner::cellsim::jobs {} {
    if {[info exists ::env(BICORNER_JOBS)] && $::env(BICORNER_JOBS) ne ""} {
        if {![string is integer -strict $::env(BICORNER_JOBS)] || $::env(BICORNER_JOBS) < 1} {
            error "BICORNER_JOBS must be a positive integer, not \"$::env(BICORNER_JOBS)\""
        }
        return $::env(BICORNER_JOBS)
    }
    return 1
}

# Returns the BC lines of several sessions together, run with at most [jobs] at once: each of
# CHUNKS is {CONTROL IDS}; the sessions run in RUNDIR.0, RUNDIR.1, ... with the same levels.
proc ::bicorner::cellsim::session_chunks {ctx rundir cache title levels chunks} {
    set cell [dict get $ctx cell]
    set all {}
    set k 0
    foreach c $chunks {
        lassign $c control ids
        set text [bench::deck $ctx "$title ([expr {$k + 1}] of [llength $chunks])" \
            [bench::sources $ctx $levels {}] [bench::loads $ctx [dict get $ctx cmin]] $control]
        lappend all [list $text $rundir.$k -arcs $ids -cache $cache]
        incr k
    }
    set lines {}
    foreach r [sim::run_many [jobs] $all] { lappend lines {*}[dict get $r lines] }
    return $lines
}

# Returns LIST split, in order, into chunks of at most SIZE elements. The size is fixed (not the
# job count), so a session's deck, and its cache key, do not depend on how many run at once.
proc ::bicorner::cellsim::split_list {list size} {
    if {![string is integer -strict $size] || $size < 1} { error "split_list: size must be a positive integer" }
    set out {}
    for {set i 0} {$i < [llength $list]} {incr i $size} {
        lappend out [lrange $list $i [expr {$i + $size - 1}]]
    }
    return $out
}

# Returns a dict {ARC_ID BCDICT} of the status lines of a session.
proc ::bicorner::cellsim::by_arc {lines} {
    set out {}
    foreach l $lines {
        if {[dict exists $l arc]} { dict set out [dict get $l arc] $l }
    }
    return $out
}

# Returns the reference slew pair's indices {i j} in the constraint index, or {} when the spec's
# reference slews are not index values.
proc ::bicorner::cellsim::reference_pair {spec} {
    set idx [dict get $spec constraint_index]
    set i [lsearch -exact -real $idx [dict get $spec reference_slews related]]
    set j [lsearch -exact -real $idx [dict get $spec reference_slews constrained]]
    if {$i < 0 || $j < 0} { return {} }
    return [list $i $j]
}

# ---------------------------------------------------------------------------------------------
# Constraint part

# Returns a dict {"TREL TCON" {relaxed R ref REF ends {POL/END BCDICT} contour BCDICT-or-{}}}: both
# ends of a constraint arc at each slew pair of PAIRS, in two sessions under RUNDIR/TAG: the
# reference delays at a generous skew, then the bisections at each pair's relaxed skew. CONTOUR
# names the pair {TREL TCON} whose contour is taken, or {}.
proc ::bicorner::cellsim::run_pairs {ctx arc pairs rundir tag cache contour {warm {}} {rscale 1}} {
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set id [dict get $arc id]
    set levels [bench::constraint_levels $ctx $arc]
    set pols [bench::polarities $ctx $arc]
    set sfx [bench::state_suffixes $ctx $arc]
    set chunks {}
    set k 0
    foreach part [split_list $pairs 3] {
        set ctl {}
        set ids {}
        foreach p $part {
            lassign $p trel tcon
            set R0 [bench::relaxed $ctx $trel $tcon 2e-9]
            lappend ctl [bench::constraint_pair $ctx $arc p$k "" $trel $tcon $R0 0 refs]
            foreach pol $pols { foreach x $sfx { lappend ids $id/$pol/p$k./ref0$x } }
            incr k
        }
        lappend chunks [list $ctl $ids]
    }
    set ref0 [by_arc [session_chunks $ctx $rundir/$id.$tag.ref $cache "$name $id reference delays" $levels $chunks]]
    set chunks {}
    set k 0
    set out {}
    foreach part [split_list $pairs 3] {
        set ctl {}
        set ids {}
        foreach p $part {
            lassign $p trel tcon
            set ref 0
            foreach pol $pols { foreach x $sfx { set ref [expr {max($ref, [dict get $ref0 $id/$pol/p$k./ref0$x value])}] } }
            if {$ref <= 0} { set ref 2e-9 }
            set R [expr {$rscale * [bench::relaxed $ctx $trel $tcon $ref]}]
            set nc [expr {[dict get $arc kind] eq "setup_hold" && $p eq $contour ? [dict get $spec contour_points] : 0}]
            set w [expr {[dict exists $warm $p] ? [dict get $warm $p] : {}}]
            lappend ctl [bench::constraint_pair $ctx $arc p$k "" $trel $tcon $R $nc all $w]
            foreach pol $pols { foreach e [bench::ends $arc] { foreach x $sfx { lappend ids $id/$pol/p$k./$e$x } } }
            dict set out $p [dict create relaxed $R ref $ref label p$k.]
            incr k
        }
        lappend chunks [list $ctl $ids]
    }
    set res [by_arc [session_chunks $ctx $rundir/$id.$tag $cache "$name $id" $levels $chunks]]
    set n 0
    dict for {k l} $res {
        if {[dict exists $l count]} { incr n [dict get $l count] }
        if {[string match */ref $k]} { incr n 2 }
    }
    incr n [llength $pairs]
    dict for {p d} $out {
        set lab [dict get $d label]
        set ends {}
        dict for {k l} $res {
            set re [format {^%s/(\w+)/%s/(.+)$} [regsub -all {\.} $id {\.}] [regsub -all {\.} $lab {\.}]]
            if {[regexp $re $k -> pol rest]} {
                dict set ends $pol/$rest $l
            }
        }
        # several side states: each end is the larger of theirs, with a value only when all have one
        if {[llength $sfx] > 1} {
            foreach pol $pols {
                foreach e [bench::ends $arc] {
                    dict set ends $pol/$e [larger_end [lmap x $sfx {dict get $ends $pol/$e$x}]]
                }
            }
        }
        dict set out $p ends $ends
    }
    return [list $out $n]
}

# Returns the status line with the larger value of an end over side states: the first one that
# gave no value when any did not converge (the entry then has none), else the greatest.
proc ::bicorner::cellsim::larger_end {lines} {
    set m [lindex $lines 0]
    foreach l [lrange $lines 1 end] {
        if {[dict get $m status] ne "converged"} break
        if {[dict get $l status] ne "converged" || [dict get $l value] > [dict get $m value]} { set m $l }
    }
    return $m
}

# Returns the value (seconds) of an arc's table entry at a slew pair from run_pairs results, or
# {} when its bisection gave none.
proc ::bicorner::cellsim::end_value {results p pol end} {
    set l [dict get $results $p ends $pol/$end]
    if {[dict get $l status] ne "converged"} { return {} }
    return [expr {[dict get $l value] * 1e-12}]
}

# Returns the table {index_1 index_2 values} (seconds) of one end (POL/END) of a constraint arc on
# IDX1 x IDX2 from run_pairs RESULTS, or {} when a pair is missing or an entry has no value.
proc ::bicorner::cellsim::end_table {results idx1 idx2 pol end} {
    set vals {}
    foreach t $idx1 {
        set row {}
        foreach c $idx2 {
            if {![dict exists $results [list $t $c]]} { return {} }
            set v [end_value $results [list $t $c] $pol $end]
            if {$v eq ""} { return {} }
            lappend row $v
        }
        lappend vals $row
    }
    return [dict create index_1 $idx1 index_2 $idx2 values $vals]
}

# Returns the worst between-point miss of a constraint arc: {ratio I J TABLE interp direct} with
# ratio = error / max(5%, 2 ps) (the constraints gate's limit), over the cell centres whose
# results are in RESULTS; entries without a value are passed over here (they are misses of
# their own).
proc ::bicorner::cellsim::worst_constraint_centre {ctx arc idx1 idx2 results {points {}}} {
    if {![llength $points]} { set points [centres $idx1 $idx2] }
    set worst [list 0 -1 -1 {} 0 0]
    foreach {ttype table pol end} [bench::table_map $ctx $arc] {
        set tab [end_table $results $idx1 $idx2 $pol $end]
        if {$tab eq ""} continue
        foreach p $points {
            if {![dict exists $results $p]} continue
            set dv [end_value $results $p $pol $end]
            if {$dv eq ""} continue
            lassign $p t c
            set est [table::lookup $tab $t $c]
            set r [expr {abs($est - $dv) / [cgate::limit $dv]}]
            if {$r > [lindex $worst 0]} {
                set worst [list $r [lindex [table::bracket $idx1 $t] 0] [lindex [table::bracket $idx2 $c] 0] \
                    ${ttype}/$table $est $dv]
            }
        }
    }
    return $worst
}

# Returns the part dict of a cell's constraint arcs: per arc the Liberty tables with each entry's
# status on the spec's constraint index, refined where bilinear interpolation misses a direct
# bisection at a cell's centre by more than 5% or 2 ps (both midpoints of the worst cell are
# added, up to the spec's between_points count), the relaxed skew of each slew pair, the
# between-point check, and the contours at the reference slews.
proc ::bicorner::cellsim::constraint_part {ctx rundir cache {only {}}} {
    set ctx [with_options $ctx constraint]
    set spec [dict get $ctx spec]
    set cell [dict get $ctx cell]
    set name [dict get $cell name]
    set refs [list [dict get $spec reference_slews related] [dict get $spec reference_slews constrained]]
    set budget [dict get $spec between_points constraint_max_added]
    if {[dict exists $spec cells $name constraint_max_added]} { set budget [dict get $spec cells $name constraint_max_added] }
    set arcs {}
    set contours {}
    set transients 0
    foreach arc [dict get $spec cells $name arcs] {
        set kind [dict get $arc kind]
        if {$kind ni {setup_hold recovery_removal}} continue
        if {[llength $only] && [dict get $arc id] ni $only} continue
        set idx1 [dict get $spec constraint_index]
        set idx2 $idx1
        # the first round: the grid and the reference slews (contour) from cold brackets, then
        # every cell's centre from brackets around the grid's bilinear estimate
        set want [grid_points $idx1 $idx2]
        if {$refs ni $want} { lappend want $refs }
        lassign [measure_pairs $ctx $arc $want $rundir r0 $cache $refs {} {} {}] results n
        incr transients $n
        lassign [measure_pairs $ctx $arc [centres $idx1 $idx2] $rundir r0c $cache {} $idx1 $idx2 $results] results n
        incr transients $n
        set added1 0
        set added2 0
        set round 0
        while 1 {
            # every cell whose centre misses, worst first
            set misses {}
            dict for {p r} [point_ratios $ctx $arc $idx1 $idx2 $results [centres $idx1 $idx2]] {
                if {$r > 1.0} { lappend misses [list $r $p] }
            }
            set misses [lsort -real -decreasing -index 0 $misses]
            if {![llength $misses] || ($added1 >= $budget && $added2 >= $budget)} break
            incr round
            # each missed cell's edge midpoints tell which axis bends: that one is split (both
            # when both miss, or when neither does and only the cross term is left)
            set probes {}
            set cells {}
            foreach m $misses {
                lassign [lindex $m 1] t c
                lassign [table::bracket $idx1 $t] i
                lassign [table::bracket $idx2 $c] j
                set t0 [lindex $idx1 $i]; set t1 [lindex $idx1 $i+1]
                set c0 [lindex $idx2 $j]; set c1 [lindex $idx2 $j+1]
                set a1 [list [list $t $c0] [list $t $c1]]
                set a2 [list [list $t0 $c] [list $t1 $c]]
                lappend cells [list $t $c $a1 $a2]
                foreach p [concat $a1 $a2] { if {![dict exists $results $p] && $p ni $probes} { lappend probes $p } }
            }
            lassign [measure_pairs $ctx $arc $probes $rundir r${round}e $cache {} $idx1 $idx2 $results] results n
            incr transients $n
            set new1 {}
            set new2 {}
            foreach cl $cells {
                lassign $cl t c a1 a2
                set e1 [max_ratio [point_ratios $ctx $arc $idx1 $idx2 $results $a1]]
                set e2 [max_ratio [point_ratios $ctx $arc $idx1 $idx2 $results $a2]]
                if {($e1 > 1.0 || $e2 <= 1.0) && $added1 + [llength $new1] < $budget && $t ni $new1} { lappend new1 $t }
                if {($e2 > 1.0 || $e1 <= 1.0) && $added2 + [llength $new2] < $budget && $c ni $new2} { lappend new2 $c }
            }
            if {![llength $new1] && ![llength $new2]} break
            set pidx1 $idx1
            set pidx2 $idx2
            set idx1 [lsort -real [concat $idx1 $new1]]
            set idx2 [lsort -real [concat $idx2 $new2]]
            incr added1 [llength $new1]
            incr added2 [llength $new2]
            set want {}
            foreach p [concat [grid_points $idx1 $idx2] [centres $idx1 $idx2]] {
                if {![dict exists $results $p]} { lappend want $p }
            }
            lassign [measure_pairs $ctx $arc $want $rundir r$round $cache {} $pidx1 $pidx2 $results] results n
            incr transients $n
        }
        set worst [worst_constraint_centre $ctx $arc $idx1 $idx2 $results]
        lappend arcs [constraint_tables $ctx $arc $results $idx1 $idx2 [list $added1 $added2] $worst]
        if {$kind eq "setup_hold" && [dict exists $results $refs]} {
            foreach pol [bench::polarities $ctx $arc] {
                lappend contours [contour $arc $pol $refs [dict get $results $refs] [dict get $spec contour_points]]
            }
        }
    }
    return [dict create cell $name part constraint arcs $arcs contours $contours transients $transients]
}

# Returns a dict {POINT RATIO}: at each of POINTS whose results are in RESULTS, the greatest over
# the arc's tables of |bilinear on IDX1 x IDX2 - direct| / max(5%, 2 ps); tables with an entry
# short of a value are passed over (they are misses of their own).
proc ::bicorner::cellsim::point_ratios {ctx arc idx1 idx2 results points} {
    set out {}
    foreach p $points { if {[dict exists $results $p]} { dict set out $p 0.0 } }
    foreach {ttype table pol end} [bench::table_map $ctx $arc] {
        set tab [end_table $results $idx1 $idx2 $pol $end]
        if {$tab eq ""} continue
        dict for {p r} $out {
            set dv [end_value $results $p $pol $end]
            if {$dv eq ""} continue
            lassign $p t c
            set e [expr {abs([table::lookup $tab $t $c] - $dv) / [cgate::limit $dv]}]
            if {$e > $r} { dict set out $p $e }
        }
    }
    return $out
}

# Returns the greatest value of a dict {KEY NUMBER}, 0 for an empty one.
proc ::bicorner::cellsim::max_ratio {d} {
    set m 0.0
    dict for {k v} $d { if {$v > $m} { set m $v } }
    return $m
}

# Returns {RESULTS N}: RESULTS with both ends of the arc at each pair of WANT added (run_pairs),
# N the transients. When IDX1 and IDX2 are given, each bisection starts from a warm bracket
# around the bilinear estimate of RESULTS' tables on them; an end whose warm bracket does not
# bracket runs again from the cold bracket. CONTOUR as run_pairs takes it.
proc ::bicorner::cellsim::measure_pairs {ctx arc want rundir tag cache contour idx1 idx2 results} {
    if {![llength $want]} { return [list $results 0] }
    set warm [expr {[llength $idx1] ? [warm_brackets $ctx $arc $idx1 $idx2 $results $want] : {}}]
    lassign [run_pairs $ctx $arc $want $rundir $tag $cache $contour $warm] more n
    set cold {}
    dict for {p d} $more {
        if {![dict exists $warm $p]} continue
        dict for {k l} [dict get $d ends] {
            if {[dict get $l status] eq "unbracketed"} { lappend cold $p; break }
        }
    }
    if {[llength $cold]} {
        lassign [run_pairs $ctx $arc $cold $rundir ${tag}cold $cache {}] again m
        incr n $m
        set more [dict merge $more $again]
    }
    # an end that still does not bracket may lie where a pulse of full-swing ramps cannot reach
    # at the relaxed skew (ts + th > the constrained ramp): those pairs run once more at twice it
    set wide {}
    dict for {p d} $more {
        dict for {k l} [dict get $d ends] {
            if {[dict get $l status] eq "unbracketed"} { lappend wide $p; break }
        }
    }
    if {[llength $wide]} {
        lassign [run_pairs $ctx $arc $wide $rundir ${tag}wide $cache {} {} 2] again m
        incr n $m
        dict for {p d} $again {
            dict for {k l} [dict get $d ends] {
                if {[dict get $l status] eq "converged" && [dict get $more $p ends $k status] ne "converged"} {
                    dict set more $p ends $k $l
                }
            }
        }
    }
    return [list [dict merge $results $more] $n]
}

# Returns warm brackets {"TREL TCON" {POL/END {LO HI}}} (ps) for the pairs WANT from the tables
# of RESULTS on IDX1 x IDX2: the bilinear estimate plus and minus the larger of 20 ps and 10% of
# it. Ends whose tables lack a value get none (their bisection starts cold).
proc ::bicorner::cellsim::warm_brackets {ctx arc idx1 idx2 results want} {
    set out {}
    foreach {ttype table pol end} [bench::table_map $ctx $arc] {
        set tab [end_table $results $idx1 $idx2 $pol $end]
        if {$tab eq ""} continue
        foreach p $want {
            lassign $p t c
            set est [expr {[table::lookup $tab $t $c] * 1e12}]
            set w [expr {max(20.0, 0.1 * abs($est))}]
            dict set out $p $pol/$end [list [expr {$est - $w}] [expr {$est + $w}]]
        }
    }
    return $out
}

# Returns the Liberty tables of a constraint arc from run_pairs RESULTS on the index IDX1
# (related) x IDX2 (constrained): a dict with pin, related_pin, relaxed skews, the refinement
# (added, between) and tables {TIMING_TYPE {rise_constraint|fall_constraint {index_1 index_2
# values status}}}; values in seconds, status per entry.
proc ::bicorner::cellsim::constraint_tables {ctx arc results idx1 idx2 added worst} {
    set cell [dict get $ctx cell]
    lassign [bench::closing_edge $cell] rpin redge
    set w [bench::edge_word $redge]
    set tables {}
    foreach {ttype table pol end} [bench::table_map $ctx $arc] {
        set values {}
        set status {}
        foreach t $idx1 {
            set vrow {}
            set srow {}
            foreach c $idx2 {
                set l [dict get $results [list $t $c] ends $pol/$end]
                set st [dict get $l status]
                lappend srow $st
                lappend vrow [expr {$st eq "converged" ? [dict get $l value] * 1e-12 : 0.0}]
            }
            lappend values $vrow
            lappend status $srow
        }
        dict set tables ${ttype}_$w $table [dict create index_1 $idx1 index_2 $idx2 values $values status $status]
    }
    set relaxed [lmap t $idx1 {lmap c $idx2 {dict get $results [list $t $c] relaxed}}]
    lassign $worst r i j wt west wdir
    return [dict create id [dict get $arc id] kind [dict get $arc kind] pin [dict get $arc pin] related_pin $rpin \
        relaxed $relaxed added $added between [dict create ratio $r table $wt interpolated $west direct $wdir] \
        tables $tables]
}

# Returns the contour of one polarity at the reference pair from its run_pairs result R: setup
# end, hold end and the points between, each {th ts status count} in seconds.
proc ::bicorner::cellsim::contour {arc pol pair r n} {
    set ends {}
    foreach end {setup hold} {
        set l [dict get $r ends $pol/$end]
        dict set ends $end [dict create status [dict get $l status] value [expr {[dict get $l value] * 1e-12}] \
            count [expr {[dict exists $l count] ? [dict get $l count] : 0}]]
    }
    set points {}
    set start {}
    if {[dict exists $r ends $pol/contour/start]} {
        set start [expr {[dict get $r ends $pol/contour/start value] * 1e-12}]
    }
    for {set k 1} {$k <= $n} {incr k} {
        if {![dict exists $r ends $pol/contour.$k]} continue
        set l [dict get $r ends $pol/contour.$k]
        set th [dict get $r ends $pol/contour.$k/th value]
        lappend points [dict create th [expr {$th * 1e-12}] ts [expr {[dict get $l value] * 1e-12}] \
            status [dict get $l status] count [dict get $l count]]
    }
    return [dict create id [dict get $arc id] polarity $pol pair $pair relaxed [dict get $r relaxed] \
        start $start setup [dict get $ends setup] hold [dict get $ends hold] points $points]
}

# ---------------------------------------------------------------------------------------------
# min_pulse_width part

# Returns the part dict of a cell's min_pulse_width arcs: per pin and level the 1-D table over
# the related pin transition (the constraint index), with each entry's status.
proc ::bicorner::cellsim::pulse_part {ctx rundir cache} {
    set ctx [with_options $ctx constraint]
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set idx [dict get $spec constraint_index]
    set arcs {}
    set transients 0
    foreach arc [dict get $spec cells $name arcs] {
        if {[dict get $arc kind] ne "min_pulse_width"} continue
        set tables {}
        foreach level [dict get $arc levels] {
            set values {}
            set status {}
            set runs {}
            set bids {}
            set dirs [bench::pulse_dirs [dict get $ctx cell] [dict get $arc pin]]
            foreach trans $idx i [bench::range [llength $idx]] {
                foreach dir $dirs {
                    set b [bench::pulse_block $ctx $arc $level $i $trans $dir]
                    set text [bench::deck $ctx "$name [dict get $arc id] $level" \
                        [bench::sources $ctx [dict get $b levels] [dict get $b waves]] \
                        [bench::loads $ctx [dict get $ctx cmin]] [list [dict get $b block]]]
                    set sub [expr {$dir eq "up" ? "" : ".$dir"}]
                    lappend runs [list $text $rundir/[dict get $arc id].$level.$i$sub -arcs [dict get $b ids] -cache $cache]
                    lappend bids [lindex [dict get $b ids] 0]
                }
            }
            set rs [sim::run_many [jobs] $runs]
            set k 0
            foreach trans $idx {
                # the larger width over the data directions; no value when one has none
                set v 0.0
                set st converged
                foreach dir $dirs {
                    set l [dict get [by_arc [dict get [lindex $rs $k] lines]] [lindex $bids $k]]
                    incr k
                    set s1 [dict get $l status]
                    incr transients [expr {[dict get $l count] + 1}]
                    # a width bounded by the full-swing ramp is the ramp's width (the low end passed)
                    set w [expr {$s1 eq "converged" ? [dict get $l value] :
                        ($s1 eq "ramp_bound" ? [dict get $l lo] : 0.0)}]
                    if {$s1 ni {converged ramp_bound}} { set st $s1 }
                    set v [expr {max($v, $w)}]
                }
                lappend values [expr {$st eq "converged" ? $v * 1e-12 : 0.0}]
                lappend status $st
            }
            # Liberty: rise_constraint is the high pulse, fall_constraint the low one
            dict set tables [expr {$level eq "high" ? "rise_constraint" : "fall_constraint"}] \
                [dict create index_1 $idx values $values status $status]
        }
        lappend arcs [dict create id [dict get $arc id] pin [dict get $arc pin] tables $tables]
    }
    return [dict create cell $name part pulse arcs $arcs transients $transients]
}

# ---------------------------------------------------------------------------------------------
# Capacitance part

# Returns the part dict of a cell's pin capacitances {PIN {rise_capacitance fall_capacitance}}.
proc ::bicorner::cellsim::cap_part {ctx rundir cache} {
    set ctx [with_options $ctx delay]
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set trans [lindex [dict get $spec constraint_index] 0]
    set pins {}
    foreach pin [dict get $spec cells $name capacitance] {
        set b [bench::cap_block $ctx $pin $trans]
        set text [bench::deck $ctx "$name capacitance $pin" \
            [bench::sources $ctx [dict get $b levels] [dict get $b waves]] \
            [bench::loads $ctx [dict get $ctx cmin]] [dict get $b lines]]
        set r [sim::run $text $rundir/cap.$pin -arcs [dict get $b ids] -cache $cache]
        set l [dict get [by_arc [dict get $r lines]] capacitance.$pin]
        foreach k {rise_capacitance fall_capacitance} {
            set v [dict get $l $k]
            if {![string is double -strict $v] || $v <= 0} {
                error "cell $name pin $pin: $k not measured (\"$v\") (deck [dict get $r deck], log [dict get $r log])"
            }
        }
        dict set pins $pin [dict create rise_capacitance [dict get $l rise_capacitance] \
            fall_capacitance [dict get $l fall_capacitance] transition $trans]
    }
    return [dict create cell $name part cap pins $pins transients [dict size $pins]]
}

# ---------------------------------------------------------------------------------------------
# Delay part

# Returns a dict {"T C" BCDICT} measuring a delay arc at the points {T C} (transition, load) in
# side state SIDE, in one session in RUNDIR.
proc ::bicorner::cellsim::delay_points {ctx arc side points rundir cache} {
    set name [dict get $ctx cell name]
    set n 0
    set keys {}
    set chunks {}
    foreach part [split_list $points 16] {
        set ctl {}
        set ids {}
        foreach p $part {
            lassign $p t c
            set stim [bench::delay_stimulus $ctx $arc $t $side]
            set id "[dict get $arc id]/p$n"
            lappend ctl {*}[bench::delay_point $ctx $id $stim $c]
            lappend ids $id
            lappend keys $id $p
            incr n
        }
        lappend chunks [list $ctl $ids]
    }
    set levels [dict get $stim levels]
    set res [by_arc [session_chunks $ctx $rundir $cache "$name [dict get $arc id] $n points" $levels $chunks]]
    set out {}
    foreach {id p} $keys { dict set out $p [dict get $res $id] }
    return $out
}

# Returns the index of the slowest of a list of delays (the greatest; the first of equals).
proc ::bicorner::cellsim::slowest {delays} {
    set best 0
    foreach d $delays i [bench::range [llength $delays]] {
        if {$d > [lindex $delays $best]} { set best $i }
    }
    return $best
}

# Returns the quantities a delay arc's points carry (cell_rise, rise_transition, ...) in order.
proc ::bicorner::cellsim::quantities {bc} {
    return [lsort [lmap k [dict keys $bc] {expr {[regexp {^(cell_(rise|fall)|(rise|fall)_transition)$} $k] ? $k : [continue]}}]]
}

# Returns the worst between-point miss of a table set: {ratio I J QUANTITY interp sim} with ratio
# = error / limit (above 1 is a miss), over every cell whose centre is in CENTRES {"T C" BCDICT}.
proc ::bicorner::cellsim::worst_centre {ctx idx1 idx2 grid centres} {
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

# Returns the 2-D values of quantity Q over the grid points {"T C" BCDICT}; a point that lacks
# it, or whose value is not positive, raises an error naming it.
proc ::bicorner::cellsim::grid_values {grid idx1 idx2 q} {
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

# Returns the midpoints of every cell of the grid {"T C" ...}.
proc ::bicorner::cellsim::centres {idx1 idx2} {
    set out {}
    foreach a [lrange $idx1 0 end-1] b [lrange $idx1 1 end] {
        foreach c [lrange $idx2 0 end-1] d [lrange $idx2 1 end] {
            lappend out [list [expr {($a + $b) / 2.0}] [expr {($c + $d) / 2.0}]]
        }
    }
    return $out
}

# Returns the part dict of a cell's delay arcs: per arc the side state, the index (the kit's
# index values with the points added where bilinear interpolation missed between points), the
# tables of each measured quantity, and the between-point check's worst remaining miss.
proc ::bicorner::cellsim::delay_part {ctx rundir cache} {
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
            error "cell $name: the kit has no delay index for $key"
        }
        set idx1 [dict get $cell delay_index $key index_1]
        set idx2 [dict get $cell delay_index $key index_2]
        # side state: the slowest its `when` allows, found at the middle of the grid
        set states [bench::side_states $ctx $arc]
        set mid [list [lindex $idx1 [expr {[llength $idx1] / 2}]] [lindex $idx2 [expr {[llength $idx2] / 2}]]]
        set side [lindex $states 0]
        set side_delays {}
        if {[llength $states] > 1} {
            foreach s $states k [bench::range [llength $states]] {
                set r [delay_points $ctx $arc $s [list $mid] $rundir/$id.side$k $cache]
                set bc [dict get $r $mid]
                lappend side_delays [tcl::mathop::+ {*}[lmap q [quantities $bc] {expr {[string match cell_* $q] ? [dict get $bc $q] : 0}}]]
                incr transients
            }
            set side [lindex $states [slowest $side_delays]]
        }
        # the grid, then the check between points; a missed cell adds both its midpoints
        set grid [delay_points $ctx $arc $side [lmap p [grid_points $idx1 $idx2] {set p}] $rundir/$id.grid $cache]
        incr transients [dict size $grid]
        set added 0
        set round 0
        set cdone {}
        while 1 {
            set want {}
            foreach p [centres $idx1 $idx2] { if {![dict exists $cdone $p]} { lappend want $p } }
            if {[llength $want]} {
                set cdone [dict merge $cdone [delay_points $ctx $arc $side $want $rundir/$id.centre$round $cache]]
                incr transients [llength $want]
            }
            set centre [dict filter $cdone script {p v} {expr {$p in [centres $idx1 $idx2]}}]
            set worst [worst_centre $ctx $idx1 $idx2 $grid $centre]
            if {[lindex $worst 0] <= 1.0 || $added >= [dict get $spec between_points max_added]} break
            lassign $worst r i j
            set t [expr {([lindex $idx1 $i] + [lindex $idx1 $i+1]) / 2.0}]
            set c [expr {([lindex $idx2 $j] + [lindex $idx2 $j+1]) / 2.0}]
            set idx1 [lsort -real [linsert $idx1 end $t]]
            set idx2 [lsort -real [linsert $idx2 end $c]]
            incr added
            incr round
            set new {}
            foreach p [grid_points $idx1 $idx2] { if {![dict exists $grid $p]} { lappend new $p } }
            set more [delay_points $ctx $arc $side $new $rundir/$id.add$round $cache]
            set grid [dict merge $grid $more]
            incr transients [dict size $more]
        }
        set q [quantities [dict get $grid [list [lindex $idx1 0] [lindex $idx2 0]]]]
        set tables {}
        foreach qq $q {
            dict set tables $qq [dict create index_1 $idx1 index_2 $idx2 values [grid_values $grid $idx1 $idx2 $qq]]
        }
        lassign $worst r i j wq west wsim
        lappend arcs [dict create id $id from [dict get $arc from] to [dict get $arc to] \
            kind [bench::delay_kind $cell $arc] timing_type [dict get $arc timing_type] \
            side $side side_delays $side_delays added $added tables $tables \
            between [dict create ratio $r quantity $wq interpolated $west simulated $wsim]]
    }
    return [dict create cell $name part delay arcs $arcs transients $transients]
}

# Returns the grid points {T C} of two indices, row by row.
proc ::bicorner::cellsim::grid_points {idx1 idx2} {
    set out {}
    foreach t $idx1 { foreach c $idx2 { lappend out [list $t $c] } }
    return $out
}
