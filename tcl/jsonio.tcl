# JSON files of the build (kit.json, sim/ENV/CELL.json) from Tcl values and back. Tcl values
# carry no types, so each writer names a schema: `string`, `number`, `bool`, `{list SCHEMA}`,
# `{dict SCHEMA}` for any keys under one schema, `{object KEY SCHEMA ... * SCHEMA}` for named
# keys with `*` for the rest, or `auto` (a number where it reads as one, else a string).

namespace eval ::bicorner::jsonio {
    namespace path ::bicorner
}

proc ::bicorner::jsonio::encode {value schema {indent ""}} {
    set kind [lindex $schema 0]
    set in "$indent  "
    switch -- $kind {
        string { return [quote $value] }
        number {
            set d [util::number [string trim $value] number]
            return [regsub {e([-+])0+([0-9])} [format %.10g $d] {e\1\2}]
        }
        bool { return [expr {$value ? "true" : "false"}] }
        auto {
            if {[catch {encode $value number} n]} { return [quote $value] }
            return $n
        }
        list {
            set sub [lindex $schema 1]
            if {![llength $value]} { return {[]} }
            set parts [lmap v $value {encode $v $sub $in}]
            set flat [join $parts ", "]
            if {[string length $flat] < 100 && ![string match *\n* $flat]} { return "\[$flat\]" }
            return "\[\n$in[join $parts ",\n$in"]\n$indent\]"
        }
        dict - object {
            if {[catch {dict size $value}]} { error "not a dict: [string range $value 0 80]" }
            if {![dict size $value]} { return "{}" }
            set parts {}
            dict for {k v} $value {
                if {$kind eq "dict"} {
                    set sub [lindex $schema 1]
                } else {
                    set fields [lrange $schema 1 end]
                    if {[llength $fields] == 1} { set fields [lindex $fields 0] }
                    if {[dict exists $fields $k]} {
                        set sub [dict get $fields $k]
                    } elseif {[dict exists $fields *]} {
                        set sub [dict get $fields *]
                    } else {
                        error "key \"$k\" is not in the schema"
                    }
                }
                lappend parts "[quote $k]: [encode $v $sub $in]"
            }
            return "{\n$in[join $parts ",\n$in"]\n$indent}"
        }
        default { error "unknown schema \"$schema\"" }
    }
}

proc ::bicorner::jsonio::quote {value} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t \r \\r} $value]\""
}

proc ::bicorner::jsonio::write_file {path value schema} {
    file mkdir [file dirname $path]
    util::write_file $path "[encode $value $schema]\n"
    return $path
}

# the value as dicts and lists; true, false and null come back as those words
proc ::bicorner::jsonio::read_file {path} {
    package require json
    set text [util::read_file $path]
    set end [value_end $text $path]
    if {[string trim [string range $text $end end]] ne ""} {
        error "$path:[line_of $text $end]: not valid JSON: text after the value"
    }
    if {[catch {::json::json2dict $text} v]} {
        # tcllib's json counts tokens, from 1: find that token's character
        set at 0
        if {[regexp {position ([0-9]+)} $v -> pos]} {
            set toks [regexp -all -indices -inline {"(?:[^"\\]|\\.)*"|[-+0-9.eE]+|[A-Za-z]+|[\{\}\[\]:,]|\S} $text]
            if {$pos >= 1 && $pos <= [llength $toks]} { set at [lindex $toks [expr {$pos - 1}] 0] }
        }
        error "$path:[line_of $text $at]: not valid JSON: $v"
    }
    return $v
}

proc ::bicorner::jsonio::line_of {text at} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$at - 1}]]] + 1}]
}

# The index just past the first top-level object or array, found by counting brackets outside
# strings. tcllib's json2dict ignores text after the value, so read_file checks for it here.
proc ::bicorner::jsonio::value_end {text path} {
    set depth 0
    set n [string length $text]
    for {set i 0} {$i < $n} {incr i} {
        set c [string index $text $i]
        switch -- $c {
            "\"" {
                for {incr i} {$i < $n} {incr i} {
                    set d [string index $text $i]
                    if {$d eq "\\"} { incr i; continue }
                    if {$d eq "\""} break
                }
            }
            "\{" - "\[" { incr depth }
            "\}" - "\]" {
                incr depth -1
                if {$depth < 0} { error "$path:[line_of $text $i]: not valid JSON: unbalanced '$c'" }
                if {$depth == 0} { return [expr {$i + 1}] }
            }
        }
    }
    error "$path:[line_of $text $n]: not valid JSON: the value is not closed"
}
