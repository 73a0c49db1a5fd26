# Tests of tcl/sim/session.tcl: BC line parsing, ngspice sessions, failures, the cache and its key.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require bicorner
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::bicorner::root tests cases]
set tmp [file join [::tcltest::configure -tmpdir] sim.[pid]]
file delete -force $tmp
file mkdir $tmp

interp alias {} slurp {} ::bicorner::util::read_file

proc spit {path text} {
    file mkdir [file dirname $path]
    bicorner::util::write_file $path $text
}

# {RESULT STDERR}: SCRIPT's result and what it wrote to stderr
namespace eval capture {
    variable text ""
}
proc capture::transform {command channel args} {
    switch -- $command {
        initialize { return {initialize finalize write} }
        write {
            append ::capture::text [lindex $args 0]
            return ""
        }
    }
}
proc with_stderr {script} {
    set ::capture::text ""
    chan push stderr capture::transform
    set code [catch {uplevel 1 $script} result]
    chan pop stderr
    if {$code == 1} {
        return -code error $result
    }
    return [list $result $::capture::text]
}

# first line number (from 1) of file PATH that matches RE, or 0
proc line_of {path re} {
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        if {[regexp $re $line]} {
            return $n
        }
    }
    return 0
}

# parse_bc

test session-parse-1 {parse_bc: BC lines in order, other lines ignored} -body {
    set text "Circuit: x\nBC arc=a status=converged value=1.5e-10 width=2e-13\nBCX=1\n no BC\nBC arc=b status=unbracketed value= lo=1 hi=2\n"
    set lines [bicorner::session::parse_bc $text d.sp d.log]
    list [llength $lines] [dict get [lindex $lines 0] value] [dict get [lindex $lines 1] status] \
        [dict get [lindex $lines 1] value]
} -result {2 1.5e-10 unbracketed {}}

test session-parse-2 {parse_bc: a token without = fails with its log line} -body {
    fails {bicorner::session::parse_bc "x\ny\nBC arc=a status=measured v 3\n" d.sp d.log}
} -match glob -result {d.log:3: *token "v" has no =*(deck d.sp)}

test session-parse-3 {parse_bc: an empty key fails with its log line} -body {
    fails {bicorner::session::parse_bc "BC arc=a\nBC =4\n" d.sp d.log}
} -match glob -result {d.log:2: *empty key*d.sp*}

test session-parse-4 {parse_bc: text without any BC line fails naming deck and log} -body {
    fails {bicorner::session::parse_bc "Circuit: x\nNo. of Data Rows : 1\n" /r/deck.sp /r/ngspice.log}
} -result {/r/ngspice.log: the session printed no BC line (deck /r/deck.sp)}

test session-parse-5 {parse_bc: a status outside the four fails} -body {
    fails {bicorner::session::parse_bc "BC arc=a status=ok\n" d.sp d.log}
} -match glob -result {d.log:1: *status "ok" is not one of converged, unbracketed, unconverged, measured, unflat, ramp_bound*}

test session-parse-6 {parse_bc: a second status line for one arc fails naming both lines} -body {
    fails {bicorner::session::parse_bc "BC arc=a status=measured\nBC arc=b status=measured\nBC arc=a status=converged\n" d.sp d.log}
} -match glob -result {d.log:3: arc a has a second status line (first at line 1)*}

test session-parse-7 {parse_bc: a key given twice on one line fails} -body {
    fails {bicorner::session::parse_bc "BC arc=a v=1 v=2\n" d.sp d.log}
} -match glob -result {d.log:1: *key v given twice*}

test session-parse-8 {parse_bc: a bare BC line fails} -body {
    fails {bicorner::session::parse_bc "BC\n" d.sp d.log}
} -match glob -result {d.log:1: BC line without key=value*}

test session-parse-9 {parse_bc: a status line without arc fails} -body {
    fails {bicorner::session::parse_bc "BC status=measured v=1\n" d.sp d.log}
} -match glob -result {d.log:1: *status line without arc=*}

# run

test session-run-1 {run: resistor divider gives 1.8*R2/(R1+R2) = 1.35 V} -body {
    set r [bicorner::session::run [slurp $cases/sim_divider.sp] $tmp/div -arcs a]
    set d [lindex [dict get $r lines] 0]
    list [dict get $r cached] [dict get $d arc] [dict get $d status] \
        [expr {abs([dict get $d v] - 1.8*3.0/(1.0+3.0)) < 1e-6}] \
        [file exists [dict get $r log]] [dict get $r deck]
} -result [list 0 a measured 1 1 [file join $tmp div deck.sp]]

test session-run-2 {run: the run folder holds deck.sp and .spiceinit with one thread} -body {
    list [string equal [slurp $tmp/div/deck.sp] [slurp $cases/sim_divider.sp]] [slurp $tmp/div/.spiceinit]
} -result [list 1 "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"]

test session-run-3 {run: an expected arc without a status line fails naming deck and log} -body {
    fails {bicorner::session::run [slurp $cases/sim_divider.sp] $tmp/miss -arcs {a b}}
} -result "$tmp/miss/ngspice.log: no status line (BC arc=ID status=...) for arc(s) b (deck $tmp/miss/deck.sp)"

test session-run-4 {run: a deck that prints no status line fails naming deck and log} -body {
    fails {bicorner::session::run [slurp $cases/sim_nostatus.sp] $tmp/nostatus -arcs a -cache $tmp/cache4}
} -result "$tmp/nostatus/ngspice.log: no status line (BC arc=ID status=...) for arc(s) a (deck $tmp/nostatus/deck.sp)"

test session-run-5 {run: a failed session caches nothing} -body {
    glob -nocomplain -directory $tmp/cache4 *
} -result {}

test session-run-6 {run: an unparsed BC line fails with its log line} -body {
    set msg [fails {bicorner::session::run [slurp $cases/sim_badbc.sp] $tmp/bad -arcs {a b}}]
    set n [line_of $tmp/bad/ngspice.log {^BC arc=b}]
    list [expr {$n > 0}] [string match "$tmp/bad/ngspice.log:$n: *token \"v\" has no =*(deck $tmp/bad/deck.sp)" $msg]
} -result {1 1}

test session-run-7 {run: ngspice exiting non-zero fails naming deck and log, and caches nothing} -body {
    set msg [fails {bicorner::session::run [slurp $cases/sim_exit.sp] $tmp/exit -arcs a -cache $tmp/cache7}]
    list $msg [glob -nocomplain -directory $tmp/cache7 *]
} -result [list "$tmp/exit/deck.sp: ngspice exited with status 3 (log $tmp/exit/ngspice.log)" {}]

test session-run-8 {run: the second run of one deck comes from the cache, ngspice not run} -body {
    set deck [slurp $cases/sim_divider.sp]
    set r1 [bicorner::session::run $deck $tmp/c1 -arcs a -cache $tmp/cache8]
    set r2 [bicorner::session::run $deck $tmp/c2 -arcs a -cache $tmp/cache8]
    list [dict get $r1 cached] [dict get $r2 cached] [string equal [dict get $r1 key] [dict get $r2 key]] \
        [string equal [dict get $r1 lines] [dict get $r2 lines]] [file exists $tmp/c2/ngspice.log] \
        [file isfile [dict get $r2 log]] \
        [string equal [glob -nocomplain -tails -directory $tmp/cache8 *] [dict get $r1 key]]
} -result {0 1 1 1 0 1 1}

test session-store-1 {store: a second entry for one key leaves the first whole} -body {
    set r [bicorner::session::run [slurp $cases/sim_divider.sp] $tmp/s1 -arcs a]
    set key [string repeat 0 64]
    set decksha [string repeat 1 64]
    bicorner::session::store $tmp/cache_s $key $decksha [dict get $r deck] [dict get $r log] "BC arc=a status=measured v=1\n"
    bicorner::session::store $tmp/cache_s $key $decksha [dict get $r deck] [dict get $r log] "BC arc=a status=measured v=2\n"
    list [lsort [glob -tails -directory $tmp/cache_s/$key * .*]] [slurp $tmp/cache_s/$key/bc.txt] \
        [glob -nocomplain -tails -directory $tmp/cache_s .*] \
        [bicorner::session::entry_fault $tmp/cache_s/$key $key $decksha]
} -result [list {. .. bc.txt deck.sp entry.sha ngspice.log} "BC arc=a status=measured v=1\n" {. ..} {}]

test session-store-2 {store: the record holds the key, the deck text's sha256 and bc.txt's} -body {
    set key [string repeat 0 64]
    set bcsha [lindex [exec sha256sum $tmp/cache_s/$key/bc.txt] 0]
    string equal [slurp $tmp/cache_s/$key/entry.sha] "key $key\ndeck [string repeat 1 64]\nbc.txt $bcsha\n"
} -result 1

test session-store-3 {store: a folder under the key that is not a whole entry is replaced} -body {
    set key [string repeat 2 64]
    file mkdir $tmp/cache_s/$key
    spit $tmp/cache_s/$key/bc.txt "BC arc=a status=measured v=7\n"
    bicorner::session::store $tmp/cache_s $key [string repeat 1 64] $tmp/s1/deck.sp $tmp/s1/ngspice.log "BC arc=a status=measured v=2\n"
    list [slurp $tmp/cache_s/$key/bc.txt] [bicorner::session::entry_fault $tmp/cache_s/$key $key [string repeat 1 64]]
} -result [list "BC arc=a status=measured v=2\n" {}]

test session-run-9 {run: -arcs is required} -body {
    fails {bicorner::session::run "* x\n" $tmp/noarcs}
} -result {ngspice session: -arcs IDS is required}

test session-run-10 {run: a cache entry that lacks an expected arc is named and run again, and the run fails naming its log} -body {
    lassign [with_stderr {fails {bicorner::session::run [slurp $cases/sim_divider.sp] $tmp/c3 -arcs {a z} -cache $tmp/cache8}}] msg err
    list $msg [string match "$tmp/cache8/*: cache entry not trusted, no status line * for arc(s) z; *(deck $tmp/c3/deck.sp, log $tmp/c3/ngspice.log)\n" $err]
} -result [list "$tmp/c3/ngspice.log: no status line (BC arc=ID status=...) for arc(s) z (deck $tmp/c3/deck.sp)" 1]

# the cache trusted only whole

set contour [slurp $cases/sim_contour.sp]
set pair {p/setup p/hold}

# the entry of CONTOUR's session in CACHE, stored by a first run
proc entry_of {cache {deck ""}} {
    if {$deck eq ""} { set deck $::contour }
    set r [bicorner::session::run $deck $::tmp/first.[file tail $cache] -arcs $::pair -cache $cache]
    return [file join $cache [dict get $r key]]
}

# the record of ENTRY written again for its edited bc.txt
proc reseal {entry} {
    set sha [lindex [exec sha256sum $entry/bc.txt] 0]
    spit $entry/entry.sha [regsub {bc\.txt [0-9a-f]{64}} [slurp $entry/entry.sha] "bc.txt $sha"]
}

# bc.txt of ENTRY with the string FROM replaced by TO
proc edit {entry from to} {
    set text [slurp $entry/bc.txt]
    if {[string first $from $text] < 0} { error "$entry/bc.txt holds no \"$from\"" }
    spit $entry/bc.txt [string map [list $from $to] $text]
}

# Runs DECK on CACHE twice: {CACHED1 STDERR1 CACHED2 SAME WHOLE}, SAME 1 when the second run read
# what a clean session prints and WHOLE 1 when the entry left is whole
proc rerun {cache {deck ""}} {
    if {$deck eq ""} { set deck $::contour }
    set n [llength [glob -nocomplain -directory $::tmp again.*]]
    lassign [with_stderr {bicorner::session::run $deck $::tmp/again.$n -arcs $::pair -cache $cache}] r1 err
    set r2 [bicorner::session::run $deck $::tmp/again.$n.2 -arcs $::pair -cache $cache]
    set entry [file join $cache [dict get $r2 key]]
    set clean [bicorner::session::run $deck $::tmp/clean.$n -arcs $::pair]
    list [dict get $r1 cached] $err [dict get $r2 cached] \
        [string equal [dict get $r2 lines] [dict get $clean lines]] \
        [string equal [bicorner::session::entry_fault $entry [dict get $r2 key] \
            [bicorner::session::text_sha [bicorner::session::keyed_text $deck $::bicorner::root]]] ""]
}

# the message naming ENTRY for REASON (a glob)
proc named {entry reason} {
    return "$entry: cache entry not trusted, $reason; it is simulated again and replaced (deck *, log *)\n"
}

test session-entry-1 {a whole entry is read, and the second run comes from it} -body {
    set entry [entry_of $tmp/cache_e1]
    lassign [rerun $tmp/cache_e1] c1 err c2 same whole
    list $c1 $err $c2 $same $whole [llength [split [string trim [slurp $entry/bc.txt]] \n]]
} -result {1 {} 1 1 1 7}

test session-entry-2 {a bc.txt cut mid-number, one digit short, is named, run again and replaced} -body {
    set entry [entry_of $tmp/cache_e2]
    set text [slurp $entry/bc.txt]
    spit $entry/bc.txt [string range $text 0 [expr {[string first value=120.5 $text] + [string length value=120.] - 1}]]
    lassign [rerun $tmp/cache_e2] c1 err c2 same whole
    list $c1 [string match [named $entry "bc.txt has the sha256 *, not the recorded *"] $err] $c2 $same $whole
} -result {0 1 1 1 1}

test session-entry-3 {an edited value just outside its bracket (120.51 over [120.3, 120.5]) is named, run again and replaced} -body {
    set entry [entry_of $tmp/cache_e3]
    edit $entry value=120.5 value=120.51
    lassign [rerun $tmp/cache_e3] c1 err c2 same whole
    list $c1 [string match [named $entry "bc.txt has the sha256 *"] $err] $c2 $same $whole
} -result {0 1 1 1 1}

test session-entry-4 {an edited value inside its bracket (120.4) no longer matches the recorded sha256: named, run again, replaced} -body {
    set entry [entry_of $tmp/cache_e4]
    edit $entry value=120.5 value=120.4
    lassign [rerun $tmp/cache_e4] c1 err c2 same whole
    list $c1 [string match [named $entry "bc.txt has the sha256 *, not the recorded *"] $err] $c2 $same $whole
} -result {0 1 1 1 1}

test session-entry-5 {a value just outside its own bracket in an entry whose record matches is an error naming the entry} -body {
    set entry [entry_of $tmp/cache_e5]
    edit $entry value=120.5 value=120.51
    reseal $entry
    string map [list $entry ENTRY $tmp TMP] [fails {bicorner::session::run $contour $tmp/e5 -arcs $pair -cache $tmp/cache_e5}]
} -result {ENTRY/bc.txt: arc p/setup: value 120.51 lies outside its own bracket [120.3, 120.5] (deck TMP/e5/deck.sp, log ENTRY/ngspice.log)}

test session-entry-6 {a session that prints a value at the low end of its bracket passes; 0.01 ps below, it fails naming its log and caches nothing} -body {
    set at [string map {{set value = 120.5} {set value = 120.3}} $contour]
    set below [string map {{set value = 120.5} {set value = 120.29}} $contour]
    set r [bicorner::session::run $at $tmp/e6a -arcs $pair]
    list [dict get [lindex [dict get $r lines] 1] value] \
        [fails {bicorner::session::run $below $tmp/e6b -arcs $pair -cache $tmp/cache_e6}] \
        [glob -nocomplain -directory $tmp/cache_e6 *]
} -result [list 120.3 "$tmp/e6b/ngspice.log: arc p/setup: value 120.29 lies outside its own bracket \[120.3, 120.5\] (deck $tmp/e6b/deck.sp)" {}]

test session-entry-7 {an entry copied under another key (decks one character apart) is named, run again and replaced} -body {
    set other [string map {{R2 out 0 3k} {R2 out 0 4k}} $contour]
    set a [entry_of $tmp/cache_e7]
    set b [entry_of $tmp/cache_e7 $other]
    file delete -force $b
    file copy $a $b
    lassign [rerun $tmp/cache_e7 $other] c1 err c2 same whole
    list $c1 [string match [named $b "it was stored under the key [file tail $a]"] $err] $c2 $same $whole
} -result {0 1 1 1 1}

test session-entry-8 {an entry copied under another key with the key in its record changed is caught by the deck's sha256} -body {
    set other [string map {{R2 out 0 3k} {R2 out 0 4k}} $contour]
    set a [entry_of $tmp/cache_e8]
    set b [entry_of $tmp/cache_e8 $other]
    file delete -force $b
    file copy $a $b
    spit $b/entry.sha [string map [list "key [file tail $a]" "key [file tail $b]"] [slurp $b/entry.sha]]
    lassign [rerun $tmp/cache_e8 $other] c1 err c2 same whole
    list $c1 [string match [named $b "it came from another deck text (sha256 *, this deck's *)"] $err] $c2 $same $whole
} -result {0 1 1 1 1}

test session-entry-9 {a deleted contour line is named, run again and replaced, by its sha256 and, with the record matching, by the deck's lines} -body {
    set out {}
    foreach {n reason} {a "bc.txt has the sha256 *, not the recorded *" b "no line for arc(s) p/contour.2/th"} {
        set entry [entry_of $tmp/cache_e9$n]
        spit $entry/bc.txt [regsub -line {^BC arc=p/contour.2/th .*\n} [slurp $entry/bc.txt] ""]
        if {$n eq "b"} { reseal $entry }
        lassign [rerun $tmp/cache_e9$n] c1 err c2 same whole
        lappend out $c1 [string match [named $entry $reason] $err] $c2 $same $whole
    }
    set out
} -result {0 1 1 1 1 0 1 1 1 1}

# As the constraint decks do, the contour's if prints one line when it is not taken, so that an
# entry short of every contour line of a polarity is caught.
set contour_else [string map [list "    echo \"BC arc=p/contour.2/th status=measured value=40 unit=ps\"\n  end\n" \
    "    echo \"BC arc=p/contour.2/th status=measured value=40 unit=ps\"\n  else\n    echo \"BC arc=p/contour status=measured value=0 unit=points\"\n  end\n"] $contour]

test session-entry-9b {every contour line of a polarity deleted, with the record matching, is named, run again and replaced} -body {
    set entry [entry_of $tmp/cache_e9c $contour_else]
    spit $entry/bc.txt [regsub -all -line {^BC arc=p/contour\.[0-9].*\n} [slurp $entry/bc.txt] ""]
    reseal $entry
    lassign [rerun $tmp/cache_e9c $contour_else] c1 err c2 same whole
    list [string equal $contour_else $contour] $c1 \
        [string match [named $entry "no line of any branch of the if at deck line 17 (arc(s) p/contour.1, p/contour.1/th, p/contour.2, p/contour.2/th, p/contour)"] $err] \
        $c2 $same $whole
} -result {0 0 1 1 1 1}

test session-entry-10 {an empty entry folder is named and refilled, so the next run reads it} -body {
    set key [file tail [entry_of $tmp/cache_e10x]]
    file mkdir $tmp/cache_e10/$key
    lassign [rerun $tmp/cache_e10] c1 err c2 same whole
    list $c1 [string match [named $tmp/cache_e10/$key "the folder is empty"] $err] $c2 $same $whole \
        [file isfile $tmp/cache_e10/$key/bc.txt]
} -result {0 1 1 1 1 1}

test session-entry-11 {a line that lacks one field, with the record matching, is named, run again and replaced} -body {
    set entry [entry_of $tmp/cache_e11]
    edit $entry " width=0.2 count=9" " count=9"
    reseal $entry
    lassign [rerun $tmp/cache_e11] c1 err c2 same whole
    list $c1 [string match [named $entry "the line of arc p/setup lacks the field(s) width"] $err] $c2 $same $whole
} -result {0 1 1 1 1}

test session-entry-12 {a value that is not a number, a literal changed and an entry with no record are each named and run again} -body {
    set out {}
    foreach {n from to reason} {
        a value=120.5 value=12x.5 "the line of arc p/setup has value=12x.5, which is not a number"
        b unit=s unit=ns "the line of arc p/ref has unit=ns where the deck prints unit=s"
        c {} {} "it has no entry.sha"} {
        set entry [entry_of $tmp/cache_e12$n]
        if {$n eq "c"} {
            file delete $entry/entry.sha
        } else {
            edit $entry $from $to
            reseal $entry
        }
        lassign [rerun $tmp/cache_e12$n] c1 err c2 same whole
        lappend out $c1 [string match [named $entry $reason] $err] $c2 $same $whole
    }
    set out
} -result {0 1 1 1 1 0 1 1 1 1 0 1 1 1 1}

test session-entry-13 {a session whose line carries a value that is not a number fails naming its log and caches nothing} -body {
    set bad [string map {{set value = 120.5} {set value = none}} $contour]
    list [fails {bicorner::session::run $bad $tmp/e13 -arcs $pair -cache $tmp/cache_e13}] \
        [glob -nocomplain -directory $tmp/cache_e13 *]
} -result [list "$tmp/e13/ngspice.log: the line of arc p/setup has value=none, which is not a number (deck $tmp/e13/deck.sp)" {}]

test session-entry-14 {echo_plan: the branches of a deck's ifs and their lines; loops and arcs named by a variable are left out} -body {
    set plan [bicorner::session::echo_plan "* t\n.control\necho \"BC arc=a status=measured\"\nif \$x eq 1\n  echo \"BC arc=b v=\$y\"\nelse\n  echo \"BC arc=c v=0\"\nend\nwhile \$k < 3\n  echo \"BC arc=d v=1\"\nend\necho \"BC arc=\$n v=1\"\n.endc\necho \"BC arc=e\"\n"]
    list [lmap t [dict get $plan templates] {list [dict get $t arc] [dict get $t path] [dict get $t line]}] [dict get $plan ifs]
} -result {{{a {} 3} {b 1.0 5} {c 1.1 7}} {1 {parent {} branches 2 line 4}}}

test session-entry-15 {gaps: no line of either branch of an if with an else is missing, a line of one branch is enough} -body {
    set deck "* t\n.control\necho \"BC arc=a status=measured\"\nif \$x eq 1\n  echo \"BC arc=b status=measured\"\nelse\n  echo \"BC arc=c status=measured\"\nend\n.endc\n"
    list [bicorner::session::gaps {{arc a status measured}} $deck] \
        [bicorner::session::gaps {{arc a status measured} {arc c status measured}} $deck] \
        [bicorner::session::gaps {{arc b status measured}} $deck]
} -result {{no line of any branch of the if at deck line 4 (arc(s) b, c)} {} {no line for arc(s) a}}

test session-entry-16 {key: a missing include names the deck file when it is given} -body {
    fails {bicorner::session::key "* k\n.include $tmp/none.sp\n" "" -deck /r/deck.sp}
} -result "/r/deck.sp:2: includes $tmp/none.sp, which does not exist"

# key

test session-key-1 {key: changing the text of an included file changes the key (R9)} -body {
    spit $tmp/k1/inc.sp "R1 a 0 1\n"
    set deck "* k1\n.include $tmp/k1/inc.sp\nV1 a 0 1\n.end\n"
    set init [bicorner::session::spiceinit]
    set a [bicorner::session::key $deck $init]
    set b [bicorner::session::key $deck $init]
    # Same size, same second: only the content tells the two apart.
    spit $tmp/k1/inc.sp "R1 a 0 2\n"
    set c [bicorner::session::key $deck $init]
    list [string equal $a $b] [string equal $a $c] [regexp {^[0-9a-f]{64}$} $a]
} -result {1 0 1}

test session-key-2 {key: one deck text under two project roots gives one key (R10)} -body {
    foreach r {rootA rootB/deeper} {
        spit $tmp/$r/decks/inc.sp "R1 a 0 1\n"
    }
    set keys {}
    foreach r {rootA rootB/deeper} {
        set deck "* k2\n.include $tmp/$r/decks/inc.sp\nV1 a 0 1\n* made under $tmp/$r\n.end\n"
        lappend keys [bicorner::session::key $deck [bicorner::session::spiceinit] -root $tmp/$r]
    }
    # Without the root replaced, the same two texts differ.
    set deck "* k2\n.include $tmp/rootB/deeper/decks/inc.sp\nV1 a 0 1\n* made under $tmp/rootB/deeper\n.end\n"
    lappend keys [bicorner::session::key $deck [bicorner::session::spiceinit] -root $tmp/rootA]
    list [string equal [lindex $keys 0] [lindex $keys 1]] [string equal [lindex $keys 0] [lindex $keys 2]]
} -result {1 0}

test session-key-3 {key: the .spiceinit text is part of the key} -body {
    set deck "* k3\nV1 a 0 1\n.end\n"
    string equal [bicorner::session::key $deck "set num_threads=1\n"] [bicorner::session::key $deck "set num_threads=2\n"]
} -result 0

test session-key-4 {key: a missing included file fails naming it and the line} -body {
    fails {bicorner::session::key "* k4\nV1 a 0 1\n.include \"$tmp/k4/none.sp\"\n" ""}
} -result "deck text line 3: includes $tmp/k4/none.sp, which does not exist"

test session-key-5 {key: nested relative includes resolve against the including file} -body {
    spit $tmp/k5/top.sp ".include sub/mid.sp\n"
    spit $tmp/k5/sub/mid.sp ".inc 'leaf.sp'\n"
    spit $tmp/k5/sub/leaf.sp "R1 a 0 1\n"
    set deck "* k5\n.include $tmp/k5/top.sp\n"
    set a [bicorner::session::key $deck ""]
    spit $tmp/k5/sub/leaf.sp "R1 a 0 3\n"
    set b [bicorner::session::key $deck ""]
    file delete $tmp/k5/sub/leaf.sp
    list [string equal $a $b] [fails {bicorner::session::key $deck ""}]
} -result [list 0 "$tmp/k5/sub/mid.sp:1: includes $tmp/k5/sub/leaf.sp, which does not exist"]

test session-key-6 {key: `.lib FILE SECTION` reaches the files of that section only} -body {
    spit $tmp/k6/lib.sp "* lib\n.lib one\n.include one.sp\n.endl one\n.lib two\n.include two.sp\n.endl two\n"
    spit $tmp/k6/one.sp "R1 a 0 1\n"
    spit $tmp/k6/two.sp "R1 a 0 1\n"
    set deck "* k6\n.lib \"$tmp/k6/lib.sp\" one\n"
    set a [bicorner::session::key $deck ""]
    spit $tmp/k6/two.sp "R1 a 0 2\n"
    set b [bicorner::session::key $deck ""]
    spit $tmp/k6/one.sp "R1 a 0 2\n"
    set c [bicorner::session::key $deck ""]
    list [string equal $a $b] [string equal $b $c] \
        [fails {bicorner::session::key "* k6\n.lib $tmp/k6/lib.sp three\n" ""}]
} -result [list 1 0 "$tmp/k6/lib.sp: no section `.lib three`"]

test session-key-7 {key: a `.lib` section without its `.endl` fails naming the file and the section's line} -body {
    spit $tmp/k7/lib.sp "* lib\n.lib one\n.include one.sp\n"
    fails {bicorner::session::key "* k7\n.lib $tmp/k7/lib.sp one\n" ""}
} -result "$tmp/k7/lib.sp:2: `.lib one` has no `.endl`"

test session-key-7b {key: an include cycle fails naming the chain} -body {
    spit $tmp/k7/a.sp ".include b.sp\n"
    spit $tmp/k7/b.sp "* b\n.include a.sp\n"
    fails {bicorner::session::key "* k7\n.include $tmp/k7/a.sp\n" ""}
} -result "$tmp/k7/b.sp:2: includes $tmp/k7/a.sp again: $tmp/k7/a.sp -> $tmp/k7/b.sp -> $tmp/k7/a.sp"

test session-key-8 {key: a relative include in the deck text needs -dir} -body {
    spit $tmp/k8/inc.sp "R1 a 0 1\n"
    list [fails {bicorner::session::key "* k8\n.include inc.sp\n" ""}] \
        [regexp {^[0-9a-f]{64}$} [bicorner::session::key "* k8\n.include inc.sp\n" "" -dir $tmp/k8]]
} -result {{deck text line 2: includes the relative path inc.sp, and no folder is given to resolve it} 1}

test session-key-9 {key: the ngspice version line names ngspice-45} -body {
    bicorner::session::version
} -match glob -result {*ngspice-45*}

# kit files through $BICORNER_INPUTS_SHA

# SCRIPT with PDK_ROOT set to $tmp/kit and BICORNER_INPUTS_SHA to INPUTS, both restored after
proc with_kit {inputs script} {
    set saved {}
    foreach var {PDK_ROOT BICORNER_INPUTS_SHA} {
        if {[info exists ::env($var)]} {
            dict set saved $var $::env($var)
        }
    }
    set ::env(PDK_ROOT) $::tmp/kit
    set ::env(BICORNER_INPUTS_SHA) $inputs
    set code [catch {uplevel 1 $script} result]
    foreach var {PDK_ROOT BICORNER_INPUTS_SHA} {
        unset -nocomplain ::env($var)
        if {[dict exists $saved $var]} {
            set ::env($var) [dict get $saved $var]
        }
    }
    return -code $code $result
}

test session-inputs-1 {kit_sha: a recorded line with the same size and mtime is taken as written} -setup {
    unset -nocomplain st
} -body {
    spit $tmp/kit/a.spice "R1 a 0 1\n"
    file stat $tmp/kit/a.spice st
    set recorded [string repeat ab 32]
    spit $tmp/in1.sha "$recorded $st(size) $st(mtime) $tmp/kit/a.spice\n"
    with_kit $tmp/in1.sha {
        list [string equal [bicorner::session::kit_sha $tmp/kit/a.spice] $recorded] [bicorner::session::is_kit_file $tmp/kit/a.spice]
    }
} -result {1 1}

test session-inputs-2 {kit_sha: a line whose size differs is recomputed and rewritten} -setup {
    unset -nocomplain st
} -body {
    spit $tmp/kit/b.spice "R1 a 0 1\n"
    file stat $tmp/kit/b.spice st
    spit $tmp/in2.sha "[string repeat cd 32] [expr {$st(size) + 1}] $st(mtime) $tmp/kit/b.spice\n"
    with_kit $tmp/in2.sha {
        set sha [bicorner::session::kit_sha $tmp/kit/b.spice]
    }
    set true [lindex [exec sha256sum $tmp/kit/b.spice] 0]
    list [string equal $sha $true] [string equal [slurp $tmp/in2.sha] "$true $st(size) $st(mtime) $tmp/kit/b.spice\n"]
} -result {1 1}

test session-inputs-3 {kit_sha: a line whose mtime differs is recomputed} -setup {
    unset -nocomplain st
} -body {
    spit $tmp/kit/c.spice "R1 a 0 1\n"
    file stat $tmp/kit/c.spice st
    spit $tmp/in3.sha "[string repeat ef 32] $st(size) [expr {$st(mtime) - 1}] $tmp/kit/c.spice\n"
    with_kit $tmp/in3.sha {
        set sha [bicorner::session::kit_sha $tmp/kit/c.spice]
    }
    string equal $sha [lindex [exec sha256sum $tmp/kit/c.spice] 0]
} -result 1
unset -nocomplain st

test session-inputs-4 {kit_sha: a garbled line of the inputs file fails naming file and line} -body {
    spit $tmp/kit/d.spice "R1 a 0 1\n"
    spit $tmp/in4.sha "[string repeat 01 32] 9 0 $tmp/kit/x.spice\nnot a hash line\n"
    with_kit $tmp/in4.sha {
        fails {bicorner::session::kit_sha $tmp/kit/d.spice}
    }
} -result "$tmp/in4.sha:2: not `SHA256 SIZE MTIME PATH`: \"not a hash line\""

test session-inputs-5 {kit_sha: a kit file is hashed once per process, even if it changes} -body {
    spit $tmp/kit/e.spice "R1 a 0 1\n"
    with_kit "" {
        set a [bicorner::session::kit_sha $tmp/kit/e.spice]
        spit $tmp/kit/e.spice "R1 a 0 2\n"
        set b [bicorner::session::kit_sha $tmp/kit/e.spice]
    }
    string equal $a $b
} -result 1

file delete -force $tmp
cleanupTests
