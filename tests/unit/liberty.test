package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::liberty_test {}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kitlib [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set kitlef [file join $pdk sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
testConstraint kit [file exists $kitlib]
testConstraint ci [info exists ::env(CI)]

# the error of SCRIPT, "no error" when it succeeds
proc ::liberty_test::message {script} {
    if {[catch {uplevel 1 $script} m]} {
        return $m
    }
    return "no error"
}

set small [bicorner::liberty::read_file [file join $cases liberty_small.lib]]
set latch [lindex [bicorner::liberty::find $small cell bc_dlxtp] 0]
set pinD [lindex [bicorner::liberty::find $latch pin D] 0]

# reading

test liberty-read-1 {the top group is the library, arguments unquoted} -body {
    lrange $small 0 2
} -result {group library liberty_small}

test liberty-read-2 {comments are dropped: the library body starts with delay_model} -body {
    lindex $small 3 0
} -result {simple delay_model table_lookup 0}

test liberty-read-3 {a quoted simple attribute remembers its quotes} -body {
    lindex $small 3 1
} -result {simple time_unit 1ns 1}

test liberty-read-4 {a continuation between arguments of a complex attribute} -body {
    lindex $small 3 2
} -result {complex capacitive_load_unit {{1.000 0} {pf 1}}}

test liberty-read-5 {a continuation inside a string is removed} -body {
    set q [lindex [bicorner::liberty::find $latch pin Q] 0]
    set t [lindex [bicorner::liberty::find $q timing] 0]
    bicorner::liberty::attr $t when
} -result {D &!IQ}

test liberty-read-6 {latch group with enable G; group arguments of the latch} -body {
    set l [lindex [bicorner::liberty::find $latch latch] 0]
    list [lindex $l 2] [bicorner::liberty::attr $l enable]
} -result {{IQ IQ_N} G}

test liberty-read-7 {setup_falling and hold_falling of the positive-enable latch, related_pin G} -body {
    lmap t [bicorner::liberty::find $pinD timing] {
        list [bicorner::liberty::attr $t timing_type] [bicorner::liberty::attr $t related_pin]
    }
} -result {{setup_falling G} {hold_falling G}}

test liberty-read-8 {timing () has an empty argument list} -body {
    lindex [bicorner::liberty::find $pinD timing] 0 2
} -result {}

test liberty-read-9 {a semicolon may be left out at the end of a line} -body {
    bicorner::liberty::read_string "library (a) \{\n    x : 1\n    y (2)\n\}\n" s
} -result {group library a {{simple x 1 0} {complex y {{2 0}}}}}

test liberty-read-10 {a group brace on the next line} -body {
    bicorner::liberty::read_string "library (a)\n\{\n    cell (b)\n    \{\n    \}\n\}\n" s
} -result {group library a {{group cell b {}}}}

# tables

test liberty-table-1 {2-D setup_falling rise_constraint: index and rows} -body {
    set t [lindex [bicorner::liberty::find $pinD timing] 0]
    set rc [lindex [bicorner::liberty::find $t rise_constraint] 0]
    set d [bicorner::liberty::table $rc]
    list [dict get $d index_1] [dict get $d index_2] [lindex [dict get $d values] 2]
} -result {{0.02 0.4 1.2} {0.02 0.4 1.2} {0.187 0.228 0.309}}

test liberty-table-2 {two rows in one line and one on the next: three rows} -body {
    set t [lindex [bicorner::liberty::find $pinD timing] 0]
    set fc [lindex [bicorner::liberty::find $t fall_constraint] 0]
    dict get [bicorner::liberty::table $fc] values
} -result {{0.201 0.242 0.323} {0.214 0.255 0.336} {0.277 0.318 0.399}}

test liberty-table-3 {1-D table: index_2 empty, one row} -body {
    set g [lindex [bicorner::liberty::find $latch pin G] 0]
    set t [lindex [bicorner::liberty::find $g timing] 0]
    bicorner::liberty::table [lindex [bicorner::liberty::find $t rise_constraint] 0]
} -result {index_1 {0.02 0.4 1.2} index_2 {} values {{0.25 0.3125 0.5}}}

test liberty-table-4 {a table whose index is the template's alone: indices empty, not checked} -body {
    set t [lindex [bicorner::liberty::find $pinD timing] 1]
    set d [bicorner::liberty::table [lindex [bicorner::liberty::find $t rise_constraint] 0]]
    list [dict get $d index_1] [dict get $d index_2] [llength [dict get $d values]]
} -result {{} {} 3}

test liberty-table-5 {table of a group without values fails naming it} -body {
    ::liberty_test::message {bicorner::liberty::table $latch}
} -result {cell (bc_dlxtp) has no values}

test liberty-table-6 {the table read from the case feeds table::lookup} -body {
    set t [lindex [bicorner::liberty::find $pinD timing] 0]
    set d [bicorner::liberty::table [lindex [bicorner::liberty::find $t rise_constraint] 0]]
    # rows 0.02 and 0.4 at column 0.02: 0.111 + (0.21 - 0.02) / 0.38 * (0.124 - 0.111) = 0.1175
    format %.6f [bicorner::table::lookup $d 0.21 0.02]
} -result 0.117500

# errors name FILE:LINE

test liberty-error-1 {unbalanced brace: the unclosed group's line} -body {
    ::liberty_test::message {bicorner::liberty::read_file [file join $cases liberty_brace.lib]}
} -match glob -result {*liberty_brace.lib:2: unbalanced brace: group 'library' opened on this line is not closed by the end of the file (line 9)}

test liberty-error-2 {unbalanced brace: a closing brace that closes no group} -body {
    ::liberty_test::message {bicorner::liberty::read_string "library (a) \{\n\}\n\}\n" x.lib}
} -result "x.lib:3: unbalanced brace: '\}' closes no group"

test liberty-error-3 {unterminated string} -body {
    ::liberty_test::message {bicorner::liberty::read_file [file join $cases liberty_string.lib]}
} -match glob -result {*liberty_string.lib:7: unterminated string}

test liberty-error-4 {table with too many rows for index_1} -body {
    ::liberty_test::message {bicorner::liberty::read_file [file join $cases liberty_rows.lib]}
} -match glob -result {*liberty_rows.lib:10: cell_rise has 3 rows of values but index_1 has 2 points}

test liberty-error-5 {table with too few columns for index_2} -body {
    ::liberty_test::message {bicorner::liberty::read_file [file join $cases liberty_cols.lib]}
} -match glob -result {*liberty_cols.lib:11: rise_transition row 2 has 2 values but index_2 has 3 points}

test liberty-error-6 {a statement that is neither simple, complex nor group} -body {
    ::liberty_test::message {bicorner::liberty::read_file [file join $cases liberty_garbled.lib]}
} -match glob -result {*liberty_garbled.lib:5: statement is neither simple, complex nor group at 'A'}

test liberty-error-7 {missing file: the message names it} -body {
    ::liberty_test::message {bicorner::liberty::read_file [file join $cases liberty_absent.lib]}
} -match glob -result {*liberty_absent.lib: cannot be read: *no such file*}

test liberty-error-8 {1-D table: one value more than index_1} -body {
    ::liberty_test::message {bicorner::liberty::read_string "library (a) \{\n  t (x) \{\n    index_1 (\"1, 2\") ;\n    values (\"1, 2, 3\") ;\n  \}\n\}\n" y.lib}
} -result {y.lib:4: t has 3 values but index_1 has 2 points}

test liberty-error-9 {table with too few rows for index_1} -body {
    ::liberty_test::message {bicorner::liberty::read_string "library (a) \{\n  t (x) \{\n    index_1 (\"1, 2\") ;\n    index_2 (\"1, 2\") ;\n    values (\"1, 2\") ;\n  \}\n\}\n" y.lib}
} -result {y.lib:5: t has 1 rows of values but index_1 has 2 points}

test liberty-error-10 {table with too many columns for index_2} -body {
    ::liberty_test::message {bicorner::liberty::read_string "library (a) \{\n  t (x) \{\n    index_1 (\"1\") ;\n    index_2 (\"1, 2\") ;\n    values (\"1, 2, 3\") ;\n  \}\n\}\n" y.lib}
} -result {y.lib:5: t row 1 has 3 values but index_2 has 2 points}

test liberty-error-16 {3-D table: rows are index_1 x index_2, columns index_3} -body {
    set head "library (a) \{\n  vector (ccs) \{\n    index_1 (\"0.1, 0.2\") ;\n    index_2 (\"0.01\") ;\n    index_3 (\"1, 2, 3\") ;\n"
    list [lindex [bicorner::liberty::read_string "$head    values (\"1, 2, 3\", \"4, 5, 6\") ;\n  \}\n\}\n" v.lib] 3 0 1] \
        [::liberty_test::message {bicorner::liberty::read_string "$head    values (\"1, 2, 3\") ;\n  \}\n\}\n" v.lib}] \
        [::liberty_test::message {bicorner::liberty::read_string "$head    values (\"1, 2, 3\", \"4, 5\") ;\n  \}\n\}\n" v.lib}]
} -result {vector {v.lib:6: vector has 1 rows of values but index_1 x index_2 has 2 points} {v.lib:6: vector row 2 has 2 values but index_3 has 3 points}}

test liberty-error-11 {a table entry that is not a number} -body {
    ::liberty_test::message {bicorner::liberty::read_string "library (a) \{\n  t (x) \{\n    index_1 (\"1, 2\") ;\n    values (\"1, 2x\") ;\n  \}\n\}\n" y.lib}
} -result {y.lib:4: t values entry '2x' is not a number}

test liberty-error-12 {unterminated comment} -body {
    ::liberty_test::message {bicorner::liberty::read_string "library (a) \{\n  /* open\n\}\n" z.lib}
} -result {z.lib:2: unterminated comment}

test liberty-error-13 {two values for one simple attribute} -body {
    ::liberty_test::message {bicorner::liberty::read_string "library (a) \{\n  a : b c ;\n\}\n" z.lib}
} -result {z.lib:2: statement is neither simple, complex nor group at 'c'}

test liberty-error-14 {an empty text has no library group} -body {
    ::liberty_test::message {bicorner::liberty::read_string "" z.lib}
} -result {z.lib:1: no library group}

test liberty-error-17 {a second top group, and an attribute outside the library} -body {
    list [::liberty_test::message {bicorner::liberty::read_string "library (a) \{\n\}\nlibrary (b) \{\n\}\n" z.lib}] \
        [::liberty_test::message {bicorner::liberty::read_string "x (1) ;\nlibrary (a) \{\n\}\n" z.lib}] \
        [::liberty_test::message {bicorner::liberty::read_string "library (a) \{\n\}\nx : 1 ;\n" z.lib}]
} -result {{z.lib:3: 'library' outside the library group: a file holds one top group} {z.lib:1: 'x' outside the library group: a file holds one top group} {z.lib:3: 'x' outside the library group: a file holds one top group}}

test liberty-error-15 {the statement cut short by the end of the file} -body {
    ::liberty_test::message {bicorner::liberty::read_string "library (a) \{\n  a :" z.lib}
} -result {z.lib:2: statement is cut short by the end of the file}

# writing and round trips

test liberty-write-1 {the writer's layout for the small case} -body {
    expr {[bicorner::liberty::write $small] eq [bicorner::util::read_file [file join $cases liberty_small_written.lib]]}
} -result 1

test liberty-write-2 {round trip of the small case: write, read, write is byte-stable} -body {
    set w1 [bicorner::liberty::write $small]
    set w2 [bicorner::liberty::write [bicorner::liberty::read_string $w1 w1]]
    set w3 [bicorner::liberty::write [bicorner::liberty::read_string $w2 w2]]
    list [expr {$w1 eq $w2}] [expr {$w2 eq $w3}]
} -result {1 1}

test liberty-write-3 {a 2-D values is one row a line with a continuation} -body {
    set g [bicorner::liberty::make_table cell_rise tmpl {0.1 0.2} {0.01 0.02} {{1 2} {3 4}}]
    bicorner::liberty::write [bicorner::liberty::group library x [list $g]]
} -result [string map {@ \\} {library ("x") {
    cell_rise ("tmpl") {
        index_1 ("0.1, 0.2") ;
        index_2 ("0.01, 0.02") ;
        values ("1, 2", @
            "3, 4") ;
    }
}
}]

test liberty-write-4 {a tree built with the constructors round-trips byte-stable} -body {
    set body [list \
        [bicorner::liberty::simple time_unit 1ns] \
        [bicorner::liberty::simple nom_voltage 1.80] \
        [bicorner::liberty::simple default_wire_load_mode top 0] \
        [bicorner::liberty::simple sdf_cond {D == 1'b1 && G}] \
        [bicorner::liberty::cplx capacitive_load_unit {1.0 pf}] \
        [bicorner::liberty::cplx define {sim_opt timing string} {0 0 0}] \
        [bicorner::liberty::group cell {bc_x} [list \
            [bicorner::liberty::group ff {IQ IQ_N} [list [bicorner::liberty::simple clocked_on CLK]]] \
            [bicorner::liberty::make_table rise_constraint vio {0.01 0.5 1.5} {} {0.3 0.45 0.6}]]]]
    set t [bicorner::liberty::group library {lib x} $body]
    set w1 [bicorner::liberty::write $t]
    set w2 [bicorner::liberty::write [bicorner::liberty::read_string $w1]]
    list [expr {$w1 eq $w2}] [lindex [split $w1 \n] 4] [lindex [split $w1 \n] 5]
} -result {1 {    sdf_cond : "D == 1'b1 && G" ;} {    capacitive_load_unit (1, "pf") ;}}

test liberty-write-5 {an unquoted value that is not one word is quoted so it reads back} -body {
    set t [bicorner::liberty::group library x [list {simple function {A & B} 0}]]
    set w1 [bicorner::liberty::write $t]
    list [expr {$w1 eq [bicorner::liberty::write [bicorner::liberty::read_string $w1]]}] \
        [lindex [split $w1 \n] 1]
} -result {1 {    function : "A & B" ;}}

test liberty-write-6 {a value holding a newline cannot be written} -body {
    ::liberty_test::message {bicorner::liberty::write [bicorner::liberty::group library x [list [list simple when "A\nB" 1]]]}
} -result "when: 'A\nB' holds a newline or a quote"

test liberty-write-11 {an escaped quote is written; a bare quote or a final backslash is not} -body {
    set ok [bicorner::liberty::group library x [list [list simple sdf_cond {A == \"1\"} 1]]]
    set w [bicorner::liberty::write $ok]
    list [expr {$w eq [bicorner::liberty::write [bicorner::liberty::read_string $w]]}] \
        [::liberty_test::message {bicorner::liberty::write [bicorner::liberty::group library x {{simple a {b"c} 1}}]}] \
        [::liberty_test::message {bicorner::liberty::write [bicorner::liberty::group library x [list [list simple a "b\\" 1]]]}]
} -result {1 {a: 'b"c' holds a newline or a quote} {a: 'b\' holds a newline or a quote}}

test liberty-write-7 {a statement of no known kind cannot be written} -body {
    ::liberty_test::message {bicorner::liberty::write [bicorner::liberty::group library x {{attribute a b}}]}
} -result {library: not a statement: attribute a b}

test liberty-write-8 {a complex argument not of the form {TEXT QUOTED} cannot be written} -body {
    ::liberty_test::message {bicorner::liberty::write [bicorner::liberty::group library x {{complex index_1 {{1, 2}}}}]}
} -result {index_1: argument '1, 2' is not {TEXT QUOTED}}

test liberty-write-9 {a table entry past the range of a double cannot be written} -body {
    ::liberty_test::message {bicorner::liberty::write [bicorner::liberty::group library x [list [bicorner::liberty::cplx values {{1, 1e999}} 1]]]}
} -result {'1e999' is out of range}

test liberty-write-10 {-0 in a table is written 0} -body {
    set t [bicorner::liberty::group library x [list [bicorner::liberty::cplx values {{-0.000, 1, -0.5}} 1]]]
    lindex [split [bicorner::liberty::write $t] \n] 1
} -result {    values ("0, 1, -0.5") ;}

# num

test liberty-num-1 {canonical numbers} -body {
    lmap x {0.0100000000 25.000000000 1.5e+00 0.0000022640 -0.0000000000 -0 12345678901 .5 +3 1.42e-05} {
        bicorner::liberty::num $x
    }
} -result {0.01 25 1.5 2.264e-06 0 0 1.23456789e+10 0.5 3 1.42e-05}

test liberty-num-2 {num of its own output is the same string} -body {
    set bad {}
    foreach x {0.1224745000 -0.4955301000 3.14159265358979 6.02214076e23 1e-300 0.0000382000 987654321.123} {
        set a [bicorner::liberty::num $x]
        if {[bicorner::liberty::num $a] ne $a} {lappend bad $x}
    }
    set bad
} -result {}

test liberty-num-3 {a word, hexadecimal, Inf and NaN are not numbers} -body {
    lmap x {abc 0x10 Inf NaN 1e999} {::liberty_test::message {bicorner::liberty::num $x}}
} -result {{'abc' is not a number} {'0x10' is not a number} {'Inf' is not a number} {'NaN' is not a number} {'1e999' is out of range}}

# walking and constructors

test liberty-walk-1 {find without a name gives every group of the type} -body {
    lmap p [bicorner::liberty::find $latch pin] {lindex $p 2}
} -result {D G Q}

test liberty-walk-2 {find with a name that no group has} -body {
    bicorner::liberty::find $latch pin CLK
} -result {}

test liberty-walk-3 {attr: absent with and without a fallback} -body {
    list [bicorner::liberty::attr $latch footprint none] [::liberty_test::message {bicorner::liberty::attr $latch footprint}]
} -result {none {attribute 'footprint' not found in cell (bc_dlxtp)}}

test liberty-walk-4 {complex gives each attribute's arguments, quotes removed} -body {
    bicorner::liberty::complex $small voltage_map
} -result {{VPWR 1.80}}

test liberty-walk-5 {make_table: a 2-D table whose rows do not fit index_2 fails} -body {
    ::liberty_test::message {bicorner::liberty::make_table cell_rise t {1 2} {1 2 3} {{1 2 3} {4 5}}}
} -result {cell_rise: a row of 2 for 3 index_2 points}

test liberty-walk-6 {make_table: rows of values for index_1 of another length fail} -body {
    ::liberty_test::message {bicorner::liberty::make_table cell_rise t {1 2 3} {1 2} {{1 2} {4 5}}}
} -result {cell_rise: 2 rows for 3 index_1 points}

test liberty-walk-7 {make_table then table gives the numbers back} -body {
    bicorner::liberty::table [bicorner::liberty::make_table fall_constraint t {0.01 0.5} {0.02 0.6 1.5} {{0.1 0.2 0.3} {0.4 0.5 0.6}}]
} -result {index_1 {0.01 0.5} index_2 {0.02 0.6 1.5} values {{0.1 0.2 0.3} {0.4 0.5 0.6}}}

test liberty-walk-8 {cplx: quote flags must match the arguments} -body {
    ::liberty_test::message {bicorner::liberty::cplx define {a b c} {0 0}}
} -result {define: 2 quote flags for 3 arguments}

# the kit's tt Liberty

test liberty-kit-0 {where CI runs, the kit's tt Liberty is there, so liberty-kit-1 runs} -constraints ci -body {
    file exists $kitlib
} -result 1

test liberty-kit-1 {kit tt: dfrtp_2 area is the LEF's width x height, 4 pin groups, ff clocked_on CLK, byte-stable second round trip} -constraints kit -body {
    set lib [bicorner::liberty::read_file $kitlib]
    set cell [lindex [bicorner::liberty::find $lib cell sky130_fd_sc_hd__dfrtp_2] 0]
    set lef [bicorner::util::read_file $kitlef]
    set at [string first "MACRO sky130_fd_sc_hd__dfrtp_2\n" $lef]
    regexp -start $at {SIZE ([0-9.]+) BY ([0-9.]+)} $lef -> w h
    set area [bicorner::liberty::attr $cell area]
    set ff [lindex [bicorner::liberty::find $cell ff] 0]
    set w1 [bicorner::liberty::write $lib]
    set w2 [bicorner::liberty::write [bicorner::liberty::read_string $w1 kit-w1]]
    list [expr {abs($area - $w * $h) < 1e-9}] \
        [lsort [lmap p [bicorner::liberty::find $cell pin] {lindex $p 2}]] \
        [bicorner::liberty::attr $ff clocked_on] [expr {$w1 eq $w2}]
} -result {1 {CLK D Q RESET_B} CLK 1}

namespace delete ::liberty_test
cleanupTests
