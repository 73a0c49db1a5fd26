# The sim step runs a cell's sessions for one part (constraint, delay, pulse or cap) at one
# environment and writes the measured tables to build/SPEC/sim/ENV/CELL.PART.json. A failed
# measurement is never given a value. Its entry carries its status, and `write` leaves out every
# table with an entry short of a value.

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
    # outputs carry the smallest load of the cell's delay tables, and a cell without any carries
    # 0.5 fF, the smallest table load of sky130_fd_sc_hd
    variable fallback_load 0.5e-15
    variable table2 {object index_1 {list number} index_2 {list number} values {list {list number}}
        status {list {list string}}}
    variable table1 {object index_1 {list number} values {list number} status {list string}}
}

# a cell's context at an environment: kit header and cell, spec, supply, temperature, the model
# header at process point X and the netlist the benches include
proc ::bicorner::cellsim::context {spec kit cellname netlist {x {}}} {
    variable options
    variable fallback_load
    set header [dict get $kit header]
    set oc [dict get $header default_operating_conditions]
    set cond [dict get $header operating_conditions $oc]
    set cell [dict get $kit cells $cellname]
    set cmin $fallback_load
    if {[dict size [dict get $cell delay_index]]} {
        set cmin [lindex [dict get [lindex [dict values [dict get $cell delay_index]] 0] index_2] 0]
    }
    return [dict create header $header cell $cell spec $spec \
        vdd [expr {double([dict get $cond voltage])}] temp [expr {double([dict get $cond temperature])}] \
        models [deck::model_header [dict get $spec kit_root] $x] netlist $netlist \
        options [dict get $options constraint options] tstep [dict get $options constraint tstep] \
        tstep_delay [dict get $options delay tstep] cmin $cmin]
}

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

# the BC lines of one session, in which every id of IDS must print a status line
proc ::bicorner::cellsim::session {ctx rundir cache title levels control ids} {
    set cell [dict get $ctx cell]
    set text [bench::deck $ctx $title [bench::sources $ctx $levels {}] \
        [bench::loads $ctx [dict get $ctx cmin]] $control]
    set r [session::run $text $rundir -arcs $ids -cache $cache]
    return [dict get $r lines]
}

# sessions a step runs at once: $BICORNER_JOBS, else 1
proc ::bicorner::cellsim::jobs {} {
    if {[info exists ::env(BICORNER_JOBS)] && $::env(BICORNER_JOBS) ne ""} {
        if {![string is integer -strict $::env(BICORNER_JOBS)] || $::env(BICORNER_JOBS) < 1} {
            error "BICORNER_JOBS must be a positive integer, not \"$::env(BICORNER_JOBS)\""
        }
        return $::env(BICORNER_JOBS)
    }
    return 1
}

# the BC lines of one session a chunk {CONTROL IDS}, [jobs] at once, in RUNDIR.0, RUNDIR.1, ...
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
    foreach r [session::run_many [jobs] $all] { lappend lines {*}[dict get $r lines] }
    return $lines
}

# Chunks {CONTROL IDS} of BLOCKS {CONTROL_BLOCK IDS}, in order. A chunk is closed once it holds
# SIZE status ids or more, so that its deck, and its cache key, do not depend on how many
# sessions run at once.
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

# The size is fixed rather than the job count, so that a session's deck, and its cache key, do
# not depend on how many run at once.
proc ::bicorner::cellsim::split_list {list size} {
    if {![string is integer -strict $size] || $size < 1} { error "chunk size must be a positive integer, not \"$size\"" }
    set out {}
    for {set i 0} {$i < [llength $list]} {incr i $size} {
        lappend out [lrange $list $i [expr {$i + $size - 1}]]
    }
    return $out
}

# {ARC_ID BCDICT} of a session's status lines
proc ::bicorner::cellsim::by_arc {lines} {
    set out {}
    foreach l $lines {
        if {[dict exists $l arc]} { dict set out [dict get $l arc] $l }
    }
    return $out
}

proc ::bicorner::cellsim::part_schema {part} {
    variable table2
    variable table1
    set ends {object status string value number count number}
    switch -- $part {
        constraint {
            return [list object cell string part string transients number converged_ends number \
                arcs [list list [list object id string kind string pin string related_pin string \
                    tables [list dict [list dict [concat $table2 {relaxed {list {list number}} added {list number}
                        centres {list {list auto}}}]]]]] \
                contours [list list [list object id string polarity string pair {list number} relaxed number \
                    start auto setup $ends hold $ends points {list {object th number ts number status string count number}}]]]
        }
        pulse {
            return [list object cell string part string transients number \
                arcs [list list [list object id string pin string tables [list dict $table1]]]]
        }
        delay {
            return [list object cell string part string transients number \
                arcs [list list [list object id string from string to string kind string timing_type string \
                    side {dict number} side_delays {list number} added number miss string \
                    tables [list dict [list object index_1 {list number} index_2 {list number} values {list {list number}}]] \
                    between {object ratio number quantity string interpolated number simulated number}]]]
        }
        cap {
            return {object cell string part string transients number
                pins {dict {object rise_capacitance number fall_capacitance number transition number}}}
        }
    }
    error "unknown part $part"
}

proc ::bicorner::cellsim::step_sim {spec env cell part args} {
    set b [steps::build_dir $spec]
    set netlist [file join $b netlists $cell.spice]
    if {![file isfile $netlist]} { error "$netlist: the netlist is missing (run `bicorner netlist` first)" }
    set ctx [cellsim::context $spec [steps::kit $spec $env] $cell $netlist]
    set rundir [file join $b run $env $cell $part]
    set cache [steps::cache_dir]

    set t0 [clock milliseconds]
    if {[llength $args]} {
        # a narrow build: only the named constraint arcs (a planted fault's build uses it)
        if {$part ne "constraint"} { error "arcs can be named for the constraint part only, not for $part" }
        foreach a $args {
            if {$a ni [lmap x [dict get $spec cells $cell arcs] {dict get $x id}]} { error "$cell $a: no such arc" }
        }
        set r [constraint::constraint_part $ctx $rundir $cache $args]
    } else {
        set procs {constraint constraint::constraint_part pulse pulse::pulse_part delay delay::delay_part cap cap::cap_part}
        if {![dict exists $procs $part]} { error "unknown part $part (expected [join [dict keys $procs] {, }])" }
        set r [[dict get $procs $part] $ctx $rundir $cache]
    }
    dict set r seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set r cpu_seconds [steps::cpu_seconds]

    set schema [part_schema $part]
    lappend schema seconds number cpu_seconds number
    return [jsonio::write_file [file join $b sim $env $cell.$part.json] $r $schema]
}

# grid points {T C}, row by row
proc ::bicorner::cellsim::grid_points {idx1 idx2} {
    set out {}
    foreach t $idx1 { foreach c $idx2 { lappend out [list $t $c] } }
    return $out
}

# the midpoint {T C} of every grid cell
proc ::bicorner::cellsim::centres {idx1 idx2} {
    set out {}
    foreach a [lrange $idx1 0 end-1] b [lrange $idx1 1 end] {
        foreach c [lrange $idx2 0 end-1] d [lrange $idx2 1 end] {
            lappend out [list [expr {($a + $b) / 2.0}] [expr {($c + $d) / 2.0}]]
        }
    }
    return $out
}
