package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::jsonio_test {}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
set tmp [file join [::tcltest::configure -tmpdir] jsonio.[pid]]
file mkdir $tmp

# 1 when A and B hold equal numbers entry for entry, lists of lists too
proc ::jsonio_test::same {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {[llength $x] > 1 || [llength $y] > 1} {
            if {![same $x $y]} {
                return 0
            }
        } elseif {!($x == $y)} {
            return 0
        }
    }
    return 1
}

# the error of SCRIPT, "no error" when it succeeds
proc ::jsonio_test::message {script} {
    if {[catch {uplevel 1 $script} m]} {
        return $m
    }
    return "no error"
}

# A nested value under a schema with every kind: numbers (integer, small, negative), strings
# holding a quote, a backslash, a newline and a tab, lists of lists, a dict with any keys, an
# object whose other keys go by `*`.
set schema {object
    cell string
    note string
    transients number
    relaxed {list {list number}}
    tables {dict {object index_1 {list number} status {list string}}}
    header {object time_unit string * auto}}
set value [dict create \
    cell sky130_fd_sc_hd__dfrtp_2 \
    note "say \"hold\", path C:\\run\\1\nsecond line\tafter a tab" \
    transients 412 \
    relaxed {{2e-09 2.25e-09} {-1.5e-12 3.125e-10}} \
    tables [dict create \
        setup_rising [dict create index_1 {1e-11 5e-10 1.5e-09} status {converged unbracketed converged}] \
        hold_rising [dict create index_1 {1e-11} status {unconverged}]] \
    header [dict create time_unit 1ns slew_derate_from_library 1 nom_voltage 1.8 library sky130_fd_sc_hd__tt_025C_1v80]]

# round trip

test jsonio-roundtrip-1 {write_file then read_file gives back every key and value} -body {
    set p [bicorner::jsonio::write_file [file join $tmp roundtrip.json] $value $schema]
    set back [bicorner::jsonio::read_file $p]
    set out {}
    foreach k {cell note} {
        lappend out $k [expr {[dict get $back $k] eq [dict get $value $k]}]
    }
    foreach k {transients relaxed} {
        lappend out $k [::jsonio_test::same [dict get $back $k] [dict get $value $k]]
    }
    foreach t {setup_rising hold_rising} {
        lappend out $t.index_1 [::jsonio_test::same [dict get $back tables $t index_1] [dict get $value tables $t index_1]]
        lappend out $t.status [expr {[dict get $back tables $t status] eq [dict get $value tables $t status]}]
    }
    dict for {k v} [dict get $value header] {
        lappend out header.$k [expr {[dict get $back header $k] eq $v}]
    }
    lappend out keys [dict keys $back]
} -result {cell 1 note 1 transients 1 relaxed 1 setup_rising.index_1 1 setup_rising.status 1 hold_rising.index_1 1 hold_rising.status 1 header.time_unit 1 header.slew_derate_from_library 1 header.nom_voltage 1 header.library 1 keys {cell note transients relaxed tables header}}

test jsonio-roundtrip-2 {the string with quote, backslash, newline and tab comes back character for character} -body {
    set back [bicorner::jsonio::read_file [file join $tmp roundtrip.json]]
    list [string length [dict get $back note]] [string equal [dict get $back note] [dict get $value note]]
} -result [list [string length [dict get $value note]] 1]

test jsonio-encode-1 {a string is written with its quote, backslash and newline escaped} -body {
    bicorner::jsonio::encode "a\"b\\c\nd" string
} -result {"a\"b\\c\nd"}

test jsonio-encode-2 {numbers under number: an integer as it is, a real to ten significant digits} -body {
    lmap v {412 -3 1.5e-12 0.1 2.000000000001e-09} {bicorner::jsonio::encode $v number}
} -result {412 -3 1.5e-12 0.1 2e-9}

test jsonio-encode-3 {auto writes a number bare and a word as a string} -body {
    list [bicorner::jsonio::encode 1.8 auto] [bicorner::jsonio::encode 1ns auto] [bicorner::jsonio::encode nan auto]
} -result [list 1.8 {"1ns"} {"nan"}]

# schema errors

test jsonio-schema-1 {a key that an object schema does not name (and no `*`) fails naming the key} -body {
    ::jsonio_test::message {
        bicorner::jsonio::encode {cell dfrtp_2 corner slow_z3_c1} {object cell string}
    }
} -result {key "corner" is not in the schema}

test jsonio-schema-2 {a key not in an object schema nested inside a dict and a list fails} -body {
    ::jsonio_test::message {
        bicorner::jsonio::encode {a {{id x extra 1}}} {dict {list {object id string}}}
    }
} -result {key "extra" is not in the schema}

test jsonio-number-1 {a word under number fails} -body {
    ::jsonio_test::message { bicorner::jsonio::encode abc number }
} -result {number: 'abc' is not a finite number}

test jsonio-number-2 {nan, NaN, inf, -Inf and Infinity under number fail} -body {
    lmap v {nan NaN inf -Inf Infinity} {
        string match {number: * is not a finite number} [::jsonio_test::message { bicorner::jsonio::encode $v number }]
    }
} -result {1 1 1 1 1}

test jsonio-number-3 {an empty string under number fails} -body {
    ::jsonio_test::message { bicorner::jsonio::encode {} number }
} -result {number: '' is not a finite number}

test jsonio-number-4 {a number past the range of a double (1e400) is not finite and fails} -body {
    ::jsonio_test::message { bicorner::jsonio::encode 1e400 number }
} -result {number: '1e400' is not a finite number}

test jsonio-number-6 {a zero-padded decimal 010 is written as the decimal 10, not read as octal 8} -body {
    bicorner::jsonio::encode 010 number
} -result 10

test jsonio-number-5 {a non-number inside a list of lists under number fails} -body {
    ::jsonio_test::message { bicorner::jsonio::encode {{1 2} {3 x}} {list {list number}} }
} -result {number: 'x' is not a finite number}

test jsonio-schema-3 {an unknown schema word fails naming it} -body {
    ::jsonio_test::message { bicorner::jsonio::encode 1 real }
} -result {unknown schema "real"}

# reading

test jsonio-read-1 {read_file of a missing file fails naming it} -body {
    set p [file join $tmp no_such_file.json]
    set m [::jsonio_test::message { bicorner::jsonio::read_file $p }]
    list [string match "$p: cannot be read:*" $m]
} -result 1

test jsonio-read-2 {read_file of garbled JSON fails naming the file} -body {
    set p [file join $cases jsonio_garbled.json]
    set m [::jsonio_test::message { bicorner::jsonio::read_file $p }]
    list [string match "$p:*: not valid JSON:*" $m]
} -result 1

test jsonio-read-3 {read_file of garbled JSON names the line of the fault (line 3: `2.5e-12,,`)} -body {
    set p [file join $cases jsonio_garbled.json]
    set m [::jsonio_test::message { bicorner::jsonio::read_file $p }]
    regexp "[string map {. \\.} [file tail $p]]:3\\M" $m
} -result 1

test jsonio-read-4 {read_file of an object followed by a stray `\}` on line 5 fails} -body {
    set p [file join $cases jsonio_trailing.json]
    set m [::jsonio_test::message { bicorner::jsonio::read_file $p }]
    string match "*$p*" $m
} -result 1

test jsonio-read-5 {read_file of an empty file fails naming it} -body {
    set p [file join $tmp empty.json]
    close [open $p w]
    set m [::jsonio_test::message { bicorner::jsonio::read_file $p }]
    string match "$p:1: not valid JSON:*" $m
} -result 1

file delete -force $tmp
cleanupTests
