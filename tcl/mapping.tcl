# mapping.tcl: the mapping gate (architecture section 8). Yosys synthesises a small design,
# `dfflibmap -liberty` maps its flip-flops and latches with the written library alone, then
# `abc -liberty` maps the combinational logic with the kit's Liberty of the same environment.
# The gate reads `stat` after synth (the generic sequential cells the design needs) and after
# mapping, and fails when a generic cell remains, when a sequential cell of the mapped design
# is not a cell of the written library, or when the sequential count changed.
#
# Files in OUTDIR: mapping.ys (the script), yosys.log, stat_synth.txt, stat.txt, mapped.v.

namespace eval ::bicorner::mapping {
    # Yosys's generic sequential cell types: gate level ($_DFF_PN0_, $_DLATCH_P_, ...) and
    # word level ($adff, $dlatch, ..., and memories).
    variable generic_seq_re {^\$_(DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR|FF)_|^\$(dff|dffe|adff|adffe|sdff|sdffe|sdffce|aldff|aldffe|dffsr|dffsre|dlatch|adlatch|dlatchsr|sr|ff|mem|mem_v2|memrd|memrd_v2|memwr|memwr_v2|meminit|meminit_v2)$}
    # Groups that make a Liberty cell sequential.
    variable seq_groups {ff latch ff_bank latch_bank statetable}
    # Rows of a stat section before its cell list, in Yosys's words.
    variable stat_rows {wires {wire bits} {public wires} {public wire bits} ports {port bits}
        memories {memory bits} processes cells submodules}
}

# Returns 1 if NAME is a Yosys generic sequential cell type, else 0.
proc ::bicorner::mapping::generic_seq {name} {
    variable generic_seq_re
    return [regexp $generic_seq_re $name]
}

# Returns the dict CELL -> COUNT of the one module section of Yosys `stat` TEXT, in stat's
# order; the text may carry the area column of `stat -liberty`. NAME stands for the file in
# messages. A missing section, a second module, an unparsed line, or cell rows that do not
# add up to the cells row is an error naming NAME and the line.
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
        # After the cell list: stat -liberty's notes and area lines.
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

# Returns the dict CELL -> 1 (sequential: an ff, latch or statetable group) or 0 of every cell
# of the Liberty file PATH.
proc ::bicorner::mapping::lib_cells {path} {
    variable seq_groups
    if {![file isfile $path]} {
        error "mapping: Liberty file $path does not exist"
    }
    set tree [::bicorner::liberty::read_file $path]
    set out [dict create]
    foreach cell [::bicorner::liberty::find $tree cell] {
        set seq 0
        foreach st [lindex $cell 3] {
            if {[lindex $st 0] eq "group" && [lindex $st 1] in $seq_groups} {
                set seq 1
            }
        }
        dict set out [lindex $cell 2 0] $seq
    }
    if {![dict size $out]} {
        error "mapping: Liberty file $path holds no cell"
    }
    return $out
}

# Returns the dict of the generic sequential cells (and their counts) of stat dict COUNTS.
proc ::bicorner::mapping::generic_of {counts} {
    set out [dict create]
    dict for {cell count} $counts {
        if {[generic_seq $cell]} {
            dict set out $cell $count
        }
    }
    return $out
}

# Returns the report {cells COUNTS generic NEEDED written NAMES}: NEEDED the generic sequential
# cells of stat dict SYNTH (the design after synth), COUNTS the mapped design's stat dict,
# NAMES the sequential cells of COUNTS, each a cell of LIBCELLS (lib_cells of the written
# library LIBPATH). KITCELLS is lib_cells of KITLIB. Errors name the cell and the files.
proc ::bicorner::mapping::judge {synth counts libcells kitcells libpath kitlib} {
    set needed [generic_of $synth]
    if {![dict size $needed]} {
        error "mapping: the design has no flip-flop or latch after synth ([dict keys $synth]);\
            it tests nothing of $libpath"
    }
    set left [generic_of $counts]
    if {[dict size $left]} {
        set names [lmap {c k} $left {string cat "$c ($k)"}]
        error "mapping: generic sequential cell [join $names {, }] remains after dfflibmap:\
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
            error "mapping: generic cell $cell ($count) remains: abc -liberty $kitlib left it unmapped"
        }
        if {[dict exists $libcells $cell] && [dict get $libcells $cell]} {
            lappend written $cell
            incr seq $count
        } elseif {![dict exists $kitcells $cell]} {
            error "mapping: cell $cell ($count) is in neither $libpath nor $kitlib"
        } elseif {[dict get $kitcells $cell]} {
            error "mapping: sequential cell $cell ($count) is not a cell of the written library\
                $libpath (it is the kit's, $kitlib)"
        }
    }
    if {$seq != $need} {
        error "mapping: the design needs $need flip-flops and latches ([join $needed { }]) but\
            maps to $seq cells of $libpath ([join [lmap c $written {string cat $c=[dict get $counts $c]}] { }])"
    }
    return [dict create cells $counts generic $needed written [lsort $written]]
}

# Returns the Yosys script text of the gate: DESIGN (Verilog, top module named as the file)
# mapped with LIBPATH's flip-flops and latches and KITLIB's combinational cells; stat files
# and the netlist go into OUTDIR. The last stat reads LIBPATH after KITLIB, so that the areas of
# the cells both name are LIBPATH's.
proc ::bicorner::mapping::script {libpath kitlib design outdir} {
    set top [file rootname [file tail $design]]
    foreach path [list $libpath $kitlib $design $outdir] {
        if {[regexp {["\n]} $path]} {
            error "mapping: path \"$path\" holds a quote or a newline, which a Yosys script cannot carry"
        }
    }
    set q [lmap p [list $libpath $kitlib $design \
        [file join $outdir stat_synth.txt] [file join $outdir stat.txt] \
        [file join $outdir mapped.v]] {string cat \" $p \"}]
    lassign $q lib kit src synthstat stat netlist
    return [join [list \
        "read_verilog $src" \
        "synth -flatten -top $top" \
        "tee -q -o $synthstat stat" \
        "dfflibmap -liberty $lib" \
        "abc -liberty $kit" \
        "opt_clean" \
        "tee -q -o $stat stat -liberty $kit -liberty $lib" \
        "write_verilog -noattr $netlist"] \n]\n
}

# Returns the first line of Yosys output TEXT that holds `ERROR:`, trimmed, or "".
proc ::bicorner::mapping::error_line {text} {
    foreach line [split $text \n] {
        if {[string first "ERROR:" $line] >= 0} {
            return [string trim $line]
        }
    }
    return ""
}

# Returns the text of file PATH; errors naming it if it cannot be read.
proc ::bicorner::mapping::slurp {path} {
    if {[catch {open $path r} f]} {
        error "mapping: cannot read $path: $f"
    }
    set text [read $f]
    close $f
    return $text
}

# Returns nothing; runs `yosys -q -l LOG -s SCRIPTFILE` with TMPDIR=/tmp and TERM=xterm (abc
# can hang with TERM unset or dumb and a long TMPDIR). A non-zero exit is an error quoting
# Yosys's ERROR line; one naming an unmappable cell type also names LIBPATH.
proc ::bicorner::mapping::yosys {scriptfile log libpath} {
    if {[auto_execok yosys] eq ""} {
        error "mapping: yosys is not on PATH"
    }
    if {![catch {exec env TMPDIR=/tmp TERM=xterm yosys -q -l $log -s $scriptfile 2>@1} out]} {
        return
    }
    set line [error_line $out]
    if {$line eq "" && [file isfile $log]} {
        set line [error_line [slurp $log]]
    }
    if {$line eq ""} {
        set line [string trim $out]
    }
    if {[regexp {\(type (\$\S+)\) cannot be legalized} $line -> type]} {
        error "mapping: no cell of $libpath implements $type: yosys: $line (log $log)"
    }
    error "mapping: yosys failed: $line (script $scriptfile, log $log)"
}

# Returns the report {cells {NAME COUNT ...} generic {NAME COUNT ...} written {NAME ...}} of the
# mapping gate on the written library LIBPATH with the kit's Liberty KITLIB and the Verilog
# DESIGN (its top module named as the file): cells the mapped design's stat, generic the
# generic sequential cells it needed after synth, written the written library's cells in it.
# Writes its files into OUTDIR; any failure is an error (judge, yosys).
proc ::bicorner::mapping::run {libpath kitlib design outdir} {
    foreach {what path} [list "written library" $libpath "kit library" $kitlib design $design] {
        if {![file isfile $path]} {
            error "mapping: $what $path does not exist"
        }
    }
    set libpath [file normalize $libpath]
    set kitlib [file normalize $kitlib]
    set design [file normalize $design]
    set outdir [file normalize $outdir]
    file mkdir $outdir
    foreach f {stat_synth.txt stat.txt mapped.v yosys.log} {
        file delete [file join $outdir $f]
    }
    set scriptfile [file join $outdir mapping.ys]
    set f [open $scriptfile w]
    puts -nonewline $f [script $libpath $kitlib $design $outdir]
    close $f
    yosys $scriptfile [file join $outdir yosys.log] $libpath
    set synthfile [file join $outdir stat_synth.txt]
    set statfile [file join $outdir stat.txt]
    foreach path [list $synthfile $statfile] {
        if {![file isfile $path]} {
            error "mapping: yosys exited 0 but wrote no $path"
        }
    }
    set synth [parse_stat [slurp $synthfile] $synthfile]
    set counts [parse_stat [slurp $statfile] $statfile]
    set libcells [lib_cells $libpath]
    set kitcells [lib_cells $kitlib]
    return [judge $synth $counts $libcells $kitcells $libpath $kitlib]
}
