# ngspice sessions and their cache. A session writes its deck and .spiceinit into a run folder,
# runs `ngspice -b deck.sp` there and reads back the `BC key=value ...` lines it prints. These are
# cached under a sha256 of the deck text (project root replaced by @ROOT@), of every file the deck
# includes, of the .spiceinit text and of the ngspice version line.

namespace eval ::bicorner::session {
    namespace path ::bicorner
    # per-process memo: the ngspice version line, {PATH {SIZE MTIME SHA}} of kit files, the hashes
    # each kit file reaches keyed by {PATH SECTION}, and each inputs file as first read
    variable memo [dict create version "" kit {} reach {} inputs {}]
    # the kit's spinit settings and one thread
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    # values of an arc's status
    variable statuses {converged unbracketed unconverged measured unflat ramp_bound}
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

# sha256 in hex. -root ROOT is the project root, replaced by @ROOT@; -dir DIR the deck's folder.
proc ::bicorner::session::key {decktext spiceinit args} {
    set options [dict merge [dict create root $::bicorner::root dir ""] \
        [util::options "cache key" $args {root dir}]]
    set root [dict get $options root]
    set dir [dict get $options dir]
    if {$root eq ""} {
        error "the project root for the cache key is empty"
    }

    package require sha256
    set text [string map [list $root @ROOT@] $decktext]
    set shas [reach [split $decktext \n] $dir "" {}]
    set all [list deck $text includes $shas spiceinit $spiceinit ngspice [version]]
    return [::sha2::sha256 -hex [encoding convertto utf-8 $all]]
}

# The entry CACHE/KEY is written into a temporary folder and renamed, so a parallel session with
# the same key never sees half an entry.
proc ::bicorner::session::store {cache key deck log bctext} {
    file mkdir $cache
    set tmp [file join $cache .tmp.$key.[pid].[clock microseconds]]
    file mkdir $tmp
    file copy $deck [file join $tmp deck.sp]
    file copy $log [file join $tmp ngspice.log]
    util::write_file [file join $tmp bc.txt] $bctext

    set entry [file join $cache $key]
    # `file rename` moves TMP into ENTRY when ENTRY is already a folder, because a parallel
    # session with the same key stored first. That copy is removed and the first entry kept.
    if {[file isdirectory $entry]} {
        file delete -force $tmp
        return
    }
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

# A job dict in state cached when the key is in the cache, else running, with ngspice started in
# the background. Options as for run.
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
    set key [key $decktext [spiceinit] -root $root -dir $rundir]

    set job [dict create ids $ids cache $cache key $key deck $deck log $log codefile $codefile state running]
    if {$cache ne ""} {
        set entry [file join [file normalize $cache] $key]
        if {[file isfile [file join $entry bc.txt]]} {
            dict set job state cached
            dict set job entry $entry
            return $job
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
        set clog [file join $entry ngspice.log]
        set bcfile [file join $entry bc.txt]
        set lines [parse_bc [util::read_file $bcfile] $deck $bcfile]
        set miss [missing_arcs $lines $ids]
        if {$miss ne ""} {
            error "$bcfile: $miss (deck $deck, log $clog)"
        }
        return [dict create lines $lines key $key cached 1 deck $deck log $clog]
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

    set text [util::read_file $log]
    set lines [parse_bc $text $deck $log]
    set miss [missing_arcs $lines $ids]
    if {$miss ne ""} {
        error "$log: $miss (deck $deck)"
    }

    if {$cache ne ""} {
        set bc [lsearch -all -inline -regexp [split $text \n] {^BC(\s|$)}]
        store [file normalize $cache] $key $deck $log [join $bc \n]\n
    }
    return [dict create lines $lines key $key cached 0 deck $deck log $log]
}
