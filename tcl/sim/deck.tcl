# Deck text for the ngspice sessions. Templates under decks/ have @NAME@ fields that are filled
# from a map. The model header loads the kit's tt statistics with each varied parameter moved to a
# process point x, or draws them by Monte Carlo with a fixed seed.

namespace eval ::bicorner::deck {
    namespace path ::bicorner
    # files of the kit's `.lib tt` section that the header loads, under KITROOT
    variable header_files {
        libs.tech/combined/continuous/parameters_fet_tt.spice
        libs.tech/combined/continuous/parameters_res_nom.spice
        libs.tech/combined/continuous/models_global.spice
        libs.tech/combined/continuous/models_fet.spice
        libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice
        libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice
    }
    # switches of the kit's `.lib tt` section, in its order (MC_PR_SWITCH is 1 with -mc)
    variable switches {
        MC_MM_SWITCH 0
        MC_PR_SWITCH {}
        corner_factor 1
        process_mc_factor 1
        mismatch_factor 1
    }
}

proc ::bicorner::deck::template {name} {
    set path [file join $::bicorner::root decks $name.sp]
    if {![file isfile $path]} {
        error "$path: no template $name, the file does not exist"
    }
    return [util::read_file $path]
}

# dict {KEY {LINE ...}}, lines from 1
proc ::bicorner::deck::fields {text} {
    set found {}
    set n 0
    foreach line [split $text \n] {
        incr n
        foreach {all key} [regexp -all -inline {@([A-Za-z_][A-Za-z0-9_]*)@} $line] {
            dict lappend found $key $n
        }
    }
    return $found
}

# NAME names the text in errors
proc ::bicorner::deck::fill {text map {name text}} {
    set found [fields $text]
    set extra {}
    dict for {key value} $map {
        if {![dict exists $found $key]} {
            lappend extra @$key@
        }
    }
    if {[llength $extra]} {
        error "$name: no [join $extra {, }] in the text for the map's key(s)"
    }

    set left {}
    dict for {key lines} $found {
        if {![dict exists $map $key]} {
            lappend left "@$key@ (line [join $lines ,])"
        }
    }
    if {[llength $left]} {
        error "$name: [join $left {, }] left unfilled (not in the map)"
    }

    set pairs {}
    dict for {key value} $map {
        lappend pairs @$key@ $value
    }
    return [string map $pairs $text]
}

# "." and ".." resolved by name only, so symbolic links are kept
proc ::bicorner::deck::lexical {path} {
    set out {}
    foreach part [file split $path] {
        if {$part eq "."} continue
        if {$part eq ".." && [llength $out] > 1 && [lindex $out end] ne ".."} {
            set out [lrange $out 0 end-1]
        } else {
            lappend out $part
        }
    }
    return [file join {*}$out]
}

# {FILE SECTION} of an `.include FILE` (SECTION "") or `.lib FILE SECTION` line, quotes removed;
# "" for any other line, `.lib NAME` alone included
proc ::bicorner::deck::include_ref {line} {
    if {![regexp -nocase {^\s*\.(inc[a-z]*|lib)\s+(.*)$} $line -> kind rest]} {
        return ""
    }
    set rest [string trim $rest]
    if {[regexp {^"([^"]*)"(.*)$} $rest -> file tail] || [regexp {^'([^']*)'(.*)$} $rest -> file tail]} {
        set words [concat [list $file] [regexp -all -inline {\S+} $tail]]
    } else {
        set words [regexp -all -inline {\S+} $rest]
    }
    if {[string tolower $kind] ne "lib"} {
        return [list [lindex $words 0] ""]
    }
    if {[llength $words] < 2} {
        return ""
    }
    return [lrange $words 0 1]
}

# {FIRST LAST}, the line numbers of `.lib SECTION` and of its `.endl` in TEXT, read from PATH
proc ::bicorner::deck::section_bounds {text section path} {
    set n 0
    set first 0
    foreach line [split $text \n] {
        incr n
        if {!$first} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && [string equal -nocase $name $section]} {
                set first $n
            }
        } elseif {[regexp -nocase {^\s*\.endl\M} $line]} {
            return [list $first $n]
        }
    }
    if {$first} {
        error "$path:$first: `.lib $section` has no `.endl`"
    }
    error "$path: no section `.lib $section`"
}

# The lines of TEXT up to the section's `.endl`, every line outside the section blanked, so that
# list index + 1 is still the line number in PATH.
proc ::bicorner::deck::lib_section {text section path} {
    lassign [section_bounds $text $section $path] first last
    set out {}
    set n 0
    foreach line [lrange [split $text \n] 0 [expr {$last - 2}]] {
        incr n
        lappend out [expr {$n > $first ? $line : ""}]
    }
    return $out
}

# header_files in the order the kit's `.lib tt` section reaches them
proc ::bicorner::deck::tt_order {kitroot} {
    variable header_files
    set want {}
    foreach rel $header_files {
        lappend want [lexical [file join $kitroot $rel]]
    }

    set lib [file join $kitroot libs.tech/combined/sky130.lib.spice]
    set order {}
    walk_tt [lib_section [util::read_file $lib] tt $lib] [file dirname $lib] $want order 0

    foreach path $want {
        if {$path ni $order} {
            error "$lib: `.lib tt` does not reach $path"
        }
    }
    return $order
}

# Appends to ORDERVAR each file of WANT that LINES reach, in order. Other included files are read
# for their own .include lines, to a depth of 4.
proc ::bicorner::deck::walk_tt {lines dir want ordervar depth} {
    upvar 1 $ordervar order
    if {$depth > 4} return
    foreach line $lines {
        if {[llength $order] == [llength $want]} return
        set ref [include_ref $line]
        if {$ref eq ""} continue
        set path [lexical [file join $dir [lindex $ref 0]]]
        if {$path in $want} {
            lappend order $path
        } elseif {[file isfile $path]} {
            walk_tt [split [util::read_file $path] \n] [file dirname $path] $want order [expr {$depth + 1}]
        }
    }
}

# In TEXT (parameters_fet_tt.spice), the product process_mc_factor*MC_PR_SWITCH*AGAUSS(mu,a,s) on
# the .param line of each variable of X becomes (mu+x_NAME*a/s).
proc ::bicorner::deck::substitute_x {text x path} {
    set lines [split $text \n]
    set product {process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*AGAUSS\s*\(\s*([^,()\s]+)\s*,\s*([^,()\s]+)\s*,\s*([^,()\s]+)\s*\)}
    dict for {name value} $x {
        set at -1
        set n 0
        foreach line $lines {
            if {[regexp -nocase {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> pname]
                && [string equal -nocase $pname $name]} {
                set at $n
                break
            }
            incr n
        }
        if {$at < 0} {
            error "$path: no .param line for variable $name"
        }

        set line [lindex $lines $at]
        set count [regexp -all $product $line]
        if {$count != 1} {
            error "$path:[expr {$at + 1}]: variable $name has no\
                process_mc_factor*MC_PR_SWITCH*AGAUSS(mu,a,s) product: $line"
        }
        regexp -indices $product $line whole
        regexp $product $line -> mu a s
        set line [string replace $line {*}$whole "($mu+x_$name*$a/$s)"]

        # ngspice-45 accepts `.param N = {A} + B` when B holds AGAUSS, but fails (";" sign
        # expected) when B is an expression without it. So the kit's brace groups become
        # parentheses and the whole right-hand side is put in braces.
        regexp {^([^=]*=\s*)(.*?)\s*$} $line -> lhs rhs
        lset lines $at "$lhs\{[string map {\{ ( \} )} $rhs]\}"
    }
    return [join $lines \n]
}

# X is a dict {VARNAME x ...} in standard normal units, {} for typical. With -mc SEED, the kit's
# own Monte Carlo draw at ngspice's random seed SEED, and X must be {}.
proc ::bicorner::deck::model_header {kitroot x args} {
    variable switches
    set seed ""
    set options [util::options "model header" $args {mc}]
    if {[dict exists $options mc]} {
        set seed [dict get $options mc]
        if {![string is integer -strict $seed] || $seed <= 0} {
            error "-mc takes a positive integer seed, not \"$seed\""
        }
    }
    if {[catch {dict size $x}]} {
        error "process point is not a dict: $x"
    }
    if {$seed ne "" && [dict size $x]} {
        error "-mc draws every variable, so the process point must be {}"
    }

    set files [tt_order $kitroot]
    set params [lindex $files 0]
    set out {}
    if {$seed ne ""} {
        lappend out "* bicorner model header: Monte Carlo draw of the kit's tt statistics, seed $seed"
        # ngspice-45 draws the AGAUSS values of .param lines while it reads the netlist, and
        # only the netlist option `seed` fixes that draw. `set rndseed` in a .control block acts
        # after the draw, and `set rndseed=SEED` in .spiceinit gave a different draw on each run.
        lappend out ".options seed=$seed"
        set pr 1
        set text [util::read_file $params]
    } else {
        lappend out "* bicorner model header: process point [expr {[dict size $x] ? $x : {x = 0 (tt)}}]"
        dict for {name value} $x {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                error "bad variable name \"$name\""
            }
            util::number $value "x of $name"
            lappend out ".param x_$name = [expr {double($value)}]"
        }
        set pr 0
        set text [substitute_x [util::read_file $params] $x $params]
    }

    # switches, parameters, other files
    foreach {name value} $switches {
        if {$name eq "MC_PR_SWITCH"} {
            set value $pr
        }
        lappend out ".param $name=$value"
    }
    lappend out "* $params" [string trimright $text \n]
    foreach path [lrange $files 1 end] {
        lappend out ".include $path"
    }
    return [join $out \n]\n
}

# seed of Monte Carlo sample INDEX (from 0): BASE + INDEX
proc ::bicorner::deck::sample_seed {base index} {
    # Decimal digits only, because Tcl reads a leading 0 as octal (010 + 0 is 8).
    if {![regexp {^[1-9][0-9]*$} $base]} {
        error "base seed must be a positive integer, not \"$base\""
    }
    if {![regexp {^(0|[1-9][0-9]*)$} $index]} {
        error "sample index must be an integer >= 0, not \"$index\""
    }

    # ngspice-45 ignores `setseed 2147483648` with a warning and takes 4294967297 as 1.
    set seed [expr {$base + $index}]
    if {$seed > 2147483647} {
        error "seed $base + $index = $seed exceeds 2147483647, the largest seed ngspice takes"
    }
    return $seed
}

# `t0 v0 t1 v1 ...` from the flat list POINTS, whose times must increase as written
proc ::bicorner::deck::pwl {points} {
    if {[llength $points] == 0 || [llength $points] % 2} {
        error "PWL needs pairs of time and value, got [llength $points] numbers"
    }
    set out {}
    set i 0
    set last ""
    foreach {t v} $points {
        util::number $t "PWL time at point $i"
        util::number $v "PWL value at point $i"
        set ts [format %.12e $t]
        if {$last ne "" && !($ts > $last)} {
            error "PWL times do not increase at point $i (t=$ts)"
        }
        set last $ts
        lappend out $ts [format %.9g $v]
        incr i
    }
    return [join $out " "]
}

# full-swing ramp of a table transition (s): TRANSITION * derate / ((upper - lower) / 100)
proc ::bicorner::deck::ramp_time {transition header {edge rise}} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not \"$edge\""
    }
    util::number $transition "transition"
    if {$transition < 0} {
        error "transition must be >= 0, not \"$transition\""
    }
    set keys [list slew_derate_from_library slew_upper_threshold_pct_$edge \
                  slew_lower_threshold_pct_$edge]
    foreach key $keys {
        if {![dict exists $header $key]} {
            error "Liberty header has no $key"
        }
        util::number [dict get $header $key] $key
    }
    lassign [lmap key $keys {dict get $header $key}] derate upper lower
    if {$derate <= 0 || $derate > 1} {
        error "slew_derate_from_library $derate lies outside (0, 1]"
    }
    if {$lower < 0 || $upper > 100 || $upper <= $lower} {
        error "slew thresholds $lower% to $upper% ($edge) are not 0 <= lower < upper <= 100"
    }
    return [expr {$transition * $derate / (($upper - $lower) / 100.0)}]
}
