# jsonio.tcl: JSON files of the build (kit.json, sim/ENV/CELL.json) from Tcl values and back.
# Tcl values carry no types, so each writer names a schema: `string`, `number`, `bool`,
# `{list SCHEMA}`, `{dict SCHEMA}` (any keys, one schema), `{object KEY SCHEMA ... * SCHEMA}`
# (named keys; `*` for the rest) or `auto` (a number where it reads as one, else a string).

namespace eval ::bicorner::jsonio {
    namespace path ::bicorner
}

# Returns the JSON text of VALUE under SCHEMA.
proc ::bicorner::jsonio::encode {value schema {indent ""}} {
    set kind [lindex $schema 0]
    set in "$indent  "
    switch -- $kind {
        string { return [quote $value] }
        number {
            # decimal only: Tcl reads 010 as octal and 1e400 as Inf, neither of which is JSON
            if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
                    || [scan $value %g d] != 1 || abs($d) > 1.7976931348623157e308} {
                error "jsonio: \"$value\" is not a finite number"
            }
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
            if {[catch {dict size $value}]} { error "jsonio: not a dict: [string range $value 0 80]" }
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
                        error "jsonio: key \"$k\" is not in the schema"
                    }
                }
                lappend parts "[quote $k]: [encode $v $sub $in]"
            }
            return "{\n$in[join $parts ",\n$in"]\n$indent}"
        }
        default { error "jsonio: unknown schema \"$schema\"" }
    }
}

# Returns VALUE as a JSON string literal.
proc ::bicorner::jsonio::quote {value} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t \r \\r} $value]\""
}

# Writes VALUE under SCHEMA to PATH (through a temporary file and a rename); returns PATH.
proc ::bicorner::jsonio::write_file {path value schema} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts $f [encode $value $schema]
    close $f
    file rename -force $tmp $path
    return $path
}

# Returns the Tcl value (dicts and lists) of the JSON file PATH; errors name the file.
proc ::bicorner::jsonio::read_file {path} {
    package require json
    if {[catch {open $path r} f]} { error "jsonio: cannot read $path: $f" }
    set text [read $f]
    close $f
    set end [value_end $text $path]
    if {[string trim [string range $text $end end]] ne ""} {
        error "jsonio: $path is not valid JSON: at $path:[line_of $text $end]: text after the value"
    }
    if {[catch {::json::json2dict $text} v]} {
        # tcllib's json counts tokens, from 1: find that token's character
        set at 0
        if {[regexp {position ([0-9]+)} $v -> pos]} {
            set toks [regexp -all -indices -inline {"(?:[^"\\]|\\.)*"|[-+0-9.eE]+|[A-Za-z]+|[\{\}\[\]:,]|\S} $text]
            if {$pos >= 1 && $pos <= [llength $toks]} { set at [lindex $toks [expr {$pos - 1}] 0] }
        }
        error "jsonio: $path is not valid JSON: at $path:[line_of $text $at]: $v"
    }
    return $v
}

# Returns the line number (from 1) of character index AT of TEXT.
proc ::bicorner::jsonio::line_of {text at} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$at - 1}]]] + 1}]
}

# Returns the index just past the first top-level JSON object or array of TEXT (strings skipped,
# brackets counted); an unbalanced text is an error naming PATH and the line.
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
                if {$depth < 0} { error "jsonio: $path is not valid JSON: at $path:[line_of $text $i]: unbalanced '$c'" }
                if {$depth == 0} { return [expr {$i + 1}] }
            }
        }
    }
    error "jsonio: $path is not valid JSON: at $path:[line_of $text $n]: the value is not closed"
}
