# The constraints gate. Every constraint table of a written library is interpolated at three
# off-grid points of its own index (a quarter into its first cell, the centre of a middle cell,
# three quarters into its last cell) and compared with a direct bisection there on the kit's own
# netlist. A table's worst point must lie within 5% or 2 ps, whichever is larger.

namespace eval ::bicorner::constraints_gate {
    namespace path ::bicorner
    variable limit_pct 5.0
    variable limit_s 2e-12
}

proc ::bicorner::constraints_gate::limit {v} {
    variable limit_pct
    variable limit_s
    return [expr {max($limit_pct / 100.0 * abs($v), $limit_s)}]
}

# ITEMS {ITEM TABLE_VALUE DIRECT_VALUE} in seconds; the worst is the greatest error over its
# limit, the first of equals. No item is an error, since a gate with nothing to judge must not pass.
proc ::bicorner::constraints_gate::worst {items} {
    if {![llength $items]} { error "no constraint table to judge" }
    set best {}
    foreach it $items {
        lassign $it name tv dv
        foreach v [list $tv $dv] { util::number $v $name }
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

# A quarter into the first cell, the centre of cell (n-2)/2 and three quarters into the last.
# They increase strictly, so none is an index point and no two coincide, even on 2 points.
proc ::bicorner::constraints_gate::axis_points {index axis} {
    set n [llength $index]
    if {$n < 2} { error "$axis has $n point(s), the gate needs at least 2" }
    table::check_index $index $axis
    set k [expr {($n - 2) / 2}]
    set a [lindex $index 0]
    set b [lindex $index 1]
    set y [lindex $index end-1]
    set z [lindex $index end]
    return [list [expr {$a + 0.25 * ($b - $a)}] \
        [expr {([lindex $index $k] + [lindex $index $k+1]) / 2.0}] \
        [expr {$y + 0.75 * ($z - $y)}]]
}

# {T C} in the table's units: the small-slew corner, the middle and the large-slew corner
proc ::bicorner::constraints_gate::points {idx1 idx2} {
    return [lmap t [axis_points $idx1 index_1] c [axis_points $idx2 index_2] {list $t $c}]
}

# bilinear as a timer reads it; TS converts the library's time unit to seconds
proc ::bicorner::constraints_gate::table_value {table t c ts} {
    return [expr {[table::lookup $table $t $c] * $ts}]
}

# ROWS {TABLE T C TABLE_VALUE DIRECT_VALUE} in seconds; dict TABLE WORST in the order of the
# rows, WORST as `worst` gives it with the point's related and constrained transition added
proc ::bicorner::constraints_gate::table_worsts {rows} {
    set groups {}
    foreach r $rows {
        lassign $r table t c tv dv
        dict lappend groups $table [list [list $table $t $c] $tv $dv]
    }
    if {![dict size $groups]} { error "no constraint table to judge" }
    set out {}
    dict for {table items} $groups {
        set w [worst $items]
        lassign [dict get $w item] - t c
        dict set w item $table
        dict set out $table [dict merge $w [dict create related $t constrained $c]]
    }
    return $out
}

# rows {KEY TREL TCON TABLE_VALUE DIRECT_VALUE} in seconds at the points PAIRS (library units),
# the direct values of end PE from RESULTS {{TREL TCON} {POL/END BCDICT}} in ps
proc ::bicorner::constraints_gate::judge {key tab pairs results pe ts} {
    set rows {}
    foreach p $pairs {
        lassign $p t c
        set pair [list [expr {$t * $ts}] [expr {$c * $ts}]]
        set at "at related [bench::ps [lindex $pair 0]] ps, constrained [bench::ps [lindex $pair 1]] ps"
        if {![dict exists $results $pair $pe]} { error "$key $at: no direct bisection" }
        set l [dict get $results $pair $pe]
        if {[dict get $l status] ne "converged"} {
            error "$key $at: the direct bisection is [dict get $l status]"
        }
        lappend rows [list $key {*}$pair [table_value $tab $t $c $ts] [expr {[dict get $l value] * 1e-12}]]
    }
    return $rows
}

# dicts {pin related timing_type table values}, VALUES as liberty::table gives it
proc ::bicorner::constraints_gate::tables {cellgroup} {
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

# {ARC POL/END}: the spec's arc and the bisection end that fill the written table T
proc ::bicorner::constraints_gate::counterpart {ctx t} {
    lassign [bench::closing_edge [dict get $ctx cell]] rpin redge
    set w [bench::edge_word $redge]
    set name [dict get $ctx cell name]
    foreach arc [dict get $ctx spec cells $name arcs] {
        if {[dict get $arc kind] ni {setup_hold recovery_removal}} continue
        if {[dict get $arc pin] ne [dict get $t pin] || [dict get $arc related] ne [dict get $t related]} continue
        foreach {ttype table pol end} [constraint::table_map $ctx $arc] {
            if {"${ttype}_$w" eq [dict get $t timing_type] && $table eq [dict get $t table]} {
                return [list $arc $pol/$end]
            }
        }
    }
    error "$name/[dict get $t pin]/[dict get $t timing_type]/[dict get $t table] has no direct counterpart in the spec"
}

# WANTS {{TREL TCON} {POL/END ...}} in seconds. Gives {RESULTS N}, RESULTS {{TREL TCON}
# {POL/END BCDICT}} with the larger end over side states and N the transients. As in the
# production's first pass, brackets are cold and each point's reference delay is measured first.
proc ::bicorner::constraints_gate::direct {ctx arc wants rundir cache} {
    set name [dict get $ctx cell name]
    set id [dict get $arc id]
    lassign [constraint::reference_delays $ctx $arc [dict keys $wants] $rundir/$id.ref $cache \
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

# REFS {{TREL TCON} SECONDS}, and RSCALE times the relaxed skew. About eight ends go in a
# session, with status ids ARC/POL/LABEL.K/END where K is the point's place in WANTS.
proc ::bicorner::constraints_gate::bisect {ctx arc wants refs rscale rundir label cache} {
    set name [dict get $ctx cell name]
    set id [dict get $arc id]
    set levels [constraint::constraint_levels $ctx $arc]
    set sfx [bench::state_suffixes $ctx $arc]
    set blocks {}
    set k 0
    dict for {p want} $wants {
        lassign $p trel tcon
        set ref [dict get $refs $p]
        set R [expr {$rscale * [constraint::relaxed $ctx $trel $tcon $ref]}]
        set ids {}
        foreach pe $want {
            lassign [split $pe /] pol end
            foreach x $sfx { lappend ids $id/$pol/$label.$k/$end$x }
        }
        lappend blocks [list [constraint::constraint_pair $ctx $arc $label $k $trel $tcon $R 0 -want $want -ref $ref] $ids]
        incr k
    }
    set res [cellsim::by_arc [cellsim::session_chunks $ctx $rundir $cache "$name $id gate" $levels \
        [cellsim::pack_blocks $blocks 8]]]

    # transients, counting two reference trials a polarity
    set n 0
    set per [constraint::trial_transients $arc]
    dict for {key l} $res {
        if {[dict exists $l count]} { incr n [expr {$per * [dict get $l count]}] }
        if {[regexp {/ref(\.s\d+)?$} $key]} { incr n [expr {2 * $per}] }
    }

    # the larger end over side states, as the written table holds
    set out {}
    set k 0
    dict for {p want} $wants {
        foreach pe $want {
            lassign [split $pe /] pol end
            dict set out $p $pe [constraint::larger_end [lmap x $sfx {dict get $res $id/$pol/$label.$k/$end$x}]]
        }
        incr k
    }
    return [list $out $n]
}

# An earlier report is removed first, so that a failed run leaves none. A missed gate raises the
# report's lines as its error.
proc ::bicorner::constraints_gate::run {spec kit libpath outdir} {
    set report [file join $outdir report.txt]
    file delete $report
    if {![file isfile $libpath]} { error "$libpath: does not exist" }
    set lib [liberty::read_file $libpath]
    set ts [dict get $kit header time_scale]
    set libname [dict get $spec library]
    set kitnet [file join [dict get $spec kit_root] libs.ref $libname spice $libname.spice]
    set cache [steps::cache_dir]
    set start [clock milliseconds]
    set transients 0
    set rows {}
    foreach cg [liberty::find $lib cell] {
        set name [lindex $cg 2 0]
        if {![dict exists $spec cells $name]} { error "$libpath: the spec does not name cell $name" }
        set ctx [cellsim::with_options [cellsim::context $spec $kit $name $kitnet] constraint]

        # points per arc, since the tables of one arc often share them
        set judged {}
        set arcs {}
        set wants {}
        foreach t [tables $cg] {
            set key $name/[dict get $t pin]/[dict get $t timing_type]/[dict get $t table]
            lassign [counterpart $ctx $t] arc pe
            set id [dict get $arc id]
            set tab [dict get $t values]
            if {[catch {points [dict get $tab index_1] [dict get $tab index_2]} pairs]} {
                error "$key: $pairs"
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

    # report lines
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
    util::write_file $report [join $lines \n]\n
    if {![dict get $w pass]} { error [join $lines \n] }
    return $lines
}

proc ::bicorner::constraints_gate::step_gate_constraints {spec env} {
    set b [steps::build_dir $spec]
    return [constraints_gate::run $spec [steps::kit $spec $env] [file join $b lib $env.lib] [file join $b gates constraints $env]]
}
