# The process variables of the kit's Monte Carlo models, the parameters that the screening of
# "Application-Specific Worst Case Corners Using Response Surfaces and Statistical Models" (section
# II-A) starts from. It reads a `.lib` section of the kit's model library and every file that
# section includes, finds each statistical term with the spread ngspice gives it, and follows the
# expressions from the devices the cells instantiate to tell which terms reach them.

namespace eval ::bicorner::procvars {
    namespace path ::bicorner
    variable stat_functions {agauss gauss aunif unif limit}
    variable directives {param subckt ends model include inc option options temp global end}
    # parsed expressions by text, since the kit repeats the same expression across model bins
    variable asts
    array set asts {}
    # section reads by {PATH SECTION mtime}
    variable sections {}
}

# text

# an end-of-line comment starts at `;`, `$ ` or `//`
proc ::bicorner::procvars::strip_comment {text} {
    if {[string first ";" $text] < 0 && [string first "\$" $text] < 0 && [string first "//" $text] < 0} {
        return $text
    }
    if {![regexp -indices {;|\$(?:\s|$)|//} $text at]} {
        return $text
    }
    return [string trimright [string range $text 0 [expr {[lindex $at 0] - 1}]]]
}

# Each statement of TEXT (read from PATH) between lines FIRST and LAST is {line N text TEXT starts
# {OFFSET LINE ...}}, with `+` lines joined to the statement they continue across comment and blank
# lines. STARTS maps offsets in TEXT back to physical lines.
proc ::bicorner::procvars::statements {text path {first 1} {last -1}} {
    set out {}
    set pieces {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        if {$n < $first} continue
        if {$last >= 0 && $n > $last} break
        set body [string trim [strip_comment [string trimright $raw \r]]]
        if {$body eq "" || [string index $body 0] eq "*"} continue
        if {[string index $body 0] eq "+"} {
            if {![llength $pieces]} {
                error "$path:$n: continuation line with no statement before it"
            }
            lappend pieces $n [string trim [string range $body 1 end]]
            continue
        }
        if {[llength $pieces]} { lappend out [joined $pieces] }
        set pieces [list $n $body]
    }
    if {[llength $pieces]} { lappend out [joined $pieces] }
    return $out
}

# PIECES {LINE TEXT ...} joined by blanks
proc ::bicorner::procvars::joined {pieces} {
    set starts {}
    set texts {}
    set at 0
    foreach {n t} $pieces {
        lappend starts $at $n
        lappend texts $t
        incr at [expr {[string length $t] + 1}]
    }
    return [dict create line [lindex $pieces 0] text [join $texts " "] starts $starts]
}

proc ::bicorner::procvars::line_at {st at} {
    set starts [dict get $st starts]
    set lo 0
    set hi [expr {[llength $starts] / 2 - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $starts [expr {2 * $mid}]] <= $at} { set lo $mid } else { set hi [expr {$mid - 1}] }
    }
    return [lindex $starts [expr {2 * $lo + 1}]]
}

# Every quoted, braced or parenthesised group of TEXT, delimiters too, becomes '#' characters, so
# that what stands at the top level keeps its offsets.
proc ::bicorner::procvars::mask {text} {
    foreach re {{'[^']*'} {"[^"]*"}} {
        foreach m [regexp -all -indices -inline $re $text] {
            lassign $m a b
            set text [string replace $text $a $b [string repeat # [expr {$b - $a + 1}]]]
        }
    }
    while 1 {
        set found [regexp -all -indices -inline {\([^(){}]*\)|\{[^(){}]*\}} $text]
        if {![llength $found]} break
        foreach m $found {
            lassign $m a b
            set text [string replace $text $a $b [string repeat # [expr {$b - $a + 1}]]]
        }
    }
    return $text
}

# {HEAD {{NAME VALUE OFFSET} ...}}: the words of TEXT before its first `NAME = VALUE`, and each
# assignment with the offset of its name. Only assignments outside braces, quotes and parentheses
# count.
proc ::bicorner::procvars::assignments {text} {
    set masked [mask $text]
    set marks {}
    foreach m [regexp -all -indices -inline {[A-Za-z_][A-Za-z0-9_]*\s*=} $masked] {
        lassign $m from to
        if {[string index $masked [expr {$to + 1}]] eq "="
                || ($from > 0 && ![string is space [string index $masked [expr {$from - 1}]]])} continue
        lappend marks [list $from [expr {$to + 1}] [string trimright [string range $text $from [expr {$to - 1}]]]]
    }
    if {![llength $marks]} {
        return [list $text {}]
    }
    set head [string range $text 0 [expr {[lindex $marks 0 0] - 1}]]
    set out {}
    set k 0
    foreach m $marks {
        lassign $m from value name
        incr k
        set end [expr {$k < [llength $marks] ? [lindex $marks $k 0] - 1 : [string length $text] - 1}]
        lappend out [list $name [string trim [string range $text $value $end]] $from]
    }
    return [list $head $out]
}

# split at blanks outside braces, quotes and parentheses
proc ::bicorner::procvars::words {text} {
    set out {}
    set at 0
    foreach w [split [mask $text] " \t"] {
        set n [string length $w]
        if {$n} {
            lappend out [string range $text $at [expr {$at + $n - 1}]]
        }
        incr at [expr {$n + 1}]
    }
    return $out
}

# expressions

# digits, exponent and a scale suffix such as u or meg
proc ::bicorner::procvars::spice_number {text} {
    regexp {^([0-9]*\.?[0-9]*)(?:[eE]([+-]?[0-9]+))?([A-Za-z]*)$} $text -> mantissa exp suffix
    if {$exp eq ""} { set exp 0 }
    set s [string tolower $suffix]
    set shift 0
    if {[string match meg* $s]} {
        set shift 6
    } elseif {[string match mil* $s]} {
        return [expr {double("${mantissa}e$exp") * 25.4e-6}]
    } elseif {$s ne ""} {
        set shifts {t 12 g 9 k 3 m -3 u -6 n -9 p -12 f -15 a -18}
        set c [string index $s 0]
        if {[dict exists $shifts $c]} { set shift [dict get $shifts $c] }
    }
    return [expr {double("${mantissa}e[expr {[scan $exp %d] + $shift}]")}]
}

# Tokens are {num VALUE TEXT}, {id NAME} (lower case) or {op TEXT}. WHERE names the expression in
# errors.
proc ::bicorner::procvars::tokens {text where} {
    set out {}
    set rest $text
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?[A-Za-z]*} $rest m]} {
            lappend out [list num [spice_number $m] $m]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest m]} {
            lappend out [list id [string tolower $m]]
        } elseif {[regexp {^(?:\*\*|==|!=|<=|>=|&&|\|\||[-+*/^%(),?:<>!{}"])} $rest m]} {
            lappend out [list op $m]
        } else {
            error "$where: cannot read '[string range $rest 0 9]' in expression '$text'"
        }
        set rest [string range $rest [string length $m] end]
    }
    return $out
}

# Trees are {num V}, {id NAME}, {call NAME ARGS}, {bin OP A B}, {un OP A} and {cond C A B}, kept
# per process. Braces group as parentheses do, so the kit's `{A} + B` reads as A + B, and one pair
# of outer quotes is dropped.
proc ::bicorner::procvars::parse {text where} {
    variable asts
    if {[info exists asts($text)]} {
        return $asts($text)
    }
    set body [string trim $text]
    if {[string index $body 0] eq "'" && [string index $body end] eq "'" && [string length $body] > 1} {
        set body [string range $body 1 end-1]
    }
    if {[string trim $body] eq ""} {
        error "$where: empty expression"
    }
    set toks [tokens $body $where]
    set pos 0
    set tree [p_cond $toks pos "$where: expression '$text'"]
    if {$pos < [llength $toks]} {
        error "$where: expression '$text': unexpected '[lindex $toks $pos end]' after a complete expression"
    }
    set asts($text) $tree
    return $tree
}

# {KIND TEXT}, or {end {}} past the end
proc ::bicorner::procvars::peek {toks pos} {
    if {$pos >= [llength $toks]} { return {end {}} }
    return [lindex $toks $pos]
}

# c ? a : b
proc ::bicorner::procvars::p_cond {toks posvar where} {
    upvar 1 $posvar pos
    set c [p_binary $toks pos $where 0]
    if {[peek $toks $pos] eq {op ?}} {
        incr pos
        set a [p_cond $toks pos $where]
        if {[peek $toks $pos] ne {op :}} {
            error "$where: '?' without ':'"
        }
        incr pos
        set b [p_cond $toks pos $where]
        return [list cond $c $a $b]
    }
    return $c
}

# precedence LEVEL from 0 (||) up to 5 (* / %)
proc ::bicorner::procvars::p_binary {toks posvar where level} {
    upvar 1 $posvar pos
    set levels {{||} {&&} {== !=} {< > <= >=} {+ -} {* / %}}
    if {$level >= [llength $levels]} {
        return [p_unary $toks pos $where]
    }
    set a [p_binary $toks pos $where [expr {$level + 1}]]
    while 1 {
        lassign [peek $toks $pos] kind op
        if {$kind ne "op" || $op ni [lindex $levels $level]} break
        incr pos
        set b [p_binary $toks pos $where [expr {$level + 1}]]
        set a [list bin $op $a $b]
    }
    return $a
}

# unary signs, then powers
proc ::bicorner::procvars::p_unary {toks posvar where} {
    upvar 1 $posvar pos
    lassign [peek $toks $pos] kind op
    if {$kind eq "op" && $op in {- + !}} {
        incr pos
        return [list un $op [p_unary $toks pos $where]]
    }
    # powers group from the left, as ngspice 45 reads 2**3**2 (64)
    set a [p_primary $toks pos $where]
    while 1 {
        lassign [peek $toks $pos] kind op
        if {$kind ne "op" || $op ni {** ^}} break
        incr pos
        lassign [peek $toks $pos] kind sign
        if {$kind eq "op" && $sign in {- +}} {
            incr pos
            set b [list un $sign [p_primary $toks pos $where]]
        } else {
            set b [p_primary $toks pos $where]
        }
        set a [list bin ** $a $b]
    }
    return $a
}

# number, name, call or group
proc ::bicorner::procvars::p_primary {toks posvar where} {
    upvar 1 $posvar pos
    lassign [peek $toks $pos] kind text
    switch -- $kind {
        num {
            incr pos
            return [list num $text]
        }
        id {
            incr pos
            if {[peek $toks $pos] ne {op (}} {
                return [list id $text]
            }
            incr pos
            set args {}
            if {[peek $toks $pos] ne {op )}} {
                while 1 {
                    lappend args [p_cond $toks pos $where]
                    lassign [peek $toks $pos] k t
                    if {$k eq "op" && $t eq ","} { incr pos; continue }
                    if {$k eq "op" && $t eq ")"} break
                    error "$where: argument list of ${text}( is not closed"
                }
            }
            incr pos
            return [list call [string tolower $text] $args]
        }
        op {
            if {$text in {( \{ \"}} {
                set close [dict get {( ) \{ \} \" \"} $text]
                incr pos
                set a [p_cond $toks pos $where]
                if {[peek $toks $pos] ne [list op $close]} {
                    error "$where: '$text' is not closed"
                }
                incr pos
                return $a
            }
        }
        end {
            error "$where: the expression ends where a value is expected"
        }
    }
    error "$where: unexpected '[lindex [peek $toks $pos] end]' where a value is expected"
}

# each once, in order, without function names
proc ::bicorner::procvars::identifiers {tree} {
    set out {}
    ids_into $tree out
    return $out
}

# identifiers of TREE appended to OUTVAR
proc ::bicorner::procvars::ids_into {tree outvar} {
    upvar 1 $outvar out
    switch -- [lindex $tree 0] {
        id { if {[lindex $tree 1] ni $out} { lappend out [lindex $tree 1] } }
        call { foreach a [lindex $tree 2] { ids_into $a out } }
        bin { ids_into [lindex $tree 2] out; ids_into [lindex $tree 3] out }
        un { ids_into [lindex $tree 2] out }
        cond { foreach a [lrange $tree 1 3] { ids_into $a out } }
    }
}

# reading a section

# The reading of SECTION of the model library LIBPATH and of every file it includes is a dict with
# library, section, lines {FIRST LAST}, files (each {path P from FILE:LINE}), params, subckts,
# models and instances (as add_statement fills them), kept per process.
proc ::bicorner::procvars::read_section {libpath section} {
    variable sections
    set libpath [file normalize $libpath]
    set text [util::read_file $libpath]
    set key [list $libpath $section [file mtime $libpath]]
    if {[dict exists $sections $key]} {
        return [dict get $sections $key]
    }
    set lines [::bicorner::deck::section_bounds $text $section $libpath]
    set db [dict create library $libpath section $section lines $lines files {} \
        params {} subckts {} models {} instances {} notes {}]
    set stack {}
    lassign $lines first last
    read_text db stack $libpath $text [list $libpath] [expr {$first + 1}] [expr {$last - 1}]
    if {[llength $stack]} {
        lassign [lindex $stack end] name file line
        error "$file:$line: .subckt $name has no .ends"
    }
    dict set sections $key $db
    return $db
}

# STACKVAR holds the open subckts, CHAIN the files being read
proc ::bicorner::procvars::read_text {dbvar stackvar path text chain {first 1} {last -1}} {
    upvar 1 $dbvar db $stackvar stack
    foreach st [statements $text $path $first $last] {
        set t [dict get $st text]
        set where "$path:[dict get $st line]"
        set ref [::bicorner::deck::include_ref $t]
        if {$ref ne ""} {
            lassign $ref target sec
            if {[file pathtype $target] ne "absolute"} {
                set target [file join [file dirname $path] $target]
            }
            set target [::bicorner::deck::lexical $target]
            if {$target in $chain} {
                error "$where: includes $target again: [join [concat $chain [list $target]] { -> }]"
            }
            dict lappend db files [dict create path $target from $where]
            if {![file isfile $target]} {
                error "$where: $target does not exist"
            }
            set sub [util::read_file $target]
            if {$sec eq ""} {
                read_text db stack $target $sub [concat $chain [list $target]]
            } else {
                lassign [::bicorner::deck::section_bounds $sub $sec $target] a b
                read_text db stack $target $sub [concat $chain [list $target]] [expr {$a + 1}] [expr {$b - 1}]
            }
            continue
        }
        add_statement db stack $path $st
    }
}

# A `.param` assignment goes to params as {name file line scope expr tree}, a subckt to subckts
# {NAME {file line end parent locals ids refs}}, and a model to models {NAME {file line scope ids}}
# with its binned name's base (nshort_model.1 -> nshort_model) as a key too. Statistical terms of
# model and element lines go to instances.
proc ::bicorner::procvars::add_statement {dbvar stackvar path st} {
    variable directives
    upvar 1 $dbvar db $stackvar stack
    set text [dict get $st text]
    set line [dict get $st line]
    set where "$path:$line"
    set scope [expr {[llength $stack] ? [lindex $stack end 0] : ""}]
    set first [lindex [words $text] 0]

    if {[string index $first 0] eq "."} {
        set kind [string tolower [string range $first 1 end]]
        if {$kind ni $directives} {
            error "$where: $first is a directive the process-variable reader does not read"
        }
        switch -- $kind {
            param {
                lassign [assignments [string range $text [string length $first] end]] head list
                if {[string trim $head] ne ""} {
                    error "$where: .param: '[string trim $head]' is not NAME = VALUE"
                }
                foreach a $list {
                    lassign $a name value at
                    set at [expr {$at + [string length $first]}]
                    set l [line_at $st $at]
                    if {[regexp {^(.*['\}])\s*\+$} $value -> kept]} {
                        # ngspice 45 reads `.param A = 'x' + B = 'y'` as A = x and B = y (tried
                        # on a small deck), so the stray `+` before the next name is dropped
                        dict lappend db notes "$path:$l: .param $name: the '+' after its value is dropped, as ngspice does"
                        set value $kept
                    }
                    set tree [parse $value "$path:$l: .param $name"]
                    dict lappend db params [dict create name $name key [string tolower $name] \
                        file $path line $l scope $scope expr $value tree $tree]
                    note_ids db $scope $tree $path $l
                }
            }
            subckt {
                lassign [assignments $text] head list
                set w [words $head]
                if {[llength $w] < 2} {
                    error "$where: .subckt without a name"
                }
                set name [string tolower [lindex $w 1]]
                set locals {}
                foreach a $list {
                    lappend locals [string tolower [lindex $a 0]]
                }
                dict set db subckts $name [dict create name [lindex $w 1] file $path line $line end {} \
                    parent $scope locals $locals ids {} refs {}]
                foreach a $list {
                    lassign $a pname value at
                    set l [line_at $st $at]
                    note_ids db $name [parse $value "$path:$l: .subckt [lindex $w 1] $pname"] $path $l
                }
                lappend stack [list $name $path $line]
            }
            ends {
                if {![llength $stack]} {
                    error "$where: .ends without a .subckt"
                }
                dict set db subckts $scope end $line
                set stack [lrange $stack 0 end-1]
            }
            model {
                if {![regexp -nocase {^\.model\s+(\S+)\s+([A-Za-z0-9_]+)} $text head name type]} {
                    error "$where: .model needs a name and a type"
                }
                set off [string length $head]
                set rest [string range $text $off end]
                set trimmed [string trim $rest]
                if {[string index $trimmed 0] eq "("} {
                    if {[string index $trimmed end] ne ")"} {
                        error "$where: .model $name: '(' is not closed"
                    }
                    set at [string first ( $rest]
                    set rest "[string range $rest 0 [expr {$at - 1}]] [string range $rest [expr {$at + 1}] [expr {[string last ) $rest] - 1}]]"
                }
                lassign [assignments $rest] head list
                if {[string trim $head] ne ""} {
                    error "$where: .model $name: '[string trim $head]' is not NAME = VALUE"
                }
                set key [string tolower $name]
                set base [regsub {\.[0-9]+$} $key ""]
                set entry [dict create name $name file $path line $line scope $scope ids {}]
                dict set db models $key $entry
                if {$base ne $key && ![dict exists $db models $base]} {
                    dict set db models $base $entry
                }
                foreach a $list {
                    lassign $a pname value at
                    if {[regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?[A-Za-z]*$} $value]} continue
                    set l [line_at $st [expr {$at + $off}]]
                    set tree [parse $value "$path:$l: .model $name $pname"]
                    if {$scope ne ""} {
                        note_ids db $scope $tree $path $l
                    } else {
                        note_model_ids db $key $base $tree $path $l
                    }
                    note_terms db $tree model [expr {$scope ne "" ? $scope : $key}] "$name $pname" $path $l $value
                }
            }
        }
        return
    }

    if {![regexp {^[A-Za-z]} $first]} {
        error "$where: '$first' does not start a SPICE statement"
    }
    lassign [assignments $text] head list
    set w [words $head]
    foreach word [lrange $w 1 end] {
        if {[string index $word 0] in {"\{" "'"}} {
            note_ids db $scope [parse $word "$where: $first"] $path $line
        } elseif {$scope ne ""} {
            set ref [string tolower $word]
            if {![dict exists $db subckts $scope refs $ref]} {
                dict set db subckts $scope refs $ref [list $path $line]
            }
        }
    }
    foreach a $list {
        lassign $a pname value at
        # an element's value is one word, and a word after it names a model or subckt, as the
        # kit's legacy `x... d g s b l = {l} ... sd = {sd} NAME` lines do
        set vw [words $value]
        set value [lindex $vw 0]
        foreach word [lrange $vw 1 end] {
            set ref [string tolower $word]
            if {$scope ne "" && ![dict exists $db subckts $scope refs $ref]} {
                dict set db subckts $scope refs $ref [list $path [line_at $st $at]]
            }
        }
        if {[regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?[A-Za-z]*$} $value]} continue
        set l [line_at $st $at]
        set tree [parse $value "$path:$l: $first $pname"]
        note_ids db $scope $tree $path $l
        note_terms db $tree instance $scope "$first $pname" $path $l $value
    }
}

# OWNER "" (the top level) notes none
proc ::bicorner::procvars::note_ids {dbvar owner tree path line} {
    upvar 1 $dbvar db
    if {$owner eq "" || ![dict exists $db subckts $owner]} return
    set ids [dict get $db subckts $owner ids]
    foreach id [identifiers $tree] {
        if {![dict exists $ids $id]} {
            dict set ids $id [list $path $line]
        }
    }
    dict set db subckts $owner ids $ids
}

# for the top-level model NAME and its base name BASE
proc ::bicorner::procvars::note_model_ids {dbvar name base tree path line} {
    upvar 1 $dbvar db
    foreach key [lsort -unique [list $name $base]] {
        if {![dict exists $db models $key]} continue
        set ids [dict get $db models $key ids]
        foreach id [identifiers $tree] {
            if {![dict exists $ids $id]} {
                dict set ids $id [list $path $line]
            }
        }
        dict set db models $key ids $ids
    }
}

proc ::bicorner::procvars::note_terms {dbvar tree kind owner name path line expr} {
    variable stat_functions
    upvar 1 $dbvar db
    if {![regexp -nocase "\\m([join $stat_functions |])\\s*\\(" $expr]} return
    dict lappend db instances [dict create name $name kind $kind owner $owner file $path line $line \
        expr $expr tree $tree]
}

# values

# DB gains globals {KEY INDEX}, the last top-level `.param` of each name as ngspice keeps it, and
# values {KEY VALUE}, each global's value with every statistical call at its nominal value ("" where
# a value cannot be had). OVERRIDES {KEY VALUE} stand instead of the text's.
proc ::bicorner::procvars::evaluate_globals {db {overrides {}}} {
    set defs {}
    set all {}
    set i 0
    foreach p [dict get $db params] {
        if {[dict get $p scope] eq ""} {
            dict set defs [dict get $p key] $i
            dict lappend all [dict get $p key] $i
        }
        incr i
    }
    dict set db globals $defs
    dict set db definitions $all
    dict set db values $overrides
    foreach key [dict keys $defs] {
        global_value db $key {}
    }
    return $db
}

# kept in DBVAR once computed, CHAIN guarding against cycles
proc ::bicorner::procvars::global_value {dbvar key chain} {
    upvar 1 $dbvar db
    if {[dict exists $db values $key]} {
        return [dict get $db values $key]
    }
    if {![dict exists $db globals $key] || $key in $chain} {
        return ""
    }
    set p [lindex [dict get $db params] [dict get $db globals $key]]
    set v [value db [dict get $p tree] {} [concat $chain [list $key]]]
    dict set db values $key $v
    return $v
}

# Identifiers in LOCALS, identifiers no `.param` defines and functions not known here give "", the
# value that cannot be had. A statistical call gives its nominal.
proc ::bicorner::procvars::value {dbvar tree {locals {}} {chain {}}} {
    upvar 1 $dbvar db
    switch -- [lindex $tree 0] {
        num { return [lindex $tree 1] }
        id {
            set key [lindex $tree 1]
            if {$key in $locals} { return "" }
            return [global_value db $key $chain]
        }
        un {
            set a [value db [lindex $tree 2] $locals $chain]
            if {$a eq ""} { return "" }
            switch -- [lindex $tree 1] {
                - { return [expr {-$a}] }
                + { return $a }
                ! { return [expr {$a == 0 ? 1.0 : 0.0}] }
            }
        }
        bin {
            lassign $tree - op ta tb
            set a [value db $ta $locals $chain]
            set b [value db $tb $locals $chain]
            if {$op eq "*" && (($a ne "" && $a == 0) || ($b ne "" && $b == 0))} { return 0.0 }
            if {$a eq "" || $b eq ""} { return "" }
            if {[catch {
                switch -- $op {
                    + { set v [expr {$a + $b}] }
                    - { set v [expr {$a - $b}] }
                    * { set v [expr {$a * $b}] }
                    / { set v [expr {double($a) / $b}] }
                    % { set v [expr {fmod($a, $b)}] }
                    ** { set v [expr {pow($a, $b)}] }
                    == { set v [expr {$a == $b ? 1.0 : 0.0}] }
                    != { set v [expr {$a != $b ? 1.0 : 0.0}] }
                    < { set v [expr {$a < $b ? 1.0 : 0.0}] }
                    > { set v [expr {$a > $b ? 1.0 : 0.0}] }
                    <= { set v [expr {$a <= $b ? 1.0 : 0.0}] }
                    >= { set v [expr {$a >= $b ? 1.0 : 0.0}] }
                    && { set v [expr {$a != 0 && $b != 0 ? 1.0 : 0.0}] }
                    || { set v [expr {$a != 0 || $b != 0 ? 1.0 : 0.0}] }
                }
            }]} {
                return ""
            }
            return $v
        }
        cond {
            set c [value db [lindex $tree 1] $locals $chain]
            if {$c eq ""} { return "" }
            return [value db [lindex $tree [expr {$c != 0 ? 2 : 3}]] $locals $chain]
        }
        call {
            lassign $tree - name args
            set vs {}
            foreach a $args {
                lappend vs [value db $a $locals $chain]
            }
            if {$name in {agauss gauss aunif unif limit}} {
                set mu [lindex $vs 0]
                return $mu
            }
            if {"" in $vs} { return "" }
            set one {exp exp sqrt sqrt abs abs log log ln log log10 log10 sin sin cos cos tan tan
                atan atan sinh sinh cosh cosh tanh tanh floor floor ceil ceil int int}
            if {[catch {
                if {[dict exists $one $name] && [llength $vs] == 1} {
                    set v [expr "[dict get $one $name]([lindex $vs 0])"]
                } elseif {$name in {min max} && [llength $vs] == 2} {
                    set v [expr "${name}([lindex $vs 0], [lindex $vs 1])"]
                } elseif {$name in {pow pwr} && [llength $vs] == 2} {
                    set v [expr {pow([lindex $vs 0], [lindex $vs 1])}]
                } else {
                    set v ""
                }
            }]} {
                return ""
            }
            return $v
        }
    }
    return ""
}

# statistical terms

# Each statistical term of TREE is a dict: function, arguments (values), call_std (the spread of
# the call itself, as ngspice draws it), factor (what multiplies the term where it enters the
# expression, "" when unknown), wrappers (functions or operators around the call, innermost last),
# inner (what multiplies the call inside the innermost wrapper), zero (names whose value 0 switches
# the term off). WHERE names TREE in errors.
proc ::bicorner::procvars::terms {dbvar tree where {locals {}}} {
    upvar 1 $dbvar db
    set out {}
    walk_terms db $tree $where $locals [dict create f 1.0 outer {} wrappers {} zero {}] out
    return $out
}

# "" (unknown) unless the other is 0
proc ::bicorner::procvars::times {a b} {
    if {($a ne "" && $a == 0) || ($b ne "" && $b == 0)} { return 0.0 }
    if {$a eq "" || $b eq ""} { return "" }
    return [expr {$a * $b}]
}

# STATE's factor f times the value of SIBLING. A sibling of value 0 adds the names that make it 0 to
# the state's zero list.
proc ::bicorner::procvars::scaled {dbvar state sibling locals {divide 0}} {
    upvar 1 $dbvar db
    set v [value db $sibling $locals]
    if {$divide} {
        set v [expr {$v eq "" || $v == 0 ? "" : 1.0 / $v}]
    }
    dict set state f [times [dict get $state f] $v]
    if {$v ne "" && $v == 0} {
        set names {}
        foreach id [identifiers $sibling] {
            set iv [value db [list id $id] $locals]
            if {$iv ne "" && $iv == 0} { lappend names "[spelled db $id] = 0" }
        }
        if {![llength $names]} { lappend names "a factor of value 0" }
        dict set state zero [concat [dict get $state zero] $names]
    }
    return $state
}

# as its `.param` line spells it, KEY itself when none does
proc ::bicorner::procvars::spelled {dbvar key} {
    upvar 1 $dbvar db
    if {[dict exists $db globals $key]} {
        return [dict get [lindex [dict get $db params] [dict get $db globals $key]] name]
    }
    return $key
}

# entering the nonlinear wrapper WHAT, the factor so far is kept as outer and the factor inside
# starts at 1
proc ::bicorner::procvars::wrapped {state what} {
    if {![llength [dict get $state wrappers]]} {
        dict set state outer [dict get $state f]
    } else {
        dict set state outer [times [dict get $state outer] [dict get $state f]]
    }
    dict lappend state wrappers $what
    dict set state f 1.0
    return $state
}

# terms of TREE under STATE appended to OUTVAR
proc ::bicorner::procvars::walk_terms {dbvar tree where locals state outvar} {
    variable stat_functions
    upvar 1 $dbvar db $outvar out
    switch -- [lindex $tree 0] {
        bin {
            lassign $tree - op a b
            switch -- $op {
                + - - {
                    walk_terms db $a $where $locals $state out
                    walk_terms db $b $where $locals $state out
                }
                * {
                    walk_terms db $a $where $locals [scaled db $state $b $locals] out
                    walk_terms db $b $where $locals [scaled db $state $a $locals] out
                }
                / {
                    walk_terms db $a $where $locals [scaled db $state $b $locals 1] out
                    walk_terms db $b $where $locals [wrapped $state 1/x] out
                }
                default {
                    walk_terms db $a $where $locals [wrapped $state $op] out
                    walk_terms db $b $where $locals [wrapped $state $op] out
                }
            }
        }
        un {
            if {[lindex $tree 1] eq "!"} {
                walk_terms db [lindex $tree 2] $where $locals [wrapped $state !] out
            } else {
                walk_terms db [lindex $tree 2] $where $locals $state out
            }
        }
        cond {
            walk_terms db [lindex $tree 1] $where $locals [wrapped $state ?:] out
            walk_terms db [lindex $tree 2] $where $locals $state out
            walk_terms db [lindex $tree 3] $where $locals $state out
        }
        call {
            lassign $tree - name args
            if {$name ni $stat_functions} {
                foreach a $args {
                    walk_terms db $a $where $locals [wrapped $state [string toupper $name]] out
                }
                return
            }
            lappend out [stat_term db $name $args $where $locals $state]
        }
    }
}

proc ::bicorner::procvars::stat_term {dbvar name args where locals state} {
    upvar 1 $dbvar db
    set arity [dict get {agauss 3 gauss 3 aunif 2 unif 2 limit 2} $name]
    if {[llength $args] != $arity} {
        error "$where: [string toupper $name] takes $arity arguments, not [llength $args]"
    }
    set vs {}
    foreach a $args {
        set v [value db $a $locals]
        if {$v eq ""} {
            error "$where: an argument of [string toupper $name] has no value here"
        }
        lappend vs $v
    }
    lassign $vs mu a s
    switch -- $name {
        agauss {
            if {$s == 0} { error "$where: AGAUSS with sigma 0" }
            set std [expr {abs($a / $s)}]
        }
        gauss {
            if {$s == 0} { error "$where: GAUSS with sigma 0" }
            set std [expr {abs($mu * $a / $s)}]
        }
        aunif { set std [expr {abs($a) / sqrt(3.0)}] }
        unif { set std [expr {abs($mu * $a) / sqrt(3.0)}] }
        limit { set std [expr {abs($a)}] }
    }
    set wrappers [dict get $state wrappers]
    if {[llength $wrappers]} {
        set factor [dict get $state outer]
        set inner [dict get $state f]
    } else {
        set factor [dict get $state f]
        set inner 1.0
    }
    return [dict create function [string toupper $name] arguments $vs call_std $std factor $factor \
        inner $inner wrappers $wrappers zero [dict get $state zero]]
}

# {LIVE WHY STD}: whether term T varies as ngspice evaluates it, the reason in words, and the
# standard deviation it adds (for a linear term, "" inside a wrapper or with an unknown factor)
proc ::bicorner::procvars::judge {t} {
    dict with t {}
    set call "$function\([join [lmap v $arguments {num_text $v}] {, }]\)"
    if {$call_std == 0} {
        switch -- $function {
            GAUSS { return [list 0 "$call: std mu*r/s = 0 (zero mean), inert" 0.0] }
            UNIF { return [list 0 "$call: spread mu*r = 0 (zero mean), inert" 0.0] }
            default { return [list 0 "$call: zero spread, inert" 0.0] }
        }
    }
    if {($factor ne "" && $factor == 0) || ($inner ne "" && $inner == 0)} {
        set why [expr {[llength $zero] ? [join [lsort -unique $zero] ", "] : "a factor of value 0"}]
        return [list 0 "$call: switched off ($why), inert" 0.0]
    }
    set spread [switch -- $function {
        AGAUSS { format "normal, std a/s = %s" [num_text $call_std] }
        GAUSS { format "normal, std mu*r/s = %s" [num_text $call_std] }
        AUNIF { format "uniform, std a/sqrt(3) = %s" [num_text $call_std] }
        UNIF { format "uniform, std mu*r/sqrt(3) = %s" [num_text $call_std] }
        LIMIT { format "two-point +-%s" [num_text $call_std] }
    }]
    set f [expr {$factor eq "" ? "an unknown factor" : [num_text $factor]}]
    if {[llength $wrappers]} {
        set in [expr {$inner eq "" ? "unknown" : [num_text $inner]}]
        set text "$call: $spread, inside [join $wrappers { of }] (times $in inside), times $f"
        if {$wrappers eq "EXP" && $factor ne "" && $inner ne ""} {
            # the kit's EXP products add the whole exponential, not its deviation from 1
            append text ": adds a log-normal of median [num_text [expr {$factor * exp($inner * [lindex $arguments 0])}]]"
        }
        return [list 1 $text ""]
    }
    if {$factor eq ""} {
        return [list 1 "$call: $spread, times $f" ""]
    }
    return [list 1 "$call: $spread, times $f: std [num_text [expr {abs($factor * $call_std)}]]" \
        [expr {abs($factor * $call_std)}]]
}

# %.6g without the exponent's leading zeros
proc ::bicorner::procvars::num_text {v} {
    return [regsub {e([-+])0*([0-9])} [format %.6g $v] {e\1\2}]
}

# variables and what reaches them

# DB gains locals {SUBCKT {NAME ...}}: each subckt's own parameters and those of the subckts
# around it
proc ::bicorner::procvars::scope_locals {db} {
    set own {}
    dict for {key s} [dict get $db subckts] {
        dict set own $key [dict get $s locals]
    }
    foreach p [dict get $db params] {
        if {[dict get $p scope] ne ""} {
            dict lappend own [dict get $p scope] [dict get $p key]
        }
    }
    set out {}
    dict for {key s} [dict get $db subckts] {
        set names [dict get $own $key]
        set parent [dict get $s parent]
        while {$parent ne ""} {
            lappend names {*}[dict get $own $parent]
            set parent [dict get $db subckts $parent parent]
        }
        dict set out $key [lsort -unique $names]
    }
    dict set db locals $out
    return $db
}

# Each `.param` whose expression holds a statistical call, then each model or element parameter
# that holds one, as dicts: name kind (param, model, instance) scope file line expr terms live why
# std.
proc ::bicorner::procvars::variables {dbvar} {
    variable stat_functions
    upvar 1 $dbvar db
    set re "(?i)\\m([join $stat_functions |])\\s*\\("
    set out {}
    set entries {}
    foreach p [dict get $db params] {
        if {[regexp $re [dict get $p expr]]} {
            lappend entries [dict create name [dict get $p name] key [dict get $p key] kind param \
                scope [dict get $p scope] file [dict get $p file] line [dict get $p line] \
                expr [dict get $p expr] tree [dict get $p tree]]
        }
    }
    foreach i [dict get $db instances] {
        lappend entries [dict create name [dict get $i name] key "" kind [dict get $i kind] \
            scope [dict get $i owner] file [dict get $i file] line [dict get $i line] \
            expr [dict get $i expr] tree [dict get $i tree]]
    }
    foreach e $entries {
        set scope [dict get $e scope]
        set locals [expr {[dict exists $db locals $scope] ? [dict get $db locals $scope] : {}}]
        set where "[dict get $e file]:[dict get $e line]: [dict get $e name]"
        set ts {}
        set live 0
        set whys {}
        set stds {}
        foreach t [terms db [dict get $e tree] $where $locals] {
            lassign [judge $t] l why std
            dict set t live $l
            dict set t why $why
            lappend ts $t
            if {$l} {
                set live 1
                lappend stds $std
            }
            lappend whys $why
        }
        set std [expr {[llength $stds] == 1 ? [lindex $stds 0] : ""}]
        lappend out [dict merge [dict remove $e tree] [dict create terms $ts live $live \
            why [join $whys "; "] std $std]]
    }
    return $out
}

# What DEVICES (names) reach in DB is a dict with devices {NAME {defined 0|1 kind subckt|model file
# line}}, params {KEY {from NAME file F line L}} (each global parameter read on the way, with the
# place that reads it first) and bodies (the subckts and models read).
proc ::bicorner::procvars::reach {dbvar devices} {
    upvar 1 $dbvar db
    set devs {}
    set params {}
    set bodies {}
    set queue {}
    foreach d $devices {
        set key [string tolower $d]
        if {[dict exists $db subckts $key]} {
            set s [dict get $db subckts $key]
            dict set devs $d [dict create defined 1 kind subckt file [dict get $s file] line [dict get $s line]]
            lappend queue [list body $key]
        } elseif {[dict exists $db models $key]} {
            set m [dict get $db models $key]
            dict set devs $d [dict create defined 1 kind model file [dict get $m file] line [dict get $m line]]
            lappend queue [list model $key]
        } else {
            dict set devs $d [dict create defined 0 kind "" file "" line ""]
        }
    }
    while {[llength $queue]} {
        set queue [lassign $queue item]
        lassign $item kind key
        if {[list $kind $key] in $bodies} continue
        lappend bodies [list $kind $key]
        switch -- $kind {
            body {
                set s [dict get $db subckts $key]
                set locals [dict get $db locals $key]
                dict for {id at} [dict get $s ids] {
                    if {$id in $locals || [dict exists $params $id] || ![dict exists $db globals $id]} continue
                    dict set params $id [dict create from [dict get $s name] file [lindex $at 0] line [lindex $at 1]]
                    lappend queue [list param $id]
                }
                dict for {ref at} [dict get $s refs] {
                    if {$ref eq $key} continue
                    if {[dict exists $db subckts $ref]} {
                        lappend queue [list body $ref]
                    } elseif {[dict exists $db models $ref] && [dict get $db models $ref scope] eq ""} {
                        lappend queue [list model $ref]
                    }
                }
            }
            model {
                set m [dict get $db models $key]
                dict for {id at} [dict get $m ids] {
                    if {[dict exists $params $id] || ![dict exists $db globals $id]} continue
                    dict set params $id [dict create from [dict get $m name] file [lindex $at 0] line [lindex $at 1]]
                    lappend queue [list param $id]
                }
            }
            param {
                foreach i [dict get $db definitions $key] {
                    set p [lindex [dict get $db params] $i]
                    foreach id [identifiers [dict get $p tree]] {
                        if {[dict exists $params $id] || ![dict exists $db globals $id]} continue
                        dict set params $id [dict create from [dict get $p name] file [dict get $p file] line [dict get $p line]]
                        lappend queue [list param $id]
                    }
                }
            }
        }
    }
    return [dict create devices $devs params $params bodies $bodies]
}

# {{NAME FILE LINE} ...} from the device down to the parameter that reads KEY, each with the place
# where it reads the next
proc ::bicorner::procvars::chain {r key} {
    set out {}
    set seen {}
    while {[dict exists $r params $key] && $key ni $seen} {
        lappend seen $key
        set p [dict get $r params $key]
        set out [linsert $out 0 [list [dict get $p from] [dict get $p file] [dict get $p line]]]
        set key [string tolower [dict get $p from]]
    }
    return $out
}

# V is reached through a global `.param` read on the way, or as a term inside a subckt or model
# that R reads
proc ::bicorner::procvars::reached {r v} {
    if {[dict get $v kind] eq "param" && [dict get $v scope] eq ""} {
        return [dict exists $r params [dict get $v key]]
    }
    set owner [dict get $v scope]
    return [expr {[list body $owner] in [dict get $r bodies] || [list model $owner] in [dict get $r bodies]}]
}

# the cells' devices

# {DEVICE {cell CELL file F line L} ...}: the device each element of the cells instantiates (the
# last word before its first NAME=VALUE) at its first place. SOURCES is {CELL PATH ...}, the file
# that holds each cell's `.subckt`.
proc ::bicorner::procvars::cell_devices {sources} {
    set out {}
    foreach {cell path} $sources {
        set text [util::read_file $path]
        set inside 0
        set count 0
        foreach st [statements $text $path] {
            set w [words [lindex [assignments [dict get $st text]] 0]]
            set first [string tolower [lindex $w 0]]
            if {!$inside} {
                if {$first eq ".subckt" && [string equal -nocase [lindex $w 1] $cell]} {
                    set inside 1
                }
                continue
            }
            if {$first eq ".ends"} break
            if {[string index $first 0] ni {x m}} continue
            set device [lindex $w end]
            incr count
            if {![dict exists $out $device]} {
                dict set out $device [dict create cell $cell file $path line [dict get $st line]]
            }
        }
        if {!$inside} {
            error "$path: no .subckt $cell"
        }
        if {!$count} {
            error "$path: .subckt $cell instantiates no device"
        }
    }
    return $out
}

# build/SPEC/netlists/CELL.spice where the netlist step wrote it, else the kit's SPICE of the
# library
proc ::bicorner::procvars::cell_sources {spec} {
    set lib [dict get $spec library]
    set kitspice [file join [dict get $spec kit_root] libs.ref $lib spice $lib.spice]
    set out {}
    foreach cell [dict keys [dict get $spec cells]] {
        set own [file join $::bicorner::root build [dict get $spec name] netlists $cell.spice]
        lappend out $cell [expr {[file isfile $own] ? $own : $kitspice}]
    }
    return $out
}

# the report

# The reading of the kit's model library LIBPATH for the cells' devices DEVICES is a dict with
# library, section, lines, files, devices (where the section defines each), used (DEVICES),
# variables (each with reaches, devices and chains), live (the live variables that reach the
# cells), facts ({text T evidence {FILE:LINE ...}} each), notes and typical. The Monte Carlo
# section is SECTION (mc). The devices it lacks are looked up in the section TYPICAL (tt), whose
# text the typical models come from.
proc ::bicorner::procvars::analyse {libpath devices {section mc} {typical tt}} {
    set libpath [file normalize $libpath]
    set db [read_section $libpath $section]
    set db [scope_locals [evaluate_globals $db]]
    set vars [variables db]
    set r [reach db [dict keys $devices]]
    set each {}
    foreach d [dict keys $devices] {
        if {[dict get $r devices $d defined]} {
            dict set each $d [reach db [list $d]]
        }
    }
    set facts {}
    set where [lmap {d at} $devices {format %s:%s [dict get $at file] [dict get $at line]}]
    lappend facts [dict create text "The cells instantiate [join [dict keys $devices] {, }]." evidence $where]

    set out {}
    set live {}
    foreach v $vars {
        set by {}
        set chains {}
        dict for {d rd} $each {
            if {![reached $rd $v]} continue
            lappend by $d
            if {[dict get $v kind] eq "param" && [dict get $v scope] eq ""} {
                lappend chains [chain $rd [dict get $v key]]
            }
        }
        set hit [expr {[llength $by] > 0}]
        dict set v reaches $hit
        dict set v devices $by
        dict set v chains $chains
        lappend out $v
        if {$hit && [dict get $v live]} {
            lappend live $v
        }
    }

    lassign [dict get $db lines] first last
    set sect "$libpath:$first"
    foreach v $live {
        set ev [list "[dict get $v file]:[dict get $v line]"]
        # the section's own switch lines that the expression reads
        foreach id [identifiers [parse [dict get $v expr] "[dict get $v file]:[dict get $v line]"]] {
            if {![dict exists $db globals $id]} continue
            set def [lindex [dict get $db params] [dict get $db globals $id]]
            if {[dict get $def file] eq $libpath} {
                lappend ev "$libpath:[dict get $def line]"
            }
        }
        set paths {}
        foreach ch [dict get $v chains] {
            foreach link $ch {
                lappend ev "[lindex $link 1]:[lindex $link 2]"
            }
            lappend paths [join [lmap link $ch {lindex $link 0}] " -> "]
        }
        lappend facts [dict create text "[dict get $v name] is live in `.lib $section`\
            ([dict get $v why]) and reaches the cells through [join $paths {, }]." evidence $ev]
    }
    set inert [lmap v $out {expr {[dict get $v reaches] && ![dict get $v live] && [dict get $v kind] eq "param"
        && [dict get $v scope] eq "" ? $v : [continue]}}]
    if {[llength $inert]} {
        lappend facts [dict create text "[llength $inert] variable(s) reach the cells but are inert in\
            `.lib $section`: [join [lmap v $inert {format "%s (%s)" [dict get $v name] [dict get $v why]}] {; }]." \
            evidence [lmap v $inert {format %s:%s [dict get $v file] [dict get $v line]}]]
    }
    foreach {d info} [dict get $r devices] {
        if {![dict get $info defined]} {
            lappend facts [dict create text "$d is not defined in `.lib $section` ($libpath lines\
                $first to $last and the [llength [dict get $db files]] files it includes), so a cell\
                that instantiates it cannot run under that section." \
                evidence [list $sect "$libpath:$last" [dict get $devices $d file]:[dict get $devices $d line]]]
        }
    }
    set missing [lmap {d info} [dict get $r devices] {expr {[dict get $info defined] ? [continue] : $d}}]
    set typ {}
    if {[llength $missing]} {
        set switches {}
        foreach p [dict get $db params] {
            if {[dict get $p file] eq $libpath && [dict get $p scope] eq ""} {
                dict set switches [dict get $p key] [dict get $db values [dict get $p key]]
            }
        }
        # the switches, with the lines that set them, stand as evidence for the typical devices
        set typ [typical_devices $libpath $typical $missing $switches]
        set at {}
        foreach p [dict get $db params] {
            if {[dict get $p file] eq $libpath && [dict get $p scope] eq ""} {
                lappend at "$libpath:[dict get $p line]"
            }
        }
        foreach fact [dict get $typ facts] {
            dict set fact evidence [concat [dict get $fact evidence] $at]
            lappend facts $fact
        }
    }

    # live variables that reach no device of the cells, by file, and whether any device reads them
    set all [list {*}[lmap {k s} [dict get $db subckts] {expr {[dict get $s parent] eq "" ? $k : [continue]}}] \
        {*}[lmap {k m} [dict get $db models] {expr {[dict get $m scope] eq "" ? $k : [continue]}}]]
    set any [reach db $all]
    set byfile {}
    foreach v $out {
        if {[dict get $v live] && ![dict get $v reaches] && [dict get $v kind] eq "param"} {
            dict lappend byfile [dict get $v file] $v
        }
    }
    dict for {f vs} $byfile {
        set names [lmap v $vs {dict get $v name}]
        set unread [lmap v $vs {expr {[reached $any $v] ? [continue] : [dict get $v name]}}]
        set text "[llength $names] live variable(s) of $f reach no device of the cells: [join $names {, }]"
        if {[llength $unread] == [llength $names]} {
            append text "; no device of the section reads any of them."
        } elseif {[llength $unread]} {
            append text "; no device of the section reads [join $unread {, }], and devices the cells do\
                not instantiate read the others."
        } else {
            append text "; only devices the cells do not instantiate read them."
        }
        set lines [lsort -integer -unique [lmap v $vs {dict get $v line}]]
        lappend facts [dict create text $text \
            evidence [lsort -unique [list "$f:[lindex $lines 0]" "$f:[lindex $lines end]"]]]
    }

    return [dict create library $libpath section $section lines [dict get $db lines] \
        files [dict get $db files] devices [dict get $r devices] used $devices variables $out \
        live [lmap v $live {dict get $v name}] facts $facts notes [dict get $db notes] typical $typ]
}

# What the section TYPICAL of LIBPATH says of the devices NAMES that the Monte Carlo section lacks
# is {devices {NAME {file line}} facts {...}}: where each device is defined and which statistical
# terms it reads (through `.param` expressions and in its own text). They are judged with the
# Monte Carlo section's SWITCHES ({KEY VALUE}) in place of the section's own.
proc ::bicorner::procvars::typical_devices {libpath typical names switches} {
    set db [read_section $libpath $typical]
    set db [scope_locals [evaluate_globals $db $switches]]
    set vars [variables db]
    set r [reach db $names]
    set facts {}
    set devs {}
    foreach d $names {
        set info [dict get $r devices $d]
        if {![dict get $info defined]} {
            lappend facts [dict create text "$d is not defined in `.lib $typical` either." \
                evidence [list "$libpath:[lindex [dict get $db lines] 0]"]]
            continue
        }
        dict set devs $d [dict create file [dict get $info file] line [dict get $info line]]
        set own [reach db [list $d]]
        set read {}
        set body {}
        foreach v $vars {
            if {![reached $own $v]} continue
            if {[dict get $v kind] eq "param" && [dict get $v scope] eq ""} {
                lappend read $v
            } else {
                lappend body $v
            }
        }
        set ev [list "[dict get $info file]:[dict get $info line]"]
        set text "$d is defined in `.lib $typical` at [file tail [dict get $info file]]:[dict get $info line]"
        if {![llength $read]} {
            append text " and reads no `.param` that holds a statistical term"
        } else {
            append text " and reads [join [lmap v $read {dict get $v name}] {, }] through `.param` expressions"
            foreach v $read { lappend ev "[dict get $v file]:[dict get $v line]" }
        }
        if {[llength $body]} {
            set inert [lmap v $body {expr {[dict get $v live] ? [continue] : $v}}]
            append text "; its own text holds [llength $body] statistical term(s), [llength $inert]\
                of them inert under the Monte Carlo switches ([dict get [lindex [dict get [lindex $body 0] terms] 0] why])"
            foreach v $body { lappend ev "[dict get $v file]:[dict get $v line]" }
        }
        set livereads [lmap v $read {expr {[dict get $v live] ? [dict get $v name] : [continue]}}]
        set livebody [lmap v $body {expr {[dict get $v live] ? [dict get $v name] : [continue]}}]
        if {![llength $livereads] && ![llength $livebody]} {
            append text ", so it carries no process variable."
        } else {
            append text ", and [join [concat $livereads $livebody] {, }] vary there."
        }
        lappend facts [dict create text $text evidence [lsort -unique $ev]]
    }
    return [dict create devices $devs facts $facts]
}

# PATH relative to the folder ROOT when it lies under it
proc ::bicorner::procvars::short {path root} {
    set r [file split [file normalize $root]]
    set p [file split $path]
    if {[lrange $p 0 [llength $r]-1] eq $r} {
        return [file join {*}[lrange $p [llength $r] end]]
    }
    return $path
}

# KITROOT shortens the kit's paths
proc ::bicorner::procvars::report_text {a kitroot} {
    set sh {}
    foreach root [list $kitroot $::bicorner::root] {
        lappend sh [file normalize $root]/ ""
    }
    set out {}
    lassign [dict get $a lines] first last
    lappend out "Process variables of the kit's Monte Carlo models, the parameters that the screening of" \
        "\"Application-Specific Worst Case Corners Using Response Surfaces and Statistical Models\"" \
        "(section II-A) starts from." "" \
        "Kit root: [file normalize $kitroot]" \
        "Section: `.lib [dict get $a section]` of [string map $sh [dict get $a library]], lines $first to $last,\
            [llength [dict get $a files]] files read" ""
    lappend out "Devices the cells instantiate:"
    dict for {d info} [dict get $a devices] {
        set at [dict get $a used $d]
        set used "[string map $sh [dict get $at file]]:[dict get $at line]"
        if {[dict get $info defined]} {
            lappend out "  $d: [dict get $info kind] at [string map $sh [dict get $info file]]:[dict get $info line] (used at $used)"
        } else {
            lappend out "  $d: not defined in `.lib [dict get $a section]` (used at $used)"
        }
    }
    lappend out "" "Live variables that reach the cells:"
    set rows [list [list name std "defined at" devices]]
    foreach v [dict get $a variables] {
        if {![dict get $v live] || ![dict get $v reaches]} continue
        set std [expr {[dict get $v std] eq "" ? "see terms" : [num_text [dict get $v std]]}]
        lappend rows [list [dict get $v name] $std "[string map $sh [dict get $v file]]:[dict get $v line]" \
            [join [dict get $v devices] ", "]]
    }
    if {[llength $rows] == 1} {
        lappend out "  none"
    } else {
        lappend out {*}[table $rows "  "]
    }
    lappend out "" "Facts:"
    set k 0
    foreach f [dict get $a facts] {
        incr k
        lappend out "$k. [string map $sh [dict get $f text]]" \
            "   shown at: [join [lmap e [dict get $f evidence] {string map $sh $e}] {, }]"
    }
    if {[llength [dict get $a notes]]} {
        lappend out "" "Kit text read as ngspice reads it:"
        foreach n [dict get $a notes] { lappend out "  [string map $sh $n]" }
    }
    lappend out "" "Every statistical term of the section ([llength [dict get $a variables]]):"
    set rows [list [list name kind "defined at" state reaches "as ngspice evaluates it"]]
    foreach v [dict get $a variables] {
        set name [dict get $v name]
        if {[dict get $v scope] ne "" && [dict get $v kind] eq "param"} {
            set name "$name (in [dict get $v scope])"
        }
        lappend rows [list $name [dict get $v kind] "[string map $sh [dict get $v file]]:[dict get $v line]" \
            [expr {[dict get $v live] ? "live" : "inert"}] [expr {[dict get $v reaches] ? "yes" : "no"}] \
            [dict get $v why]]
    }
    lappend out {*}[table $rows "  "]
    return [join $out \n]\n
}

# ROWS are lists of cells, aligned in columns after INDENT
proc ::bicorner::procvars::table {rows indent} {
    set widths {}
    foreach row $rows {
        set i 0
        foreach c [lrange $row 0 end-1] {
            set w [string length $c]
            if {$i >= [llength $widths]} { lappend widths $w } elseif {$w > [lindex $widths $i]} { lset widths $i $w }
            incr i
        }
    }
    set out {}
    foreach row $rows {
        set line $indent
        set i 0
        foreach c [lrange $row 0 end-1] {
            append line [format "%-*s  " [lindex $widths $i] $c]
            incr i
        }
        lappend out [string trimright "$line[lindex $row end]"]
    }
    return $out
}

proc ::bicorner::procvars::schema {} {
    set term {object function string arguments {list number} call_std number factor auto inner auto
        wrappers {list string} zero {list string} live bool why string}
    set fact {list {object text string evidence {list string}}}
    return [list object library string section string lines {list number} \
        files {list {object path string from string}} \
        used {dict {object cell string file string line number}} \
        devices {dict {object defined bool kind string file string line auto}} \
        live {list string} \
        variables [list list [list object name string kind string scope string file string line number \
            expr string live bool why string std auto reaches bool devices {list string} \
            chains {list {list {list auto}}} terms [list list $term]]] \
        facts $fact notes {list string} \
        typical [list object devices {dict {object file string line number}} facts $fact]]
}

proc ::bicorner::procvars::step_vars {spec} {
    set kitroot [dict get $spec kit_root]
    set lib [file join $kitroot libs.tech combined sky130.lib.spice]
    set a [analyse $lib [cell_devices [cell_sources $spec]]]
    set dir [file join $::bicorner::root build [dict get $spec name]]
    file mkdir $dir
    set vars {}
    foreach v [dict get $a variables] {
        lappend vars [dict remove $v key]
    }
    dict set a variables $vars
    if {![dict size [dict get $a typical]]} {
        dict set a typical {devices {} facts {}}
    }
    set txt [file join $dir vars.txt]
    util::write_file $txt [report_text $a $kitroot]
    set json [::bicorner::jsonio::write_file [file join $dir vars.json] $a [schema]]
    return "$txt\n$json"
}
