# Tests of tcl/util.tcl.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

set tmp [file join [::tcltest::configure -tmpdir] util.[pid]]
file mkdir $tmp

# files

test util-read-1 {read_file of a missing file fails naming the path} -body {
    set p [file join $tmp absent.txt]
    expr {[fails { bicorner::util::read_file $p }] eq "$p: cannot be read: no such file or directory"}
} -result 1

test util-read-2 {read_file with an encoding reads utf-8 text back as written} -body {
    set p [file join $tmp utf8.txt]
    set f [open $p w]
    fconfigure $f -encoding utf-8
    puts -nonewline $f "\u00b5m"
    close $f
    bicorner::util::read_file $p utf-8
} -result "\u00b5m"

test util-write-1 {write_file leaves no temporary file; an open reader keeps the old text, a new one gets the new} -body {
    set dir [file join $tmp write]
    file mkdir $dir
    set p [file join $dir out.txt]
    bicorner::util::write_file $p "old text\n"
    set f [open $p r]
    bicorner::util::write_file $p "new text\n"
    set seen [read $f]
    close $f
    list $seen [bicorner::util::read_file $p] [glob -tails -directory $dir *]
} -result [list "old text\n" "new text\n" out.txt]

test util-write-2 {write_file into a folder that does not exist fails naming the path} -body {
    set p [file join $tmp nofolder out.txt]
    expr {[fails { bicorner::util::write_file $p text }] eq "$p: cannot be written: no such file or directory"}
} -result 1

# number

test util-number-1 {decimal texts at the edges are numbers: -.5, 2., 1e308, and 010 as ten} -body {
    lmap v {-.5 2. 1e308 010} { bicorner::util::number $v slew }
} -result {-0.5 2.0 1e+308 10.0}

test util-number-2 {1e309, 0x10, Inf, NaN, the empty text and 1,5 fail naming WHAT} -body {
    lmap v {1e309 0x10 Inf NaN {} 1,5} { fails { bicorner::util::number $v slew } }
} -result {{slew: '1e309' is not a finite number} {slew: '0x10' is not a finite number} {slew: 'Inf' is not a finite number} {slew: 'NaN' is not a finite number} {slew: '' is not a finite number} {slew: '1,5' is not a finite number}}

# range

test util-range-1 {range N counts 0 .. N-1: 0, 1 and 3} -body {
    list [bicorner::util::range 0] [bicorner::util::range 1] [bicorner::util::range 3]
} -result {{} 0 {0 1 2}}

test util-range-2 {range FROM TO counts FROM .. TO, empty when TO is below FROM} -body {
    list [bicorner::util::range 1 3] [bicorner::util::range 3 3] [bicorner::util::range 3 2]
} -result {{1 2 3} 3 {}}

# options

test util-options-1 {-name value pairs become a dict without the dashes} -body {
    list [bicorner::util::options bisection {-tolerance_ps 0.25 -iterations 24} {tolerance_ps iterations}] \
        [bicorner::util::options bisection {} {tolerance_ps iterations}]
} -result {{tolerance_ps 0.25 iterations 24} {}}

test util-options-2 {a missing value, an unknown name and a name without a dash fail} -body {
    set allowed {tolerance_ps iterations}
    list [fails { bicorner::util::options bisection {-tolerance_ps 0.25 -iterations} $allowed }] \
        [fails { bicorner::util::options bisection {-tolerance_ps 0.25 -steps 24} $allowed }] \
        [fails { bicorner::util::options bisection {tolerance_ps 0.25} $allowed }]
} -result {{bisection: option -iterations has no value} {bisection: unknown option -steps (expected -tolerance_ps, -iterations)} {bisection: unknown option tolerance_ps (expected -tolerance_ps, -iterations)}}

# arity

test util-arity-1 {plain names: the exact count passes, one too few and one too many fail} -body {
    list [fails { bicorner::util::arity "bicorner kit" {SPEC ENV} {ci.spec typical} }] \
        [fails { bicorner::util::arity "bicorner kit" {SPEC ENV} {ci.spec} }] \
        [fails { bicorner::util::arity "bicorner kit" {SPEC ENV} {ci.spec typical slow} }]
} -result {{} {usage: bicorner kit SPEC ENV} {usage: bicorner kit SPEC ENV}}

test util-arity-2 {?X? is optional: without and with it pass, one past it fails} -body {
    set usage {SPEC ?ENV?}
    list [fails { bicorner::util::arity step $usage {a} }] [fails { bicorner::util::arity step $usage {a b} }] \
        [fails { bicorner::util::arity step $usage {} }] [fails { bicorner::util::arity step $usage {a b c} }]
} -result {{} {} {usage: step SPEC ?ENV?} {usage: step SPEC ?ENV?}}

test util-arity-3 {X... takes one or more: none fails, one and four pass} -body {
    set usage {SPEC RUN...}
    list [fails { bicorner::util::arity report $usage {a} }] [fails { bicorner::util::arity report $usage {a b} }] \
        [fails { bicorner::util::arity report $usage {a b c d e} }]
} -result {{usage: report SPEC RUN...} {} {}}

test util-arity-4 {?X...? takes zero or more: none and three pass, a missing name before it fails} -body {
    set usage {SPEC ?ARC...?}
    list [fails { bicorner::util::arity sim $usage {a} }] [fails { bicorner::util::arity sim $usage {a b c d} }] \
        [fails { bicorner::util::arity sim $usage {} }]
} -result {{} {} {usage: sim SPEC ?ARC...?}}

file delete -force $tmp
cleanupTests
