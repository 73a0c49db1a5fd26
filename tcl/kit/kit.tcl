# What we take from the kit: an environment's Liberty header, and each cell's pins, pg_pins,
# ff, latch or statetable group and delay index from the Liberty, its area from the LEF and its
# ports from the SPICE netlist. The kit's files are read in place. Header and pin attribute values
# stay text as the kit writes them, while time_scale, cap_scale and the delay indices are in
# seconds and farads.

namespace eval ::bicorner::kit {
    namespace path ::bicorner
    namespace export header cell lef_area subckt load
    variable kit_schema {object
        header {object capacitive_load_unit {list string} operating_conditions {dict {dict auto}}
                voltage_map {dict auto} * auto}
        cells {dict {object name string area auto liberty_area auto pg_pins {dict {dict string}}
               pins {dict {dict string}} delay_index {dict {object variable_1 string index_1 {list number}
               variable_2 string index_2 {list number}}} ff {object args {list string} * string}
               latch {object args {list string} * string} statetable {object args {list string} * string}
               ports {list string} clock_gating_integrated_cell string}}}
}

proc ::bicorner::kit::mandatory {} {
    return {delay_model time_unit voltage_unit current_unit pulling_resistance_unit
        leakage_power_unit input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_derate_from_library nom_voltage nom_temperature
        nom_process default_operating_conditions}
}

# NAME -> VALUE, the first attribute of a name kept
proc ::bicorner::kit::simples {group} {
    set out {}
    foreach st [lindex $group 3] {
        if {[lindex $st 0] eq "simple" && ![dict exists $out [lindex $st 1]]} {
            dict set out [lindex $st 1] [lindex $st 2]
        }
    }
    return $out
}

proc ::bicorner::kit::optional {d key} {
    if {[dict exists $d $key]} {
        return [dict get $d $key]
    }
    return ""
}

# {DIGITS SCALE}, TEXT as the exact integer DIGITS times 10**-SCALE
proc ::bicorner::kit::decimal {what text} {
    if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $text -> sign int frac e]
            || "$int$frac" eq ""} {
        return -code error "$what: '$text' is not a number"
    }
    set digits [string trimleft "$int$frac" 0]
    if {$digits eq ""} {set digits 0}
    if {$e eq ""} {set e 0}
    return [list $sign$digits [expr {[string length $frac] - [scan $e %d]}]]
}

# A times B times 10**EXP from decimal texts, rounded once at the end
proc ::bicorner::kit::scaled {what a b exp} {
    lassign [decimal $what $a] da sa
    lassign [decimal $what $b] db sb
    return [expr {double("[expr {$da * $db}]e[expr {$exp - $sa - $sb}]")}]
}

# {MANTISSA EXP} of a time unit such as 1ns or 100ps, MANTISSA times 10**EXP seconds
proc ::bicorner::kit::time_unit_parts {path text} {
    set exps {s 0 ms -3 us -6 ns -9 ps -12 fs -15}
    if {![regexp {^\s*([0-9]+(?:\.[0-9]*)?)\s*([a-zA-Z]+)\s*$} $text -> m u]
            || ![dict exists $exps [string tolower $u]]} {
        return -code error "$path: library header: time_unit '$text' is not a time unit"
    }
    return [list $m [dict get $exps [string tolower $u]]]
}

# {MANTISSA EXP} of the capacitive_load_unit arguments (value, pf|ff), in farads
proc ::bicorner::kit::cap_unit_parts {path cargs} {
    set exps {pf -12 ff -15}
    if {[llength $cargs] != 2 || ![dict exists $exps [string tolower [lindex $cargs 1]]]} {
        return -code error "$path: library header: capacitive_load_unit ([join $cargs {, }]) is not (value, pf|ff)"
    }
    decimal "$path: library header: capacitive_load_unit" [lindex $cargs 0]
    return [list [lindex $cargs 0] [dict get $exps [string tolower [lindex $cargs 1]]]]
}

# OPEN holds one flag for LO and one for HI, 1 for an open bound
proc ::bicorner::kit::header_number {path name text lo hi open} {
    decimal "$path: library header: $name" $text
    set v [expr {double($text)}]
    lassign $open olo ohi
    if {($olo ? $v <= $lo : $v < $lo) || ($ohi ? $v >= $hi : $v > $hi)} {
        set range "[expr {$olo ? "(" : "\["}]$lo, $hi[expr {$ohi ? ")" : "\]"}]"
        return -code error "$path: library header: $name $text is outside $range"
    }
    return $v
}

# The library name, units, thresholds, derate, nominal and operating conditions and voltage_map,
# with time_scale (seconds a time unit) and cap_scale (farads a capacitive load unit). PATH names
# the file in messages.
proc ::bicorner::kit::header {libtree path} {
    if {[lindex $libtree 0] ne "group" || [lindex $libtree 1] ne "library"} {
        return -code error "$path: top group is not a library"
    }
    set s [simples $libtree]
    set h [dict create library [lindex $libtree 2 0]]
    foreach name [mandatory] {
        if {![dict exists $s $name]} {
            return -code error "$path: library header has no $name"
        }
        dict set h $name [dict get $s $name]
    }
    set cl [::bicorner::liberty::complex $libtree capacitive_load_unit]
    if {![llength $cl]} {
        return -code error "$path: library header has no capacitive_load_unit"
    }
    dict set h capacitive_load_unit [lindex $cl 0]

    # thresholds and derate
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall} {
        header_number $path $name [dict get $h $name] 0 100 {1 1}
    }
    foreach edge {rise fall} {
        set lo [header_number $path slew_lower_threshold_pct_$edge \
            [dict get $h slew_lower_threshold_pct_$edge] 0 100 {0 0}]
        set hi [header_number $path slew_upper_threshold_pct_$edge \
            [dict get $h slew_upper_threshold_pct_$edge] 0 100 {0 0}]
        if {!($lo < $hi)} {
            return -code error "$path: library header: slew_lower_threshold_pct_$edge $lo is not below slew_upper_threshold_pct_$edge $hi"
        }
    }
    header_number $path slew_derate_from_library [dict get $h slew_derate_from_library] 0 1 {1 0}
    foreach name {nom_voltage nom_temperature nom_process} {
        decimal "$path: library header: $name" [dict get $h $name]
    }

    # operating conditions
    set ocs {}
    foreach g [::bicorner::liberty::find $libtree operating_conditions] {
        set oname [lindex $g 2 0]
        set gs [simples $g]
        set oc {}
        foreach name {voltage process temperature} {
            if {![dict exists $gs $name]} {
                return -code error "$path: library header: operating_conditions ($oname) has no $name"
            }
            decimal "$path: library header: operating_conditions ($oname) $name" [dict get $gs $name]
            dict set oc $name [dict get $gs $name]
        }
        dict set oc tree_type [optional $gs tree_type]
        dict set ocs $oname $oc
    }
    if {![dict size $ocs]} {
        return -code error "$path: library header has no operating_conditions"
    }
    if {![dict exists $ocs [dict get $h default_operating_conditions]]} {
        return -code error "$path: library header: default_operating_conditions '[dict get $h default_operating_conditions]' names no operating_conditions group"
    }
    dict set h operating_conditions $ocs

    set vm {}
    foreach a [::bicorner::liberty::complex $libtree voltage_map] {
        if {[llength $a] != 2} {
            return -code error "$path: library header: voltage_map ([join $a {, }]) is not (name, value)"
        }
        decimal "$path: library header: voltage_map [lindex $a 0]" [lindex $a 1]
        lappend vm {*}$a
    }
    dict set h voltage_map $vm
    foreach name {default_max_transition in_place_swap_mode} {
        dict set h $name [optional $s $name]
    }

    # units in seconds and farads
    lassign [time_unit_parts $path [dict get $h time_unit]] m e
    dict set h time_scale [scaled "$path: time_unit" $m 1 $e]
    lassign [cap_unit_parts $path [dict get $h capacitive_load_unit]] m e
    dict set h cap_scale [scaled "$path: capacitive_load_unit" $m 1 $e]
    return $h
}

# Keys name, area, pg_pins, pins (each pin's simple attributes), timing (each timing group's
# simple attributes with pin and tables), ff, latch or statetable (args and simple attributes)
# where present, and delay_index {FROM,TO {variable_1 V index_1 {..} variable_2 V index_2 {..}}}
# from the cell_rise, else cell_fall, table of the output pins' timing groups. Timing groups of
# one FROM,TO must agree on it. HEADER is read from LIBTREE when not given.
proc ::bicorner::kit::cell {libtree cellname {header {}}} {
    set lib [lindex $libtree 2 0]
    if {$header eq ""} {
        set header [header $libtree "library $lib"]
    }
    set groups [::bicorner::liberty::find $libtree cell $cellname]
    if {![llength $groups]} {
        return -code error "library $lib has no cell '$cellname'"
    }
    if {[llength $groups] > 1} {
        return -code error "library $lib has [llength $groups] cells named '$cellname'"
    }
    set c [lindex $groups 0]
    set s [simples $c]
    if {![dict exists $s area]} {
        return -code error "library $lib: cell $cellname has no area"
    }
    decimal "library $lib: cell $cellname area" [dict get $s area]
    set out [dict create name $cellname area [dict get $s area]]
    if {[dict exists $s clock_gating_integrated_cell]} {
        dict set out clock_gating_integrated_cell [dict get $s clock_gating_integrated_cell]
    }

    set pg {}
    foreach g [::bicorner::liberty::find $c pg_pin] {
        dict set pg [lindex $g 2 0] [simples $g]
    }
    dict set out pg_pins $pg

    set pins {}
    set timing {}
    set index {}
    foreach g [::bicorner::liberty::find $c pin] {
        set ps [simples $g]
        foreach p [lindex $g 2] {
            dict set pins $p $ps
        }
        set dir [optional $ps direction]
        foreach t [::bicorner::liberty::find $g timing] {
            set ts [simples $t]
            set tables {}
            foreach st [lindex $t 3] {
                if {[lindex $st 0] eq "group"} {
                    lappend tables [lindex $st 1]
                }
            }
            foreach p [lindex $g 2] {
                lappend timing [dict merge [dict create pin $p] $ts [dict create tables $tables]]
            }
            if {$dir ni {output inout}} continue
            set tg [concat [::bicorner::liberty::find $t cell_rise] [::bicorner::liberty::find $t cell_fall]]
            if {![llength $tg] || ![dict exists $ts related_pin]} continue
            set ix [delay_index $libtree $header [lindex $tg 0] "library $lib: cell $cellname"]
            foreach from [dict get $ts related_pin] {
                foreach to [lindex $g 2] {
                    if {![dict exists $index $from,$to]} {
                        dict set index $from,$to $ix
                    } elseif {[dict get $index $from,$to] ne $ix} {
                        return -code error "library $lib: cell $cellname: timing groups $from -> $to carry different delay indices"
                    }
                }
            }
        }
    }
    dict set out pins $pins
    dict set out timing $timing
    dict set out delay_index $index

    foreach kind {ff latch statetable} {
        set gs [::bicorner::liberty::find $c $kind]
        if {[llength $gs] > 1} {
            return -code error "library $lib: cell $cellname has [llength $gs] $kind groups"
        }
        if {[llength $gs]} {
            set g [lindex $gs 0]
            dict set out $kind [dict merge [dict create args [lindex $g 2]] [simples $g]]
        }
    }
    return $out
}

# {variable_1 V index_1 {..} variable_2 V index_2 {..}}, the indices scaled to seconds or farads
# by the template's variables
proc ::bicorner::kit::delay_index {libtree header tg where} {
    set tname [lindex $tg 2 0]
    set tpl [::bicorner::liberty::find $libtree lu_table_template $tname]
    if {![llength $tpl]} {
        return -code error "$where: [lindex $tg 1] names lu_table_template '$tname', which the library does not define"
    }
    set tpl [lindex $tpl 0]
    set tab [::bicorner::liberty::table $tg]
    lassign [time_unit_parts "$where" [dict get $header time_unit]] tm te
    lassign [cap_unit_parts "$where" [dict get $header capacitive_load_unit]] cm ce
    set out {}
    foreach k {1 2} {
        set var [::bicorner::liberty::attr $tpl variable_$k ""]
        set ix [dict get $tab index_$k]
        if {![llength $ix]} {
            set ix [concat {*}[::bicorner::liberty::numbers $tpl index_$k]]
        }
        if {$var eq ""} {
            if {[llength $ix]} {
                return -code error "$where: lu_table_template $tname has index_$k but no variable_$k"
            }
            lappend out variable_$k "" index_$k {}
            continue
        }
        if {[string match *transition* $var]} {
            lassign [list $tm $te] m e
        } elseif {[string match *capacitance* $var]} {
            lassign [list $cm $ce] m e
        } else {
            return -code error "$where: lu_table_template $tname variable_$k '$var' is neither a transition nor a capacitance"
        }
        if {![llength $ix]} {
            return -code error "$where: [lindex $tg 1] ($tname) has no index_$k"
        }
        set si {}
        foreach x $ix {
            lappend si [scaled "$where: index_$k" $x $m $e]
        }
        lappend out variable_$k $var index_$k $si
    }
    return $out
}

# um^2, from SIZE w BY h
proc ::bicorner::kit::lef_area {lefpath cellname} {
    return [lef_area_text $lefpath [util::read_file $lefpath] $cellname]
}

# PATH is for messages only
proc ::bicorner::kit::lef_area_text {path text cellname} {
    set n 0
    set start 0
    foreach l [split $text \n] {
        incr n
        set w [regexp -inline -all {\S+} $l]
        if {!$start} {
            if {[lindex $w 0] eq "MACRO" && [lindex $w 1] eq $cellname} {
                set start $n
            }
            continue
        }
        if {[lindex $w 0] eq "END" && [lindex $w 1] eq $cellname} {
            return -code error "$path:$start: MACRO $cellname has no SIZE"
        }
        if {[lindex $w 0] eq "SIZE"} {
            if {[llength $w] != 5 || [lindex $w 2] ne "BY" || [lindex $w 4] ne ";"} {
                return -code error "$path:$n: SIZE of MACRO $cellname is not 'SIZE w BY h ;'"
            }
            lassign [decimal "$path:$n: SIZE width" [lindex $w 1]] dw sw
            lassign [decimal "$path:$n: SIZE height" [lindex $w 3]] dh sh
            if {$dw <= 0 || $dh <= 0} {
                return -code error "$path:$n: SIZE of MACRO $cellname is not positive"
            }
            return [expr {double("[expr {$dw * $dh}]e-[expr {$sw + $sh}]")}]
        }
        if {[lindex $w 0] eq "MACRO"} {
            return -code error "$path:$start: MACRO $cellname has no END before the next MACRO"
        }
    }
    if {$start} {
        return -code error "$path:$start: MACRO $cellname has no SIZE"
    }
    return -code error "$path: no MACRO $cellname"
}

# {ports {PORT ...} text TEXT}, TEXT from .subckt to .ends
proc ::bicorner::kit::subckt {spicepath cellname} {
    return [subckt_text $spicepath [util::read_file $spicepath] $cellname]
}

# PATH is for messages only
proc ::bicorner::kit::subckt_text {path text cellname} {
    set lines [split $text \n]
    set n [llength $lines]
    set found -1
    for {set k 0} {$k < $n} {incr k} {
        set w [regexp -inline -all {\S+} [lindex $lines $k]]
        if {[string equal -nocase [lindex $w 0] .subckt]
                && [string equal -nocase [lindex $w 1] $cellname]} {
            if {$found >= 0} {
                return -code error "$path:[expr {$k + 1}]: .subckt $cellname is defined again (first at line [expr {$found + 1}])"
            }
            set found $k
        }
    }
    if {$found < 0} {
        return -code error "$path: no .subckt $cellname"
    }
    set words [lrange [regexp -inline -all {\S+} [lindex $lines $found]] 2 end]
    set k [expr {$found + 1}]
    while {$k < $n && [string index [string trimleft [lindex $lines $k]] 0] eq "+"} {
        lappend words {*}[regexp -inline -all {\S+} [string range [string trimleft [lindex $lines $k]] 1 end]]
        incr k
    }
    set ports {}
    foreach w $words {
        if {[string equal -nocase $w params:] || [string first = $w] >= 0} break
        lappend ports $w
    }
    if {![llength $ports]} {
        return -code error "$path:[expr {$found + 1}]: .subckt $cellname has no ports"
    }
    for {} {$k < $n} {incr k} {
        set w [lindex [regexp -inline -all {\S+} [lindex $lines $k]] 0]
        if {[string equal -nocase $w .ends]} {
            return [dict create ports $ports \
                text [join [lrange $lines $found $k] \n]]
        }
        if {[string equal -nocase $w .subckt]} break
    }
    return -code error "$path:[expr {$found + 1}]: .subckt $cellname has no .ends"
}

# the pins a spec arc names, those of its when expression too
proc ::bicorner::kit::arc_pins {arc} {
    set out {}
    foreach key {pin related from to} {
        if {[dict exists $arc $key]} {
            lappend out [dict get $arc $key]
        }
    }
    if {[dict exists $arc side_states]} {
        foreach s [dict get $arc side_states] {
            lappend out {*}[dict keys $s]
        }
    }
    if {[dict exists $arc when]} {
        lappend out {*}[regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $arc when]]
    }
    return [lsort -unique $out]
}

# {env ENV liberty PATH lef PATH spice PATH header HEADER cells {NAME CELL ...}}. A cell's area
# is the LEF's and liberty_area the Liberty's, and the two must agree within 0.1%. Its ports come
# from the SPICE netlist and must be its Liberty pins, less internal ones, and its pg_pins.
proc ::bicorner::kit::load {spec env} {
    set sf [dict get $spec file]
    if {![dict exists $spec environments $env]} {
        return -code error "$sf: environment '$env' is not defined"
    }

    set lib [dict get $spec library]
    set dir [file join [dict get $spec kit_root] libs.ref $lib]
    set lp [dict get $spec environments $env liberty_path]
    set lef [file join $dir lef $lib.lef]
    set spice [file join $dir spice $lib.spice]
    foreach p [list $lp $lef $spice] {
        if {![file isfile $p]} {
            return -code error "$p: file does not exist (kit [dict get $spec kit], environment $env)"
        }
    }

    set tree [::bicorner::liberty::read_file $lp]
    set h [header $tree $lp]
    set leftext [util::read_file $lef]
    set spicetext [util::read_file $spice]
    set cells {}
    dict for {name sc} [dict get $spec cells] {
        if {[catch {cell $tree $name $h} cd]} {
            return -code error "$lp: $cd"
        }

        # area from the LEF
        set la [expr {double([dict get $cd area])}]
        set area [lef_area_text $lef $leftext $name]
        if {abs($la - $area) > 0.001 * $area} {
            return -code error "$name: Liberty area [dict get $cd area] ($lp) and LEF area $area ($lef) differ by more than 0.1%"
        }
        dict set cd liberty_area [dict get $cd area]
        dict set cd area $area

        # ports from the SPICE netlist
        set ports [dict get [subckt_text $spice $spicetext $name] ports]
        set names [dict keys [dict get $cd pg_pins]]
        dict for {p attrs} [dict get $cd pins] {
            if {![dict exists $attrs direction] || [dict get $attrs direction] ne "internal"} {
                lappend names $p
            }
        }
        if {[lsort $ports] ne [lsort $names]} {
            return -code error "$name: SPICE ports {$ports} ($spice) are not the Liberty pins and pg_pins {[lsort $names]} ($lp)"
        }
        dict set cd ports $ports

        # pins the spec names
        foreach arc [dict get $sc arcs] {
            foreach p [arc_pins $arc] {
                if {![dict exists $cd pins $p]} {
                    return -code error "$sf:[dict get $arc line]: cell $name has no pin '$p' in $lp"
                }
            }
        }
        foreach p [dict get $sc capacitance] {
            if {![dict exists $cd pins $p]} {
                return -code error "$sf:[dict get $sc line]: cell $name has no pin '$p' in $lp"
            }
        }
        dict set cells $name $cd
    }
    return [dict create env $env liberty $lp lef $lef spice $spice header $h cells $cells]
}

proc ::bicorner::kit::step_kit {spec env} {
    variable kit_schema
    set k [kit::load $spec $env]
    set cells {}
    dict for {c d} [dict get $k cells] { dict set cells $c [dict remove $d timing] }
    set out [dict create header [dict get $k header] cells $cells]
    return [jsonio::write_file [file join [steps::build_dir $spec] $env kit.json] $out $kit_schema]
}

proc ::bicorner::kit::step_netlist {spec cell} {
    set lib [dict get $spec library]
    set path [file join [dict get $spec kit_root] libs.ref $lib spice $lib.spice]
    set s [kit::subckt $path $cell]
    set out [file join [steps::build_dir $spec] netlists $cell.spice]
    file mkdir [file dirname $out]
    util::write_file $out "* $cell: subcircuit copied from $path by `bicorner netlist`\n[dict get $s text]\n"
    return $out
}
