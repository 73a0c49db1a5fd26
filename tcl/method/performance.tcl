# The method's performances are the setup and hold ends (recovery and removal ends of an
# asynchronous pin) of each constraint arc at the spec's reference slews. One session measures all
# of a cell's at one process point. Each arc's block first sets every input to the arc's own static
# levels, since `tran` takes its operating point from the sources as they stand.

namespace eval ::bicorner::performance {
    namespace path {::bicorner ::bicorner::bench ::bicorner::cellsim ::bicorner::constraint}
}

proc ::bicorner::performance::constraint_arcs {ctx} {
    set name [dict get $ctx cell name]
    return [lmap a [dict get $ctx spec cells $name arcs] {
        expr {[dict get $a kind] in {setup_hold recovery_removal} ? $a : [continue]}
    }]
}

# {PERF {ARC POL END}} in arc order, each performance named PIN/TIMING_TYPE/TABLE in Liberty's
# terms (D/setup_rising/rise_constraint)
proc ::bicorner::performance::performance_names {ctx} {
    lassign [bench::closing_edge [dict get $ctx cell]] rpin redge
    set w [bench::edge_word $redge]
    set out {}
    foreach arc [constraint_arcs $ctx] {
        foreach {ttype table pol end} [constraint::table_map $ctx $arc] {
            dict set out [dict get $arc pin]/${ttype}_$w/$table [list [dict get $arc id] $pol $end]
        }
    }
    return $out
}

# {REFS N}: REFS {ARC_ID REF} the reference delay (s) of each constraint arc at the reference
# slews at the context's process point, N the transients
proc ::bicorner::performance::performance_refs {ctx rundir cache} {
    set ctx [with_options $ctx constraint]
    set spec [dict get $ctx spec]
    set pair [list [dict get $spec reference_slews related] [dict get $spec reference_slews constrained]]
    constraint::record_states [state_needs $ctx] [file join [file dirname $rundir] state]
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

# {CTX ARC TREL TCON} of each stored state the performance deck of CTX starts trials from, for
# constraint::record_states
proc ::bicorner::performance::state_needs {ctx} {
    set ctx [with_options $ctx constraint]
    set spec [dict get $ctx spec]
    set trel [dict get $spec reference_slews related]
    set tcon [dict get $spec reference_slews constrained]
    return [lmap arc [constraint_arcs $ctx] {list $ctx $arc $trel $tcon}]
}

# {TEXT IDS}: the deck at the context's process point and the status ids it must print. REFS
# {ARC_ID REF} sets each arc's relaxed skew, so that it is the same at every process point. WARM
# {PERF {LO HI}} gives brackets (ps) that move outward when they do not bracket.
proc ::bicorner::performance::performance_deck {ctx refs {warm {}}} {
    set ctx [with_options $ctx constraint]
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set trel [dict get $spec reference_slews related]
    set tcon [dict get $spec reference_slews constrained]
    set perfs [performance_names $ctx]
    set arcs [constraint_arcs $ctx]
    if {![llength $arcs]} { error "cell $name has no constraint arc" }
    set control {}
    set ids {}
    foreach arc $arcs {
        set id [dict get $arc id]
        if {![dict exists $refs $id]} { error "$name $id: no reference delay" }
        set ref [dict get $refs $id]

        # static levels of this arc
        set levels [constraint::constraint_levels $ctx $arc]
        foreach pin [bench::input_pins [dict get $ctx cell]] {
            set lv [expr {[dict exists $levels $pin] ? [dict get $levels $pin] : 0}]
            lappend control "alter @[bench::src $pin]\[pwl\] = \[ [bench::pwl_text [bench::edges_pwl $ctx $lv {}]] \]"
        }

        set w {}
        dict for {perf where} $perfs {
            lassign $where aid pol end
            if {$aid eq $id && [dict exists $warm $perf]} { dict set w $pol/$end [dict get $warm $perf] }
        }
        set R [constraint::relaxed $ctx $trel $tcon $ref]
        lappend control [constraint::constraint_pair $ctx $arc r "" $trel $tcon $R 0 -warm $w -ref $ref]
        foreach pol [constraint::polarities $ctx $arc] {
            foreach e [constraint::ends $arc] {
                foreach x [bench::state_suffixes $ctx $arc] { lappend ids $id/$pol/r./$e$x }
            }
        }
    }
    set first [constraint::constraint_levels $ctx [lindex $arcs 0]]
    set text [bench::deck $ctx "$name performances" [bench::sources $ctx $first {}] \
        [bench::loads $ctx [dict get $ctx cmin]] $control]
    return [list $text $ids]
}

# {VALUES N}: VALUES {PERF BCDICT} the status line of each performance (values in ps) from the BC
# LINES of a session, N the transients
proc ::bicorner::performance::performance_values {ctx lines} {
    set res [by_arc $lines]
    set arcs [constraint_arcs $ctx]
    set per {}
    foreach a $arcs { dict set per [dict get $a id] [trial_transients $a] }
    set n 0
    dict for {key l} $res {
        set k [lindex [split $key /] 0]
        set m [expr {[dict exists $per $k] ? [dict get $per $k] : 1}]
        if {[dict exists $l count]} { incr n [expr {$m * [dict get $l count]}] }
        if {[dict exists $l reused] && ![dict get $l reused]} { incr n [expr {2 * $m}] }
    }
    set out {}
    dict for {perf where} [performance_names $ctx] {
        lassign $where id pol end
        set arc [lindex $arcs [lsearch -exact [lmap a $arcs {dict get $a id}] $id]]
        set ls {}
        foreach x [bench::state_suffixes $ctx $arc] {
            if {![dict exists $res $id/$pol/r./$end$x]} {
                error "[dict get $ctx cell name] $id: the session printed no status for $id/$pol/r./$end$x"
            }
            lappend ls [dict get $res $id/$pol/r./$end$x]
        }
        dict set out $perf [larger_end $ls]
    }
    return [list $out $n]
}

proc ::bicorner::performance::performances {ctx rundir cache refs {warm {}}} {
    lassign [performance_deck $ctx $refs $warm] text ids
    set r [session::run $text $rundir -arcs $ids -cache $cache]
    return [performance_values $ctx [dict get $r lines]]
}
