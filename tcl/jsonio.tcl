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
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "jsonio: \"$value\" is not a finite number"
            }
            return [expr {[string is integer -strict $value] ? $value : [format %.10g $value]}]
        }
        bool { return [expr {$value ? "true" : "false"}] }
        auto {
            if {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
                return [encode $value number]
            }
            return [quote $value]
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
    if {[catch {::json::json2dict $text} v]} { error "jsonio: $path is not valid JSON: $v" }
    return $v
}
