# Liberty's Boolean functions (function, next_state, when, enable, clear, preset), read by
# recursive descent. Operators bind as in Liberty, tightest first: ' and ! (not), ^ (xor), & * and
# juxtaposition (and), | + (or). 0 and 1 are constants.

namespace eval ::bicorner::func {
    namespace path ::bicorner
}

# {id NAME}, {const 0|1} and {op C}
proc ::bicorner::func::tokens {expr} {
    set out {}
    set s [string trim $expr {" }]
    while {$s ne ""} {
        if {[regexp {^\s+(.*)$} $s -> s]} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_\[\]\.]*)(.*)$} $s -> tok s]} { lappend out [list id $tok]; continue }
        if {[regexp {^([01])(.*)$} $s -> tok s]} { lappend out [list const $tok]; continue }
        set c [string index $s 0]
        if {$c in {! ' & * | + ^ ( )}} { lappend out [list op $c]; set s [string range $s 1 end]; continue }
        error "function \"$expr\": cannot read \"$c\""
    }
    return $out
}

# VALUES maps each pin EXPR reads to 0 or 1
proc ::bicorner::func::eval {expr values} {
    set toks [tokens $expr]
    set i 0
    set v [parse_or $toks i $values $expr]
    if {$i != [llength $toks]} { error "function \"$expr\": unexpected \"[lindex $toks $i 1]\"" }
    return $v
}

# in order of first use
proc ::bicorner::func::pins {expr} {
    set out {}
    foreach t [tokens $expr] {
        if {[lindex $t 0] eq "id" && [lindex $t 1] ni $out} { lappend out [lindex $t 1] }
    }
    return $out
}

# every assignment {PIN LEVEL ...} of the pins FIXED leaves free that gives the value WANT, in
# binary counting order
proc ::bicorner::func::solutions {expr want {fixed {}}} {
    set free [lmap p [pins $expr] {expr {[dict exists $fixed $p] ? [continue] : $p}}]
    set out {}
    set n [llength $free]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a $fixed
        set b 0
        foreach p $free {
            dict set a $p [expr {($k >> ($n - 1 - $b)) & 1}]
            incr b
        }
        if {[eval $expr $a] == $want} { lappend out $a }
    }
    return $out
}

# recursive descent, a proc a level
proc ::bicorner::func::parse_or {toks iVar values expr} {
    upvar 1 $iVar i
    set v [parse_xor $toks i $values $expr]
    while {[lindex $toks $i 0] eq "op" && [lindex $toks $i 1] in {| +}} {
        incr i
        set v [expr {$v | [parse_xor $toks i $values $expr]}]
    }
    return $v
}

proc ::bicorner::func::parse_xor {toks iVar values expr} {
    upvar 1 $iVar i
    set v [parse_and $toks i $values $expr]
    while {[lindex $toks $i 0] eq "op" && [lindex $toks $i 1] eq "^"} {
        incr i
        set v [expr {$v ^ [parse_and $toks i $values $expr]}]
    }
    return $v
}

proc ::bicorner::func::parse_and {toks iVar values expr} {
    upvar 1 $iVar i
    set v [parse_not $toks i $values $expr]
    while 1 {
        set t [lindex $toks $i]
        if {[lindex $t 0] eq "op" && [lindex $t 1] in {& *}} {
            incr i
        } elseif {!([lindex $t 0] in {id const} || ([lindex $t 0] eq "op" && [lindex $t 1] in {! (}))} {
            break
        }
        set v [expr {$v & [parse_not $toks i $values $expr]}]
    }
    return $v
}

proc ::bicorner::func::parse_not {toks iVar values expr} {
    upvar 1 $iVar i
    set t [lindex $toks $i]
    if {$t eq {op !}} {
        incr i
        return [expr {1 - [parse_not $toks i $values $expr]}]
    }
    set v [parse_atom $toks i $values $expr]
    while {[lindex $toks $i] eq {op '}} {
        incr i
        set v [expr {1 - $v}]
    }
    return $v
}

proc ::bicorner::func::parse_atom {toks iVar values expr} {
    upvar 1 $iVar i
    set t [lindex $toks $i]
    if {$t eq ""} { error "function \"$expr\": ends where a value is expected" }
    lassign $t kind text
    incr i
    switch -- $kind {
        const { return $text }
        id {
            if {![dict exists $values $text]} { error "function \"$expr\": no value for $text" }
            set v [dict get $values $text]
            if {$v ni {0 1}} { error "function \"$expr\": $text is \"$v\", not 0 or 1" }
            return $v
        }
        op {
            if {$text eq "("} {
                set v [parse_or $toks i $values $expr]
                if {[lindex $toks $i] ne {op )}} { error "function \"$expr\": a ( is not closed" }
                incr i
                return $v
            }
        }
    }
    error "function \"$expr\": unexpected \"$text\""
}
