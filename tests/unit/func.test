# Liberty Boolean functions (tcl/kit/func.tcl).
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

test func-eval-1 {sdfrtp next_state: D when SCE is low, SCD when high} -body {
    set f {(D&!SCE) | (SCD&SCE)}
    list [bicorner::func::eval $f {D 1 SCD 0 SCE 0}] [bicorner::func::eval $f {D 1 SCD 0 SCE 1}] \
        [bicorner::func::eval $f {D 0 SCD 1 SCE 0}] [bicorner::func::eval $f {D 0 SCD 1 SCE 1}]
} -result {1 0 0 1}

test func-eval-2 {precedence: not over xor over and over or; juxtaposition and postfix not} -body {
    list [bicorner::func::eval {A | B & C} {A 0 B 1 C 0}] [bicorner::func::eval {A ^ B C} {A 1 B 1 C 0}] \
        [bicorner::func::eval {A' + B} {A 1 B 0}] [bicorner::func::eval {!(A+B)} {A 0 B 0}] \
        [bicorner::func::eval {CLK*M0} {CLK 1 M0 1}] [bicorner::func::eval {1 & !0} {}]
} -result {0 1 0 1 1 1}

test func-eval-3 {a pin without a value fails naming it} -body {
    bicorner::func::eval {(D&DE) | (IQ&!DE)} {D 1 DE 0}
} -returnCodes error -result {function "(D&DE) | (IQ&!DE)": no value for IQ}

test func-eval-4 {garbled functions fail: an open bracket, a stray character, a dangling operator} -body {
    lmap f {{(A & B} {A $ B} {A &}} { catch {bicorner::func::eval $f {A 1 B 1}} }
} -result {1 1 1}

test func-pins-1 {pins in order of first use} -body {
    bicorner::func::pins {(D&DE) | (IQ&!DE)}
} -result {D DE IQ}

test func-solutions-1 {edfxtp next_state = 0 with IQ fixed to 1: D=0 DE=1 only} -body {
    bicorner::func::solutions {(D&DE) | (IQ&!DE)} 0 {IQ 1}
} -result {{IQ 1 D 0 DE 1}}

test func-solutions-2 {no assignment gives an impossible value} -body {
    bicorner::func::solutions {A | !A} 0
} -result {}

cleanupTests
