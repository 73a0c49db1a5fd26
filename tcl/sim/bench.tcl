# What the benches read off a cell's function, and the parts every session deck is made of. A
# session is one deck filled from decks/*.sp, whose bisections run inside its .control block and
# print one `BC arc=ID status=...` line each. Times inside .control are kept in ps, because ngspice
# prints set variables to 6 significant digits.

namespace eval ::bicorner::bench {
    namespace path ::bicorner
    # {NETLIST CELL} -> internal nodes, read once a process
    variable nodes_memo {}
}

# cell classes and levels

proc ::bicorner::bench::cell_class {cell} {
    if {[dict exists $cell ff]} { return ff }
    if {[dict exists $cell latch]} { return latch }
    if {[dict exists $cell statetable]} { return clock_gate }
    error "[dict get $cell name]: no ff, latch or statetable group"
}

# {PIN EDGE} of the closing (capturing) edge: the clocked_on pin of an ff group, or a latch's
# enable pin at the edge where the enable goes false
proc ::bicorner::bench::closing_edge {cell} {
    switch -- [cell_class $cell] {
        ff {
            set expr [string trim [dict get $cell ff clocked_on]]
            if {[regexp {^!\s*\(?\s*(\w+)\s*\)?$} $expr -> pin]} { return [list $pin fall] }
            if {[regexp {^\(?\s*(\w+)\s*\)?$} $expr -> pin]} { return [list $pin rise] }
        }
        latch {
            set expr [string trim [dict get $cell latch enable]]
            if {[regexp {^!\s*\(?\s*(\w+)\s*\)?$} $expr -> pin]} { return [list $pin rise] }
            if {[regexp {^\(?\s*(\w+)\s*\)?$} $expr -> pin]} { return [list $pin fall] }
        }
        clock_gate {
            set g [gate_structure $cell]
            return [list [dict get $g clock] [dict get $g closing]]
        }
    }
    error "[dict get $cell name]: cannot read a single closing edge from its function"
}

proc ::bicorner::bench::edge_word {edge} {
    return [expr {$edge eq "rise" ? "rising" : "falling"}]
}

# {PIN LEVEL}, the inactive level (0 or 1) of each asynchronous pin
proc ::bicorner::bench::async_pins {cell} {
    set out {}
    set grp [expr {[dict exists $cell ff] ? [dict get $cell ff] : ([dict exists $cell latch] ? [dict get $cell latch] : {})}]
    foreach key {clear preset} {
        if {![dict exists $grp $key]} continue
        set expr [string trim [dict get $grp $key]]
        if {[regexp {^!\s*(\w+)$} $expr -> pin]} {
            dict set out $pin 1
        } elseif {[regexp {^(\w+)$} $expr -> pin]} {
            dict set out $pin 0
        } else {
            error "[dict get $cell name]: $key \"$expr\" is not a single pin"
        }
    }
    return $out
}

# {PIN INVERTED} of the output that carries the stored state: a pin whose function is the ff or
# latch group's first variable (INVERTED 0), else its second (INVERTED 1)
proc ::bicorner::bench::state_output {cell} {
    if {[cell_class $cell] eq "clock_gate"} {
        # the gated clock is high when the clock and the stored enable both are
        return [list [dict get [gate_structure $cell] output] 0]
    }
    set grp [expr {[dict exists $cell ff] ? [dict get $cell ff] : [dict get $cell latch]}]
    lassign [dict get $grp args] iq iqn
    foreach inv {0 1} var [list $iq $iqn] {
        dict for {pin p} [dict get $cell pins] {
            if {[dict exists $p function] && [string trim [dict get $p function] {"() }] eq $var} {
                return [list $pin $inv]
            }
        }
    }
    error "[dict get $cell name]: no output carries $iq or $iqn"
}

# A clock gate's {clock PIN data PIN state NODE closing rise|fall output PIN}, read off its
# statetable and the output's state_function. The rows that keep the state (N) fix the clock pin
# at the level that holds, and the closing edge moves into that level.
proc ::bicorner::bench::gate_structure {cell} {
    set st [dict get $cell statetable]
    lassign [dict get $st args] ins state
    set ins [string trim $ins {" }]
    set state [string trim $state {" }]
    set clock ""
    set hold ""
    foreach row [split [string trim [dict get $st table] {" }] ,] {
        set parts [split $row :]
        if {[llength $parts] != 3} { error "[dict get $cell name]: statetable row \"$row\" is not IN : STATE : NEXT" }
        lassign $parts in cur next
        if {[string trim $next] ne "N"} continue
        foreach p $ins v [regexp -all -inline {\S+} $in] {
            if {$v in {H L}} { set clock $p; set hold $v }
        }
    }
    if {$clock eq ""} { error "[dict get $cell name]: the statetable has no row that holds the state" }
    set data [lsearch -all -inline -not -exact $ins $clock]
    if {[llength $data] != 1} { error "[dict get $cell name]: statetable inputs [join $ins] are not one clock and one data pin" }
    set output ""
    dict for {p a} [dict get $cell pins] {
        if {[dict exists $a state_function] && [regexp "\\m$state\\M" [dict get $a state_function]]} { set output $p }
    }
    if {$output eq ""} { error "[dict get $cell name]: no output's state_function reads $state" }
    return [dict create clock $clock data [lindex $data 0] state $state \
        closing [expr {$hold eq "H" ? "rise" : "fall"}] output $output]
}

# 0 for a clear pin, 1 for a preset pin
proc ::bicorner::bench::async_state {cell pin} {
    set grp [expr {[dict exists $cell ff] ? [dict get $cell ff] : [dict get $cell latch]}]
    foreach key {clear preset} val {0 1} {
        if {[dict exists $grp $key] && [regexp "\\m$pin\\M" [dict get $grp $key]]} { return $val }
    }
    error "[dict get $cell name]: $pin is neither clear nor preset"
}

# numbers and waveforms

# seconds as ps, rounded to 0.01 ps
proc ::bicorner::bench::ps {s} {
    return [format %.2f [expr {$s * 1e12}]]
}

# the full-swing ramp (s) of a table transition
proc ::bicorner::bench::full_ramp {ctx transition edge} {
    return [deck::ramp_time $transition [dict get $ctx header] $edge]
}

# A flat PWL list {t v ...} (s) from level LEVEL0 (0/1) and EDGES {T50 TRANSITION} (50% time and
# table transition, s), each edge toggling the level. A ramp's full swing follows from the
# header's thresholds for its direction.
proc ::bicorner::bench::edges_pwl {ctx level0 edges} {
    set vdd [dict get $ctx vdd]
    set v [expr {$level0 * $vdd}]
    set lv $level0
    set pts [list 0 $v]
    foreach e $edges {
        lassign $e t50 trans
        set full [full_ramp $ctx $trans [expr {$lv ? "fall" : "rise"}]]
        set lv [expr {1 - $lv}]
        set nv [expr {$vdd - $v}]
        lappend pts [expr {$t50 - $full / 2.0}] $v [expr {$t50 + $full / 2.0}] $nv
        set v $nv
    }
    return $pts
}

# deck::pwl checks that the times increase
proc ::bicorner::bench::pwl_text {pts} {
    return [deck::pwl $pts]
}

# control-language lines that build vector VEC as a PWL from LEVEL0 and EDGES {TEXPR FULL}, the
# 50% time a control-language expression in ps and FULL the full ramp in ps
proc ::bicorner::bench::control_pwl {ctx vec level0 edges} {
    set vdd [dict get $ctx vdd]
    set v [expr {$level0 * $vdd}]
    set n [expr {2 + 4 * [llength $edges]}]
    set lines [list "  let $vec = vector($n)" "  let $vec\[0\] = 0" "  let $vec\[1\] = $v"]
    set i 2
    foreach e $edges {
        lassign $e texpr full
        set nv [expr {$vdd - $v}]
        set h [format %.2f [expr {$full / 2.0}]]
        lappend lines "  let $vec\[$i\] = (($texpr) - $h) * 1e-12" "  let $vec\[[expr {$i+1}]\] = $v"
        lappend lines "  let $vec\[[expr {$i+2}]\] = (($texpr) + $h) * 1e-12" "  let $vec\[[expr {$i+3}]\] = $nv"
        incr i 4
        set v $nv
    }
    return [join $lines \n]
}

proc ::bicorner::bench::src {pin} {
    return "vin_[string tolower $pin]"
}

# deck assembly

# Control lines that are netlist cards (.param, .ic, .save) move before the .control block, once
# each, so that a bench can bring its own initial conditions and saved vectors.
proc ::bicorner::bench::deck {ctx title sources loads control} {
    set cell [dict get $ctx cell]
    set cards {}
    set body {}
    foreach line [split [join $control \n] \n] {
        if {[regexp {^\.(param|ic|save)\s} $line]} {
            if {$line ni $cards} { lappend cards $line }
        } else {
            lappend body $line
        }
    }
    set map [dict create \
        TITLE $title \
        MODELS [dict get $ctx models] \
        NETLIST [dict get $ctx netlist] \
        TEMP [dict get $ctx temp] \
        OPTIONS [dict get $ctx options] \
        VDD [dict get $ctx vdd] \
        PORTS [dict get $cell ports] \
        CELL [dict get $cell name] \
        SOURCES [join $sources \n] \
        LOADS [join $loads \n] \
        CARDS [join $cards \n] \
        CONTROL [join $body \n]]
    return [deck::fill [deck::template header] $map header.sp]
}

# a PWL source on every input pin, constant at LEVELS {PIN level} (0 when absent) unless WAVES
# {PIN pwltext} gives its waveform
proc ::bicorner::bench::sources {ctx levels waves} {
    set vdd [dict get $ctx vdd]
    set out {}
    foreach pin [input_pins [dict get $ctx cell]] {
        if {[dict exists $waves $pin]} {
            lappend out "[src $pin] $pin 0 pwl([dict get $waves $pin])"
        } else {
            set lv [expr {[dict exists $levels $pin] ? [dict get $levels $pin] : 0}]
            set v [expr {$lv * $vdd}]
            lappend out "[src $pin] $pin 0 pwl(0 $v 1 $v)"
        }
    }
    return $out
}

# signal pins of direction DIR, in port order
proc ::bicorner::bench::pins_of {cell dir} {
    set out {}
    foreach p [dict get $cell ports] {
        if {[dict exists $cell pins $p direction] && [dict get $cell pins $p direction] eq $dir} {
            lappend out $p
        }
    }
    return $out
}

proc ::bicorner::bench::input_pins {cell} {
    return [pins_of $cell input]
}

proc ::bicorner::bench::output_pins {cell} {
    return [pins_of $cell output]
}

proc ::bicorner::bench::loads {ctx cap} {
    set out {}
    foreach p [output_pins [dict get $ctx cell]] {
        lappend out "cload_[string tolower $p] $p 0 $cap"
    }
    return $out
}

# the voltage of a header threshold given in percent, e.g. input_threshold_pct, at an edge
proc ::bicorner::bench::vth {ctx attr edge} {
    return [expr {[dict get $ctx header ${attr}_$edge] / 100.0 * [dict get $ctx vdd]}]
}

# the edge that leaves LEVEL0
proc ::bicorner::bench::dir {level0} {
    return [expr {$level0 ? "fall" : "rise"}]
}

# flip-flop constraint plans from the function

proc ::bicorner::bench::next_state {cell} {
    return [string trim [dict get $cell ff next_state] {" }]
}

# A constraint arc's side states, each {levels {PIN level ...} iq IQ}: the arc's side_states, in
# which an output pin sets the stored state (Q 0, or Q_N 1), else one state from its `when` (the
# first assignment that makes it true), else one empty state. IQ is {} where the state leaves the
# stored state free.
proc ::bicorner::bench::arc_states {ctx arc} {
    set cell [dict get $ctx cell]
    set out {}
    if {[dict exists $arc side_states] && [llength [dict get $arc side_states]]} {
        foreach st [dict get $arc side_states] {
            set levels {}
            set iq {}
            dict for {p v} $st {
                if {[dict exists $cell pins $p direction] && [dict get $cell pins $p direction] eq "output"} {
                    lassign [state_output $cell] sout sinv
                    set iq [expr {$v ^ ($p eq $sout ? $sinv : 1 - $sinv)}]
                } else {
                    dict set levels $p $v
                }
            }
            lappend out [dict create levels $levels iq $iq]
        }
        return $out
    }
    set levels {}
    if {[dict exists $arc when] && [dict get $arc when] ne ""} {
        set sol [func::solutions [dict get $arc when] 1]
        if {![llength $sol]} { error "[dict get $cell name] [dict get $arc id]: when \"[dict get $arc when]\" is never true" }
        set levels [lindex $sol 0]
    }
    return [list [dict create levels $levels iq {}]]
}

# next_state under VALUES, or {} when it depends on the stored state
proc ::bicorner::bench::ns_value {cell values} {
    set f [next_state $cell]
    lassign [dict get $cell ff args] iq
    if {$iq ni [func::pins $f]} { return [func::eval $f $values] }
    set a [func::eval $f [dict merge $values [dict create $iq 0]]]
    set b [func::eval $f [dict merge $values [dict create $iq 1]]]
    return [expr {$a == $b ? $a : ""}]
}

# The plan of a flip-flop setup_hold arc in side state STATE for pulse polarity POL, a dict:
#   l0     the constrained pin's level before and after its pulse
#   main   the other next_state pins' levels around the measured edge
#   pre    every next_state pin's level at the preamble's capturing edge, which loads q0
#   q0 q1  the stored state before and after the measured edge when the pulse is in time
#   kind   capture when q1 differs from q0 (the output moves), stay when a late pulse would
#          change the state (the output must hold)
proc ::bicorner::bench::ff_plan {ctx arc state pol} {
    set cell [dict get $ctx cell]
    set pin [dict get $arc pin]
    set f [next_state $cell]
    lassign [dict get $cell ff args] iqname
    set l0 [expr {$pol eq "rise" ? 0 : 1}]
    set l1 [expr {1 - $l0}]
    set main {}
    foreach p [func::pins $f] {
        if {$p eq $pin || $p eq $iqname} continue
        dict set main $p [expr {[dict exists $state levels $p] ? [dict get $state levels $p] : 0}]
    }
    set q0 [dict get $state iq]
    set with [dict merge $main [dict create $pin $l1]]
    if {$q0 eq ""} {
        set q1 [ns_value $cell $with]
        if {$q1 eq ""} { error "[dict get $cell name] [dict get $arc id]: the state after the edge depends on the stored state, which side_states must give" }
        set q0 [expr {1 - $q1}]
    }
    set q1 [func::eval $f [dict merge $with [dict create $iqname $q0]]]
    set qalt [func::eval $f [dict merge $main [dict create $pin $l0 $iqname $q0]]]
    if {$q1 == $qalt} {
        # the pin's level at the edge does not change what is stored: nothing to measure
        error "[dict get $cell name] [dict get $arc id]: $pin moves nothing in side state [dict get $state levels]"
    }
    set kind [expr {$q1 != $q0 ? "capture" : "stay"}]
    # the preamble loads q0: the main levels with the pin at l0 when they do, else the assignment
    # closest to them that does
    set pre [dict merge $main [dict create $pin $l0]]
    if {[ns_value $cell $pre] ne $q0} {
        set best {}
        set bestd 99
        foreach sol [func::solutions $f $q0 [dict create $iqname 0]] {
            set sol [dict remove $sol $iqname]
            if {[ns_value $cell $sol] ne $q0} continue
            set d 0
            dict for {p v} $sol { if {[dict get $pre $p] != $v} { incr d } }
            if {$d < $bestd} { set best $sol; set bestd $d }
        }
        if {$best eq ""} { error "[dict get $cell name] [dict get $arc id]: no input loads the stored state $q0" }
        set pre $best
    }
    return [dict create l0 $l0 main $main pre $pre q0 $q0 q1 $q1 kind $kind]
}

# levels {PIN level} of next_state's inputs that make it WANT whatever the stored state, the
# assignment with the most zeros (the first of equals)
proc ::bicorner::bench::data_levels {cell want} {
    set f [next_state $cell]
    lassign [dict get $cell ff args] iq
    set best {}
    set bestn -1
    foreach sol [func::solutions $f $want [dict create $iq 0]] {
        set sol [dict remove $sol $iq]
        if {[ns_value $cell $sol] ne $want} continue
        set n 0
        dict for {p v} $sol { if {!$v} { incr n } }
        if {$n > $bestn} { set best $sol; set bestn $n }
    }
    if {$bestn < 0} { error "[dict get $cell name]: no input makes next_state $want" }
    return $best
}

# status id suffixes, one a side state: {""} for one state, {.s0 .s1 ...} for several (whose
# larger setup and larger hold are written)
proc ::bicorner::bench::state_suffixes {ctx arc} {
    if {[dict get $arc kind] ne "setup_hold" || [cell_class [dict get $ctx cell]] ne "ff"} { return [list ""] }
    set n [llength [arc_states $ctx $arc]]
    if {$n <= 1} { return [list ""] }
    return [lmap k [util::range $n] {set _ .s$k}]
}

# a pin's min_pulse_width is taken with the data going up and down for a flip-flop's clock and a
# latch's enable, up alone otherwise (the larger width is written)
proc ::bicorner::bench::pulse_dirs {cell pin} {
    return [expr {[pulse::pulse_role $cell $pin] in {clock enable} ? {up down} : {up}}]
}

# TSTOP a number of ps or a set variable holding seconds; the ctx key tmax (s), when present, is
# the largest internal step
proc ::bicorner::bench::tran_line {ctx tstep tstop} {
    set stop [expr {[string index $tstop 0] eq "\$" ? $tstop : "${tstop}p"}]
    if {[dict exists $ctx tmax]} { return "tran $tstep $stop 0 [format %g [dict get $ctx tmax]]" }
    return "tran $tstep $stop"
}

# Side states of a flip-flop's clock arc. Each holds every next_state input but one (the data pin)
# at levels that let the data pin alone decide the next state whatever the stored one, and a
# next_state of one pin gives one empty state.
proc ::bicorner::bench::clock_states {cell} {
    lassign [dict get $cell ff args] iq
    set pins [lmap p [func::pins [next_state $cell]] {expr {$p eq $iq ? [continue] : $p}}]
    set out {}
    foreach d $pins {
        set others [lsearch -all -inline -not -exact $pins $d]
        set n [llength $others]
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set st {}
            foreach p $others b [util::range $n] { dict set st $p [expr {($k >> ($n - 1 - $b)) & 1}] }
            set v0 [ns_value $cell [dict merge $st [dict create $d 0]]]
            set v1 [ns_value $cell [dict merge $st [dict create $d 1]]]
            if {$v0 ne "" && $v1 ne "" && $v0 != $v1} { lappend out $st }
        }
    }
    if {![llength $out]} { error "[dict get $cell name]: no input moves next_state alone" }
    return $out
}

# the one next_state input a clock side state leaves free
proc ::bicorner::bench::data_pin {cell side} {
    lassign [dict get $cell ff args] iq
    set free [lmap p [func::pins [next_state $cell]] {expr {$p eq $iq || [dict exists $side $p] ? [continue] : $p}}]
    if {[llength $free] != 1} { error "[dict get $cell name]: side state $side leaves [llength $free] data pins" }
    return [lindex $free 0]
}

# stored state and saved vectors

# The internal nodes of CELL's subcircuit in NETLIST, lower case, in order of first use: every
# node of an element that is neither a port nor ground.
proc ::bicorner::bench::internal_nodes {netlist cell} {
    variable nodes_memo
    set key [list [file normalize $netlist] $cell]
    if {[dict exists $nodes_memo $key]} { return [dict get $nodes_memo $key] }
    set text [util::read_file $netlist]
    # continuation lines joined
    set lines [split [regsub -all {\n\+} $text " "] \n]
    set start [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+[string tolower $cell]\\s"]
    if {$start < 0} { error "$netlist: no subcircuit $cell" }
    set ports [lrange [string tolower [regexp -all -inline {\S+} [lindex $lines $start]]] 2 end]
    set ports [lmap p $ports {expr {[string first = $p] >= 0 ? [continue] : $p}}]
    set nodes {}
    set n $start
    foreach line [lrange $lines $start+1 end] {
        incr n
        set tokens [string tolower [regexp -all -inline {\S+} $line]]
        if {![llength $tokens] || [string index [lindex $tokens 0] 0] eq "*"} continue
        if {[lindex $tokens 0] eq ".ends"} break
        set name [lindex $tokens 0]
        set args [lmap t [lrange $tokens 1 end] {expr {[string first = $t] >= 0 ? [continue] : $t}}]
        switch -- [string index $name 0] {
            x { set terms [lrange $args 0 end-1] }
            m { set terms [lrange $args 0 3] }
            r - c - l - d { set terms [lrange $args 0 1] }
            default { error "$netlist:[expr {$n + 1}]: element $name of $cell is not read for its nodes" }
        }
        foreach t $terms {
            if {$t ni $ports && $t ni {0 gnd} && $t ni $nodes} { lappend nodes $t }
        }
    }
    if {![llength $nodes]} { error "$netlist: subcircuit $cell has no internal node" }
    dict set nodes_memo $key $nodes
    return $nodes
}

# the .save card of vectors VECS, e.g. v(Q) or i(vin_d)
proc ::bicorner::bench::save_card {vecs} {
    return ".save [join [lsort -unique $vecs] { }]"
}
