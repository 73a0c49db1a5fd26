package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
namespace eval ::cgate_test {}

# Returns the message of the error SCRIPT raises, or "no error".
proc ::cgate_test::message {script} {
    if {[catch {uplevel 1 $script} m]} {
        return $m
    }
    return "no error"
}

# Returns X seconds in ps rounded to 1e-6 ps, for comparing computed values.
proc ::cgate_test::ps {x} {
    return [format %.6f [expr {$x * 1e12}]]
}

# --- limit: max(5% of the direct value, 2 ps)

test cgate-limit-1 {at 40 ps the limit is 2 ps (5% and the floor meet)} -body {
    ::cgate_test::ps [bicorner::cgate::limit 40e-12]
} -result 2.000000

test cgate-limit-2 {at 100 ps the limit is 5 ps (5%)} -body {
    ::cgate_test::ps [bicorner::cgate::limit 100e-12]
} -result 5.000000

test cgate-limit-3 {at 10 ps the limit is the 2 ps floor} -body {
    ::cgate_test::ps [bicorner::cgate::limit 10e-12]
} -result 2.000000

test cgate-limit-4 {a negative direct value (a hold time) takes 5% of its size: -100 ps gives 5 ps} -body {
    ::cgate_test::ps [bicorner::cgate::limit -100e-12]
} -result 5.000000

# --- worst: exactly at the limit passes, 0.01 ps past fails

test cgate-worst-1 {table 12 ps against direct 10 ps: error 2 ps, exactly the 2 ps floor, passes} -body {
    dict get [bicorner::cgate::worst {{c/D/setup_rising/rise_constraint 12e-12 10e-12}}] pass
} -result 1

test cgate-worst-2 {table 12.01 ps against direct 10 ps: 0.01 ps past the floor, fails} -body {
    dict get [bicorner::cgate::worst {{c/D/setup_rising/rise_constraint 12.01e-12 10e-12}}] pass
} -result 0

test cgate-worst-3 {table 105 ps against direct 100 ps: error 5 ps, exactly 5%, passes} -body {
    dict get [bicorner::cgate::worst {{c/D/setup_rising/rise_constraint 105e-12 100e-12}}] pass
} -result 1

test cgate-worst-4 {table 105.01 ps against direct 100 ps: 0.01 ps past 5%, fails} -body {
    dict get [bicorner::cgate::worst {{c/D/setup_rising/rise_constraint 105.01e-12 100e-12}}] pass
} -result 0

test cgate-worst-5 {a table below the direct value: 95 ps against 100 ps passes, 94.99 ps fails} -body {
    list [dict get [bicorner::cgate::worst {{a 95e-12 100e-12}}] pass] \
        [dict get [bicorner::cgate::worst {{a 94.99e-12 100e-12}}] pass]
} -result {1 0}

test cgate-worst-6 {the worst dict: item, error, limit and ratio of a 3 ps miss at 40 ps} -body {
    set w [bicorner::cgate::worst {{c/D/hold_rising/fall_constraint 43e-12 40e-12}}]
    list [dict get $w item] [::cgate_test::ps [dict get $w error]] [::cgate_test::ps [dict get $w limit]] \
        [format %.6f [dict get $w ratio]] [dict get $w pass]
} -result {c/D/hold_rising/fall_constraint 3.000000 2.000000 1.500000 0}

# Two items: a (error 1.5 ps of 2 ps, ratio 0.75) and b (error 4 ps of 5 ps at 100 ps, ratio 0.8):
# b has the larger error over its limit though a is nearer in ps.
test cgate-worst-7 {unequal errors, order a b: the worst is b by ratio} -body {
    set w [bicorner::cgate::worst {{a 11.5e-12 10e-12} {b 104e-12 100e-12}}]
    list [dict get $w item] [format %.4f [dict get $w ratio]] [dict get $w pass]
} -result {b 0.8000 1}

test cgate-worst-8 {unequal errors, order b a: the worst is still b} -body {
    set w [bicorner::cgate::worst {{b 104e-12 100e-12} {a 11.5e-12 10e-12}}]
    list [dict get $w item] [format %.4f [dict get $w ratio]] [dict get $w pass]
} -result {b 0.8000 1}

test cgate-worst-9 {one failing item among passing ones fails the gate, in either place} -body {
    list [dict get [bicorner::cgate::worst {{a 10e-12 10e-12} {b 20e-12 10e-12}}] item] \
        [dict get [bicorner::cgate::worst {{b 20e-12 10e-12} {a 10e-12 10e-12}}] item] \
        [dict get [bicorner::cgate::worst {{b 20e-12 10e-12} {a 10e-12 10e-12}}] pass]
} -result {b b 0}

test cgate-worst-10 {an empty list fails: a gate with nothing to judge does not pass} -body {
    ::cgate_test::message { bicorner::cgate::worst {} }
} -result {constraints gate: no constraint table to judge}

test cgate-worst-11 {a table value that is not a number fails naming the item} -body {
    ::cgate_test::message { bicorner::cgate::worst {{a 10e-12 10e-12} {c/D/setup_rising/rise_constraint nan 10e-12}}}
} -result {constraints gate: c/D/setup_rising/rise_constraint: "nan" is not a number}

test cgate-worst-12 {a direct value that is not a number fails naming the item} -body {
    ::cgate_test::message { bicorner::cgate::worst {{c/D/hold_rising/rise_constraint 10e-12 {}}} }
} -result {constraints gate: c/D/hold_rising/rise_constraint: "" is not a number}

# --- items: a written cell group looked up at the gate's slew pair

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
                fall_constraint ("constraint_template_3x3") {
                    index_1 ("0.1, 0.5, 1.5") ;
                    index_2 ("0.1, 0.5, 1.5") ;
                    values ("0.05, 0.07, 0.11", \
                            "0.06, 0.09, 0.13", \
                            "0.10, 0.12, 0.19") ;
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
set direct [dict create \
    D/setup_rising/rise_constraint {status converged value 170e-12} \
    D/setup_rising/fall_constraint {status converged value 84e-12}]

# The gate's slew pair: related (index_1) 0.2 ns, constrained (index_2) 0.75 ns.
#   index_1 0.2: interval [0.1, 0.5], t = 0.25; index_2 0.75: interval [0.5, 1.5], u = 0.25
#   rise_constraint: row 0.1: 0.14 + 0.25 * (0.22 - 0.14) = 0.16
#                    row 0.5: 0.17 + 0.25 * (0.26 - 0.17) = 0.1925
#                    0.16 + 0.25 * (0.1925 - 0.16) = 0.168125 ns = 168.125 ps
#   fall_constraint: row 0.1: 0.07 + 0.25 * 0.04 = 0.08; row 0.5: 0.09 + 0.25 * 0.04 = 0.10
#                    0.08 + 0.25 * (0.10 - 0.08) = 0.085 ns = 85 ps
# Swapped axes (0.75, 0.2) would give 0.14875 ns for the rise_constraint.
test cgate-items-1 {items looks up each constraint table at the gate's pair, in seconds, beside the direct value} -body {
    lmap it [bicorner::cgate::items case_dfrtp $cg $direct 0.2e-9 0.75e-9 1e-9] {
        list [lindex $it 0] [::cgate_test::ps [lindex $it 1]] [::cgate_test::ps [lindex $it 2]]
    }
} -result {{case_dfrtp/D/setup_rising/rise_constraint 168.125000 170.000000} {case_dfrtp/D/setup_rising/fall_constraint 85.000000 84.000000}}

# rise: error 1.875 ps of 8.5 ps (5% of 170 ps), ratio 0.2206; fall: 1 ps of 4.2 ps, ratio 0.2381.
test cgate-items-2 {items then worst: the fall_constraint (1 ps of 4.2 ps) is worse than the rise (1.875 ps of 8.5 ps)} -body {
    set w [bicorner::cgate::worst [bicorner::cgate::items case_dfrtp $cg $direct 0.2e-9 0.75e-9 1e-9]]
    list [dict get $w item] [::cgate_test::ps [dict get $w error]] [format %.4f [dict get $w ratio]] [dict get $w pass]
} -result {case_dfrtp/D/setup_rising/fall_constraint 1.000000 0.2381 1}

test cgate-items-3 {a written constraint table with no direct bisection fails naming it} -body {
    ::cgate_test::message {
        bicorner::cgate::items case_dfrtp $cg [dict remove $direct D/setup_rising/fall_constraint] 0.2e-9 0.75e-9 1e-9
    }
} -result {constraints gate: case_dfrtp D/setup_rising/fall_constraint has no direct bisection}

test cgate-items-4 {a direct bisection with status unbracketed fails naming it} -body {
    set d2 [dict replace $direct D/setup_rising/rise_constraint {status unbracketed value 0}]
    ::cgate_test::message { bicorner::cgate::items case_dfrtp $cg $d2 0.2e-9 0.75e-9 1e-9 }
} -result {constraints gate: case_dfrtp D/setup_rising/rise_constraint: the direct bisection is unbracketed}

test cgate-items-5 {a cell group with no constraint table gives no items, and worst then fails} -body {
    set bare [bicorner::liberty::read_string {cell ("bare") { pin ("D") { direction : "input" ; } } } bare.lib]
    ::cgate_test::message { bicorner::cgate::worst [bicorner::cgate::items bare $bare {} 0.2e-9 0.75e-9 1e-9] }
} -result {constraints gate: no constraint table to judge}

cleanupTests
