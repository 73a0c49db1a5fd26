# report.tcl: reports/bicorner.md from the build's JSON files. So far it holds the process
# variables (vars.json), the screening (ENV/screen.json) and the response surfaces with their
# held-out errors (ENV/rsm.json). Every number comes from those files; a file or key that is
# missing, or a value that is not a number, is an error naming the file.

namespace eval ::bicorner::report {
    namespace path ::bicorner
    # bins of the held-out histogram, and the bin widths tried, as mantissas of ten times a power of ten
    variable bins 8
    variable widths {10 15 20 25 30 40 50 60 80}
}

# ---------------------------------------------------------------------------------------------
# Histograms

# Returns VALUE as a double; errors naming WHAT when it is not a decimal number.
proc ::bicorner::report::number {value what} {
    # decimal only: Tcl would read 0x10, 010 and Inf as numbers too
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
            || [scan $value %g d] != 1 || abs($d) > 1.7976931348623157e308} {
        error "$what is not a number: \"$value\""
    }
    return $d
}

# Returns the counts of VALUES in the bins [edge_i, edge_i+1) of EDGES, the last bin closed on
# the right. Edges must increase; a value outside every bin is an error.
proc ::bicorner::report::histogram {values edges} {
    if {[llength $edges] < 2} { error "histogram: at least two edges are needed, got [llength $edges]" }
    set es {}
    foreach e $edges {
        set e [number $e "histogram: edge"]
        if {[llength $es] && $e <= [lindex $es end]} {
            error "histogram: edges must increase: $e follows [lindex $es end]"
        }
        lappend es $e
    }
    set counts [lrepeat [expr {[llength $es] - 1}] 0]
    set last [expr {[llength $es] - 2}]
    foreach v $values {
        set x [number $v "histogram: value"]
        if {$x < [lindex $es 0] || $x > [lindex $es end]} {
            error "histogram: value $v lies outside the bins [lindex $edges 0] to [lindex $edges end]"
        }
        # the first bin whose upper edge lies above the value; the last bin takes its own edge
        set i 0
        while {$i < $last && $x >= [lindex $es [expr {$i + 1}]]} { incr i }
        lset counts $i [expr {[lindex $counts $i] + 1}]
    }
    return $counts
}

# Returns the decimals (2 to 6) that show every edge of EDGES as its own value.
proc ::bicorner::report::edge_digits {edges} {
    for {set d 2} {$d < 6} {incr d} {
        set exact 1
        foreach e $edges {
            if {abs([format %.${d}f $e] - $e) > 1e-9 * max(1.0, abs($e))} { set exact 0; break }
        }
        if {$exact} break
    }
    return $d
}

# Returns the lines of the histogram of VALUES over EDGES: each bin's range in UNIT, its count
# and a bar of one '#' a value.
proc ::bicorner::report::histogram_text {values edges unit} {
    set counts [histogram $values $edges]
    set d [edge_digits $edges]
    set ranges {}
    foreach lo [lrange $edges 0 end-1] hi [lrange $edges 1 end] {
        lappend ranges [format "%.${d}f-%.${d}f %s" $lo $hi $unit]
    }
    set rw [tcl::mathfunc::max {*}[lmap r $ranges {string length $r}]]
    set cw [tcl::mathfunc::max 3 {*}[lmap c $counts {string length $c}]]
    set lines {}
    foreach r $ranges c $counts {
        lappend lines [string trimright [format "%-*s %*d %s" $rw $r $cw $c [string repeat # $c]]]
    }
    return $lines
}

# Returns the edges from 0 of the held-out histogram: `bins` bins of the least width of the
# `widths` list (times a power of ten) whose last edge reaches LARGEST.
proc ::bicorner::report::bin_edges {largest} {
    variable bins
    variable widths
    set top [number $largest "bin_edges: largest value"]
    if {$top <= 0} { error "bin_edges: the largest value must be above 0, got $largest" }

    # exponent K such that a width of mantissa * 10^(K-1) covers LARGEST with the least mantissa
    set k [expr {int(floor(log10($top / $bins)))}]
    while 1 {
        foreach m $widths {
            if {[scale $bins $m $k] >= $top} {
                return [lmap i [upto $bins] {scale $i $m $k}]
            }
        }
        incr k
    }
}

# Returns I * M * 10^(K-1), divided rather than multiplied below 1 so that it rounds as its decimal.
proc ::bicorner::report::scale {i m k} {
    set p [expr {$k - 1}]
    if {$p >= 0} { return [expr {double($i * $m) * 10 ** $p}] }
    return [expr {double($i * $m) / 10 ** (-$p)}]
}

# Returns the integers 0 to N.
proc ::bicorner::report::upto {n} {
    set out {}
    for {set i 0} {$i <= $n} {incr i} { lappend out $i }
    return $out
}

# Returns the greatest absolute value of the numbers of VALUES, a flat list; WHAT names them in errors.
proc ::bicorner::report::largest_abs {values what} {
    if {![llength $values]} { error "$what: no value" }
    set most 0.0
    foreach v $values {
        set x [expr {abs([number $v $what])}]
        if {$x > $most} { set most $x }
    }
    return $most
}

# ---------------------------------------------------------------------------------------------
# Reading the build

# Returns the contents of the JSON file PATH; errors when it is missing.
proc ::bicorner::report::load {path} {
    if {![file isfile $path]} { error "report: $path is missing" }
    return [jsonio::read_file $path]
}

# Returns the value of D at the key path KEYS; errors naming PATH and the keys when absent.
proc ::bicorner::report::field {d path args} {
    if {[catch {dict exists $d {*}$args} there] || !$there} {
        error "report: $path has no [join $args /]"
    }
    return [dict get $d {*}$args]
}

# Returns the number at the key path KEYS of D read from PATH.
proc ::bicorner::report::numfield {d path args} {
    return [number [field $d $path {*}$args] "report: $path: [join $args /]"]
}

# Returns the flag at the key path KEYS of D read from PATH as 1 or 0.
proc ::bicorner::report::flag {d path args} {
    set v [field $d $path {*}$args]
    if {![string is boolean -strict $v]} { error "report: $path: [join $args /] is not true or false: \"$v\"" }
    return [expr {$v ? 1 : 0}]
}

# Returns the whole number at the key path KEYS of D read from PATH.
proc ::bicorner::report::intfield {d path args} {
    set v [field $d $path {*}$args]
    if {![regexp {^\s*[0-9]+\s*$} $v]} { error "report: $path: [join $args /] is not a whole number: \"$v\"" }
    return [scan $v %d]
}

# Returns PATH relative to BASE when it lies under it, else PATH.
proc ::bicorner::report::rel {path base} {
    set base [string trimright $base /]
    if {$base ne "" && [string first $base/ $path] == 0} {
        return [string range $path [expr {[string length $base] + 1}] end]
    }
    return $path
}

# Returns TEXT with every path under the roots of ROOTS made relative to it.
proc ::bicorner::report::rel_text {text roots} {
    set map {}
    foreach r $roots { lappend map [string trimright $r /]/ "" }
    return [string map $map $text]
}

# Returns CELL without the library prefix of SPEC.
proc ::bicorner::report::short {spec cell} {
    set prefix [dict get $spec library]__
    return [expr {[string first $prefix $cell] == 0 ? [string range $cell [string length $prefix] end] : $cell}]
}

# Returns the lines of a Markdown table of HEADER and ROWS (lists of cells), columns padded.
proc ::bicorner::report::table {header rows} {
    set all [linsert $rows 0 $header]
    set widths [lrepeat [llength $header] 3]
    foreach row $all {
        set i 0
        foreach c $row {
            if {[string length $c] > [lindex $widths $i]} { lset widths $i [string length $c] }
            incr i
        }
    }
    set lines {}
    set rule [lmap w $widths {string repeat - $w}]
    foreach row [linsert $all 1 $rule] {
        set cells {}
        foreach c $row w $widths { lappend cells [format %-*s $w $c] }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# Returns VALUE with N decimals.
proc ::bicorner::report::fmt {n value} {
    return [format %.${n}f $value]
}

# ---------------------------------------------------------------------------------------------
# The section

# Returns the lines on the process variables of VARS, read from PATH.
proc ::bicorner::report::variables_part {spec vars path} {
    set kitroot [dict get $spec kit_root]
    set roots [list $kitroot $::bicorner::root]
    set entries [field $vars $path variables]
    set live [field $vars $path live]
    set lines [field $vars $path lines]
    set out {}
    lappend out "### Process variables" ""
    lappend out [format "The process variables are the statistical terms of the kit's `.lib %s` section\
        (%s, lines %s to %s, and the %d files it includes). %d of them are live and reach the devices\
        of the cells, with the spreads as ngspice evaluates them:" \
        [field $vars $path section] [rel [field $vars $path library] $kitroot] [lindex $lines 0] [lindex $lines end] \
        [llength [field $vars $path files]] [llength $live]] ""

    # live variables that reach the cells
    set rows {}
    set carriers {}
    foreach name $live {
        set found {}
        set i 0
        foreach v $entries {
            set where "$path: variables entry [incr i]"
            if {[field $v $where name] eq $name && [flag $v $where live] && [flag $v $where reaches]} { set found $v; break }
        }
        if {$found eq ""} { error "report: $path: live variable $name has no live entry that reaches the cells" }
        set devices [field $found $where devices]
        lappend carriers {*}$devices
        set std [field $found $where std]
        number $std "report: $where: std"
        lappend rows [list $name $std \
            "[rel [field $found $where file] $kitroot]:[field $found $where line]" [join $devices ", "]]
    }
    lappend out {*}[table {variable "std (m)" "defined at" devices} $rows] ""

    # the other terms
    set inert 0
    set inert_reach 0
    set unreached 0
    set main 0
    set i 0
    foreach v $entries {
        set where "$path: variables entry [incr i]"
        set l [flag $v $where live]
        set r [flag $v $where reaches]
        if {$l && $r} {
            incr main
        } elseif {!$l} {
            incr inert
            if {$r} { incr inert_reach }
        } else {
            incr unreached
        }
    }
    lappend out [format "The section holds %d statistical terms in all. Besides the %d above, %d are inert in\
        `.lib %s` (%d of these are read by the cells' devices) and %d are live but reach no device of the\
        cells. The variables are in the kit's units, and the process point x counts standard deviations\
        of each." [llength $entries] $main $inert [field $vars $path section] $inert_reach $unreached]

    # devices that no live variable reaches, in the words of vars.json
    set texts {}
    foreach f [concat [field $vars $path facts] [field $vars $path typical facts]] {
        lappend texts [field $f "$path: a fact" text]
    }
    lappend texts {*}[field $vars $path notes]
    set devices [dict keys [field $vars $path devices]]
    foreach device $devices {
        if {$device in $carriers} continue
        set quotes {}
        foreach t $texts {
            if {[string first $device $t] < 0} continue
            set others 0
            foreach o $devices {
                if {$o ne $device && [string first $o $t] >= 0} { incr others }
            }
            set q [rel_text $t $roots]
            if {!$others && $q ni $quotes} { lappend quotes $q }
        }
        lappend out ""
        if {![llength $quotes]} {
            lappend out "No live variable reaches $device, and $path holds no fact about it."
            continue
        }
        lappend out "No live variable reaches $device. The variable analysis says of it:" ""
        foreach q $quotes { lappend out "> $q" ">" }
        set out [lrange $out 0 end-1]
    }
    return $out
}

# Returns the lines on the screening SCR of ENV, read from PATH.
proc ::bicorner::report::screen_part {spec env scr path} {
    if {[field $scr $path environment] ne $env} { error "report: $path is the screening of [dict get $scr environment], not $env" }
    set z [numfield $scr $path z]
    set names [field $scr $path variables]
    set kept [field $scr $path kept]
    set ths [numfield $scr $path threshold_ps]
    set pct [numfield $scr $path threshold_pct]
    set n [llength [field $scr $path design]]
    set out {}
    lappend out [format "At %s (%s) the Plackett-Burman design has N = %d points at +%g and -%g standard\
        deviations (z = %g) over %d variables. The table gives the centre value and the main effect of\
        each variable (the mean at +z less the mean at -z). A performance's threshold is the larger of\
        %g ps and %g%% of its centre value, and an effect past it is marked *." \
        $env [dict get $spec environments $env liberty] $n $z $z $z [llength $names] $ths $pct] ""
    set rows {}
    set keeps {}
    dict for {cell c} [field $scr $path cells] {
        dict for {perf p} [field $c "$path: cells/$cell" performances] {
            set where "$path: cells/$cell/performances/$perf"
            set missing [field $p $where missing]
            if {[llength $missing]} {
                set row [list [short $spec $cell] $perf - -]
                lappend row "no value at point [lindex $missing 0]: [lindex $missing 1]"
                lappend row {*}[lrepeat [expr {[llength $names] - 1}] -]
                lappend rows $row
                continue
            }
            set scale [numfield $p $where scale]
            set limit [expr {max($ths, $pct * abs($scale) / 100.0)}]
            set row [list [short $spec $cell] $perf [fmt 2 $scale] [fmt 2 $limit]]
            foreach name $names {
                set e [numfield $p $where effects $name]
                set past [expr {abs($e) > $limit}]
                if {$past != [flag $p $where kept $name]} {
                    error "report: $where: the kept flag of $name is [dict get $p kept $name], but its effect [fmt 4 $e] ps against the threshold [fmt 4 $limit] ps says $past"
                }
                if {$past} { dict set keeps $name 1 }
                lappend row "[fmt 2 $e][expr {$past ? { *} : {}}]"
            }
            lappend rows $row
        }
    }
    lappend out {*}[table [concat [list cell performance "centre (ps)" "threshold (ps)"] [lmap name $names {string cat $name " (ps)"}]] $rows] ""
    set should [lmap name $names {expr {[dict exists $keeps $name] ? $name : [continue]}}]
    if {$should ne $kept} { error "report: $path keeps {$kept}, but the effects past the thresholds keep {$should}" }
    set dropped [lmap name $names {expr {$name in $kept ? [continue] : $name}}]
    if {![llength $kept]} {
        lappend out "No variable was kept at $env."
    } elseif {![llength $dropped]} {
        lappend out "Every variable was kept at $env: [join $kept {, }]."
    } else {
        lappend out "Kept at $env: [join $kept {, }]. Dropped: [join $dropped {, }]."
    }
    return $out
}

# Returns {LINES ERRORS COUNT}: the lines on the fit FIT of ENV, read from PATH, the held-out
# errors (ps) of its used surfaces, and how many surfaces are used.
proc ::bicorner::report::fit_part {spec env fit path} {
    if {[field $fit $path environment] ne $env} { error "report: $path is the fit of [dict get $fit environment], not $env" }
    set z [numfield $fit $path z]
    set kept [field $fit $path kept]
    set out {}
    lappend out [format "At %s the spherical central composite design has %d points on the %d kept\
        variables (radius %g), and the surfaces were checked at %d held-out points inside the ball of\
        radius %g. The worst point is the one whose error is largest against bound1 = max(5%% of the\
        simulated value, 2 ps). bound2 = max(10%% of the design range, twice the bisection tolerance\
        of %g ps) judges the largest error. b and B are in ps per standard deviation." \
        $env [llength [field $fit $path design]] [llength $kept] $z [llength [field $fit $path held_out]] $z \
        [numfield $fit $path tolerance_ps]] ""
    set rows {}
    set errors {}
    set count 0
    dict for {cell ps} [field $fit $path cells] {
        dict for {perf s} $ps {
            set where "$path: cells/$cell/$perf"
            set used [flag $s $where used]
            set miss [field $s $where miss]
            if {!$used && [string trim $miss] eq ""} { error "report: $where is not used and gives no reason" }
            set row [list [short $spec $cell] $perf]
            if {![dict size [field $s $where fit]] || ![dict size [field $s $where check]]} {
                if {$used} { error "report: $path: $cell $perf is used but has no fit or check" }
                lappend rows [concat $row [lrepeat 8 -] [list "no: $miss"]]
                continue
            }
            set f [dict get $s fit]
            set c [dict get $s check]
            lappend row [fmt 2 [numfield $f $where a]] \
                [fmt 3 [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap b [field $f $where b] {expr {[number $b "$where: b"] ** 2}}]])}]] \
                [fmt 3 [largest_abs [concat {*}[field $f $where B]] "$where: B"]] \
                [fmt 3 [numfield $f $where residual_rms]] \
                "[fmt 2 [numfield $c $where worst_err]] at [intfield $c $where worst_index]" \
                [fmt 2 [numfield $c $where bound1]] \
                "[fmt 2 [numfield $c $where max_err]] at [intfield $c $where max_index]" \
                [fmt 2 [numfield $c $where bound2]] \
                [expr {$used ? "yes" : "no: $miss"}]
            lappend rows $row
            if {$used} {
                incr count
                foreach e [field $c $where errors] { lappend errors [number $e "$where: check/errors"] }
            }
        }
    }
    lappend out {*}[table {cell performance "a (ps)" "norm of b" "largest abs B" "residual rms (ps)" \
        "worst error (ps) at point" "bound1 (ps)" "largest error (ps) at point" "bound2 (ps)" used} $rows]
    return [list $out $errors $count]
}

# Returns the Markdown text of the report's section on the process variables, screening and
# response surfaces of SPEC, from the build folder BUILD (default build/NAME) of the run RUN.
proc ::bicorner::report::method_section {spec run {build ""}} {
    if {$build eq ""} { set build [steps::build_dir $spec] }
    set envs [dict get $spec method environments]
    if {![llength $envs]} { error "report: [dict get $spec file]: the spec searches no environment (method -environments)" }
    set vpath [file join $build vars.json]
    set vars [load $vpath]
    foreach env $envs {
        set spath [file join $build $env screen.json]
        set fpath [file join $build $env rsm.json]
        dict set screens $env [list $spath [load $spath]]
        dict set fits $env [list $fpath [load $fpath]]
    }

    set out {}
    lappend out "## Process variables, screening and response surfaces" ""
    lappend out "This section reads the build of $run, in [rel $build $::bicorner::root]. It follows\
        \"Application-Specific Worst Case Corners Using Response Surfaces and Statistical Models\",\
        section II-A, at the environments [join $envs { and }] with z = [format %g [dict get $spec method z]]." ""
    lappend out {*}[variables_part $spec $vars $vpath] ""

    lappend out "### Screening" ""
    foreach env $envs {
        lassign [dict get $screens $env] spath scr
        set z [numfield $scr $spath z]
        if {$z != [dict get $spec method z]} { error "report: $spath was screened at z = $z, the spec asks [format %g [dict get $spec method z]]" }
        lappend out {*}[screen_part $spec $env $scr $spath] ""
    }

    lappend out "### Response surfaces" ""
    set errors {}
    set used 0
    foreach env $envs {
        lassign [dict get $fits $env] fpath fit
        lassign [dict get $screens $env] spath scr
        foreach key {variables kept} {
            if {[field $fit $fpath $key] ne [dict get $scr $key]} {
                error "report: $fpath has $key {[dict get $fit $key]}, but $spath has {[dict get $scr $key]}: the two files are not of one run"
            }
        }
        lassign [fit_part $spec $env $fit $fpath] lines es n
        lappend out {*}$lines ""
        lappend errors {*}$es
        incr used $n
    }

    # held-out errors
    lappend out "### Held-out errors" ""
    if {![llength $errors]} {
        lappend out "No surface is used, so there is no held-out error to show." ""
    } else {
        set largest [largest_abs $errors "report: held-out errors"]
        if {$largest == 0} {
            lappend out "All [llength $errors] held-out errors of the $used used surfaces are 0 ps." ""
        } else {
            set edges [bin_edges $largest]
            lappend out [format "The %d held-out errors of the %d used surfaces at %s (each |prediction -\
                simulation|), the largest %.3f ps:" [llength $errors] $used [join $envs { and }] $largest] ""
            lappend out "```" {*}[histogram_text [lmap e $errors {expr {abs($e)}}] $edges ps] "```" ""
        }
    }

    # cost
    lappend out "### Simulation cost" ""
    lappend out "Each step's transients, its wall-clock seconds and the CPU seconds of its process and\
        the ngspice sessions it ran:" ""
    set rows {}
    foreach env $envs {
        foreach {step pair} [list screen [dict get $screens $env] fit [dict get $fits $env]] {
            lassign $pair p d
            lappend rows [list $env $step [format %d [expr {round([numfield $d $p transients])}]] \
                [fmt 1 [numfield $d $p seconds]] [fmt 1 [numfield $d $p cpu_seconds]]]
        }
    }
    lappend out {*}[table {environment step transients seconds "CPU seconds"} $rows]
    return [join $out \n]\n
}

# Writes reports/bicorner.md for SPEC and the run RUN to PATH (through a temporary file): a
# title, an opening paragraph and the section on variables, screening and surfaces. Returns PATH.
proc ::bicorner::report::write_method {spec run path {build ""}} {
    set cells [lmap c [dict keys [dict get $spec cells]] {short $spec $c}]
    set text "# bicorner report\n\n"
    append text "bicorner re-characterises sequential cells of [dict get $spec library] in ngspice, writes\
        Liberty for them, and looks for application-specific worst-case process corners in the kit's\
        statistical models. This report covers the spec [dict get $spec name] (cells [join $cells {, }]).\
        So far it holds the process variables, their screening and the response surfaces fitted over\
        them. The corners, their comparison with the kit's ss and ff models and tables, and the Monte\
        Carlo comparison are not in it yet, and will be added by later steps.\n\n"
    append text [method_section $spec $run $build]
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
    return $path
}
