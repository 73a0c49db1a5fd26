# The mapping gate. Yosys synthesises each design of tests/cases whose expected cells the spec
# holds. Flip-flops and latches are mapped with `dfflibmap -liberty` on the written library, an
# enable bank with `clockgate -liberty` where the design asks for it, and the rest with
# `abc -liberty` on the kit's Liberty. A survey of the written library alone tells which of its
# cells Yosys can use at all.

namespace eval ::bicorner::mapping {
    namespace path ::bicorner
    # Yosys's generic sequential cell types, gate level ($_DFF_PN0_, $_DLATCH_P_, ...) and word
    # level ($adff, $dlatch, ..., and memories)
    variable generic_seq_re {^\$_(DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR|FF)_|^\$(dff|dffe|adff|adffe|sdff|sdffe|sdffce|aldff|aldffe|dffsr|dffsre|dlatch|adlatch|dlatchsr|sr|ff|mem|mem_v2|memrd|memrd_v2|memwr|memwr_v2|meminit|meminit_v2)$}
    # groups that make a Liberty cell sequential
    variable seq_groups {ff latch ff_bank latch_bank statetable}
    # rows of a stat section before its cell list, in Yosys's words
    variable stat_rows {wires {wire bits} {public wires} {public wire bits} ports {port bits}
        memories {memory bits} processes cells submodules}
    # the gate's designs (tests/cases/NAME.v), the written cells Yosys is expected to use in each,
    # and the -min_net_size of its clockgate pass (0 for none)
    variable designs {
        mapping_small {
            expect {sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtn_1}
            clockgate 0
        }
        mapping_release {
            expect {sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__edfxtp_1
                sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dlclkp_4}
            clockgate 4
        }
    }
}

proc ::bicorner::mapping::generic_seq {name} {
    variable generic_seq_re
    return [regexp $generic_seq_re $name]
}

# dict CELL COUNT of the one module section, in stat's order; the text may carry the area column
# of `stat -liberty`. Every line must parse and the cell rows must add up to the cells row.
proc ::bicorner::mapping::parse_stat {text {name <string>}} {
    variable stat_rows
    set module ""
    set state before
    set total -1
    set cells [dict create]
    set sum 0
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq ""} {
            if {$state eq "list"} {
                set state after
            }
            continue
        }
        if {[regexp {^=== (.+) ===$} $t -> m]} {
            if {$module ne ""} {
                error "$name:$n: a second stat section \"$m\" after \"$module\";\
                    the gate maps one flat module"
            }
            set module $m
            set state head
            continue
        }
        if {[regexp {^[0-9]+(\.[0-9]+)*\. Printing statistics\.$} $t]} {
            if {$module ne ""} {
                error "$name:$n: a second stat output after module \"$module\""
            }
            continue
        }
        if {$module eq ""} {
            error "$name:$n: unparsed line before the stat section: \"$t\""
        }
        if {$state eq "head" && [regexp {^[+|]} $t]} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $t]
        set area {-|[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
        if {$state eq "head"} {
            if {[regexp "^(\[0-9\]+)\\s+(?:(?:$area)\\s+)?(\\S.*)\$" $t -> count what]
                    && $what in $stat_rows} {
                if {$what eq "cells"} {
                    set total $count
                    set state list
                }
                continue
            }
            error "$name:$n: unparsed line in the head of stat section \"$module\": \"$t\""
        }
        if {$state eq "list"} {
            set ok [expr {[llength $tokens] in {2 3}
                && [regexp {^[0-9]+$} [lindex $tokens 0]]
                && ([llength $tokens] == 2 || [regexp "^(?:$area)\$" [lindex $tokens 1]])}]
            if {!$ok} {
                error "$name:$n: unparsed line in the cell list of \"$module\": \"$t\""
            }
            set cell [lindex $tokens end]
            set count [lindex $tokens 0]
            if {[dict exists $cells $cell]} {
                error "$name:$n: cell $cell listed twice"
            }
            if {$count == 0} {
                error "$name:$n: cell $cell listed with count 0"
            }
            dict set cells $cell $count
            incr sum $count
            continue
        }
        # stat -liberty's notes and area lines
        if {[regexp {^Area for cell type \S+ is unknown!$} $t]
                || [regexp {^Chip area for module '[^']*': [0-9.eE+-]+$} $t]
                || [regexp {^of which used for sequential elements: [0-9.eE+-]+ \([0-9.]+%\)$} $t]} {
            continue
        }
        error "$name:$n: unparsed line after the cell list of \"$module\": \"$t\""
    }
    if {$module eq ""} {
        error "$name: no stat section (no \"=== MODULE ===\" line)"
    }
    if {$total < 0} {
        error "$name: stat section \"$module\" has no cells row (truncated?)"
    }
    if {$sum != $total} {
        error "$name: stat section \"$module\" lists $sum cells in its rows but $total in its\
            cells row (truncated?)"
    }
    return $cells
}

# {N LINE ...}: the lines of a Yosys pass that say something, trimmed, with their numbers
proc ::bicorner::mapping::pass_lines {text} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t ne "" && ![regexp {^<suppressed ~[0-9]+ debug messages>$} $t]} {
            lappend out $n $t
        }
    }
    return $out
}

# {rising ICG falling ICG converted N} of one pass: the ICG cells selected ("" for none) and the
# flip-flops converted. Any line the pass does not print, a Liberty warning among them, is an error.
proc ::bicorner::mapping::parse_clockgate {text {name <string>}} {
    set out [dict create rising "" falling "" converted -1]
    set seen 0
    foreach {n t} [pass_lines $text] {
        if {[regexp {^[0-9]+(\.[0-9]+)*\. Executing CLOCK_GATE pass} $t]} {
            if {$seen} {
                error "$name:$n: a second clockgate pass"
            }
            set seen 1
            continue
        }
        if {!$seen} {
            error "$name:$n: unparsed line before the clockgate pass: \"$t\""
        }
        if {[regexp {^Selected (rising|falling) edge ICG \\?(\S+) from Liberty file$} $t -> edge cell]} {
            if {[dict get $out $edge] ne ""} {
                error "$name:$n: a second $edge edge ICG $cell after [dict get $out $edge]"
            }
            dict set out $edge $cell
            continue
        }
        if {[regexp {^Converted ([0-9]+) FFs\.$} $t -> count]} {
            if {[dict get $out converted] >= 0} {
                error "$name:$n: a second Converted line"
            }
            dict set out converted $count
            continue
        }
        error "$name:$n: unparsed line in the clockgate pass: \"$t\""
    }
    if {!$seen} {
        error "$name: no clockgate pass (no \"Executing CLOCK_GATE pass\" line)"
    }
    if {[dict get $out converted] < 0} {
        error "$name: the clockgate pass has no \"Converted N FFs.\" line (truncated?)"
    }
    return $out
}

# {match {CELL TYPE ...} skip {CELL MESSAGE ...}} of one `debug dfflibmap -info` pass: the cells
# matched to a Yosys cell type, and those skipped with Yosys's own message. The pass ends at its
# dfflegalize command line.
proc ::bicorner::mapping::parse_dfflibmap {text {name <string>}} {
    set match [dict create]
    set skip [dict create]
    set state before
    foreach {n t} [pass_lines $text] {
        if {[regexp {^[0-9]+(\.[0-9]+)*\. Executing DFFLIBMAP pass} $t]} {
            if {$state ne "before"} {
                error "$name:$n: a second dfflibmap pass"
            }
            set state cells
            continue
        }
        if {$state eq "before"} {
            error "$name:$n: unparsed line before the dfflibmap pass: \"$t\""
        }
        if {$state eq "done"} {
            error "$name:$n: unparsed line after the dfflibmap pass: \"$t\""
        }
        if {$state eq "cells" && [regexp {cell '([^']+)'.* - skipping\.$} $t -> cell]} {
            dict set skip $cell $t
            continue
        }
        if {$state eq "cells"
                && [regexp {^cell (\S+) \([^)]*\) is an? [a-z ]+ match for cell type (\$\S+)\.$} $t -> cell type]} {
            dict lappend match $cell $type
            continue
        }
        if {$state eq "cells" && $t eq "final dff/dlatch cell mappings:"} {
            set state final
            continue
        }
        if {$state eq "final" && ([regexp {^unmapped dff/dlatch cell: \$\S+$} $t]
                || [regexp {^\\\S+ _\S+_ \(.*\);$} $t])} {
            continue
        }
        if {$state eq "final" && [string match "dfflegalize command line: *" $t]} {
            set state done
            continue
        }
        error "$name:$n: unparsed line in the dfflibmap pass: \"$t\""
    }
    if {$state eq "before"} {
        error "$name: no dfflibmap pass (no \"Executing DFFLIBMAP pass\" line)"
    }
    if {$state ne "done"} {
        error "$name: the dfflibmap pass has no dfflegalize command line (truncated?)"
    }
    return [dict create match $match skip $skip]
}

# dict CELL 1|0, 1 for a sequential cell (an ff, latch or statetable group, or a
# clock_gating_integrated_cell)
proc ::bicorner::mapping::lib_cells {path} {
    variable seq_groups
    variable lib_cells_seen
    if {![file isfile $path]} {
        error "$path: the Liberty file does not exist"
    }

    # the kit's Liberty takes seconds to parse, and every design reads it again
    file stat $path info
    set key [list [file normalize $path] $info(mtime) $info(size)]
    if {[info exists lib_cells_seen] && [dict exists $lib_cells_seen $key]} {
        return [dict get $lib_cells_seen $key]
    }

    set tree [::bicorner::liberty::read_file $path]
    set out [dict create]
    foreach cell [::bicorner::liberty::find $tree cell] {
        set seq 0
        foreach st [lindex $cell 3] {
            if {([lindex $st 0] eq "group" && [lindex $st 1] in $seq_groups)
                    || ([lindex $st 0] eq "simple" && [lindex $st 1] eq "clock_gating_integrated_cell")} {
                set seq 1
            }
        }
        dict set out [lindex $cell 2 0] $seq
    }
    if {![dict size $out]} {
        error "$path: the Liberty file holds no cell"
    }
    dict set lib_cells_seen $key $out
    return $out
}

proc ::bicorner::mapping::generic_of {counts} {
    set out [dict create]
    dict for {cell count} $counts {
        if {[generic_seq $cell]} {
            dict set out $cell $count
        }
    }
    return $out
}

# SYNTH and COUNTS are the stat dicts after synth and after mapping. Gives {cells COUNTS generic
# NEEDED written NAMES}, NEEDED the generic sequential cells of SYNTH and NAMES the written
# library's cells in COUNTS. Every cell of EXPECT must be used. The clock gates ICGS that
# clockgate placed are left out of the flip-flop and latch count.
proc ::bicorner::mapping::judge {synth counts libcells kitcells libpath kitlib {expect {}} {icgs {}}} {
    set needed [generic_of $synth]
    if {![dict size $needed]} {
        error "the design has no flip-flop or latch after synth ([dict keys $synth]);\
            it tests nothing of $libpath"
    }
    set left [generic_of $counts]
    if {[dict size $left]} {
        set names [lmap {c k} $left {string cat "$c ($k)"}]
        error "generic sequential cell [join $names {, }] remains after dfflibmap:\
            no cell of $libpath implements it"
    }
    set need 0
    dict for {c k} $needed {
        incr need $k
    }
    set written {}
    set seq 0
    dict for {cell count} $counts {
        if {[string index $cell 0] eq "\$"} {
            error "generic cell $cell ($count) remains: abc -liberty $kitlib left it unmapped"
        }
        if {[dict exists $libcells $cell] && [dict get $libcells $cell]} {
            lappend written $cell
            if {$cell ni $icgs} {
                incr seq $count
            }
        } elseif {![dict exists $kitcells $cell]} {
            error "cell $cell ($count) is in neither $libpath nor $kitlib"
        } elseif {[dict get $kitcells $cell]} {
            error "sequential cell $cell ($count) is not a cell of the written library\
                $libpath (it is the kit's, $kitlib)"
        }
    }
    set missing {}
    foreach c $expect {
        if {![dict exists $counts $c]} {
            lappend missing $c
        }
    }
    if {[llength $missing]} {
        error "the mapped design lacks [join $missing {, }], which Yosys is expected to\
            use from $libpath (mapped: [join [lmap c $written {string cat $c=[dict get $counts $c]}] { }])"
    }
    if {$seq != $need} {
        error "the design needs $need flip-flops and latches ([join $needed { }]) but\
            maps to $seq cells of $libpath ([join [lmap c $written {string cat $c=[dict get $counts $c]}] { }])"
    }
    return [dict create cells $counts generic $needed written [lsort $written]]
}

# DESIGN's top module is named as the file. With CLOCKGATE above 0, clockgate runs before
# dfflibmap with that -min_net_size. The last stat reads LIBPATH after KITLIB, so that the areas
# of the cells both name are LIBPATH's.
proc ::bicorner::mapping::script {libpath kitlib design outdir {clockgate 0}} {
    set top [file rootname [file tail $design]]
    foreach path [list $libpath $kitlib $design $outdir] {
        if {[regexp {["\n]} $path]} {
            error "path \"$path\" holds a quote or a newline, which a Yosys script cannot carry"
        }
    }
    set q [lmap p [list $libpath $kitlib $design \
        [file join $outdir stat_synth.txt] [file join $outdir stat.txt] \
        [file join $outdir mapped.v] [file join $outdir clockgate.txt]] {string cat \" $p \"}]
    lassign $q lib kit src synthstat stat netlist gates
    set gating {}
    if {$clockgate > 0} {
        set gating [list "tee -q -o $gates clockgate -liberty $lib -min_net_size $clockgate"]
    }
    return [join [list \
        "read_verilog $src" \
        "synth -flatten -top $top" \
        "tee -q -o $synthstat stat" \
        {*}$gating \
        "dfflibmap -liberty $lib" \
        "abc -liberty $kit" \
        "opt_clean" \
        "tee -q -o $stat stat -liberty $kit -liberty $lib" \
        "write_verilog -noattr $netlist"] \n]\n
}

proc ::bicorner::mapping::error_line {text} {
    foreach line [split $text \n] {
        if {[string first "ERROR:" $line] >= 0} {
            return [string trim $line]
        }
    }
    return ""
}

# Yosys runs with TMPDIR=/tmp and TERM=xterm, since abc can hang with TERM unset or dumb and a
# long TMPDIR.
proc ::bicorner::mapping::yosys {scriptfile log libpath} {
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    if {![catch {exec env TMPDIR=/tmp TERM=xterm yosys -q -l $log -s $scriptfile 2>@1} out]} {
        return
    }
    set line [error_line $out]
    if {$line eq "" && [file isfile $log]} {
        set line [error_line [util::read_file $log]]
    }
    if {$line eq ""} {
        set line [string trim $out]
    }
    if {[regexp {\(type (\$\S+)\) cannot be legalized} $line -> type]} {
        error "no cell of $libpath implements $type: yosys: $line (log $log)"
    }
    error "yosys failed: $line (script $scriptfile, log $log)"
}

# {cells COUNTS generic NEEDED written NAMES clockgate CLOCKGATE} as judge gives it, with
# CLOCKGATE parse_clockgate of the clockgate pass ({} without one). EXPECT and CLOCKGATE are as
# in the designs table.
proc ::bicorner::mapping::run {libpath kitlib design outdir {expect {}} {clockgate 0}} {
    foreach {what path} [list "written library" $libpath "kit library" $kitlib design $design] {
        if {![file isfile $path]} {
            error "$path: the $what does not exist"
        }
    }
    set libpath [file normalize $libpath]
    set kitlib [file normalize $kitlib]
    set design [file normalize $design]
    set outdir [file normalize $outdir]
    file mkdir $outdir
    foreach f {stat_synth.txt stat.txt mapped.v yosys.log clockgate.txt} {
        file delete [file join $outdir $f]
    }
    set scriptfile [file join $outdir mapping.ys]
    util::write_file $scriptfile [script $libpath $kitlib $design $outdir $clockgate]
    yosys $scriptfile [file join $outdir yosys.log] $libpath
    set synthfile [file join $outdir stat_synth.txt]
    set statfile [file join $outdir stat.txt]
    foreach path [list $synthfile $statfile] {
        if {![file isfile $path]} {
            error "yosys exited 0 but wrote no $path"
        }
    }
    set gating {}
    set icgs {}
    if {$clockgate > 0} {
        set gatefile [file join $outdir clockgate.txt]
        if {![file isfile $gatefile]} {
            error "yosys exited 0 but wrote no $gatefile"
        }
        set gating [parse_clockgate [util::read_file $gatefile] $gatefile]
        set icgs [lsearch -all -inline -not [list [dict get $gating rising] [dict get $gating falling]] ""]
    }
    set synth [parse_stat [util::read_file $synthfile] $synthfile]
    set counts [parse_stat [util::read_file $statfile] $statfile]
    set libcells [lib_cells $libpath]
    set kitcells [lib_cells $kitlib]
    set r [judge $synth $counts $libcells $kitcells $libpath $kitlib $expect $icgs]
    dict set r clockgate $gating
    return $r
}

# {dfflibmap DFF clockgate GATE} of one Yosys run on the written library alone, no design read
proc ::bicorner::mapping::survey {libpath outdir} {
    if {![file isfile $libpath]} {
        error "$libpath: the written library does not exist"
    }
    set libpath [file normalize $libpath]
    set outdir [file normalize $outdir]
    foreach path [list $libpath $outdir] {
        if {[regexp {["\n]} $path]} {
            error "path \"$path\" holds a quote or a newline, which a Yosys script cannot carry"
        }
    }
    file mkdir $outdir
    set dfffile [file join $outdir dfflibmap.txt]
    set gatefile [file join $outdir clockgate.txt]
    foreach path [list $dfffile $gatefile [file join $outdir yosys.log]] {
        file delete $path
    }
    set scriptfile [file join $outdir survey.ys]
    util::write_file $scriptfile [join [list \
        "tee -q -o \"$dfffile\" debug dfflibmap -info -liberty \"$libpath\"" \
        "tee -q -o \"$gatefile\" clockgate -liberty \"$libpath\""] \n]\n
    yosys $scriptfile [file join $outdir yosys.log] $libpath
    foreach path [list $dfffile $gatefile] {
        if {![file isfile $path]} {
            error "yosys exited 0 but wrote no $path"
        }
    }
    return [dict create dfflibmap [parse_dfflibmap [util::read_file $dfffile] $dfffile] \
        clockgate [parse_clockgate [util::read_file $gatefile] $gatefile]]
}

# {can {CELL HOW ...} cannot {CELL REASON ...}} of the sequential cells: HOW names the pass that
# can use the cell, REASON quotes dfflibmap's own message where it gives one
proc ::bicorner::mapping::usable {libcells survey} {
    set match [dict get $survey dfflibmap match]
    set skip [dict get $survey dfflibmap skip]
    set gating [dict get $survey clockgate]
    set can [dict create]
    set cannot [dict create]
    dict for {cell seq} $libcells {
        if {!$seq} {
            continue
        }
        if {[dict exists $match $cell]} {
            dict set can $cell "dfflibmap -liberty ([join [dict get $match $cell] {, }])"
        } elseif {$cell eq [dict get $gating rising]} {
            dict set can $cell "clockgate -liberty (rising edge ICG)"
        } elseif {$cell eq [dict get $gating falling]} {
            dict set can $cell "clockgate -liberty (falling edge ICG)"
        } elseif {[dict exists $skip $cell]} {
            dict set cannot $cell "dfflibmap skips it (\"[dict get $skip $cell]\") and clockgate\
                does not select it as an ICG"
        } else {
            dict set cannot $cell "dfflibmap -info finds no cell type for it and clockgate does\
                not select it as an ICG"
        }
    }
    return [dict create can $can cannot $cannot]
}

# {run {DESIGN ...} skip {DESIGN {CELL ...} ...}} in the table's order, each design skipped with
# the expected cells that the spec's CELLS lack
proc ::bicorner::mapping::select {cells designs} {
    set run {}
    set skip [dict create]
    dict for {design d} $designs {
        set missing {}
        foreach c [dict get $d expect] {
            if {$c ni $cells} {
                lappend missing $c
            }
        }
        if {[llength $missing]} {
            dict set skip $design $missing
        } else {
            lappend run $design
        }
    }
    return [dict create run $run skip $skip]
}

proc ::bicorner::mapping::shown {path} {
    set root [file normalize $::bicorner::root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# DESIGNS defaults to the designs table. An earlier report is removed first, so that a failed
# run leaves none.
proc ::bicorner::mapping::gate {cells libpath kitlib outdir {designs {}}} {
    if {![dict size $designs]} {
        set designs $::bicorner::mapping::designs
    }
    set report [file join $outdir report.txt]
    file delete $report
    set chosen [select $cells $designs]
    if {![llength [dict get $chosen run]]} {
        set why [lmap {d m} [dict get $chosen skip] {string cat "$d.v lacks [join $m {, }]"}]
        error "no design of the gate can run on the spec's cells ([join $why {; }])"
    }
    set lines [list "mapping gate: [shown $libpath], combinational cells from [shown $kitlib]"]

    # what Yosys can use
    set use [usable [lib_cells $libpath] [survey $libpath [file join $outdir survey]]]
    dict for {cell how} [dict get $use can] {
        lappend lines "Yosys can use $cell through $how"
    }
    dict for {cell why} [dict get $use cannot] {
        lappend lines "Yosys cannot use $cell: $why"
    }

    # designs
    foreach design [dict get $chosen run] {
        set d [dict get $designs $design]
        set file [file join $::bicorner::root tests cases $design.v]
        if {[catch {run $libpath $kitlib $file [file join $outdir $design] \
                [dict get $d expect] [dict get $d clockgate]} r]} {
            error "[shown $file]: $r"
        }
        lappend lines "design [shown $file]: expected [join [dict get $d expect] {, }]"
        if {[dict get $d clockgate] > 0} {
            set g [dict get $r clockgate]
            set icgs [lsearch -all -inline -not [list [dict get $g rising] [dict get $g falling]] ""]
            lappend lines "  clockgate -min_net_size [dict get $d clockgate]: [dict get $g converted]\
                flip-flops behind [join $icgs {, }]"
        }
        dict for {c n} [dict get $r cells] {
            lappend lines "  $c $n"
        }
        lappend lines "  written cells used: [join [dict get $r written] {, }]"
    }
    dict for {design missing} [dict get $chosen skip] {
        lappend lines "design tests/cases/$design.v not run: the spec lacks [join $missing {, }]"
    }

    file mkdir $outdir
    util::write_file $report [join $lines \n]\n
    return $lines
}

proc ::bicorner::mapping::step_gate_mapping {spec env} {
    set b [steps::build_dir $spec]
    return [mapping::gate [dict keys [dict get $spec cells]] [file join $b lib $env.lib] \
        [dict get $spec environments $env liberty_path] [file join $b gates mapping $env]]
}
