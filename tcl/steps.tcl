# steps.tcl: the steps of bin/bicorner, one a process, each reading and writing under build/SPEC/

namespace eval ::bicorner::steps {
    namespace path ::bicorner
    variable kit_schema {object
        header {object capacitive_load_unit {list string} operating_conditions {dict {dict auto}}
                voltage_map {dict auto} * auto}
        cells {dict {object name string area auto liberty_area auto pg_pins {dict {dict string}}
               pins {dict {dict string}} delay_index {dict {object variable_1 string index_1 {list number}
               variable_2 string index_2 {list number}}} ff {object args {list string} * string}
               latch {object args {list string} * string} statetable {object args {list string} * string}
               ports {list string} clock_gating_integrated_cell string}}}
    variable table2 {object index_1 {list number} index_2 {list number} values {list {list number}}
        status {list {list string}}}
    variable table1 {object index_1 {list number} values {list number} status {list string}}
}

# Returns the build folder of a spec: build/NAME under the project root.
proc ::bicorner::steps::build_dir {spec} {
    return [file join $::bicorner::root build [dict get $spec name]]
}

# Returns the session cache folder: $BICORNER_CACHE, else build/cache under the project root.
proc ::bicorner::steps::cache_dir {} {
    if {[info exists ::env(BICORNER_CACHE)] && $::env(BICORNER_CACHE) ne ""} { return $::env(BICORNER_CACHE) }
    return [file join $::bicorner::root build cache]
}

# Returns the JSON schema of a part dict.
proc ::bicorner::steps::part_schema {part} {
    variable table2
    variable table1
    set ends {object status string value number count number}
    switch -- $part {
        constraint {
            return [list object cell string part string transients number converged_ends number \
                arcs [list list [list object id string kind string pin string related_pin string \
                    tables [list dict [list dict [concat $table2 {relaxed {list {list number}} added {list number}
                        centres {list {list auto}}}]]]]] \
                contours [list list [list object id string polarity string pair {list number} relaxed number \
                    start auto setup $ends hold $ends points {list {object th number ts number status string count number}}]]]
        }
        pulse {
            return [list object cell string part string transients number \
                arcs [list list [list object id string pin string tables [list dict $table1]]]]
        }
        delay {
            return [list object cell string part string transients number \
                arcs [list list [list object id string from string to string kind string timing_type string \
                    side {dict number} side_delays {list number} added number miss string \
                    tables [list dict [list object index_1 {list number} index_2 {list number} values {list {list number}}]] \
                    between {object ratio number quantity string interpolated number simulated number}]]]
        }
        cap {
            return {object cell string part string transients number
                pins {dict {object rise_capacitance number fall_capacitance number transition number}}}
        }
    }
    error "unknown part $part"
}

# Returns the kit dict of an environment, read from build/SPEC/ENV/kit.json.
proc ::bicorner::steps::kit {spec env} {
    set path [file join [build_dir $spec] $env kit.json]
    if {![file isfile $path]} { error "$path is missing: run `bicorner kit [dict get $spec file] $env` first" }
    return [jsonio::read_file $path]
}

# Step kit: writes build/SPEC/ENV/kit.json from the kit's Liberty, LEF and SPICE; returns its path.
proc ::bicorner::steps::step_kit {spec env} {
    variable kit_schema
    set k [kit::load $spec $env]
    set cells {}
    dict for {c d} [dict get $k cells] { dict set cells $c [dict remove $d timing] }
    set out [dict create header [dict get $k header] cells $cells]
    return [jsonio::write_file [file join [build_dir $spec] $env kit.json] $out $kit_schema]
}

# Step netlist: writes the cell's subcircuit from the kit's SPICE to build/SPEC/netlists/CELL.spice.
proc ::bicorner::steps::step_netlist {spec cell} {
    set lib [dict get $spec library]
    set path [file join [dict get $spec kit_root] libs.ref $lib spice $lib.spice]
    set s [kit::subckt $path $cell]
    set out [file join [build_dir $spec] netlists $cell.spice]
    file mkdir [file dirname $out]
    set f [open $out.tmp w]
    puts $f "* $cell: subcircuit copied from $path by `bicorner netlist`"
    puts $f [dict get $s text]
    close $f
    file rename -force $out.tmp $out
    return $out
}

# Step sim: runs one part of a cell at an environment; writes build/SPEC/sim/ENV/CELL.PART.json.
proc ::bicorner::steps::step_sim {spec env cell part args} {
    set b [build_dir $spec]
    set netlist [file join $b netlists $cell.spice]
    if {![file isfile $netlist]} { error "$netlist is missing: run `bicorner netlist` first" }
    set ctx [cellsim::context $spec [kit $spec $env] $cell $netlist]
    set rundir [file join $b run $env $cell $part]
    set cache [cache_dir]
    set t0 [clock milliseconds]
    if {[llength $args]} {
        # a narrow build: only the named constraint arcs (a planted fault's build uses it)
        if {$part ne "constraint"} { error "sim: arcs can be named for the constraint part only" }
        foreach a $args {
            if {$a ni [lmap x [dict get $spec cells $cell arcs] {dict get $x id}]} { error "sim: cell $cell has no arc $a" }
        }
        set r [cellsim::constraint_part $ctx $rundir $cache $args]
    } else {
        set r [cellsim::${part}_part $ctx $rundir $cache]
    }
    dict set r seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set r cpu_seconds [cpu_seconds]
    set schema [part_schema $part]
    lappend schema seconds number cpu_seconds number
    return [jsonio::write_file [file join $b sim $env $cell.$part.json] $r $schema]
}

# Returns the CPU seconds this process and the ngspice sessions it has waited for have used
# (Linux /proc/self/stat: utime, stime, cutime, cstime in clock ticks).
proc ::bicorner::steps::cpu_seconds {} {
    set f [open /proc/self/stat r]
    set stat [read $f]
    close $f
    # the fields after the command name, which is in parentheses and may hold spaces
    set rest [string range $stat [expr {[string last ")" $stat] + 2}] end]
    set ticks [expr {[lindex $rest 11] + [lindex $rest 12] + [lindex $rest 13] + [lindex $rest 14]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

# Step write: joins a cell's parts into build/SPEC/sim/ENV/CELL.json and writes its Liberty
# fragment build/SPEC/lib/ENV/CELL.lib and misses build/SPEC/lib/ENV/CELL.misses.
proc ::bicorner::steps::step_write {spec env cell} {
    set b [build_dir $spec]
    set parts {}
    foreach part {constraint pulse delay cap} {
        set path [file join $b sim $env $cell.$part.json]
        if {![file isfile $path]} { error "$path is missing: run `bicorner sim [dict get $spec file] $env $cell $part`" }
        dict set parts $part [jsonio::read_file $path]
    }
    set joined [file join $b sim $env $cell.json]
    set f [open $joined.tmp w]
    puts $f "{"
    set sep ""
    foreach part {constraint pulse delay cap} {
        puts -nonewline $f "$sep\"$part\": "
        puts -nonewline $f [string trim [fileutil_cat [file join $b sim $env $cell.$part.json]]]
        set sep ",\n"
    }
    puts $f "\n}"
    close $f
    file rename -force $joined.tmp $joined
    lassign [libwrite::cell_fragment [kit $spec $env] $cell $parts [dict get $spec cells $cell arcs]] text misses
    set dir [file join $b lib $env]
    file mkdir $dir
    foreach {name content} [list $cell.lib $text $cell.misses [join $misses \n]] {
        set f [open [file join $dir $name.tmp] w]
        puts -nonewline $f $content
        if {$content ne ""} { puts $f "" }
        close $f
        file rename -force [file join $dir $name.tmp] [file join $dir $name]
    }
    return [file join $dir $cell.lib]
}

# Returns the text of a file.
proc ::bicorner::steps::fileutil_cat {path} {
    return [sim::slurp $path]
}

# Step merge: writes build/SPEC/lib/ENV.lib from the kit header and the cells' fragments, and
# build/SPEC/lib/ENV.misses from theirs.
proc ::bicorner::steps::step_merge {spec env} {
    set b [build_dir $spec]
    set frags {}
    set misses {}
    foreach cell [dict keys [dict get $spec cells]] {
        set path [file join $b lib $env $cell.lib]
        if {![file isfile $path]} { error "$path is missing: run `bicorner write [dict get $spec file] $env $cell`" }
        lappend frags [fileutil_cat $path]
        set m [string trim [fileutil_cat [file join $b lib $env $cell.misses]]]
        if {$m ne ""} { lappend misses {*}[lmap l [split $m \n] {set l "$env $l"}] }
    }
    set name "bicorner_[dict get $spec library]__${env}_[dict get $spec name]"
    set text [libwrite::library [kit $spec $env] $name $frags]
    round_trip $text $env.lib
    set out [file join $b lib $env.lib]
    set f [open $out.tmp w]; puts -nonewline $f $text; close $f
    file rename -force $out.tmp $out
    set f [open [file join $b lib $env.misses.tmp] w]
    if {[llength $misses]} { puts $f [join $misses \n] }
    close $f
    file rename -force [file join $b lib $env.misses.tmp] [file join $b lib $env.misses]
    return $out
}

# Step gate-constraints: the constraints gate on build/SPEC/lib/ENV.lib; returns its report lines
# (also in build/SPEC/gates/constraints/ENV/report.txt) and fails when the gate is missed.
proc ::bicorner::steps::step_gate_constraints {spec env} {
    set b [build_dir $spec]
    return [cgate::run $spec [kit $spec $env] [file join $b lib $env.lib] [file join $b gates constraints $env]]
}

# Step gate-mapping: Yosys maps each design of the mapping gate whose expected cells the spec
# holds with build/SPEC/lib/ENV.lib (dfflibmap, clockgate) and the kit's Liberty of the
# environment (abc); returns the report lines (also in build/SPEC/gates/mapping/ENV/report.txt)
# and fails when a design misses.
proc ::bicorner::steps::step_gate_mapping {spec env} {
    set b [build_dir $spec]
    return [mapping::gate [dict keys [dict get $spec cells]] [file join $b lib $env.lib] \
        [dict get $spec environments $env liberty_path] [file join $b gates mapping $env]]
}

# Step gate-paths: OpenSTA times each case of the paths gate whose cells are all in the spec
# (the chain, the gated clock) against the same case in ngspice; returns the report lines
# (build/SPEC/gates/paths/ENV/report.txt, which also names the cases not run) and fails when
# an arrival misses by more than 10% or the spec holds the cells of no case.
proc ::bicorner::steps::step_gate_paths {spec env} {
    set b [build_dir $spec]
    set out [file join $b gates paths $env]
    paths::run $spec [file join $b lib $env.lib] $out
    return [split [string trimright [steps::fileutil_cat [file join $out report.txt]] \n] \n]
}

# Step check-settings: the production ngspice settings against a fine reference on a fixed short
# list of constraint ends and delay points; returns the report lines (also in
# build/SPEC/gates/settings/ENV/report.txt) and fails when an item misses or has no value.
proc ::bicorner::steps::step_check_settings {spec env} {
    set b [build_dir $spec]
    return [settings::run $spec $env [kit $spec $env] [file join $b netlists] [file join $b gates settings $env]]
}

# Returns nothing; fails naming NAME when the Liberty TEXT, read and written again, does not give
# the same bytes.
proc ::bicorner::steps::round_trip {text name} {
    if {[liberty::write [liberty::read_string $text $name]] ne $text} {
        error "$name: read and written again, the library does not give the same bytes"
    }
}

# Step gate-roundtrip: the round trip of build/SPEC/lib/ENV.lib as it lies on disk.
proc ::bicorner::steps::step_gate_roundtrip {spec env} {
    set path [file join [build_dir $spec] lib $env.lib]
    set text [fileutil_cat $path]
    round_trip $text $path
    return "round trip: $path reads back byte-stable ([string length $text] bytes)"
}
