# deck.tcl: SPICE deck text for ngspice sessions. Fills the @NAME@ fields of the templates in
# decks/, writes the model header at a process point x from the kit's parameters_fet_tt.spice,
# checks PWL sources and converts a table transition into a full-swing ramp time.

namespace eval ::bicorner::deck {
    # Files of the kit's `.lib tt` section that the header loads, as paths under KITROOT.
    # They are written in the order the walk of that section meets them (tt_order).
    variable header_files {
        libs.tech/combined/continuous/parameters_fet_tt.spice
        libs.tech/combined/continuous/parameters_res_nom.spice
        libs.tech/combined/continuous/models_global.spice
        libs.tech/combined/continuous/models_fet.spice
        libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice
        libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice
    }
    # The kit's switches of the `.lib tt` section, in its order; MC_PR_SWITCH is 0, or 1 with -mc.
    variable switches {
        MC_MM_SWITCH 0
        MC_PR_SWITCH {}
        corner_factor 1
        process_mc_factor 1
        mismatch_factor 1
    }
}

# Returns the text of decks/NAME.sp under the project root.
proc ::bicorner::deck::template {name} {
    set path [file join $::bicorner::root decks $name.sp]
    if {![file isfile $path]} {
        error "deck::template: no template $name: $path does not exist"
    }
    return [read_text $path]
}

# Returns the text of file PATH; the error names PATH.
proc ::bicorner::deck::read_text {path} {
    if {[catch {open $path r} f]} {
        error "deck: cannot read $path: $f"
    }
    set text [read $f]
    close $f
    return $text
}

# Returns a dict {KEY {LINE ...}}: each @KEY@ field of TEXT with the lines (from 1) it is on.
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

# Returns TEXT with every @KEY@ replaced by its value in the dict MAP; NAME names the text in errors.
proc ::bicorner::deck::fill {text map {name text}} {
    set found [fields $text]
    set extra {}
    dict for {key value} $map {
        if {![dict exists $found $key]} {
            lappend extra @$key@
        }
    }
    if {[llength $extra]} {
        error "deck::fill: $name holds no [join $extra {, }] for the map's key(s)"
    }
    set left {}
    dict for {key lines} $found {
        if {![dict exists $map $key]} {
            lappend left "@$key@ (line [join $lines ,])"
        }
    }
    if {[llength $left]} {
        error "deck::fill: $name: [join $left {, }] left unfilled (not in the map)"
    }
    set pairs {}
    dict for {key value} $map {
        lappend pairs @$key@ $value
    }
    return [string map $pairs $text]
}

# Returns PATH with its "." and ".." parts resolved by name only (symbolic links are kept).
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

# Returns {FILE SECTION} for an `.include FILE` (SECTION "") or `.lib FILE SECTION` line LINE,
# quotes removed, or "" for any other line (`.lib NAME` alone opens a section: "").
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

# Returns {FIRST LAST}: the line numbers of `.lib SECTION` and of its `.endl` in the library text
# TEXT read from PATH; a missing section or `.endl` fails naming the file (and the line).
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

# Returns the lines of the library text TEXT up to the `.endl` of section SECTION, every line
# outside `.lib SECTION` blanked, so that list index + 1 is still the line number in PATH.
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

# Returns the header files (header_files under KITROOT) in the order the kit's `.lib tt` section
# of libs.tech/combined/sky130.lib.spice reaches them through its .include lines.
proc ::bicorner::deck::tt_order {kitroot} {
    variable header_files
    set want {}
    foreach rel $header_files {
        lappend want [lexical [file join $kitroot $rel]]
    }
    set lib [file join $kitroot libs.tech/combined/sky130.lib.spice]
    set order {}
    walk_tt [lib_section [read_text $lib] tt $lib] [file dirname $lib] $want order 0
    foreach path $want {
        if {$path ni $order} {
            error "deck::model_header: `.lib tt` of $lib does not reach $path"
        }
    }
    return $order
}

# Appends to the variable ORDERVAR each file of WANT that LINES reach, in order, reading
# other included files for their own .include lines (depth at most 4).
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
            walk_tt [split [read_text $path] \n] [file dirname $path] $want order [expr {$depth + 1}]
        }
    }
}

# Returns TEXT (parameters_fet_tt.spice, read from PATH) with, for each variable of the dict X,
# the product process_mc_factor*MC_PR_SWITCH*AGAUSS(mu,a,s) on its .param line replaced by
# (mu+x_NAME*a/s) and the line's expression put in braces.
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
            error "deck::model_header: $path has no .param line for variable $name"
        }
        set line [lindex $lines $at]
        set count [regexp -all $product $line]
        if {$count != 1} {
            error "deck::model_header: variable $name has no process_mc_factor*MC_PR_SWITCH*AGAUSS(mu,a,s)\
                product in $path (line [expr {$at + 1}]: $line)"
        }
        regexp -indices $product $line whole
        regexp $product $line -> mu a s
        set line [string replace $line {*}$whole "($mu+x_$name*$a/$s)"]
        # ngspice-45 accepts `.param N = {A} + B` when B holds AGAUSS; with B an expression
        # without it the line fails (";" sign expected). So the kit's brace groups become
        # parentheses and the whole right-hand side is put in braces.
        regexp {^([^=]*=\s*)(.*?)\s*$} $line -> lhs rhs
        lset lines $at "$lhs\{[string map {\{ ( \} )} $rhs]\}"
    }
    return [join $lines \n]
}

# Returns the model header text at process point X (dict {VARNAME x ...}, standard normal units;
# {} is typical) for the kit at KITROOT ($PDK_ROOT/sky130A); with -mc SEED, the kit's Monte Carlo
# draw (X must be {}) with ngspice's random seed SEED.
proc ::bicorner::deck::model_header {kitroot x args} {
    variable switches
    set seed ""
    if {[llength $args] % 2} {
        error "deck::model_header: option [lindex $args end] has no value"
    }
    foreach {opt value} $args {
        switch -- $opt {
            -mc {
                if {![string is integer -strict $value] || $value <= 0} {
                    error "deck::model_header: -mc takes a positive integer seed, not \"$value\""
                }
                set seed $value
            }
            default {
                error "deck::model_header: unknown option $opt (expected -mc SEED)"
            }
        }
    }
    if {[catch {dict size $x}]} {
        error "deck::model_header: process point is not a dict: $x"
    }
    if {$seed ne "" && [dict size $x]} {
        error "deck::model_header: -mc draws every variable; the process point must be {}"
    }
    set files [tt_order $kitroot]
    set params [lindex $files 0]
    set out {}
    if {$seed ne ""} {
        lappend out "* bicorner model header: Monte Carlo draw of the kit's tt statistics, seed $seed"
        # ngspice-45 draws the AGAUSS values of .param lines while it reads the netlist; the
        # netlist option `seed` fixes that draw (same seed, same values: tests/unit/deck.test).
        # `set rndseed` in a .control block acts only after the draw, and `set rndseed=SEED` in
        # .spiceinit gave a different draw on each run when tried with ngspice-45.
        lappend out ".options seed=$seed"
        set pr 1
        set text [read_text $params]
    } else {
        lappend out "* bicorner model header: process point [expr {[dict size $x] ? $x : {x = 0 (tt)}}]"
        dict for {name value} $x {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                error "deck::model_header: bad variable name \"$name\""
            }
            if {![string is double -strict $value]} {
                error "deck::model_header: x of $name is not a number: \"$value\""
            }
            lappend out ".param x_$name = [expr {double($value)}]"
        }
        set pr 0
        set text [substitute_x [read_text $params] $x $params]
    }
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

# Returns the random seed of Monte Carlo sample INDEX (from 0) under the base seed BASE: BASE + INDEX.
proc ::bicorner::deck::sample_seed {base index} {
    # Decimal digits only: Tcl reads a leading 0 as octal (010 + 0 is 8).
    if {![regexp {^[1-9][0-9]*$} $base]} {
        error "deck::sample_seed: base seed must be a positive integer, not \"$base\""
    }
    if {![regexp {^(0|[1-9][0-9]*)$} $index]} {
        error "deck::sample_seed: sample index must be an integer >= 0, not \"$index\""
    }
    # ngspice-45 ignores `setseed 2147483648` with a warning and takes 4294967297 as 1.
    set seed [expr {$base + $index}]
    if {$seed > 2147483647} {
        error "deck::sample_seed: seed $base + $index = $seed exceeds 2147483647, the largest\
            seed ngspice takes"
    }
    return $seed
}

# Returns the text `t0 v0 t1 v1 ...` of a PWL source from the flat list POINTS, after checking
# that the times strictly increase as written.
proc ::bicorner::deck::pwl {points} {
    if {[llength $points] == 0 || [llength $points] % 2} {
        error "deck::pwl: PWL needs pairs of time and value, got [llength $points] numbers"
    }
    set out {}
    set i 0
    set last ""
    foreach {t v} $points {
        foreach what {t v} {
            if {![string is double -strict [set $what]]} {
                error "deck::pwl: PWL [expr {$what eq "t" ? "time" : "value"}] at point $i is not a\
                    number: \"[set $what]\""
            }
        }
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

# Returns the full-swing ramp time of a table transition TRANSITION (s) under the Liberty header
# dict HEADER: TRANSITION * slew_derate_from_library / ((upper - lower) / 100) for EDGE rise|fall.
proc ::bicorner::deck::ramp_time {transition header {edge rise}} {
    if {$edge ni {rise fall}} {
        error "deck::ramp_time: edge must be rise or fall, not \"$edge\""
    }
    if {![string is double -strict $transition] || $transition < 0} {
        error "deck::ramp_time: transition must be a number >= 0, not \"$transition\""
    }
    set keys [list slew_derate_from_library slew_upper_threshold_pct_$edge \
                  slew_lower_threshold_pct_$edge]
    foreach key $keys {
        if {![dict exists $header $key]} {
            error "deck::ramp_time: Liberty header has no $key"
        }
        if {![string is double -strict [dict get $header $key]]} {
            error "deck::ramp_time: $key is not a number: \"[dict get $header $key]\""
        }
    }
    lassign [lmap key $keys {dict get $header $key}] derate upper lower
    if {$derate <= 0 || $derate > 1} {
        error "deck::ramp_time: slew_derate_from_library $derate lies outside (0, 1]"
    }
    if {$lower < 0 || $upper > 100 || $upper <= $lower} {
        error "deck::ramp_time: slew thresholds $lower% to $upper% ($edge) are not 0 <= lower < upper <= 100"
    }
    return [expr {$transition * $derate / (($upper - $lower) / 100.0)}]
}
