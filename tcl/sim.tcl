# sim.tcl: one ngspice session. Writes the deck and .spiceinit into a run folder, runs
# `ngspice -b deck.sp` there, parses the `BC key=value ...` lines it prints and caches them under
# the sha256 of the deck text (project root replaced by @ROOT@), the files the deck includes,
# the .spiceinit text and the ngspice version line.

namespace eval ::bicorner::sim {
    # Per-process memo: the ngspice version line; {PATH {SIZE MTIME SHA}} of kit files; the
    # hashes that each kit file (and .lib section) reaches, keyed by {PATH SECTION}; the
    # inputs file ($BICORNER_INPUTS_SHA) as first read, keyed by its path.
    variable memo [dict create version "" kit {} reach {} inputs {}]
    # The .spiceinit of every session: the kit's spinit settings and one thread.
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    # Values that an arc's status line may carry.
    variable statuses {converged unbracketed unconverged measured unflat ramp_bound}
}

# Returns the .spiceinit text that sim::run writes into every run folder.
proc ::bicorner::sim::spiceinit {} {
    variable spiceinit
    return $spiceinit
}

# Returns the list of dicts, one per `BC key=value ...` line of the session output TEXT, in order;
# DECK and LOG name the deck and log files in errors.
proc ::bicorner::sim::parse_bc {text deck log} {
    variable statuses
    set where "(deck $deck, log $log)"
    set lines {}
    set status_at {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^BC(\s|$)} $line]} continue
        set tokens [regexp -all -inline {\S+} [string range $line 2 end]]
        if {![llength $tokens]} {
            error "sim: BC line without key=value at log line $n: \"$line\" $where"
        }
        set d [dict create]
        foreach token $tokens {
            set eq [string first = $token]
            if {$eq < 0} {
                error "sim: BC token \"$token\" has no = at log line $n: \"$line\" $where"
            }
            set key [string range $token 0 $eq-1]
            if {$key eq ""} {
                error "sim: BC token \"$token\" has an empty key at log line $n: \"$line\" $where"
            }
            if {[dict exists $d $key]} {
                error "sim: BC key $key given twice at log line $n: \"$line\" $where"
            }
            dict set d $key [string range $token $eq+1 end]
        }
        if {[dict exists $d status]} {
            if {[dict get $d status] ni $statuses} {
                error "sim: BC status \"[dict get $d status]\" is not one of [join $statuses {, }]\
                    at log line $n $where"
            }
            if {![dict exists $d arc] || [dict get $d arc] eq ""} {
                error "sim: BC status line without arc= at log line $n $where"
            }
            set arc [dict get $d arc]
            if {[dict exists $status_at $arc]} {
                error "sim: arc $arc has a second status line at log line $n (first at log line\
                    [dict get $status_at $arc]) $where"
            }
            dict set status_at $arc $n
        }
        lappend lines $d
    }
    if {![llength $lines]} {
        error "sim: the session printed no BC line $where"
    }
    return $lines
}

# Returns "" when every arc of IDS has a status line in LINES (from parse_bc), else an error text.
proc ::bicorner::sim::missing_arcs {lines ids} {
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

# Returns the sha256 (hex) of the file PATH, computed by sha256sum.
proc ::bicorner::sim::file_sha {path} {
    if {[auto_execok sha256sum] eq ""} {
        error "sim: sha256sum not found on PATH"
    }
    if {[catch {exec sha256sum -- $path} out]} {
        error "sim: sha256sum failed on $path: $out"
    }
    if {![regexp {^\\?([0-9a-f]{64})\s} $out -> sha]} {
        error "sim: sha256sum printed no hash for $path: $out"
    }
    return $sha
}

# Returns 1 when PATH lies under the kit ($PDK_ROOT), whose files are hashed once per process.
proc ::bicorner::sim::is_kit_file {path} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return 0
    }
    set kit [file split [file normalize $::env(PDK_ROOT)]]
    set parts [file split [file normalize $path]]
    return [expr {[lrange $parts 0 [llength $kit]-1] eq $kit}]
}

# Returns the dict {PATH {SIZE MTIME SHA}} read from the inputs file FILE (lines
# `SHA256 SIZE MTIME PATH`); a missing file gives {}.
proc ::bicorner::sim::read_inputs {file} {
    set out {}
    if {![file exists $file]} {
        return $out
    }
    set f [open $file r]
    set text [read $f]
    close $f
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {![regexp {^([0-9a-f]{64}) ([0-9]+) (-?[0-9]+) (.+)$} $line -> sha size mtime path]} {
            error "sim: $file line $n is not `SHA256 SIZE MTIME PATH`: \"$line\""
        }
        dict set out $path [list $size $mtime $sha]
    }
    return $out
}

# Returns nothing; writes the dict ENTRIES {PATH {SIZE MTIME SHA}} to the inputs file FILE
# through a temporary file and a rename, so that parallel sessions never leave half a file.
proc ::bicorner::sim::write_inputs {file entries} {
    set tmp $file.[pid].[clock microseconds].tmp
    set f [open $tmp w]
    dict for {path e} $entries {
        lassign $e size mtime sha
        puts $f "$sha $size $mtime $path"
    }
    close $f
    file rename -force $tmp $file
}

# Returns the sha256 of the kit file PATH: from this process's memo, else from the inputs file
# named by $BICORNER_INPUTS_SHA when its size and mtime still match, else sha256sum.
proc ::bicorner::sim::kit_sha {path} {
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

# Returns the sha256 of the file PATH (kit files through kit_sha, others each time).
proc ::bicorner::sim::input_sha {path} {
    if {[is_kit_file $path]} {
        return [kit_sha $path]
    }
    return [file_sha $path]
}

# Returns the list of sha256 of every file that the lines LINES reach through .include and
# `.lib FILE SECTION` lines, recursively, in order; DIR resolves relative paths ("" = none
# allowed), FROM names the text in errors, CHAIN holds the files being read (cycle check).
proc ::bicorner::sim::reach {lines dir from chain} {
    set out {}
    set n 0
    foreach line $lines {
        incr n
        set ref [::bicorner::deck::include_ref $line]
        if {$ref eq ""} continue
        lassign $ref target section
        if {[file pathtype $target] ne "absolute"} {
            if {$dir eq ""} {
                error "sim: $from line $n includes the relative path $target, and no folder is\
                    given to resolve it"
            }
            set target [file join $dir $target]
        }
        set path [::bicorner::deck::lexical $target]
        if {![file isfile $path]} {
            error "sim: $from line $n includes $path, which does not exist"
        }
        if {$path in $chain} {
            error "sim: $from line $n includes $path again: [join [concat $chain [list $path]] { -> }]"
        }
        lappend out [input_sha $path]
        lappend out {*}[reach_file $path $section [concat $chain [list $path]]]
    }
    return $out
}

# Returns the list of sha256 of the files that the file PATH (its section SECTION if not "")
# reaches; for a kit file the list is kept for the rest of the process.
proc ::bicorner::sim::reach_file {path section chain} {
    variable memo
    set kit [is_kit_file $path]
    if {$kit && [dict exists $memo reach [list $path $section]]} {
        return [dict get $memo reach [list $path $section]]
    }
    set text [slurp $path]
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

# Returns the version line of `ngspice -v` (asked once per process).
proc ::bicorner::sim::version {} {
    variable memo
    if {[dict get $memo version] ne ""} {
        return [dict get $memo version]
    }
    if {[auto_execok ngspice] eq ""} {
        error "sim: ngspice not found on PATH"
    }
    catch {exec ngspice -v 2>@1} out
    foreach line [split $out \n] {
        if {[regexp {ngspice-[0-9]} $line]} {
            dict set memo version [string trim $line]
            return [dict get $memo version]
        }
    }
    error "sim: `ngspice -v` printed no version line: $out"
}

# Returns the cache key (sha256 hex) of a session with deck text DECKTEXT and .spiceinit text
# SPICEINIT; -root ROOT is the project root replaced by @ROOT@, -dir DIR the deck's folder.
proc ::bicorner::sim::key {decktext spiceinit args} {
    set root $::bicorner::root
    set dir ""
    if {[llength $args] % 2} {
        error "sim::key: option [lindex $args end] has no value"
    }
    foreach {opt value} $args {
        switch -- $opt {
            -root { set root $value }
            -dir { set dir $value }
            default { error "sim::key: unknown option $opt (expected -root ROOT or -dir DIR)" }
        }
    }
    if {$root eq ""} {
        error "sim::key: the project root is empty"
    }
    package require sha256
    set text [string map [list $root @ROOT@] $decktext]
    set shas [reach [split $decktext \n] $dir "deck text" {}]
    set all [list deck $text includes $shas spiceinit $spiceinit ngspice [version]]
    return [::sha2::sha256 -hex [encoding convertto utf-8 $all]]
}

# Returns the text of file PATH.
proc ::bicorner::sim::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Returns nothing; writes TEXT to the file PATH.
proc ::bicorner::sim::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Returns nothing; stores the session's deck, log and BC lines under CACHE/KEY, written into a
# temporary folder and renamed, so a parallel session with the same key never sees half an entry.
proc ::bicorner::sim::store {cache key deck log bctext} {
    file mkdir $cache
    set tmp [file join $cache .tmp.$key.[pid].[clock microseconds]]
    file mkdir $tmp
    file copy $deck [file join $tmp deck.sp]
    file copy $log [file join $tmp ngspice.log]
    spit [file join $tmp bc.txt] $bctext
    set entry [file join $cache $key]
    # `file rename` moves TMP into ENTRY when ENTRY is already a folder (a parallel session with
    # the same key stored first); that copy is removed and the first entry kept.
    if {[file isdirectory $entry]} {
        file delete -force $tmp
        return
    }
    if {[catch {file rename $tmp $entry} err]} {
        file delete -force $tmp
        if {![file isdirectory $entry]} {
            error "sim: cannot store cache entry $entry: $err"
        }
    }
    set inner [file join $entry [file tail $tmp]]
    if {[file exists $inner]} {
        file delete -force $inner
    }
}

# Returns a dict {lines LIST key KEY cached 0|1 deck PATH log PATH}: LIST the BC lines (dicts) of
# the session that runs DECKTEXT in RUNDIR; -arcs IDS the arcs that must each print a status
# line, -cache DIR the cache folder, -root ROOT the project root for the key.
proc ::bicorner::sim::run {decktext rundir args} {
    return [finish [start $decktext $rundir {*}$args]]
}

# Returns the results of several sessions, in order, with at most JOBS ngspice processes at
# once; each of SESSIONS is a list {DECKTEXT RUNDIR ?options?} as sim::run takes. The first
# failing session's error is raised after all have ended.
proc ::bicorner::sim::run_many {jobs sessions} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "sim::run_many: jobs must be a positive integer, not \"$jobs\""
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

# Returns 1 when the session of JOB (from sim::start) has ended, else 0.
proc ::bicorner::sim::ended {job} {
    if {[dict get $job state] ne "running"} { return 1 }
    return [file exists [dict get $job codefile]]
}

# Returns a job dict for one session: from the cache when its key is there (state cached), else
# with ngspice started in the background in RUNDIR (state running). Options as sim::run.
proc ::bicorner::sim::start {decktext rundir args} {
    set ids ""
    set cache ""
    set root $::bicorner::root
    set have_arcs 0
    if {[llength $args] % 2} {
        error "sim::run: option [lindex $args end] has no value"
    }
    foreach {opt value} $args {
        switch -- $opt {
            -arcs { set ids $value; set have_arcs 1 }
            -cache { set cache $value }
            -root { set root $value }
            default { error "sim::run: unknown option $opt (expected -arcs, -cache, -root)" }
        }
    }
    if {!$have_arcs} {
        error "sim::run: -arcs IDS is required"
    }
    file mkdir $rundir
    set rundir [file normalize $rundir]
    set deck [file join $rundir deck.sp]
    set log [file join $rundir ngspice.log]
    set codefile [file join $rundir exit.code]
    spit $deck $decktext
    spit [file join $rundir .spiceinit] [spiceinit]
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
        error "sim: ngspice not found on PATH (deck $deck)"
    }
    file delete $log $codefile
    set script {cd "$1" && { OMP_NUM_THREADS=1 ngspice -b deck.sp >ngspice.log 2>&1; echo $? > exit.code.tmp; mv exit.code.tmp exit.code; }}
    exec /bin/sh -c $script sh $rundir &
    return $job
}

# Returns the result dict of sim::run for JOB, waiting for its ngspice to end; raises the
# session's error (a non-zero exit, an unparsed BC line, an arc without a status line).
proc ::bicorner::sim::finish {job} {
    dict with job {}
    if {$state eq "cached"} {
        set clog [file join $entry ngspice.log]
        set lines [parse_bc [slurp [file join $entry bc.txt]] $deck $clog]
        set miss [missing_arcs $lines $ids]
        if {$miss ne ""} {
            error "sim: cache entry $entry: $miss (deck $deck, log $clog)"
        }
        return [dict create lines $lines key $key cached 1 deck $deck log $clog]
    }
    while {![file exists $codefile]} { after 50 }
    set code [string trim [slurp $codefile]]
    if {$code ne "0"} {
        if {[string is integer -strict $code] && $code > 128} {
            set why "ngspice was killed by signal [expr {$code - 128}]"
        } else {
            set why "ngspice exited with status $code"
        }
        error "sim: $why (deck $deck, log $log)"
    }
    if {![file isfile $log]} {
        error "sim: ngspice wrote no log (deck $deck, log $log)"
    }
    set text [slurp $log]
    set lines [parse_bc $text $deck $log]
    set miss [missing_arcs $lines $ids]
    if {$miss ne ""} {
        error "sim: $miss (deck $deck, log $log)"
    }
    if {$cache ne ""} {
        set bc [lsearch -all -inline -regexp [split $text \n] {^BC(\s|$)}]
        store [file normalize $cache] $key $deck $log [join $bc \n]\n
    }
    return [dict create lines $lines key $key cached 0 deck $deck log $log]
}
