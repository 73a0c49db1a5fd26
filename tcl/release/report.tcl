# reports/bicorner.md from the build's JSON files (vars.json, and screen.json, rsm.json,
# corners.json and cover.json of each environment). Every number comes from those files, and a
# missing file or key, or a value that is not a number, is an error naming the file.

namespace eval ::bicorner::report {
    namespace path ::bicorner
    # held-out histogram bins, and the widths tried as mantissas (times a power of ten)
    variable bins 8
    variable widths {10 15 20 25 30 40 50 60 80}
}

# histograms

# counts in the bins [edge_i, edge_i+1), the last bin closed on the right
proc ::bicorner::report::histogram {values edges} {
    if {[llength $edges] < 2} { error "at least two edges are needed, got [llength $edges]" }
    set es {}
    foreach e $edges {
        set e [util::number $e edge]
        if {[llength $es] && $e <= [lindex $es end]} {
            error "edges must increase: $e follows [lindex $es end]"
        }
        lappend es $e
    }
    set counts [lrepeat [expr {[llength $es] - 1}] 0]
    set last [expr {[llength $es] - 2}]
    foreach v $values {
        set x [util::number $v value]
        if {$x < [lindex $es 0] || $x > [lindex $es end]} {
            error "value $v lies outside the bins [lindex $edges 0] to [lindex $edges end]"
        }
        # the first bin whose upper edge lies above the value; the last bin takes its own edge
        set i 0
        while {$i < $last && $x >= [lindex $es [expr {$i + 1}]]} { incr i }
        lset counts $i [expr {[lindex $counts $i] + 1}]
    }
    return $counts
}

# the decimals, 2 to 6, that show every edge as its own value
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

# each bin's range in UNIT, its count and a bar of one '#' a value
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

# edges from 0: `bins` bins of the least width of `widths` (times a power of ten) whose last
# edge reaches LARGEST
proc ::bicorner::report::bin_edges {largest} {
    variable bins
    variable widths
    set top [util::number $largest "largest value"]
    if {$top <= 0} { error "the largest value must be above 0, got $largest" }

    # exponent K such that a width of mantissa * 10^(K-1) covers LARGEST with the least mantissa
    set k [expr {int(floor(log10($top / $bins)))}]
    while 1 {
        foreach m $widths {
            if {[scale $bins $m $k] >= $top} {
                return [lmap i [util::range 0 $bins] {scale $i $m $k}]
            }
        }
        incr k
    }
}

# I * M * 10^(K-1), divided rather than multiplied below 1 so that it rounds as its decimal
proc ::bicorner::report::scale {i m k} {
    set p [expr {$k - 1}]
    if {$p >= 0} { return [expr {double($i * $m) * 10 ** $p}] }
    return [expr {double($i * $m) / 10 ** (-$p)}]
}

proc ::bicorner::report::largest_abs {values what} {
    if {![llength $values]} { error "$what: no value" }
    set most 0.0
    foreach v $values {
        set x [expr {abs([util::number $v $what])}]
        if {$x > $most} { set most $x }
    }
    return $most
}

# reading the build

proc ::bicorner::report::load {path} {
    if {![file isfile $path]} { error "$path: does not exist" }
    return [jsonio::read_file $path]
}

# the value at the key path ARGS of D, read from PATH
proc ::bicorner::report::field {d path args} {
    if {[catch {dict exists $d {*}$args} there] || !$there} {
        error "$path: [join $args /] is missing"
    }
    return [dict get $d {*}$args]
}

proc ::bicorner::report::numfield {d path args} {
    return [util::number [field $d $path {*}$args] "$path: [join $args /]"]
}

# 1 or 0
proc ::bicorner::report::flag {d path args} {
    set v [field $d $path {*}$args]
    if {![string is boolean -strict $v]} { error "$path: [join $args /] is not true or false: \"$v\"" }
    return [expr {$v ? 1 : 0}]
}

proc ::bicorner::report::intfield {d path args} {
    set v [field $d $path {*}$args]
    if {![regexp {^\s*[0-9]+\s*$} $v]} { error "$path: [join $args /] is not a whole number: \"$v\"" }
    return [scan $v %d]
}

proc ::bicorner::report::rel {path base} {
    set base [string trimright $base /]
    if {$base ne "" && [string first $base/ $path] == 0} {
        return [string range $path [expr {[string length $base] + 1}] end]
    }
    return $path
}

# every path under one of ROOTS made relative to it
proc ::bicorner::report::rel_text {text roots} {
    set map {}
    foreach r $roots { lappend map [string trimright $r /]/ "" }
    return [string map $map $text]
}

# CELL without the library prefix
proc ::bicorner::report::short {spec cell} {
    set prefix [dict get $spec library]__
    return [expr {[string first $prefix $cell] == 0 ? [string range $cell [string length $prefix] end] : $cell}]
}

# a Markdown table, columns padded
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

proc ::bicorner::report::fmt {n value} {
    return [format %.${n}f $value]
}

# process variables, screening and surfaces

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
        if {$found eq ""} { error "$path: live variable $name has no live entry that reaches the cells" }
        set devices [field $found $where devices]
        lappend carriers {*}$devices
        set std [field $found $where std]
        util::number $std "$where: std"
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

proc ::bicorner::report::screen_part {spec env scr path} {
    if {[field $scr $path environment] ne $env} { error "$path: the screening of [dict get $scr environment], not of $env" }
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
                    error "$where: the kept flag of $name is [dict get $p kept $name], but its effect [fmt 4 $e] ps against the threshold [fmt 4 $limit] ps says $past"
                }
                if {$past} { dict set keeps $name 1 }
                lappend row "[fmt 2 $e][expr {$past ? { *} : {}}]"
            }
            lappend rows $row
        }
    }
    lappend out {*}[table [concat [list cell performance "centre (ps)" "threshold (ps)"] [lmap name $names {string cat $name " (ps)"}]] $rows] ""
    set should [lmap name $names {expr {[dict exists $keeps $name] ? $name : [continue]}}]
    if {$should ne $kept} { error "$path: kept is {$kept}, but the effects past the thresholds keep {$should}" }
    set dropped [lmap name $names {expr {$name in $kept ? [continue] : $name}}]
    if {![llength $kept]} {
        lappend out "No variable was kept at $env."
    } elseif {![llength $dropped]} {
        lappend out "Every variable was kept at $env ([join $kept {, }])."
    } else {
        lappend out "At $env we kept [join $kept {, }] and dropped [join $dropped {, }]."
    }
    return $out
}

# {LINES ERRORS COUNT}: the held-out errors (ps) of the used surfaces, and how many are used
proc ::bicorner::report::fit_part {spec env fit path} {
    if {[field $fit $path environment] ne $env} { error "$path: the fit of [dict get $fit environment], not of $env" }
    set z [numfield $fit $path z]
    set kept [field $fit $path kept]
    set out {}
    lappend out [format "At %s the spherical central composite design has %d points on the %d kept\
        variables (radius %g), and the surfaces were checked at %d held-out points inside the ball of\
        radius %g. The worst point is the one whose error is largest against bound1 = max(5%% of the\
        simulated value, 2 ps), and the largest error is judged against bound2 = max(10%% of the\
        design range, twice the bisection tolerance of %g ps). The coefficients b and B are in ps\
        per standard deviation." \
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
            if {!$used && [string trim $miss] eq ""} { error "$where: the surface is not used and gives no reason" }
            set row [list [short $spec $cell] $perf]
            if {![dict size [field $s $where fit]] || ![dict size [field $s $where check]]} {
                if {$used} { error "$path: $cell $perf is used but has no fit or check" }
                lappend rows [concat $row [lrepeat 8 -] [list "no: $miss"]]
                continue
            }
            set f [dict get $s fit]
            set c [dict get $s check]
            lappend row [fmt 2 [numfield $f $where a]] \
                [fmt 3 [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap b [field $f $where b] {expr {[util::number $b "$where: b"] ** 2}}]])}]] \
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
                foreach e [field $c $where errors] { lappend errors [util::number $e "$where: check/errors"] }
            }
        }
    }
    lappend out {*}[table {cell performance "a (ps)" "norm of b" "largest abs B" "residual rms (ps)" \
        "worst error (ps) at point" "bound1 (ps)" "largest error (ps) at point" "bound2 (ps)" used} $rows]
    return [list $out $errors $count]
}

# BUILD defaults to build/NAME
proc ::bicorner::report::method_section {spec run {build ""}} {
    if {$build eq ""} { set build [steps::build_dir $spec] }
    set envs [dict get $spec method environments]
    if {![llength $envs]} { error "[dict get $spec file]: the spec searches no environment (method -environments)" }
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
        if {$z != [dict get $spec method z]} { error "$spath: screened at z = $z, but the spec asks [format %g [dict get $spec method z]]" }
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
                error "$fpath: $key is {[dict get $fit $key]}, but $spath has {[dict get $scr $key]}: the two files are not of one run"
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
        set largest [largest_abs $errors "held-out errors"]
        if {$largest == 0} {
            lappend out "All [llength $errors] held-out errors of the $used used surfaces are 0 ps." ""
        } else {
            set edges [bin_edges $largest]
            lappend out [format "The histogram shows the %d held-out errors |prediction - simulation| of\
                the %d used surfaces at %s. The largest is %.3f ps." [llength $errors] $used \
                [join $envs { and }] $largest] ""
            lappend out "```" {*}[histogram_text [lmap e $errors {expr {abs($e)}}] $edges ps] "```" ""
        }
    }

    # cost
    lappend out "### Simulation cost" ""
    lappend out "The table gives each step's transients, its wall-clock seconds, and the CPU seconds\
        of its process and of the ngspice sessions it ran." ""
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

# worst-case corners

# "(x1, x2, ...)" with N decimals; COUNT, when given, is the length the list must have
proc ::bicorner::report::vector {xs where key n {count ""}} {
    if {$count ne "" && [llength $xs] != $count} {
        error "$where: $key has [llength $xs] values, not $count"
    }
    return "([join [lmap v $xs {fmt $n [util::number $v "$where: $key"]}] {, }])"
}

# extreme indices, each a whole number below N
proc ::bicorner::report::indices {is where key n} {
    if {![llength $is]} { error "$where: $key is empty" }
    foreach i $is {
        if {![regexp {^\s*[0-9]+\s*$} $i] || [scan $i %d] >= $n} {
            error "$where: $key holds \"$i\", which is not an extreme index below $n"
        }
    }
    return [lmap i $is {scan $i %d}]
}

# dict CORNER {MARGIN ENTRY}: the least margin of the corner's members, or an empty margin and
# the first member without a value when one has none
proc ::bicorner::report::worst_margins {cover path} {
    set worst {}
    set i 0
    foreach m $cover {
        set where "$path: cover entry [incr i]"
        set name [field $m $where corner]
        foreach key {cell performance sense at_corner at_extreme} { field $m $where $key }
        set margin [field $m $where margin]
        if {$margin eq ""} {
            if {![dict exists $worst $name] || [lindex [dict get $worst $name] 0] ne ""} {
                dict set worst $name [list "" $m]
            }
            continue
        }
        set margin [util::number $margin "$where: margin"]
        foreach key {at_corner at_extreme} { numfield $m $where $key }
        if {![dict exists $worst $name]} {
            dict set worst $name [list $margin $m]
        } else {
            set held [lindex [dict get $worst $name] 0]
            if {$held ne "" && $margin < $held} { dict set worst $name [list $margin $m] }
        }
    }
    return $worst
}

# {ERROR SHELL INDEX}: the largest max_err of the shells that hold a check, that entry and its
# number from 1, or {} when none holds one
proc ::bicorner::report::largest_shell {shells path} {
    set most {}
    set i 0
    foreach s $shells {
        set where "$path: shells entry [incr i]"
        if {[field $s $where missing] ne ""} continue
        set e [numfield $s $where check max_err]
        if {![llength $most] || $e > [lindex $most 0]} { set most [list $e $s $i] }
    }
    return $most
}

proc ::bicorner::report::extremes_part {spec env c path} {
    set kept [field $c $path kept]
    set surfaces [field $c $path surfaces]
    set extremes [field $c $path extremes]
    set z [numfield $c $path z]
    if {![llength $surfaces] || [llength $extremes] != 2 * [llength $surfaces]} {
        error "$path: [llength $extremes] extremes for [llength $surfaces] surfaces, not two a surface"
    }
    set out {}
    lappend out [format "At %s (%s) the %d used surfaces give 2m = %d extremes on the sphere of radius\
        z = %g over the kept variables %s. They are numbered from 0, and the clusters and corners below\
        name them by these numbers." $env [dict get $spec environments $env liberty] [llength $surfaces] \
        [llength $extremes] $z [join $kept { and }]] ""

    # the table
    set rows {}
    set interior {}
    set cases {}
    set i 0
    foreach e $extremes {
        set where "$path: extremes entry $i"
        set cell [field $e $where cell]
        set perf [field $e $where performance]
        set sense [field $e $where sense]
        if {$sense ne [lindex {min max} [expr {$i % 2}]]} {
            error "$where: sense is \"$sense\", but the extremes of a surface come as min then max"
        }
        if {"$cell/$perf" ne [lindex $surfaces [expr {$i / 2}]]} {
            error "$where is of $cell/$perf, but the surface it belongs to is [lindex $surfaces [expr {$i / 2}]]"
        }
        set case [field $e $where case]
        if {$case ni {linear normal hard}} { error "$where: case is \"$case\", not linear, normal or hard" }
        dict lappend cases $case $i
        set inside [flag $e $where interior]
        if {$inside} { lappend interior $i }
        numfield $e $where lambda
        lappend rows [list $i [short $spec $cell] $perf $sense [fmt 2 [numfield $e $where value]] \
            [vector [field $e $where x] $where x 3 [llength $kept]] $case [expr {$inside ? "yes" : "no"}]]
        incr i
    }
    lappend out {*}[table [list index cell performance sense "value (ps)" "x ([join $kept {, }])" case interior] $rows] ""

    # the cases worth a word
    set notes {}
    if {[dict exists $cases linear]} {
        lappend notes "[plural [dict get $cases linear] Extreme Extremes] [join [dict get $cases linear] {, }]\
            [expr {[llength [dict get $cases linear]] == 1 ? "has" : "have"}] a surface without a quadratic\
            part (B = 0), so x lies along -b or b."
    }
    if {[dict exists $cases hard]} {
        lappend notes "[plural [dict get $cases hard] Extreme Extremes] [join [dict get $cases hard] {, }]\
            [expr {[llength [dict get $cases hard]] == 1 ? "is" : "are"}] of the hard case, where b has no\
            component along the extreme eigenvector of B, and the eigenvector was added to reach the sphere."
    }
    if {[llength $interior]} {
        lappend notes "[plural $interior {The surface of extreme} {The surfaces of extremes}] [join $interior {, }]\
            [plural $interior {has its stationary point} {have their stationary points}] inside the ball. The\
            root on the sphere is still the extreme on the sphere."
    } else {
        lappend notes "No surface has its stationary point inside the ball."
    }
    lappend out [join $notes " "]
    return $out
}

proc ::bicorner::report::plural {items singular plural} {
    return [expr {[llength $items] == 1 ? $singular : $plural}]
}

# {LINES K}, K the chosen count
proc ::bicorner::report::sequence_part {spec env c path} {
    set n [llength [field $c $path extremes]]
    set sequence [field $c $path sequence]
    if {![llength $sequence]} { error "$path: sequence is empty" }
    set rows {}
    set alphas {}
    set i 0
    foreach s $sequence {
        set where "$path: sequence entry $i"
        set K [intfield $s $where K]
        if {$K != $n - $i} { error "$where: K is $K, but the sequence counts down from $n by one" }
        set clusters [field $s $where clusters]
        if {[llength $clusters] != $K} { error "$where holds [llength $clusters] clusters at K = $K" }

        # alpha(K) against its clusters
        set worst 0.0
        set reach 1
        set j 0
        foreach cl $clusters {
            set cw "$where: clusters entry $j"
            indices [field $cl $cw members] $cw members $n
            if {[flag $cl $cw reachable]} {
                set a [numfield $cl $cw alpha]
                if {$a > $worst} { set worst $a }
            } else {
                set reach 0
            }
            incr j
        }
        set alpha [field $s $where alpha]
        if {$alpha ne ""} { set alpha [util::number $alpha "$where: alpha"] }
        if {!$reach && $alpha ne ""} { error "$where: alpha is $alpha, but a cluster is unreachable" }
        if {$reach && ($alpha eq "" || $alpha != $worst)} {
            error "$where: alpha is \"$alpha\", but the greatest alpha of its clusters is $worst"
        }
        lappend alphas [list $K $alpha]

        # the merge that made this count
        if {$i == 0} {
            if {[llength [field $s $where merged]] || [field $s $where distance] ne ""} {
                error "$where: the first count has a merge"
            }
            set merged "-"
            set distance "-"
        } else {
            set pair [field $s $where merged]
            if {[llength $pair] != 2} { error "$where: merged holds [llength $pair] clusters, not 2" }
            set merged [join [lmap cl $pair {string cat "{" [join [indices $cl $where merged $n] {, }] "}"}] " + "]
            set distance [fmt 4 [numfield $s $where distance]]
        }
        lappend rows [list $K $merged $distance [if {$alpha eq ""} { string cat unreachable } else { fmt 4 $alpha }]]
        incr i
    }

    set out {}
    lappend out [format "The merge sequence at %s starts from one cluster an extreme and merges the nearest\
        pair at each step. The distance is that of the range-scaled performances, and alpha(K) is the\
        greatest relaxation factor over the K clusters, unreachable when some member never reaches its\
        extreme." $env] ""
    lappend out {*}[table {K merged distance alpha(K)} $rows] ""

    # the choice, checked against the spec's stop rule
    set choice [field $c $path choice]
    set cw "$path: choice"
    set K [intfield $choice $cw K]
    set kjump [intfield $choice $cw k_jump]
    set exceeded [flag $choice $cw cap_exceeded]
    set cap [dict get $spec corners cap]
    set jump [dict get $spec corners jump]
    set counts [lmap a $alphas {lindex $a 0}]
    if {![llength [lsearch -all -not -exact [lmap a $alphas {lindex $a 1}] {}]]} {
        if {$K != 0} { error "$cw: K is $K, but no count has a reachable alpha" }
        lappend out "No count of corners has a reachable alpha, so no corner was built at $env."
        return [list $out 0]
    }
    set mine [corner::choose $alphas $cap $jump]
    foreach {key have} [list K $K k_jump $kjump cap_exceeded $exceeded] {
        if {[dict get $mine $key] != $have} {
            error "$cw: $key is $have, but the stop rule (cap $cap, jump [format %g $jump]) on the alpha(K) of the sequence gives [dict get $mine $key]"
        }
    }
    set aK [util::number [field $choice $cw alpha] "$cw: alpha"]
    if {$aK != [dict get $mine alpha]} { error "$cw: alpha is $aK, but alpha($K) of the sequence is [dict get $mine alpha]" }

    # why K_jump
    set sentences {}
    set j [lsearch -exact $counts $kjump]
    if {$j == [llength $counts] - 1} {
        lappend sentences "No merge raises alpha by more than the jump of [format %g $jump], so K_jump is the last count, $kjump."
    } else {
        lassign [lindex $alphas [expr {$j + 1}]] next after
        if {$after eq ""} {
            lappend sentences "The merge to K = $next leaves alpha unreachable, so K_jump = $kjump."
        } else {
            lappend sentences "The merge to K = $next raises alpha from [fmt 4 [lindex $alphas $j 1]] to\
                [fmt 4 $after], more than the jump of [format %g $jump], so K_jump = $kjump."
        }
    }

    # the cap, and counts passed over
    set candidate [expr {min($kjump, $cap)}]
    if {$cap < $kjump} { lappend sentences "The cap of $cap corners lies below K_jump, so the cap, not the jump, sets the count." }
    set skipped [lmap a $alphas {
        lassign $a k v
        expr {$k >= $candidate && $k < $K ? $k : [continue]}
    }]
    if {$exceeded} {
        lappend sentences "The cap was exceeded, because alpha is unreachable at K = [join [lsort -integer $skipped] { and }].\
            K = $K is the smallest count above the cap with a reachable alpha."
    } elseif {[llength $skipped]} {
        lappend sentences "Alpha is unreachable at K = [join [lsort -integer $skipped] { and }], so the count rises to $K."
    }
    lappend sentences "We chose K = $K, with alpha($K) = [fmt 4 $aK]."
    lappend out [join $sentences " "]
    return [list $out $K]
}

# {LINES NAMES}, the names of the K corners in order
proc ::bicorner::report::corner_table {c path K} {
    set names [field $c $path variables]
    set n [llength [field $c $path extremes]]
    set corners [field $c $path corners]
    if {[llength $corners] != $K} { error "$path: [llength $corners] corners, but the choice is K = $K" }
    if {!$K} { return [list {} {}] }
    set rows {}
    set seen {}
    set order {}
    set i 0
    foreach corner $corners {
        set where "$path: corners entry $i"
        set name [field $corner $where name]
        set members [indices [field $corner $where members] $where members $n]
        foreach p $members {
            if {$p in $seen} { error "$where: extreme $p is in two corners" }
            lappend seen $p
        }
        set x [field $corner $where x]
        set text [vector $x $where x 3 [llength $names]]
        vector [field $corner $where x_cluster] $where x_cluster 3 [llength $names]
        set radius [numfield $corner $where radius]
        set norm [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap v $x {expr {$v * $v}}]])}]
        if {abs($norm - $radius) > 1e-6 * max(1.0, $norm)} {
            error "$where: radius is $radius, but ||x|| is [fmt 6 $norm]"
        }
        lappend rows [list $name [join $members {, }] $text [fmt 3 $radius] [fmt 4 [numfield $corner $where alpha]]]
        lappend order $name
        incr i
    }
    if {[llength $seen] != $n} { error "$path: the corners hold [llength $seen] of the $n extremes" }
    set out [table [list corner members "x ([join $names {, }])" "radius, norm of x" alpha] $rows]
    return [list $out $order]
}

# CV is the cover gate's file, read from PATH, and C the corners file, read from CPATH
proc ::bicorner::report::cover_part {spec env c cpath cv path names} {
    set z [numfield $c $cpath z]
    set shells [field $cv $path shells]
    set rmax [numfield $cv $path radius]
    set passed [flag $cv $path passed]
    set transients [format %d [expr {round([numfield $cv $path transients])}]]
    set out {}

    # shells
    set missing {}
    set meet 0
    set i 0
    foreach s $shells {
        set where "$path: shells entry [incr i]"
        set who "[short $spec [field $s $where cell]] [field $s $where performance]"
        if {[field $s $where missing] ne ""} {
            lappend missing "$who ([dict get $s missing])"
            continue
        }
        foreach key {bound1 bound2 worst_err} { numfield $s $where check $key }
        if {[flag $s $where check ok1] && [flag $s $where check ok2]} { incr meet }
    }
    set words [format "The cover gate ran %d transients at %s. " $transients $env]
    if {![llength $shells]} {
        append words [format "No surface in use was judged beyond z = %g." $z]
    } else {
        append words [format "At the points between radius %g and %.3f (held-out draws on shells, every corner\
            point and the screening points in that range), %d of the %d used surfaces meet both bounds." \
            $z $rmax $meet [llength $shells]]
        set most [largest_shell $shells $path]
        if {[llength $most]} {
            lassign $most e s k
            set where "$path: shells entry $k"
            append words [format " The largest error is %.2f ps (%s %s at point %d, bound2 %.2f ps)." $e \
                [short $spec [dict get $s cell]] [dict get $s performance] [intfield $s $where check max_index] \
                [dict get $s check bound2]]
        }
        if {[llength $missing]} { append words " No value was found at a point beyond z for [join $missing {, }]." }
    }
    lappend out $words ""

    # cover, one row a corner
    set tol [expr {[dict get $spec tolerance] * 1e12}]
    lappend out [format "Every member of a corner was simulated at the corner and at its own extreme. The\
        margin is how far the corner's value lies at or past the extreme's, in the member's sense, and\
        the gate lets it fall short by at most the tolerance of %g ps. The table gives the least margin of\
        each corner:" $tol] ""
    set cover [field $cv $path cover]
    set worst [worst_margins $cover $path]
    foreach name [dict keys $worst] {
        if {$name ni $names} { error "$path: the cover names corner $name, which $cpath does not hold: the two files are not of one run" }
    }
    set rows {}
    foreach name $names corner [field $c $path corners] {
        set count [llength [lsearch -all -exact [lmap m $cover {dict get $m corner}] $name]]
        if {$count != [llength [dict get $corner members]]} {
            error "$path: the cover names $count members of $name, which has [llength [dict get $corner members]]"
        }
        lassign [dict get $worst $name] margin m
        set who "[short $spec [dict get $m cell]] [dict get $m performance] [dict get $m sense]"
        if {$margin eq ""} {
            lappend rows [list $name $count "no value" $who [dict get $m at_corner] [dict get $m at_extreme]]
        } else {
            lappend rows [list $name $count [fmt 2 $margin] $who [fmt 2 [dict get $m at_corner]] [fmt 2 [dict get $m at_extreme]]]
        }
    }
    lappend out {*}[table {corner members "least margin (ps)" member "at the corner (ps)" "at its extreme (ps)"} $rows] ""
    if {$passed} {
        lappend out "The cover gate passed at $env."
    } else {
        lappend out "The cover gate failed at $env, and its report reads:" "" "```" {*}[field $cv $path lines] "```"
    }
    return $out
}

# BUILD defaults to build/NAME
proc ::bicorner::report::corners_section {spec run {build ""}} {
    if {$build eq ""} { set build [steps::build_dir $spec] }
    set envs [dict get $spec method environments]
    if {![llength $envs]} { error "[dict get $spec file]: the spec searches no environment (method -environments)" }
    foreach env $envs {
        set cpath [file join $build $env corners.json]
        set vpath [file join $build $env cover.json]
        dict set files $env [list $cpath [load $cpath] $vpath [load $vpath]]
    }

    set out {}
    lappend out "## Worst-case corners" ""
    lappend out "This section reads the build of $run, in [rel $build $::bicorner::root]. It follows\
        \"Application-Specific Worst Case Corners Using Response Surfaces and Statistical Models\",\
        sections II-B to II-E. At each environment we find the least and greatest value of every used\
        surface on the sphere of radius z, merge those 2m extremes into clusters of similar\
        performance, and give each cluster one point on the sphere that is relaxed outward by alpha\
        until every member reaches its own extreme. The count of corners K is the last before a merge\
        that raises alpha by more than [format %g [dict get $spec corners jump]], and at most\
        [dict get $spec corners cap] unless alpha is unreachable there. A cover gate then checks each\
        corner in ngspice." ""
    foreach env $envs {
        lassign [dict get $files $env] cpath c vpath cv
        if {[field $c $cpath environment] ne $env} { error "$cpath: the corners of [dict get $c environment], not of $env" }
        set z [numfield $c $cpath z]
        if {$z != [dict get $spec method z]} { error "$cpath: searched at z = $z, but the spec asks [format %g [dict get $spec method z]]" }
        lappend out "### Corners at $env" ""
        lappend out {*}[extremes_part $spec $env $c $cpath] ""
        lassign [sequence_part $spec $env $c $cpath] lines K
        lappend out {*}$lines ""
        lassign [corner_table $c $cpath $K] lines names
        if {[llength $lines]} {
            lappend out [format "Each corner at %s lies at x = alpha times its cluster's point on the sphere." $env] ""
            lappend out {*}$lines ""
        }
        lappend out {*}[cover_part $spec $env $c $cpath $cv $vpath $names] ""
    }
    return [join [lrange $out 0 end-1] \n]\n
}

proc ::bicorner::report::save {path text} {
    file mkdir [file dirname $path]
    util::write_file $path $text
    return $path
}

proc ::bicorner::report::write_report {spec run path {build ""}} {
    set cells [lmap c [dict keys [dict get $spec cells]] {short $spec $c}]
    set text "# bicorner report\n\n"
    append text "bicorner re-characterises sequential cells of [dict get $spec library] in ngspice, writes\
        Liberty for them, and looks for application-specific worst-case process corners in the kit's\
        statistical models. This report covers the spec [dict get $spec name] (cells [join $cells {, }]).\
        It holds the process variables, their screening, the response surfaces fitted over them and\
        the worst-case corners found on those surfaces. Liberty at the corners, its comparison with\
        the kit's ss and ff models and tables, and the Monte Carlo comparison are not in it yet.\n\n"
    append text [method_section $spec $run $build] \n
    append text [corners_section $spec $run $build]
    return [save $path $text]
}
