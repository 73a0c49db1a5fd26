# The screen and fit steps and the held-out gate, after "Application-Specific Worst Case Corners
# Using Response Surfaces and Statistical Models", section II-A. Each process point is one
# performance session a cell. Relaxed skews come from the reference delays at x = 0, so that every
# point of an environment runs the same timeline.

namespace eval ::bicorner::method {
    namespace path ::bicorner
    # half widths (ps) of a bracket around a performance's expected value: the centre's value in
    # screening (a corner of the design at z = 3 lay up to 36 ps from it), the screening's linear
    # prediction in the fit
    variable warm_half {screen 20.0 fit 4.0}
}

# {NAMES STDS}: the live variables that reach the cells, from build/SPEC/vars.json, and their
# standard deviations in the kit's units
proc ::bicorner::method::variables {spec} {
    set path [file join [steps::build_dir $spec] vars.json]
    if {![file isfile $path]} { error "$path: missing, run `bicorner vars [dict get $spec file]` first" }
    set v [jsonio::read_file $path]
    set names [dict get $v live]
    if {![llength $names]} { error "$path: no live variable reaches the cells, so there is nothing to screen" }
    set stds {}
    foreach name $names {
        set found 0
        foreach var [dict get $v variables] {
            if {[dict get $var name] eq $name && [dict get $var live] && [dict get $var reaches]} {
                dict set stds $name [dict get $var std]
                set found 1
                break
            }
        }
        if {!$found} { error "$path: live variable $name has no live entry that reaches the cells" }
    }
    return [list $names $stds]
}

proc ::bicorner::method::check_env {spec env} {
    set envs [dict get $spec method environments]
    if {$env ni $envs} {
        error "[dict get $spec file]: environment '$env' is not searched (method -environments: [expr {[llength $envs] ? $envs : {none}}])"
    }
}

# {NAME X ...}, or {} (the kit's tt header) when every coordinate is 0, so that the centre's decks
# are the same in every step
proc ::bicorner::method::point {names xs} {
    set d {}
    set zero 1
    foreach n $names x $xs {
        dict set d $n [expr {double($x)}]
        if {$x != 0} { set zero 0 }
    }
    return [expr {$zero ? {} : $d}]
}

proc ::bicorner::method::context {spec env cell x} {
    set netlist [file join [steps::build_dir $spec] netlists $cell.spice]
    if {![file isfile $netlist]} { error "$netlist: missing, run `bicorner netlist [dict get $spec file] $cell` first" }
    return [cellsim::context $spec [steps::kit $spec $env] $cell $netlist $x]
}

# {REFS N}: REFS {CELL {ARC_ID REF}} the reference delays at x = 0 of every cell, N the transients
proc ::bicorner::method::references {spec env rundir} {
    set refs {}
    set n 0
    foreach cell [dict keys [dict get $spec cells]] {
        lassign [performance::performance_refs [context $spec $env $cell {}] $rundir/$cell.ref [steps::cache_dir]] r m
        dict set refs $cell $r
        incr n $m
    }
    return [list $refs $n]
}

# {VALUES N}: the performance status lines {PERF BCDICT} of each session in order, N the
# transients. A session is {CELL X WARM RUNDIR} with X a point over NAMES and WARM {PERF {LO HI}}
# (ps, {} runs cold).
proc ::bicorner::method::run_sessions {spec env names sessions refs} {
    set ctxs {}
    set needs {}
    foreach s $sessions {
        lassign $s cell xs warm rundir
        set ctx [context $spec $env $cell [point $names $xs]]
        lappend ctxs $ctx
        lappend needs {*}[performance::state_needs $ctx]
    }

    # the stored states of every point side by side, then the decks
    constraint::record_states $needs [file join [file dirname [lindex $sessions 0 3]] state]
    set decks {}
    foreach s $sessions ctx $ctxs {
        lassign $s cell xs warm rundir
        lassign [performance::performance_deck $ctx [dict get $refs $cell] $warm] text ids
        lappend decks [list $text $rundir -arcs $ids -cache [steps::cache_dir]]
    }
    set out {}
    set n 0
    foreach ctx $ctxs r [session::run_many [cellsim::jobs] $decks] {
        lassign [performance::performance_values $ctx [dict get $r lines]] v m
        lappend out $v
        incr n $m
    }
    return [list $out $n]
}

# {VALUES N}: VALUES {CELL {{PERF BCDICT} ...}} one dict a point of POINTS (each a list over
# NAMES), N the transients. WARM {CELL {PERF {CENTRE SLOPES}}} gives each point's bracket
# centre + slopes . x +- HALF (ps), and {} runs cold.
proc ::bicorner::method::run_points {spec env names points refs warm rundir {half 20.0}} {
    set sessions {}
    foreach cell [dict keys [dict get $spec cells]] {
        set k 0
        foreach xs $points {
            set w {}
            if {[dict exists $warm $cell]} {
                dict for {perf cs} [dict get $warm $cell] {
                    lassign $cs c slopes
                    set y $c
                    foreach s $slopes x $xs { set y [expr {$y + $s * $x}] }
                    dict set w $perf [list [format %.2f [expr {$y - $half}]] [format %.2f [expr {$y + $half}]]]
                }
            }
            lappend sessions [list $cell $xs $w $rundir/$cell.$k]
            incr k
        }
    }
    lassign [run_sessions $spec $env $names $sessions $refs] values n
    set out {}
    foreach s $sessions v $values { dict lappend out [lindex $s 0] $v }
    return [list $out $n]
}

proc ::bicorner::method::kept_point {names kept xs} {
    return [lmap name $kept {lindex $xs [lsearch -exact $names $name]}]
}

# {CELL {ARC_ID REF}} of the screening SCR, screen.json as read
proc ::bicorner::method::screen_refs {scr} {
    set refs {}
    dict for {cell c} [dict get $scr cells] { dict set refs $cell [dict get $c refs] }
    return $refs
}

# {YS MISSING}: the values (ps) of PERF at each point of VALUES (a list of {PERF BCDICT}), and the
# first point (from 1) without one with its status, or {}
proc ::bicorner::method::column {values perf} {
    set ys {}
    set k 0
    foreach v $values {
        incr k
        set l [dict get $v $perf]
        if {[dict get $l status] ne "converged"} { return [list {} [list $k [dict get $l status]]] }
        lappend ys [dict get $l value]
    }
    return [list $ys {}]
}

# build/SPEC/ENV/NAME, its folder made
proc ::bicorner::method::out_path {spec env name} {
    set dir [file join [steps::build_dir $spec] $env]
    file mkdir $dir
    return [file join $dir $name]
}

# screening

proc ::bicorner::method::screen_schema {} {
    return {object environment string z number variables {list string} std {dict number}
        design {list {list number}} threshold_ps number threshold_pct number
        cells {dict {object refs {dict number} centre {dict auto}
            performances {dict {object values {list number} missing {list auto} effects {dict number}
                scale number kept {dict bool}}}}}
        kept {list string} transients number seconds number cpu_seconds number}
}

# A Plackett-Burman design at +-z over every live variable gives the main effects per
# performance. A variable is kept when its effect on any performance is past the larger of the
# spec's threshold and its percentage of the centre value.
proc ::bicorner::method::screen {spec env} {
    variable warm_half
    check_env $spec $env
    set t0 [clock milliseconds]
    lassign [variables $spec] names stds
    set z [dict get $spec method z]
    set design [doe::pb_design [llength $names]]
    set points [lmap row $design {lmap s $row {expr {$s * $z}}}]
    set rundir [file join [steps::build_dir $spec] run $env screen]
    lassign [references $spec $env $rundir] refs n

    # centre cold, then the design around it
    set centre [lrepeat [llength $names] 0]
    lassign [run_points $spec $env $names [list $centre] $refs {} $rundir/centre] cv m
    incr n $m
    set warm {}
    dict for {cell vs} $cv {
        dict for {perf l} [lindex $vs 0] {
            if {[dict get $l status] eq "converged"} {
                dict set warm $cell $perf [list [dict get $l value] [lrepeat [llength $names] 0.0]]
            }
        }
    }
    lassign [run_points $spec $env $names $points $refs $warm $rundir/pb [dict get $warm_half screen]] pv m
    incr n $m

    set threshold [expr {[dict get $spec screening threshold] * 1e12}]
    set pct [dict get $spec screening threshold_pct]
    lassign [effects $names $design $cv $pv $threshold $pct] cells kept
    dict for {cell c} $cells { dict set cells $cell refs [dict get $refs $cell] }
    return [dict create environment $env z $z variables $names std $stds design $points \
        threshold_ps $threshold threshold_pct $pct cells $cells kept $kept transients $n \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}] cpu_seconds [steps::cpu_seconds]]
}

# {CELLS KEPT}: per cell its centre values and per performance the values at the points of DESIGN
# (+-1 rows over NAMES), main effects (ps) and keep flags. KEPT holds the variables whose effect on
# any performance exceeds max(THRESHOLD ps, PCT % of the centre value), in the order of NAMES.
# CENTRE {CELL {{PERF BCDICT}}} and VALUES {CELL {{PERF BCDICT} ...}} are the sessions' status
# lines. A performance without a value at the centre or a point has no effects and keeps nothing.
proc ::bicorner::method::effects {names design centre values threshold pct} {
    set cells {}
    set kept {}
    dict for {cell cvs} $centre {
        set c [dict create refs {} centre {} performances {}]
        dict for {perf l} [lindex $cvs 0] {
            dict set c centre $perf [expr {[dict get $l status] eq "converged" ? [dict get $l value] : [dict get $l status]}]
            lassign [column [dict get $values $cell] $perf] ys missing
            set p [dict create values $ys missing $missing effects {} scale 0 kept {}]
            if {![llength $missing] && [dict get $l status] eq "converged"} {
                set scale [dict get $l value]
                dict set p scale $scale
                foreach name $names e [doe::main_effects $design $ys] {
                    dict set p effects $name $e
                    set keep [doe::keep $e $scale $threshold $pct]
                    dict set p kept $name $keep
                    if {$keep && $name ni $kept} { lappend kept $name }
                }
            } elseif {![llength $missing]} {
                dict set p missing [list 0 [dict get $l status]]
            }
            dict set c performances $perf $p
        }
        dict set cells $cell $c
    }
    return [list $cells [lmap name $names {expr {$name in $kept ? $name : [continue]}}]]
}

proc ::bicorner::method::step_screen {spec env} {
    check_env $spec $env
    set r [screen $spec $env]
    return [jsonio::write_file [out_path $spec $env screen.json] $r [screen_schema]]
}

# fit and held-out points

proc ::bicorner::method::fit_schema {} {
    set fit {object k number a number b {list number} B {list {list number}} rank number residual_rms number points number}
    set held {object worst_err number worst_index number worst_sim number max_err number max_index number bound1 number bound2 number
        ok1 bool ok2 bool errors {list number}}
    return [list object environment string z number variables {list string} kept {list string} \
        design {list {list number}} held_out {list {list number}} tolerance_ps number \
        cells [list dict [list dict [list object values {list number} held_values {list number} \
            range number fit $fit check $held used bool miss string]]] \
        transients number seconds number cpu_seconds number]
}

# The fit runs a spherical central composite design at radius z on the kept variables (the others
# at 0) and fits a quadratic surface per performance by least squares. The spec's count of
# held-out points is drawn with its seed inside the ball of radius z over every live variable. A
# surface is used when its held-out error meets both bounds.
proc ::bicorner::method::fit {spec env} {
    variable warm_half
    check_env $spec $env
    set t0 [clock milliseconds]
    set sp [out_path $spec $env screen.json]
    if {![file isfile $sp]} { error "$sp: missing, run `bicorner screen [dict get $spec file] $env` first" }
    set scr [jsonio::read_file $sp]
    set names [dict get $scr variables]
    set kept [dict get $scr kept]
    set z [dict get $spec method z]
    if {$z != [dict get $scr z]} { error "$sp: screened at z = [dict get $scr z], the spec asks [format %g $z]" }
    if {![llength $kept]} { error "$sp: screening kept no variable, so there is no surface to fit" }

    # design on the kept variables, held-out points over all of them
    set design {}
    foreach row [doe::ccd [llength $kept] $z] {
        lappend design [lmap name $names {
            set i [lsearch -exact $kept $name]
            expr {$i < 0 ? 0.0 : [lindex $row $i]}
        }]
    }
    set held [doe::ball_points [dict get $spec held_out points] [llength $names] 0 $z [dict get $spec held_out seed]]

    # brackets around the screening's linear prediction
    set warm {}
    dict for {cell c} [dict get $scr cells] {
        dict for {perf p} [dict get $c performances] {
            if {![dict size [dict get $p effects]]} continue
            set slopes [lmap name $names {expr {[dict get $p effects $name] / (2.0 * $z)}}]
            dict set warm $cell $perf [list [dict get $p scale] $slopes]
        }
    }
    set refs [screen_refs $scr]
    set rundir [file join [steps::build_dir $spec] run $env fit]
    lassign [run_points $spec $env $names [concat $design $held] $refs $warm $rundir [dict get $warm_half fit]] values n

    set tol [expr {[dict get $spec tolerance] * 1e12}]
    set nd [llength $design]
    set cells {}
    foreach cell [dict keys [dict get $spec cells]] {
        set vs [dict get $values $cell]
        set dv [lrange $vs 0 [expr {$nd - 1}]]
        set hv [lrange $vs $nd end]
        foreach perf [dict keys [lindex $vs 0]] {
            set s [dict create values {} held_values {} range 0 fit {} check {} used 0 miss ""]
            foreach {key part where} [list values $dv design held_values $hv held-out] {
                lassign [column $part $perf] ys missing
                if {[llength $missing]} {
                    dict set s miss "no value at $where point [lindex $missing 0]: [lindex $missing 1]"
                    break
                }
                dict set s $key $ys
            }
            if {[dict get $s miss] ne ""} {
                dict set cells $cell $perf $s
                continue
            }
            set ys [dict get $s values]
            set hys [dict get $s held_values]
            set kx [lmap row $design {kept_point $names $kept $row}]
            set f [rsm::fit $kx $ys]
            set range [rsm::spread $ys]
            set hx [lmap row $held {kept_point $names $kept $row}]
            set chk [rsm::held_out $f $hx $hys $range $tol]
            dict set s range $range
            dict set s fit $f
            dict set s check $chk
            if {[dict get $chk ok1] && [dict get $chk ok2]} {
                dict set s used 1
            } else {
                dict set s miss [format "held-out error %.2f ps at point %d (simulated %.2f ps) past %s" \
                    [dict get $chk worst_err] [dict get $chk worst_index] [dict get $chk worst_sim] \
                    [join [concat [expr {[dict get $chk ok1] ? {} : [list [format "max(5%%, 2 ps) = %.2f ps" [dict get $chk bound1]]]}] \
                        [expr {[dict get $chk ok2] ? {} : [list [format "10%% of the range or twice the tolerance = %.2f ps" [dict get $chk bound2]]]}]] " and "]]
            }
            dict set cells $cell $perf $s
        }
    }
    return [dict create environment $env z $z variables $names kept $kept design $design held_out $held \
        tolerance_ps $tol cells $cells transients $n \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}] cpu_seconds [steps::cpu_seconds]]
}

# `ENV CELL/PERF DETAIL` for each surface of fit R that is not used
proc ::bicorner::method::miss_lines {r} {
    set out {}
    dict for {cell ps} [dict get $r cells] {
        dict for {perf s} $ps {
            if {![dict get $s used]} { lappend out "[dict get $r environment] $cell/$perf surface: [dict get $s miss]" }
        }
    }
    return $out
}

proc ::bicorner::method::step_fit {spec env} {
    set r [fit $spec $env]
    set path [jsonio::write_file [out_path $spec $env rsm.json] $r [fit_schema]]
    set text ""
    foreach l [miss_lines $r] { append text $l\n }
    util::write_file [out_path $spec $env rsm.misses] $text
    return $path
}

# held-out gate

# MISSES are the lines of rsm.misses. The gate's report lines on fit R, read from PATH, are raised
# as an error when a used surface misses a bound or a surface that is not used has no miss line.
proc ::bicorner::method::gate_heldout {r path misses} {
    foreach key {environment kept held_out tolerance_ps cells} {
        if {![dict exists $r $key]} { error "$path: no $key: the held-out gate cannot run" }
    }
    set env [dict get $r environment]
    set names [dict get $r variables]
    set kept [dict get $r kept]
    set tol [dict get $r tolerance_ps]
    set hx [lmap row [dict get $r held_out] {lmap name $kept {
        set i [lsearch -exact $names $name]
        if {$i < 0} { error "$path: kept variable $name is not a variable" }
        lindex $row $i
    }}]
    set listed [lmap l $misses {lindex $l 1}]
    set lines {}
    set bad 0
    set n 0
    dict for {cell ps} [dict get $r cells] {
        dict for {perf s} $ps {
            incr n
            if {![dict get $s used]} {
                if {"$cell/$perf" ni $listed} {
                    lappend lines "held-out: $cell $perf is not used and has no miss line: MISSED"
                    set bad 1
                } else {
                    lappend lines "held-out: $cell $perf left out and listed ([dict get $s miss])"
                }
                continue
            }
            if {![llength [dict get $s held_values]] || ![dict size [dict get $s fit]]} {
                error "$path: $cell $perf is used but has no fit or held-out values"
            }
            set chk [rsm::held_out [dict get $s fit] $hx [dict get $s held_values] [rsm::spread [dict get $s values]] $tol]
            set ok [expr {[dict get $chk ok1] && [dict get $chk ok2]}]
            lappend lines [format "held-out: %s %s worst %.2f ps at point %d of %d (simulated %.2f ps), bounds %.2f and %.2f ps: %s" \
                $cell $perf [dict get $chk worst_err] [dict get $chk worst_index] [llength $hx] \
                [dict get $chk worst_sim] [dict get $chk bound1] [dict get $chk bound2] [expr {$ok ? "PASS" : "MISSED"}]]
            if {!$ok} { set bad 1 }
        }
    }
    if {!$n} { error "$path: no surface: the held-out gate has nothing to judge" }
    if {$bad} { error [join $lines \n] }
    return $lines
}

proc ::bicorner::method::step_gate_heldout {spec env} {
    check_env $spec $env
    set path [out_path $spec $env rsm.json]
    if {![file isfile $path]} { error "$path: missing, run `bicorner fit [dict get $spec file] $env` first" }
    set mpath [out_path $spec $env rsm.misses]
    if {![file isfile $mpath]} { error "$mpath: missing, run `bicorner fit [dict get $spec file] $env` first" }
    set misses {}
    foreach {n l} [pending::numbered_lines $mpath] {
        if {![regexp {^(\w+)\s+(\S+/\S+)\s} $l -> e what]} { error "$mpath:$n: a miss is `ENV CELL/PERF DETAIL`: \"$l\"" }
        lappend misses [list $e $what]
    }
    return [gate_heldout [jsonio::read_file $path] $path $misses]
}
