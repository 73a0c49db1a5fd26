# Tests of tcl/method/procvars.tcl on the small library of tests/cases and on the kit as installed.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "(PDK_ROOT unset)"}] sky130A]
set kitlib [file join $kit libs.tech combined sky130.lib.spice]
set cases [file join $::bicorner::root tests cases]
set tmp [file join [::tcltest::configure -tmpdir] procvars.[pid]]
file delete -force $tmp
file mkdir $tmp

proc var {a name} {
    foreach v [dict get $a variables] {
        if {[dict get $v name] eq $name} { return $v }
    }
    error "no variable $name"
}

# the facts of the analysis A whose text matches the glob PATTERN
proc facts {a pattern} {
    return [lmap f [dict get $a facts] {expr {[string match $pattern [dict get $f text]] ? $f : [continue]}}]
}

test procvars-kit-1 {the kit's model library is at $PDK_ROOT/sky130A (the kit tests need it)} -body {
    file isfile $kitlib
} -result 1

# text

test procvars-text-1 {statements: + lines join across comments and blank lines, end-of-line comments go} -body {
    set sts [bicorner::procvars::statements ".param a = 1 ; note\n* comment\n\n+ b = 2\nR1 x y 3 \$ ohm\n" t.sp]
    list [lmap statement $sts {dict get $statement text}] [lmap statement $sts {dict get $statement line}] \
        [bicorner::procvars::line_at [lindex $sts 0] 14]
} -result {{{.param a = 1 b = 2} {R1 x y 3}} {1 5} 4}

test procvars-text-2 {statements: a continuation with nothing before it fails naming the file and line} -body {
    fails {bicorner::procvars::statements "* head\n+ a = 1\n" lib.sp}
} -result {lib.sp:2: continuation line with no statement before it}

test procvars-text-3 {assignments: names outside groups split; ==, <= and names in braces do not} -body {
    bicorner::procvars::assignments "M1 d g s b nch l = {l} w = {a == b ? w : 2*w} as='w*(x=1)' nf=2"
} -result {{M1 d g s b nch } {{l {{l}} 15} {w {{a == b ? w : 2*w}} 23} {as 'w*(x=1)' 46} {nf 2 59}}}

test procvars-text-4 {words: blanks inside braces, quotes and parentheses do not split} -body {
    bicorner::procvars::words {X1 a b {1 + 2} 'p q' f(x, y) sub}
} -result {X1 a b {{1 + 2}} {'p q'} {f(x, y)} sub}

# expressions

test procvars-expr-1 {parse: precedence, powers from the left (ngspice 45 gives 64 and -4), {A} + B, quotes} -body {
    set db {values {} globals {} params {}}
    lmap e {{1 + 2*3} {2**3**2} {-2**2} {{1.0+0*0.0} + 2*3} {"-1e-9-2e-9/2"} {'1u*2'} {3 > 2 ? 10 : 20} {2meg} {1.5n}} {
        bicorner::procvars::value db [bicorner::procvars::parse $e test]
    }
} -result {7.0 64.0 -4.0 7.0 -2e-9 2e-6 10.0 2000000.0 1.5e-9}

test procvars-expr-2 {parse: garbled expressions fail naming where they stand} -body {
    lmap e {{1 + * 2} {(1 + 2} {AGAUSS(0,1} {1 2} {1 # 2} {}} {
        fails {bicorner::procvars::parse $e lib.sp:7}
    }
} -result {{lib.sp:7: expression '1 + * 2': unexpected '*' where a value is expected} {lib.sp:7: expression '(1 + 2': '(' is not closed} {lib.sp:7: expression 'AGAUSS(0,1': argument list of agauss( is not closed} {lib.sp:7: expression '1 2': unexpected '2' after a complete expression} {lib.sp:7: cannot read '# 2' in expression '1 # 2'} {lib.sp:7: empty expression}}

test procvars-expr-3 {terms: the factor, the wrapper and the switch that turns a term off} -body {
    set db {values {mc_pr_switch 1.0 mc_mm_switch 0.0 two 2.0} globals {mc_pr_switch 0 mc_mm_switch 1 two 2}
        params {{name MC_PR_SWITCH} {name MC_MM_SWITCH} {name two}}}
    lmap e {{1 + two*MC_PR_SWITCH*AGAUSS(0,3e-9,1)} {1 + MC_PR_SWITCH*EXP(AGAUSS(0,0.1,1))}
            {vth*MC_MM_SWITCH*AGAUSS(0,1,1)/sqrt(l*w)} {GAUSS(0,0.025,1)} {GAUSS(10,0.025,1)} {AUNIF(0,3)}} {
        lindex [bicorner::procvars::judge [lindex [bicorner::procvars::terms db [bicorner::procvars::parse $e t] t {l w}] 0]] 1
    }
} -result {{AGAUSS(0, 3e-9, 1): normal, std a/s = 3e-9, times 2: std 6e-9} {AGAUSS(0, 0.1, 1): normal, std a/s = 0.1, inside EXP (times 1 inside), times 1: adds a log-normal of median 1} {AGAUSS(0, 1, 1): switched off (MC_MM_SWITCH = 0), inert} {GAUSS(0, 0.025, 1): std mu*r/s = 0 (zero mean), inert} {GAUSS(10, 0.025, 1): normal, std mu*r/s = 0.25, times 1: std 0.25} {AUNIF(0, 3): uniform, std a/sqrt(3) = 1.73205, times 1: std 1.73205}}

test procvars-expr-4 {terms: a statistical call with the wrong argument count fails} -body {
    set db {values {} globals {} params {}}
    fails {bicorner::procvars::terms db [bicorner::procvars::parse {AGAUSS(0,1)} t] lib.sp:3}
} -result {lib.sp:3: AGAUSS takes 3 arguments, not 2}

# the small library

set cell [bicorner::procvars::cell_devices [list small_cell $cases/procvars_cell.spice]]
set small [bicorner::procvars::analyse $cases/procvars_lib.spice $cell]

test procvars-case-1 {cell_devices: the devices the cell instantiates, first use of each} -body {
    dict map {d at} $cell {list [dict get $at cell] [file tail [dict get $at file]] [dict get $at line]}
} -result {small_nfet {small_cell procvars_cell.spice 3} small_pass {small_cell procvars_cell.spice 4}}

test procvars-case-2 {AGAUSS: live, std a/s, reaches the cell through the model's lint} -body {
    set v [var $small len_cd]
    list [dict get $v live] [dict get $v std] [dict get $v reaches] [file tail [dict get $v file]]:[dict get $v line] \
        [lmap ch [dict get $v chains] {lmap l $ch {list [lindex $l 0] [file tail [lindex $l 1]] [lindex $l 2]}}]
} -result {1 2e-9 1 procvars_params.spice:2 {{{small_nfet procvars_models.spice 10}}}}

test procvars-case-3 {GAUSS with zero mean: inert, though the cell reads it (through func_cj)} -body {
    set v [var $small junction_cj]
    list [dict get $v live] [dict get $v reaches] [dict get $v why] \
        [lmap ch [dict get $v chains] {lmap l $ch {lindex $l 0}}] \
        [llength [facts $small "1 variable(s) reach the cells but are inert in `.lib mc`: junction_cj (*"]]
} -result {0 1 {GAUSS(0, 0.05, 1): std mu*r/s = 0 (zero mean), inert} {{small_nfet func_cj}} 1}

test procvars-case-4 {GAUSS with a non-zero mean: live, std mu*r/s} -body {
    set v [var $small sheet_rs]
    list [dict get $v live] [dict get $v reaches] [dict get $v std]
} -result {1 1 3.0}

test procvars-case-5 {EXP(AGAUSS): live, inside EXP, no single std} -body {
    set v [var $small well_mult]
    set t [lindex [dict get $v terms] 0]
    list [dict get $v live] [dict get $v reaches] [dict get $v std] [dict get $t wrappers] [dict get $t call_std]
} -result {1 1 {} EXP 0.1}

test procvars-case-6 {a variable that no device reads: live, reaches nothing, and the report says so} -body {
    set v [var $small unused_w]
    list [dict get $v live] [dict get $v reaches] [llength [facts $small "*reach no device of the cells: unused_w; no device of the section reads any of them."]]
} -result {1 0 1}

test procvars-case-7 {a mismatch term inside the device: inert while MC_MM_SWITCH is 0} -body {
    set v [var $small vth_mm]
    list [dict get $v scope] [dict get $v live] [dict get $v reaches] [dict get $v why]
} -result {small_nfet 0 1 {AGAUSS(0, 1, 1): switched off (MC_MM_SWITCH = 0), inert}}

test procvars-case-8 {the live variables that reach the cell, in the order of the file} -body {
    dict get $small live
} -result {len_cd sheet_rs well_mult}

test procvars-case-9 {a device `.lib mc` lacks: not defined there, defined in `.lib tt`, no process variable} -body {
    list [dict get $small devices small_pass defined] \
        [llength [facts $small "small_pass is not defined in `.lib mc`*cannot run under that section."]] \
        [lmap f [facts $small "small_pass is defined in `.lib tt`*"] {list [dict get $f text] [lmap e [lrange [dict get $f evidence] 0 1] {file tail $e}]}]
} -result {0 1 {{{small_pass is defined in `.lib tt` at procvars_pass.spice:3 and reads no `.param` that holds a statistical term; its own text holds 1 statistical term(s), 1 of them inert under the Monte Carlo switches (AGAUSS(0, 1, 1): switched off (MC_MM_SWITCH = 0), inert), so it carries no process variable.} {procvars_pass.spice:3 procvars_pass.spice:8}}}}

test procvars-case-10 {the last .param of a name is the one evaluated, in either order} -body {
    bicorner::util::write_file $tmp/twice_a.spice ".lib mc\n.param d = 1\n.param e = {d*10}\n.param d = 2\n.endl mc\n"
    bicorner::util::write_file $tmp/twice_b.spice ".lib mc\n.param d = 2\n.param e = {d*10}\n.param d = 1\n.endl mc\n"
    lmap f {twice_a twice_b} {
        set db [bicorner::procvars::evaluate_globals [bicorner::procvars::read_section $tmp/$f.spice mc]]
        dict get $db values e
    }
} -result {20.0 10.0}

# failures

test procvars-fail-1 {a garbled expression fails naming its file and line} -body {
    fails {bicorner::procvars::read_section $cases/procvars_garbled.spice mc}
} -result "$cases/procvars_garbled.spice:5: .param bad: expression '{1.0 + * MC_PR_SWITCH*AGAUSS(0,0.1,1)}': unexpected '*' where a value is expected"

test procvars-fail-2 {a missing include, a directive the reader does not read, a missing section} -body {
    bicorner::util::write_file $tmp/inc.spice ".lib mc\n.param a = 1\n.include nothere.spice\n.endl mc\n"
    bicorner::util::write_file $tmp/func.spice ".lib mc\n.func f(x) {2*x}\n.endl mc\n"
    bicorner::util::write_file $tmp/open.spice ".lib mc\n.subckt s a b\nr1 a b 1\n.endl mc\n"
    list [fails {bicorner::procvars::read_section $tmp/inc.spice mc}] \
        [fails {bicorner::procvars::read_section $tmp/func.spice mc}] \
        [fails {bicorner::procvars::read_section $tmp/func.spice tt}] \
        [fails {bicorner::procvars::read_section $tmp/open.spice mc}]
} -result [list "$tmp/inc.spice:3: $tmp/nothere.spice does not exist" \
    "$tmp/func.spice:2: .func is a directive the process-variable reader does not read" \
    "$tmp/func.spice: no section `.lib tt`" "$tmp/open.spice:2: .subckt s has no .ends"]

test procvars-fail-3 {a cell missing from its netlist, and a cell without devices, fail} -body {
    bicorner::util::write_file $tmp/empty.spice ".subckt empty_cell A Y\n.ends\n"
    list [fails {bicorner::procvars::cell_devices [list nocell $cases/procvars_cell.spice]}] \
        [fails {bicorner::procvars::cell_devices [list empty_cell $tmp/empty.spice]}]
} -result [list "$cases/procvars_cell.spice: no .subckt nocell" "$tmp/empty.spice: .subckt empty_cell instantiates no device"]

# ngspice's own draws

# {N MEAN SD} of the numbers XS
proc stats {xs} {
    set n [llength $xs]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
    return [list $n $mean [expr {sqrt($ss / ($n - 1))}]]
}


test procvars-draws-1 {ngspice's draws of the small library agree with the reader's spreads (200 draws)} -body {
    set text [bicorner::deck::fill [bicorner::util::read_file $cases/procvars_draws.sp] \
        [dict create LIB $cases/procvars_lib.spice COUNT 200 BASE 1000] procvars_draws]
    set r [bicorner::session::run $text $tmp/draws -arcs draws]
    foreach k {len junction sheet well} { set $k {} }
    foreach d [dict get $r lines] {
        if {![dict exists $d k]} continue
        lappend len [expr {[dict get $d r1] - 10.0}]
        lappend junction [dict get $d r2]
        lappend sheet [dict get $d r3]
        lappend well [expr {log([dict get $d r4] - 1.0)}]
    }
    set out {}
    foreach name {len_cd sheet_rs} xs [list $len $sheet] scale {1e9 1} {
        set want [expr {[dict get [var $small $name] std] * $scale}]
        lassign [stats $xs] n mean sd
        lappend out [expr {abs($sd / $want - 1) < 3 / sqrt(2.0 * ($n - 1))}]
    }
    lassign [stats $well] n mean sd
    lappend out [expr {abs($sd / 0.1 - 1) < 3 / sqrt(2.0 * ($n - 1))}]
    lappend out [lsort -unique $junction] [llength $len]
} -result {1 1 1 1 200}

# the kit as installed

set ci [bicorner::spec::read [file join $::bicorner::root spec ci.spec]]

test procvars-kit-2 {the kit: the live variables that reach the CI cells, their std and where they stand} -body {
    set a [bicorner::procvars::analyse $kitlib [bicorner::procvars::cell_devices [bicorner::procvars::cell_sources $ci]]]
    lmap name [dict get $a live] {
        set v [var $a $name]
        list $name [dict get $v std] [file tail [dict get $v file]]:[dict get $v line] [lsort [dict get $v devices]]
    }
} -result {{sw_polycd 1.5e-9 parameters_fet_tt.spice:19 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}} {sw_activecd 5e-9 parameters_fet_tt.spice:20 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}}}

test procvars-kit-3 {the kit: special_nfet_01v8 is missing from `.lib mc` and carries no process variable} -body {
    list [dict get $a devices sky130_fd_pr__special_nfet_01v8 defined] \
        [llength [facts $a "sky130_fd_pr__special_nfet_01v8 is not defined in `.lib mc`*"]] \
        [llength [facts $a "sky130_fd_pr__special_nfet_01v8 is defined in `.lib tt` at sky130_fd_pr__special_nfet_01v8__tt.pm3.spice:28 and reads no `.param` that holds a statistical term;*so it carries no process variable."]]
} -result {0 1 1}

test procvars-kit-4 {the kit: the legacy critical.spice variables are live but reach no device of the cells} -body {
    set crit [lmap v [dict get $a variables] {expr {[file tail [dict get $v file]] eq "critical.spice" ? $v : [continue]}}]
    list [llength $crit] [lsort -unique [lmap v $crit {dict get $v live}]] [lsort -unique [lmap v $crit {dict get $v reaches}]]
} -result {67 1 0}

test procvars-kit-6 {the kit: the junction capacitance variables reach the cells but GAUSS with zero mean leaves them inert} -body {
    lmap f [facts $a "*reach the cells but are inert*"] {dict get $f evidence}
} -result [list [list $kit/libs.tech/combined/continuous/parameters_fet_tt.spice:23 $kit/libs.tech/combined/continuous/parameters_fet_tt.spice:24]]

test procvars-kit-5 {step vars: writes vars.txt and vars.json, which reads back} -setup {
    set saved $::bicorner::root
    file mkdir $tmp/root
    set ::bicorner::root $tmp/root
} -body {
    lassign [split [bicorner::procvars::step_vars $ci] \n] txt json
    set d [bicorner::jsonio::read_file $json]
    set text [bicorner::util::read_file $txt]
    list [file tail $txt] [file tail $json] [dict get $d live] \
        [regexp -line {^  sw_polycd +1.5e-9 +libs.tech/combined/continuous/parameters_fet_tt.spice:19 } $text]
} -cleanup {
    set ::bicorner::root $saved
} -result {vars.txt vars.json {sw_polycd sw_activecd} 1}

file delete -force $tmp
cleanupTests
