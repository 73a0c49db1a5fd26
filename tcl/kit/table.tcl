# NLDM table lookup by bilinear interpolation on a table dict as liberty::table returns it, rows
# along index_1 and columns along index_2 (a 1-D table has index_2 {} and one row). Outside the
# grid the value is extrapolated linearly from the nearest interval, as OpenSTA does. An axis of
# one point is constant along that axis.

namespace eval ::bicorner::table {
    namespace path ::bicorner
    namespace export lookup bracket
}

# numbers, at least one, strictly increasing
proc ::bicorner::table::check_index {index axis} {
    if {[llength $index] == 0} {
        error "$axis is empty"
    }
    set prev {}
    foreach x $index {
        if {![string is double -strict $x]} {
            error "$axis entry '$x' is not a number"
        }
        if {$prev ne "" && $x <= $prev} {
            error "$axis is not strictly increasing: $prev then $x"
        }
        set prev $x
    }
}

# {i t}: X lies in, or nearest to, the interval from point i to i+1 (from 0) at the fraction
# t = (X - x_i) / (x_i+1 - x_i), below 0 or above 1 outside the grid. A point inside the index
# starts its interval and the last point ends the last one (t = 1). An index of one point gives
# {0 0.0}.
proc ::bicorner::table::bracket {index x} {
    check_index $index index
    if {![string is double -strict $x]} {
        error "'$x' is not a number"
    }
    set n [llength $index]
    if {$n == 1} {
        return {0 0.0}
    }
    set i 0
    for {set k 1} {$k < $n - 1} {incr k} {
        if {$x < [lindex $index $k]} {
            break
        }
        set i $k
    }
    set x0 [lindex $index $i]
    set x1 [lindex $index [expr {$i + 1}]]
    return [list $i [expr {($x - $x0) / double($x1 - $x0)}]]
}

# linear between the points and beyond them
proc ::bicorner::table::interp1 {index row x} {
    lassign [bracket $index $x] i t
    if {[llength $index] == 1} {
        return [expr {double([lindex $row 0])}]
    }
    set a [lindex $row $i]
    set b [lindex $row [expr {$i + 1}]]
    return [expr {$a + $t * ($b - $a)}]
}

# a 1-D table, index_2 empty, takes X1 alone
proc ::bicorner::table::lookup {table x1 args} {
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "no $key in the table"
        }
    }
    set index1 [dict get $table index_1]
    set index2 [dict get $table index_2]
    set values [dict get $table values]
    check_index $index1 index_1
    if {[llength $index2] == 0} {
        if {[llength $args] != 0} {
            error "a 1-D table takes one argument, got [expr {1 + [llength $args]}]"
        }
        check_row [lindex $values 0] [llength $index1] "1-D values"
        if {[llength $values] != 1} {
            error "a 1-D table has one row of values, got [llength $values]"
        }
        return [interp1 $index1 [lindex $values 0] $x1]
    }
    if {[llength $args] != 1} {
        error "a 2-D table takes two arguments, got [expr {1 + [llength $args]}]"
    }
    check_index $index2 index_2
    if {[llength $values] != [llength $index1]} {
        error "[llength $values] rows of values for [llength $index1] index_1 points"
    }
    set r 0
    foreach row $values {
        check_row $row [llength $index2] "values row [incr r]"
    }
    set x2 [lindex $args 0]
    lassign [bracket $index1 $x1] i t
    if {[llength $index1] == 1} {
        return [interp1 $index2 [lindex $values 0] $x2]
    }
    set lo [interp1 $index2 [lindex $values $i] $x2]
    set hi [interp1 $index2 [lindex $values [expr {$i + 1}]] $x2]
    return [expr {$lo + $t * ($hi - $lo)}]
}

proc ::bicorner::table::check_row {row n what} {
    if {[llength $row] != $n} {
        error "$what has [llength $row] entries for $n index points"
    }
    foreach v $row {
        if {![string is double -strict $v]} {
            error "$what entry '$v' is not a number"
        }
    }
}
