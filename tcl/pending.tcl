# pending.tcl: reads signoff/pending, the one list of what is unmet, and checks it against the
# build's misses. A row is `KEY REASON`; the project's own keys start with `bicorner:`:
#   bicorner:open:PART       a part of the statement not built yet
#   bicorner:miss:SPEC/ENV/CELL/PIN/TIMING_TYPE/TABLE   a table that SPEC's build left out
# Each run compares only its own spec's miss rows with its build's misses, so a row of the release
# run does not fail CI. An accuracy gate never stands on the list.

namespace eval ::bicorner::pending {
    # Keys (glob patterns) that name an accuracy gate: kit median, held-out points, the
    # constraints gate, timed paths. Such a row fails CI.
    variable gate_patterns {*:reference* *:gate:* *held_out* *held-out* *kit_median* *:paths* *constraints_gate* *:settings*}
}

# Returns {LINE TEXT ...}: the non-blank lines of the file PATH with their numbers (from 1); an
# unreadable file is an error naming it.
proc ::bicorner::pending::numbered_lines {path} {
    if {[catch {open $path r} f]} { error "$path: cannot read: $f" }
    set text [read $f]
    close $f
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] ne ""} { lappend out $n $line }
    }
    return $out
}

# Returns the rows of a pending file as a list of {KEY REASON LINE}; a row without a reason, or
# a key with no colon, is an error naming the file and line.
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

# Returns the rows that name an accuracy gate.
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

# Returns the miss keys of the misses file of spec SPECNAME: one `bicorner:miss:SPECNAME/ENV/TABLEPATH`
# per line `ENV TABLEPATH DETAIL...`; a line of another shape is an error naming the file and line.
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

# Returns the bicorner:miss rows of ROWS whose key is not `bicorner:miss:SPEC/ENV/CELL/PIN/TIMING_TYPE/TABLE`.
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

# Returns {MISSING EXTRA}: misses with no pending row, and rows of spec SPECNAME's misses with no
# miss; rows of other specs are not compared.
proc ::bicorner::pending::compare {rows keys specname} {
    set listed [lsearch -all -inline -glob [lmap r $rows {lindex $r 0}] bicorner:miss:$specname/*]
    set missing [lmap k $keys {expr {$k in $listed ? [continue] : $k}}]
    set extra [lmap k $listed {expr {$k in $keys ? [continue] : $k}}]
    return [list $missing $extra]
}

# Returns the report lines of the check of spec SPECNAME's misses and raises an error when it
# fails: a gate on the list, a miss row without its spec, or the spec's misses and rows disagreeing.
proc ::bicorner::pending::check {pendingpath missespath specname} {
    if {![regexp {^\w+$} $specname]} { error "pending: spec name \"$specname\" is not a word" }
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
