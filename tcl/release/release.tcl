# A spec's signoff configuration, and the release check's verdict.

namespace eval ::bicorner::release {
    namespace path ::bicorner
    # signoff's kit names of the libraries a spec can name
    variable signoff_kits {sky130_fd_sc_hd sky130hd sky130_fd_sc_hdll sky130hdll}
    # the steps of the release check, in order; each must report a result
    variable steps {config build signoff gate-constraints gate-paths gate-mapping gate-roundtrip pending}
}

# {VDD TEMP} from the header alone, the text before the first cell group
proc ::bicorner::release::nominal {path} {
    set head {}
    foreach line [split [util::read_file $path] \n] {
        if {[regexp {^\s*cell\s*\(} $line]} break
        lappend head $line
    }
    set out {}
    foreach name {nom_voltage nom_temperature} {
        set at [lsearch -regexp $head "^\\s*$name\\s*:"]
        if {$at < 0} { error "$path: no $name before the first cell group" }
        set line [lindex $head $at]
        if {![regexp "^\\s*$name\\s*:\\s*(\[-+0-9.eE\]+)\\s*;\\s*\$" $line -> value] || ![string is double -strict $value]} {
            error "$path:[expr {$at + 1}]: $name is not a number: \"[string trim $line]\""
        }
        lappend out $value
    }
    return $out
}

# an integer without a point, else the shortest decimal
proc ::bicorner::release::toml_number {x} {
    if {$x == round($x)} { return [format %d [expr {round($x)}]] }
    return [expr {double($x)}]
}

proc ::bicorner::release::signoff_config {spec} {
    variable signoff_kits
    set lib [dict get $spec library]
    if {![dict exists $signoff_kits $lib]} { error "[dict get $spec file]: signoff names no kit for library $lib" }
    set name [dict get $spec name]
    set lines [list \
        "# Generated from spec/$name.spec by `tclsh bin/bicorner signoff-config spec/$name.spec`; edit the spec, not this file." \
        "# The cells of spec/$name.spec at each environment it builds, on the kit's plain netlists. Run from" \
        "# the project root, after `make SPEC=$name`: signoff run signoff/$name.toml" \
        {kind = "models"} \
        "kit = \"[dict get $signoff_kits $lib]\""]
    foreach env [dict get $spec build] {
        lassign [nominal [dict get $spec environments $env liberty_path]] vdd temp
        lappend lines "" {[[corner]]} "name = \"$env\"" "vdd = [toml_number $vdd]" "temp = [toml_number $temp]" \
            "lib = \[\"build/$name/lib/$env.lib\"\]"
    }
    lappend lines "" {[library]} "cells = \[[join [lmap c [dict keys [dict get $spec cells]] {format {"%s"} $c}] {, }]\]"
    return [join $lines \n]\n
}

# dict STEP {STATUS DETAIL} of the lines `STEP pass|fail DETAIL`
proc ::bicorner::release::read_results {path} {
    variable steps
    set out {}
    foreach {n line} [pending::numbered_lines $path] {
        if {![regexp {^(\S+)\s+(pass|fail)(?:\s+(.*))?$} $line -> step status detail]} {
            error "$path:$n: a result is `STEP pass|fail DETAIL`: \"$line\""
        }
        if {$step ni $steps} { error "$path:$n: unknown step \"$step\"" }
        if {[dict exists $out $step]} { error "$path:$n: step $step is given twice" }
        dict set out $step [list $status $detail]
    }
    return $out
}

# {MAY REASONS}: a release may be cut when every step passed, signoff's last line (its step's
# detail) is SIGNOFF PASS and signoff/pending holds no row. A step with no result counts as failed.
proc ::bicorner::release::verdict {results rows} {
    variable steps
    set why {}
    foreach step $steps {
        if {![dict exists $results $step]} {
            lappend why "$step has no result"
            continue
        }
        lassign [dict get $results $step] status detail
        if {$step eq "signoff"} {
            if {$status ne "pass" || ![string match "SIGNOFF PASS*" $detail]} {
                lappend why "signoff's last line is \"$detail\", not SIGNOFF PASS"
            }
        } elseif {$status ne "pass"} {
            lappend why "$step failed[expr {$detail ne "" ? ": $detail" : ""}]"
        }
    }
    if {![string is integer -strict $rows] || $rows < 0} { error "row count \"$rows\" is not a count" }
    if {$rows > 0} { lappend why "signoff/pending holds $rows row(s)" }
    return [list [expr {![llength $why]}] $why]
}

# the check's last line, raised as an error when a release may not be cut
proc ::bicorner::release::check {resultspath pendingpath} {
    set rows [llength [pending::read_rows $pendingpath]]
    lassign [verdict [read_results $resultspath] $rows] may why
    if {$may} { return "RELEASE MAY BE CUT: signoff passed, every gate passed, $pendingpath is empty" }
    error "RELEASE MAY NOT BE CUT: [join $why {; }]"
}
