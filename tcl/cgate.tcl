# cgate.tcl: the constraints gate (architecture section 8). Each constraint table of a written
# library, interpolated at the spec's off-grid slew pair (gate_slews_ns), against a direct
# bisection there on the kit's own netlist; the worst error must be at most 5% or 2 ps, whichever
# is larger. The gate fails the build when missed; it never stands on the pending list.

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

# Returns the items {ITEM TABLE_VALUE DIRECT_VALUE} of one cell: each constraint table of the
# written cell group CELLGROUP, looked up at the gate's slew pair, against the direct bisections
# DIRECT {PIN/TIMING_TYPE/TABLE {status value}}. A direct bisection that gave no value, or a
# written table with no direct counterpart, is an error naming it.
proc ::bicorner::cgate::items {cellname cellgroup direct trel tcon ts} {
    set out {}
    foreach pin [liberty::find $cellgroup pin] {
        set pname [lindex $pin 2 0]
        foreach tg [liberty::find $pin timing] {
            set tt [liberty::attr $tg timing_type]
            if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $tt]} continue
            foreach table {rise_constraint fall_constraint} {
                set g [liberty::find $tg $table]
                if {![llength $g]} continue
                set key $pname/$tt/$table
                if {![dict exists $direct $key]} { error "constraints gate: $cellname $key has no direct bisection" }
                set d [dict get $direct $key]
                if {[dict get $d status] ne "converged"} {
                    error "constraints gate: $cellname $key: the direct bisection is [dict get $d status]"
                }
                set t [liberty::table [lindex $g 0]]
                set tv [expr {[table::lookup $t [expr {$trel / $ts}] [expr {$tcon / $ts}]] * $ts}]
                lappend out [list "$cellname/$key" $tv [dict get $d value]]
            }
        }
    }
    return $out
}

# Returns the direct bisections {PIN/TIMING_TYPE/TABLE {status value}} of a cell's constraint arcs
# at one slew pair, run on NETLIST (the kit's own) in sessions under RUNDIR.
proc ::bicorner::cgate::direct {ctx trel tcon rundir cache} {
    set ctx [cellsim::with_options $ctx constraint]
    set cell [dict get $ctx cell]
    set name [dict get $cell name]
    lassign [bench::closing_edge $cell] rpin redge
    set w [bench::edge_word $redge]
    set out {}
    foreach arc [dict get $ctx spec cells $name arcs] {
        set kind [dict get $arc kind]
        if {$kind ni {setup_hold recovery_removal}} continue
        set id [dict get $arc id]
        set levels [bench::constraint_levels $ctx $arc]
        set sfx [bench::state_suffixes $ctx $arc]
        set R0 [bench::relaxed $ctx $trel $tcon 2e-9]
        set ids {}
        foreach pol [bench::polarities $ctx $arc] { foreach x $sfx { lappend ids $id/$pol/g.g/ref0$x } }
        set r0 [cellsim::by_arc [cellsim::session $ctx $rundir/$id.ref $cache "$name $id gate reference" $levels \
            [list [bench::constraint_pair $ctx $arc g g $trel $tcon $R0 0 refs]] $ids]]
        set ref 0
        foreach i $ids { set ref [expr {max($ref, [dict get $r0 $i value])}] }
        if {$ref <= 0} { set ref 2e-9 }
        set R [bench::relaxed $ctx $trel $tcon $ref]
        set ids {}
        foreach pol [bench::polarities $ctx $arc] {
            foreach e [bench::ends $arc] { foreach x $sfx { lappend ids $id/$pol/g.g/$e$x } }
        }
        set res [cellsim::by_arc [cellsim::session $ctx $rundir/$id $cache "$name $id gate" $levels \
            [list [bench::constraint_pair $ctx $arc g g $trel $tcon $R 0]] $ids]]
        foreach {ttype table pol end} [bench::table_map $ctx $arc] {
            # several side states: the larger end, as the written table holds
            set l [cellsim::larger_end [lmap x $sfx {dict get $res $id/$pol/g.g/$end$x}]]
            dict set out [dict get $arc pin]/${ttype}_$w/$table [dict create status [dict get $l status] \
                value [expr {[dict get $l value] * 1e-12}]]
        }
    }
    return $out
}

# Returns the report lines of the gate on library LIBPATH of environment ENV and raises an error
# when it is missed. The direct bisections use the kit's own cell netlist file.
proc ::bicorner::cgate::run {spec kit libpath outdir} {
    set lib [liberty::read_file $libpath]
    set ts [dict get $kit header time_scale]
    set trel [dict get $spec gate_slews related]
    set tcon [dict get $spec gate_slews constrained]
    set libname [dict get $spec library]
    set kitnet [file join [dict get $spec kit_root] libs.ref $libname spice $libname.spice]
    set items {}
    foreach cg [liberty::find $lib cell] {
        set name [lindex $cg 2 0]
        if {![dict exists $spec cells $name]} { error "constraints gate: $libpath holds $name, which the spec does not name" }
        set ctx [cellsim::context $spec $kit $name $kitnet]
        set d [direct $ctx $trel $tcon [file join $outdir $name] [file join $::bicorner::root build cache]]
        lappend items {*}[items $name $cg $d $trel $tcon $ts]
    }
    set w [worst $items]
    set lines [list "constraints gate: $libpath at related [bench::ps $trel] ps, constrained [bench::ps $tcon] ps; limit 5% or 2 ps"]
    foreach it $items {
        lassign $it n tv dv
        lappend lines [format "%-60s table %9.2f ps  direct %9.2f ps  error %6.2f ps  limit %5.2f ps" \
            $n [expr {$tv * 1e12}] [expr {$dv * 1e12}] [expr {abs($tv - $dv) * 1e12}] [expr {[limit $dv] * 1e12}]]
    }
    lappend lines [format "worst: %s, error %.2f ps of %.2f ps allowed: %s" [dict get $w item] \
        [expr {[dict get $w error] * 1e12}] [expr {[dict get $w limit] * 1e12}] [expr {[dict get $w pass] ? "pass" : "MISSED"}]]
    file mkdir $outdir
    set f [open [file join $outdir report.txt] w]
    puts $f [join $lines \n]
    close $f
    if {![dict get $w pass]} { error [join $lines \n] }
    return $lines
}
