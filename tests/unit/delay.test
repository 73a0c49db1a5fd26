# dfrtp_2's clear arc with CLK high and with CLK low, from decks of its own, against the written table.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

set root $::bicorner::root
set written [file join $root build ci lib typical.lib]
set tmp [file join [::tcltest::configure -tmpdir] delay.[pid]]
file delete -force $tmp
file mkdir $tmp
# The build makes the library before the tests run (make check's unit target depends on it), so
# with CI=true a missing library or kit fails the test instead of leaving it out.
testConstraint lib [expr {([file isfile $written] && [file isdirectory /opt/pdk/sky130A]
    && [file isfile [file join $root build ci typical kit.json]]) || ([info exists ::env(CI)] && $::env(CI) eq "true")}]

namespace eval ::delay_test {
    variable name sky130_fd_sc_hd__dfrtp_2

    # {cell_fall fall_transition CLK Q} in seconds and volts from the deck tests/cases/DECK.sp at
    # RESET_B transition TRANS and load LOAD (s, F)
    proc clear {deck ctx trans load dir} {
        set h [dict get $ctx header]
        set vdd [dict get $ctx vdd]
        set ramp [bicorner::bench::full_ramp $ctx $trans fall]
        set map [dict create @MODELS@ [dict get $ctx models] @NETLIST@ [dict get $ctx netlist] \
            @TEMP@ [dict get $ctx temp] @OPTIONS@ [dict get $ctx options] @VDD@ $vdd \
            @RAMP@ [format %.4f [expr {$ramp * 1e12}]] @RAMP_END@ [format %.6e [expr {2e-9 + $ramp}]] @LOAD@ $load \
            @VIN@ [expr {[dict get $h input_threshold_pct_fall] / 100.0 * $vdd}] \
            @VOUT@ [expr {[dict get $h output_threshold_pct_fall] / 100.0 * $vdd}] \
            @VUPPER@ [expr {[dict get $h slew_upper_threshold_pct_fall] / 100.0 * $vdd}] \
            @VLOWER@ [expr {[dict get $h slew_lower_threshold_pct_fall] / 100.0 * $vdd}]]
        set text [string map $map [bicorner::util::read_file [file join $::bicorner::root tests cases $deck.sp]]]
        if {[regexp {@[A-Z_]+@} $text field]} { error "$deck.sp: $field is not filled" }
        file mkdir $dir
        bicorner::util::write_file [file join $dir deck.sp] $text
        if {[catch {exec /bin/sh -c "cd $dir && ngspice -b deck.sp" 2>@1} log]} {
            error "ngspice failed on [file join $dir deck.sp]: [string range $log end-400 end]"
        }
        set out {}
        foreach m {q_before clk_at cell_fall t_upper t_lower} {
            if {![regexp -line "^$m\\s+=\\s+(\\S+)" $log -> v] || ![string is double -strict $v]} {
                error "[file join $dir deck.sp]: no figure for $m in ngspice's output"
            }
            dict set out $m $v
        }
        set derate [dict get $h slew_derate_from_library]
        return [list [dict get $out cell_fall] [expr {([dict get $out t_lower] - [dict get $out t_upper]) / $derate}] \
            [dict get $out clk_at] [dict get $out q_before]]
    }

    # the written QUANTITY table of RESET_B->Q at TRANS and LOAD (s, F), in seconds; HEADER gives
    # the library's time and capacitance units
    proc written {lib header quantity trans load} {
        set ts [dict get $header time_scale]
        set cs [dict get $header cap_scale]
        variable name
        set cell [lindex [bicorner::liberty::find $lib cell $name] 0]
        set q [lindex [bicorner::liberty::find $cell pin Q] 0]
        foreach t [bicorner::liberty::find $q timing] {
            if {[string trim [bicorner::liberty::attr $t related_pin] \"] ne "RESET_B"} continue
            set tab [bicorner::liberty::table [lindex [bicorner::liberty::find $t $quantity] 0]]
            return [expr {[bicorner::table::lookup $tab [expr {$trans / $ts}] [expr {$load / $cs}]] * $ts}]
        }
        error "$name: no RESET_B timing group on Q in the written library"
    }
}

# The kit's grid point (0.01 ns, 0.0373085 pF) and a point between grid points in both axes,
# (0.017 ns, 0.030 pF). With CLK high the cell's fall_transition is the slower one there, so a
# table taken with CLK low alone is too fast by more than max(5%, 2 ps).
test delay-clear-clk-high {dfrtp_2 RESET_B->Q fall_transition with CLK held high against the written table, max(5%, 2 ps)} -constraints lib -body {
    set spec [bicorner::spec::read [file join $root spec ci.spec]]
    set name $::delay_test::name
    set ctx [bicorner::cellsim::with_options [bicorner::cellsim::context $spec [bicorner::steps::kit $spec typical] $name \
        [file join $root build ci netlists $name.spice]] delay]
    set lib [bicorner::liberty::read_file $written]
    set out {}
    set k 0
    foreach p {{1e-11 3.73085e-14} {1.7e-11 3.0e-14}} {
        lassign $p trans load
        lassign [::delay_test::clear dfrtp2_clear_clk_high $ctx $trans $load [file join $tmp clear[incr k]]] d s clk q
        if {$clk < 0.9 * [dict get $ctx vdd] || $q < 0.9 * [dict get $ctx vdd]} {
            error "the deck did not hold CLK high ($clk V) with Q at 1 ($q V) before RESET_B fell"
        }
        set w [::delay_test::written $lib [dict get $ctx header] fall_transition $trans $load]
        set lim [expr {max(0.05 * $s, 2e-12)}]
        lappend out [format "(%g ns, %g pF) simulated %.2f ps written %.2f ps limit %.2f ps: %s" [expr {$trans * 1e9}] \
            [expr {$load * 1e12}] [expr {$s * 1e12}] [expr {$w * 1e12}] [expr {$lim * 1e12}] \
            [expr {abs($w - $s) <= $lim ? "within" : "MISSED"}]]
    }
    join $out \n
} -match regexp -result {^[^\n]*: within\n[^\n]*: within$}

# With CLK low, fall_transition bends between the kit's grid points (0.650743, 1.5 ns) and
# (4.319, 12.694 fF) so that its worst error lies about 1 fF below the cell's centre: at
# (1.1 ns, 7.5 fF) a table checked at the centre alone missed max(5%, 2 ps).
test delay-clear-clk-low {dfrtp_2 RESET_B->Q fall_transition with CLK low at (1.1 ns, 7.5 fF) against the written table, max(5%, 2 ps)} -constraints lib -body {
    set spec [bicorner::spec::read [file join $root spec ci.spec]]
    set name $::delay_test::name
    set ctx [bicorner::cellsim::with_options [bicorner::cellsim::context $spec [bicorner::steps::kit $spec typical] $name \
        [file join $root build ci netlists $name.spice]] delay]
    set lib [bicorner::liberty::read_file $written]
    set trans 1.1e-9
    set load 7.5e-15
    lassign [::delay_test::clear dfrtp2_clear_clk_low $ctx $trans $load [file join $tmp low]] d s clk q
    if {$clk > 0.1 * [dict get $ctx vdd] || $q < 0.9 * [dict get $ctx vdd]} {
        error "the deck did not hold CLK low ($clk V) with Q at 1 ($q V) before RESET_B fell"
    }
    set w [::delay_test::written $lib [dict get $ctx header] fall_transition $trans $load]
    set lim [expr {max(0.05 * $s, 2e-12)}]
    format "(1.1 ns, 7.5 fF) simulated %.2f ps written %.2f ps limit %.2f ps: %s" [expr {$s * 1e12}] \
        [expr {$w * 1e12}] [expr {$lim * 1e12}] [expr {abs($w - $s) <= $lim ? "within" : "MISSED"}]
} -match regexp -result {: within$}

file delete -force $tmp
cleanupTests
