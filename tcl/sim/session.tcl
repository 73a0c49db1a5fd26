# ngspice sessions and their cache. A session writes its deck and .spiceinit into a run folder,
# runs `ngspice -b deck.sp` there and reads back the `BC key=value ...` lines it prints. These are
# cached under a sha256 of the deck text (project root replaced by @ROOT@), of every file the deck
# includes, of the .spiceinit text and of the ngspice version line. An entry is read only whole:
# its record must match the key, the deck and its result file, and its lines must be every line
# the deck prints, else it is named, run again and replaced.

namespace eval ::bicorner::session {
    namespace path ::bicorner
    # per-process memo: the ngspice version line, {PATH {SIZE MTIME SHA}} of kit files, the hashes
    # each kit file reaches keyed by {PATH SECTION}, and each inputs file as first read
    variable memo [dict create version "" kit {} reach {} inputs {}]
    # the kit's spinit settings and one thread
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    # values of an arc's status
    variable statuses {converged unbracketed unconverged measured unflat ramp_bound}
    # longest list of arcs a message names
    variable named_arcs 6
}

proc ::bicorner::session::spiceinit {} {
    variable spiceinit
    return $spiceinit
}

# One dict per `BC key=value ...` line of TEXT, in order. TEXT is read from LOG, and DECK is
# named in errors.
proc ::bicorner::session::parse_bc {text deck log} {
    variable statuses
    set lines {}
    set status_at {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^BC(\s|$)} $line]} continue
        set tokens [regexp -all -inline {\S+} [string range $line 2 end]]
        if {![llength $tokens]} {
            error "$log:$n: BC line without key=value: \"$line\" (deck $deck)"
        }

        set d [dict create]
        foreach token $tokens {
            set eq [string first = $token]
            if {$eq < 0} {
                error "$log:$n: BC token \"$token\" has no =: \"$line\" (deck $deck)"
            }
            set key [string range $token 0 $eq-1]
            if {$key eq ""} {
                error "$log:$n: BC token \"$token\" has an empty key: \"$line\" (deck $deck)"
            }
            if {[dict exists $d $key]} {
                error "$log:$n: BC key $key given twice: \"$line\" (deck $deck)"
            }
            dict set d $key [string range $token $eq+1 end]
        }

        # status lines
        if {[dict exists $d status]} {
            if {[dict get $d status] ni $statuses} {
                error "$log:$n: BC status \"[dict get $d status]\" is not one of\
                    [join $statuses {, }] (deck $deck)"
            }
            if {![dict exists $d arc] || [dict get $d arc] eq ""} {
                error "$log:$n: BC status line without arc= (deck $deck)"
            }
            set arc [dict get $d arc]
            if {[dict exists $status_at $arc]} {
                error "$log:$n: arc $arc has a second status line (first at line\
                    [dict get $status_at $arc]) (deck $deck)"
            }
            dict set status_at $arc $n
        }
        lappend lines $d
    }
    if {![llength $lines]} {
        error "$log: the session printed no BC line (deck $deck)"
    }
    return $lines
}

# "" when every arc of IDS has a status line in LINES, else the error text
proc ::bicorner::session::missing_arcs {lines ids} {
    set have {}
    foreach d $lines {
        if {[dict exists $d status]} {
            dict set have [dict get $d arc] 1
        }
    }

    set missing {}
    foreach id $ids {
        if {![dict exists $have $id]} {
            lappend missing $id
        }
    }
    if {[llength $missing]} {
        return "no status line (BC arc=ID status=...) for arc(s) [join $missing {, }]"
    }
    return ""
}

proc ::bicorner::session::file_sha {path} {
    if {[auto_execok sha256sum] eq ""} {
        error "sha256sum not found on PATH"
    }
    if {[catch {exec sha256sum -- $path} out]} {
        error "$path: sha256sum failed: $out"
    }
    if {![regexp {^\\?([0-9a-f]{64})\s} $out -> sha]} {
        error "$path: sha256sum printed no hash: $out"
    }
    return $sha
}

# kit files, under $PDK_ROOT, are hashed once per process
proc ::bicorner::session::is_kit_file {path} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return 0
    }
    set kit [file split [file normalize $::env(PDK_ROOT)]]
    set parts [file split [file normalize $path]]
    return [expr {[lrange $parts 0 [llength $kit]-1] eq $kit}]
}

# The inputs file holds lines `SHA256 SIZE MTIME PATH`, read into a dict {PATH {SIZE MTIME SHA}}.
# A missing file gives {}.
proc ::bicorner::session::read_inputs {file} {
    set out {}
    if {![file exists $file]} {
        return $out
    }
    set n 0
    foreach line [split [util::read_file $file] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {![regexp {^([0-9a-f]{64}) ([0-9]+) (-?[0-9]+) (.+)$} $line -> sha size mtime path]} {
            error "$file:$n: not `SHA256 SIZE MTIME PATH`: \"$line\""
        }
        dict set out $path [list $size $mtime $sha]
    }
    return $out
}

proc ::bicorner::session::write_inputs {file entries} {
    set text ""
    dict for {path e} $entries {
        lassign $e size mtime sha
        append text "$sha $size $mtime $path\n"
    }
    util::write_file $file $text
}

# From this process's memo, else from the inputs file $BICORNER_INPUTS_SHA while the size and
# mtime still match, else sha256sum.
proc ::bicorner::session::kit_sha {path} {
    variable memo
    set kit [dict get $memo kit]
    if {[dict exists $kit $path]} {
        return [lindex [dict get $kit $path] 2]
    }

    file stat $path st
    set size $st(size)
    set mtime $st(mtime)
    set inputs ""
    if {[info exists ::env(BICORNER_INPUTS_SHA)] && $::env(BICORNER_INPUTS_SHA) ne ""} {
        set inputs $::env(BICORNER_INPUTS_SHA)
    }

    set sha ""
    if {$inputs ne ""} {
        if {![dict exists $memo inputs $inputs]} {
            dict set memo inputs $inputs [read_inputs $inputs]
        }
        set known [dict get $memo inputs $inputs]
        if {[dict exists $known $path]} {
            lassign [dict get $known $path] ksize kmtime ksha
            if {$ksize == $size && $kmtime == $mtime} {
                set sha $ksha
            }
        }
    }

    if {$sha eq ""} {
        set sha [file_sha $path]
        if {$inputs ne ""} {
            # Read again just before writing, to keep what parallel sessions added meanwhile.
            set known [read_inputs $inputs]
            dict set known $path [list $size $mtime $sha]
            write_inputs $inputs $known
        }
    }
    dict set memo kit $path [list $size $mtime $sha]
    return $sha
}

proc ::bicorner::session::input_sha {path} {
    if {[is_kit_file $path]} {
        return [kit_sha $path]
    }
    return [file_sha $path]
}

# The sha256 of every file that LINES reach through .include and `.lib FILE SECTION` lines,
# recursively, in order. DIR resolves relative paths ("" allows none), FROM is the file LINES
# come from ("" for the deck text) and CHAIN the files being read, to catch a cycle.
proc ::bicorner::session::reach {lines dir from chain} {
    set out {}
    set n 0
    foreach line $lines {
        incr n
        set ref [::bicorner::deck::include_ref $line]
        if {$ref eq ""} continue
        set at [expr {$from eq "" ? "deck text line $n" : "$from:$n"}]
        lassign $ref target section
        if {[file pathtype $target] ne "absolute"} {
            if {$dir eq ""} {
                error "$at: includes the relative path $target, and no folder is given to resolve it"
            }
            set target [file join $dir $target]
        }
        set path [::bicorner::deck::lexical $target]
        if {![file isfile $path]} {
            error "$at: includes $path, which does not exist"
        }
        if {$path in $chain} {
            error "$at: includes $path again: [join [concat $chain [list $path]] { -> }]"
        }
        lappend out [input_sha $path]
        lappend out {*}[reach_file $path $section [concat $chain [list $path]]]
    }
    return $out
}

# SECTION "" for the whole file; a kit file's list is kept for the rest of the process
proc ::bicorner::session::reach_file {path section chain} {
    variable memo
    set kit [is_kit_file $path]
    if {$kit && [dict exists $memo reach [list $path $section]]} {
        return [dict get $memo reach [list $path $section]]
    }

    set text [util::read_file $path]
    if {$section eq ""} {
        set lines [split $text \n]
    } else {
        set lines [::bicorner::deck::lib_section $text $section $path]
    }
    set out [reach $lines [file dirname $path] $path $chain]
    if {$kit} {
        dict set memo reach [list $path $section] $out
    }
    return $out
}

# `ngspice -v`, asked once per process
proc ::bicorner::session::version {} {
    variable memo
    if {[dict get $memo version] ne ""} {
        return [dict get $memo version]
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    catch {exec ngspice -v 2>@1} out
    foreach line [split $out \n] {
        if {[regexp {ngspice-[0-9]} $line]} {
            dict set memo version [string trim $line]
            return [dict get $memo version]
        }
    }
    error "`ngspice -v` printed no version line: $out"
}

# sha256 in hex. -root ROOT is the project root, replaced by @ROOT@; -dir DIR the deck's folder;
# -deck PATH the deck file that errors name.
proc ::bicorner::session::key {decktext spiceinit args} {
    set options [dict merge [dict create root $::bicorner::root dir "" deck ""] \
        [util::options "cache key" $args {root dir deck}]]
    set root [dict get $options root]
    set dir [dict get $options dir]
    if {$root eq ""} {
        error "the project root for the cache key is empty"
    }

    set text [keyed_text $decktext $root]
    set shas [reach [split $decktext \n] $dir [dict get $options deck] {}]
    set all [list deck $text includes $shas spiceinit $spiceinit ngspice [version]]
    return [text_sha $all]
}

# the deck text as the key takes it
proc ::bicorner::session::keyed_text {decktext root} {
    return [string map [list $root @ROOT@] $decktext]
}

# sha256 of TEXT in UTF-8, by sha256sum, which takes a large deck in a small part of the time
# tcllib's sha256 needs
proc ::bicorner::session::text_sha {text} {
    if {[auto_execok sha256sum] eq ""} {
        error "sha256sum not found on PATH"
    }
    set pipe [open |[list sha256sum] r+]
    fconfigure $pipe -translation binary
    puts -nonewline $pipe [encoding convertto utf-8 $text]
    chan close $pipe write
    set out [read $pipe]
    close $pipe
    if {![regexp {^([0-9a-f]{64})\s} $out -> sha]} {
        error "sha256sum printed no hash: $out"
    }
    return $sha
}

# The entry CACHE/KEY is written into a temporary folder and renamed, so a parallel session with
# the same key never sees half an entry. Its record, entry.sha, holds the key, the sha256 of the
# deck text as the key takes it (DECKSHA) and that of bc.txt, and is written last.
proc ::bicorner::session::store {cache key decksha deck log bctext} {
    file mkdir $cache
    set tmp [file join $cache .tmp.$key.[pid].[clock microseconds]]
    file mkdir $tmp
    file copy $deck [file join $tmp deck.sp]
    file copy $log [file join $tmp ngspice.log]
    util::write_file [file join $tmp bc.txt] $bctext
    set bcsha [file_sha [file join $tmp bc.txt]]
    util::write_file [file join $tmp entry.sha] "key $key\ndeck $decksha\nbc.txt $bcsha\n"

    set entry [file join $cache $key]
    # A whole entry already there was stored first by a parallel session with the same key: it is
    # kept and this copy removed. Any other folder there is replaced.
    if {[file isdirectory $entry]} {
        if {[entry_fault $entry $key $decksha] eq ""} {
            file delete -force $tmp
            return
        }
        discard $entry
    }
    # `file rename` moves TMP into ENTRY when ENTRY has become a folder meanwhile
    if {[catch {file rename $tmp $entry} err]} {
        file delete -force $tmp
        if {![file isdirectory $entry]} {
            error "$entry: cannot store cache entry: $err"
        }
    }
    set inner [file join $entry [file tail $tmp]]
    if {[file exists $inner]} {
        file delete -force $inner
    }
}

# An entry is renamed out of the way before it is deleted, so a reader sees it whole or not at
# all; a parallel session may have moved it first.
proc ::bicorner::session::discard {entry} {
    set gone [file join [file dirname $entry] .bad.[file tail $entry].[pid].[clock microseconds]]
    if {[catch {file rename $entry $gone}]} return
    file delete -force $gone
}

# "" when the record of ENTRY names KEY, the deck text's DECKSHA and the sha256 of its bc.txt,
# else what is wrong
proc ::bicorner::session::entry_fault {entry key decksha} {
    if {![file isdirectory $entry]} {
        return "it is not a folder"
    }
    set names [glob -nocomplain -tails -directory $entry * .*]
    if {![llength [lsearch -all -inline -not -regexp $names {^\.\.?$}]]} {
        return "the folder is empty"
    }
    foreach name {bc.txt entry.sha} {
        if {![file isfile [file join $entry $name]]} {
            return "it has no $name"
        }
    }

    set record {}
    if {[catch {util::read_file [file join $entry entry.sha]} text]} {
        return $text
    }
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^(key|deck|bc\.txt) ([0-9a-f]{64})$} $line -> name sha] || [dict exists $record $name]} {
            return "entry.sha holds \"$line\", not one of `key SHA256`, `deck SHA256`, `bc.txt SHA256`"
        }
        dict set record $name $sha
    }
    foreach name {key deck bc.txt} {
        if {![dict exists $record $name]} {
            return "entry.sha has no `$name SHA256` line"
        }
    }

    if {[dict get $record key] ne $key} {
        return "it was stored under the key [dict get $record key]"
    }
    if {[dict get $record deck] ne $decksha} {
        return "it came from another deck text (sha256 [dict get $record deck], this deck's $decksha)"
    }
    if {[catch {file_sha [file join $entry bc.txt]} bcsha]} {
        return $bcsha
    }
    if {$bcsha ne [dict get $record bc.txt]} {
        return "bc.txt has the sha256 $bcsha, not the recorded [dict get $record bc.txt]"
    }
    return ""
}

# {LINES ""} when ENTRY is whole for the deck DECKTEXT (DECKSHA as the key takes it, written to
# DECK) and holds a status line for every arc of IDS; else {{} REASON}. A value outside its own
# bracket in a whole entry is an error.
proc ::bicorner::session::read_entry {entry key decksha decktext ids deck} {
    set why [entry_fault $entry $key $decksha]
    if {$why ne ""} {
        return [list {} $why]
    }

    set bcfile [file join $entry bc.txt]
    if {[catch {parse_bc [util::read_file $bcfile] $deck $bcfile} lines]} {
        return [list {} $lines]
    }
    set why [missing_arcs $lines $ids]
    if {$why eq ""} {
        set why [gaps $lines $decktext]
    }
    if {$why ne ""} {
        return [list {} $why]
    }

    set bad [outside_bracket $lines]
    if {$bad ne ""} {
        error "$bcfile: $bad (deck $deck, log [file join $entry ngspice.log])"
    }
    return [list $lines ""]
}

# a number of plain decimal text, as util::number reads it
proc ::bicorner::session::is_number {text} {
    return [expr {![catch {util::number $text value}]}]
}

# "" when every line with value, lo and hi has its value within [lo, hi], else the first that
# does not
proc ::bicorner::session::outside_bracket {lines} {
    foreach d $lines {
        if {![dict exists $d value] || ![dict exists $d lo] || ![dict exists $d hi]} continue
        set text [list [dict get $d value] [dict get $d lo] [dict get $d hi]]
        if {[catch {lmap x $text {util::number $x value}} numbers]} continue
        lassign $numbers v lo hi
        if {$v < min($lo, $hi) || $v > max($lo, $hi)} {
            lassign $text v lo hi
            return "arc [dict get $d arc]: value $v lies outside its own bracket \[$lo, $hi\]"
        }
    }
    return ""
}

# ARCS joined for a message, the list cut short past named_arcs
proc ::bicorner::session::arc_list {arcs} {
    variable named_arcs
    if {[llength $arcs] <= $named_arcs} {
        return [join $arcs {, }]
    }
    return "[join [lrange $arcs 0 $named_arcs-1] {, }] and [expr {[llength $arcs] - $named_arcs}] more"
}

# The `echo "BC arc=ID ..."` lines of the deck's control blocks, each with a literal ID and
# outside every loop, as a dict {templates LIST ifs DICT}. A template is {arc ID fields {KEY
# VALUE ...} path PATH line N}, PATH the branches of the ifs around it as IF.BRANCH, outermost
# first. IFS maps each if to {parent PATH branches COUNT line N}.
proc ::bicorner::session::echo_plan {decktext} {
    set templates {}
    set ifs {}
    # frames {if ID BRANCH} and {loop}
    set stack {}
    set nif 0
    set control 0
    set n 0
    foreach raw [split $decktext \n] {
        incr n
        set line [string trim $raw]
        if {![regexp {^(\S+)} $line -> word]} continue
        set word [string tolower $word]
        if {$word eq ".control"} {
            set control 1
            continue
        }
        if {$word eq ".endc"} {
            set control 0
            set stack {}
            continue
        }
        if {!$control} continue

        switch -- $word {
            if {
                incr nif
                dict set ifs $nif [dict create parent [branch_path $stack] branches 1 line $n]
                lappend stack [list if $nif 0]
            }
            else {
                if {[lindex $stack end 0] eq "if"} {
                    set id [lindex $stack end 1]
                    set b [dict get $ifs $id branches]
                    lset stack end 2 $b
                    dict set ifs $id branches [expr {$b + 1}]
                }
            }
            while - repeat - dowhile - foreach {
                lappend stack loop
            }
            end {
                set stack [lrange $stack 0 end-1]
            }
            echo {
                if {"loop" in $stack} continue
                set text [string trim [string range $line 4 end]]
                set text [string trim $text \"]
                if {![regexp {^BC\s+(.*)$} $text -> body]} continue
                set fields {}
                foreach token [regexp -all -inline {\S+} $body] {
                    set eq [string first = $token]
                    if {$eq < 1} continue
                    lappend fields [string range $token 0 $eq-1] [string range $token $eq+1 end]
                }
                if {![dict exists $fields arc]} continue
                set arc [dict get $fields arc]
                if {$arc eq "" || [string first \$ $arc] >= 0} continue
                lappend templates [dict create arc $arc fields $fields path [branch_path $stack] line $n]
            }
        }
    }
    return [dict create templates $templates ifs $ifs]
}

# the ifs' branches of a stack of control frames
proc ::bicorner::session::branch_path {stack} {
    set path {}
    foreach frame $stack {
        if {[lindex $frame 0] eq "if"} {
            lappend path [lindex $frame 1].[lindex $frame 2]
        }
    }
    return $path
}

# What line D lacks against the deck's template FIELDS, "" when it matches: the same keys, a
# literal value as written and every value the session fills in a number (a status one of
# statuses, which parse_bc checks).
proc ::bicorner::session::field_faults {fields d} {
    set out {}
    set lacks {}
    foreach k [dict keys $fields] {
        if {![dict exists $d $k]} { lappend lacks $k }
    }
    if {[llength $lacks]} {
        lappend out "lacks the field(s) [join $lacks {, }]"
    }
    set extra {}
    foreach k [dict keys $d] {
        if {![dict exists $fields $k]} { lappend extra $k }
    }
    if {[llength $extra]} {
        lappend out "has the field(s) [join $extra {, }], which the deck does not print"
    }
    dict for {k want} $fields {
        if {$k eq "arc" || ![dict exists $d $k]} continue
        set v [dict get $d $k]
        if {[string first \$ $want] < 0} {
            if {$v ne $want} {
                lappend out "has $k=$v where the deck prints $k=$want"
            }
        } elseif {$k ne "status" && ![is_number $v]} {
            lappend out "has $k=$v, which is not a number"
        }
    }
    return $out
}

# "" when LINES hold every line the deck DECKTEXT prints, each with its template's fields, else
# what is missing. A line is required when any line of its own branch or of a branch inside it
# was printed (the deck's top level always is), and an if with an else whose branches each
# print must have printed one of them.
proc ::bicorner::session::gaps {lines decktext} {
    set plan [echo_plan $decktext]
    set templates [dict get $plan templates]

    # A template that another of its arc repeats exactly cannot be told apart: it is not required.
    set byarc {}
    set seen {}
    set loose {}
    set i 0
    foreach t $templates {
        set arc [dict get $t arc]
        dict lappend byarc $arc $i
        set sig [list $arc [dict map {k v} [dict get $t fields] {
            expr {[string first \$ $v] < 0 ? $v : "\$"}
        }]]
        if {[dict exists $seen $sig]} {
            dict set loose $i 1
            dict set loose [dict get $seen $sig] 1
        } else {
            dict set seen $sig $i
        }
        incr i
    }

    # each line against its arc's templates
    set matched {}
    foreach d $lines {
        if {![dict exists $d arc] || ![dict exists $byarc [dict get $d arc]]} continue
        set arc [dict get $d arc]
        set best {}
        set hit ""
        foreach i [dict get $byarc $arc] {
            set faults [field_faults [dict get [lindex $templates $i] fields] $d]
            if {![llength $faults]} {
                set hit $i
                break
            }
            if {![llength $best] || [llength $faults] < [llength $best]} {
                set best $faults
            }
        }
        if {$hit eq ""} {
            return "the line of arc $arc [join $best {, }]"
        }
        if {![dict exists $loose $hit]} {
            dict set matched $hit 1
        }
    }

    # branches that ran: the top level, and every branch around a printed line
    set ran [dict create {} 1]
    foreach i [dict keys $matched] {
        set path [dict get [lindex $templates $i] path]
        for {set k 1} {$k <= [llength $path]} {incr k} {
            dict set ran [lrange $path 0 $k-1] 1
        }
    }

    # lines of a branch that ran
    set missing {}
    set direct {}
    set i 0
    foreach t $templates {
        if {![dict exists $loose $i]} {
            set path [dict get $t path]
            dict lappend direct $path $i
            if {[dict exists $ran $path] && ![dict exists $matched $i]} {
                lappend missing [dict get $t arc]
            }
        }
        incr i
    }
    if {[llength $missing]} {
        return "no line for arc(s) [arc_list $missing]"
    }

    # an if with an else, each branch printing, of which no branch ran
    dict for {id f} [dict get $plan ifs] {
        set parent [dict get $f parent]
        if {[dict get $f branches] < 2 || ![dict exists $ran $parent]} continue
        set arcs {}
        set any 0
        set each 1
        for {set b 0} {$b < [dict get $f branches]} {incr b} {
            set path [concat $parent [list $id.$b]]
            if {![dict exists $direct $path]} {
                set each 0
                break
            }
            if {[dict exists $ran $path]} {
                set any 1
            }
            foreach i [dict get $direct $path] {
                lappend arcs [dict get [lindex $templates $i] arc]
            }
        }
        if {$each && !$any} {
            return "no line of any branch of the if at deck line [dict get $f line] (arc(s) [arc_list $arcs])"
        }
    }
    return ""
}

# A dict {lines LIST key KEY cached 0|1 deck PATH log PATH}, LIST the BC lines as dicts. Options:
# -arcs IDS the arcs that must each print a status line, -cache DIR, -root ROOT for the key.
proc ::bicorner::session::run {decktext rundir args} {
    return [finish [start $decktext $rundir {*}$args]]
}

# Each of SESSIONS is {DECKTEXT RUNDIR ?options?} as run takes; at most JOBS run at once. The
# first failing session's error is raised after all have ended.
proc ::bicorner::session::run_many {jobs sessions} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a positive integer, not \"$jobs\""
    }

    set pending {}
    foreach s $sessions { lappend pending $s }
    set running {}
    set results {}
    set n 0
    set first_error ""
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $jobs} {
            set pending [lassign $pending s]
            if {[catch {start {*}$s} job]} {
                if {$first_error eq ""} { set first_error $job }
                dict set results $n {}
            } else {
                dict set running $n $job
            }
            incr n
        }
        set done 0
        dict for {k job} $running {
            if {[ended $job]} {
                if {[catch {finish $job} r]} {
                    if {$first_error eq ""} { set first_error $r }
                    set r {}
                }
                dict set results $k $r
                dict unset running $k
                set done 1
            }
        }
        if {!$done && [llength $running]} { after 50 }
    }
    if {$first_error ne ""} { error $first_error }
    return [lmap k [lsort -integer [dict keys $results]] {dict get $results $k}]
}

proc ::bicorner::session::ended {job} {
    if {[dict get $job state] ne "running"} { return 1 }
    return [file exists [dict get $job codefile]]
}

# A job dict in state cached when the key's entry in the cache is whole, else running, with
# ngspice started in the background. An entry that is not whole is named on stderr, removed and
# run again. Options as for run.
proc ::bicorner::session::start {decktext rundir args} {
    set options [util::options "ngspice session" $args {arcs cache root}]
    if {![dict exists $options arcs]} {
        error "ngspice session: -arcs IDS is required"
    }
    set options [dict merge [dict create cache "" root $::bicorner::root] $options]
    set ids [dict get $options arcs]
    set cache [dict get $options cache]
    set root [dict get $options root]

    file mkdir $rundir
    set rundir [file normalize $rundir]
    set deck [file join $rundir deck.sp]
    set log [file join $rundir ngspice.log]
    set codefile [file join $rundir exit.code]
    util::write_file $deck $decktext
    util::write_file [file join $rundir .spiceinit] [spiceinit]
    set key [key $decktext [spiceinit] -root $root -dir $rundir -deck $deck]
    set decksha [text_sha [keyed_text $decktext $root]]

    set job [dict create ids $ids cache $cache key $key decksha $decksha text $decktext deck $deck \
        log $log codefile $codefile state running]
    if {$cache ne ""} {
        set entry [file join [file normalize $cache] $key]
        if {[file exists $entry]} {
            lassign [read_entry $entry $key $decksha $decktext $ids $deck] lines why
            if {$why eq ""} {
                dict set job state cached
                dict set job entry $entry
                dict set job lines $lines
                return $job
            }
            puts stderr "$entry: cache entry not trusted, $why; it is simulated again and replaced\
                (deck $deck, log $log)"
            discard $entry
        }
    }

    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH (deck $deck)"
    }
    file delete $log $codefile
    set script {cd "$1" && { OMP_NUM_THREADS=1 ngspice -b deck.sp >ngspice.log 2>&1; echo $? > exit.code.tmp; mv exit.code.tmp exit.code; }}
    exec /bin/sh -c $script sh $rundir &
    return $job
}

# Waits for the session's ngspice to end and returns the result of run
proc ::bicorner::session::finish {job} {
    dict with job {}
    if {$state eq "cached"} {
        return [dict create lines $lines key $key cached 1 deck $deck log [file join $entry ngspice.log]]
    }

    while {![file exists $codefile]} { after 50 }
    set code [string trim [util::read_file $codefile]]
    if {$code ne "0"} {
        if {[string is integer -strict $code] && $code > 128} {
            set why "ngspice was killed by signal [expr {$code - 128}]"
        } else {
            set why "ngspice exited with status $code"
        }
        error "$deck: $why (log $log)"
    }
    if {![file isfile $log]} {
        error "$deck: ngspice wrote no log $log"
    }

    set out [util::read_file $log]
    set lines [parse_bc $out $deck $log]
    set why [missing_arcs $lines $ids]
    if {$why eq ""} {
        set why [gaps $lines $text]
    }
    if {$why eq ""} {
        set why [outside_bracket $lines]
    }
    if {$why ne ""} {
        error "$log: $why (deck $deck)"
    }

    if {$cache ne ""} {
        set bc [lsearch -all -inline -regexp [split $out \n] {^BC(\s|$)}]
        store [file normalize $cache] $key $decksha $deck $log [join $bc \n]\n
    }
    return [dict create lines $lines key $key cached 0 deck $deck log $log]
}
