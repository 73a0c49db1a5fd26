# bicorner: sources every file of the package, one namespace a file. Files define procs only, so
# the order of loading does not matter.
namespace eval ::bicorner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
apply {{dir} {
    set files [glob -directory $dir *.tcl]
    foreach stage {kit sim write method gates release} {
        lappend files {*}[glob -directory [file join $dir $stage] *.tcl]
    }
    set files [lmap f [lsort $files] {
        if {[file tail $f] in {pkgIndex.tcl bicorner.tcl}} continue
        set f
    }]
    # namespaces first: a file's namespace path may name a sibling sourced after it
    foreach f $files {
        set fd [open $f r]
        foreach {- ns} [regexp -all -inline -line {^namespace eval (::bicorner::\w+)} [read $fd]] {
            namespace eval $ns {}
        }
        close $fd
    }
    foreach f $files { uplevel #0 [list source $f] }
}} [file dirname [info script]]
package provide bicorner 0.1
