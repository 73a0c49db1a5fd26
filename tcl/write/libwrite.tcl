# A cell's Liberty group from its measured parts, and an environment's library from the kit's
# header and the cells' groups. Every table value is our own ngspice figure. From the kit come only
# the header's units, thresholds, derate and operating conditions, and the cells' area (LEF), pins,
# directions, functions, ff and latch groups and delay indices.

namespace eval ::bicorner::libwrite {
    namespace path ::bicorner
    # pin attributes taken from the kit, every other pin figure is measured
    variable pin_attrs {direction clock function state_function internal_node clock_gate_clock_pin
        clock_gate_enable_pin clock_gate_out_pin related_power_pin related_ground_pin}
    # pg_pin attributes taken from the kit
    variable pg_attrs {pg_type voltage_name related_bias_pin physical_connection}
}

# {TEXT MISSES}: TEXT is the cell's group, which reads alone, and MISSES has a line
# `CELL/PIN/TIMING_TYPE/TABLE status detail` for each table left out. PARTS maps constraint,
# pulse, delay and cap to their part dicts, and ARCS are the spec's arcs, for their when.
proc ::bicorner::libwrite::cell_fragment {kit cellname parts {arcs {}}} {
    variable pin_attrs
    variable pg_attrs
    set header [dict get $kit header]
    if {![dict exists $kit cells $cellname]} { error "the kit dict holds no cell $cellname" }
    set cell [dict get $kit cells $cellname]
    set ts [dict get $header time_scale]
    set cs [dict get $header cap_scale]
    set misses {}
    set caps {}
    set maxcap {}
    if {[dict exists $parts cap]} { set caps [dict get $parts cap pins] }

    # timing groups by pin, in the parts' order
    set timing {}
    if {[dict exists $parts constraint]} {
        foreach arc [dict get $parts constraint arcs] {
            set when [arc_when $arcs [dict get $arc id]]
            dict for {ttype tabs} [dict get $arc tables] {
                set body [list [liberty::simple related_pin [dict get $arc related_pin] 1]]
                lappend body [liberty::simple timing_type $ttype 0]
                if {$when ne ""} {
                    lappend body [liberty::simple when $when 1] [liberty::simple sdf_cond [sdf_cond $when] 1]
                }
                set n 0
                foreach table {rise_constraint fall_constraint} {
                    if {![dict exists $tabs $table]} continue
                    set t [dict get $tabs $table]
                    set bad [bad_entries $t]
                    if {![llength $bad]} { set bad [centre_miss $t] }
                    if {[llength $bad]} {
                        lappend misses "$cellname/[dict get $arc pin]/$ttype/$table [join $bad { }]"
                        continue
                    }
                    lappend body [table_group $table constraint [dict get $t index_1] [dict get $t index_2] \
                        [dict get $t values] $ts $ts $ts]
                    incr n
                }
                if {$n} { dict lappend timing [dict get $arc pin] [liberty::group timing {} $body] }
            }
        }
    }

    if {[dict exists $parts pulse]} {
        foreach arc [dict get $parts pulse arcs] {
            set body [list [liberty::simple related_pin [dict get $arc pin] 1] [liberty::simple timing_type min_pulse_width 0]]
            set n 0
            dict for {table t} [dict get $arc tables] {
                set bad [bad_entries $t]
                if {![llength $bad]} { set bad [centre_miss $t] }
                if {[llength $bad]} {
                    lappend misses "$cellname/[dict get $arc pin]/min_pulse_width/$table [join $bad { }]"
                    continue
                }
                lappend body [table_group $table mpw [dict get $t index_1] {} [list [dict get $t values]] $ts {} $ts]
                incr n
            }
            if {$n} { dict lappend timing [dict get $arc pin] [liberty::group timing {} $body] }
        }
    }

    if {[dict exists $parts delay]} {
        foreach arc [dict get $parts delay arcs] {
            set from [dict get $arc from]
            set to [dict get $arc to]
            if {[dict exists $arc miss] && [dict get $arc miss] ne ""} {
                lappend misses "$cellname/$to/[dict get $arc id]/all [dict get $arc miss]"
                continue
            }
            lassign [timing_words $cell $arc] ttype sense
            set body [list [liberty::simple related_pin $from 1] [liberty::simple timing_sense $sense 0] \
                [liberty::simple timing_type $ttype 0]]
            set when [arc_when $arcs [dict get $arc id]]
            if {$when ne ""} {
                lappend body [liberty::simple when $when 1] [liberty::simple sdf_cond [sdf_cond $when] 1]
            }
            foreach q {cell_rise rise_transition cell_fall fall_transition} {
                if {![dict exists $arc tables $q]} continue
                set t [dict get $arc tables $q]
                lappend body [table_group $q delay [dict get $t index_1] [dict get $t index_2] \
                    [dict get $t values] $ts $cs $ts]
                set mc [lindex [dict get $t index_2] end]
                if {![dict exists $maxcap $to] || $mc > [dict get $maxcap $to]} { dict set maxcap $to $mc }
            }
            dict lappend timing $to [liberty::group timing {} $body]
        }
    }

    # the cell group
    set body {}
    if {[dict exists $cell clock_gating_integrated_cell]} {
        lappend body [liberty::simple clock_gating_integrated_cell [dict get $cell clock_gating_integrated_cell] 1]
    }
    lappend body [liberty::simple area [dict get $cell area] 0]
    dict for {pg attrs} [dict get $cell pg_pins] {
        set pb {}
        foreach a $pg_attrs {
            if {[dict exists $attrs $a]} { lappend pb [liberty::simple $a [dict get $attrs $a] [expr {$a ne "pg_type"}]] }
        }
        lappend body [liberty::group pg_pin [list $pg] $pb]
    }
    foreach kind {ff latch statetable} {
        if {![dict exists $cell $kind]} continue
        set g [dict get $cell $kind]
        set gb {}
        dict for {k v} $g {
            if {$k eq "args"} continue
            lappend gb [liberty::simple $k $v 1]
        }
        lappend body [liberty::group $kind [dict get $g args] $gb]
    }

    # ports first, in the subcircuit's order, then internal pins (a clock gate's state node)
    set order [dict get $cell ports]
    dict for {p a} [dict get $cell pins] { if {$p ni $order} { lappend order $p } }
    foreach pin $order {
        if {![dict exists $cell pins $pin]} continue
        set attrs [dict get $cell pins $pin]
        set pb {}
        foreach a $pin_attrs {
            if {[dict exists $attrs $a]} {
                lappend pb [liberty::simple $a [dict get $attrs $a] [expr {$a in {function state_function internal_node related_power_pin related_ground_pin}}]]
            }
        }
        if {[dict exists $caps $pin]} {
            set r [expr {[dict get $caps $pin rise_capacitance] / $cs}]
            set f [expr {[dict get $caps $pin fall_capacitance] / $cs}]
            lappend pb [liberty::simple capacitance [liberty::num [expr {($r + $f) / 2.0}]] 0] \
                [liberty::simple rise_capacitance [liberty::num $r] 0] \
                [liberty::simple fall_capacitance [liberty::num $f] 0]
        }
        if {[dict exists $maxcap $pin]} {
            lappend pb [liberty::simple max_capacitance [liberty::num [expr {[dict get $maxcap $pin] / $cs}]] 0]
        }
        if {[dict exists $timing $pin]} { lappend pb {*}[dict get $timing $pin] }
        lappend body [liberty::group pin [list $pin] $pb]
    }
    set cg [liberty::group cell [list $cellname] $body]
    return [list [liberty::write $cg] $misses]
}

proc ::bicorner::libwrite::arc_when {arcs id} {
    foreach a $arcs {
        if {[dict get $a id] eq $id && [dict exists $a when]} { return [dict get $a when] }
    }
    return {}
}

# SDF's Verilog form of a conjunction of pins and negated pins ("!SCE" gives "SCE == 1'b0",
# "A & !B" gives "A == 1'b1 && B == 1'b0")
proc ::bicorner::libwrite::sdf_cond {when} {
    set out {}
    foreach lit [split $when &] {
        set lit [string trim $lit]
        if {[regexp {^!\s*([A-Za-z_]\w*)$} $lit -> p]} {
            lappend out "$p == 1'b0"
        } elseif {[regexp {^([A-Za-z_]\w*)$} $lit -> p]} {
            lappend out "$p == 1'b1"
        } else {
            error "when \"$when\": sdf_cond is written for a conjunction of pins only"
        }
    }
    return [join $out " && "]
}

# entries without a value, as I.J:status, or I:status in a 1-D table
proc ::bicorner::libwrite::bad_entries {t} {
    set out {}
    set st [dict get $t status]
    if {[llength [lindex $st 0]] <= 1 && ![dict exists $t index_2]} {
        foreach s $st i [util::range [llength $st]] {
            if {$s ne "converged"} { lappend out "$i:$s" }
        }
        return $out
    }
    foreach row $st i [util::range [llength $st]] {
        foreach s $row j [util::range [llength $row]] {
            if {$s ne "converged"} { lappend out "$i.$j:$s" }
        }
    }
    return $out
}

# {} when every centre of table T, a constraint's or a min_pulse_width's, lies within max(5%, 2 ps)
# of the interpolation, else the worst centre's error, slews and both values
proc ::bicorner::libwrite::centre_miss {t} {
    if {[catch {constraint::centre_worst $t} w]} { return [list "centre:[string map {{ } _} $w]"] }
    lassign $w r p est dv
    # an error exactly at the limit passes; 1e-9 absorbs the rounding of the division
    if {$r <= 1.0 + 1e-9} { return {} }
    set at {}
    foreach x $p word [lrange {related constrained} 0 [llength $p]-1] { lappend at "$word=[bench::ps $x]ps" }
    return [list [format "centre_error=%.2fps(%.1f%%) %s interpolated=%.2fps direct=%.2fps" \
        [expr {abs($est - $dv) * 1e12}] [expr {100.0 * abs($est - $dv) / abs($dv)}] [join $at { }] \
        [expr {$est * 1e12}] [expr {$dv * 1e12}]]]
}

# template TEMPLATE_KIND_NxM; S1, S2 and SV turn index_1, index_2 and the values from seconds and
# farads into the library's units
proc ::bicorner::libwrite::table_group {type kind idx1 idx2 values s1 s2 sv} {
    set i1 [lmap x $idx1 {expr {$x / $s1}}]
    set i2 [lmap x $idx2 {expr {$x / $s2}}]
    set v [lmap row $values {lmap x $row {expr {$x / $sv}}}]
    set name [template_name $kind [llength $i1] [llength $i2]]
    return [liberty::make_table $type $name $i1 $i2 $v]
}

proc ::bicorner::libwrite::template_name {kind n m} {
    return [expr {$m ? "${kind}_template_${n}x${m}" : "${kind}_template_${n}"}]
}

# {TIMING_TYPE TIMING_SENSE} of a delay arc, from the cell's function
proc ::bicorner::libwrite::timing_words {cell arc} {
    switch -- [dict get $arc kind] {
        clock {
            lassign [bench::closing_edge $cell] pin edge
            return [list [expr {$edge eq "rise" ? "rising_edge" : "falling_edge"}] non_unate]
        }
        async {
            set tt [dict get $arc timing_type]
            if {$tt eq ""} { set tt [expr {[bench::async_state $cell [dict get $arc from]] ? "preset" : "clear"}] }
            lassign [bench::state_output $cell] sout sinv
            set inv [expr {[dict get $arc to] eq $sout ? $sinv : 1 - $sinv}]
            set off [dict get [bench::async_pins $cell] [dict get $arc from]]
            # active-low pin driving the output low: positive_unate
            set act [bench::async_state $cell [dict get $arc from]]
            set out_level [expr {$act ^ $inv}]
            set sense [expr {($off == 1) == ($out_level == 0) ? "positive_unate" : "negative_unate"}]
            return [list $tt $sense]
        }
        data - gate { return [list combinational positive_unate] }
        enable {
            lassign [bench::closing_edge $cell] pin edge
            return [list [expr {$edge eq "rise" ? "falling_edge" : "rising_edge"}] non_unate]
        }
    }
    error "no timing words for [dict get $arc kind]"
}

# FRAGMENTS are the cells' texts from cell_fragment
proc ::bicorner::libwrite::library {kit name fragments} {
    set h [dict get $kit header]
    set body [list [liberty::cplx technology [list cmos] {1}]]
    lappend body [liberty::simple delay_model [dict get $h delay_model] 0]
    foreach a {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        lappend body [liberty::simple $a [dict get $h $a] 1]
    }
    lassign [dict get $h capacitive_load_unit] cv cu
    lappend body [liberty::cplx capacitive_load_unit [list $cv $cu] {0 1}]
    foreach a {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
               output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
               nom_voltage nom_temperature nom_process} {
        lappend body [liberty::simple $a [dict get $h $a] 0]
    }
    dict for {pg v} [dict get $h voltage_map] {
        lappend body [liberty::cplx voltage_map [list $pg $v] {0 0}]
    }
    dict for {oc c} [dict get $h operating_conditions] {
        set ob {}
        foreach a {voltage process temperature tree_type} {
            if {[dict exists $c $a]} { lappend ob [liberty::simple $a [dict get $c $a]] }
        }
        lappend body [liberty::group operating_conditions [list $oc] $ob]
    }
    lappend body [liberty::simple default_operating_conditions [dict get $h default_operating_conditions] 1]
    # templates named in the fragments
    set cells {}
    set used {}
    foreach text $fragments {
        set g [liberty::read_string $text fragment]
        lappend cells $g
        foreach {all kind n m} [regexp -all -inline {(delay|constraint|mpw)_template_([0-9]+)(?:x([0-9]+))?} $text] {
            dict set used $all [list $kind $n $m]
        }
    }
    foreach t [lsort [dict keys $used]] {
        lassign [dict get $used $t] kind n m
        set vars [dict get {delay {input_net_transition total_output_net_capacitance}
                            constraint {related_pin_transition constrained_pin_transition}
                            mpw {related_pin_transition}} $kind]
        set tb [list [liberty::simple variable_1 [lindex $vars 0] 0]]
        if {$m ne ""} { lappend tb [liberty::simple variable_2 [lindex $vars 1] 0] }
        lappend tb [liberty::cplx index_1 [list [join [util::range 1 $n] {, }]] {1}]
        if {$m ne ""} { lappend tb [liberty::cplx index_2 [list [join [util::range 1 $m] {, }]] {1}] }
        lappend body [liberty::group lu_table_template [list $t] $tb]
    }
    lappend body {*}$cells
    return [liberty::write [liberty::group library [list $name] $body]]
}

proc ::bicorner::libwrite::step_write {spec env cell} {
    set b [steps::build_dir $spec]
    set parts {}
    foreach part {constraint pulse delay cap} {
        set path [file join $b sim $env $cell.$part.json]
        if {![file isfile $path]} { error "$path: missing, run `bicorner sim [dict get $spec file] $env $cell $part`" }
        dict set parts $part [jsonio::read_file $path]
    }

    # CELL.json, the part files joined
    set texts {}
    foreach part {constraint pulse delay cap} {
        lappend texts "\"$part\": [string trim [util::read_file [file join $b sim $env $cell.$part.json]]]"
    }
    set joined "\{\n[join $texts ",\n"]\n\}\n"

    lassign [libwrite::cell_fragment [steps::kit $spec $env] $cell $parts [dict get $spec cells $cell arcs]] text misses
    set dir [file join $b lib $env]
    file mkdir $dir
    set misses [join $misses \n]
    if {$misses ne ""} { append misses \n }
    publish [file join $dir $cell.lib] $text\n [list [file join $b sim $env $cell.json] $joined \
        [file join $dir $cell.misses] $misses]
    return [file join $dir $cell.lib]
}

# Writes the library TARGET, the file make names, and its SIDES {PATH TEXT ...}. TARGET is removed
# first and renamed into place last, so a run stopped at any point leaves either the old pair or
# no TARGET, and make then runs the step again.
proc ::bicorner::libwrite::publish {target text sides} {
    file delete $target
    foreach {path content} $sides {
        util::write_file $path $content
    }
    util::write_file $target $text
}

proc ::bicorner::libwrite::step_merge {spec env} {
    set b [steps::build_dir $spec]
    set frags {}
    set misses {}
    foreach cell [dict keys [dict get $spec cells]] {
        set path [file join $b lib $env $cell.lib]
        if {![file isfile $path]} { error "$path: missing, run `bicorner write [dict get $spec file] $env $cell`" }
        lappend frags [util::read_file $path]
        set m [string trim [util::read_file [file join $b lib $env $cell.misses]]]
        if {$m ne ""} { lappend misses {*}[lmap l [split $m \n] {set l "$env $l"}] }
    }

    set name "bicorner_[dict get $spec library]__${env}_[dict get $spec name]"
    set text [libwrite::library [steps::kit $spec $env] $name $frags]
    roundtrip::round_trip $text $env.lib
    set out [file join $b lib $env.lib]
    publish $out $text [list [file join $b lib $env.misses] [expr {[llength $misses] ? "[join $misses \n]\n" : ""}]]
    return $out
}
