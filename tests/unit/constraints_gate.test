# Tests of tcl/gates/constraints.tcl, the constraints gate.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]
namespace eval ::cgate_test {}

# X seconds in ps rounded to 1e-6 ps, for comparing computed values
proc ::cgate_test::ps {x} {
    return [format %.6f [expr {$x * 1e12}]]
}

# limit: max(5% of the direct value, 2 ps)

test constraints_gate-limit-1 {at 40 ps the limit is 2 ps (5% and the floor meet)} -body {
    ::cgate_test::ps [bicorner::constraints_gate::limit 40e-12]
} -result 2.000000

test constraints_gate-limit-2 {at 100 ps the limit is 5 ps (5%)} -body {
    ::cgate_test::ps [bicorner::constraints_gate::limit 100e-12]
} -result 5.000000

test constraints_gate-limit-3 {at 10 ps the limit is the 2 ps floor} -body {
    ::cgate_test::ps [bicorner::constraints_gate::limit 10e-12]
} -result 2.000000

test constraints_gate-limit-4 {a negative direct value (a hold time) takes 5% of its size: -100 ps gives 5 ps} -body {
    ::cgate_test::ps [bicorner::constraints_gate::limit -100e-12]
} -result 5.000000

# worst: exactly at the limit passes, 0.01 ps past fails

test constraints_gate-worst-1 {table 12 ps against direct 10 ps: error 2 ps, exactly the 2 ps floor, passes} -body {
    dict get [bicorner::constraints_gate::worst {{c/D/setup_rising/rise_constraint 12e-12 10e-12}}] pass
} -result 1

test constraints_gate-worst-2 {table 12.01 ps against direct 10 ps: 0.01 ps past the floor, fails} -body {
    dict get [bicorner::constraints_gate::worst {{c/D/setup_rising/rise_constraint 12.01e-12 10e-12}}] pass
} -result 0

test constraints_gate-worst-3 {table 105 ps against direct 100 ps: error 5 ps, exactly 5%, passes} -body {
    dict get [bicorner::constraints_gate::worst {{c/D/setup_rising/rise_constraint 105e-12 100e-12}}] pass
} -result 1

test constraints_gate-worst-4 {table 105.01 ps against direct 100 ps: 0.01 ps past 5%, fails} -body {
    dict get [bicorner::constraints_gate::worst {{c/D/setup_rising/rise_constraint 105.01e-12 100e-12}}] pass
} -result 0

test constraints_gate-worst-5 {a table below the direct value: 95 ps against 100 ps passes, 94.99 ps fails} -body {
    list [dict get [bicorner::constraints_gate::worst {{a 95e-12 100e-12}}] pass] \
        [dict get [bicorner::constraints_gate::worst {{a 94.99e-12 100e-12}}] pass]
} -result {1 0}

test constraints_gate-worst-6 {the worst dict: item, error, limit and ratio of a 3 ps miss at 40 ps} -body {
    set w [bicorner::constraints_gate::worst {{c/D/hold_rising/fall_constraint 43e-12 40e-12}}]
    list [dict get $w item] [::cgate_test::ps [dict get $w error]] [::cgate_test::ps [dict get $w limit]] \
        [format %.6f [dict get $w ratio]] [dict get $w pass]
} -result {c/D/hold_rising/fall_constraint 3.000000 2.000000 1.500000 0}

# Two items: a (error 1.5 ps of 2 ps, ratio 0.75) and b (error 4 ps of 5 ps at 100 ps, ratio 0.8):
# b has the larger error over its limit though a is nearer in ps.
test constraints_gate-worst-7 {unequal errors, order a b: the worst is b by ratio} -body {
    set w [bicorner::constraints_gate::worst {{a 11.5e-12 10e-12} {b 104e-12 100e-12}}]
    list [dict get $w item] [format %.4f [dict get $w ratio]] [dict get $w pass]
} -result {b 0.8000 1}

test constraints_gate-worst-8 {unequal errors, order b a: the worst is still b} -body {
    set w [bicorner::constraints_gate::worst {{b 104e-12 100e-12} {a 11.5e-12 10e-12}}]
    list [dict get $w item] [format %.4f [dict get $w ratio]] [dict get $w pass]
} -result {b 0.8000 1}

test constraints_gate-worst-9 {one failing item among passing ones fails the gate, in either place} -body {
    list [dict get [bicorner::constraints_gate::worst {{a 10e-12 10e-12} {b 20e-12 10e-12}}] item] \
        [dict get [bicorner::constraints_gate::worst {{b 20e-12 10e-12} {a 10e-12 10e-12}}] item] \
        [dict get [bicorner::constraints_gate::worst {{b 20e-12 10e-12} {a 10e-12 10e-12}}] pass]
} -result {b b 0}

test constraints_gate-worst-10 {an empty list fails: a gate with nothing to judge does not pass} -body {
    fails { bicorner::constraints_gate::worst {} }
} -result {no constraint table to judge}

test constraints_gate-worst-11 {a table value that is not a number fails naming the item} -body {
    fails { bicorner::constraints_gate::worst {{a 10e-12 10e-12} {c/D/setup_rising/rise_constraint nan 10e-12}}}
} -result {c/D/setup_rising/rise_constraint: 'nan' is not a finite number}

test constraints_gate-worst-12 {a direct value that is not a number fails naming the item} -body {
    fails { bicorner::constraints_gate::worst {{c/D/hold_rising/rise_constraint 10e-12 {}}} }
} -result {c/D/hold_rising/rise_constraint: '' is not a finite number}

# points: three off-grid points on a table's own index

# index_1 {0.01 0.1 0.5 1.5} (4 points, middle cell 1) by index_2 {0.02 0.3 1.0} (3 points, middle
# cell 0):
#   quarter of the first cell:   0.01 + 0.25 * 0.09 = 0.0325     0.02 + 0.25 * 0.28 = 0.09
#   centre of the middle cell:   (0.1 + 0.5) / 2 = 0.3            (0.02 + 0.3) / 2 = 0.16
#   three quarters of the last:  0.5 + 0.75 * 1.0 = 1.25          0.3 + 0.75 * 0.7 = 0.825
test constraints_gate-points-1 {unequal, non-uniform indices: the two corners and the middle cell's centre} -body {
    lmap p [bicorner::constraints_gate::points {0.01 0.1 0.5 1.5} {0.02 0.3 1.0}] {
        lmap x $p {format %.6f $x}
    }
} -result {{0.032500 0.090000} {0.300000 0.160000} {1.250000 0.825000}}

test constraints_gate-points-2 {the axes are not swapped: index_1 gives the first coordinate} -body {
    lmap p [bicorner::constraints_gate::points {0.02 0.3 1.0} {0.01 0.1 0.5 1.5}] {
        lmap x $p {format %.6f $x}
    }
} -result {{0.090000 0.032500} {0.160000 0.300000} {0.825000 1.250000}}

# A 2-point axis has one cell, which is first, middle and last: its three coordinates are a
# quarter, half and three quarters into it, still three distinct points.
test constraints_gate-points-3 {a 2-point axis against a 3-point one: three distinct points in its one cell} -body {
    lmap p [bicorner::constraints_gate::points {0.1 0.5} {0.02 0.3 1.0}] {
        lmap x $p {format %.6f $x}
    }
} -result {{0.200000 0.090000} {0.300000 0.160000} {0.400000 0.825000}}

test constraints_gate-points-4 {no point is an index point on either axis} -body {
    set idx1 {0.01 0.1 0.5 1.5}
    set idx2 {0.02 0.3 1.0}
    set on 0
    foreach p [bicorner::constraints_gate::points $idx1 $idx2] {
        lassign $p t c
        if {[lsearch -real $idx1 $t] >= 0 || [lsearch -real $idx2 $c] >= 0} { incr on }
    }
    set on
} -result 0

test constraints_gate-points-5 {an index of one point fails naming its axis} -body {
    list [fails { bicorner::constraints_gate::points {0.5} {0.1 0.5} }] \
        [fails { bicorner::constraints_gate::points {0.1 0.5} {} }]
} -result {{index_1 has 1 point(s), the gate needs at least 2} {index_2 has 0 point(s), the gate needs at least 2}}

test constraints_gate-points-6 {a non-increasing index fails naming its axis and the two values} -body {
    list [fails { bicorner::constraints_gate::points {0.1 0.5 0.5} {0.1 0.5} }] \
        [fails { bicorner::constraints_gate::points {0.1 0.5} {0.5 0.1} }]
} -result {{index_1 is not strictly increasing: 0.5 then 0.5} {index_2 is not strictly increasing: 0.5 then 0.1}}

test constraints_gate-points-7 {an index entry that is not a number fails} -body {
    fails { bicorner::constraints_gate::points {0.1 x 0.5} {0.1 0.5} }
} -result {index_1 entry 'x' is not a number}

# table_worsts: each table's worst point

# Table a: points with errors 1 ps (ratio 0.5) and 1.8 ps (ratio 0.9) of 2 ps; table b: 3 ps of
# 5 ps at 100 ps (ratio 0.6) and 0.5 ps (ratio 0.25).
set rows_a {{a 1e-10 2e-10 11e-12 10e-12} {a 3e-10 4e-10 21.8e-12 20e-12}}
set rows_b {{b 1e-10 2e-10 103e-12 100e-12} {b 3e-10 4e-10 10.5e-12 10e-12}}

test constraints_gate-table-worsts-1 {unequal errors in one table, in both orders: the worse point is kept with its pair} -body {
    set w1 [dict get [bicorner::constraints_gate::table_worsts $rows_a] a]
    set w2 [dict get [bicorner::constraints_gate::table_worsts [lreverse $rows_a]] a]
    lmap w [list $w1 $w2] {
        list [dict get $w item] [::cgate_test::ps [dict get $w related]] [::cgate_test::ps [dict get $w constrained]] \
            [::cgate_test::ps [dict get $w error]] [format %.4f [dict get $w ratio]] [dict get $w pass]
    }
} -result {{a 300.000000 400.000000 1.800000 0.9000 1} {a 300.000000 400.000000 1.800000 0.9000 1}}

test constraints_gate-table-worsts-2 {two tables, rows interleaved: one worst each, in the order of the rows} -body {
    set rows [list [lindex $rows_b 1] [lindex $rows_a 0] [lindex $rows_b 0] [lindex $rows_a 1]]
    set tw [bicorner::constraints_gate::table_worsts $rows]
    list [dict keys $tw] [::cgate_test::ps [dict get $tw b error]] [::cgate_test::ps [dict get $tw a error]]
} -result {{b a} 3.000000 1.800000}

test constraints_gate-table-worsts-3 {0.01 ps past the 2 ps floor at one point fails its table, whatever the order} -body {
    set rows {{a 1e-10 2e-10 10e-12 10e-12} {a 3e-10 4e-10 12.01e-12 10e-12} {a 5e-10 6e-10 11e-12 10e-12}}
    list [dict get [bicorner::constraints_gate::table_worsts $rows] a pass] \
        [dict get [bicorner::constraints_gate::table_worsts [lreverse $rows]] a pass] \
        [::cgate_test::ps [dict get [bicorner::constraints_gate::table_worsts $rows] a constrained]]
} -result {0 0 400.000000}

test constraints_gate-table-worsts-4 {exactly at the limit passes: 2 ps at 10 ps and 5 ps at 100 ps} -body {
    set rows {{a 1e-10 2e-10 12e-12 10e-12} {a 3e-10 4e-10 105e-12 100e-12}}
    set w [dict get [bicorner::constraints_gate::table_worsts $rows] a]
    list [format %.6f [dict get $w ratio]] [dict get $w pass]
} -result {1.000000 1}

test constraints_gate-table-worsts-5 {0.01 ps past 5% of 100 ps fails} -body {
    dict get [bicorner::constraints_gate::table_worsts {{a 1e-10 2e-10 105.01e-12 100e-12}}] a pass
} -result 0

test constraints_gate-table-worsts-6 {the overall worst of the table worsts, in both orders} -body {
    set tw [bicorner::constraints_gate::table_worsts [concat $rows_a $rows_b]]
    set items [lmap {k d} $tw {list $k [dict get $d table] [dict get $d direct]}]
    list [dict get [bicorner::constraints_gate::worst $items] item] [dict get [bicorner::constraints_gate::worst [lreverse $items]] item]
} -result {a a}

test constraints_gate-table-worsts-7 {no rows fail: a gate with nothing to judge does not pass} -body {
    fails { bicorner::constraints_gate::table_worsts {} }
} -result {no constraint table to judge}

test constraints_gate-table-worsts-8 {a direct value that is not a number fails naming the table and point} -body {
    fails { bicorner::constraints_gate::table_worsts {{a 1e-10 2e-10 10e-12 10e-12} {b 3e-10 4e-10 10e-12 nan}} }
} -result {b 3e-10 4e-10: 'nan' is not a finite number}

# tables and table_value: a written cell group

# A cell group as the writer gives it: pin D with a setup_rising timing holding rise_constraint and
# fall_constraint 3x3 tables (index in ns, corners all different), and pin CLK with a
# min_pulse_width table, which is no constraint the gate judges.
set lib_text {
library (cgate_case) {
    time_unit : "1ns" ;
    cell ("case_dfrtp") {
        pin ("D") {
            direction : "input" ;
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                rise_constraint ("constraint_template_3x3") {
                    index_1 ("0.1, 0.5, 1.5") ;
                    index_2 ("0.1, 0.5, 1.5") ;
                    values ("0.10, 0.14, 0.22", \
                            "0.12, 0.17, 0.26", \
                            "0.18, 0.25, 0.37") ;
                }
                fall_constraint ("constraint_template_2x3") {
                    index_1 ("0.1, 0.5") ;
                    index_2 ("0.1, 0.4, 1.5") ;
                    values ("0.05, 0.07, 0.11", \
                            "0.06, 0.09, 0.13") ;
                }
            }
        }
        pin ("CLK") {
            direction : "input" ;
            timing () {
                related_pin : "CLK" ;
                timing_type : min_pulse_width ;
                rise_constraint ("mpw_template_3") {
                    index_1 ("0.1, 0.5, 1.5") ;
                    values ("0.20, 0.25, 0.40") ;
                }
            }
        }
    }
}
}
set lib [bicorner::liberty::read_string $lib_text cgate_case.lib]
set cg [lindex [bicorner::liberty::find $lib cell case_dfrtp] 0]

test constraints_gate-tables-1 {tables keeps the setup_rising tables, each with its own index, and leaves min_pulse_width out} -body {
    lmap t [bicorner::constraints_gate::tables $cg] {
        list [dict get $t pin] [dict get $t related] [dict get $t timing_type] [dict get $t table] \
            [dict get $t values index_1] [dict get $t values index_2]
    }
} -result {{D CLK setup_rising rise_constraint {0.1 0.5 1.5} {0.1 0.5 1.5}} {D CLK setup_rising fall_constraint {0.1 0.5} {0.1 0.4 1.5}}}

test constraints_gate-tables-2 {a cell group with no constraint table gives none} -body {
    bicorner::constraints_gate::tables [bicorner::liberty::read_string {cell ("bare") { pin ("D") { direction : "input" ; } } } bare.lib]
} -result {}

test constraints_gate-tables-3 {a constraint timing group without related_pin fails} -body {
    set g [bicorner::liberty::read_string {cell ("c") { pin ("D") { timing () { timing_type : hold_rising ;
        rise_constraint ("t") { index_1 ("0.1, 0.5") ; index_2 ("0.1, 0.5") ; values ("1, 2", "3, 4") ; } } } } } c.lib]
    fails { bicorner::constraints_gate::tables $g }
} -result {attribute 'related_pin' not found in timing ()}

# The rise_constraint at related 1.25 ns (index_1 last interval [0.5, 1.5], t = 0.75) and
# constrained 0.75 ns (index_2 last interval [0.5, 1.5], u = 0.25); the cell's corners 0.17, 0.26,
# 0.25 and 0.37 all differ:
#   row 0.5: 0.17 + 0.25 * (0.26 - 0.17) = 0.1925;  row 1.5: 0.25 + 0.25 * (0.37 - 0.25) = 0.28
#   0.1925 + 0.75 * (0.28 - 0.1925) = 0.258125 ns = 258.125 ps
# Swapped axes (0.75, 1.25) would give 0.263125 ns.
test constraints_gate-table-value-1 {bilinear off the grid in both axes, in the last interval, in seconds} -body {
    set t [dict get [lindex [bicorner::constraints_gate::tables $cg] 0] values]
    list [::cgate_test::ps [bicorner::constraints_gate::table_value $t 1.25 0.75 1e-9]] \
        [::cgate_test::ps [bicorner::constraints_gate::table_value $t 0.75 1.25 1e-9]]
} -result {258.125000 263.125000}

# The same table in a library whose time unit is 1 ps reads 258.125 ps as 0.258125 ps.
test constraints_gate-table-value-2 {the time scale converts the table's units to seconds} -body {
    set t [dict get [lindex [bicorner::constraints_gate::tables $cg] 0] values]
    ::cgate_test::ps [bicorner::constraints_gate::table_value $t 1.25 0.75 1e-12]
} -result 0.258125

# The fall_constraint's gate points, on its own 2 x 3 index: index_1 {0.1 0.5} gives 0.2, 0.3, 0.4;
# index_2 {0.1 0.4 1.5} gives 0.175, 0.25, 1.225. At (0.2, 0.175), t = 0.25, u = 0.25:
#   row 0.1: 0.05 + 0.25 * 0.02 = 0.055;  row 0.5: 0.06 + 0.25 * 0.03 = 0.0675
#   0.055 + 0.25 * 0.0125 = 0.058125 ns
test constraints_gate-table-value-3 {the small-slew corner of a table on its own index} -body {
    set t [dict get [lindex [bicorner::constraints_gate::tables $cg] 1] values]
    set p [lindex [bicorner::constraints_gate::points [dict get $t index_1] [dict get $t index_2]] 0]
    list [lmap x $p {format %.6f $x}] [::cgate_test::ps [bicorner::constraints_gate::table_value $t {*}$p 1e-9]]
} -result {{0.200000 0.175000} 58.125000}

# judge: a table's gate points against the direct bisections

# The fall_constraint's three points (0.2, 0.175), (0.3, 0.25), (0.4, 1.225) ns read 58.125 ps (as
# above), 67.5 ps (t = u = 0.5: rows 0.06 and 0.075) and 115 ps (t = u = 0.75: rows 0.1 and 0.12).
set fall [dict get [lindex [bicorner::constraints_gate::tables $cg] 1] values]
set fall_pairs [bicorner::constraints_gate::points [dict get $fall index_1] [dict get $fall index_2]]

# direct results {{TREL TCON} {rise/setup BCDICT}} at the fall_constraint's points, one status
# line of LINES a point
proc ::cgate_test::results {pairs lines} {
    set out {}
    foreach p $pairs l $lines {
        lassign $p t c
        dict set out [list [expr {$t * 1e-9}] [expr {$c * 1e-9}]] rise/setup $l
    }
    return $out
}

test constraints_gate-judge-1 {each point's table value beside its direct value, in seconds} -body {
    set r [::cgate_test::results $fall_pairs {{status converged value 58} {status converged value 68} {status converged value 116}}]
    lmap row [bicorner::constraints_gate::judge c/D/setup_rising/fall_constraint $fall $fall_pairs $r rise/setup 1e-9] {
        lassign $row key t c tv dv
        list $key [::cgate_test::ps $t] [::cgate_test::ps $c] [::cgate_test::ps $tv] [::cgate_test::ps $dv]
    }
} -result {{c/D/setup_rising/fall_constraint 200.000000 175.000000 58.125000 58.000000} {c/D/setup_rising/fall_constraint 300.000000 250.000000 67.500000 68.000000} {c/D/setup_rising/fall_constraint 400.000000 1225.000000 115.000000 116.000000}}

test constraints_gate-judge-2 {an unflat or unbracketed direct bisection fails naming the table and the point} -body {
    set r [::cgate_test::results $fall_pairs {{status converged value 58} {status unflat value 0} {status converged value 116}}]
    set r2 [::cgate_test::results $fall_pairs {{status converged value 58} {status converged value 68} {status unbracketed value 0}}]
    list [fails { bicorner::constraints_gate::judge c/D/setup_rising/fall_constraint $fall $fall_pairs $r rise/setup 1e-9 }] \
        [fails { bicorner::constraints_gate::judge c/D/setup_rising/fall_constraint $fall $fall_pairs $r2 rise/setup 1e-9 }]
} -result {{c/D/setup_rising/fall_constraint at related 300.00 ps, constrained 250.00 ps: the direct bisection is unflat} {c/D/setup_rising/fall_constraint at related 400.00 ps, constrained 1225.00 ps: the direct bisection is unbracketed}}

test constraints_gate-judge-3 {a point with no direct bisection, or another end's only, fails} -body {
    set r [::cgate_test::results $fall_pairs {{status converged value 58} {status converged value 68} {status converged value 116}}]
    list [fails { bicorner::constraints_gate::judge t $fall $fall_pairs [dict remove $r [lindex [dict keys $r] 0]] rise/setup 1e-9 }] \
        [fails { bicorner::constraints_gate::judge t $fall $fall_pairs $r fall/hold 1e-9 }]
} -result {{t at related 200.00 ps, constrained 175.00 ps: no direct bisection} {t at related 200.00 ps, constrained 175.00 ps: no direct bisection}}

# run: inputs that must fail before any simulation

set tmp [file join [::tcltest::configure -tmpdir] cgate.[pid]]
file mkdir $tmp
set fake_spec [dict create library sky130_fd_sc_hd kit_root /nonexistent cells {}]
set fake_kit [dict create header [dict create time_scale 1e-9]]

test constraints_gate-run-1 {a missing library file fails and leaves no report} -body {
    set out [file join $tmp missing]
    file mkdir $out
    bicorner::util::write_file [file join $out report.txt] "an earlier pass\n"
    list [fails { bicorner::constraints_gate::run $fake_spec $fake_kit [file join $tmp none.lib] $out }] \
        [file exists [file join $out report.txt]]
} -result [list "[file join $tmp none.lib]: does not exist" 0]

test constraints_gate-run-2 {an empty library fails: nothing to judge} -body {
    set path [file join $tmp empty.lib]
    bicorner::util::write_file $path "library (empty) { time_unit : \"1ns\" ; }\n"
    fails { bicorner::constraints_gate::run $fake_spec $fake_kit $path [file join $tmp empty] }
} -result {no constraint table to judge}

test constraints_gate-run-3 {a garbled library fails} -body {
    set path [file join $tmp garbled.lib]
    bicorner::util::write_file $path "library (garbled) \{ cell (\"c\") \{ \}\n"
    string match "*garbled.lib*" [fails { bicorner::constraints_gate::run $fake_spec $fake_kit $path [file join $tmp garbled] }]
} -result 1

test constraints_gate-run-4 {a cell the spec does not name fails} -body {
    set path [file join $tmp case.lib]
    bicorner::util::write_file $path $lib_text\n
    fails { bicorner::constraints_gate::run $fake_spec $fake_kit $path [file join $tmp case] }
} -result "[file join $tmp case.lib]: the spec does not name cell case_dfrtp"

# with the kit: dfrtp_2 against the kit's own netlist

testConstraint kit [file isdirectory /opt/pdk/sky130A]
if {[testConstraint kit]} {
    set spec [bicorner::spec::read [file join $::bicorner::root spec ci.spec]]
    set kit [bicorner::kit::load $spec typical]
}

# a written library of dfrtp_2 with one constraint timing group of pin PIN related to RELATED,
# of type TTYPE, holding one TABLE on the index IDX (ns) both ways, every value V ns
proc ::cgate_test::dfrtp_lib {path pin related ttype table idx v} {
    set n [llength $idx]
    set row [join [lrepeat $n $v] {, }]
    set values [join [lrepeat $n "\"$row\""] {, }]
    bicorner::util::write_file $path "library (cgate_kit) {\n time_unit : \"1ns\" ;\n cell (\"sky130_fd_sc_hd__dfrtp_2\") {\n\
        pin (\"$pin\") {\n timing () {\n related_pin : \"$related\" ;\n timing_type : $ttype ;\n\
        $table (\"t\") {\n index_1 (\"[join $idx {, }]\") ;\n index_2 (\"[join $idx {, }]\") ;\n\
        values ($values) ;\n }\n }\n }\n }\n}\n"
    return $path
}

test constraints_gate-kit-1 {a table that no spec arc fills fails naming it} -constraints kit -body {
    set path [::cgate_test::dfrtp_lib [file join $tmp nomatch.lib] D RESET_B setup_rising rise_constraint {0.01 0.5} 0.1]
    fails { bicorner::constraints_gate::run $spec $kit $path [file join $tmp nomatch] }
} -result {sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint has no direct counterpart in the spec}

test constraints_gate-kit-2 {a written table on a one-point index fails naming the table} -constraints kit -body {
    set path [::cgate_test::dfrtp_lib [file join $tmp onepoint.lib] D CLK setup_rising rise_constraint {0.5} 0.1]
    fails { bicorner::constraints_gate::run $spec $kit $path [file join $tmp onepoint] }
} -result {sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint: index_1 has 1 point(s), the gate needs at least 2}

# The D setup rise_constraint of dfrtp_2 is tens of ps; a table of 1 ns everywhere misses at each
# of its three points, and the report holds the table's worst and the overall line.
test constraints_gate-kit-3 {a table far from the direct bisections misses: one table line, MISSED, the report written} -constraints kit -body {
    set path [::cgate_test::dfrtp_lib [file join $tmp far.lib] D CLK setup_rising rise_constraint {0.01 0.5} 1.0]
    set out [file join $tmp far]
    set m [fails { bicorner::constraints_gate::run $spec $kit $path $out }]
    set report [string trimright [bicorner::util::read_file [file join $out report.txt]] \n]
    set lines [split $m \n]
    list [llength $lines] [string match "sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint *table   1000.00 ps*" [lindex $lines 1]] \
        [string match "direct bisections: 3 table points, * transients, * s" [lindex $lines 2]] \
        [string match "worst: sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint at related * ps, *: MISSED" [lindex $lines 3]] \
        [expr {$report eq $m}]
} -result {4 1 1 1 1}

file delete -force $tmp
cleanupTests
