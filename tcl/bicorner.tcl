# bicorner: loads every source file of the package; each file holds one namespace.
# Files define procs only, so the order of loading does not matter.
namespace eval ::bicorner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach ::bicorner::_f [lsort [glob -directory [file dirname [info script]] *.tcl]] {
    if {[file tail $::bicorner::_f] in {pkgIndex.tcl bicorner.tcl}} continue
    source $::bicorner::_f
}
unset ::bicorner::_f
package provide bicorner 0.1
