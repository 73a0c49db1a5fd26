# min_pulse_width by bisection on the pulse.

namespace eval ::bicorner::pulse {
    namespace path {::bicorner ::bicorner::bench ::bicorner::cellsim ::bicorner::constraint}
    # The capture measurement starts this long (ps) before the capturing edge's ramp, as in the
    # constraint bench, so that the edge's own crossings count and those of earlier edges do not.
    variable measure_lead 1.0
}

# clock (ff closing pin), enable (latch enable pin), gate_clock (clock gate's clock pin) or async
# (clear or preset pin)
proc ::bicorner::pulse::pulse_role {cell pin} {
    if {[dict exists [async_pins $cell] $pin]} { return async }
    lassign [closing_edge $cell] cpin
    if {$pin eq $cpin} {
        return [dict get {ff clock latch enable clock_gate gate_clock} [cell_class $cell]]
    }
    error "[dict get $cell name]: no min_pulse_width bench for pin $pin"
}

# {waves levels block ids} for the bisection of the arc's pin at LEVEL (high or low) and input
# transition TRANS: the static waves of the other pins, the bisection block on the pulse width (ps,
# 50% to 50%) and the status ids. A pulse no wider than its full-swing ramps that still passes gives
# status ramp_bound, because the width is then bounded by the ramp, not by the cell.
proc ::bicorner::pulse::pulse_block {ctx arc level i trans {dir up}} {
    variable measure_lead
    set cell [dict get $ctx cell]
    set pin [dict get $arc pin]
    set role [pulse_role $cell $pin]
    lassign [state_output $cell] out inv
    set T [expr {[full_ramp $ctx $trans rise] * 1e12}]
    set Tf [expr {[full_ramp $ctx $trans fall] * 1e12}]
    set Tm [expr {max($T, $Tf)}]
    set lo [expr {$Tm}]
    set hi [expr {max(2000.0, 3.0 * $Tm + 1000.0)}]
    set fast 10e-12
    set levels [async_pins $cell]
    set waves {}
    set id "[dict get $arc id]/$level/$i[expr {$dir eq "up" ? "" : ".$dir"}]"
    # up: the pulse lets the stored state go from 0 to 1; down: from 1 to 0
    set d0 [expr {$dir eq "up" ? 0 : 1}]

    switch -- $role {
        clock {
            lassign [closing_edge $cell] cpin cedge
            set c0 [expr {$cedge eq "rise" ? 0 : 1}]
            # the data pin of the first clock side state in which it moves the state up
            set cs {}
            foreach st [clock_states $cell] {
                if {[ns_value $cell [dict merge $st [dict create [data_pin $cell $st] 1]]] == 1} { set cs $st; break }
            }
            set ns [data_pin $cell $cs]
            set levels [dict merge $levels $cs]
            set e1 [expr {200.0 + $Tm / 2.0}]
            # the closing-direction pulse captures; the other one opens the master first
            set closing [expr {($level eq "high") == ($c0 == 0)}]
            if {$closing} {
                set e2 [expr {$e1 + 1000.0 + $Tm}]
                set tp [expr {$e2 + 1000.0 + $Tm}]
                set pre [list $e1 $e2]
                dict set waves $ns [edges_pwl $ctx $d0 [list [list [expr {($e2 + 500.0) * 1e-12}] $fast]]]
                set edges [list {*}$pre $tp "$tp + (\$x)"]
                set td [expr {$tp - $Tm / 2.0 - $measure_lead}]
            } else {
                set tp [expr {$e1 + 1500.0 + $Tm}]
                dict set waves $ns [edges_pwl $ctx $d0 [list [list [expr {($e1 + 500.0 + $Tm) * 1e-12}] $fast]]]
                set edges [list $e1 $tp "$tp + (\$x)"]
                set td $tp
            }
            set ol0 [expr {$d0 ^ $inv}]
            set crit [dict create kind capture output [list $out $ol0] td $td]
            set l0 $c0
        }
        enable {
            lassign [closing_edge $cell] gpin gedge
            set g0 [expr {$gedge eq "rise" ? 0 : 1}]
            set dpin [string trim [dict get $cell latch data_in] {"() }]
            set e1 [expr {200.0 + $Tm / 2.0}]
            set tp [expr {$e1 + 1500.0 + $Tm}]
            dict set waves $dpin [edges_pwl $ctx $d0 [list [list [expr {($e1 + 500.0 + $Tm) * 1e-12}] $fast]]]
            set edges [list $e1 $tp "$tp + (\$x)"]
            set crit [dict create kind final output [list $out [expr {$d0 ^ $inv}]]]
            set l0 $g0
        }
        gate_clock {
            # closed with the enable 0, the enable to 1, then the open (low) pulse: the next
            # clock edge must reach the gated clock
            if {$level ne "low"} { error "[dict get $cell name] [dict get $arc id]: a clock gate's pulse width is the open (low) pulse only" }
            set g [gate_structure $cell]
            set c0 [expr {[dict get $g closing] eq "rise" ? 0 : 1}]
            set e1 [expr {200.0 + $Tm / 2.0}]
            set tp [expr {$e1 + 1500.0 + $Tm}]
            dict set waves [dict get $g data] [edges_pwl $ctx 0 [list [list [expr {($e1 + 500.0 + $Tm) * 1e-12}] $fast]]]
            set edges [list $e1 $tp "$tp + (\$x)"]
            set crit [dict create kind capture output [list [dict get $g output] 0] td $tp]
            set l0 $c0
        }
        async {
            set act [async_state $cell $pin]
            set off [dict get $levels $pin]
            lassign [closing_edge $cell] cpin cedge
            set c0 [expr {$cedge eq "rise" ? 0 : 1}]
            set levels [dict merge $levels [data_levels $cell [expr {1 - $act}]]]
            dict set waves $cpin [edges_pwl $ctx $c0 [list [list 200e-12 $fast]]]
            set tp [expr {1500.0 + $Tm}]
            set edges [list $tp "$tp + (\$x)"]
            set crit [dict create kind final output [list $out [expr {(1 - $act) ^ $inv}]]]
            set l0 $off
        }
    }

    set tstop [expr {ceil($tp + $hi + $Tm + 1500.0)}]
    set tl [dict create rpin $pin redge [expr {$l0 ? "fall" : "rise"}] tclk $tp Tr $Tm tstop $tstop \
        Tc_rise $T Tc_fall $Tf class [cell_class $cell]]
    if {$role in {clock gate_clock}} {
        # the capturing edge of a pulse in the other direction is its second edge
        dict set tl redge [lindex {rise fall} $c0]
    }

    set lines [list "* ==== $id: [dict get $arc pin] $level pulse, transition [ps $trans] ps" \
        [save_card [list "v($pin)" "v([lindex [dict get $crit output] 0])"]] "set dlim = 1" \
        [trial $ctx $tl $pin $l0 [lreplace $edges end end "$tp + $hi"] $crit] {set ref1 = "$dmeas"} \
        "let dl = \$ref1 * [expr {1.0 + [dict get $ctx spec pushout]}]" {set dlim = "$&dl"} \
        [bisection $ctx $id width $lo $hi [trial $ctx $tl $pin $l0 $edges $crit] p_$i ramp_bound]]
    return [dict create waves $waves levels $levels block [join $lines \n] ids [list $id]]
}

# min_pulse_width part

# Every min_pulse_width table (a pin and level) starts on the spec's constraint index, and the
# centre of each interval is bisected as well. An interval whose centre misses the linear
# interpolation by more than split_share of max(5%, 2 ps) gains the centre as an index point, its
# run kept, and only the two new centres are run. The tables of a cell share each round of
# sessions.

# Per pin and level, the 1-D table over the related pin transition with each entry's status, the
# direct bisection at each centre of its index ({{X STATUS VALUE} ...}) and the points it gained.
# A table gains at most between_points -constraint_max_added points, or the cell's own count.
proc ::bicorner::pulse::pulse_part {ctx rundir cache} {
    set ctx [with_options $ctx constraint]
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set idx [dict get $spec constraint_index]
    set budget [dict get $spec between_points constraint_max_added]
    if {[dict exists $spec cells $name constraint_max_added]} { set budget [dict get $spec cells $name constraint_max_added] }

    # the tables, each {ARC LEVEL}
    set keys {}
    foreach arc [dict get $spec cells $name arcs] {
        if {[dict get $arc kind] ne "min_pulse_width"} continue
        foreach level [dict get $arc levels] { lappend keys [list $arc $level] }
    }

    # the spec's index and its centres
    set wants {}
    foreach key $keys {
        foreach x $idx i [util::range [llength $idx]] { lappend wants [list $key $x $i] }
        foreach x [midpoints $idx] { lappend wants [list $key $x [centre_label $x]] }
    }
    lassign [widths $ctx $wants $rundir $cache] entries transients

    set indices [dict create]
    set added [dict create]
    foreach key $keys {
        dict set indices $key $idx
        dict set added $key 0
    }
    while 1 {
        # each table's missed centres become index points, and the new intervals' centres are run
        set wants {}
        foreach key $keys {
            set t [width_table $entries $key [dict get $indices $key]]
            set new [split_points $t [expr {$budget - [dict get $added $key]}]]
            if {![llength $new]} continue
            lassign [add_points [dict get $indices $key] $new] ix cs
            dict set indices $key $ix
            dict incr added $key [llength $new]
            foreach c $cs { lappend wants [list $key $c [centre_label $c]] }
        }
        if {![llength $wants]} break
        lassign [widths $ctx $wants $rundir $cache] more n
        set entries [dict merge $entries $more]
        incr transients $n
    }

    # Liberty: rise_constraint is the high pulse, fall_constraint the low one
    set arcs {}
    foreach arc [dict get $spec cells $name arcs] {
        if {[dict get $arc kind] ne "min_pulse_width"} continue
        set tables {}
        foreach level [dict get $arc levels] {
            set key [list $arc $level]
            set t [width_table $entries $key [dict get $indices $key]]
            dict set t added [dict get $added $key]
            dict set tables [expr {$level eq "high" ? "rise_constraint" : "fall_constraint"}] $t
        }
        lappend arcs [dict create id [dict get $arc id] pin [dict get $arc pin] tables $tables]
    }
    return [dict create cell $name part pulse arcs $arcs transients $transients]
}

# {ENTRIES TRANSIENTS} of WANTS {{ARC LEVEL} X LABEL}, each a bisection at transition X (s) in a
# session of its own for each data direction, [jobs] at once. ENTRIES maps {{ARC LEVEL} X} to
# {STATUS VALUE} as entry_width takes it.
proc ::bicorner::pulse::widths {ctx wants rundir cache} {
    set name [dict get $ctx cell name]
    set runs {}
    set bids {}
    foreach w $wants {
        lassign $w key x label
        lassign $key arc level
        foreach dir [bench::pulse_dirs [dict get $ctx cell] [dict get $arc pin]] {
            set b [pulse_block $ctx $arc $level $label $x $dir]
            set text [bench::deck $ctx "$name [dict get $arc id] $level" \
                [bench::sources $ctx [dict get $b levels] [dict get $b waves]] \
                [bench::loads $ctx [dict get $ctx cmin]] [list [dict get $b block]]]
            set sub [expr {$dir eq "up" ? "" : ".$dir"}]
            lappend runs [list $text $rundir/[dict get $arc id].$level.$label$sub -arcs [dict get $b ids] -cache $cache]
            lappend bids [lindex [dict get $b ids] 0]
        }
    }
    set rs [session::run_many [jobs] $runs]

    set entries {}
    set transients 0
    set k 0
    foreach w $wants {
        lassign $w key x
        set lines {}
        foreach dir [bench::pulse_dirs [dict get $ctx cell] [dict get [lindex $key 0] pin]] {
            set l [dict get [by_arc [dict get [lindex $rs $k] lines]] [lindex $bids $k]]
            incr transients [expr {[dict get $l count] + 1}]
            lappend lines $l
            incr k
        }
        dict set entries [list $key $x] [entry_width $lines]
    }
    return [list $entries $transients]
}

# {STATUS VALUE} (s) of one entry from its bisections' status LINES, one a data direction: the
# larger width, and no value when one has none. A width bounded by the full-swing ramp is the
# ramp's width (the low end passed).
proc ::bicorner::pulse::entry_width {lines} {
    set v 0.0
    set st converged
    foreach l $lines {
        set s1 [dict get $l status]
        set w [expr {$s1 eq "converged" ? [dict get $l value] :
            ($s1 eq "ramp_bound" ? [dict get $l lo] : 0.0)}]
        if {$s1 ni {converged ramp_bound}} { set st $s1 }
        set v [expr {max($v, $w)}]
    }
    return [list $st [expr {$st eq "converged" ? $v * 1e-12 : 0.0}]]
}

# the table {index_1 values status centres} of KEY on index IDX from ENTRIES
proc ::bicorner::pulse::width_table {entries key idx} {
    set values {}
    set status {}
    foreach x $idx {
        lassign [dict get $entries [list $key $x]] st v
        lappend status $st
        lappend values $v
    }
    set cs {}
    foreach x [midpoints $idx] {
        if {[dict exists $entries [list $key $x]]} {
            lappend cs [list $x {*}[dict get $entries [list $key $x]]]
        } else {
            lappend cs [list $x none 0.0]
        }
    }
    return [dict create index_1 $idx values $values status $status centres $cs]
}

# The centres X (s) at which 1-D table T (index_1, values, status and centres {{X STATUS VALUE}
# ...}) gains index points: those that miss the interpolation by more than split_share of
# max(5%, 2 ps), worst first and at most ROOM. A table with an entry short of a value gains none,
# and a centre without one is not split; the writer lists both.
proc ::bicorner::pulse::split_points {t room} {
    set share $::bicorner::constraint::split_share
    if {$room <= 0} { return {} }
    foreach st [dict get $t status] {
        if {$st ne "converged"} { return {} }
    }
    set missed {}
    foreach e [centre_errors $t] {
        lassign $e p st r
        if {$st eq "converged" && $r > $share} { lappend missed [list $r [lindex $p 0]] }
    }
    return [lrange [lmap m [lsort -real -decreasing -index 0 $missed] {lindex $m 1}] 0 $room-1]
}

# {INDEX CENTRES}: IDX with the points NEW, each the centre of an interval of IDX, and the centres
# of the intervals on either side of each, which have not been run
proc ::bicorner::pulse::add_points {idx new} {
    set ix [lsort -real [concat $idx $new]]
    set cs {}
    foreach x $new {
        set i [lsearch -exact $ix $x]
        lappend cs {*}[midpoints [lrange $ix $i-1 $i+1]]
    }
    return [list $ix $cs]
}

# the midpoint (s) of each interval of IDX, to the whole fs so that an index point added there
# reads as it is written (55 ps, not 55.000000000000004 ps)
proc ::bicorner::pulse::midpoints {idx} {
    return [lmap a [lrange $idx 0 end-1] b [lrange $idx 1 end] {expr {round(($a + $b) / 2.0 * 1e15) / 1e15}}]
}

# a centre's name in its run folder, status id and deck variable: its transition in whole fs
proc ::bicorner::pulse::centre_label {x} {
    return c[format %.0f [expr {$x * 1e15}]]
}
