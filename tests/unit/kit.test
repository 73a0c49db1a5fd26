package require tcltest 2.5; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]; package require bicorner
source [file join [file dirname [info script]] common.tcl]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]]}]

proc case_text {name} {
    return [bicorner::util::read_file [file join $::cases $name]]
}

# each OLD of the pairs must be in TEXT
proc edit {text args} {
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "'$old' is not in the text"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# the header dict of Liberty TEXT, or its error after "error: "
proc header_of {text} {
    set path [makeFile $text kit_variant.lib]
    if {[catch {bicorner::kit::header [bicorner::liberty::read_file $path] $path} h]} {
        return "error: [string map [list $path PATH] $h]"
    }
    return $h
}

# a spec whose kit is laid out in the test directory from the three texts; CELLS is
# NAME -> {line N arcs {...} capacitance {...}}
proc case_kit {libtext leftext spicetext cells} {
    set kroot [file join [temporaryDirectory] kit_case]
    file delete -force $kroot
    set dir [file join $kroot libs.ref case_lib]
    foreach {sub name text} [list lib case_lib__case_typ.lib $libtext lef case_lib.lef $leftext \
            spice case_lib.spice $spicetext] {
        file mkdir [file join $dir $sub]
        bicorner::util::write_file [file join $dir $sub $name] $text
    }
    return [dict create file case.spec name case kit kit_case kit_root $kroot library case_lib \
        environments [dict create typical [dict create liberty case_typ \
            liberty_path [file join $dir lib case_lib__case_typ.lib] line 2]] \
        build typical cells $cells]
}

# case_dff with ARCS, and case_latch
proc case_cells {{arcs {}}} {
    if {![llength $arcs]} {
        set arcs [list [dict create kind setup_hold id setup_hold.D.CLK pin D related CLK \
            when "" side_states {} line 4]]
    }
    return [dict create \
        case_dff [dict create line 3 arcs $arcs capacitance {CLK D}] \
        case_latch [dict create line 6 arcs [list [dict create kind delay id delay.D.Q from D \
            to Q timing_type "" when "" line 7]] capacitance {D}]]
}

# kit::load's error with the test directory written TMP, or "loaded"
proc load_error {spec} {
    if {[catch {bicorner::kit::load $spec typical} m]} {
        return [string map [list [temporaryDirectory] TMP] $m]
    }
    return loaded
}

# Header of the kit Liberty: tests/cases/kit_header.lib differs from the kit in every value.

test kit-header-1 {every header value read back as written} -body {
    set h [header_of [case_text kit_header.lib]]
    dict remove $h time_scale cap_scale
} -result {library kit_header_case delay_model polynomial time_unit 1ps voltage_unit 1mV current_unit 1uA pulling_resistance_unit 1ohm leakage_power_unit 1pW input_threshold_pct_rise 45.0 input_threshold_pct_fall 55.0 output_threshold_pct_rise 40.0 output_threshold_pct_fall 60.0 slew_lower_threshold_pct_rise 30.0 slew_lower_threshold_pct_fall 10.0 slew_upper_threshold_pct_rise 70.0 slew_upper_threshold_pct_fall 90.0 slew_derate_from_library 0.5 nom_voltage 1.2 nom_temperature 85.0 nom_process 1.5 default_operating_conditions case_85C_1v20 capacitive_load_unit {1 ff} operating_conditions {case_n40C_1v32 {voltage 1.32 process 0.8 temperature -40 tree_type best_case_tree} case_85C_1v20 {voltage 1.2 process 1.5 temperature 85 tree_type worst_case_tree}} voltage_map {VPWR 1.2 VGND 0.0 VPB 1.25 VNB -0.05} default_max_transition 750.0 in_place_swap_mode no_swapping}

test kit-header-2 {time_scale 1e-12 for 1ps, cap_scale 1e-15 for (1, ff)} -body {
    set h [header_of [case_text kit_header.lib]]
    list [expr {[dict get $h time_scale] == 1e-12}] [expr {[dict get $h cap_scale] == 1e-15}]
} -result {1 1}

test kit-header-3 {other units: 10ps, 100ps, 1ns and (2.5, pf), (1.0000000000, "pf")} -body {
    set t [case_text kit_header.lib]
    list [expr {[dict get [header_of [edit $t {"1ps"} {"10ps"}]] time_scale] == 1e-11}] \
        [expr {[dict get [header_of [edit $t {"1ps"} {"100ps"}]] time_scale] == 1e-10}] \
        [expr {[dict get [header_of [edit $t {"1ps"} {"1ns"}]] time_scale] == 1e-9}] \
        [expr {[dict get [header_of [edit $t {(1, ff)} {(2.5, pf)}]] cap_scale] == 2.5e-12}] \
        [expr {[dict get [header_of [edit $t {(1, ff)} {(1.0000000000, "pf")}]] cap_scale] == 1e-12}]
} -result {1 1 1 1 1}

test kit-header-4 {a header without one threshold fails naming it} -body {
    set path [file join $cases kit_header_missing.lib]
    catch {bicorner::kit::header [bicorner::liberty::read_file $path] $path} m
    set m
} -result "[file join $cases kit_header_missing.lib]: library header has no slew_upper_threshold_pct_rise"

test kit-header-5 {each mandatory attribute missing fails naming it} -body {
    set t [case_text kit_header.lib]
    set out {}
    foreach {name line} {
        slew_derate_from_library {    slew_derate_from_library : 0.5;}
        input_threshold_pct_fall {    input_threshold_pct_fall : 55.0;}
        output_threshold_pct_rise {    output_threshold_pct_rise : 40.0;}
        slew_lower_threshold_pct_fall {    slew_lower_threshold_pct_fall : 10.0;}
        time_unit {    time_unit : "1ps";}
        capacitive_load_unit {    capacitive_load_unit(1, ff);}
        nom_temperature {    nom_temperature : 85.0;}
        default_operating_conditions {    default_operating_conditions : "case_85C_1v20";}
    } {
        lappend out [expr {[header_of [edit $t $line ""]] eq "error: PATH: library header has no $name"}]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test kit-header-6 {slew thresholds: lower at or above upper fails, in both orders of rise and fall} -body {
    set t [case_text kit_header.lib]
    list [header_of [edit $t {slew_lower_threshold_pct_fall : 10.0} {slew_lower_threshold_pct_fall : 95.0}]] \
        [header_of [edit $t {slew_lower_threshold_pct_rise : 30.0} {slew_lower_threshold_pct_rise : 70.0}]] \
        [dict get [header_of [edit $t {slew_upper_threshold_pct_fall : 90.0} {slew_upper_threshold_pct_fall : 100}]] slew_upper_threshold_pct_fall] \
        [header_of [edit $t {slew_upper_threshold_pct_fall : 90.0} {slew_upper_threshold_pct_fall : 100.5}]] \
        [header_of [edit $t {slew_lower_threshold_pct_rise : 30.0} {slew_lower_threshold_pct_rise : -1}]]
} -result {{error: PATH: library header: slew_lower_threshold_pct_fall 95.0 is not below slew_upper_threshold_pct_fall 90.0} {error: PATH: library header: slew_lower_threshold_pct_rise 70.0 is not below slew_upper_threshold_pct_rise 70.0} 100 {error: PATH: library header: slew_upper_threshold_pct_fall 100.5 is outside [0, 100]} {error: PATH: library header: slew_lower_threshold_pct_rise -1 is outside [0, 100]}}

test kit-header-7 {delay thresholds lie strictly inside 0..100; the derate in (0, 1]} -body {
    set t [case_text kit_header.lib]
    list [header_of [edit $t {input_threshold_pct_rise : 45.0} {input_threshold_pct_rise : 0}]] \
        [header_of [edit $t {output_threshold_pct_fall : 60.0} {output_threshold_pct_fall : 100}]] \
        [dict get [header_of [edit $t {output_threshold_pct_fall : 60.0} {output_threshold_pct_fall : 99.9}]] output_threshold_pct_fall] \
        [header_of [edit $t {slew_derate_from_library : 0.5} {slew_derate_from_library : 0}]] \
        [dict get [header_of [edit $t {slew_derate_from_library : 0.5} {slew_derate_from_library : 1}]] slew_derate_from_library] \
        [header_of [edit $t {slew_derate_from_library : 0.5} {slew_derate_from_library : 1.01}]]
} -result {{error: PATH: library header: input_threshold_pct_rise 0 is outside (0, 100)} {error: PATH: library header: output_threshold_pct_fall 100 is outside (0, 100)} 99.9 {error: PATH: library header: slew_derate_from_library 0 is outside (0, 1]} 1 {error: PATH: library header: slew_derate_from_library 1.01 is outside (0, 1]}}

test kit-header-8 {garbled units and values fail naming the attribute} -body {
    set t [case_text kit_header.lib]
    list [header_of [edit $t {"1ps"} {"1 picosecond"}]] \
        [header_of [edit $t {(1, ff)} {(1, nf)}]] \
        [header_of [edit $t {(1, ff)} {(one, ff)}]] \
        [header_of [edit $t {input_threshold_pct_fall : 55.0} {input_threshold_pct_fall : "half"}]] \
        [header_of [edit $t {nom_voltage : 1.2} {nom_voltage : "high"}]]
} -result {{error: PATH: library header: time_unit '1 picosecond' is not a time unit} {error: PATH: library header: capacitive_load_unit (1, nf) is not (value, pf|ff)} {error: PATH: library header: capacitive_load_unit: 'one' is not a number} {error: PATH: library header: input_threshold_pct_fall: 'half' is not a number} {error: PATH: library header: nom_voltage: 'high' is not a number}}

test kit-header-9 {operating conditions: the default must name one; each needs its values} -body {
    set t [case_text kit_header.lib]
    list [header_of [edit $t {default_operating_conditions : "case_85C_1v20"} {default_operating_conditions : "case_0C"}]] \
        [header_of [edit $t {        temperature : 85;} {}]] \
        [header_of [regsub -all {operating_conditions \([^\}]*\}} $t {}]] \
        [dict get [header_of [edit $t {        tree_type : "worst_case_tree";} {}]] operating_conditions case_85C_1v20]
} -result {{error: PATH: library header: default_operating_conditions 'case_0C' names no operating_conditions group} {error: PATH: library header: operating_conditions (case_85C_1v20) has no temperature} {error: PATH: library header has no operating_conditions} {voltage 1.2 process 1.5 temperature 85 tree_type {}}}

test kit-header-10 {the top group must be a library} -body {
    header_of {cell ("case_x") { area : 1; }}
} -result {error: PATH: top group is not a library}

# Cells of tests/cases/kit_cell.lib.

test kit-cell-1 {flip-flop: area, pins, pg_pins, and the cell's ff, not its test_cell's} -body {
    set t [bicorner::liberty::read_file [file join $cases kit_cell.lib]]
    set c [bicorner::kit::cell $t case_dff]
    list [dict get $c name] [dict get $c area] [dict keys [dict get $c pins]] \
        [dict get $c pins CLK] [dict get $c pins Q] [dict keys [dict get $c pg_pins]] \
        [dict get $c pg_pins VPWR] [dict get $c ff] [dict exists $c latch] [dict exists $c statetable]
} -result {case_dff 12.512 {CLK D RESET_B Q} {capacitance 2.5 clock true direction input} {direction output function IQ max_capacitance 40} {VGND VNB VPB VPWR} {pg_type primary_power related_bias_pin VPB voltage_name VPWR} {args {IQ IQ_N} clear !RESET_B clocked_on CLK next_state D} 0 0}

test kit-cell-2 {flip-flop: delay index from cell_rise, in seconds and farads} -body {
    set t [bicorner::liberty::read_file [file join $cases kit_cell.lib]]
    set ix [dict get [bicorner::kit::cell $t case_dff] delay_index CLK,Q]
    list [dict keys [dict get [bicorner::kit::cell $t case_dff] delay_index]] \
        [dict get $ix variable_1] [dict get $ix variable_2] \
        [expr {[lindex [dict get $ix index_1] 0] == 1e-11}] \
        [expr {[lindex [dict get $ix index_1] 1] == 2e-10}] \
        [expr {[lindex [dict get $ix index_2] 0] == 1e-15}] [expr {[lindex [dict get $ix index_2] 1] == 4e-15}]
} -result {{CLK,Q RESET_B,Q} input_net_transition total_output_net_capacitance 1 1 1 1}

test kit-cell-3 {clear arc: cell_fall alone, indices from a template with swapped variables} -body {
    set t [bicorner::liberty::read_file [file join $cases kit_cell.lib]]
    set ix [dict get [bicorner::kit::cell $t case_dff] delay_index RESET_B,Q]
    list [dict get $ix variable_1] [dict get $ix variable_2] \
        [expr {[lindex [dict get $ix index_1] 0] == 3e-15}] [expr {[lindex [dict get $ix index_1] 1] == 6e-15}] \
        [expr {[lindex [dict get $ix index_2] 0] == 5e-11}] [expr {[lindex [dict get $ix index_2] 1] == 5e-10}]
} -result {total_output_net_capacitance input_net_transition 1 1 1 1}

test kit-cell-4 {timing groups listed with their simple attributes and table types} -body {
    set t [bicorner::liberty::read_file [file join $cases kit_cell.lib]]
    dict get [bicorner::kit::cell $t case_dff] timing
} -result {{pin D related_pin CLK timing_type setup_rising tables rise_constraint} {pin Q related_pin CLK timing_sense non_unate timing_type rising_edge tables {cell_fall cell_rise}} {pin Q related_pin RESET_B timing_sense positive_unate timing_type clear tables cell_fall}}

test kit-cell-5 {latch: its group, and one index for each of two related pins} -body {
    set t [bicorner::liberty::read_file [file join $cases kit_cell.lib]]
    set c [bicorner::kit::cell $t case_latch]
    list [dict get $c latch] [dict exists $c ff] [dict keys [dict get $c delay_index]] \
        [expr {[lindex [dict get $c delay_index GATE_N,Q index_1] 0] == 5e-11}]
} -result {{args {IQ IQ_N} data_in D enable !GATE_N} 0 {D,Q GATE_N,Q} 1}

test kit-cell-6 {clock gate: statetable and internal pin} -body {
    set t [bicorner::liberty::read_file [file join $cases kit_cell.lib]]
    set c [bicorner::kit::cell $t case_gate]
    list [dict get $c statetable] [dict get $c pins M0] [dict get $c pins GCLK] [dict get $c delay_index]
} -result {{args {{CLK GATE} M0} table {L L : - : L, L H : - : H, H - : - : N}} {direction internal internal_node M0} {direction output state_function (CLK*M0)} {}}

test kit-cell-7 {a cell not in the library, an undefined template, an unknown variable} -body {
    set text [case_text kit_cell.lib]
    set t [bicorner::liberty::read_file [file join $cases kit_cell.lib]]
    catch {bicorner::kit::cell $t case_none} m1
    set t2 [bicorner::liberty::read_string [edit $text {lu_table_template ("case_delay")} \
        {lu_table_template ("case_delay_other")}]]
    catch {bicorner::kit::cell $t2 case_dff} m2
    set t3 [bicorner::liberty::read_string [edit $text {variable_1 : "total_output_net_capacitance";} {variable_1 : "output_voltage";}]]
    catch {bicorner::kit::cell $t3 case_dff} m3
    list $m1 $m2 $m3
} -result {{library kit_cell_case has no cell 'case_none'} {library kit_cell_case: cell case_dff: cell_rise names lu_table_template 'case_delay', which the library does not define} {library kit_cell_case: cell case_dff: lu_table_template case_delay_swapped variable_1 'output_voltage' is neither a transition nor a capacitance}}

test kit-cell-8 {a cell without area} -body {
    set t [bicorner::liberty::read_string [edit [case_text kit_cell.lib] {area : 8.76;} {}]]
    catch {bicorner::kit::cell $t case_latch} m
    set m
} -result {library kit_cell_case: cell case_latch has no area}

test kit-cell-9 {two timing groups of one FROM,TO with different indices fail, in either order} -body {
    set text [case_text kit_cell.lib]
    set first "            timing () \{\n                related_pin : \"D GATE_N\";"
    set last "index_2(\"0.5, 1\");\n                    values(\"1, 2\", \"3, 4\");\n                \}\n            \}\n"
    set extra "            timing () \{ related_pin : \"GATE_N\"; cell_rise (\"case_delay\") \{ index_1(\"0.5, 2\"); index_2(\"0.5, 1\"); values(\"1, 2\", \"3, 4\"); \} \}\n"
    set same [string map {{"0.5, 2"} {"0.5, 1"}} $extra]
    set out {}
    foreach t [list [edit $text $first $extra$first] [edit $text $last $last$extra]] {
        catch {bicorner::kit::cell [bicorner::liberty::read_string $t] case_latch} m
        lappend out $m
    }
    lappend out [dict keys [dict get [bicorner::kit::cell [bicorner::liberty::read_string \
        [edit $text $first $same$first]] case_latch] delay_index]]
} -result {{library kit_cell_case: cell case_latch: timing groups GATE_N -> Q carry different delay indices} {library kit_cell_case: cell case_latch: timing groups GATE_N -> Q carry different delay indices} {GATE_N,Q D,Q}}

# LEF area and SPICE subcircuits.

test kit-lef-1 {SIZE w BY h of the named macro, not of one whose name it begins} -body {
    set p [file join $cases kit_small.lef]
    list [bicorner::kit::lef_area $p case_dff] [expr {[bicorner::kit::lef_area $p case_dff] == 12.512}] \
        [bicorner::kit::lef_area $p case_dff_2] [bicorner::kit::lef_area $p case_latch]
} -result {12.512 1 15.0144 8.7584}

test kit-lef-2 {a missing macro, a macro without SIZE, a garbled SIZE, a missing file} -body {
    set p [file join $cases kit_small.lef]
    set out {}
    foreach c {case_none case_nosize case_badsize} {
        catch {bicorner::kit::lef_area $p $c} m
        lappend out [string map [list $p LEF] $m]
    }
    catch {bicorner::kit::lef_area [file join $cases kit_absent.lef] case_dff} m
    lappend out [string map [list $cases CASES] $m]
} -result {{LEF: no MACRO case_none} {LEF:22: MACRO case_nosize has no SIZE} {LEF:28: SIZE of MACRO case_badsize is not 'SIZE w BY h ;'} {CASES/kit_absent.lef: cannot be read: no such file or directory}}

test kit-subckt-1 {ports joined across a + line; the text from .subckt to .ends} -body {
    set d [bicorner::kit::subckt [file join $cases kit_small.spice] case_dff]
    list [dict get $d ports] [dict get $d text]
} -result {{CLK D RESET_B VGND VNB VPB VPWR Q} {.subckt case_dff CLK D RESET_B VGND VNB
+ VPB VPWR Q
R1 D Q 1k
C1 Q VGND 1f
.ends}}

test kit-subckt-2 {upper-case .SUBCKT and .ENDS; the name matched whole} -body {
    set p [file join $cases kit_small.spice]
    list [dict get [bicorner::kit::subckt $p case_latch] ports] [dict get [bicorner::kit::subckt $p case_dff_2] ports]
} -result {{D GATE_N VGND VNB VPB VPWR Q} {CLK D VGND VNB VPB VPWR Q}}

test kit-subckt-3 {a missing cell, a subcircuit without .ends, one defined twice} -body {
    set p [file join $cases kit_small.spice]
    catch {bicorner::kit::subckt $p case_none} m1
    catch {bicorner::kit::subckt $p case_noends} m2
    set p2 [makeFile "[case_text kit_small.spice]\n.ends\n.subckt case_gate CLK GCLK\n.ends\n" kit_variant.spice]
    catch {bicorner::kit::subckt $p2 case_gate} m3
    list [string map [list $p SPICE] $m1] [string map [list $p SPICE] $m2] [string map [list $p2 SPICE2] $m3]
} -result {{SPICE: no .subckt case_none} {SPICE:21: .subckt case_noends has no .ends} {SPICE2:25: .subckt case_gate is defined again (first at line 17)}}

# kit::load on a kit laid out from the case files in the test directory.

test kit-load-1 {area from the LEF within 0.1% of the Liberty's; ports from the SPICE} -body {
    set spec [case_kit [case_text kit_cell.lib] [case_text kit_small.lef] [case_text kit_small.spice] [case_cells]]
    set k [bicorner::kit::load $spec typical]
    list [dict keys [dict get $k cells]] [dict get $k cells case_dff area] \
        [dict get $k cells case_latch area] [dict get $k cells case_latch liberty_area] \
        [dict get $k cells case_dff ports] [dict get $k header library] \
        [expr {[dict get $k header time_scale] == 1e-10}] [dict get $k env] \
        [file tail [dict get $k lef]] [file tail [dict get $k spice]]
} -result {{case_dff case_latch} 12.512 8.7584 8.76 {CLK D RESET_B VGND VNB VPB VPWR Q} kit_cell_case 1 typical case_lib.lef case_lib.spice}

test kit-load-2 {areas that differ by more than 0.1%, the Liberty's larger and smaller} -body {
    set lib [case_text kit_cell.lib]
    set lef [case_text kit_small.lef]
    set spice [case_text kit_small.spice]
    set cells [case_cells]
    dict set cells case_gate [dict create line 9 arcs [list [dict create kind delay \
        id delay.CLK.GCLK from CLK to GCLK timing_type "" when "" line 10]] capacitance {}]
    list [load_error [case_kit $lib $lef $spice $cells]] \
        [load_error [case_kit [edit $lib {area : 12.512;} {area : 12.499;}] $lef $spice [case_cells]]] \
        [load_error [case_kit [edit $lib {area : 12.512;} {area : 12.500;}] $lef $spice [case_cells]]]
} -result {{case_gate: Liberty area 7.515 (TMP/kit_case/libs.ref/case_lib/lib/case_lib__case_typ.lib) and LEF area 7.5072 (TMP/kit_case/libs.ref/case_lib/lef/case_lib.lef) differ by more than 0.1%} {case_dff: Liberty area 12.499 (TMP/kit_case/libs.ref/case_lib/lib/case_lib__case_typ.lib) and LEF area 12.512 (TMP/kit_case/libs.ref/case_lib/lef/case_lib.lef) differ by more than 0.1%} loaded}

test kit-load-3 {SPICE ports that are not the Liberty pins fail} -body {
    set spice [edit [case_text kit_small.spice] {+ VPB VPWR Q} {+ VPB VPWR Q QN}]
    load_error [case_kit [case_text kit_cell.lib] [case_text kit_small.lef] $spice [case_cells]]
} -result {case_dff: SPICE ports {CLK D RESET_B VGND VNB VPB VPWR Q QN} (TMP/kit_case/libs.ref/case_lib/spice/case_lib.spice) are not the Liberty pins and pg_pins {CLK D Q RESET_B VGND VNB VPB VPWR} (TMP/kit_case/libs.ref/case_lib/lib/case_lib__case_typ.lib)}

test kit-load-4 {a spec arc or capacitance pin the kit cell lacks fails at the spec's line} -body {
    set lib [case_text kit_cell.lib]
    set lef [case_text kit_small.lef]
    set spice [case_text kit_small.spice]
    set arcs [list [dict create kind setup_hold id setup_hold.D.CLK pin D related CLK \
        when "!SCE" side_states {} line 4]]
    set cells [case_cells]
    dict set cells case_latch capacitance {D EN}
    list [load_error [case_kit $lib $lef $spice [case_cells $arcs]]] \
        [load_error [case_kit $lib $lef $spice $cells]]
} -result {{case.spec:4: cell case_dff has no pin 'SCE' in TMP/kit_case/libs.ref/case_lib/lib/case_lib__case_typ.lib} {case.spec:6: cell case_latch has no pin 'EN' in TMP/kit_case/libs.ref/case_lib/lib/case_lib__case_typ.lib}}

test kit-load-5 {an environment the spec does not define; a kit file that is missing} -body {
    set spec [case_kit [case_text kit_cell.lib] [case_text kit_small.lef] [case_text kit_small.spice] [case_cells]]
    catch {bicorner::kit::load $spec slow} m1
    file delete [file join [dict get $spec kit_root] libs.ref case_lib lef case_lib.lef]
    list $m1 [load_error $spec]
} -result {{case.spec: environment 'slow' is not defined} {TMP/kit_case/libs.ref/case_lib/lef/case_lib.lef: file does not exist (kit kit_case, environment typical)}}

# The kit as installed (CI has it).

test kit-real-1 {ci.spec typical: dfrtp_2 and dlxtn_1 from the kit} -constraints kit -body {
    set k [bicorner::kit::load [bicorner::spec::read [file join $root spec ci.spec]] typical]
    set f [dict get $k cells sky130_fd_sc_hd__dfrtp_2]
    set l [dict get $k cells sky130_fd_sc_hd__dlxtn_1]
    set ix [dict get $f delay_index CLK,Q]
    set inc 1
    foreach key {index_1 index_2} {
        set v [dict get $ix $key]
        foreach a [lrange $v 0 end-1] b [lrange $v 1 end] {
            if {!($a > 0 && $b > $a)} {set inc 0}
        }
    }
    list [dict get $f area] [dict get $f ports] [dict get $l latch enable] [dict get $f ff clocked_on] \
        [expr {[dict get $k header time_scale] == 1e-9}] [expr {[dict get $k header cap_scale] == 1e-12}] \
        [dict get $k header library] [llength [dict get $ix index_1]] [llength [dict get $ix index_2]] \
        $inc [dict keys [dict get $f delay_index]] [dict get $ix variable_1]
} -result {26.2752 {CLK D RESET_B VGND VNB VPB VPWR Q} !GATE_N CLK 1 1 sky130_fd_sc_hd__tt_025C_1v80 7 7 1 {CLK,Q RESET_B,Q} input_net_transition}

file delete -force [file join [temporaryDirectory] kit_case]
cleanupTests
