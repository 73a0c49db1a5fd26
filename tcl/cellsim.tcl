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
    set i [lsearch -real $idx [dict get $spec reference_slews related]]
    set j [lsearch -real $idx [dict get $spec reference_slews constrained]]
    if {$i < 0 || $j < 0} { return {} }
    return [list $i $j]
}

# ---------------------------------------------------------------------------------------------
# Constraint part

# Returns the part dict of a cell's constraint arcs: per arc the Liberty tables with each entry's
# status, the relaxed skew and reference delay of each slew pair, and the contours.
proc ::bicorner::cellsim::constraint_part {ctx rundir cache} {
    set ctx [with_options $ctx constraint]
    set spec [dict get $ctx spec]
    set cell [dict get $ctx cell]
    set name [dict get $cell name]
    set idx [dict get $spec constraint_index]
    set refpair [reference_pair $spec]
    set arcs {}
    set contours {}
    set transients 0
    foreach arc [dict get $spec cells $name arcs] {
        set kind [dict get $arc kind]
        if {$kind ni {setup_hold recovery_removal}} continue
        set id [dict get $arc id]
        set levels [bench::constraint_levels $ctx $arc]
        # session 1: the reference delay of each slew pair at a generous skew
        set ctl {}
        set ids {}
        foreach trel $idx i [bench::range [llength $idx]] {
            foreach tcon $idx j [bench::range [llength $idx]] {
                set R0 [bench::relaxed $ctx $trel $tcon 2e-9]
                lappend ctl [bench::constraint_pair $ctx $arc $i $j $trel $tcon $R0 0 refs]
                foreach pol [bench::polarities $ctx $arc] { lappend ids $id/$pol/$i.$j/ref0 }
            }
        }
        set ref0 [by_arc [session $ctx $rundir/$id.ref $cache "$name $id reference delays" $levels $ctl $ids]]
        incr transients [llength $ids]
        # session 2: both ends at every slew pair, the contour at the reference pair
        set ctl {}
        set ids {}
        set relaxed {}
        foreach trel $idx i [bench::range [llength $idx]] {
            set row {}
            foreach tcon $idx j [bench::range [llength $idx]] {
                set ref 0
                foreach pol [bench::polarities $ctx $arc] {
                    set v [dict get $ref0 $id/$pol/$i.$j/ref0 value]
                    if {$v > $ref} { set ref $v }
                }
                if {$ref <= 0} { set ref 2e-9 }
                set R [bench::relaxed $ctx $trel $tcon $ref]
                lappend row $R
                set nc [expr {$kind eq "setup_hold" && [list $i $j] eq $refpair ? [dict get $spec contour_points] : 0}]
                lappend ctl [bench::constraint_pair $ctx $arc $i $j $trel $tcon $R $nc]
                foreach pol [bench::polarities $ctx $arc] {
                    foreach e [bench::ends $arc] { lappend ids $id/$pol/$i.$j/$e }
                }
            }
            lappend relaxed $row
        }
        set res [by_arc [session $ctx $rundir/$id $cache "$name $id" $levels $ctl $ids]]
        dict for {k l} $res {
            if {[dict exists $l count]} { incr transients [dict get $l count] }
            if {[string match */ref $k]} { incr transients 2 }
        }
        lappend arcs [constraint_tables $ctx $arc $res $relaxed]
        if {$kind eq "setup_hold" && $refpair ne ""} {
            foreach pol [bench::polarities $ctx $arc] {
                lappend contours [contour $arc $pol $refpair $res $relaxed [dict get $spec contour_points]]
            }
        }
    }
    return [dict create cell $name part constraint arcs $arcs contours $contours transients $transients]
}

# Returns the Liberty tables of a constraint arc from its status lines: a dict with pin,
# related_pin, and tables {TIMING_TYPE {rise_constraint|fall_constraint {index_1 index_2 values
# status}}}; values in seconds, status per entry.
proc ::bicorner::cellsim::constraint_tables {ctx arc res relaxed} {
    set cell [dict get $ctx cell]
    set idx [dict get $ctx spec constraint_index]
    set id [dict get $arc id]
    lassign [bench::closing_edge $cell] rpin redge
    set w [bench::edge_word $redge]
    set tables {}
    foreach {ttype table pol end} [bench::table_map $ctx $arc] {
        set values {}
        set status {}
        foreach i [bench::range [llength $idx]] {
            set vrow {}
            set srow {}
            foreach j [bench::range [llength $idx]] {
                set l [dict get $res $id/$pol/$i.$j/$end]
                set st [dict get $l status]
                lappend srow $st
                lappend vrow [expr {$st eq "converged" ? [dict get $l value] * 1e-12 : 0.0}]
            }
            lappend values $vrow
            lappend status $srow
        }
        dict set tables ${ttype}_$w $table [dict create index_1 $idx index_2 $idx values $values status $status]
    }
    return [dict create id $id kind [dict get $arc kind] pin [dict get $arc pin] related_pin $rpin \
        relaxed $relaxed tables $tables]
}

# Returns the contour of one polarity at the reference pair: setup end, hold end and the points
# between, each {th ts status} in seconds.
proc ::bicorner::cellsim::contour {arc pol pair res relaxed n} {
    lassign $pair i j
    set base [dict get $arc id]/$pol/$i.$j
    set points {}
    foreach end {setup hold} {
        set l [dict get $res $base/$end]
        dict set ends $end [dict create status [dict get $l status] value [expr {[dict get $l value] * 1e-12}] \
            count [dict get $l count]]
    }
    set counts {}
    for {set k 1} {$k <= $n} {incr k} {
        if {![dict exists $res $base/contour.$k]} continue
        set l [dict get $res $base/contour.$k]
        set th [dict get $res $base/contour.$k/th value]
        lappend points [dict create th [expr {$th * 1e-12}] ts [expr {[dict get $l value] * 1e-12}] \
            status [dict get $l status] count [dict get $l count]]
    }
    return [dict create id [dict get $arc id] polarity $pol pair $pair relaxed [lindex $relaxed $i $j] \
        setup [dict get $ends setup] hold [dict get $ends hold] points $points]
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
            foreach trans $idx i [bench::range [llength $idx]] {
                set b [bench::pulse_block $ctx $arc $level $i $trans]
                set text [bench::deck $ctx "$name [dict get $arc id] $level" \
                    [bench::sources $ctx [dict get $b levels] [dict get $b waves]] \
                    [bench::loads $ctx [dict get $ctx cmin]] [list [dict get $b block]]]
                set r [sim::run $text $rundir/[dict get $arc id].$level.$i -arcs [dict get $b ids] -cache $cache]
                set l [dict get [by_arc [dict get $r lines]] [lindex [dict get $b ids] 0]]
                set st [dict get $l status]
                incr transients [expr {[dict get $l count] + 1}]
                # a width bounded by the full-swing ramp is the ramp's width (the low end passed)
                set v [expr {$st eq "converged" ? [dict get $l value] :
                    ($st eq "ramp_bound" ? [dict get $l lo] : 0.0)}]
                lappend values [expr {$v * 1e-12}]
                lappend status [expr {$st eq "ramp_bound" ? "converged" : $st}]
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
    set ctl {}
    set ids {}
    set n 0
    set keys {}
    foreach p $points {
        lassign $p t c
        set stim [bench::delay_stimulus $ctx $arc $t $side]
        set id "[dict get $arc id]/p$n"
        lappend ctl {*}[bench::delay_point $ctx $id $stim $c]
        lappend ids $id
        lappend keys $id $p
        incr n
    }
    set levels [dict get $stim levels]
    set res [by_arc [session $ctx $rundir $cache "$name [dict get $arc id] $n points" $levels $ctl $ids]]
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
            set todo {}
            foreach p [centres $idx1 $idx2] { if {![dict exists $cdone $p]} { lappend todo $p } }
            if {[llength $todo]} {
                set cdone [dict merge $cdone [delay_points $ctx $arc $side $todo $rundir/$id.centre$round $cache]]
                incr transients [llength $todo]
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
