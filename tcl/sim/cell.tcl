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
    # tasks that run_tasks has started and not yet finished
    variable tasks_running 0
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
    set lines {}
    foreach r [run_sessions [chunk_sessions $ctx $rundir $cache $title $levels $chunks]] {
        lappend lines {*}[dict get $r lines]
    }
    return $lines
}

# the sessions {DECKTEXT RUNDIR ARGS...} of session_chunks, not yet run
proc ::bicorner::cellsim::chunk_sessions {ctx rundir cache title levels chunks} {
    set all {}
    set k 0
    foreach c $chunks {
        lassign $c control ids
        set text [bench::deck $ctx "$title ([expr {$k + 1}] of [llength $chunks])" \
            [bench::sources $ctx $levels {}] [bench::loads $ctx [dict get $ctx cmin]] $control]
        lappend all [list $text $rundir.$k -arcs $ids -cache $cache]
        incr k
    }
    return $all
}

# Results of SESSIONS ({DECKTEXT RUNDIR ARGS...} each), in order. Inside a task of run_tasks they
# wait in its pool beside the other tasks' sessions, else [jobs] of them run at once.
proc ::bicorner::cellsim::run_sessions {sessions} {
    if {![llength $sessions]} { return {} }
    if {![in_task]} { return [session::run_many [jobs] $sessions] }
    return [yield [list sessions $sessions]]
}

# Results of TASKS (command prefixes), in order. Inside a task of run_tasks they become its own
# tasks and it waits for them, else they run one after the other.
proc ::bicorner::cellsim::spawn {tasks} {
    if {![llength $tasks]} { return {} }
    if {![in_task]} { return [lmap t $tasks {uplevel #0 $t}] }
    return [yield [list tasks $tasks]]
}

proc ::bicorner::cellsim::in_task {} {
    return [string match ::bicorner::cellsim::task.* [info coroutine]]
}

# Runs TASKS, command prefixes, as coroutines that share [jobs] ngspice sessions at once, and
# returns their results in order. A task that runs sessions or tasks of its own waits for all of
# them while the others go on, and gets their results in its own order, so that what it does
# next never depends on how the tasks interleave. A session asked for in a run folder where the
# same deck is queued or running already is run once, and every task that asked gets its result.
# The first error is raised once every running session has ended, and no session is started
# after it.
proc ::bicorner::cellsim::run_tasks {tasks} {
    variable tasks_running
    if {$tasks_running} { error "run_tasks is already running; a task spawns its own tasks instead" }
    set jobs [jobs]
    # waits: task name -> {parent PARENT slot K kind sessions|tasks count N got {I RESULT}}
    # folders: run folder -> deck text of its queued or running session
    # shared: run folder -> {{TASK I} ...} the other tasks waiting for that session
    set state [dict create queue {} running {} waits {} top {} error {} options {} serial 0 \
        folders {} shared {}]
    set tasks_running 1
    try {
        set k 0
        foreach t $tasks {
            set state [task_start $state $t {} $k]
            incr k
        }
        while {[llength [dict get $state queue]] || [dict size [dict get $state running]]} {
            # start sessions while a job is free
            while {[dict get $state error] eq "" && [llength [dict get $state queue]] &&
                    [dict size [dict get $state running]] < $jobs} {
                set queue [lassign [dict get $state queue] item]
                dict set state queue $queue
                lassign $item name i s
                if {[catch {session::start {*}$s} job opts]} {
                    set state [task_error $state $job $opts]
                    continue
                }
                dict incr state serial
                dict set state running [dict get $state serial] [list $name $i $job [session_folder $s]]
            }
            if {[dict get $state error] ne ""} { dict set state queue {} }

            # collect ended sessions, and resume a task once all of its own have ended
            set done 0
            dict for {id r} [dict get $state running] {
                lassign $r name i job folder
                if {![session::ended $job]} continue
                dict unset state running $id
                set done 1
                set others {}
                if {[dict exists $state shared $folder]} { set others [dict get $state shared $folder] }
                dict unset state folders $folder
                dict unset state shared $folder
                if {[catch {session::finish $job} out opts]} {
                    set state [task_error $state $out $opts]
                    continue
                }
                foreach waiter [concat [list [list $name $i]] $others] {
                    set state [task_result $state {*}$waiter $out]
                }
            }
            if {!$done && [dict size [dict get $state running]]} { after 50 }
        }
        if {[dict get $state error] ne ""} {
            return -options [dict get $state options] [dict get $state error]
        }
        return [lmap k [util::range [llength $tasks]] {dict get $state top $k}]
    } finally {
        foreach c [info commands ::bicorner::cellsim::task.*] { rename $c {} }
        set tasks_running 0
    }
}

# STATE with task CMD started as a coroutine, the result's slot K of task PARENT ({} at the top)
proc ::bicorner::cellsim::task_start {state cmd parent k} {
    if {[dict get $state error] ne ""} { return $state }
    dict incr state serial
    set name ::bicorner::cellsim::task.[dict get $state serial]
    if {[catch {coroutine $name {*}$cmd} v opts]} { return [task_error $state $v $opts] }
    return [task_yielded $state $name $parent $k $v]
}

# STATE after task NAME (slot K of PARENT) yielded V, or returned it when it has ended
proc ::bicorner::cellsim::task_yielded {state name parent k v} {
    if {![llength [info commands $name]]} {
        # ended: its result goes to the parent
        if {$parent eq ""} {
            dict set state top $k $v
            return $state
        }
        return [task_result $state $parent $k $v]
    }
    lassign $v kind items
    dict set state waits $name [dict create parent $parent slot $k count [llength $items] got {}]
    set i 0
    foreach item $items {
        if {$kind eq "sessions"} {
            set folder [session_folder $item]
            if {![dict exists $state folders $folder]} {
                dict set state folders $folder [lindex $item 0]
                dict lappend state queue [list $name $i $item]
            } elseif {[dict get $state folders $folder] eq [lindex $item 0]} {
                set others {}
                if {[dict exists $state shared $folder]} { set others [dict get $state shared $folder] }
                dict set state shared $folder [linsert $others end [list $name $i]]
            } else {
                catch {error "$folder: two different sessions were asked for in one run folder"} m o
                return [task_error $state $m $o]
            }
        } else {
            set state [task_start $state $item $name $i]
        }
        incr i
    }
    return $state
}

# STATE with result V of item I of the sessions or tasks that task NAME waits for, resuming it
# when it was the last
proc ::bicorner::cellsim::task_result {state name i v} {
    if {[dict get $state error] ne "" || ![dict exists $state waits $name]} { return $state }
    dict set state waits $name got $i $v
    set w [dict get $state waits $name]
    if {[dict size [dict get $w got]] < [dict get $w count]} { return $state }
    dict unset state waits $name
    set got [dict get $w got]
    set all [lmap j [util::range [dict get $w count]] {dict get $got $j}]
    if {[catch {$name $all} v opts]} { return [task_error $state $v $opts] }
    return [task_yielded $state $name [dict get $w parent] [dict get $w slot] $v]
}

# the run folder of session S ({DECKTEXT RUNDIR ARGS...}), as one path names it
proc ::bicorner::cellsim::session_folder {s} {
    return [file normalize [lindex $s 1]]
}

proc ::bicorner::cellsim::task_error {state message options} {
    if {[dict get $state error] eq ""} {
        dict set state error $message
        dict set state options $options
    }
    return $state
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
                arcs [list list [list object id string pin string tables [list dict [concat $table1 {added number
                    centres {list {list auto}}}]]]]]
        }
        delay {
            return [list object cell string part string transients number \
                arcs [list list [list object id string from string to string kind string timing_type string \
                    states {list {dict number}} added number miss string \
                    tables [list dict [list object index_1 {list number} index_2 {list number} values {list {list number}} \
                        state {list {list number}}]] \
                    between {object ratio number quantity string interpolated number simulated number bend number}]]]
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
