# Pin capacitance as charge over swing.

namespace eval ::bicorner::cap {
    namespace path {::bicorner ::bicorner::bench ::bicorner::cellsim}
}

# {levels waves lines ids} for PIN, which rises and falls once with transition TRANS. Each edge's
# charge is its source current integrated from the ramp's start to 1 ns after its end.
proc ::bicorner::cap::cap_block {ctx pin trans} {
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx vdd]
    set levels [async_pins $cell]
    dict unset levels $pin
    set full [full_ramp $ctx $trans rise]
    set t1 2e-9
    set t2 [expr {$t1 + $full + 3e-9}]
    set tstop [expr {$t2 + $full + 2e-9}]
    set waves [dict create $pin [edges_pwl $ctx 0 [list [list $t1 $trans] [list $t2 $trans]]]]

    set id "capacitance.$pin"
    set s [src $pin]
    set lines [list "* ==== $id" ".save i($s)" "tran 5p [format %.4e $tstop]" \
        "let bc_qr = 0" "let bc_qf = 0" \
        "meas tran bc_qr integ i($s) from=[format %.4e [expr {$t1 - $full}]] to=[format %.4e [expr {$t1 + $full + 1e-9}]]" \
        "meas tran bc_qf integ i($s) from=[format %.4e [expr {$t2 - $full}]] to=[format %.4e [expr {$t2 + $full + 1e-9}]]" \
        "let bc_cr = abs(bc_qr) / $vdd" "let bc_cf = abs(bc_qf) / $vdd" \
        "echo \"BC arc=$id status=measured rise_capacitance=\$&bc_cr fall_capacitance=\$&bc_cf unit=F\""]
    return [dict create levels $levels waves $waves lines $lines ids [list $id]]
}

# capacitance part

# pins {PIN {rise_capacitance C fall_capacitance C transition T}}
proc ::bicorner::cap::cap_part {ctx rundir cache} {
    set ctx [with_options $ctx delay]
    set spec [dict get $ctx spec]
    set name [dict get $ctx cell name]
    set trans [lindex [dict get $spec constraint_index] 0]
    set pins {}
    foreach pin [dict get $spec cells $name capacitance] {
        set b [cap::cap_block $ctx $pin $trans]
        set text [bench::deck $ctx "$name capacitance $pin" \
            [bench::sources $ctx [dict get $b levels] [dict get $b waves]] \
            [bench::loads $ctx [dict get $ctx cmin]] [dict get $b lines]]
        set r [session::run $text $rundir/cap.$pin -arcs [dict get $b ids] -cache $cache]
        set l [dict get [by_arc [dict get $r lines]] capacitance.$pin]
        foreach k {rise_capacitance fall_capacitance} {
            set v [dict get $l $k]
            if {![string is double -strict $v] || $v <= 0} {
                error "$name capacitance.$pin: $k not measured (\"$v\") (deck [dict get $r deck], log [dict get $r log])"
            }
        }
        dict set pins $pin [dict create rise_capacitance [dict get $l rise_capacitance] \
            fall_capacitance [dict get $l fall_capacitance] transition $trans]
    }
    return [dict create cell $name part cap pins $pins transients [dict size $pins]]
}
