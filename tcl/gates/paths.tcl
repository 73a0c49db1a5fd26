# The paths gate. Each case is a small design of the library's own cells, timed by OpenSTA on
# the written Liberty and simulated in ngspice on the kit's cell netlists. The arrival of each
# edge at each compared pin, from the clock port's 50% crossing, must lie within 10% of
# ngspice's. A case runs when the spec holds all its cells.

namespace eval ::bicorner::paths {
    namespace path ::bicorner
    # limit on |sta - spice| / spice
    variable limit 0.10
    # a relative error within this fraction of the limit still passes (floating point)
    variable epsilon 1e-9
    # ngspice options of the session, as in the delay tables' sessions
    variable options "trtol=1 reltol=1e-5"
    # digits of OpenSTA's reports
    variable digits 6
    # the cases, each a dict:
    #   title      the case's name in reports and the deck's title line
    #   instances  INSTANCE CELL {PIN NET ...}
    #   ties       constant ports: set_case_analysis in OpenSTA, a DC source in ngspice
    #   stages     compared pins in path order, each with its net
    #   loads      extra loads (F): set_load in OpenSTA, a capacitor in ngspice
    #   launch     the clock pin whose row must lie at the clock edge with the input transition
    #   through    pins every OpenSTA path must pass, with the clock's edge
    #   checks     the report_checks path, rising and falling, to the pin `to`
    #   paths      PIN EDGE timed by report_path after the report_checks
    #   triggers   "STAGE EDGE" timed from the clock's fall (all others from its rise)
    #   timeline   ngspice: 50% times of the edges of each PWL port from level 0, each
    #              measurement's td ("STAGE EDGE", else EDGE), tstep and tstop (s)
    variable cases {
        chain {
            title chain
            module paths_chain
            instances {
                ff1  sky130_fd_sc_hd__dfrtp_2 {CLK clk D d RESET_B rst_n Q n1}
                lat1 sky130_fd_sc_hd__dlxtn_1 {D n1 GATE_N gn Q n2}
                lat2 sky130_fd_sc_hd__dlxtn_1 {D n2 GATE_N gn Q n3}
                ff2  sky130_fd_sc_hd__dfrtp_2 {CLK clk D n3 RESET_B rst_n Q q}
            }
            inputs {clk d rst_n gn}
            outputs {q}
            ties {rst_n 1 gn 0}
            stages {ff1/Q n1 lat1/Q n2 lat2/Q n3 ff2/D n3}
            loads {n1 4e-15 n3 15e-15}
            clock {port clk transition 0.1e-9 period 10e-9}
            launch ff1/CLK
            through {}
            checks {start ff1 end ff2 to ff2/D format full}
            paths {}
            triggers {}
            timeline {
                waves {clk {1e-9 3e-9 5e-9 7e-9 9e-9} d {2.5e-9 6.5e-9}}
                td {rise 4e-9 fall 8e-9}
                tstep 50e-12
                tstop 12e-9
            }
        }
        gated_clock {
            title {gated clock}
            module paths_gated
            instances {
                cg  sky130_fd_sc_hd__dlclkp_4 {CLK clk GATE en GCLK gclk}
                sff sky130_fd_sc_hd__sdfrtp_1 {CLK gclk D d SCD scd SCE sce RESET_B rst_n Q n1}
                fsb sky130_fd_sc_hd__dfsbp_1 {CLK gclk D n1 SET_B set_n Q q Q_N qn}
            }
            inputs {clk d en scd sce rst_n set_n}
            outputs {q qn}
            ties {en 1 scd 0 sce 0 rst_n 1 set_n 1}
            stages {cg/GCLK gclk sff/Q n1 fsb/D n1 fsb/Q q fsb/Q_N qn}
            loads {gclk 6e-15 n1 4e-15 q 6e-15 qn 15e-15}
            clock {port clk transition 0.1e-9 period 10e-9}
            launch clk
            through {cg/CLK cg/GCLK}
            checks {start sff end fsb to fsb/D format full_clock_expanded}
            paths {cg/GCLK rise cg/GCLK fall fsb/Q rise fsb/Q fall fsb/Q_N rise fsb/Q_N fall}
            triggers {{cg/GCLK fall} fall}
            timeline {
                waves {clk {1e-9 3e-9 5e-9 7e-9 9e-9 11e-9 13e-9} d {2.5e-9 6.5e-9}}
                td {
                    {cg/GCLK rise} 4e-9 {cg/GCLK fall} 6e-9 {sff/Q rise} 4e-9 {sff/Q fall} 8e-9
                    {fsb/D rise} 4e-9 {fsb/D fall} 8e-9 {fsb/Q rise} 8e-9 {fsb/Q fall} 12e-9
                    {fsb/Q_N rise} 12e-9 {fsb/Q_N fall} 8e-9
                }
                tstep 50e-12
                tstop 16e-9
            }
        }
    }
}

# The chain does not invert: dfrtp_2 Q follows D and dlxtn_1 D->Q is positive_unate, so a
# rising D of ff1 arrives as a rise at every stage. RESET_B high keeps the flops out of reset
# and GATE_N low holds the latches transparent. The clock rises at 1 ns (the flops take
# D = 0), 5 ns (D = 1 launched) and 9 ns (D = 0 launched); each edge is measured after its td,
# which lies in the clock's low phase before the launching rise.
#
# In the gated clock case GATE high enables dlclkp_4, so GCLK follows CLK into both flops. The
# clock rises at 1, 5, 9 and 13 ns. sff takes D = 0 at 1 ns and launches the rise of n1 at 5 ns
# and its fall at 9 ns; fsb takes n1 = 0 at 5 ns, so Q rises (Q_N falls) at 9 ns and falls
# (Q_N rises) at 13 ns. GCLK falls are timed from the clock's fall at 7 ns.
#
# Every extra load, and every pin load alone, lies between index_2 points of the kit's delay
# tables of the driving cell.

proc ::bicorner::paths::case {name} {
    variable cases
    if {![dict exists $cases $name]} {
        error "no case $name (cases: [join [dict keys $cases] {, }])"
    }
    return [dict get $cases $name]
}

# each cell once, in instance order
proc ::bicorner::paths::case_cells {case} {
    set out {}
    foreach {inst cell conn} [dict get $case instances] {
        if {$cell ni $out} { lappend out $cell }
    }
    return $out
}

# {run {NAME ...} skipped {NAME REASON ...}}: a case runs when CELLS hold all of its cells
proc ::bicorner::paths::select {cells specfile} {
    variable cases
    set run {}
    set skipped {}
    set needs {}
    dict for {name case} $cases {
        set missing {}
        foreach c [case_cells $case] {
            if {$c ni $cells} { lappend missing $c }
        }
        if {[llength $missing]} {
            dict set skipped $name "the spec holds no [join $missing {, }]"
        } else {
            lappend run $name
        }
        lappend needs "[dict get $case title] needs [join [case_cells $case] {, }]"
    }
    if {![llength $run]} {
        error "$specfile: the spec holds the cells of no case of the gate ([join $needs {; }])"
    }
    return [dict create run $run skipped $skipped]
}

# comparison

# STA and SPICE are dicts {"STAGE EDGE" seconds}. Gives {items {KEY {sta S spice S error E}}
# worst KEY error E pass 0|1 limit LIMIT}, error |sta - spice| / spice and worst the first item
# of the greatest error.
proc ::bicorner::paths::compare {sta spice limit} {
    variable epsilon
    if {![string is double -strict $limit] || $limit < 0} {
        error "limit \"$limit\" is not a number >= 0"
    }
    if {[catch {dict size $sta}] || [catch {dict size $spice}]} {
        error "the STA and SPICE arrivals must be dicts {STAGE_EDGE seconds}"
    }
    if {![dict size $spice]} {
        error "no ngspice arrival to compare"
    }
    dict for {key v} $sta {
        if {![dict exists $spice $key]} {
            error "no ngspice arrival for $key (OpenSTA gives $v)"
        }
    }
    set items {}
    set worst ""
    set werr -1.0
    dict for {key s} $spice {
        if {![dict exists $sta $key]} {
            error "no STA arrival for $key"
        }
        set t [dict get $sta $key]
        if {![string is double -strict $t]} {
            error "STA arrival of $key is not a number: \"$t\""
        }
        if {![string is double -strict $s] || $s <= 0} {
            error "ngspice arrival of $key is not a number > 0: \"$s\""
        }
        set err [expr {abs($t - $s) / double($s)}]
        dict set items $key [dict create sta $t spice $s error $err]
        if {$err > $werr} {
            set werr $err
            set worst $key
        }
    }
    set pass [expr {$werr <= $limit * (1.0 + $epsilon) ? 1 : 0}]
    return [dict create items $items worst $worst error $werr pass $pass limit $limit]
}

# the case as Verilog, SDC and the OpenSTA script

proc ::bicorner::paths::verilog {case} {
    set module [dict get $case module]
    set inputs [dict get $case inputs]
    set outputs [dict get $case outputs]
    set ports [concat $inputs $outputs]
    set wires {}
    foreach {inst cell conn} [dict get $case instances] {
        foreach {pin net} $conn {
            if {$net ni $ports && $net ni $wires} { lappend wires $net }
        }
    }
    set out [list "// $module: the paths gate's case [dict get $case title] (tcl/gates/paths.tcl)" \
        "module $module ([join $ports {, }]);" \
        "  input [join $inputs {, }];" "  output [join $outputs {, }];" \
        "  wire [join $wires {, }];"]
    foreach {inst cell conn} [dict get $case instances] {
        set pins [lmap {pin net} $conn {string cat .$pin ($net)}]
        lappend out "  $cell $inst ([join $pins {, }]);"
    }
    lappend out endmodule
    return [join $out \n]\n
}

# in the time and capacitance units of the Liberty HEADER
proc ::bicorner::paths::sdc {case header} {
    set clock [dict get $case clock]
    set ts [dict get $header time_scale]
    set cs [dict get $header cap_scale]
    set p [dict get $clock port]
    set out [list "# paths gate: clock, constants and loads of the case [dict get $case title]\
            (tcl/gates/paths.tcl); times in [dict get $header time_unit], capacitances in units of\
            [dict get $header capacitive_load_unit]" \
        "create_clock -name $p -period [unit [dict get $clock period] $ts] \[get_ports $p\]" \
        "set_propagated_clock \[get_clocks $p\]" \
        "set_input_transition [unit [dict get $clock transition] $ts] \[get_ports $p\]"]
    foreach {port level} [dict get $case ties] {
        lappend out "set_case_analysis $level \[get_ports $port\]"
    }
    foreach {net c} [dict get $case loads] {
        lappend out "set_load [unit $c $cs] \[get_nets $net\]"
    }
    return [join $out \n]\n
}

proc ::bicorner::paths::unit {value scale} {
    return [format %.10g [expr {$value / $scale}]]
}

# The worst rising and falling paths to the case's checked pin each follow a `BC report=EDGE`
# line, each report_path pin a `BC path=PIN EDGE` line, and `BC end` closes the log.
proc ::bicorner::paths::sta_script {case libpath verilog sdc} {
    variable digits
    set to [dict get $case checks to]
    set format [dict get $case checks format]
    set out [list "# paths gate: OpenSTA script (tcl/gates/paths.tcl)" \
        [list read_liberty $libpath] [list read_verilog $verilog] "link_design [dict get $case module]" \
        [list read_sdc $sdc]]
    foreach edge {rise fall} {
        lappend out "puts \"BC report=$edge\"" \
            "report_checks -path_delay max -${edge}_to \[get_pins $to\] -format $format\
                -fields {slew cap input_pins} -digits $digits"
    }
    if {[llength [dict get $case paths]]} {
        # OpenSTA 3.1's report_path prints nothing until a report_checks has found the arrivals
        lappend out "# report_path reads the arrivals that report_checks found above"
    }
    foreach {pin edge} [dict get $case paths] {
        lappend out "puts \"BC path=$pin $edge\"" \
            "report_path -max \[get_pins $pin\] $edge -format full_clock_expanded\
                -fields {slew cap input_pins} -digits $digits"
    }
    lappend out "puts \"BC end\""
    return [join $out \n]\n
}

proc ::bicorner::paths::sta_version {} {
    if {[auto_execok sta] eq ""} {
        error "OpenSTA (sta) not found on PATH"
    }
    if {[catch {exec sta -version 2>@1} out]} {
        error "`sta -version` failed: $out"
    }
    return [string trim $out]
}

# the text of the log LOG that OpenSTA writes running SCRIPT in DIR
proc ::bicorner::paths::run_sta {dir script log} {
    if {[auto_execok sta] eq ""} {
        error "OpenSTA (sta) not found on PATH (script $script)"
    }
    set sh {cd "$1" && exec sta -no_init -no_splash -exit "$2" >"$3" 2>&1}
    if {[catch {exec /bin/sh -c $sh sh $dir $script $log} err opts]} {
        set code [dict get $opts -errorcode]
        set why [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exited with status [lindex $code 2]" : "did not run: $err"}]
        error "OpenSTA $why (script [file join $dir $script], log [file join $dir $log])"
    }
    return [util::read_file [file join $dir $log]]
}

# OpenSTA report parsing

# {NAME END ...}: Cap, Slew, Delay and Time with the index of their last character, Description
# with the index of its first
proc ::bicorner::paths::columns {line} {
    set out {}
    foreach range [regexp -all -inline -indices {\S+} $line] {
        lassign $range a b
        set word [string range $line $a $b]
        lappend out $word [expr {$word eq "Description" ? $a : $b}]
    }
    if {[lmap {w e} $out {set w}] ne {Cap Slew Delay Time Description}} {
        return {}
    }
    return $out
}

# {cap C slew S delay D time T desc TEXT}, or {} for a number that ends under no column or a row
# without a time or description
proc ::bicorner::paths::row {line cols} {
    set d [dict create cap "" slew "" delay "" time "" desc ""]
    set ends {}
    foreach {w e} $cols {
        if {$w ne "Description"} { dict set ends $e [string tolower $w] }
    }
    set dstart [lindex $cols end]
    set num {^-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set desc_at -1
    foreach range [regexp -all -inline -indices {\S+} $line] {
        lassign $range a b
        set tok [string range $line $a $b]
        if {$a < $dstart - 1 && [regexp $num $tok]} {
            if {![dict exists $ends $b]} { return {} }
            dict set d [dict get $ends $b] $tok
        } else {
            set desc_at $a
            break
        }
    }
    if {$desc_at < 0 || [dict get $d time] eq ""} { return {} }
    dict set d desc [string trim [string range $line $desc_at end]]
    return $d
}

# {EDGE PIN CELL} of a pin line ("^ ff1/Q (cell)"), else {}
proc ::bicorner::paths::pin_desc {desc} {
    if {![regexp {^([\^v]) (\S+) \(([^()\s]+)\)$} $desc -> mark pin cell]} { return {} }
    return [list [expr {$mark eq "^" ? "rise" : "fall"}] $pin $cell]
}

# the rows report_checks and report_path print beside a path's pins
proc ::bicorner::paths::known_desc {desc} {
    foreach re {
        {^clock \S+ \((rise|fall) edge\)$}
        {^clock network delay \((propagated|ideal)\)$}
        {^clock source latency$}
        {^clock reconvergence pessimism$}
        {^library (setup|hold) time$}
        {^data (arrival|required) time$}
        {^slack \((MET|VIOLATED)\)$}
    } {
        if {[regexp $re $desc]} { return 1 }
    }
    return 0
}

# {reports {KEY REPORT} warnings {LINE ...} end N}, N the line of `BC end`. KEY is rise or fall
# for a `BC report=EDGE` section (report_checks) and "PIN EDGE" for a `BC path=PIN EDGE` section
# (report_path). REPORT is {kind check|path pin PIN edge EDGE start INST end INST line N clock
# {name C edge E time T line N} rows {ROW ...}}, ROW {pin edge cap slew delay time line} for each
# pin of the data arrival part and clock its first clock edge row. Every line must parse.
proc ::bicorner::paths::parse_sta {text log} {
    set p [dict create state outside key "" cols {} reports {} warnings {} ended 0]
    set n 0
    foreach line [split $text \n] {
        incr n
        set p [sta_line $p $line $log:$n $n]
    }
    if {![dict get $p ended]} {
        error "$log: no `BC end` line: the OpenSTA script did not finish"
    }
    set reports [dict get $p reports]
    foreach e {rise fall} {
        if {![dict exists $reports $e]} {
            error "$log: no report $e (no `BC report=$e` line)"
        }
        foreach key {start end} {
            if {[dict get $reports $e $key] eq ""} {
                error "$log:[dict get $reports $e line]: report $e has no\
                    [expr {$key eq "start" ? "Startpoint" : "Endpoint"}]"
            }
        }
    }
    return [dict create reports $reports warnings [dict get $p warnings] end [dict get $p ended]]
}

# the parser state after line N, WHERE in messages
proc ::bicorner::paths::sta_line {p line where n} {
    set t [string trim $line]
    if {[dict get $p ended] && $t ne ""} {
        error "$where: a line after `BC end`: \"$t\""
    }
    set kind ""
    if {[regexp {^BC report=(rise|fall)$} $t -> e]} {
        lassign [list check $e "" $e] kind key pin edge
    } elseif {[regexp {^BC path=(\S+) (rise|fall)$} $t -> pin edge]} {
        lassign [list path [list $pin $edge]] kind key
    }
    if {$kind ne "" || $t eq "BC end"} {
        close_section $p $where
        if {$t eq "BC end"} {
            dict set p ended $n
        } elseif {[dict exists $p reports $key]} {
            error "$where: report $key given twice"
        } else {
            dict set p key $key
            dict set p state head
            dict set p reports $key [dict create kind $kind pin $pin edge $edge start "" end "" \
                line $n clock {} rows {}]
        }
        return $p
    }
    if {$t eq ""} { return $p }
    if {[regexp {^Warning:} $t]} {
        dict lappend p warnings "$where: $t"
        return $p
    }
    if {[regexp {^Error} $t]} {
        error "$where: $t"
    }
    switch -- [dict get $p state] {
        outside - done {
            error "$where: not part of a report: \"$t\""
        }
        head { return [head_line $p $line $where] }
        rule {
            if {![regexp {^-+$} $t]} {
                error "$where: no rule under the column header: \"$t\""
            }
            dict set p state arrival
            return $p
        }
        default { return [table_line $p $line $where $n] }
    }
}

# A report_checks section closed by the marker at WHERE must have reached its slack line, and a
# report_path section its path rows.
proc ::bicorner::paths::close_section {p where} {
    set key [dict get $p key]
    if {$key eq ""} return
    set rep [dict get $p reports $key]
    if {[dict get $rep kind] eq "check"} {
        if {[dict get $p state] ne "done"} {
            error "$where: report $key ends before its slack line"
        }
    } elseif {[dict get $p state] ne "arrival" || ![llength [dict get $rep rows]]} {
        error "$where: report_path $key (line [dict get $rep line]) ends without a path"
    }
}

proc ::bicorner::paths::head_line {p line where} {
    set t [string trim $line]
    set key [dict get $p key]
    if {$t eq "No paths found."} {
        error "$where: report $key finds no path"
    }
    if {[regexp {^(Startpoint|Endpoint): (\S+) \(.*\)$} $t -> what inst]} {
        dict set p reports $key [expr {$what eq "Startpoint" ? "start" : "end"}] $inst
        return $p
    }
    if {[regexp {^Path (Group|Type): \S+$} $t]} { return $p }
    set cols [columns $line]
    if {![llength $cols]} {
        error "$where: not a report header line: \"$t\""
    }
    dict set p cols $cols
    dict set p state rule
    return $p
}

# The pin rows and the first clock edge row of the data arrival part are kept. The data arrival
# time and the slack move the state on.
proc ::bicorner::paths::table_line {p line where n} {
    set t [string trim $line]
    if {[regexp {^-+$} $t]} { return $p }
    set r [row $line [dict get $p cols]]
    if {![dict size $r]} {
        error "$where: not a path row: \"$t\""
    }
    set desc [dict get $r desc]
    set state [dict get $p state]
    set key [dict get $p key]
    set pd [pin_desc $desc]
    if {[llength $pd]} {
        if {$state eq "arrival"} {
            set rows [dict get $p reports $key rows]
            lappend rows [dict create pin [lindex $pd 1] edge [lindex $pd 0] cap [dict get $r cap] \
                slew [dict get $r slew] delay [dict get $r delay] time [dict get $r time] line $n]
            dict set p reports $key rows $rows
        }
        return $p
    }
    if {![known_desc $desc]} {
        error "$where: unknown path row \"$desc\""
    }
    if {$state eq "arrival" && ![dict size [dict get $p reports $key clock]]
            && [regexp {^clock (\S+) \((rise|fall) edge\)$} $desc -> name edge]} {
        dict set p reports $key clock [dict create name $name edge $edge time [dict get $r time] line $n]
    }
    if {$desc eq "data arrival time" && $state eq "arrival"} {
        dict set p state required
    } elseif {[string match "slack *" $desc]} {
        if {$state ne "required"} {
            error "$where: slack before the data arrival time"
        }
        dict set p state done
    }
    return $p
}

# dict {"STAGE EDGE" ROW}, ROW with its arrival from the clock edge and that edge added (arrival,
# clock). Each section is checked first: its path's ends, the launching clock pin at the clock
# edge with slew TRANSITION (library units), the pins every path must pass, and the times adding
# up row by row. A stage timed from the other clock edge than ngspice's fails.
proc ::bicorner::paths::sta_rows {case parsed log transition} {
    variable digits
    set tol [expr {pow(10, -$digits)}]
    set reports [dict get $parsed reports]
    set launch [dict get $case launch]
    set keys {rise fall}
    foreach {pin e} [dict get $case paths] { lappend keys [list $pin $e] }
    dict for {key rep} $reports {
        if {$key ni $keys} {
            error "$log:[dict get $rep line]: report $key is not one of the case [dict get $case title]"
        }
    }
    set found {}
    foreach key $keys {
        if {![dict exists $reports $key]} {
            error "$log: no report_path $key: no `BC path=$key` line before `BC end` at line\
                [dict get $parsed end]"
        }
        set rep [dict get $reports $key]
        set kind [dict get $rep kind]
        set what [expr {$kind eq "check" ? "report $key" : "report_path $key"}]
        set where $log:[dict get $rep line]
        set rows [dict get $rep rows]

        # path ends
        if {$kind eq "check"} {
            set want [list [dict get $case checks start] [dict get $case checks end]]
            if {[list [dict get $rep start] [dict get $rep end]] ne $want} {
                error "$where: $what runs from [dict get $rep start] to [dict get $rep end], not\
                    from [lindex $want 0] to [lindex $want 1]"
            }
        } else {
            set last [lindex $rows end]
            if {[dict get $last pin] ne [dict get $rep pin] || [dict get $last edge] ne [dict get $rep edge]} {
                error "$log:[dict get $last line]: $what ends at [dict get $last pin]\
                    [dict get $last edge], not at $key"
            }
        }

        # launching clock pin
        set clk [dict get $rep clock]
        if {![dict size $clk]} {
            error "$where: $what has no clock edge row"
        }
        set ce [dict get $clk edge]
        set ct [dict get $clk time]
        set li [row_index $rows $launch 0]
        if {$li < 0} {
            error "$where: $what has no row for $launch"
        }
        set lr [lindex $rows $li]
        if {[dict get $lr edge] ne $ce || abs([dict get $lr time] - $ct) > $tol
                || [dict get $lr slew] eq "" || abs([dict get $lr slew] - $transition) > $tol} {
            error "$log:[dict get $lr line]: $what: $launch is not a $ce at time [format %g $ct]\
                with slew $transition (the clock's input transition)"
        }

        # pins every path passes
        set at $li
        foreach pin [dict get $case through] {
            set i [row_index $rows $pin [expr {$at + 1}]]
            if {$i < 0 || [dict get [lindex $rows $i] edge] ne $ce} {
                error "$where: $what does not pass $pin ($ce) after [dict get [lindex $rows $at] pin]"
            }
            set at $i
        }

        # each row's time is the previous row's plus its delay
        set prev $lr
        foreach r [lrange $rows $li+1 end] {
            set d [dict get $r delay]
            if {![string is double -strict $d]
                    || abs([dict get $r time] - [dict get $prev time] - $d) > 2 * $tol} {
                error "$log:[dict get $r line]: $what: time [dict get $r time] at [dict get $r pin]\
                    is not [dict get $prev time] at [dict get $prev pin] plus the delay \"$d\""
            }
            set prev $r
        }

        foreach r [lrange $rows $li+1 end] {
            dict set r arrival [expr {[dict get $r time] - $ct}]
            dict set r clock $ce
            set k [list [dict get $r pin] [dict get $r edge]]
            if {[dict exists $found $k]} {
                set old [dict get $found $k]
                if {abs([dict get $old arrival] - [dict get $r arrival]) > 2 * $tol
                        || [dict get $old clock] ne $ce} {
                    error "$log:[dict get $r line]: OpenSTA gives $k two arrivals:\
                        [format %.6f [dict get $old arrival]] from the clock's [dict get $old clock]\
                        (line [dict get $old line]) and [format %.6f [dict get $r arrival]] from its $ce\
                        (line [dict get $r line])"
                }
                continue
            }
            dict set found $k $r
        }
    }
    set out {}
    foreach {stage net} [dict get $case stages] {
        foreach e {rise fall} {
            set k [list $stage $e]
            if {![dict exists $found $k]} {
                error "$log: OpenSTA reports give no $e arrival at $stage"
            }
            set r [dict get $found $k]
            set want [trigger $case $stage $e]
            if {[dict get $r clock] ne $want} {
                error "$log:[dict get $r line]: OpenSTA times $k from the clock's\
                    [dict get $r clock], ngspice from the clock's $want"
            }
            dict set out $k $r
        }
    }
    return $out
}

proc ::bicorner::paths::row_index {rows pin from} {
    for {set i $from} {$i < [llength $rows]} {incr i} {
        if {[dict get [lindex $rows $i] pin] eq $pin} { return $i }
    }
    return -1
}

# the clock edge that STAGE's EDGE is timed from
proc ::bicorner::paths::trigger {case stage edge} {
    set t [dict get $case triggers]
    return [expr {[dict exists $t [list $stage $edge]] ? [dict get $t [list $stage $edge]] : "rise"}]
}

# library figures the check needs

proc ::bicorner::paths::lib_pin {tree libpath cell pin} {
    set c [liberty::find $tree cell $cell]
    if {[llength $c] != 1} {
        error "$libpath: [llength $c] cell group(s) $cell, not one"
    }
    set p [liberty::find [lindex $c 0] pin $pin]
    if {[llength $p] != 1} {
        error "$libpath: cell $cell holds [llength $p] pin group(s) $pin, not one"
    }
    return [lindex $p 0]
}

# rise_capacitance or fall_capacitance, else capacitance, in library units
proc ::bicorner::paths::pin_cap {tree libpath cell pin edge} {
    set p [lib_pin $tree $libpath $cell $pin]
    set c [liberty::attr $p ${edge}_capacitance [liberty::attr $p capacitance ""]]
    if {![string is double -strict $c]} {
        error "$libpath: cell $cell pin $pin has no number for ${edge}_capacitance or capacitance"
    }
    return $c
}

proc ::bicorner::paths::pin_dir {tree libpath cell pin} {
    return [liberty::attr [lib_pin $tree $libpath $cell $pin] direction]
}

# the input pins on NET plus its set_load, in library units
proc ::bicorner::paths::net_load {case tree libpath header net edge} {
    set loads [dict get $case loads]
    set c 0.0
    if {[dict exists $loads $net]} {
        set c [expr {[dict get $loads $net] / [dict get $header cap_scale]}]
    }
    foreach {inst cell conn} [dict get $case instances] {
        foreach {pin n} $conn {
            if {$n eq $net && [pin_dir $tree $libpath $cell $pin] eq "input"} {
                set c [expr {$c + [pin_cap $tree $libpath $cell $pin $edge]}]
            }
        }
    }
    return $c
}

# The load OpenSTA reports at each driving stage must be the pin caps plus set_load of its net,
# so that no wire load adds to it.
proc ::bicorner::paths::check_loads {case rows tree libpath header log} {
    variable digits
    set tol [expr {pow(10, -$digits)}]
    foreach {stage net} [dict get $case stages] {
        lassign [split $stage /] inst pin
        set cell [inst_cell $case $inst]
        if {[pin_dir $tree $libpath $cell $pin] ne "output"} continue
        dict for {key r} $rows {
            if {[lindex $key 0] ne $stage} continue
            set e [lindex $key 1]
            set want [net_load $case $tree $libpath $header $net $e]
            if {[dict get $r cap] eq "" || abs([dict get $r cap] - $want) > $tol} {
                error "$log:[dict get $r line]: OpenSTA load at $stage $e is \"[dict get $r cap]\",\
                    not the pin caps plus set_load of $net, [format %.6f $want]: a wire load adds\
                    capacitance"
            }
        }
    }
}

proc ::bicorner::paths::inst_cell {case inst} {
    foreach {i cell conn} [dict get $case instances] {
        if {$i eq $inst} { return $cell }
    }
    error "the case [dict get $case title] has no instance $inst"
}

proc ::bicorner::paths::has_wire_load {tree} {
    return [expr {[liberty::attr $tree default_wire_load ""] ne ""
        || [llength [liberty::find $tree wire_load]] > 0}]
}

# the ngspice session

proc ::bicorner::paths::arc_id {stage edge} {
    return path.$stage.$edge
}

proc ::bicorner::paths::td {case stage edge} {
    set td [dict get $case timeline td]
    if {[dict exists $td [list $stage $edge]]} { return [dict get $td [list $stage $edge]] }
    return [dict get $td $edge]
}

# HEADER gives the supply, temperature, thresholds and slew derate
proc ::bicorner::paths::deck_text {case kitroot netlist header} {
    variable options
    set clock [dict get $case clock]
    set timeline [dict get $case timeline]
    set oc [dict get $header default_operating_conditions]
    set vdd [expr {double([dict get $header operating_conditions $oc voltage])}]
    set temp [expr {double([dict get $header operating_conditions $oc temperature])}]
    set sources {}
    foreach {port level} [dict get $case ties] {
        lappend sources "V$port $port 0 dc [format %g [expr {$level * $vdd}]]"
    }
    set ctx [dict create vdd $vdd header $header]
    set tr [dict get $clock transition]
    dict for {port t50s} [dict get $timeline waves] {
        set pts [bench::edges_pwl $ctx 0 [lmap t $t50s {list $t $tr}]]
        lappend sources "V$port $port 0 pwl([deck::pwl $pts])"
    }
    set caps {}
    dict for {net c} [dict get $case loads] {
        lappend caps "cload_$net $net 0 [format %.6g $c]"
    }
    set insts [lmap {i c x} [dict get $case instances] {set i}]
    set map [dict create \
        TITLE "[dict get $case title] [join $insts { -> }], CLK transition [format %g [expr {$tr * 1e9}]] ns" \
        MODELS [string trimright [deck::model_header $kitroot {}] \n] \
        NETLIST $netlist TEMP [format %g $temp] OPTIONS $options VDD [format %g $vdd] \
        INSTANCES [join [instance_lines $case $netlist] \n] SOURCES [join $sources \n] \
        LOADS [join $caps \n] \
        TSTEP [format %g [dict get $timeline tstep]] TSTOP [format %g [dict get $timeline tstop]] \
        MEASURES [join [measures $case $ctx] \n]]
    return [deck::fill [deck::template path] $map path.sp]
}

# each cell's ports in the order of its subcircuit, supplies on the nets of their own names
proc ::bicorner::paths::instance_lines {case netlist} {
    set text [util::read_file $netlist]
    set lines {}
    foreach {inst cell conn} [dict get $case instances] {
        set nets {}
        foreach p [dict get [kit::subckt_text $netlist $text $cell] ports] {
            if {[dict exists $conn $p]} {
                lappend nets [dict get $conn $p]
            } elseif {$p in {VPWR VGND VPB VNB}} {
                lappend nets $p
            } else {
                error "$netlist: port $p of $cell is not connected in the case\
                    [dict get $case title]"
            }
        }
        lappend lines "X$inst [join $nets { }] $cell"
    }
    return $lines
}

# For each stage and edge, the delay from the clock edge after the measurement's td to the
# stage's net crossing its output threshold, and its transition, printed as
# `BC arc=path.STAGE.EDGE status=measured value=S slew=S` (-1 for no crossing). CTX is
# {vdd V header HEADER}.
proc ::bicorner::paths::measures {case ctx} {
    set header [dict get $ctx header]
    set vdd [dict get $ctx vdd]
    set cport [dict get $case clock port]
    set derate [dict get $header slew_derate_from_library]
    set meas {}
    set n 0
    foreach {stage net} [dict get $case stages] {
        foreach e {rise fall} {
            incr n
            set trig [trigger $case $stage $e]
            set vin [format %.6g [bench::vth $ctx input_threshold_pct $trig]]
            set td [format %.6e [td $case $stage $e]]
            set vo [format %.6g [bench::vth $ctx output_threshold_pct $e]]
            set lo [format %.6g [expr {[dict get $header slew_lower_threshold_pct_$e] / 100.0 * $vdd}]]
            set hi [format %.6g [expr {[dict get $header slew_upper_threshold_pct_$e] / 100.0 * $vdd}]]
            lappend meas "* [arc_id $stage $e]: CLK $trig at $vin V to $net ($stage) $e at $vo V" \
                "let bc_d$n = -1" "let bc_a$n = -1" "let bc_b$n = -1" \
                "meas tran bc_d$n trig v($cport) val=$vin $trig=1 td=$td targ v($net) val=$vo $e=1 td=$td" \
                "meas tran bc_a$n when v($net)=[expr {$e eq "rise" ? $lo : $hi}] $e=1 td=$td" \
                "meas tran bc_b$n when v($net)=[expr {$e eq "rise" ? $hi : $lo}] $e=1 td=$td" \
                "let bc_s$n = (bc_b$n - bc_a$n) / $derate" \
                "if bc_a$n lt 0" "  let bc_s$n = -1" "end" "if bc_b$n lt 0" "  let bc_s$n = -1" "end" \
                "echo \"BC arc=[arc_id $stage $e] status=measured value=\$&bc_d$n slew=\$&bc_s$n\""
        }
    }
    return $meas
}

proc ::bicorner::paths::arc_ids {case} {
    set ids {}
    foreach {stage net} [dict get $case stages] {
        foreach e {rise fall} { lappend ids [arc_id $stage $e] }
    }
    return $ids
}

# dict {"STAGE EDGE" {value S slew S}} from the session result R of session::run
proc ::bicorner::paths::spice_arrivals {case r} {
    set by {}
    foreach l [dict get $r lines] {
        if {[dict exists $l arc]} { dict set by [dict get $l arc] $l }
    }
    set log [dict get $r log]
    set deck [dict get $r deck]
    set out {}
    foreach {stage net} [dict get $case stages] {
        foreach e {rise fall} {
            set id [arc_id $stage $e]
            if {![dict exists $by $id]} {
                error "$log: ngspice printed no line for arc $id (deck $deck)"
            }
            set l [dict get $by $id]
            set v [expr {[dict exists $l value] ? [dict get $l value] : ""}]
            set s [expr {[dict exists $l slew] ? [dict get $l slew] : ""}]
            if {[dict get $l status] ne "measured" || ![string is double -strict $v] || $v <= 0} {
                error "$log: ngspice arc $id: $net gave no $e arrival after the clock edge (status\
                    [dict get $l status], value \"$v\", deck $deck)"
            }
            if {![string is double -strict $s] || $s <= 0} {
                error "$log: ngspice arc $id: $net gave no $e slew (\"$s\", deck $deck)"
            }
            dict set out [list $stage $e] [dict create value $v slew $s]
        }
    }
    return $out
}

# the gate

# {tree T header H rows {"STAGE EDGE" ROW} warnings {LINE ...} log PATH}, ROW as sta_rows gives
# it in library units
proc ::bicorner::paths::sta_side {case libpath outdir} {
    if {![file isfile $libpath]} {
        error "$libpath: the library does not exist"
    }
    set libpath [file normalize $libpath]
    set tree [liberty::read_file $libpath]
    set header [kit::header $tree $libpath]
    return [sta_case $case $libpath $tree $header $outdir]
}

proc ::bicorner::paths::sta_case {case libpath tree header outdir} {
    set outdir [file normalize $outdir]
    file mkdir $outdir
    foreach {inst cell conn} [dict get $case instances] {
        lib_pin $tree $libpath $cell [lindex $conn 0]
    }
    set v [file join $outdir design.v]
    set s [file join $outdir design.sdc]
    util::write_file $v [verilog $case]
    util::write_file $s [sdc $case $header]
    util::write_file [file join $outdir sta.tcl] [sta_script $case $libpath $v $s]
    set log [file join $outdir sta.log]
    set parsed [parse_sta [run_sta $outdir sta.tcl sta.log] $log]
    set tr [expr {[dict get $case clock transition] / [dict get $header time_scale]}]
    set rows [sta_rows $case $parsed $log $tr]
    check_loads $case $rows $tree $libpath $header $log
    return [dict create tree $tree header $header rows $rows warnings [dict get $parsed warnings] \
        log $log]
}

# {library pass limit sta_version ngspice wire_load report cases {CASE {title items worst error
# pass sta_log deck log cache_key warnings}} skipped {CASE REASON}}, items {"STAGE EDGE" {sta S
# spice S error E clock EDGE sta_slew S spice_slew S cap F}} in seconds and farads
proc ::bicorner::paths::run {spec libpath outdir} {
    variable limit
    if {[dict exists $spec netlist] && [dict get $spec netlist] ne "plain"} {
        error "[dict get $spec file]: names netlist [dict get $spec netlist], but the gate\
            simulates the kit's plain netlists"
    }
    set sel [select [dict keys [dict get $spec cells]] [dict get $spec file]]
    set lib [dict get $spec library]
    set netlist [file join [dict get $spec kit_root] libs.ref $lib spice $lib.spice]
    if {![file isfile $netlist]} {
        error "$netlist: the kit netlist does not exist"
    }
    if {![file isfile $libpath]} {
        error "$libpath: the library does not exist"
    }
    set libpath [file normalize $libpath]
    set outdir [file normalize $outdir]
    set tree [liberty::read_file $libpath]
    set header [kit::header $tree $libpath]
    set ts [dict get $header time_scale]

    # OpenSTA, one case after another
    set sides {}
    set sessions {}
    foreach name [dict get $sel run] {
        set case [case $name]
        dict set sides $name [sta_case $case $libpath $tree $header [file join $outdir $name]]
        lappend sessions [list [deck_text $case [dict get $spec kit_root] $netlist $header] \
            [file join $outdir $name spice] -arcs [arc_ids $case] \
            -cache [steps::cache_dir]]
    }

    # ngspice sessions
    set results [session::run_many [cellsim::jobs] $sessions]

    set cases {}
    set pass 1
    set misses {}
    foreach name [dict get $sel run] r $results {
        set case [case $name]
        set rows [dict get $sides $name rows]
        set spice [spice_arrivals $case $r]
        set sta {}
        set sv {}
        dict for {key row} $rows { dict set sta $key [expr {[dict get $row arrival] * $ts}] }
        dict for {key m} $spice { dict set sv $key [dict get $m value] }
        set c [compare $sta $sv $limit]
        set items {}
        dict for {key it} [dict get $c items] {
            set row [dict get $rows $key]
            dict set it clock [dict get $row clock]
            dict set it sta_slew [expr {[dict get $row slew] * $ts}]
            dict set it spice_slew [dict get $spice $key slew]
            dict set it cap [expr {[dict get $row cap] eq "" ? "" : [dict get $row cap] * [dict get $header cap_scale]}]
            dict set items $key $it
        }
        dict set cases $name [dict create title [dict get $case title] items $items \
            worst [dict get $c worst] error [dict get $c error] pass [dict get $c pass] \
            sta_log [dict get $sides $name log] deck [dict get $r deck] log [dict get $r log] \
            cache_key [dict get $r key] warnings [dict get $sides $name warnings]]
        if {![dict get $c pass]} {
            set pass 0
            set w [dict get $items [dict get $c worst]]
            lappend misses "case [dict get $case title] at [dict get $c worst]: OpenSTA\
                [ns [dict get $w sta]] ns, ngspice [ns [dict get $w spice]] ns, error\
                [format %.2f [expr {100 * [dict get $c error]}]]% > [format %g [expr {100 * $limit}]]%"
        }
    }

    set wl [expr {[has_wire_load $tree] ? "has a wire_load group or default_wire_load"
        : "has no wire_load group and no default_wire_load"}]
    set report [dict create library $libpath pass $pass limit $limit sta_version [sta_version] \
        ngspice [string trimleft [session::version] "* "] \
        wire_load "the library $wl; each load OpenSTA reports equals the pin caps plus set_load" \
        report [file join $outdir report.txt] cases $cases skipped [dict get $sel skipped]]
    util::write_file [file join $outdir report.txt] [report_text $report]
    if {!$pass} {
        error "gate missed in [join $misses {; }] (report [file join $outdir report.txt])"
    }
    return $report
}

proc ::bicorner::paths::ns {s} {
    return [format %.4f [expr {$s * 1e9}]]
}

proc ::bicorner::paths::report_text {report} {
    variable cases
    set run [dict keys [dict get $report cases]]
    set skipped [dict get $report skipped]
    set out [list "# paths gate: OpenSTA against ngspice, one section a case" \
        "# library: [dict get $report library]" \
        "# OpenSTA [dict get $report sta_version]; [dict get $report ngspice]" \
        "# wire load: [dict get $report wire_load]" \
        "# cases run: [titles $run]; not run: [titles [dict keys $skipped]]" \
        "# arrival from the clock port's 50% crossing of the edge in column from; error = |sta -\
            spice| / spice; slews and load for reading, not gated"]
    dict for {name case} $cases {
        set title [dict get $case title]
        lappend out ""
        if {[dict exists $skipped $name]} {
            lappend out "case $title: not run, [dict get $skipped $name]"
            continue
        }
        if {![dict exists $report cases $name]} continue
        set r [dict get $report cases $name]
        set clock [dict get $case clock]
        set chain [join [lmap {i c x} [dict get $case instances] {string cat $i " " ($c)}] { -> }]
        set lds [join [lmap {n c} [dict get $case loads] {string cat $n " " [format %g [expr {$c * 1e12}]] " pF"}] {, }]
        lappend out "case $title: $chain" \
            "# ties [join [lmap {p l} [dict get $case ties] {string cat $p = $l}] {, }] (set_case_analysis, DC)" \
            "# clock [dict get $clock port] input transition [format %g [expr {[dict get $clock transition] * 1e9}]] ns\
                (ramp of transition/(upper-lower) in ngspice); extra loads $lds" \
            "# OpenSTA log: [dict get $r sta_log]" \
            "# ngspice deck: [dict get $r deck] (log [dict get $r log], cache key [dict get $r cache_key])"
        foreach w [dict get $r warnings] {
            lappend out "# OpenSTA warning: $w"
        }
        lappend out [format "%-8s %-5s %-5s %10s %10s %9s %12s %14s %9s" stage edge from sta_ns spice_ns \
            error_pct sta_slew_ns spice_slew_ns load_pf]
        dict for {key it} [dict get $r items] {
            lassign $key stage edge
            set cap [expr {[dict get $it cap] eq "" ? "-" : [format %.6f [expr {[dict get $it cap] * 1e12}]]}]
            lappend out [format "%-8s %-5s %-5s %10s %10s %9.2f %12s %14s %9s" $stage $edge \
                [dict get $it clock] [ns [dict get $it sta]] [ns [dict get $it spice]] \
                [expr {100 * [dict get $it error]}] [ns [dict get $it sta_slew]] \
                [ns [dict get $it spice_slew]] $cap]
        }
        lassign [dict get $r worst] stage edge
        lappend out [format "worst %s %s %.2f%% (limit %g%%): %s" $stage $edge \
            [expr {100 * [dict get $r error]}] [expr {100 * [dict get $report limit]}] \
            [expr {[dict get $r pass] ? "pass" : "FAIL"}]]
    }
    lappend out "" "paths gate: [expr {[dict get $report pass] ? "pass" : "FAIL"}]\
        ([llength $run] case(s) run, [dict size $skipped] not run)"
    return [join $out \n]\n
}

proc ::bicorner::paths::titles {names} {
    if {![llength $names]} { return none }
    return [join [lmap n $names {dict get [case $n] title}] {, }]
}

proc ::bicorner::paths::step_gate_paths {spec env} {
    set b [steps::build_dir $spec]
    set out [file join $b gates paths $env]
    paths::run $spec [file join $b lib $env.lib] $out
    return [split [string trimright [util::read_file [file join $out report.txt]] \n] \n]
}
