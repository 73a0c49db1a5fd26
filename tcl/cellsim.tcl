# cellsim.tcl: the `sim` step. Runs a cell's sessions for one part (constraint, delay, pulse,
# cap) at one environment and returns the measured tables as a dict that jsonio writes to
# build/SPEC/sim/ENV/CELL.PART.json. No value is ever filled in for a failed measurement: an
# entry carries its status, and a table with any entry short of a value is left out by `write`.

namespace eval ::bicorner::cellsim {
    namespace path ::bicorner
    # ngspice options, output step and largest internal step (tmax, seconds) per kind of session;
    # `bicorner check-settings` holds them to a fine reference (largest step 1 ps, reltol 1e-5).
    # At reltol 1e-4 constraint ends wandered from one slew to the next and lay up to 2.4 ps from
    # the reference, which no refinement can interpolate to 2 ps.
    variable options {
        constraint {options "trtol=1 reltol=1e-5" tstep 50p tmax 200e-12}
        delay {options "trtol=1 reltol=1e-5" tstep 50p}
    }
    # least half width (ps) of a bracket around a table's prediction
    variable warm_floor 1.0
    # a constraint table's cell is split when its centre error passes this share of the bound:
    # in a cell bent like a square root (small slews) the worst error lies near the quarter
    # point, about 1.2 times the centre's
    variable split_share 0.8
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

# Returns the context with the ngspice options and largest step of a session kind.
proc ::bicorner::cellsim::with_options {ctx kind} {
    variable options
    dict set ctx options [dict get $options $kind options]
    if {[dict exists $options $kind tmax]} {
        dict set ctx tmax [dict get $options $kind tmax]
    } else {
        dict unset ctx tmax
    }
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

# Returns the session chunks {CONTROL IDS} of BLOCKS, each {CONTROL_BLOCK IDS}, in order: a chunk
# is closed once it holds SIZE status ids or more, so that its deck, and its cache key, do not
# depend on how many sessions run at once.
proc ::bicorner::cellsim::pack_blocks {blocks size} {
    set chunks {}
    set ctl {}
    set ids {}
    foreach b $blocks {
        lassign $b c i
        lappend ctl $c
        lappend ids {*}$i
        if {[llength $ids] >= $size} {
            lappend chunks [list $ctl $ids]
            set ctl {}
            set ids {}
        }
    }
    if {[llength $ctl]} { lappend chunks [list $ctl $ids] }
    return $chunks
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
#
# Each Liberty table of a constraint arc (one polarity and end) refines on its own index. The
# spec's starting grid and its cell centres are measured for every table; then a table whose
# bilinear interpolation misses a centre by more than split_share of max(5%, 2 ps) gains index
# points where it bends, and only its own end is simulated there. Away from the starting grid a bisection starts
# from a bracket around the table's prediction and moves it outward when it does not bracket.

# Returns {RESULTS N}: RESULTS {"TREL TCON" {relaxed R ref REF ends {POL/END BCDICT}}} of the
# jobs, N the transients. Each job is {PAIR WANT WARM REF KNOWN}: the ends POL/END to run (all
# when empty), warm brackets {POL/END {LO HI}} (ps), the reference delay (s) and the reference
# lines measured there before {POL/refSFX BCDICT}; a job without a reference delay first
# measures it in a reference session at a generous skew. CONTOUR names the pair whose
# contour is taken, or {}; RSCALE multiplies the relaxed skew.
proc ::bicorner::cellsim::run_pairs {ctx arc jobs rundir tag cache contour {rscale 1}} {
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set id [dict get $arc id]
    set levels [bench::constraint_levels $ctx $arc]
    set pols [bench::polarities $ctx $arc]
    set sfx [bench::state_suffixes $ctx $arc]
    set n 0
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
    set k 0
    set out {}
    foreach job $jobs {
        lassign $job p want warm ref known
        lassign $p trel tcon
        if {$ref eq ""} { set ref [dict get $refs $p] }
        set R [expr {$rscale * [bench::relaxed $ctx $trel $tcon $ref]}]
        # references measured at another relaxed skew do not serve
        set known [dict filter $known script {key l} {expr {[dict exists $l relaxed] &&
            [dict get $l relaxed] eq [format %.2f [expr {$R * 1e12}]]}}]
        set nc [expr {[dict get $arc kind] eq "setup_hold" && $p eq $contour ? [dict get $spec contour_points] : 0}]
        if {$nc} { set want {} }
        set block [bench::constraint_pair $ctx $arc p$k "" $trel $tcon $R $nc -warm $warm -want $want -ref $ref -known $known]
        set run {}
        foreach pol $pols {
            foreach e [bench::ends $arc] {
                if {![llength $want] || "$pol/$e" in $want} { lappend run $pol/$e }
            }
        }
        set ids {}
        foreach pe $run {
            lassign [split $pe /] pol e
            foreach x $sfx { lappend ids $id/$pol/p$k./$e$x }
        }
        lappend blocks [list $block $ids]
        dict set out $p [dict create relaxed $R ref $ref label p$k. run $run]
        incr k
    }
    set res [by_arc [session_chunks $ctx $rundir/$id.$tag $cache "$name $id" $levels [pack_blocks $blocks 8]]]
    dict for {key l} $res {
        if {[dict exists $l count]} { incr n [dict get $l count] }
        # a reference line: two trials unless an earlier session's were reused
        if {[dict exists $l reused] && ![dict get $l reused]} { incr n 2 }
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
        dict set out $p ends $ends
        dict unset out $p run
    }
    return [list $out $n]
}

# Returns {REFS N}: REFS {PAIR REF} the reference delay (s) of constraint ARC at each of PAIRS, the
# greatest over its polarities and side states, taken at the relaxed skew of a 2 ns delay, four
# pairs a session in RUNDIR.*; N the transients.
proc ::bicorner::cellsim::reference_delays {ctx arc pairs rundir cache title} {
    set id [dict get $arc id]
    set pols [bench::polarities $ctx $arc]
    set sfx [bench::state_suffixes $ctx $arc]
    set chunks {}
    set k 0
    foreach part [split_list $pairs 4] {
        set ctl {}
        set ids {}
        foreach p $part {
            lassign $p trel tcon
            set R0 [bench::relaxed $ctx $trel $tcon 2e-9]
            lappend ctl [bench::constraint_pair $ctx $arc p$k "" $trel $tcon $R0 0 -mode refs]
            foreach pol $pols { foreach x $sfx { lappend ids $id/$pol/p$k./ref0$x } }
            incr k
        }
        lappend chunks [list $ctl $ids]
    }
    set ref0 [by_arc [session_chunks $ctx $rundir $cache $title [bench::constraint_levels $ctx $arc] $chunks]]
    set refs {}
    set k 0
    foreach p $pairs {
        set ref 0
        foreach pol $pols { foreach x $sfx { set ref [expr {max($ref, [dict get $ref0 $id/$pol/p$k./ref0$x value])}] } }
        if {$ref <= 0} { set ref 2e-9 }
        dict set refs $p $ref
        incr k
    }
    return [list $refs [expr {[llength $pairs] * [llength $pols] * [llength $sfx]}]]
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

# Returns the value (seconds) of an end POL/END at a slew pair from run_pairs results, or {} when
# it was not run there or its bisection gave none.
proc ::bicorner::cellsim::end_value {results p pol end} {
    if {![dict exists $results $p ends $pol/$end]} { return {} }
    set l [dict get $results $p ends $pol/$end]
    if {[dict get $l status] ne "converged"} { return {} }
    return [expr {[dict get $l value] * 1e-12}]
}

# Returns the table {index_1 index_2 values} (seconds) of one end (POL/END) of a constraint arc on
# IDX1 x IDX2 from run_pairs RESULTS, or {} when an entry has no value.
proc ::bicorner::cellsim::end_table {results idx1 idx2 pol end} {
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

# Returns a dict {POINT RATIO}: at each of POINTS where the end POL/END has a value, |bilinear on
# IDX1 x IDX2 - direct| / max(5%, 2 ps); empty when the table has an entry short of a value.
proc ::bicorner::cellsim::end_ratios {results idx1 idx2 pol end points} {
    set tab [end_table $results $idx1 $idx2 $pol $end]
    if {$tab eq ""} { return {} }
    set out {}
    foreach p $points {
        set dv [end_value $results $p $pol $end]
        if {$dv eq ""} continue
        lassign $p t c
        dict set out $p [expr {abs([table::lookup $tab $t $c] - $dv) / [cgate::limit $dv]}]
    }
    return $out
}

# Returns the greatest value of a dict {KEY NUMBER}, 0 for an empty one.
proc ::bicorner::cellsim::max_ratio {d} {
    set m 0.0
    dict for {k v} $d { if {$v > $m} { set m $v } }
    return $m
}

# Returns {ESTIMATE WIDTH} (ps) of a table TAB (seconds) at (T, C): bilinear interpolation plus the
# bend that the index points next to the cell show along each axis (second divided differences),
# and a half width of the larger of FLOOR and 0.6 times that bend (a bracket that falls short
# moves outward, which costs a trial or two). A table with fewer than 3 points on an
# axis shows no bend along it.
proc ::bicorner::cellsim::predict {tab t c floor} {
    set est [expr {[table::lookup $tab $t $c] * 1e12}]
    set bend 0.0
    set bendabs 0.0
    foreach axis {1 2} x [list $t $c] {
        set idx [dict get $tab index_$axis]
        set m [llength $idx]
        if {$m < 3} continue
        set i [lindex [table::bracket $idx $x] 0]
        set a [expr {$i >= 1 ? $i - 1 : 0}]
        set xs [lrange $idx $a [expr {$a + 2}]]
        # the table along this axis at the other coordinate
        set fs {}
        foreach xk $xs {
            lappend fs [expr {($axis == 1 ? [table::lookup $tab $xk $c] : [table::lookup $tab $t $xk]) * 1e12}]
        }
        lassign $xs x0 x1 x2
        lassign $fs f0 f1 f2
        set d2 [expr {2.0 * ($f0 / (($x0 - $x1) * ($x0 - $x2)) + $f1 / (($x1 - $x0) * ($x1 - $x2)) +
            $f2 / (($x2 - $x0) * ($x2 - $x1)))}]
        set lo [lindex $idx $i]
        set hi [lindex $idx [expr {$i + 1}]]
        set b [expr {0.5 * $d2 * ($x - $lo) * ($x - $hi)}]
        set bend [expr {$bend + $b}]
        set bendabs [expr {$bendabs + abs($b)}]
    }
    return [list [expr {$est + $bend}] [expr {max($floor, 0.6 * $bendabs)}]]
}

# Returns the reference delay (s) expected at PAIR from the reference delays REFS {PAIR REF} of
# the starting grid IDX x IDX (bilinear), or {} when one is missing.
proc ::bicorner::cellsim::expected_ref {refs idx pair} {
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

# Returns {RESULTS N}: RESULTS with the ends WANTS {PAIR {POL/END ...}} measured and merged in,
# N the transients. INDICES {POL/END {IDX1 IDX2}} are the tables' current indices: an end whose
# table has every value starts from a bracket around its prediction there; REFS and REFIDX give the
# expected reference delay of a new pair. Ends whose warm bracket or expected reference did not
# serve (unbracketed, unflat) run again cold; ends that still do not bracket run at twice the
# relaxed skew. CONTOUR as run_pairs takes it.
proc ::bicorner::cellsim::measure {ctx arc wants rundir tag cache contour results indices refs refidx} {
    variable warm_floor
    if {![dict size $wants]} { return [list $results 0] }
    set jobs {}
    dict for {p want} $wants {
        set ref {}
        if {[dict exists $results $p ref]} {
            set ref [dict get $results $p ref]
        } elseif {[llength $refidx]} {
            set ref [expected_ref $refs $refidx $p]
        }
        set warm {}
        foreach pe $want {
            if {![dict exists $indices $pe]} continue
            lassign [split $pe /] pol end
            lassign [dict get $indices $pe] idx1 idx2
            set tab [end_table $results $idx1 $idx2 $pol $end]
            if {$tab eq ""} continue
            lassign [predict $tab {*}$p $warm_floor] est w
            dict set warm $pe [list [expr {$est - $w}] [expr {$est + $w}]]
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
    # an end that still does not bracket may lie where a pulse of full-swing ramps cannot reach
    # at the relaxed skew (ts + th > the constrained ramp), and a reference that still moves by
    # more than 0.5% from relaxed to 1.5 x relaxed was taken too close: those ends run once more
    # at twice the relaxed skew
    set wide [retry_jobs $more $wants {unbracketed unflat}]
    if {[llength $wide]} {
        lassign [run_pairs $ctx $arc $wide $rundir ${tag}wide $cache {} 2] again m
        incr n $m
        set more [merge_converged $more $again]
    }
    return [list [merge_results $results $more] $n]
}

# Returns cold jobs {PAIR WANT {} {}} for the ends of WANTS whose status in MORE is one of STATUSES.
# Only constraint ends (POL/setup, POL/hold, POL/recovery, POL/removal) run again; a contour point
# that does not bracket stays as it is.
proc ::bicorner::cellsim::retry_jobs {more wants statuses} {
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

# Returns run_pairs results MORE with each end that AGAIN gives converged where MORE's did not.
proc ::bicorner::cellsim::merge_converged {more again} {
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

# Returns RESULTS with the pairs of MORE merged in, end by end; a pair keeps its first relaxed
# skew and reference.
proc ::bicorner::cellsim::merge_results {results more} {
    dict for {p d} $more {
        if {![dict exists $results $p]} {
            dict set results $p $d
            continue
        }
        dict for {pe l} [dict get $d ends] { dict set results $p ends $pe $l }
    }
    return $results
}

# Returns the part dict of a cell's constraint arcs: per arc its Liberty tables, each on its own
# index refined where bilinear interpolation misses a direct bisection at a cell's centre by more
# than split_share of max(5%, 2 ps) (up to the spec's between_points count a side), with each
# entry's status and the direct value at every centre of its final index; and the contours at the
# reference slews.
proc ::bicorner::cellsim::constraint_part {ctx rundir cache {only {}}} {
    variable split_share
    set ctx [with_options $ctx constraint]
    set spec [dict get $ctx spec]
    set cell [dict get $ctx cell]
    set name [dict get $cell name]
    set refpair [list [dict get $spec reference_slews related] [dict get $spec reference_slews constrained]]
    set budget [dict get $spec between_points constraint_max_added]
    if {[dict exists $spec cells $name constraint_max_added]} { set budget [dict get $spec cells $name constraint_max_added] }
    set arcs {}
    set contours {}
    set transients 0
    set ends 0
    foreach arc [dict get $spec cells $name arcs] {
        set kind [dict get $arc kind]
        if {$kind ni {setup_hold recovery_removal}} continue
        if {[llength $only] && [dict get $arc id] ni $only} continue
        set idx0 [dict get $spec constraint_index]
        set keys {}
        foreach {ttype table pol end} [bench::table_map $ctx $arc] { lappend keys $pol/$end }
        set indices {}
        set added {}
        foreach pe $keys {
            dict set indices $pe [list $idx0 $idx0]
            dict set added $pe {0 0}
        }
        # the starting grid and the reference slews (contour) from cold brackets
        set wants {}
        foreach p [grid_points $idx0 $idx0] { dict set wants $p {} }
        if {![dict exists $wants $refpair]} { dict set wants $refpair {} }
        lassign [measure $ctx $arc $wants $rundir r0 $cache $refpair {} {} {} {}] results n
        incr transients $n
        set refs {}
        foreach p [grid_points $idx0 $idx0] { dict set refs $p [dict get $results $p ref] }
        # the starting grid's centres, every end from a bracket around its prediction
        set wants {}
        foreach p [centres $idx0 $idx0] { dict set wants $p $keys }
        lassign [measure $ctx $arc $wants $rundir r0c $cache {} $results $indices $refs $idx0] results n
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
            lassign [measure $ctx $arc $probes $rundir r${round}e $cache {} $results $indices $refs $idx0] results n
            incr transients $n
            # the axis whose edge midpoints miss is split (both when both miss, or when neither
            # does and only the cross term is left)
            set wants {}
            set grew 0
            set before $indices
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
            # the new points' brackets come from the indices before them
            lassign [measure $ctx $arc $wants $rundir r$round $cache {} $results $before $refs $idx0] results n
            incr transients $n
        }
        incr ends [converged_ends $results [expr {[llength [bench::state_suffixes $ctx $arc]] > 1}]]
        lappend arcs [constraint_tables $ctx $arc $results $indices $added]
        if {$kind eq "setup_hold" && [dict exists $results $refpair]} {
            foreach pol [bench::polarities $ctx $arc] {
                lappend contours [contour $arc $pol $refpair [dict get $results $refpair] [dict get $spec contour_points]]
            }
        }
    }
    return [dict create cell $name part constraint arcs $arcs contours $contours transients $transients \
        converged_ends $ends]
}

# Returns the number of converged bisections in run_pairs RESULTS: each side state's own when
# STATES is true (the merged end repeats one of them), else each end and contour point.
proc ::bicorner::cellsim::converged_ends {results states} {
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

# Returns the Liberty tables of a constraint arc from run_pairs RESULTS: a dict with pin,
# related_pin and tables {TIMING_TYPE {rise_constraint|fall_constraint {index_1 index_2 values
# status relaxed added centres}}}, each on its own index from INDICES {POL/END {IDX1 IDX2}};
# values in seconds, status per entry, centres {{T C STATUS VALUE} ...} the direct bisection at
# each centre of the index.
proc ::bicorner::cellsim::constraint_tables {ctx arc results indices added} {
    set cell [dict get $ctx cell]
    lassign [bench::closing_edge $cell] rpin redge
    set w [bench::edge_word $redge]
    set tables {}
    foreach {ttype table pol end} [bench::table_map $ctx $arc] {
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

# Returns the worst centre of a written constraint table T (a dict with index_1, index_2, values
# and centres {{T C STATUS VALUE} ...}, seconds): {ratio T C interpolated direct}, ratio the error
# over max(5%, 2 ps); the first of equal ratios. A table without centres, or one whose centre has
# no value, is an error naming it.
proc ::bicorner::cellsim::centre_worst {t} {
    if {![dict exists $t centres] || ![llength [dict get $t centres]]} { error "no centre was simulated" }
    set worst {}
    foreach cv [dict get $t centres] {
        lassign $cv x1 x2 st dv
        if {$st ne "converged"} { error "centre at [bench::ps $x1] ps, [bench::ps $x2] ps is $st" }
        set est [table::lookup $t $x1 $x2]
        set r [expr {abs($est - $dv) / [cgate::limit $dv]}]
        if {$worst eq "" || $r > [lindex $worst 0]} { set worst [list $r $x1 $x2 $est $dv] }
    }
    return $worst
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

# ---------------------------------------------------------------------------------------------
# Performances
#
# The performances of the method are the setup and hold ends (recovery and removal ends of an
# asynchronous pin) of each constraint arc at the spec's reference slews. One session measures
# all of a cell's at one process point: each arc's block first sets every input to the arc's own
# static levels, since `tran` takes its operating point from the sources as they stand.

# Returns the constraint arcs of the context's cell.
proc ::bicorner::cellsim::constraint_arcs {ctx} {
    set name [dict get $ctx cell name]
    return [lmap a [dict get $ctx spec cells $name arcs] {
        expr {[dict get $a kind] in {setup_hold recovery_removal} ? $a : [continue]}
    }]
}

# Returns {PERF {ARC POL END}}: each performance of the context's cell, named
# PIN/TIMING_TYPE/TABLE in Liberty's terms (D/setup_rising/rise_constraint), in arc order.
proc ::bicorner::cellsim::performance_names {ctx} {
    lassign [bench::closing_edge [dict get $ctx cell]] rpin redge
    set w [bench::edge_word $redge]
    set out {}
    foreach arc [constraint_arcs $ctx] {
        foreach {ttype table pol end} [bench::table_map $ctx $arc] {
            dict set out [dict get $arc pin]/${ttype}_$w/$table [list [dict get $arc id] $pol $end]
        }
    }
    return $out
}

# Returns {REFS N}: REFS {ARC_ID REF} the reference delay (s) of each constraint arc at the
# reference slews at the context's process point, N the transients.
proc ::bicorner::cellsim::performance_refs {ctx rundir cache} {
    set ctx [with_options $ctx constraint]
    set spec [dict get $ctx spec]
    set pair [list [dict get $spec reference_slews related] [dict get $spec reference_slews constrained]]
    set refs {}
    set n 0
    foreach arc [constraint_arcs $ctx] {
        set id [dict get $arc id]
        lassign [reference_delays $ctx $arc [list $pair] $rundir.$id $cache \
            "[dict get $ctx cell name] $id reference delay"] r m
        dict set refs $id [dict get $r $pair]
        incr n $m
    }
    return [list $refs $n]
}

# Returns {TEXT IDS}: the deck of the performance session at the context's process point and
# the status ids it must print. REFS {ARC_ID REF} sets each arc's relaxed skew, so that it is the
# same at every process point; WARM {PERF {LO HI}} gives brackets (ps) that move outward when
# they do not bracket.
proc ::bicorner::cellsim::performance_deck {ctx refs {warm {}}} {
    set ctx [with_options $ctx constraint]
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set trel [dict get $spec reference_slews related]
    set tcon [dict get $spec reference_slews constrained]
    set perfs [performance_names $ctx]
    set arcs [constraint_arcs $ctx]
    if {![llength $arcs]} { error "performances: cell $name has no constraint arc" }
    set control {}
    set ids {}
    foreach arc $arcs {
        set id [dict get $arc id]
        if {![dict exists $refs $id]} { error "performances: no reference delay for $name $id" }
        set ref [dict get $refs $id]

        # static levels of this arc
        set levels [bench::constraint_levels $ctx $arc]
        foreach pin [bench::input_pins [dict get $ctx cell]] {
            set lv [expr {[dict exists $levels $pin] ? [dict get $levels $pin] : 0}]
            lappend control "alter @[bench::src $pin]\[pwl\] = \[ [bench::pwl_text [bench::edges_pwl $ctx $lv {}]] \]"
        }

        set w {}
        dict for {perf where} $perfs {
            lassign $where aid pol end
            if {$aid eq $id && [dict exists $warm $perf]} { dict set w $pol/$end [dict get $warm $perf] }
        }
        set R [bench::relaxed $ctx $trel $tcon $ref]
        lappend control [bench::constraint_pair $ctx $arc r "" $trel $tcon $R 0 -warm $w -ref $ref]
        foreach pol [bench::polarities $ctx $arc] {
            foreach e [bench::ends $arc] {
                foreach x [bench::state_suffixes $ctx $arc] { lappend ids $id/$pol/r./$e$x }
            }
        }
    }
    set first [bench::constraint_levels $ctx [lindex $arcs 0]]
    set text [bench::deck $ctx "$name performances" [bench::sources $ctx $first {}] \
        [bench::loads $ctx [dict get $ctx cmin]] $control]
    return [list $text $ids]
}

# Returns {VALUES N}: VALUES {PERF BCDICT} the status line of each performance (values in ps)
# from the BC LINES of a performance session; N the transients.
proc ::bicorner::cellsim::performance_values {ctx lines} {
    set res [by_arc $lines]
    set n 0
    dict for {key l} $res {
        if {[dict exists $l count]} { incr n [dict get $l count] }
        if {[dict exists $l reused] && ![dict get $l reused]} { incr n 2 }
    }
    set arcs [constraint_arcs $ctx]
    set out {}
    dict for {perf where} [performance_names $ctx] {
        lassign $where id pol end
        set arc [lindex $arcs [lsearch -exact [lmap a $arcs {dict get $a id}] $id]]
        set ls {}
        foreach x [bench::state_suffixes $ctx $arc] {
            if {![dict exists $res $id/$pol/r./$end$x]} { error "performances: the session printed no status for $id/$pol/r./$end$x" }
            lappend ls [dict get $res $id/$pol/r./$end$x]
        }
        dict set out $perf [larger_end $ls]
    }
    return [list $out $n]
}

# Returns {VALUES N} of one performance session in RUNDIR (performance_deck, performance_values).
proc ::bicorner::cellsim::performances {ctx rundir cache refs {warm {}}} {
    lassign [performance_deck $ctx $refs $warm] text ids
    set r [sim::run $text $rundir -arcs $ids -cache $cache]
    return [performance_values $ctx [dict get $r lines]]
}
