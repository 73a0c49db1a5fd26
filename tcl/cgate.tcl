# cgate.tcl: the constraints gate. Every constraint table of a written library is interpolated at
# three off-grid points of its own index (a quarter into its first cell, the centre of a middle
# cell, three quarters into its last cell) and compared with a direct bisection there on the kit's
# own netlist. A table's worst point must lie within 5% or 2 ps, whichever is larger, and the gate
# fails the build when one does not.

namespace eval ::bicorner::cgate {
    namespace path ::bicorner
    variable limit_pct 5.0
    variable limit_s 2e-12
}

# Returns the error limit (seconds) for a directly simulated value V.
proc ::bicorner::cgate::limit {v} {
    variable limit_pct
    variable limit_s
    return [expr {max($limit_pct / 100.0 * abs($v), $limit_s)}]
}

# Returns a dict {item ITEM error E limit L ratio R pass 0|1} for the worst of ITEMS, each
# {ITEM TABLE_VALUE DIRECT_VALUE} (seconds): the item whose error over its limit is greatest
# (the first of equals). An empty list is an error: a gate with nothing to judge does not pass.
proc ::bicorner::cgate::worst {items} {
    if {![llength $items]} { error "constraints gate: no constraint table to judge" }
    set best {}
    foreach it $items {
        lassign $it name tv dv
        foreach v [list $tv $dv] {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                error "constraints gate: $name: \"$v\" is not a number"
            }
        }
        set e [expr {abs($tv - $dv)}]
        set l [limit $dv]
        set r [expr {$e / $l}]
        if {$best eq "" || $r > [dict get $best ratio]} {
            set best [dict create item $name table $tv direct $dv error $e limit $l ratio $r]
        }
    }
    # an error exactly at the limit passes; 1e-9 absorbs the rounding of the division
    dict set best pass [expr {[dict get $best ratio] <= 1.0 + 1e-9}]
    return $best
}

# Returns the gate's three coordinates on one table axis INDEX (named AXIS in messages): a
# quarter into the first cell, the centre of cell (n-2)/2 and three quarters into the last cell.
# They increase strictly, so none is an index point and no two coincide, even on 2 points.
proc ::bicorner::cgate::axis_points {index axis} {
    set n [llength $index]
    if {$n < 2} { error "constraints gate: $axis has $n point(s), the gate needs at least 2" }
    if {[catch {table::check_index $index $axis} m]} { error "constraints gate: [regsub {^table: } $m {}]" }
    set k [expr {($n - 2) / 2}]
    set a [lindex $index 0]
    set b [lindex $index 1]
    set y [lindex $index end-1]
    set z [lindex $index end]
    return [list [expr {$a + 0.25 * ($b - $a)}] \
        [expr {([lindex $index $k] + [lindex $index $k+1]) / 2.0}] \
        [expr {$y + 0.75 * ($z - $y)}]]
}

# Returns the gate's points {T C} of a table on IDX1 x IDX2 (related and constrained transition,
# the table's own units): the small-slew corner, the middle and the large-slew corner.
proc ::bicorner::cgate::points {idx1 idx2} {
    return [lmap t [axis_points $idx1 index_1] c [axis_points $idx2 index_2] {list $t $c}]
}

# Returns the value (seconds) of TABLE (liberty::table, library units) at (T, C) in library
# units, by the bilinear interpolation a timer uses; TS converts library time units to seconds.
proc ::bicorner::cgate::table_value {table t c ts} {
    return [expr {[table::lookup $table $t $c] * $ts}]
}

# Returns a dict {TABLE WORST} of each table's worst point, tables in the order of ROWS, each
# row {TABLE T C TABLE_VALUE DIRECT_VALUE} (values in seconds): WORST as `worst` gives it with
# the point's related and constrained transition added. No rows is an error.
proc ::bicorner::cgate::table_worsts {rows} {
    set groups {}
    foreach r $rows {
        lassign $r table t c tv dv
        dict lappend groups $table [list [list $table $t $c] $tv $dv]
    }
    if {![dict size $groups]} { error "constraints gate: no constraint table to judge" }
    set out {}
    dict for {table items} $groups {
        set w [worst $items]
        lassign [dict get $w item] - t c
        dict set w item $table
        dict set out $table [dict merge $w [dict create related $t constrained $c]]
    }
    return $out
}

# Returns the rows {KEY TREL TCON TABLE_VALUE DIRECT_VALUE} (seconds) of table TAB, named KEY, at
# its gate points PAIRS (library units): the direct bisections of its end PE come from RESULTS
# {{TREL TCON} {POL/END BCDICT}} (values in ps). A point without a direct value is an error.
proc ::bicorner::cgate::judge {key tab pairs results pe ts} {
    set rows {}
    foreach p $pairs {
        lassign $p t c
        set pair [list [expr {$t * $ts}] [expr {$c * $ts}]]
        set at "at related [bench::ps [lindex $pair 0]] ps, constrained [bench::ps [lindex $pair 1]] ps"
        if {![dict exists $results $pair $pe]} { error "constraints gate: $key $at: no direct bisection" }
        set l [dict get $results $pair $pe]
        if {[dict get $l status] ne "converged"} {
            error "constraints gate: $key $at: the direct bisection is [dict get $l status]"
        }
        lappend rows [list $key {*}$pair [table_value $tab $t $c $ts] [expr {[dict get $l value] * 1e-12}]]
    }
    return $rows
}

# Returns the constraint tables of a written cell group: a list of dicts {pin related timing_type
# table values}, VALUES the table as liberty::table gives it.
proc ::bicorner::cgate::tables {cellgroup} {
    set out {}
    foreach pin [liberty::find $cellgroup pin] {
        set pname [lindex $pin 2 0]
        foreach tg [liberty::find $pin timing] {
            set tt [liberty::attr $tg timing_type]
            if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $tt]} continue
            foreach table {rise_constraint fall_constraint} {
                foreach g [liberty::find $tg $table] {
                    lappend out [dict create pin $pname related [liberty::attr $tg related_pin] \
                        timing_type $tt table $table values [liberty::table $g]]
                }
            }
        }
    }
    return $out
}

# Returns {ARC POL/END}: the spec's constraint arc of a written table T (a dict of `tables`) and
# the bisection end that fills it. A table that no arc fills is an error.
proc ::bicorner::cgate::counterpart {ctx t} {
    lassign [bench::closing_edge [dict get $ctx cell]] rpin redge
    set w [bench::edge_word $redge]
    set name [dict get $ctx cell name]
    foreach arc [dict get $ctx spec cells $name arcs] {
        if {[dict get $arc kind] ni {setup_hold recovery_removal}} continue
        if {[dict get $arc pin] ne [dict get $t pin] || [dict get $arc related] ne [dict get $t related]} continue
        foreach {ttype table pol end} [bench::table_map $ctx $arc] {
            if {"${ttype}_$w" eq [dict get $t timing_type] && $table eq [dict get $t table]} {
                return [list $arc $pol/$end]
            }
        }
    }
    error "constraints gate: $name/[dict get $t pin]/[dict get $t timing_type]/[dict get $t table] has no direct counterpart in the spec"
}

# Returns {RESULTS N}: the direct bisections of constraint ARC at WANTS {{TREL TCON} {POL/END ...}}
# (seconds), RESULTS {{TREL TCON} {POL/END BCDICT}} with the larger end over side states and N the
# transients. Brackets are cold and the reference delay of each point is measured first, as the
# production's first pass does; sessions run in RUNDIR.* with the cache under CACHE.
proc ::bicorner::cgate::direct {ctx arc wants rundir cache} {
    set name [dict get $ctx cell name]
    set id [dict get $arc id]
    lassign [cellsim::reference_delays $ctx $arc [dict keys $wants] $rundir/$id.ref $cache \
        "$name $id gate reference delays"] refs n

    lassign [bisect $ctx $arc $wants $refs 1 $rundir/$id g $cache] results m
    incr n $m

    # an end that does not bracket, or whose reference still moves past 0.5% at 1.5 x relaxed,
    # runs once more at twice the relaxed skew, as in production: a pulse of full-swing ramps may
    # not fit at the relaxed skew when ts + th must exceed the ramp
    set wide {}
    dict for {p ends} $results {
        dict for {pe l} $ends {
            if {[dict get $l status] in {unbracketed unflat}} { dict lappend wide $p $pe }
        }
    }
    if {[dict size $wide]} {
        lassign [bisect $ctx $arc $wide $refs 2 $rundir/$id.wide w $cache] again m
        incr n $m
        dict for {p ends} $again {
            dict for {pe l} $ends { dict set results $p $pe $l }
        }
    }
    return [list $results $n]
}

# Returns {RESULTS N} as `direct` gives them for the ends WANTS {{TREL TCON} {POL/END ...}}, with
# the reference delays REFS {{TREL TCON} SECONDS} and RSCALE times the relaxed skew; about eight
# ends a session, status ids ARC/POL/LABEL.K/END with K the point's place in WANTS.
proc ::bicorner::cgate::bisect {ctx arc wants refs rscale rundir label cache} {
    set name [dict get $ctx cell name]
    set id [dict get $arc id]
    set levels [bench::constraint_levels $ctx $arc]
    set sfx [bench::state_suffixes $ctx $arc]
    set blocks {}
    set k 0
    dict for {p want} $wants {
        lassign $p trel tcon
        set ref [dict get $refs $p]
        set R [expr {$rscale * [bench::relaxed $ctx $trel $tcon $ref]}]
        set ids {}
        foreach pe $want {
            lassign [split $pe /] pol end
            foreach x $sfx { lappend ids $id/$pol/$label.$k/$end$x }
        }
        lappend blocks [list [bench::constraint_pair $ctx $arc $label $k $trel $tcon $R 0 -want $want -ref $ref] $ids]
        incr k
    }
    set res [cellsim::by_arc [cellsim::session_chunks $ctx $rundir $cache "$name $id gate" $levels \
        [cellsim::pack_blocks $blocks 8]]]

    # transients: each bisection's trials, and the two reference trials of each polarity
    set n 0
    dict for {key l} $res {
        if {[dict exists $l count]} { incr n [dict get $l count] }
        if {[regexp {/ref(\.s\d+)?$} $key]} { incr n 2 }
    }
    # several side states: the larger end, as the written table holds
    set out {}
    set k 0
    dict for {p want} $wants {
        foreach pe $want {
            lassign [split $pe /] pol end
            dict set out $p $pe [cellsim::larger_end [lmap x $sfx {dict get $res $id/$pol/$label.$k/$end$x}]]
        }
        incr k
    }
    return [list $out $n]
}

# Returns the report lines of the gate on library LIBPATH and raises an error holding them when
# it is missed. The direct bisections use the kit's own cell netlist file; the report is written
# to OUTDIR/report.txt, and an earlier one is removed first so that a failed run leaves none.
proc ::bicorner::cgate::run {spec kit libpath outdir} {
    set report [file join $outdir report.txt]
    file delete $report
    if {![file isfile $libpath]} { error "constraints gate: $libpath does not exist" }
    set lib [liberty::read_file $libpath]
    set ts [dict get $kit header time_scale]
    set libname [dict get $spec library]
    set kitnet [file join [dict get $spec kit_root] libs.ref $libname spice $libname.spice]
    set cache [file join $::bicorner::root build cache]
    set start [clock milliseconds]
    set transients 0
    set rows {}
    foreach cg [liberty::find $lib cell] {
        set name [lindex $cg 2 0]
        if {![dict exists $spec cells $name]} { error "constraints gate: $libpath holds $name, which the spec does not name" }
        set ctx [cellsim::with_options [cellsim::context $spec $kit $name $kitnet] constraint]

        # each table's points, gathered per arc (tables of one arc often share their points)
        set judged {}
        set arcs {}
        set wants {}
        foreach t [tables $cg] {
            set key $name/[dict get $t pin]/[dict get $t timing_type]/[dict get $t table]
            lassign [counterpart $ctx $t] arc pe
            set id [dict get $arc id]
            set tab [dict get $t values]
            if {[catch {points [dict get $tab index_1] [dict get $tab index_2]} pairs]} {
                error [regsub {^constraints gate: } $pairs "constraints gate: $key: "]
            }
            dict set arcs $id $arc
            foreach p $pairs {
                lassign $p t1 t2
                set pair [list [expr {$t1 * $ts}] [expr {$t2 * $ts}]]
                set ends {}
                if {[dict exists $wants $id $pair]} { set ends [dict get $wants $id $pair] }
                if {$pe ni $ends} { dict set wants $id $pair [linsert $ends end $pe] }
            }
            lappend judged [list $key $id $pe $tab $pairs]
        }

        set direct {}
        dict for {id w} $wants {
            lassign [direct $ctx [dict get $arcs $id] $w [file join $outdir $name] $cache] res n
            dict set direct $id $res
            incr transients $n
        }
        foreach j $judged {
            lassign $j key id pe tab pairs
            lappend rows {*}[judge $key $tab $pairs [dict get $direct $id] $pe $ts]
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # one line a table at its worst point, then the worst of all
    set worsts [table_worsts $rows]
    set w [worst [lmap {key d} $worsts {list $key [dict get $d table] [dict get $d direct]}]]
    set lines [list "constraints gate: $libpath, three off-grid points a table; limit 5% or 2 ps"]
    dict for {key d} $worsts {
        lappend lines [format "%-58s at %8.2f, %8.2f ps  table %9.2f ps  direct %9.2f ps  error %6.2f ps  limit %5.2f ps" \
            $key [expr {[dict get $d related] * 1e12}] [expr {[dict get $d constrained] * 1e12}] \
            [expr {[dict get $d table] * 1e12}] [expr {[dict get $d direct] * 1e12}] \
            [expr {[dict get $d error] * 1e12}] [expr {[dict get $d limit] * 1e12}]]
    }
    lappend lines [format "direct bisections: %d table points, %d transients, %.1f s" [llength $rows] $transients $seconds]
    set d [dict get $worsts [dict get $w item]]
    lappend lines [format "worst: %s at related %.2f ps, constrained %.2f ps, error %.2f ps of %.2f ps allowed: %s" \
        [dict get $w item] [expr {[dict get $d related] * 1e12}] [expr {[dict get $d constrained] * 1e12}] \
        [expr {[dict get $w error] * 1e12}] [expr {[dict get $w limit] * 1e12}] [expr {[dict get $w pass] ? "pass" : "MISSED"}]]
    file mkdir $outdir
    set f [open $report w]
    puts $f [join $lines \n]
    close $f
    if {![dict get $w pass]} { error [join $lines \n] }
    return $lines
}
