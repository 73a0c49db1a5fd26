# Tests of tcl/gates/mapping.tcl: stat parsing, the gate's judgement, and Yosys runs of the gate on
# the libraries of tests/cases and on the written build/ci/lib/typical.lib.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::bicorner::root tests cases]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kitlib [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set typical [file join $::bicorner::root build ci lib typical.lib]
set tmp [file join [::tcltest::configure -tmpdir] mapping.[pid]]
file delete -force $tmp
file mkdir $tmp

# The written library's test runs when it exists, and always under CI=true, where a missing
# library fails the test.
testConstraint lib [expr {[file exists $typical]
    || ([info exists ::env(CI)] && $::env(CI) eq "true")}]

# a copy of tests/cases/mapping_release.lib in the test folder without the cell group CELL
proc without {cell} {
    set text [bicorner::util::read_file [file join $::cases mapping_release.lib]]
    set from [string first "    cell (\"$cell\")" $text]
    set to [string first "\n    cell (" $text [expr {$from + 1}]]
    if {$to < 0} {
        set to [string last "\n\}" $text]
    }
    set path [file join $::tmp no_$cell.lib]
    bicorner::util::write_file $path "[string range $text 0 $from-1][string range $text $to+1 end]"
    return $path
}

# Saved stat texts (tests/cases/mapping_stat_*.txt) are Yosys 0.69 `tee -o FILE stat` output of
# the gate's flow on tests/cases designs and libraries:
#   good          mapping_small.v, dfflibmap with mapping_seq.lib, abc with the kit's tt Liberty
#   area          the same run, `stat -liberty mapping_seq.lib` (its made-up areas)
#   dff_left      mapping_small.v, `dfflibmap -map-only` with mapping_dlxtn.lib: $_DFF_PN0_ stays
#   dlatch_p_left mapping_latch_p.v, `dfflibmap -map-only` with mapping_dfrtp.lib: $_DLATCH_P_ stays
#   truncated     good cut after its 11th cell; garbled: good with one cell row mangled (line 17)
#   release       mapping_release.v, clockgate and dfflibmap with mapping_release.lib,
#                 `stat -liberty mapping_release.lib`

# the stat dict of the saved text tests/cases/mapping_stat_NAME.txt
proc stat_case {name} {
    set path [file join $::cases mapping_stat_$name.txt]
    return [bicorner::mapping::parse_stat [bicorner::util::read_file $path] $path]
}

# A stat text of one module: cells row TOTAL and the cell rows ROWS ({COUNT NAME} ...).
proc stat_text {total rows} {
    set t "\n3. Printing statistics.\n\n=== top ===\n\n        +----------Local Count, excluding submodules.\n        | \n        4 wires\n"
    append t [format "%9d cells\n" $total]
    foreach r $rows {
        append t [format "%9d   %s\n" {*}$r]
    }
    return "$t\n"
}

# The synth stat of mapping_small.v (generic cells before dfflibmap), and the cells of
# mapping_seq.lib and of a kit-like library, for judge.
set synth_small {{$_ANDNOT_} 1 {$_AND_} 1 {$_DFF_PN0_} 4 {$_DLATCH_N_} 1 {$_NAND_} 10 {$_OR_} 1 {$_XNOR_} 10 {$_XOR_} 9}
set seqcells {sky130_fd_sc_hd__dfrtp_2 1 sky130_fd_sc_hd__dlxtn_1 1}
set kitcells {sky130_fd_sc_hd__a21oi_1 0 sky130_fd_sc_hd__and2_0 0 sky130_fd_sc_hd__dfrtp_1 1
    sky130_fd_sc_hd__dfrtp_2 1 sky130_fd_sc_hd__dlxtn_1 1 sky130_fd_sc_hd__lpflow_inputiso1p_1 0
    sky130_fd_sc_hd__maj3_1 0 sky130_fd_sc_hd__nand2b_1 0 sky130_fd_sc_hd__xnor2_1 0
    sky130_fd_sc_hd__xnor3_1 0 sky130_fd_sc_hd__xor2_1 0 sky130_fd_sc_hd__clkinv_1 0}

# parse_stat

test mapping-stat-1 {parse_stat: the good text gives every cell row, in stat's order} -body {
    set d [stat_case good]
    list [dict size $d] [dict get $d sky130_fd_sc_hd__dfrtp_2] [dict get $d sky130_fd_sc_hd__dlxtn_1] \
        [dict get $d sky130_fd_sc_hd__xnor2_1] [lindex [dict keys $d] 0] \
        [tcl::mathop::+ {*}[dict values $d]]
} -result {10 4 1 11 sky130_fd_sc_hd__a21oi_1 29}

test mapping-stat-2 {parse_stat: the area columns of stat -liberty give the same dict} -body {
    expr {[stat_case area] eq [stat_case good]}
} -result 1

test mapping-stat-3 {parse_stat: a $_DFF_PN0_ left is a cell like any other} -body {
    set d [stat_case dff_left]
    list [dict get $d {$_DFF_PN0_}] [dict exists $d sky130_fd_sc_hd__dfrtp_2] \
        [dict get $d sky130_fd_sc_hd__dlxtn_1]
} -result {4 0 1}

test mapping-stat-4 {parse_stat: a truncated text fails, its rows against its cells row} -body {
    fails {stat_case truncated}
} -match glob -result {*mapping_stat_truncated.txt: stat section "mapping_small" lists 11 cells in its rows but 29 in its cells row (truncated?)}

test mapping-stat-5 {parse_stat: a garbled cell row fails naming the file and line} -body {
    fails {stat_case garbled}
} -match glob -result {*mapping_stat_garbled.txt:17: unparsed line in the cell list of "mapping_small": "4 sky130_fd_sc_hd__dfrtp_2 x"}

test mapping-stat-6 {parse_stat: an empty text has no stat section} -body {
    fails {bicorner::mapping::parse_stat "\n\n" s.txt}
} -result {s.txt: no stat section (no "=== MODULE ===" line)}

test mapping-stat-7 {parse_stat: a section cut before its cells row fails} -body {
    fails {bicorner::mapping::parse_stat "=== top ===\n\n        4 wires\n        7 ports\n" s.txt}
} -result {s.txt: stat section "top" has no cells row (truncated?)}

test mapping-stat-8 {parse_stat: rows one short of the cells row fail} -body {
    fails {bicorner::mapping::parse_stat [stat_text 6 {{4 a} {1 b}}] s.txt}
} -match glob -result {*lists 5 cells in its rows but 6 in its cells row*}

test mapping-stat-9 {parse_stat: rows one past the cells row fail} -body {
    fails {bicorner::mapping::parse_stat [stat_text 4 {{4 a} {1 b}}] s.txt}
} -match glob -result {*lists 5 cells in its rows but 4 in its cells row*}

test mapping-stat-10 {parse_stat: rows that add up to the cells row pass} -body {
    bicorner::mapping::parse_stat [stat_text 5 {{4 a} {1 b}}] s.txt
} -result {a 4 b 1}

test mapping-stat-11 {parse_stat: a second module fails naming both} -body {
    fails {bicorner::mapping::parse_stat "[stat_text 1 {{1 a}}]=== sub ===\n" s.txt}
} -match glob -result {s.txt:12: a second stat section "sub" after "top"*}

test mapping-stat-12 {parse_stat: a line before the section fails with its line} -body {
    fails {bicorner::mapping::parse_stat "ERROR: no design\n[stat_text 1 {{1 a}}]" s.txt}
} -result {s.txt:1: unparsed line before the stat section: "ERROR: no design"}

test mapping-stat-13 {parse_stat: an unknown row in the head fails} -body {
    fails {bicorner::mapping::parse_stat "=== top ===\n        4 wires\n        2 gizmos\n" s.txt}
} -result {s.txt:3: unparsed line in the head of stat section "top": "2 gizmos"}

test mapping-stat-14 {parse_stat: a cell listed twice fails} -body {
    fails {bicorner::mapping::parse_stat [stat_text 2 {{1 a} {1 a}}] s.txt}
} -match glob -result {s.txt:*: cell a listed twice}

test mapping-stat-15 {parse_stat: an unknown line after the cell list fails} -body {
    fails {bicorner::mapping::parse_stat "[stat_text 1 {{1 a}}]   Estimated flux: 3\n" s.txt}
} -match glob -result {s.txt:12: unparsed line after the cell list of "top": "Estimated flux: 3"}

# generic_seq

test mapping-generic-1 {generic_seq: Yosys's flip-flops and latches, not logic or library cells} -body {
    lmap n {$_DFF_PN0_ $_DFF_P_ $_DFFE_PP_ $_SDFF_PP0_ $_SDFFCE_PN1P_ $_DFFSR_PNN_ $_ALDFF_PP_
        $_DLATCH_P_ $_DLATCH_N_ $_DLATCHSR_PPP_ $_SR_PN_ $_FF_ $adff $dlatch $dffe $mem_v2
        $_XOR_ $_NOT_ $_MUX_ $_AND_ $add $xor sky130_fd_sc_hd__dfrtp_2 DFF} {
        bicorner::mapping::generic_seq $n
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0}

# judge

test mapping-judge-1 {judge: the good stat passes with both written cells} -body {
    set r [bicorner::mapping::judge $synth_small [stat_case good] $seqcells $kitcells w.lib k.lib]
    list [dict get $r written] [dict get $r generic] [dict get $r cells sky130_fd_sc_hd__dfrtp_2]
} -result {{sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtn_1} {{$_DFF_PN0_} 4 {$_DLATCH_N_} 1} 4}

test mapping-judge-2 {judge: a $_DFF_PN0_ left fails naming it and the written library} -body {
    fails {bicorner::mapping::judge $synth_small [stat_case dff_left] $seqcells $kitcells w.lib k.lib}
} -result {generic sequential cell $_DFF_PN0_ (4) remains after dfflibmap: no cell of w.lib implements it}

test mapping-judge-3 {judge: a $_DLATCH_P_ left fails naming it} -body {
    fails {bicorner::mapping::judge {$_DFF_PN0_ 1 $_DLATCH_P_ 1 $_XOR_ 1} [stat_case dlatch_p_left] \
        {sky130_fd_sc_hd__dfrtp_2 1} $kitcells w.lib k.lib}
} -result {generic sequential cell $_DLATCH_P_ (1) remains after dfflibmap: no cell of w.lib implements it}

test mapping-judge-4 {judge: a kit flip-flop that the written library lacks fails naming it} -body {
    set counts {sky130_fd_sc_hd__dfrtp_1 4 sky130_fd_sc_hd__dlxtn_1 1 sky130_fd_sc_hd__xor2_1 3}
    fails {bicorner::mapping::judge $synth_small $counts $seqcells $kitcells w.lib k.lib}
} -result {sequential cell sky130_fd_sc_hd__dfrtp_1 (4) is not a cell of the written library w.lib (it is the kit's, k.lib)}

test mapping-judge-5 {judge: a generic logic cell that abc left fails naming it} -body {
    set counts {sky130_fd_sc_hd__dfrtp_2 4 sky130_fd_sc_hd__dlxtn_1 1 $_XOR_ 2}
    fails {bicorner::mapping::judge $synth_small $counts $seqcells $kitcells w.lib k.lib}
} -result {generic cell $_XOR_ (2) remains: abc -liberty k.lib left it unmapped}

test mapping-judge-6 {judge: a cell of neither library fails} -body {
    set counts {sky130_fd_sc_hd__dfrtp_2 4 sky130_fd_sc_hd__dlxtn_1 1 nokit_inv 1}
    fails {bicorner::mapping::judge $synth_small $counts $seqcells $kitcells w.lib k.lib}
} -result {cell nokit_inv (1) is in neither w.lib nor k.lib}

test mapping-judge-7 {judge: one mapped flip-flop fewer than the design needs fails} -body {
    set counts {sky130_fd_sc_hd__dfrtp_2 3 sky130_fd_sc_hd__dlxtn_1 1}
    fails {bicorner::mapping::judge $synth_small $counts $seqcells $kitcells w.lib k.lib}
} -result {the design needs 5 flip-flops and latches ($_DFF_PN0_ 4 $_DLATCH_N_ 1) but maps to 4 cells of w.lib (sky130_fd_sc_hd__dfrtp_2=3 sky130_fd_sc_hd__dlxtn_1=1)}

test mapping-judge-8 {judge: one mapped cell more than the design needs fails} -body {
    set counts {sky130_fd_sc_hd__dfrtp_2 4 sky130_fd_sc_hd__dlxtn_1 2}
    fails {bicorner::mapping::judge $synth_small $counts $seqcells $kitcells w.lib k.lib}
} -match glob -result {the design needs 5 flip-flops and latches * but maps to 6 cells of w.lib *}

test mapping-judge-9 {judge: a design with no flip-flop or latch tests nothing and fails} -body {
    fails {bicorner::mapping::judge {$_XOR_ 3} {sky130_fd_sc_hd__xor2_1 3} $seqcells $kitcells w.lib k.lib}
} -match glob -result {the design has no flip-flop or latch after synth*it tests nothing of w.lib}

# lib_cells and script

test mapping-lib-1 {lib_cells: the cells of a Liberty file, sequential marked 1} -body {
    bicorner::mapping::lib_cells [file join $cases mapping_seq.lib]
} -result {sky130_fd_sc_hd__dfrtp_2 1 sky130_fd_sc_hd__dlxtn_1 1}

test mapping-lib-2 {lib_cells: a missing file fails naming it} -body {
    fails {bicorner::mapping::lib_cells [file join $tmp none.lib]}
} -match glob -result {*/none.lib: the Liberty file does not exist}

test mapping-lib-3 {lib_cells: a garbled file fails naming the file and line} -body {
    bicorner::util::write_file [file join $tmp garbled.lib] "library (g) \{\n  cell (a) \{\n    area : 1 \n    pin (A) \{ direction : input ; \}\n  \}\n"
    fails {bicorner::mapping::lib_cells [file join $tmp garbled.lib]}
} -match glob -result {*garbled.lib:*}

test mapping-lib-4 {lib_cells: a combinational cell is marked 0} -body {
    bicorner::util::write_file [file join $tmp comb.lib] "library (c) {\n  cell (inv) {\n    pin (A) { direction : input ; }\n    pin (Y) { direction : output ; function : \"!A\" ; }\n  }\n}\n"
    bicorner::mapping::lib_cells [file join $tmp comb.lib]
} -result {inv 0}

test mapping-script-1 {script: dfflibmap reads the written library alone, before abc reads the kit's} -body {
    set s [bicorner::mapping::script /w/t.lib /k/kit.lib /d/mapping_small.v /o]
    list [regexp {synth -flatten -top mapping_small\n} $s] \
        [regexp {\ndfflibmap -liberty "/w/t.lib"\nabc -liberty "/k/kit.lib"\n} $s] \
        [regexp {stat -liberty "/k/kit.lib" -liberty "/w/t.lib"\n} $s]
} -result {1 1 1}

test mapping-script-2 {script: a path with a quote fails} -body {
    fails {bicorner::mapping::script {/w/"t.lib} /k/kit.lib /d/x.v /o}
} -match glob -result {path "/w/"t.lib" holds a quote*}

# run: Yosys

test mapping-run-1 {run: mapping_small.v maps with mapping_seq.lib, both cells listed} -body {
    set r [bicorner::mapping::run [file join $cases mapping_seq.lib] $kitlib \
        [file join $cases mapping_small.v] [file join $tmp seq_small]]
    list [dict get $r written] [dict get $r generic] [dict get $r cells sky130_fd_sc_hd__dfrtp_2] \
        [dict get $r cells sky130_fd_sc_hd__dlxtn_1] [lsearch -all -inline [dict keys [dict get $r cells]] {$*}] \
        [file exists [file join $tmp seq_small mapped.v]]
} -result {{sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtn_1} {{$_DFF_PN0_} 4 {$_DLATCH_N_} 1} 4 1 {} 1}

# Yosys 0.69 maps a positive-enable latch to dlxtn_1 with an inverter on its enable
# (dfflegalize), which abc then maps to a kit inverter: no $_DLATCH_P_ remains.
test mapping-run-2 {run: a positive-enable latch maps to dlxtn_1 behind an inverter} -body {
    set r [bicorner::mapping::run [file join $cases mapping_seq.lib] $kitlib \
        [file join $cases mapping_latch_p.v] [file join $tmp seq_latch_p]]
    set cells [dict get $r cells]
    list [dict get $r generic] [dict get $r written] [dict exists $cells {$_DLATCH_P_}] \
        [expr {[llength [lsearch -all [dict keys $cells] *inv*]] >= 1}]
} -result {{{$_DFF_PN0_} 1 {$_DLATCH_P_} 1} {sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtn_1} 0 1}

test mapping-run-3 {run: a positive-enable latch with no latch in the library fails naming $_DLATCH_P_} -body {
    fails {bicorner::mapping::run [file join $cases mapping_dfrtp.lib] $kitlib \
        [file join $cases mapping_latch_p.v] [file join $tmp dfrtp_latch_p]}
} -match glob -result {no cell of */mapping_dfrtp.lib implements $_DLATCH_P_: yosys: ERROR: *(type $_DLATCH_P_) cannot be legalized*}

test mapping-run-4 {run: reset flip-flops with no flip-flop in the library fail naming $_DFF_PN0_} -body {
    fails {bicorner::mapping::run [file join $cases mapping_dlxtn.lib] $kitlib \
        [file join $cases mapping_small.v] [file join $tmp dlxtn_small]}
} -match glob -result {no cell of */mapping_dlxtn.lib implements $_DFF_PN0_: yosys: ERROR: *}

test mapping-run-5 {run: a missing written library fails naming it} -body {
    fails {bicorner::mapping::run [file join $tmp none.lib] $kitlib \
        [file join $cases mapping_small.v] [file join $tmp none]}
} -match glob -result {*/none.lib: the written library does not exist}

test mapping-run-6 {run: a missing design fails naming it} -body {
    fails {bicorner::mapping::run [file join $cases mapping_seq.lib] $kitlib \
        [file join $tmp none.v] [file join $tmp none]}
} -match glob -result {*/none.v: the design does not exist}

test mapping-run-7 {run: a missing kit library fails naming it} -body {
    fails {bicorner::mapping::run [file join $cases mapping_seq.lib] [file join $tmp nokit.lib] \
        [file join $cases mapping_small.v] [file join $tmp none]}
} -match glob -result {*/nokit.lib: the kit library does not exist}

test mapping-run-8 {run: a design Yosys cannot read fails quoting its ERROR line} -body {
    bicorner::util::write_file [file join $tmp mapping_bad.v] "module mapping_bad (input a, output y);\n  assign y = a +;\nendmodule\n"
    fails {bicorner::mapping::run [file join $cases mapping_seq.lib] $kitlib \
        [file join $tmp mapping_bad.v] [file join $tmp bad]}
} -match glob -result {yosys failed: */mapping_bad.v:2: ERROR: syntax error*(script */mapping.ys, log */yosys.log)}

test mapping-run-9 {run: yosys not on PATH fails} -setup {
    set savedpath $::env(PATH)
    set ::env(PATH) [file join $tmp emptybin]
    array unset ::auto_execs yosys
} -body {
    fails {bicorner::mapping::run [file join $cases mapping_seq.lib] $kitlib \
        [file join $cases mapping_small.v] [file join $tmp nopath]}
} -cleanup {
    set ::env(PATH) $savedpath
    array unset ::auto_execs yosys
} -result {yosys is not on PATH}

test mapping-run-10 {run: the written build/ci/lib/typical.lib maps mapping_small.v} -constraints lib -body {
    set r [bicorner::mapping::run $typical $kitlib [file join $cases mapping_small.v] [file join $tmp typical]]
    list [dict get $r written] [dict get $r generic] [dict get $r cells sky130_fd_sc_hd__dfrtp_2] \
        [dict get $r cells sky130_fd_sc_hd__dlxtn_1] [lsearch -all -inline [dict keys [dict get $r cells]] {$*}]
} -result {{sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtn_1} {{$_DFF_PN0_} 4 {$_DLATCH_N_} 1} 4 1 {}}

# parse_clockgate
# Saved clockgate texts (tests/cases/mapping_clockgate_*.txt) are `tee -o FILE clockgate ...`:
#   release       mapping_release.v after synth, `-liberty mapping_release.lib -min_net_size 4`
#   none          the same with mapping_seq.lib, which holds no ICG
#   noenable      no design, a copy of mapping_release.lib without GATE's clock_gate_enable_pin

test mapping-clockgate-1 {parse_clockgate: the release run selects dlclkp_4 and converts the bank} -body {
    bicorner::mapping::parse_clockgate [bicorner::util::read_file [file join $cases mapping_clockgate_release.txt]] c.txt
} -result {rising sky130_fd_sc_hd__dlclkp_4 falling {} converted 4}

test mapping-clockgate-2 {parse_clockgate: a library with no ICG selects none and converts none} -body {
    bicorner::mapping::parse_clockgate [bicorner::util::read_file [file join $cases mapping_clockgate_none.txt]] c.txt
} -result {rising {} falling {} converted 0}

test mapping-clockgate-3 {parse_clockgate: Yosys's warning on a malformed ICG fails naming the file and line} -body {
    set path [file join $cases mapping_clockgate_noenable.txt]
    fails {bicorner::mapping::parse_clockgate [bicorner::util::read_file $path] $path}
} -match glob -result {*mapping_clockgate_noenable.txt:3: unparsed line in the clockgate pass: "Warning: Malformed liberty file - extra pin GATE in cell sky130_fd_sc_hd__dlclkp_4"}

test mapping-clockgate-4 {parse_clockgate: an empty text has no clockgate pass} -body {
    fails {bicorner::mapping::parse_clockgate "\n\n" c.txt}
} -result {c.txt: no clockgate pass (no "Executing CLOCK_GATE pass" line)}

test mapping-clockgate-5 {parse_clockgate: the release text without its pass header fails at its first line} -body {
    set text [bicorner::util::read_file [file join $cases mapping_clockgate_release.txt]]
    regsub -line {^.*Executing CLOCK_GATE pass.*$} $text {} text
    fails {bicorner::mapping::parse_clockgate $text c.txt}
} -result {c.txt:2: unparsed line before the clockgate pass: "Selected rising edge ICG \sky130_fd_sc_hd__dlclkp_4 from Liberty file"}

test mapping-clockgate-6 {parse_clockgate: a pass cut before its Converted line fails} -body {
    set text [bicorner::util::read_file [file join $cases mapping_clockgate_release.txt]]
    fails {bicorner::mapping::parse_clockgate [string range $text 0 [string first Converted $text]-1] c.txt}
} -result {c.txt: the clockgate pass has no "Converted N FFs." line (truncated?)}

test mapping-clockgate-7 {parse_clockgate: a second pass fails} -body {
    set text [bicorner::util::read_file [file join $cases mapping_clockgate_release.txt]]
    fails {bicorner::mapping::parse_clockgate $text$text c.txt}
} -match glob -result {c.txt:*: a second clockgate pass}

test mapping-clockgate-8 {parse_clockgate: both edges are kept apart} -body {
    bicorner::mapping::parse_clockgate "1. Executing CLOCK_GATE pass (x).\nSelected falling edge ICG \\n_icg from Liberty file\nSelected rising edge ICG \\p_icg from Liberty file\nConverted 2 FFs.\n" c.txt
} -result {rising p_icg falling n_icg converted 2}

# parse_dfflibmap
# tests/cases/mapping_dfflibmap_release.txt is `tee -o FILE debug dfflibmap -info -liberty
# mapping_release.lib` with no design.

test mapping-dfflibmap-1 {parse_dfflibmap: four cells matched, sdfrtp_1 skipped with Yosys's message} -body {
    set d [bicorner::mapping::parse_dfflibmap [bicorner::util::read_file [file join $cases mapping_dfflibmap_release.txt]] d.txt]
    list [dict get $d match] [dict keys [dict get $d skip]] \
        [string match {Inference failed on expression '(D&!SCE) | (SCD&SCE)'*does not contain ff output 'IQ' - skipping.} \
            [dict get $d skip sky130_fd_sc_hd__sdfrtp_1]]
} -result {{sky130_fd_sc_hd__dfrtp_2 {{$_DFF_PN0_}} sky130_fd_sc_hd__dfsbp_1 {{$_DFF_PN1_}} sky130_fd_sc_hd__edfxtp_1 {{$_DFFE_PP_}} sky130_fd_sc_hd__dlxtn_1 {{$_DLATCH_N_}}} sky130_fd_sc_hd__sdfrtp_1 1}

test mapping-dfflibmap-2 {parse_dfflibmap: an empty text has no dfflibmap pass} -body {
    fails {bicorner::mapping::parse_dfflibmap "\n" d.txt}
} -result {d.txt: no dfflibmap pass (no "Executing DFFLIBMAP pass" line)}

test mapping-dfflibmap-3 {parse_dfflibmap: a pass cut before the dfflegalize command line fails} -body {
    set text [bicorner::util::read_file [file join $cases mapping_dfflibmap_release.txt]]
    fails {bicorner::mapping::parse_dfflibmap [string range $text 0 [string first "dfflegalize command" $text]-1] d.txt}
} -result {d.txt: the dfflibmap pass has no dfflegalize command line (truncated?)}

test mapping-dfflibmap-4 {parse_dfflibmap: an unknown line fails naming the file and line} -body {
    set text [bicorner::util::read_file [file join $cases mapping_dfflibmap_release.txt]]
    set text [string map {"final dff/dlatch cell mappings:" "final dff/dlatch cell mapping:"} $text]
    fails {bicorner::mapping::parse_dfflibmap $text d.txt}
} -result {d.txt:8: unparsed line in the dfflibmap pass: "final dff/dlatch cell mapping:"}

# usable

test mapping-usable-1 {usable: five cells of the release library through two passes, sdfrtp_1 with dfflibmap's reason} -body {
    set survey [dict create \
        dfflibmap [bicorner::mapping::parse_dfflibmap [bicorner::util::read_file [file join $cases mapping_dfflibmap_release.txt]] d.txt] \
        clockgate [bicorner::mapping::parse_clockgate [bicorner::util::read_file [file join $cases mapping_clockgate_release.txt]] c.txt]]
    set u [bicorner::mapping::usable [bicorner::mapping::lib_cells [file join $cases mapping_release.lib]] $survey]
    list [dict get $u can] [dict keys [dict get $u cannot]] \
        [string match {dfflibmap skips it ("Inference failed on expression*") and clockgate does not select it as an ICG} \
            [dict get $u cannot sky130_fd_sc_hd__sdfrtp_1]]
} -result {{sky130_fd_sc_hd__dfrtp_2 {dfflibmap -liberty ($_DFF_PN0_)} sky130_fd_sc_hd__dlxtn_1 {dfflibmap -liberty ($_DLATCH_N_)} sky130_fd_sc_hd__edfxtp_1 {dfflibmap -liberty ($_DFFE_PP_)} sky130_fd_sc_hd__dfsbp_1 {dfflibmap -liberty ($_DFF_PN1_)} sky130_fd_sc_hd__dlclkp_4 {clockgate -liberty (rising edge ICG)}} sky130_fd_sc_hd__sdfrtp_1 1}

test mapping-usable-2 {usable: a falling-edge ICG, a cell with no message, a combinational cell left out} -body {
    set survey {dfflibmap {match {a {$_DFF_P_}} skip {}} clockgate {rising {} falling g converted 0}}
    bicorner::mapping::usable {a 1 g 1 s 1 inv 0} $survey
} -result {can {a {dfflibmap -liberty ($_DFF_P_)} g {clockgate -liberty (falling edge ICG)}} cannot {s {dfflibmap -info finds no cell type for it and clockgate does not select it as an ICG}}}

test mapping-usable-3 {usable: a clock gate that clockgate does not select cannot be used} -body {
    set survey {dfflibmap {match {} skip {}} clockgate {rising {} falling {} converted 0}}
    dict keys [dict get [bicorner::mapping::usable {g 1} $survey] cannot]
} -result g

# select

test mapping-select-1 {select: spec/ci.spec runs mapping_small alone and names the cells mapping_release lacks} -body {
    set cells [dict keys [dict get [bicorner::spec::read [file join $::bicorner::root spec ci.spec]] cells]]
    bicorner::mapping::select $cells $bicorner::mapping::designs
} -result {run mapping_small skip {mapping_release {sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dlclkp_4}}}

test mapping-select-2 {select: spec/release.spec runs both designs} -body {
    set cells [dict keys [dict get [bicorner::spec::read [file join $::bicorner::root spec release.spec]] cells]]
    bicorner::mapping::select $cells $bicorner::mapping::designs
} -result {run {mapping_small mapping_release} skip {}}

test mapping-select-3 {select: the release cells but dfsbp_1 leave mapping_release out for that one cell} -body {
    set cells {sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__sdfrtp_1
        sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlclkp_4}
    bicorner::mapping::select $cells $bicorner::mapping::designs
} -result {run mapping_small skip {mapping_release sky130_fd_sc_hd__dfsbp_1}}

test mapping-select-4 {select: a spec without dlxtn_1 runs no design} -body {
    set cells {sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__sdfrtp_1 sky130_fd_sc_hd__edfxtp_1
        sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dlclkp_4}
    bicorner::mapping::select $cells $bicorner::mapping::designs
} -result {run {} skip {mapping_small sky130_fd_sc_hd__dlxtn_1 mapping_release sky130_fd_sc_hd__dlxtn_1}}

test mapping-select-5 {designs: every design file exists and every expected cell is a release spec cell} -body {
    set cells [dict keys [dict get [bicorner::spec::read [file join $::bicorner::root spec release.spec]] cells]]
    set bad {}
    dict for {design d} $bicorner::mapping::designs {
        if {![file isfile [file join $cases $design.v]]} { lappend bad $design.v }
        foreach c [dict get $d expect] { if {$c ni $cells} { lappend bad $c } }
    }
    set bad
} -result {}

# judge with expected cells and a clock gate

set synth_release {{$_AND_} 1 {$_DFFE_PN0P_} 4 {$_DFFE_PP_} 1 {$_DFF_PN0_} 1 {$_DFF_PN1_} 1
    {$_DLATCH_N_} 1 {$_MUX_} 1 {$_NAND_} 6 {$_OR_} 1 {$_XNOR_} 6 {$_XOR_} 7}
set expect_release {sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__edfxtp_1
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dlclkp_4}
set releasecells [bicorner::mapping::lib_cells [file join $cases mapping_release.lib]]
set kitcells_release [dict merge $kitcells {sky130_fd_sc_hd__lpflow_isobufsrc_1 0 sky130_fd_sc_hd__nand2_1 0
    sky130_fd_sc_hd__nor2_1 0 sky130_fd_sc_hd__o21ai_0 0 sky130_fd_sc_hd__dlclkp_4 1}]

test mapping-judge-10 {judge: the release stat meets its expectation, the ICG outside the flip-flop count} -body {
    set r [bicorner::mapping::judge $synth_release [stat_case release] $releasecells $kitcells_release \
        w.lib k.lib $expect_release sky130_fd_sc_hd__dlclkp_4]
    list [dict get $r written] [dict get $r cells sky130_fd_sc_hd__dfrtp_2]
} -result {{sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__edfxtp_1} 5}

test mapping-judge-11 {judge: an expected cell missing from stat fails naming it} -body {
    set counts [dict remove [stat_case release] sky130_fd_sc_hd__edfxtp_1]
    dict incr counts sky130_fd_sc_hd__dfrtp_2
    fails {bicorner::mapping::judge $synth_release $counts $releasecells $kitcells_release \
        w.lib k.lib $expect_release sky130_fd_sc_hd__dlclkp_4}
} -result {the mapped design lacks sky130_fd_sc_hd__edfxtp_1, which Yosys is expected to use from w.lib (mapped: sky130_fd_sc_hd__dfrtp_2=6 sky130_fd_sc_hd__dfsbp_1=1 sky130_fd_sc_hd__dlclkp_4=1 sky130_fd_sc_hd__dlxtn_1=1)}

test mapping-judge-12 {judge: two expected cells missing are both named} -body {
    set counts [dict remove [stat_case release] sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__dfsbp_1]
    fails {bicorner::mapping::judge $synth_release $counts $releasecells $kitcells_release \
        w.lib k.lib $expect_release sky130_fd_sc_hd__dlclkp_4}
} -match glob -result {the mapped design lacks sky130_fd_sc_hd__dfsbp_1, sky130_fd_sc_hd__dlclkp_4, which*}

test mapping-judge-13 {judge: an ICG that clockgate did not report counts as a ninth flip-flop and fails} -body {
    fails {bicorner::mapping::judge $synth_release [stat_case release] $releasecells $kitcells_release \
        w.lib k.lib $expect_release}
} -match glob -result {the design needs 8 flip-flops and latches * but maps to 9 cells of w.lib *}

test mapping-judge-14 {judge: a kit ICG in place of the written one fails naming it} -body {
    set counts [dict remove [stat_case release] sky130_fd_sc_hd__dlclkp_4]
    dict set counts sky130_fd_sc_hd__dlclkp_1 1
    fails {bicorner::mapping::judge $synth_release $counts $releasecells [dict merge $kitcells_release {sky130_fd_sc_hd__dlclkp_1 1}] \
        w.lib k.lib $expect_release sky130_fd_sc_hd__dlclkp_1}
} -result {sequential cell sky130_fd_sc_hd__dlclkp_1 (1) is not a cell of the written library w.lib (it is the kit's, k.lib)}

test mapping-lib-5 {lib_cells: a clock gate is sequential by its clock_gating_integrated_cell alone} -body {
    bicorner::util::write_file [file join $tmp icg.lib] "library (c) {\n  cell (g) {\n    clock_gating_integrated_cell : \"latch_posedge\" ;\n    pin (GCLK) { direction : output ; }\n  }\n}\n"
    bicorner::mapping::lib_cells [file join $tmp icg.lib]
} -result {g 1}

test mapping-script-3 {script: clockgate runs before dfflibmap only when asked} -body {
    set s [bicorner::mapping::script /w/t.lib /k/kit.lib /d/mapping_release.v /o 4]
    list [regexp {stat\ntee -q -o "/o/clockgate.txt" clockgate -liberty "/w/t.lib" -min_net_size 4\ndfflibmap -liberty "/w/t.lib"\n} $s] \
        [regexp {clockgate} [bicorner::mapping::script /w/t.lib /k/kit.lib /d/mapping_small.v /o]]
} -result {1 0}

# run and gate: Yosys on the release design

test mapping-run-11 {run: mapping_release.v with mapping_release.lib uses the five expected cells} -body {
    set r [bicorner::mapping::run [file join $cases mapping_release.lib] $kitlib \
        [file join $cases mapping_release.v] [file join $tmp release] $expect_release 4]
    list [dict get $r written] [dict get $r clockgate] [dict get $r cells sky130_fd_sc_hd__dfrtp_2] \
        [lsearch -all -inline [dict keys [dict get $r cells]] {$*}]
} -result {{sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__edfxtp_1} {rising sky130_fd_sc_hd__dlclkp_4 falling {} converted 4} 5 {}}

test mapping-run-12 {run: without edfxtp_1 the enable flip-flop maps elsewhere and the run fails naming it} -body {
    fails {bicorner::mapping::run [without sky130_fd_sc_hd__edfxtp_1] $kitlib \
        [file join $cases mapping_release.v] [file join $tmp no_edfxtp] $expect_release 4}
} -match glob -result {the mapped design lacks sky130_fd_sc_hd__edfxtp_1, which Yosys is expected to use from */no_sky130_fd_sc_hd__edfxtp_1.lib*}

test mapping-run-13 {run: without dlclkp_4 clockgate selects no ICG and the run fails naming it} -body {
    fails {bicorner::mapping::run [without sky130_fd_sc_hd__dlclkp_4] $kitlib \
        [file join $cases mapping_release.v] [file join $tmp no_dlclkp] $expect_release 4}
} -match glob -result {the mapped design lacks sky130_fd_sc_hd__dlclkp_4, which*}

test mapping-gate-1 {gate: the release cells run both designs and report sdfrtp_1 with its reason} -body {
    set cells [dict keys [dict get [bicorner::spec::read [file join $::bicorner::root spec release.spec]] cells]]
    set lines [bicorner::mapping::gate $cells [file join $cases mapping_release.lib] $kitlib [file join $tmp gate_release]]
    list [llength [lsearch -all $lines {Yosys can use *}]] [lsearch -all -inline $lines {Yosys cannot use *sdfrtp_1: dfflibmap skips it*}] \
        [lsearch -all -inline $lines {design *}] [lsearch -inline $lines {  clockgate*}] \
        [expr {[bicorner::util::read_file [file join $tmp gate_release report.txt]] eq "[join $lines \n]\n"}]
} -match glob -result {5 {{Yosys cannot use sky130_fd_sc_hd__sdfrtp_1: dfflibmap skips it*}} {{design tests/cases/mapping_small.v: expected sky130_fd_sc_hd__dfrtp_2, sky130_fd_sc_hd__dlxtn_1} {design tests/cases/mapping_release.v: expected *}} {  clockgate -min_net_size 4: 4 flip-flops behind sky130_fd_sc_hd__dlclkp_4} 1}

test mapping-gate-2 {gate: the CI cells run mapping_small alone and name what mapping_release lacks} -body {
    set cells [dict keys [dict get [bicorner::spec::read [file join $::bicorner::root spec ci.spec]] cells]]
    set lines [bicorner::mapping::gate $cells [file join $cases mapping_seq.lib] $kitlib [file join $tmp gate_ci]]
    list [lsearch -all -inline $lines {design *}] [lsearch -all -inline $lines {Yosys cannot*}]
} -result {{{design tests/cases/mapping_small.v: expected sky130_fd_sc_hd__dfrtp_2, sky130_fd_sc_hd__dlxtn_1} {design tests/cases/mapping_release.v not run: the spec lacks sky130_fd_sc_hd__edfxtp_1, sky130_fd_sc_hd__dfsbp_1, sky130_fd_sc_hd__dlclkp_4}} {}}

test mapping-gate-3 {gate: a spec without dlxtn_1 runs no design, fails and leaves no report} -body {
    set out [file join $tmp gate_none]
    file mkdir $out
    bicorner::util::write_file [file join $out report.txt] "an earlier report\n"
    list [fails {bicorner::mapping::gate {sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dfsbp_1} \
        [file join $cases mapping_release.lib] $kitlib $out}] [file exists [file join $out report.txt]]
} -result {{no design of the gate can run on the spec's cells (mapping_small.v lacks sky130_fd_sc_hd__dlxtn_1; mapping_release.v lacks sky130_fd_sc_hd__dlxtn_1, sky130_fd_sc_hd__edfxtp_1, sky130_fd_sc_hd__dlclkp_4)} 0}

test mapping-gate-4 {gate: a design that misses fails naming the design and the cell} -body {
    set cells [dict keys [dict get [bicorner::spec::read [file join $::bicorner::root spec release.spec]] cells]]
    fails {bicorner::mapping::gate $cells [without sky130_fd_sc_hd__dfsbp_1] $kitlib [file join $tmp gate_no_dfsbp]}
} -match glob -result {tests/cases/mapping_release.v: the mapped design lacks sky130_fd_sc_hd__dfsbp_1, which*}

test mapping-gate-5 {gate: the written build/ci/lib/typical.lib with the CI cells} -constraints lib -body {
    set cells [dict keys [dict get [bicorner::spec::read [file join $::bicorner::root spec ci.spec]] cells]]
    set lines [bicorner::mapping::gate $cells $typical $kitlib [file join $tmp gate_typical]]
    list [lsearch -all -inline $lines {design *}] [lsearch -all -inline $lines {Yosys cannot*}]
} -result {{{design tests/cases/mapping_small.v: expected sky130_fd_sc_hd__dfrtp_2, sky130_fd_sc_hd__dlxtn_1} {design tests/cases/mapping_release.v not run: the spec lacks sky130_fd_sc_hd__edfxtp_1, sky130_fd_sc_hd__dfsbp_1, sky130_fd_sc_hd__dlclkp_4}} {}}

file delete -force $tmp
cleanupTests
