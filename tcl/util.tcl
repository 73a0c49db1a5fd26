# Helpers that every stage shares.

namespace eval ::bicorner::util {}

# ENCODING, when given, replaces the system encoding, which follows the locale
proc ::bicorner::util::read_file {path {encoding ""}} {
    if {[catch {open $path r} f]} {
        error "$path: cannot be read: [reason $f]"
    }
    if {$encoding ne ""} {
        fconfigure $f -encoding $encoding
    }
    set text [read $f]
    close $f
    return $text
}

# written beside PATH and renamed, so a reader never sees half a file
proc ::bicorner::util::write_file {path text} {
    set tmp $path.tmp.[pid]
    if {[catch {open $tmp w} f]} {
        error "$path: cannot be written: [reason $f]"
    }
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

# the system's reason at the end of Tcl's message, without the quoted path
proc ::bicorner::util::reason {message} {
    return [string trim [lindex [split $message :] end]]
}

# Decimal text only, read by scan. expr would also take 0x10, Inf and NaN, and would read 010
# as octal 8 where scan gives 10.0.
proc ::bicorner::util::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [scan $value %g d] != 1 || abs($d) > 1.7976931348623157e308} {
        error "$what: '$value' is not a finite number"
    }
    return $d
}

proc ::bicorner::util::range {from {to ""}} {
    if {$to eq ""} {
        set to [expr {$from - 1}]
        set from 0
    }
    set out {}
    for {set i $from} {$i <= $to} {incr i} { lappend out $i }
    return $out
}

# a dict keyed by the ALLOWED names, without their dash
proc ::bicorner::util::options {what given allowed} {
    if {[llength $given] % 2} {
        error "$what: option [lindex $given end] has no value"
    }
    set out {}
    foreach {opt value} $given {
        if {[string index $opt 0] ne "-" || [string range $opt 1 end] ni $allowed} {
            error "$what: unknown option $opt (expected [join [lmap a $allowed {set a -$a}] {, }])"
        }
        dict set out [string range $opt 1 end] $value
    }
    return $out
}

# USAGE lists the argument names: ?NAME? is optional, NAME... takes one or more, ?NAME...? any
proc ::bicorner::util::arity {what usage given} {
    set least 0
    set most 0
    foreach a $usage {
        if {[string match *...* $a]} {
            set most Inf
            if {[string index $a 0] ne "?"} { incr least }
        } elseif {[string index $a 0] eq "?"} {
            incr most
        } else {
            incr least
            incr most
        }
    }
    set n [llength $given]
    if {$n < $least || $n > $most} {
        error "usage: $what [join $usage]"
    }
}
