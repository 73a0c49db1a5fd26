# paths.tcl: the paths gate (architecture section 8). A chain of the library's own cells, a
# launching sky130_fd_sc_hd__dfrtp_2, two sky130_fd_sc_hd__dlxtn_1 held transparent and a
# capturing dfrtp_2, is timed by OpenSTA on the written Liberty and simulated in ngspice on the
# kit's cell netlists. The arrival of each edge at each stage output and at the capturing D pin,
# from the CLK 50% crossing, must lie within 10% of ngspice's.

namespace eval ::bicorner::paths {
    namespace path ::bicorner
    # The gate's limit on |sta - spice| / spice (architecture section 8: "arrival within 10%").
    variable limit 0.10
    # A relative error at the limit to within this fraction of it passes (floating point).
    variable epsilon 1e-9
    # The chain: INSTANCE CELL {PIN NET ...}. It does not invert: dfrtp_2 Q follows D and
    # dlxtn_1 D->Q is positive_unate, so a rising D of ff1 arrives as a rise at every stage.
    variable instances {
        ff1  sky130_fd_sc_hd__dfrtp_2 {CLK clk D d RESET_B rst_n Q n1}
        lat1 sky130_fd_sc_hd__dlxtn_1 {D n1 GATE_N gn Q n2}
        lat2 sky130_fd_sc_hd__dlxtn_1 {D n2 GATE_N gn Q n3}
        ff2  sky130_fd_sc_hd__dfrtp_2 {CLK clk D n3 RESET_B rst_n Q q}
    }
    variable module paths_chain
    variable inputs {clk d rst_n gn}
    variable outputs {q}
    # Constant ports: set_case_analysis in OpenSTA, a DC source in ngspice. RESET_B high keeps
    # the flops out of reset; GATE_N low holds the latches transparent.
    variable ties {rst_n 1 gn 0}
    # Compared pins in path order, each with its net; ff2/D shares net n3 with lat2/Q.
    variable stages {ff1/Q n1 lat1/Q n2 lat2/Q n3 ff2/D n3}
    variable edges {rise fall}
    variable launch ff1/CLK
    variable startpoint ff1
    variable endpoint ff2
    # Extra loads (F): set_load in OpenSTA, a capacitor in ngspice; both lie between index_2
    # points of the kit's delay grid, as do the pin loads alone.
    variable loads {n1 4e-15 n3 15e-15}
    # The clock port, its input transition and its period (s).
    variable clock {port clk transition 0.1e-9 period 10e-9}
    # ngspice timeline (s): 50% times of the edges of each PWL port from level 0. CLK rises at
    # 1 ns (the flops take D = 0), 5 ns (D = 1 launched) and 9 ns (D = 0 launched); each edge
    # of the gate is measured after its td, which lies inside the CLK low phase before the
    # launching rise.
    variable timeline {
        waves {clk {1e-9 3e-9 5e-9 7e-9 9e-9} d {2.5e-9 6.5e-9}}
        td {rise 4e-9 fall 8e-9}
        tstep 50e-12
        tstop 12e-9
    }
    # ngspice options of the session (as the delay tables' sessions: tcl/cellsim.tcl).
    variable options "trtol=1 reltol=1e-5"
    # Digits of OpenSTA's report_checks.
    variable digits 6
}

# ---------------------------------------------------------------------------------------------
# Comparison

# Returns a dict {items {KEY {sta S spice S error E}} worst KEY error E pass 0|1 limit LIMIT}
# comparing the arrivals STA and SPICE (dicts {KEY seconds}, KEY "STAGE EDGE"): error is
# |sta - spice| / spice, worst the first item of greatest error, pass 1 when it is at most LIMIT.
proc ::bicorner::paths::compare {sta spice limit} {
    variable epsilon
    if {![string is double -strict $limit] || $limit < 0} {
        error "paths::compare: limit \"$limit\" is not a number >= 0"
    }
    if {[catch {dict size $sta}] || [catch {dict size $spice}]} {
        error "paths::compare: the STA and SPICE arrivals must be dicts {STAGE_EDGE seconds}"
    }
    if {![dict size $spice]} {
        error "paths::compare: no ngspice arrival to compare"
    }
    dict for {key v} $sta {
        if {![dict exists $spice $key]} {
            error "paths::compare: no ngspice arrival for $key (OpenSTA gives $v)"
        }
    }
    set items {}
    set worst ""
    set werr -1.0
    dict for {key s} $spice {
        if {![dict exists $sta $key]} {
            error "paths::compare: no STA arrival for $key"
        }
        set t [dict get $sta $key]
        if {![string is double -strict $t]} {
            error "paths::compare: STA arrival of $key is not a number: \"$t\""
        }
        if {![string is double -strict $s] || $s <= 0} {
            error "paths::compare: ngspice arrival of $key is not a number > 0: \"$s\""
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

# ---------------------------------------------------------------------------------------------
# The chain as Verilog, SDC and the OpenSTA script

# Returns the structural Verilog text of the chain.
proc ::bicorner::paths::verilog {} {
    variable instances
    variable module
    variable inputs
    variable outputs
    set ports [concat $inputs $outputs]
    set wires {}
    foreach {inst cell conn} $instances {
        foreach {pin net} $conn {
            if {$net ni $ports && $net ni $wires} { lappend wires $net }
        }
    }
    set out [list "// $module: the paths gate's chain (tcl/paths.tcl)" \
        "module $module ([join $ports {, }]);" \
        "  input [join $inputs {, }];" "  output [join $outputs {, }];" \
        "  wire [join $wires {, }];"]
    foreach {inst cell conn} $instances {
        set pins [lmap {pin net} $conn {string cat .$pin ($net)}]
        lappend out "  $cell $inst ([join $pins {, }]);"
    }
    lappend out endmodule
    return [join $out \n]\n
}

# Returns the SDC text of the chain under Liberty header HEADER (its time and cap units).
proc ::bicorner::paths::sdc {header} {
    variable clock
    variable ties
    variable loads
    set ts [dict get $header time_scale]
    set cs [dict get $header cap_scale]
    set p [dict get $clock port]
    set out [list "# paths gate: clock, constants and loads of the chain (tcl/paths.tcl);\
            times in [dict get $header time_unit], capacitances in units of\
            [dict get $header capacitive_load_unit]" \
        "create_clock -name $p -period [unit [dict get $clock period] $ts] \[get_ports $p\]" \
        "set_propagated_clock \[get_clocks $p\]" \
        "set_input_transition [unit [dict get $clock transition] $ts] \[get_ports $p\]"]
    foreach {port level} $ties {
        lappend out "set_case_analysis $level \[get_ports $port\]"
    }
    foreach {net c} $loads {
        lappend out "set_load [unit $c $cs] \[get_nets $net\]"
    }
    return [join $out \n]\n
}

# Returns VALUE (s or F) in library units of SCALE, as a plain decimal.
proc ::bicorner::paths::unit {value scale} {
    return [format %.10g [expr {$value / $scale}]]
}

# Returns the OpenSTA script that reads LIBPATH, VERILOG and SDC and reports the worst rising
# and falling path to the capturing D pin, each after a `BC report=EDGE` line, then `BC end`.
proc ::bicorner::paths::sta_script {libpath verilog sdc} {
    variable module
    variable endpoint
    variable digits
    set out [list "# paths gate: OpenSTA script (tcl/paths.tcl)" \
        [list read_liberty $libpath] [list read_verilog $verilog] "link_design $module" \
        [list read_sdc $sdc]]
    foreach edge {rise fall} {
        lappend out "puts \"BC report=$edge\"" \
            "report_checks -path_delay max -${edge}_to \[get_pins $endpoint/D\] -format full\
                -fields {slew cap input_pins} -digits $digits"
    }
    lappend out "puts \"BC end\""
    return [join $out \n]\n
}

# Returns the version line of `sta -version`.
proc ::bicorner::paths::sta_version {} {
    if {[auto_execok sta] eq ""} {
        error "paths: OpenSTA (sta) not found on PATH"
    }
    if {[catch {exec sta -version 2>@1} out]} {
        error "paths: `sta -version` failed: $out"
    }
    return [string trim $out]
}

# Returns the text of the log that OpenSTA writes running SCRIPT (a file in DIR) in DIR, as LOG.
proc ::bicorner::paths::run_sta {dir script log} {
    if {[auto_execok sta] eq ""} {
        error "paths: OpenSTA (sta) not found on PATH (script $script)"
    }
    set sh {cd "$1" && exec sta -no_init -no_splash -exit "$2" >"$3" 2>&1}
    if {[catch {exec /bin/sh -c $sh sh $dir $script $log} err opts]} {
        set code [dict get $opts -errorcode]
        set why [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exited with status [lindex $code 2]" : "did not run: $err"}]
        error "paths: OpenSTA $why (script [file join $dir $script], log [file join $dir $log])"
    }
    return [sim::slurp [file join $dir $log]]
}

# ---------------------------------------------------------------------------------------------
# OpenSTA report parsing

# Returns {NAME END ...} of the column header line LINE of report_checks: each of Cap, Slew,
# Delay, Time with the index of its last character; Description with the index of its first.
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

# Returns a dict {cap C slew S delay D time T desc TEXT} of one row LINE of a path table under
# the column ends COLS (from columns); a number that ends under no column, or a row without a
# time or description, gives {}.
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

# Returns the pin-line parts {EDGE PIN CELL} of a row description DESC ("^ ff1/Q (cell)"),
# EDGE rise or fall, or {} when DESC is no pin line.
proc ::bicorner::paths::pin_desc {desc} {
    if {![regexp {^([\^v]) (\S+) \(([^()\s]+)\)$} $desc -> mark pin cell]} { return {} }
    return [list [expr {$mark eq "^" ? "rise" : "fall"}] $pin $cell]
}

# Returns 1 when the row description DESC is one report_checks prints beside a path's pins.
proc ::bicorner::paths::known_desc {desc} {
    foreach re {
        {^clock \S+ \((rise|fall) edge\)$}
        {^clock network delay \((propagated|ideal)\)$}
        {^clock reconvergence pessimism$}
        {^library (setup|hold) time$}
        {^data (arrival|required) time$}
        {^slack \((MET|VIOLATED)\)$}
    } {
        if {[regexp $re $desc]} { return 1 }
    }
    return 0
}

# Returns a dict {rise REPORT fall REPORT warnings {LINE ...}} of the reports in the OpenSTA log
# TEXT (read from LOG), one per `BC report=EDGE` line: REPORT {start INST end INST line N rows
# {ROW ...}}, ROW a dict {pin edge cap slew delay time line} of each pin of the data arrival
# part. Every line must parse: a report without its path or slack, a line no pattern takes,
# an Error line or a missing `BC end` fails naming LOG and the line.
proc ::bicorner::paths::parse_sta {text log} {
    set p [dict create state outside edge "" cols {} reports {} warnings {} ended 0]
    set n 0
    foreach line [split $text \n] {
        incr n
        set p [sta_line $p $line "$log line $n" $n]
    }
    if {![dict get $p ended]} {
        error "paths: OpenSTA log $log has no `BC end` line: the script did not finish"
    }
    set reports [dict get $p reports]
    foreach e {rise fall} {
        if {![dict exists $reports $e]} {
            error "paths: OpenSTA log $log has no report $e (no `BC report=$e` line)"
        }
        foreach key {start end} {
            if {[dict get $reports $e $key] eq ""} {
                error "paths: OpenSTA report $e ($log line [dict get $reports $e line]) has no\
                    [expr {$key eq "start" ? "Startpoint" : "Endpoint"}]"
            }
        }
    }
    dict set reports warnings [dict get $p warnings]
    return $reports
}

# Returns the parser state P after line LINE (number N, named WHERE in errors) of the log.
proc ::bicorner::paths::sta_line {p line where n} {
    set t [string trim $line]
    if {[dict get $p ended] && $t ne ""} {
        error "paths: OpenSTA log $where follows `BC end`: \"$t\""
    }
    if {[regexp {^BC report=(rise|fall)$} $t -> e] || $t eq "BC end"} {
        set edge [dict get $p edge]
        if {$edge ne "" && [dict get $p state] ne "done"} {
            error "paths: OpenSTA report $edge ends at $where before its slack line"
        }
        if {$t eq "BC end"} {
            dict set p ended 1
        } elseif {[dict exists $p reports $e]} {
            error "paths: OpenSTA log $where: report $e given twice"
        } else {
            dict set p edge $e
            dict set p state head
            dict set p reports $e [dict create start "" end "" line $n rows {}]
        }
        return $p
    }
    if {$t eq ""} { return $p }
    if {[regexp {^Warning:} $t]} {
        dict lappend p warnings "$where: $t"
        return $p
    }
    if {[regexp {^Error} $t]} {
        error "paths: OpenSTA error at $where: $t"
    }
    switch -- [dict get $p state] {
        outside - done {
            error "paths: OpenSTA log $where is not part of a report: \"$t\""
        }
        head { return [head_line $p $line $where] }
        rule {
            if {![regexp {^-+$} $t]} {
                error "paths: OpenSTA log $where: no rule under the column header: \"$t\""
            }
            dict set p state arrival
            return $p
        }
        default { return [table_line $p $line $where $n] }
    }
}

# Returns the parser state P after the report header line LINE (WHERE in errors).
proc ::bicorner::paths::head_line {p line where} {
    set t [string trim $line]
    set edge [dict get $p edge]
    if {$t eq "No paths found."} {
        error "paths: OpenSTA report $edge finds no path ($where)"
    }
    if {[regexp {^(Startpoint|Endpoint): (\S+) \(.*\)$} $t -> what inst]} {
        dict set p reports $edge [expr {$what eq "Startpoint" ? "start" : "end"}] $inst
        return $p
    }
    if {[regexp {^Path (Group|Type): \S+$} $t]} { return $p }
    set cols [columns $line]
    if {![llength $cols]} {
        error "paths: OpenSTA log $where is not a report header line: \"$t\""
    }
    dict set p cols $cols
    dict set p state rule
    return $p
}

# Returns the parser state P after the path table line LINE (number N, WHERE in errors): a pin
# row of the data arrival part is kept; the data arrival time and the slack move the state on.
proc ::bicorner::paths::table_line {p line where n} {
    set t [string trim $line]
    if {[regexp {^-+$} $t]} { return $p }
    set r [row $line [dict get $p cols]]
    if {![dict size $r]} {
        error "paths: OpenSTA log $where is not a path row: \"$t\""
    }
    set desc [dict get $r desc]
    set state [dict get $p state]
    set pd [pin_desc $desc]
    if {[llength $pd]} {
        if {$state eq "arrival"} {
            set edge [dict get $p edge]
            set rows [dict get $p reports $edge rows]
            lappend rows [dict create pin [lindex $pd 1] edge [lindex $pd 0] cap [dict get $r cap] \
                slew [dict get $r slew] delay [dict get $r delay] time [dict get $r time] line $n]
            dict set p reports $edge rows $rows
        }
        return $p
    }
    if {![known_desc $desc]} {
        error "paths: OpenSTA log $where: unknown path row \"$desc\""
    }
    if {$desc eq "data arrival time" && $state eq "arrival"} {
        dict set p state required
    } elseif {[string match "slack *" $desc]} {
        if {$state ne "required"} {
            error "paths: OpenSTA log $where: slack before the data arrival time"
        }
        dict set p state done
    }
    return $p
}

# Returns a dict {"STAGE EDGE" ROW} of every stage and edge from the parsed reports REPORTS
# (parse_sta), after checking the path's start and end instances and the launching clock pin
# (time 0, slew TRANSITION in library units); a stage or edge absent from the reports fails.
proc ::bicorner::paths::sta_rows {reports log transition} {
    variable stages
    variable edges
    variable launch
    variable startpoint
    variable endpoint
    variable digits
    set tol [expr {pow(10, -$digits)}]
    set found {}
    foreach e {rise fall} {
        set rep [dict get $reports $e]
        if {[dict get $rep start] ne $startpoint || [dict get $rep end] ne $endpoint} {
            error "paths: OpenSTA report $e ($log line [dict get $rep line]) runs from\
                [dict get $rep start] to [dict get $rep end], not from $startpoint to $endpoint"
        }
        set clk {}
        foreach r [dict get $rep rows] {
            set pin [dict get $r pin]
            if {$pin eq $launch} {
                set clk $r
                continue
            }
            set key [list $pin [dict get $r edge]]
            if {[dict exists $found $key]} {
                set old [dict get $found $key]
                if {abs([dict get $old time] - [dict get $r time]) > $tol} {
                    error "paths: OpenSTA gives $key two arrivals: [dict get $old time] ($log line\
                        [dict get $old line]) and [dict get $r time] ($log line [dict get $r line])"
                }
                continue
            }
            dict set found $key $r
        }
        if {![dict size $clk]} {
            error "paths: OpenSTA report $e ($log line [dict get $rep line]) has no row for $launch"
        }
        if {[dict get $clk edge] ne "rise" || abs([dict get $clk time]) > $tol
                || [dict get $clk slew] eq "" || abs([dict get $clk slew] - $transition) > $tol} {
            error "paths: OpenSTA report $e ($log line [dict get $clk line]): $launch is not a rise\
                at time 0 with slew $transition (the clock's input transition)"
        }
    }
    set out {}
    foreach {stage net} $stages {
        foreach e $edges {
            if {![dict exists $found [list $stage $e]]} {
                error "paths: OpenSTA reports give no $e arrival at $stage ($log)"
            }
            dict set out [list $stage $e] [dict get $found [list $stage $e]]
        }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Library figures the check needs

# Returns the pin group PIN of cell CELL in the Liberty tree TREE read from LIBPATH.
proc ::bicorner::paths::lib_pin {tree libpath cell pin} {
    set c [liberty::find $tree cell $cell]
    if {[llength $c] != 1} {
        error "paths: $libpath holds [llength $c] cell group(s) $cell, not one"
    }
    set p [liberty::find [lindex $c 0] pin $pin]
    if {[llength $p] != 1} {
        error "paths: $libpath: cell $cell holds [llength $p] pin group(s) $pin, not one"
    }
    return [lindex $p 0]
}

# Returns the capacitance of input pin PIN of CELL for EDGE in TREE (rise_capacitance or
# fall_capacitance, else capacitance), in library units.
proc ::bicorner::paths::pin_cap {tree libpath cell pin edge} {
    set p [lib_pin $tree $libpath $cell $pin]
    set c [liberty::attr $p ${edge}_capacitance [liberty::attr $p capacitance ""]]
    if {![string is double -strict $c]} {
        error "paths: $libpath: cell $cell pin $pin has no number for ${edge}_capacitance or capacitance"
    }
    return $c
}

# Returns the direction of pin PIN of CELL in TREE.
proc ::bicorner::paths::pin_dir {tree libpath cell pin} {
    return [liberty::attr [lib_pin $tree $libpath $cell $pin] direction]
}

# Returns the load (library cap units) that net NET carries for an EDGE: the input pins on it
# by the Liberty tree TREE, plus its set_load.
proc ::bicorner::paths::net_load {tree libpath header net edge} {
    variable instances
    variable loads
    set c 0.0
    if {[dict exists $loads $net]} {
        set c [expr {[dict get $loads $net] / [dict get $header cap_scale]}]
    }
    foreach {inst cell conn} $instances {
        foreach {pin n} $conn {
            if {$n eq $net && [pin_dir $tree $libpath $cell $pin] eq "input"} {
                set c [expr {$c + [pin_cap $tree $libpath $cell $pin $edge]}]
            }
        }
    }
    return $c
}

# Returns nothing; checks that the load OpenSTA reports at each driving stage of ROWS
# (sta_rows) is the pin caps plus set_load of its net, so that no wire load adds to it.
proc ::bicorner::paths::check_loads {rows tree libpath header log} {
    variable stages
    variable digits
    set tol [expr {pow(10, -$digits)}]
    foreach {stage net} $stages {
        lassign [split $stage /] inst pin
        set cell [inst_cell $inst]
        if {[pin_dir $tree $libpath $cell $pin] ne "output"} continue
        dict for {key r} $rows {
            if {[lindex $key 0] ne $stage} continue
            set e [lindex $key 1]
            set want [net_load $tree $libpath $header $net $e]
            if {[dict get $r cap] eq "" || abs([dict get $r cap] - $want) > $tol} {
                error "paths: OpenSTA load at $stage $e is \"[dict get $r cap]\" ($log line\
                    [dict get $r line]), not the pin caps plus set_load of $net,\
                    [format %.6f $want]: a wire load adds capacitance"
            }
        }
    }
}

# Returns the cell of instance INST of the chain.
proc ::bicorner::paths::inst_cell {inst} {
    variable instances
    foreach {i cell conn} $instances {
        if {$i eq $inst} { return $cell }
    }
    error "paths: the chain has no instance $inst"
}

# Returns 1 when the Liberty tree TREE has a default_wire_load or a wire_load group.
proc ::bicorner::paths::has_wire_load {tree} {
    return [expr {[liberty::attr $tree default_wire_load ""] ne ""
        || [llength [liberty::find $tree wire_load]] > 0}]
}

# ---------------------------------------------------------------------------------------------
# The ngspice session

# Returns the arc id of a stage and edge in the session's BC lines.
proc ::bicorner::paths::arc_id {stage edge} {
    return path.$stage.$edge
}

# Returns the deck text of the chain for the kit at KITROOT, its netlist NETLIST and the Liberty
# HEADER (supply, temperature, thresholds, slew derate).
proc ::bicorner::paths::deck_text {kitroot netlist header} {
    variable instances
    variable ties
    variable loads
    variable clock
    variable timeline
    variable options
    set oc [dict get $header default_operating_conditions]
    set vdd [expr {double([dict get $header operating_conditions $oc voltage])}]
    set temp [expr {double([dict get $header operating_conditions $oc temperature])}]
    set sources {}
    foreach {port level} $ties {
        lappend sources "V$port $port 0 dc [format %g [expr {$level * $vdd}]]"
    }
    set ctx [dict create vdd $vdd header $header]
    set tr [dict get $clock transition]
    dict for {port t50s} [dict get $timeline waves] {
        set pts [bench::edges_pwl $ctx 0 [lmap t $t50s {list $t $tr}]]
        lappend sources "V$port $port 0 pwl([deck::pwl $pts])"
    }
    set caps {}
    dict for {net c} $loads {
        lappend caps "cload_$net $net 0 [format %.6g $c]"
    }
    set map [dict create \
        TITLE "chain [join [lmap {i c x} $instances {set i}] { -> }], CLK transition [format %g [expr {$tr * 1e9}]] ns" \
        MODELS [string trimright [deck::model_header $kitroot {}] \n] \
        NETLIST $netlist TEMP [format %g $temp] OPTIONS $options VDD [format %g $vdd] \
        INSTANCES [join [instance_lines $netlist] \n] SOURCES [join $sources \n] \
        LOADS [join $caps \n] \
        TSTEP [format %g [dict get $timeline tstep]] TSTOP [format %g [dict get $timeline tstop]] \
        MEASURES [join [measures $ctx] \n]]
    return [deck::fill [deck::template path] $map path.sp]
}

# Returns the instance lines of the chain, each cell's ports in the order of its subcircuit in
# the SPICE file NETLIST, supplies on the nets of their own names.
proc ::bicorner::paths::instance_lines {netlist} {
    variable instances
    set text [sim::slurp $netlist]
    set lines {}
    foreach {inst cell conn} $instances {
        set nets {}
        foreach p [dict get [kit::subckt_text $netlist $text $cell] ports] {
            if {[dict exists $conn $p]} {
                lappend nets [dict get $conn $p]
            } elseif {$p in {VPWR VGND VPB VNB}} {
                lappend nets $p
            } else {
                error "paths: port $p of $cell ($netlist) is not connected in the chain"
            }
        }
        lappend lines "X$inst [join $nets { }] $cell"
    }
    return $lines
}

# Returns the control lines that measure, for each stage and edge, the delay from the CLK rise
# after the edge's td to the stage's net crossing its output threshold, and its transition,
# and print `BC arc=path.STAGE.EDGE status=measured value=S slew=S` (-1: no crossing). CTX is
# {vdd V header HEADER}.
proc ::bicorner::paths::measures {ctx} {
    variable clock
    variable timeline
    variable stages
    variable edges
    set header [dict get $ctx header]
    set vdd [dict get $ctx vdd]
    set cport [dict get $clock port]
    set vin [format %.6g [bench::vth $ctx input_threshold_pct rise]]
    set derate [dict get $header slew_derate_from_library]
    set meas {}
    set n 0
    foreach {stage net} $stages {
        foreach e $edges {
            incr n
            set td [format %.6e [dict get $timeline td $e]]
            set vo [format %.6g [bench::vth $ctx output_threshold_pct $e]]
            set lo [format %.6g [expr {[dict get $header slew_lower_threshold_pct_$e] / 100.0 * $vdd}]]
            set hi [format %.6g [expr {[dict get $header slew_upper_threshold_pct_$e] / 100.0 * $vdd}]]
            lappend meas "* [arc_id $stage $e]: CLK rise at $vin V to $net ($stage) $e at $vo V" \
                "let bc_d$n = -1" "let bc_a$n = -1" "let bc_b$n = -1" \
                "meas tran bc_d$n trig v($cport) val=$vin rise=1 td=$td targ v($net) val=$vo $e=1 td=$td" \
                "meas tran bc_a$n when v($net)=[expr {$e eq "rise" ? $lo : $hi}] $e=1 td=$td" \
                "meas tran bc_b$n when v($net)=[expr {$e eq "rise" ? $hi : $lo}] $e=1 td=$td" \
                "let bc_s$n = (bc_b$n - bc_a$n) / $derate" \
                "if bc_a$n lt 0" "  let bc_s$n = -1" "end" "if bc_b$n lt 0" "  let bc_s$n = -1" "end" \
                "echo \"BC arc=[arc_id $stage $e] status=measured value=\$&bc_d$n slew=\$&bc_s$n\""
        }
    }
    return $meas
}

# Returns a dict {"STAGE EDGE" {value S slew S}} from the session result R of sim::run; an arc
# whose output never crossed its thresholds fails naming the deck and log.
proc ::bicorner::paths::spice_arrivals {r} {
    variable stages
    variable edges
    set by {}
    foreach l [dict get $r lines] {
        if {[dict exists $l arc]} { dict set by [dict get $l arc] $l }
    }
    set where "(deck [dict get $r deck], log [dict get $r log])"
    set out {}
    foreach {stage net} $stages {
        foreach e $edges {
            set id [arc_id $stage $e]
            set l [dict get $by $id]
            set v [expr {[dict exists $l value] ? [dict get $l value] : ""}]
            set s [expr {[dict exists $l slew] ? [dict get $l slew] : ""}]
            if {[dict get $l status] ne "measured" || ![string is double -strict $v] || $v <= 0} {
                error "paths: ngspice arc $id: $net gave no $e arrival after the CLK edge\
                    (status [dict get $l status], value \"$v\") $where"
            }
            if {![string is double -strict $s] || $s <= 0} {
                error "paths: ngspice arc $id: $net gave no $e slew (\"$s\") $where"
            }
            dict set out [list $stage $e] [dict create value $v slew $s]
        }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# The gate

# Returns the OpenSTA side of the gate on the Liberty LIBPATH, run in OUTDIR (chain.v, chain.sdc,
# sta.tcl, sta.log): a dict {tree T header H rows {"STAGE EDGE" ROW} warnings {LINE ...} log
# PATH}, ROW as sta_rows gives it (library units); the load at each driving stage is checked.
proc ::bicorner::paths::sta_side {libpath outdir} {
    variable instances
    variable clock
    if {![file isfile $libpath]} {
        error "paths: library $libpath does not exist"
    }
    set libpath [file normalize $libpath]
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set tree [liberty::read_file $libpath]
    set header [kit::header $tree $libpath]
    foreach {inst cell conn} $instances {
        lib_pin $tree $libpath $cell [lindex $conn 0]
    }
    sim::spit [file join $outdir chain.v] [verilog]
    sim::spit [file join $outdir chain.sdc] [sdc $header]
    sim::spit [file join $outdir sta.tcl] [sta_script $libpath [file join $outdir chain.v] \
        [file join $outdir chain.sdc]]
    set log [file join $outdir sta.log]
    set reports [parse_sta [run_sta $outdir sta.tcl sta.log] $log]
    set tr [expr {[dict get $clock transition] / [dict get $header time_scale]}]
    set rows [sta_rows $reports $log $tr]
    check_loads $rows $tree $libpath $header $log
    return [dict create tree $tree header $header rows $rows warnings [dict get $reports warnings] \
        log $log]
}

# Returns the report dict of the paths gate for spec dict SPEC on the written Liberty LIBPATH,
# writing its files into OUTDIR (chain.v, chain.sdc, sta.tcl, sta.log, spice/, report.txt):
# {library items worst error pass limit sta_version ngspice sta_log deck log cache_key
# wire_load warnings report}, items {"STAGE EDGE" {sta S spice S error E sta_slew S
# spice_slew S cap F}} in seconds and farads. Raises an error naming the worst item when it
# misses the limit.
proc ::bicorner::paths::run {spec libpath outdir} {
    variable limit
    variable stages
    variable edges
    if {[dict exists $spec netlist] && [dict get $spec netlist] ne "plain"} {
        error "paths: the gate simulates the kit's plain netlists; [dict get $spec file] names\
            netlist [dict get $spec netlist]"
    }
    set lib [dict get $spec library]
    set netlist [file join [dict get $spec kit_root] libs.ref $lib spice $lib.spice]
    if {![file isfile $netlist]} {
        error "paths: kit netlist $netlist does not exist"
    }
    set libpath [file normalize $libpath]
    set outdir [file normalize $outdir]
    set st [sta_side $libpath $outdir]
    set header [dict get $st header]
    set rows [dict get $st rows]
    set ts [dict get $header time_scale]

    set ids {}
    foreach {stage net} $stages { foreach e $edges { lappend ids [arc_id $stage $e] } }
    set deck [deck_text [dict get $spec kit_root] $netlist $header]
    set r [sim::run $deck [file join $outdir spice] -arcs $ids \
        -cache [file join $::bicorner::root build cache]]
    set spice [spice_arrivals $r]

    set sta {}
    set sv {}
    dict for {key row} $rows { dict set sta $key [expr {[dict get $row time] * $ts}] }
    dict for {key m} $spice { dict set sv $key [dict get $m value] }
    set c [compare $sta $sv $limit]
    set items {}
    dict for {key it} [dict get $c items] {
        set row [dict get $rows $key]
        dict set it sta_slew [expr {[dict get $row slew] * $ts}]
        dict set it spice_slew [dict get $spice $key slew]
        dict set it cap [expr {[dict get $row cap] eq "" ? "" : [dict get $row cap] * [dict get $header cap_scale]}]
        dict set items $key $it
    }
    set wl [expr {[has_wire_load [dict get $st tree]] ? "has a wire_load group or default_wire_load"
        : "has no wire_load group and no default_wire_load"}]
    set report [dict create library $libpath items $items worst [dict get $c worst] \
        error [dict get $c error] pass [dict get $c pass] limit $limit sta_version [sta_version] \
        ngspice [string trimleft [sim::version] "* "] sta_log [dict get $st log] \
        deck [dict get $r deck] log [dict get $r log] cache_key [dict get $r key] \
        wire_load "the library $wl; each load OpenSTA reports equals the pin caps plus set_load" \
        warnings [dict get $st warnings] report [file join $outdir report.txt]]
    sim::spit [file join $outdir report.txt] [report_text $report]
    if {![dict get $c pass]} {
        set w [dict get $items [dict get $c worst]]
        error "paths: gate missed at [dict get $c worst]: OpenSTA [ns [dict get $w sta]] ns,\
            ngspice [ns [dict get $w spice]] ns, error [format %.2f [expr {100 * [dict get $c error]}]]%\
            > [format %g [expr {100 * $limit}]]% (report [file join $outdir report.txt])"
    }
    return $report
}

# Returns seconds S as ns with 4 decimals.
proc ::bicorner::paths::ns {s} {
    return [format %.4f [expr {$s * 1e9}]]
}

# Returns the text of report.txt from the report dict REPORT of run.
proc ::bicorner::paths::report_text {report} {
    variable clock
    variable loads
    variable ties
    variable instances
    set chain [join [lmap {i c x} $instances {string cat $i " " ($c)}] { -> }]
    set lds [join [lmap {n c} $loads {string cat $n " " [format %g [expr {$c * 1e12}]] " pF"}] {, }]
    set out [list "# paths gate (architecture section 8): OpenSTA against ngspice on one chain" \
        "# chain: $chain; ties [join [lmap {p l} $ties {string cat $p = $l}] {, }] (set_case_analysis, DC)" \
        "# CLK input transition [format %g [expr {[dict get $clock transition] * 1e9}]] ns (ramp of\
            transition/(upper-lower) in ngspice); extra loads $lds" \
        "# library: [dict get $report library]" \
        "# OpenSTA [dict get $report sta_version]: [dict get $report sta_log]" \
        "# [dict get $report ngspice]: [dict get $report deck] (log [dict get $report log],\
            cache key [dict get $report cache_key])" \
        "# wire load: [dict get $report wire_load]"]
    foreach w [dict get $report warnings] {
        lappend out "# OpenSTA warning: $w"
    }
    lappend out "# arrival from the CLK 50% crossing; error = |sta - spice| / spice; slews and load\
        for reading, not gated" \
        [format "%-8s %-5s %10s %10s %9s %12s %14s %9s" stage edge sta_ns spice_ns error_pct \
            sta_slew_ns spice_slew_ns load_pf]
    dict for {key it} [dict get $report items] {
        lassign $key stage edge
        set cap [expr {[dict get $it cap] eq "" ? "-" : [format %.6f [expr {[dict get $it cap] * 1e12}]]}]
        lappend out [format "%-8s %-5s %10s %10s %9.2f %12s %14s %9s" $stage $edge \
            [ns [dict get $it sta]] [ns [dict get $it spice]] [expr {100 * [dict get $it error]}] \
            [ns [dict get $it sta_slew]] [ns [dict get $it spice_slew]] $cap]
    }
    lassign [dict get $report worst] stage edge
    lappend out [format "worst %s %s %.2f%% (limit %g%%): %s" $stage $edge \
        [expr {100 * [dict get $report error]}] [expr {100 * [dict get $report limit]}] \
        [expr {[dict get $report pass] ? "pass" : "FAIL"}]]
    return [join $out \n]\n
}
