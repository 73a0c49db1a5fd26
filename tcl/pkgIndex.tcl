# Package index for bicorner: the characteriser's Tcl sources.
package ifneeded bicorner 0.1 [list source [file join $dir bicorner.tcl]]
