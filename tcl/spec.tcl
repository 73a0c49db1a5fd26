# Reads a spec file (spec/*.spec) into a dict. The file is run as Tcl in a safe interpreter whose
# built-in commands are all hidden, so its only commands are aliases that check their arguments and
# leave a record, and the reader applies the records in file order. Times are written in ns or ps
# and capacitances in pF, as the command names say, and the dict holds seconds and farads.

namespace eval ::bicorner::spec {
    namespace path ::bicorner
    namespace export read
}

proc ::bicorner::spec::top_commands {} {
    return {kit library netlist environment build pushout glitch_limit reference_flatness bisection
        relaxed_floor_ns reference_slews_ns constraint_index_ns delay_index
        between_points contour_points method screening held_out corners monte_carlo cell}
}

proc ::bicorner::spec::cell_commands {} {
    return {setup_hold recovery_removal delay min_pulse_width capacitance constraint_max_added}
}

# a cell's own count of index points its constraint grids may gain a side, in place of
# between_points -constraint_max_added
proc ::bicorner::spec::cmd_constraint_max_added {args} {
    arity constraint_max_added $args 1 N
    return [list constraint_max_added [integer constraint_max_added [lindex $args 0] 0 64]]
}

proc ::bicorner::spec::read {path} {
    if {![file isfile $path]} {
        return -code error "$path: spec file does not exist"
    }

    # read as bytes rather than through util::read_file, because the sha256 is of the bytes
    set f [open $path rb]
    set bytes [::read $f]
    close $f
    set text [encoding convertfrom utf-8 $bytes]
    package require sha256

    set st [dict create file $path name [file rootname [file tail $path]] \
        sha256 [::sha2::sha256 -hex -- $bytes] \
        netlist plain pushout 0.1 glitch_limit 0.1 reference_flatness 0.005 relaxed_floor 2e-9 delay_index kit \
        between_points [dict create error_pct 5.0 error_ps 2e-12 max_added 4 constraint_max_added 2] \
        contour_points 5 environments {} cells {} seen {} \
        method [dict create environments {} z 3.0] \
        screening [dict create threshold 1e-12 threshold_pct 1.0] \
        held_out [dict create points 12 seed 1] \
        corners [dict create cap 2 jump 0.05 shell_points 6] \
        monte_carlo [dict create samples 200 seed 1]]

    # the file's commands in a safe interpreter
    set i [interp create -safe]
    try {
        foreach c [$i eval {info commands}] {
            $i hide $c
        }
        set_commands $i [top_commands]
        foreach {line cmd} [split_commands $path $text 1] {
            foreach rec [eval_command $i $path $line $cmd] {
                if {[lindex $rec 0] eq "cell"} {
                    set st [read_cell $i $path $st $line $cmd $rec]
                } else {
                    set st [apply_record $path $st $line $rec]
                }
            }
        }
    } finally {
        interp delete $i
    }
    return [finish $path $st]
}

# NAMES become the only alias commands of interpreter I
proc ::bicorner::spec::set_commands {i names} {
    foreach c [concat [top_commands] [cell_commands]] {
        if {$c in [$i aliases]} {
            interp alias $i $c {}
        }
    }
    foreach c $names {
        interp alias $i $c {} ::bicorner::spec::command $i $c
    }
}

# {LINE TEXT ...} of the commands of TEXT, LINE counting from FIRST. A command stands on one
# line unless that line ends in an open brace, which carries it on to the line that closes it.
# Any other line that leaves a brace, quote or bracket open is an error naming that line.
proc ::bicorner::spec::split_commands {path text first} {
    set out {}
    set lines [split $text \n]
    set n [llength $lines]
    for {set k 0} {$k < $n} {incr k} {
        set l [lindex $lines $k]
        set trimmed [string trim $l]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        if {[info complete $l]} {
            lappend out [expr {$first + $k}] $l
            continue
        }
        if {[string index $trimmed end] ne "\{"} {
            return -code error "$path:[expr {$first + $k}]: unbalanced brace or quote"
        }
        set buf $l
        set start $k
        while {![info complete $buf]} {
            incr k
            if {$k >= $n} {
                # a body that never closes: a garbled inner line is reported first
                split_commands $path [join [lrange $lines [expr {$start + 1}] end] \n] \
                    [expr {$first + $start + 1}]
                return -code error "$path:[expr {$first + $start}]: brace opened here is not closed"
            }
            append buf \n [lindex $lines $k]
        }
        lappend out [expr {$first + $start}] $buf
    }
    return $out
}

proc ::bicorner::spec::eval_command {i path line cmd} {
    interp invokehidden $i set ::records {}
    if {[catch {$i eval $cmd} msg]} {
        if {[regexp {^invalid command name "(.*)"$} $msg -> name]} {
            set msg "unknown command '$name'"
        }
        return -code error "$path:$line: $msg"
    }
    return [interp invokehidden $i set ::records]
}

# the alias behind every spec command: its record goes to ::records of interpreter I
proc ::bicorner::spec::command {i name args} {
    set rec [cmd_$name {*}$args]
    interp invokehidden $i lappend ::records $rec
    return
}

# TEXT times 10**EXP, shifted in the decimal exponent so that the value is rounded only once
proc ::bicorner::spec::si {what text exp} {
    util::number $text $what
    regexp {^([^eE]+)(?:[eE]([+-]?[0-9]+))?$} $text -> mant e
    if {$e eq ""} {set e 0}
    return [expr {double("${mant}e[expr {[scan $e %d] + $exp}]")}]
}

proc ::bicorner::spec::integer {what text lo hi} {
    if {![regexp {^[0-9]+$} $text]} {
        return -code error "$what: '$text' is not an integer"
    }
    set v [scan $text %d]
    if {$v < $lo || $v > $hi} {
        return -code error "$what: $v is outside $lo..$hi"
    }
    return $v
}

proc ::bicorner::spec::open_range {what text lo hi} {
    set v [util::number $text $what]
    if {!($v > $lo && $v < $hi)} {
        return -code error "$what: $text is outside the open range $lo..$hi"
    }
    return $v
}

proc ::bicorner::spec::positive {what text exp} {
    set v [si $what $text $exp]
    if {!($v > 0)} {
        return -code error "$what: $text is not greater than 0"
    }
    return $v
}

proc ::bicorner::spec::name {what text} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text]} {
        return -code error "$what: '$text' is not a name"
    }
    return $text
}

# -option value pairs of command CMD into a dict keyed by the option with its dash; every option
# of REQUIRED must be given, and none twice
proc ::bicorner::spec::options {cmd arglist allowed required} {
    set given [util::options $cmd $arglist [lmap a $allowed {string range $a 1 end}]]
    set seen {}
    foreach {opt value} $arglist {
        if {$opt in $seen} {
            return -code error "$cmd: option $opt is given twice"
        }
        lappend seen $opt
    }
    set out {}
    dict for {name value} $given {
        dict set out -$name $value
    }
    foreach opt $required {
        if {![dict exists $out $opt]} {
            return -code error "$cmd: option $opt is missing"
        }
    }
    return $out
}

proc ::bicorner::spec::arity {cmd arglist n usage} {
    if {[llength $arglist] != $n} {
        return -code error "$cmd: expected '$cmd $usage'"
    }
}

# record makers, {COMMAND VALUE ...} in SI units

proc ::bicorner::spec::cmd_kit {args} {
    arity kit $args 1 NAME
    set n [lindex $args 0]
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $n] || $n in {. ..}} {
        return -code error "kit: '$n' is not a kit name"
    }
    return [list kit $n]
}

proc ::bicorner::spec::cmd_library {args} {
    arity library $args 1 NAME
    return [list library [name library [lindex $args 0]]]
}

proc ::bicorner::spec::cmd_netlist {args} {
    arity netlist $args 1 plain|extracted
    set v [lindex $args 0]
    if {$v ni {plain extracted}} {
        return -code error "netlist: '$v' is neither plain nor extracted"
    }
    return [list netlist $v]
}

proc ::bicorner::spec::cmd_environment {args} {
    if {[llength $args] < 1} {
        return -code error "environment: expected 'environment NAME -liberty CORNER'"
    }
    set env [name environment [lindex $args 0]]
    set o [options environment [lrange $args 1 end] -liberty -liberty]
    return [list environment $env [name "environment $env: -liberty" [dict get $o -liberty]]]
}

proc ::bicorner::spec::cmd_build {args} {
    if {[llength $args] < 1} {
        return -code error "build: expected 'build ENV ?ENV ...?'"
    }
    foreach e $args {
        name build $e
        if {[llength [lsearch -all -exact $args $e]] > 1} {
            return -code error "build: environment '$e' is named twice"
        }
    }
    return [list build $args]
}

proc ::bicorner::spec::cmd_pushout {args} {
    arity pushout $args 1 FRACTION
    return [list pushout [open_range pushout [lindex $args 0] 0 1]]
}

proc ::bicorner::spec::cmd_glitch_limit {args} {
    arity glitch_limit $args 1 FRACTION
    return [list glitch_limit [open_range glitch_limit [lindex $args 0] 0 1]]
}

# the largest relative change of a reference delay from the relaxed skew to 1.5 times it for
# which the reference counts as flat
proc ::bicorner::spec::cmd_reference_flatness {args} {
    arity reference_flatness $args 1 FRACTION
    return [list reference_flatness [open_range reference_flatness [lindex $args 0] 0 1]]
}

proc ::bicorner::spec::cmd_bisection {args} {
    set o [options bisection $args {-tolerance_ps -iterations} {-tolerance_ps -iterations}]
    return [list bisection \
        [positive "bisection -tolerance_ps" [dict get $o -tolerance_ps] -12] \
        [integer "bisection -iterations" [dict get $o -iterations] 1 64]]
}

proc ::bicorner::spec::cmd_relaxed_floor_ns {args} {
    arity relaxed_floor_ns $args 1 NS
    return [list relaxed_floor_ns [positive relaxed_floor_ns [lindex $args 0] -9]]
}

proc ::bicorner::spec::cmd_reference_slews_ns {args} {
    set o [options reference_slews_ns $args {-related -constrained} {-related -constrained}]
    return [list reference_slews_ns [dict create \
        related [positive "reference_slews_ns -related" [dict get $o -related] -9] \
        constrained [positive "reference_slews_ns -constrained" [dict get $o -constrained] -9]]]
}

proc ::bicorner::spec::cmd_constraint_index_ns {args} {
    arity constraint_index_ns $args 1 {{NS NS ...}}
    set l [lindex $args 0]
    if {[catch {llength $l}] || [llength $l] < 2} {
        return -code error "constraint_index_ns: expected a list of at least 2 values"
    }
    set out {}
    foreach t $l {
        set v [positive constraint_index_ns $t -9]
        if {[llength $out] && !($v > [lindex $out end])} {
            return -code error "constraint_index_ns: $t does not increase on the value before it"
        }
        lappend out $v
    }
    return [list constraint_index_ns $out]
}

proc ::bicorner::spec::cmd_delay_index {args} {
    arity delay_index $args 1 kit
    if {[lindex $args 0] ne "kit"} {
        return -code error "delay_index: '[lindex $args 0]' is not kit (the only index this release takes)"
    }
    return [list delay_index kit]
}

proc ::bicorner::spec::cmd_between_points {args} {
    set all {-error_pct -error_ps -max_added}
    set o [options between_points $args [concat $all -constraint_max_added] $all]
    set cm [expr {[dict exists $o -constraint_max_added] ? [dict get $o -constraint_max_added] : 2}]
    return [list between_points [dict create \
        error_pct [positive "between_points -error_pct" [dict get $o -error_pct] 0] \
        error_ps [positive "between_points -error_ps" [dict get $o -error_ps] -12] \
        max_added [integer "between_points -max_added" [dict get $o -max_added] 0 64] \
        constraint_max_added [integer "between_points -constraint_max_added" $cm 0 64]]]
}

proc ::bicorner::spec::cmd_contour_points {args} {
    arity contour_points $args 1 N
    return [list contour_points [integer contour_points [lindex $args 0] 1 64]]
}

# the environments whose process space is searched, and z, the radius of the design's sphere in
# standard deviations
proc ::bicorner::spec::cmd_method {args} {
    set o [options method $args {-environments -z} -environments]
    set envs [dict get $o -environments]
    if {[catch {llength $envs}] || [llength $envs] < 1} {
        return -code error "method -environments: expected a list of environments"
    }
    foreach e $envs {
        name "method -environments" $e
        if {[llength [lsearch -all -exact $envs $e]] > 1} {
            return -code error "method -environments: environment '$e' is named twice"
        }
    }
    set z 3.0
    if {[dict exists $o -z]} { set z [open_range "method -z" [dict get $o -z] 0 10] }
    return [list method [dict create environments $envs z $z]]
}

# a variable is kept when its main effect on a performance exceeds the larger of the two
proc ::bicorner::spec::cmd_screening {args} {
    set o [options screening $args {-threshold_ps -threshold_pct} {-threshold_ps -threshold_pct}]
    return [list screening [dict create \
        threshold [positive "screening -threshold_ps" [dict get $o -threshold_ps] -12] \
        threshold_pct [positive "screening -threshold_pct" [dict get $o -threshold_pct] 0]]]
}

proc ::bicorner::spec::cmd_held_out {args} {
    set o [options held_out $args {-points -seed} {-points -seed}]
    return [list held_out [dict create points [integer "held_out -points" [dict get $o -points] 1 1000] \
        seed [integer "held_out -seed" [dict get $o -seed] 1 2000000000]]]
}

# at most cap corners an environment unless no smaller count has a reachable relaxation factor,
# jump the largest rise of alpha a merge may make, and shell_points the held-out points drawn on
# shells out to the corners' radius
proc ::bicorner::spec::cmd_corners {args} {
    set o [options corners $args {-cap -jump -shell_points} {-cap -jump -shell_points}]
    return [list corners [dict create cap [integer "corners -cap" [dict get $o -cap] 1 64] \
        jump [open_range "corners -jump" [dict get $o -jump] 0 10] \
        shell_points [integer "corners -shell_points" [dict get $o -shell_points] 1 1000]]]
}

# sample i draws with seed S + i
proc ::bicorner::spec::cmd_monte_carlo {args} {
    set o [options monte_carlo $args {-samples -seed} {-samples -seed}]
    return [list monte_carlo [dict create samples [integer "monte_carlo -samples" [dict get $o -samples] 1 100000] \
        seed [integer "monte_carlo -seed" [dict get $o -seed] 1 2000000000]]]
}

proc ::bicorner::spec::cmd_cell {args} {
    arity cell $args 2 {NAME BODY}
    return [list cell [name cell [lindex $args 0]] [lindex $args 1]]
}

# cell body record makers, {arc ARCDICT}, {capacitance PINS} or {constraint_max_added N}

proc ::bicorner::spec::cmd_setup_hold {args} {
    return [list arc [constraint_arc setup_hold $args {-related -when -side_states}]]
}

proc ::bicorner::spec::cmd_recovery_removal {args} {
    return [list arc [constraint_arc recovery_removal $args {-related}]]
}

proc ::bicorner::spec::constraint_arc {kind arglist allowed} {
    if {[llength $arglist] < 1} {
        return -code error "$kind: expected '$kind PIN -related PIN ...'"
    }
    set pin [name "$kind pin" [lindex $arglist 0]]
    set o [options $kind [lrange $arglist 1 end] $allowed -related]
    set related [name "$kind -related" [dict get $o -related]]
    set when [expect_when $kind $o]
    set side {}
    if {[dict exists $o -side_states]} {
        set side [side_states $kind [dict get $o -side_states]]
    }
    return [dict create kind $kind id $kind.$pin.$related pin $pin related $related \
        when $when side_states $side]
}

proc ::bicorner::spec::expect_when {cmd o} {
    if {![dict exists $o -when]} {
        return ""
    }
    set w [string trim [dict get $o -when]]
    if {$w eq "" || ![regexp {^[A-Za-z0-9_!&|^()' *+]+$} $w]} {
        return -code error "$cmd -when: '$w' is not a Liberty boolean expression"
    }
    return $w
}

# each state a list of PIN LEVEL pairs, LEVEL 0 or 1
proc ::bicorner::spec::side_states {cmd l} {
    if {[catch {llength $l}] || [llength $l] < 1} {
        return -code error "$cmd -side_states: expected a list of {PIN 0|1 ...} states"
    }
    set out {}
    foreach s $l {
        if {[catch {llength $s}] || [llength $s] < 2 || [llength $s] % 2} {
            return -code error "$cmd -side_states: '$s' is not a list of PIN 0|1 pairs"
        }
        set seen {}
        foreach {p v} $s {
            name "$cmd -side_states pin" $p
            if {$v ni {0 1}} {
                return -code error "$cmd -side_states: level '$v' of $p is neither 0 nor 1"
            }
            if {$p in $seen} {
                return -code error "$cmd -side_states: pin $p is set twice in '$s'"
            }
            lappend seen $p
        }
        lappend out [list {*}$s]
    }
    return $out
}

proc ::bicorner::spec::cmd_delay {args} {
    if {[llength $args] < 1} {
        return -code error "delay: expected 'delay FROM -to TO ?-timing_type T? ?-when EXPR?'"
    }
    set from [name "delay pin" [lindex $args 0]]
    set o [options delay [lrange $args 1 end] {-to -timing_type -when} -to]
    set to [name "delay -to" [dict get $o -to]]
    set tt ""
    if {[dict exists $o -timing_type]} {
        set tt [dict get $o -timing_type]
        set types {combinational rising_edge falling_edge preset clear}
        if {$tt ni $types} {
            return -code error "delay -timing_type: '$tt' is not one of [join $types {, }]"
        }
    }
    return [list arc [dict create kind delay id delay.$from.$to from $from to $to \
        timing_type $tt when [expect_when delay $o]]]
}

proc ::bicorner::spec::cmd_min_pulse_width {args} {
    if {[llength $args] < 1} {
        return -code error "min_pulse_width: expected 'min_pulse_width PIN -levels {high|low ...}'"
    }
    set pin [name "min_pulse_width pin" [lindex $args 0]]
    set o [options min_pulse_width [lrange $args 1 end] -levels -levels]
    set levels [dict get $o -levels]
    if {[catch {llength $levels}] || [llength $levels] < 1} {
        return -code error "min_pulse_width -levels: expected a list of high and low"
    }
    foreach l $levels {
        if {$l ni {high low}} {
            return -code error "min_pulse_width -levels: '$l' is neither high nor low"
        }
        if {[llength [lsearch -all -exact $levels $l]] > 1} {
            return -code error "min_pulse_width -levels: '$l' is given twice"
        }
    }
    return [list arc [dict create kind min_pulse_width id min_pulse_width.$pin pin $pin \
        levels $levels]]
}

proc ::bicorner::spec::cmd_capacitance {args} {
    if {[llength $args] < 1} {
        return -code error "capacitance: expected 'capacitance PIN ?PIN ...?'"
    }
    foreach p $args {
        name "capacitance pin" $p
        if {[llength [lsearch -all -exact $args $p]] > 1} {
            return -code error "capacitance: pin $p is named twice"
        }
    }
    return [list capacitance $args]
}

proc ::bicorner::spec::once {path st line key} {
    if {[dict exists $st seen $key]} {
        return -code error "$path:$line: $key is set twice (first at line [dict get $st seen $key])"
    }
    dict set st seen $key $line
    return $st
}

proc ::bicorner::spec::apply_record {path st line rec} {
    set key [lindex $rec 0]
    if {$key ne "environment"} {
        set st [once $path $st $line $key]
    }
    switch -- $key {
        kit {
            set kit [lindex $rec 1]
            if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
                return -code error "$path:$line: PDK_ROOT is not set, so kit '$kit' cannot be found"
            }
            set root [file join $::env(PDK_ROOT) $kit]
            if {![file isdirectory $root]} {
                return -code error "$path:$line: kit '$kit' is not installed under $::env(PDK_ROOT)"
            }
            dict set st kit $kit
            dict set st kit_root $root
        }
        library {
            set lib [lindex $rec 1]
            if {![dict exists $st kit]} {
                return -code error "$path:$line: library comes before kit"
            }
            set dir [file join [dict get $st kit_root] libs.ref $lib]
            if {![file isdirectory $dir]} {
                return -code error "$path:$line: library '$lib' is not in kit [dict get $st kit] ($dir does not exist)"
            }
            dict set st library $lib
        }
        environment {
            lassign $rec - env corner
            if {![dict exists $st library]} {
                return -code error "$path:$line: environment $env comes before kit and library"
            }
            if {[dict exists $st environments $env]} {
                return -code error "$path:$line: environment '$env' is defined twice (first at line [dict get $st environments $env line])"
            }
            set lib [dict get $st library]
            set lp [file join [dict get $st kit_root] libs.ref $lib lib ${lib}__$corner.lib]
            if {![file isfile $lp]} {
                return -code error "$path:$line: environment '$env': kit Liberty $lp does not exist"
            }
            dict set st environments $env [dict create liberty $corner liberty_path $lp line $line]
        }
        build {
            dict set st build [lindex $rec 1]
            dict set st build_line $line
        }
        method {
            dict set st method [lindex $rec 1]
            dict set st method_line $line
        }
        bisection {
            dict set st tolerance [lindex $rec 1]
            dict set st iterations [lindex $rec 2]
        }
        default {
            # the _ns settings hold seconds already
            dict set st [regsub {_ns$} $key ""] [lindex $rec 1]
        }
    }
    return $st
}

proc ::bicorner::spec::read_cell {i path st line cmd rec} {
    lassign $rec - cell body
    if {![dict exists $st library]} {
        return -code error "$path:$line: cell $cell comes before library"
    }
    set lib [dict get $st library]
    if {![string match ${lib}__* $cell]} {
        return -code error "$path:$line: cell '$cell' is not a cell of library $lib"
    }
    if {[dict exists $st cells $cell]} {
        return -code error "$path:$line: cell $cell is defined twice (first at line [dict get $st cells $cell line])"
    }
    # the body's first line is the one on which its brace opens
    set at [string first "\{$body\}" $cmd]
    set first $line
    if {$at >= 0} {
        incr first [regexp -all \n [string range $cmd 0 $at]]
    }
    set arcs {}
    set ids {}
    set caps {}
    set cmax {}
    set_commands $i [cell_commands]
    try {
        foreach {l c} [split_commands $path $body $first] {
            foreach r [eval_command $i $path $l $c] {
                if {[lindex $r 0] eq "constraint_max_added"} {
                    if {[dict exists $ids constraint_max_added]} {
                        return -code error "$path:$l: constraint_max_added is given twice in cell $cell"
                    }
                    dict set ids constraint_max_added $l
                    set cmax [lindex $r 1]
                    continue
                }
                if {[lindex $r 0] eq "capacitance"} {
                    if {[dict exists $ids capacitance]} {
                        return -code error "$path:$l: capacitance is given twice in cell $cell (first at line [dict get $ids capacitance])"
                    }
                    dict set ids capacitance $l
                    set caps [lindex $r 1]
                    continue
                }
                set arc [lindex $r 1]
                set id [dict get $arc id]
                if {[dict exists $ids $id]} {
                    return -code error "$path:$l: arc $id is given twice in cell $cell (first at line [dict get $ids $id])"
                }
                dict set ids $id $l
                dict set arc line $l
                lappend arcs $arc
            }
        }
    } finally {
        set_commands $i [top_commands]
    }
    if {![llength $arcs]} {
        return -code error "$path:$line: cell $cell has no arc"
    }
    dict set st cells $cell [dict create line $line arcs $arcs capacitance $caps]
    if {$cmax ne ""} { dict set st cells $cell constraint_max_added $cmax }
    return $st
}

# the checks that need the whole file, then the spec dict
proc ::bicorner::spec::finish {path st} {
    foreach key {kit library build bisection reference_slews_ns constraint_index_ns} {
        if {![dict exists $st seen $key]} {
            return -code error "$path: mandatory setting '$key' is missing"
        }
    }
    if {![dict size [dict get $st environments]]} {
        return -code error "$path: mandatory setting 'environment' is missing (no environment is defined)"
    }
    if {![dict size [dict get $st cells]]} {
        return -code error "$path: mandatory setting 'cell' is missing (no cell is defined)"
    }
    foreach env [dict get $st build] {
        if {![dict exists $st environments $env]} {
            return -code error "$path:[dict get $st build_line]: environment '$env' named by build is not defined"
        }
    }
    foreach env [dict get $st method environments] {
        if {![dict exists $st environments $env]} {
            return -code error "$path:[dict get $st method_line]: environment '$env' named by method is not defined"
        }
    }
    set out {}
    foreach key {file name sha256 kit kit_root library netlist environments build pushout
            glitch_limit reference_flatness tolerance iterations relaxed_floor reference_slews constraint_index
            delay_index between_points contour_points method screening held_out corners monte_carlo cells} {
        dict set out $key [dict get $st $key]
    }
    return $out
}
