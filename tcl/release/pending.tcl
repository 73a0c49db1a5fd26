# signoff/pending is the one list of what is still unmet, a row `KEY REASON` each. Our own keys
# are bicorner:open:PART for a part not built yet and bicorner:miss:SPEC/ENV/CELL/PIN/TIMING_TYPE/TABLE
# for a table that SPEC's build left out. Each run compares only its own spec's miss rows with its
# build's misses, so a row of the release run does not fail CI. An accuracy gate never stands on
# the list.

namespace eval ::bicorner::pending {
    namespace path ::bicorner
    # Keys (glob patterns) that name an accuracy gate: kit median, held-out points, the
    # constraints gate, timed paths. Such a row fails CI.
    variable gate_patterns {*:reference* *:gate:* *held_out* *held-out* *kit_median* *:paths* *constraints_gate* *:settings*}
}

# {LINE TEXT ...}, the non-blank lines with their numbers from 1
proc ::bicorner::pending::numbered_lines {path} {
    set out {}
    set n 0
    foreach line [split [util::read_file $path] \n] {
        incr n
        if {[string trim $line] ne ""} { lappend out $n $line }
    }
    return $out
}

# rows {KEY REASON LINE}
proc ::bicorner::pending::read_rows {path} {
    set rows {}
    foreach {n line} [numbered_lines $path] {
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$n: a row is `KEY REASON`: \"$line\""
        }
        if {[string first : $key] < 0} { error "$path:$n: key \"$key\" has no colon" }
        lappend rows [list $key $reason $n]
    }
    return $rows
}

proc ::bicorner::pending::gate_rows {rows} {
    variable gate_patterns
    set out {}
    foreach r $rows {
        foreach p $gate_patterns {
            if {[string match -nocase $p [lindex $r 0]]} { lappend out $r; break }
        }
    }
    return $out
}

# one key bicorner:miss:SPECNAME/ENV/TABLEPATH for each line `ENV TABLEPATH DETAIL...`
proc ::bicorner::pending::miss_keys {path specname} {
    set keys {}
    foreach {n line} [numbered_lines $path] {
        if {![regexp {^(\w+)\s+(\S+/\S+)(\s|$)} $line -> env what]} {
            error "$path:$n: a miss is `ENV CELL/PIN/TIMING_TYPE/TABLE DETAIL`: \"$line\""
        }
        lappend keys "bicorner:miss:$specname/$env/$what"
    }
    return $keys
}

# bicorner:miss rows whose key is not bicorner:miss:SPEC/ENV/CELL/PIN/TIMING_TYPE/TABLE
proc ::bicorner::pending::bad_miss_rows {rows} {
    set out {}
    foreach r $rows {
        set key [lindex $r 0]
        if {[string match bicorner:miss:* $key] && ![regexp {^bicorner:miss:\w+/\w+/[^/]+/[^/]+/[^/]+/[^/]+$} $key]} {
            lappend out $r
        }
    }
    return $out
}

# {MISSING EXTRA}: misses with no row, and rows of SPECNAME's misses with no miss; rows of other
# specs are not compared
proc ::bicorner::pending::compare {rows keys specname} {
    set listed [lsearch -all -inline -glob [lmap r $rows {lindex $r 0}] bicorner:miss:$specname/*]
    set missing [lmap k $keys {expr {$k in $listed ? [continue] : $k}}]
    set extra [lmap k $listed {expr {$k in $keys ? [continue] : $k}}]
    return [list $missing $extra]
}

proc ::bicorner::pending::check {pendingpath missespath specname} {
    if {![regexp {^\w+$} $specname]} { error "spec name \"$specname\" is not a word" }
    set rows [read_rows $pendingpath]
    set keys [miss_keys $missespath $specname]
    set errs {}
    foreach r [gate_rows $rows] {
        lappend errs "$pendingpath:[lindex $r 2]: an accuracy gate never stands on the list: [lindex $r 0]"
    }
    foreach r [bad_miss_rows $rows] {
        lappend errs "$pendingpath:[lindex $r 2]: a miss row is bicorner:miss:SPEC/ENV/CELL/PIN/TIMING_TYPE/TABLE: [lindex $r 0]"
    }
    lassign [compare $rows $keys $specname] missing extra
    foreach k $missing { lappend errs "$missespath: $k is left out of the library but not on $pendingpath" }
    foreach k $extra { lappend errs "$pendingpath: $k is listed but the build has no such miss" }
    if {[llength $errs]} { error [join $errs \n] }
    return "pending: [llength $rows] row(s), [llength $keys] miss(es) of spec $specname listed; no gate on the list"
}
