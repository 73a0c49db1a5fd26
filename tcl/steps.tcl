# The steps of bin/bicorner, one a process, each reading and writing under build/SPEC/.

namespace eval ::bicorner::steps {
    namespace path ::bicorner
    # name, arguments, how the result is printed (text, lines or raw), proc, what it makes
    variable table {
        kit              {SPEC ENV}             text  kit::step_kit
            "build/SPEC/ENV/kit.json from the kit's Liberty, LEF and SPICE"
        netlist          {SPEC CELL}            text  kit::step_netlist
            "build/SPEC/netlists/CELL.spice, the cell's subcircuit from the kit"
        sim              {SPEC ENV CELL PART ?ARC...?} text cellsim::step_sim
            "build/SPEC/sim/ENV/CELL.PART.json (PART: constraint pulse delay cap); named ARCs: those constraint arcs alone"
        write            {SPEC ENV CELL}        text  libwrite::step_write
            "build/SPEC/sim/ENV/CELL.json and build/SPEC/lib/ENV/CELL.{lib,misses}"
        merge            {SPEC ENV}             text  libwrite::step_merge
            "build/SPEC/lib/ENV.lib and build/SPEC/lib/ENV.misses"
        check-settings   {SPEC ENV}             lines settings::step_check_settings
            "the production ngspice settings against a fine reference"
        gate-constraints {SPEC ENV}             lines constraints_gate::step_gate_constraints
            "the constraints gate on build/SPEC/lib/ENV.lib"
        gate-mapping     {SPEC ENV}             lines mapping::step_gate_mapping
            "the mapping gate (Yosys) on build/SPEC/lib/ENV.lib"
        gate-paths       {SPEC ENV}             lines paths::step_gate_paths
            "the paths gate (OpenSTA against ngspice) on build/SPEC/lib/ENV.lib"
        gate-roundtrip   {SPEC ENV}             text  roundtrip::step_gate_roundtrip
            "build/SPEC/lib/ENV.lib read back gives the same bytes"
        vars             {SPEC}                 text  procvars::step_vars
            "build/SPEC/vars.{txt,json}, the kit's Monte Carlo variables"
        screen           {SPEC ENV}             text  method::step_screen
            "build/SPEC/ENV/screen.json, Plackett-Burman screening at +-z"
        fit              {SPEC ENV}             text  method::step_fit
            "build/SPEC/ENV/rsm.{json,misses}, quadratic surfaces and their held-out points"
        gate-heldout     {SPEC ENV}             lines method::step_gate_heldout
            "the held-out gate on build/SPEC/ENV/rsm.json"
        corners          {SPEC ENV}             text  cornerstep::step_corners
            "build/SPEC/ENV/corners.json and build/SPEC/corners/C/{models,CELL}.spice"
        gate-cover       {SPEC ENV}             lines cover::step_gate_cover
            "held-out shells out to the corners, and each corner's members against their own extremes"
        report           {SPEC RUN...}          text  steps::step_report
            "reports/bicorner.md from build/SPEC, naming the run RUN"
        signoff-config   {SPEC}                 raw   release::signoff_config
            "the text of signoff/SPECNAME.toml, generated from the spec"
        cells            {SPEC}                 lines steps::cells
            "the spec's cells, one a line"
        envs             {SPEC}                 lines steps::envs
            "the environments the spec builds, one a line"
        method-envs      {SPEC}                 lines steps::method_envs
            "the environments whose process space the spec searches, one a line"
        pending          {PENDING MISSES SPECNAME} text pending::check
            "signoff/pending against the misses of the spec SPECNAME's build"
        release-verdict  {RESULTS PENDING}      text  release::check
            "the release check's last line from its steps' results"
        example-bench    {SPEC ENV CELL}        raw   example::step_example_bench
            "the text of a setup bench kept under decks/ as a readable example"
    }
}

proc ::bicorner::steps::usage {{only ""}} {
    variable table
    set out {}
    foreach {name arguments print proc what} $table {
        if {$only ne "" && $name ne $only} continue
        lappend out [format "  bicorner %-40s %s" "$name [join $arguments]" $what]
    }
    return "usage:\n[join $out \n]"
}

# One step from the command line; returns the exit status. An error is printed as it is when it
# names its input file or its step, and after the step's name otherwise.
proc ::bicorner::steps::main {argv} {
    variable table
    set rest [lassign $argv step]
    set found 0
    foreach {name arguments print proc what} $table {
        if {$name eq $step} {
            set found 1
            break
        }
    }
    if {!$found} {
        puts stderr [usage]
        return 2
    }
    if {[catch {util::arity "bicorner $name" $arguments $rest}]} {
        puts stderr [usage $name]
        return 2
    }
    set spec {}
    set given $rest
    if {[catch {
        if {[lindex $arguments 0] eq "SPEC"} {
            set spec [spec::read [lindex $rest 0]]
            set rest [lreplace $rest 0 0 $spec]
        }
        set result [$proc {*}$rest]
    } err]} {
        puts [expr {$name eq "release-verdict" ? "stdout" : "stderr"}] [message $name $arguments $spec $given $err]
        return 1
    }
    switch -- $print {
        text { puts $result }
        lines { puts [join $result \n] }
        raw { puts -nonewline $result }
    }
    return 0
}

# "FILE:LINE: message" and "FILE: message" as they are; otherwise "STEP CELL ARC: message" when
# the message begins with one of the spec's cells, "STEP CELL: message" when the step was given a
# cell, and "STEP: message"
proc ::bicorner::steps::message {name arguments spec given err} {
    set first [lindex [split $err " :"] 0]
    set specfile [expr {[lindex $arguments 0] eq "SPEC" ? [lindex $given 0] : ""}]
    if {$name eq "release-verdict" || [regexp {^[^\s:]+:[0-9]+: } $err]
            || ($first ne "" && ([file isfile $first] || $first eq $specfile))} {
        return $err
    }
    if {$spec ne "" && [dict exists $spec cells $first]} {
        return "$name $err"
    }
    set at [lsearch -exact $arguments CELL]
    if {$at >= 0} {
        return "$name [lindex $given $at]: $err"
    }
    return "$name: $err"
}

proc ::bicorner::steps::cells {spec} { return [dict keys [dict get $spec cells]] }
proc ::bicorner::steps::envs {spec} { return [dict get $spec build] }
proc ::bicorner::steps::method_envs {spec} { return [dict get $spec method environments] }

proc ::bicorner::steps::step_report {spec args} {
    return [report::write_report $spec [join $args] [file join $::bicorner::root reports bicorner.md]]
}

proc ::bicorner::steps::build_dir {spec} {
    return [file join $::bicorner::root build [dict get $spec name]]
}

proc ::bicorner::steps::cache_dir {} {
    if {[info exists ::env(BICORNER_CACHE)] && $::env(BICORNER_CACHE) ne ""} { return $::env(BICORNER_CACHE) }
    return [file join $::bicorner::root build cache]
}

proc ::bicorner::steps::kit {spec env} {
    set path [file join [build_dir $spec] $env kit.json]
    if {![file isfile $path]} { error "$path: missing, run `bicorner kit [dict get $spec file] $env` first" }
    return [jsonio::read_file $path]
}

# this process and the ngspice sessions it has waited for, from /proc/self/stat (utime, stime,
# cutime and cstime, in clock ticks)
proc ::bicorner::steps::cpu_seconds {} {
    set f [open /proc/self/stat r]
    set stat [read $f]
    close $f
    # the fields after the command name, which is in parentheses and may hold spaces
    set rest [string range $stat [expr {[string last ")" $stat] + 2}] end]
    set ticks [expr {[lindex $rest 11] + [lindex $rest 12] + [lindex $rest 13] + [lindex $rest 14]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}
