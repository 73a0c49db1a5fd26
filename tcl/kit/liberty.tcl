# Liberty reader and writer for any group, simple or complex attribute and table. A tree is a
# plain list, {group TYPE ARGS BODY}, {simple NAME VALUE QUOTED} or
# {complex NAME {{TEXT QUOTED} ...}}, with BODY a group's statements in order and the quotes
# removed from every text.
# Comments are dropped on reading, and a backslash-newline is white space (inside a string it is
# removed). The writer has one layout (4 spaces of indent a level, one statement a line, quoted
# group arguments, a `values` row a line) and writes every unquoted number, and every entry of
# the index and values strings, by liberty::num.

namespace eval ::bicorner::liberty {
    namespace path ::bicorner
    namespace export read_file read_string write num find attr complex table \
        make_table group simple cplx
}

# Strings, comments, continuations, newlines, punctuation and words. A character that starts
# no token (an unterminated string or comment, a stray backslash) is a token of its own, so the
# parser can name it.
proc ::bicorner::liberty::token_re {} {
    return {"(?:[^"\\\n]|\\\r?\n|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|\\[ \t]*\r?\n|\n|[{}();:,]|(?:[^\s{}();:,"\\/\[]|/(?![/*])|\[[^\]\n"]*\])+|/\*|[^ \t\r]}
}

# decimal only, no hexadecimal, Inf or NaN
proc ::bicorner::liberty::is_number {text} {
    return [regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
}

proc ::bicorner::liberty::is_number_list {text} {
    return [regexp {^\s*[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?\s*(?:,\s*[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?\s*)*$} $text]
}

# The writer's canonical number is `format %.10g` with -0 written 0 (0.0100000000 gives 0.01,
# 25.000 gives 25, 0.0000022640 gives 2.264e-06). Formatting its own output again gives the same
# string.
proc ::bicorner::liberty::num {x} {
    if {![is_number [string trim $x]]} {
        error "'$x' is not a number"
    }
    set s [format %.10g [string trim $x]]
    if {![is_number $s]} {
        error "'$x' is out of range"
    }
    if {$s eq "-0"} {
        return 0
    }
    return $s
}

proc ::bicorner::liberty::read_file {path} {
    return [read_string [util::read_file $path utf-8] $path]
}

# NAME stands for the file in messages
proc ::bicorner::liberty::read_string {text {name <string>}} {
    lassign [significant_tokens $text $name] sig lines
    set i 0
    set body [parse_body sig lines i $name {} 0]
    if {[llength $body] == 0} {
        error "$name:1: no library group"
    }
    return [lindex $body 0]
}

# {TOKENS LINES}: the tokens that carry meaning, without newlines, continuations and comments,
# and the line each starts on
proc ::bicorner::liberty::significant_tokens {text name} {
    set sig {}
    set lines {}
    set line 1
    foreach tok [regexp -all -inline [token_re] $text] {
        switch -- [string index $tok 0] {
            "\n" {
                incr line
                continue
            }
            "\\" {
                if {[string length $tok] > 1} {
                    incr line
                    continue
                }
            }
            "/" {
                if {[string match {/[*/]*} $tok] && $tok ne "/*"} {
                    if {[string first \n $tok] >= 0} {
                        incr line [regexp -all {\n} $tok]
                    }
                    continue
                }
            }
        }
        lappend sig $tok
        lappend lines $line
        if {[string index $tok 0] eq "\"" && [string first \n $tok] >= 0} {
            incr line [regexp -all {\n} $tok]
        }
    }
    return [list $sig $lines]
}

proc ::bicorner::liberty::syntax_error {sigVar linesVar i name} {
    upvar 1 $sigVar sig $linesVar lines
    if {$i >= [llength $sig]} {
        set line [expr {[llength $lines] ? [lindex $lines end] : 1}]
        return "$name:$line: statement is cut short by the end of the file"
    }
    set tok [lindex $sig $i]
    set line [lindex $lines $i]
    switch -- $tok {
        "\"" { return "$name:$line: unterminated string" }
        "/*" { return "$name:$line: unterminated comment" }
        "\}" { return "$name:$line: unbalanced brace: '\}' closes no group" }
    }
    return "$name:$line: statement is neither simple, complex nor group at '$tok'"
}

# a name or an unquoted value
proc ::bicorner::liberty::is_word {tok} {
    return [expr {$tok ne "" && [string first [string index $tok 0] "\{\}();:,\"\\"] < 0
        && $tok ne "/*"}]
}

# A group's body from token I, which ends past the closing brace, or the file's at DEPTH 0.
# OPEN is {TYPE LINE} of the group, for the message when its brace is never closed.
proc ::bicorner::liberty::parse_body {sigVar linesVar iVar name open depth} {
    upvar 1 $sigVar sig $linesVar lines $iVar i
    set n [llength $sig]
    set body {}
    set tables {}
    while {$i < $n} {
        set tok [lindex $sig $i]
        if {$tok eq "\}"} {
            if {$depth == 0} {
                error [syntax_error sig lines $i $name]
            }
            incr i
            if {[dict exists $tables values]} {
                check_table $body $tables [lindex $open 0] $name
            }
            return $body
        }
        if {![is_word $tok]} {
            error [syntax_error sig lines $i $name]
        }
        set line [lindex $lines $i]
        set sep [lindex $sig [expr {$i + 1}]]
        if {$depth == 0 && ($sep ne "(" || [llength $body])} {
            error "$name:$line: '$tok' outside the library group: a file holds one top group"
        }
        if {$sep eq ":"} {
            set value [lindex $sig [expr {$i + 2}]]
            if {[string index $value 0] eq "\"" && $value ne "\""} {
                lappend body [list simple $tok [unquote $value] 1]
            } elseif {[is_word $value]} {
                lappend body [list simple $tok $value 0]
            } else {
                error [syntax_error sig lines [expr {$i + 2}] $name]
            }
            incr i 3
            end_statement sig lines i $name $line
        } elseif {$sep eq "("} {
            incr i 2
            set cargs [parse_args sig lines i $name]
            if {[lindex $sig $i] eq "\{"} {
                incr i
                set gargs [lmap a $cargs {lindex $a 0}]
                set sub [parse_body sig lines i $name [list $tok $line] [expr {$depth + 1}]]
                lappend body [list group $tok $gargs $sub]
            } else {
                if {$depth == 0} {
                    error "$name:$line: '$tok' outside the library group: a file holds one top group"
                }
                if {$tok in {values index_1 index_2 index_3 index_4}} {
                    dict set tables $tok $line
                }
                lappend body [list complex $tok $cargs]
                end_statement sig lines i $name $line
            }
        } else {
            error [syntax_error sig lines [expr {$i + 1}] $name]
        }
    }
    if {$depth > 0} {
        lassign $open type line
        set last [expr {[llength $lines] ? [lindex $lines end] : 1}]
        error "$name:$line: unbalanced brace: group '$type' opened on this line is not closed by the end of the file (line $last)"
    }
    return $body
}

# The `;` may be left out where the next token is on a later line, is `}` or is the end of the
# file.
proc ::bicorner::liberty::end_statement {sigVar linesVar iVar name line} {
    upvar 1 $sigVar sig $linesVar lines $iVar i
    set tok [lindex $sig $i]
    if {$tok eq ";"} {
        incr i
    } elseif {$i < [llength $sig] && $tok ne "\}" && [lindex $lines $i] == $line} {
        error [syntax_error sig lines $i $name]
    }
}

# {{TEXT QUOTED} ...} of `( a, "b" )`, from I just past the opening parenthesis to past the
# closing one
proc ::bicorner::liberty::parse_args {sigVar linesVar iVar name} {
    upvar 1 $sigVar sig $linesVar lines $iVar i
    set out {}
    if {[lindex $sig $i] eq ")"} {
        incr i
        return $out
    }
    while 1 {
        set tok [lindex $sig $i]
        if {[string index $tok 0] eq "\"" && $tok ne "\""} {
            lappend out [list [unquote $tok] 1]
        } elseif {[is_word $tok]} {
            lappend out [list $tok 0]
        } else {
            error [syntax_error sig lines $i $name]
        }
        incr i
        set tok [lindex $sig $i]
        incr i
        if {$tok eq ")"} {
            return $out
        }
        if {$tok ne ","} {
            error [syntax_error sig lines [expr {$i - 1}] $name]
        }
    }
}

# backslash-newlines inside the string go with the quotes
proc ::bicorner::liberty::unquote {tok} {
    set s [string range $tok 1 end-1]
    if {[string first \n $s] >= 0} {
        regsub -all {\\\r?\n} $s {} s
    }
    return $s
}

proc ::bicorner::liberty::split_list {text} {
    set out {}
    foreach e [split $text ,] {
        lappend out [string trim $e]
    }
    return $out
}

# TABLES maps values and index_1 .. index_4 to the lines of their statements. With index_1 ..
# index_K written, a row runs along index_K and the rows along the others, len(index_1) x .. x
# len(index_K-1) rows in all. With index_1 alone and one row, the table is 1-D. A dimension whose
# index comes from the lu_table_template alone is not checked.
proc ::bicorner::liberty::check_table {body tables type name} {
    set vline [dict get $tables values]
    set idx {}
    foreach st $body {
        if {[lindex $st 0] ne "complex"} continue
        set key [lindex $st 1]
        if {$key ni {values index_1 index_2 index_3 index_4}} continue
        set line [dict get $tables $key]
        set entries {}
        foreach a [lindex $st 2] {
            set text [lindex $a 0]
            set row [split_list $text]
            if {![is_number_list $text]} {
                foreach e $row {
                    if {![is_number $e]} {
                        error "$name:$line: $type $key entry '$e' is not a number"
                    }
                }
            }
            lappend entries $row
        }
        dict set idx $key $entries
    }
    set rows [dict get $idx values]
    set nrows [llength $rows]
    set k 0
    set n {}
    foreach d {1 2 3 4} {
        if {[dict exists $idx index_$d]} {
            set k $d
            dict set n $d [llength [concat {*}[dict get $idx index_$d]]]
        }
    }
    if {$k == 1 && $nrows == 1} {
        # 1-D table
        set ncols [llength [lindex $rows 0]]
        if {$ncols != [dict get $n 1]} {
            error "$name:$vline: $type has $ncols values but index_1 has [dict get $n 1] points"
        }
        return
    }
    # rows run along index_1 .. index_K-1, or along index_1 where a 2-D table leaves index_2 to
    # its template
    if {$k == 1} {
        set along 1
    } else {
        set along [util::range 1 [expr {$k - 1}]]
    }
    set known 1
    foreach d $along {
        if {![dict exists $n $d]} {
            set known 0
        }
    }
    if {$k > 0 && $known} {
        set want 1
        foreach d $along {
            set want [expr {$want * [dict get $n $d]}]
        }
        if {$nrows != $want} {
            set names [join [lmap d $along {string cat index_ $d}] " x "]
            error "$name:$vline: $type has $nrows rows of values but $names has $want points"
        }
    }
    set r 0
    foreach row $rows {
        incr r
        set ncols [llength $row]
        if {$k > 1 && $ncols != [dict get $n $k]} {
            error "$name:$vline: $type row $r has $ncols values but index_$k has [dict get $n $k] points"
        }
        if {$ncols != [llength [lindex $rows 0]]} {
            error "$name:$vline: $type row $r has $ncols values but row 1 has [llength [lindex $rows 0]]"
        }
    }
}

proc ::bicorner::liberty::write {tree} {
    set out {}
    write_group $tree "" out
    return "[join $out \n]\n"
}

proc ::bicorner::liberty::write_group {g ind outVar} {
    upvar 1 $outVar out
    if {[llength $g] != 4 || [lindex $g 0] ne "group"} {
        error "not a group: [string range $g 0 80]"
    }
    lassign $g kind type gargs body
    check_name $type
    set quoted [lmap a $gargs {quote $a $type}]
    lappend out "$ind$type ([join $quoted {, }]) \{"
    set in "$ind    "
    foreach st $body {
        switch -- [lindex $st 0] {
            simple {
                lassign $st kind sname value q
                check_name $sname
                if {$q eq ""} {
                    set q [expr {![is_number $value]}]
                } elseif {$q ni {0 1}} {
                    error "$sname: QUOTED '$q' is not 0 or 1"
                }
                lappend out "$in$sname : [format_value $value $q $sname] ;"
            }
            complex {
                lappend out {*}[format_complex $st $in]
            }
            group {
                write_group $st $in out
            }
            default {
                error "$type: not a statement: [string range $st 0 80]"
            }
        }
    }
    lappend out "$ind\}"
}

proc ::bicorner::liberty::check_name {name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.\[\]-]*$} $name]} {
        error "'$name' is not a Liberty name"
    }
}

# A quote escaped by a backslash is kept, while a bare quote, a newline or a final lone
# backslash cannot be written.
proc ::bicorner::liberty::quote {text where} {
    regsub -all {\\.} $text {} bare
    if {[string first \n $text] >= 0 || [string first "\"" $bare] >= 0
            || [string index $bare end] eq "\\"} {
        error "$where: '$text' holds a newline or a quote"
    }
    return "\"$text\""
}

# what is neither a number nor a word is quoted, so that it reads back as one value
proc ::bicorner::liberty::format_value {value quoted where} {
    if {$quoted} {
        return [quote $value $where]
    }
    if {[is_number $value]} {
        return [num $value]
    }
    if {[regexp {^[^\s{}();:,"\\/\[]+$} $value]} {
        return $value
    }
    return [quote $value $where]
}

proc ::bicorner::liberty::format_list {text} {
    if {[is_number_list $text]} {
        # all numbers, checked as one list
        set out [lmap e [split $text ,] {format %.10g $e}]
        if {[lsearch -exact $out -0] >= 0 || [string match -nocase {*[in]*} $out]} {
            # -0, or a number past the range of a double (Inf)
            set out [lmap e [split_list $text] {num $e}]
        }
        return [join $out {, }]
    }
    set out {}
    foreach e [split_list $text] {
        if {[is_number $e]} {
            set e [num $e]
        }
        lappend out $e
    }
    return [join $out {, }]
}

# one line, or a row a line for a `values` of more than one row
proc ::bicorner::liberty::format_complex {st ind} {
    lassign $st kind name cargs
    check_name $name
    set table [expr {$name in {values index_1 index_2 index_3 index_4}}]
    set texts {}
    foreach a $cargs {
        lassign $a text q
        if {[llength $a] != 2 || $q ni {0 1}} {
            error "$name: argument '$a' is not {TEXT QUOTED}"
        }
        if {$table && $q} {
            set text [format_list $text]
        }
        lappend texts [format_value $text $q $name]
    }
    if {$name ne "values" || [llength $texts] < 2} {
        return [list "$ind$name ([join $texts {, }]) ;"]
    }
    set lines [list "$ind$name ([lindex $texts 0], \\"]
    foreach t [lrange $texts 1 end-1] {
        lappend lines "$ind    $t, \\"
    }
    lappend lines "$ind    [lindex $texts end]) ;"
    return $lines
}

# with NAME, only the groups whose first argument it is
proc ::bicorner::liberty::find {tree type args} {
    util::arity liberty::find {TREE TYPE ?NAME?} [list $tree $type {*}$args]
    set out {}
    foreach st [lindex $tree 3] {
        if {[lindex $st 0] eq "group" && [lindex $st 1] eq $type
                && ($args eq {} || [lindex $st 2 0] eq [lindex $args 0])} {
            lappend out $st
        }
    }
    return $out
}

# the first simple attribute NAME; without one, DEFAULT if given, else an error
proc ::bicorner::liberty::attr {group name args} {
    util::arity liberty::attr {GROUP NAME ?DEFAULT?} [list $group $name {*}$args]
    foreach st [lindex $group 3] {
        if {[lindex $st 0] eq "simple" && [lindex $st 1] eq $name} {
            return [lindex $st 2]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "attribute '$name' not found in [lindex $group 1] ([join [lindex $group 2] {, }])"
}

# an argument list, quotes removed, for each complex attribute NAME in order
proc ::bicorner::liberty::complex {group name} {
    set out {}
    foreach st [lindex $group 3] {
        if {[lindex $st 0] eq "complex" && [lindex $st 1] eq $name} {
            lappend out [lmap a [lindex $st 2] {lindex $a 0}]
        }
    }
    return $out
}

# the first complex attribute NAME as a list of doubles for each argument, {} without one
proc ::bicorner::liberty::numbers {group name} {
    set found [complex $group $name]
    if {[llength $found] == 0} {
        return {}
    }
    set rows {}
    foreach text [lindex $found 0] {
        set row {}
        foreach e [split_list $text] {
            if {![is_number $e]} {
                error "[lindex $group 1] $name entry '$e' is not a number"
            }
            lappend row [expr {double($e)}]
        }
        lappend rows $row
    }
    return $rows
}

# {index_1 {x ...} index_2 {y ...} values {{row} ...}}, a 1-D table with index_2 {} and one
# row. An index the table leaves to its lu_table_template is {}.
proc ::bicorner::liberty::table {group} {
    set values [numbers $group values]
    if {[llength $values] == 0} {
        error "[lindex $group 1] ([join [lindex $group 2] {, }]) has no values"
    }
    return [dict create \
        index_1 [concat {*}[numbers $group index_1]] \
        index_2 [concat {*}[numbers $group index_2]] \
        values $values]
}

# VALUES holds a row for each index_1 point. A 1-D table has no INDEX2 and one row, or the flat
# list of values.
proc ::bicorner::liberty::make_table {type template index1 index2 values} {
    if {[llength $index2] == 0 && [llength $values] == [llength $index1]
            && [llength $index1] > 1} {
        set values [list $values]
    }
    if {[llength $index2] == 0} {
        if {[llength $values] != 1 || [llength [lindex $values 0]] != [llength $index1]} {
            error "$type: 1-D values must be one row of [llength $index1]"
        }
    } else {
        if {[llength $values] != [llength $index1]} {
            error "$type: [llength $values] rows for [llength $index1] index_1 points"
        }
        foreach row $values {
            if {[llength $row] != [llength $index2]} {
                error "$type: a row of [llength $row] for [llength $index2] index_2 points"
            }
        }
    }
    set body [list [cplx index_1 [list [join [lmap x $index1 {num $x}] {, }]] 1]]
    if {[llength $index2]} {
        lappend body [cplx index_2 [list [join [lmap x $index2 {num $x}] {, }]] 1]
    }
    set rows [lmap row $values {join [lmap x $row {num $x}] {, }}]
    lappend body [cplx values $rows [lrepeat [llength $rows] 1]]
    return [group $type [list $template] $body]
}

proc ::bicorner::liberty::group {type gargs body} {
    return [list group $type $gargs $body]
}

# without QUOTED, a number is unquoted and anything else quoted
proc ::bicorner::liberty::simple {name value {quoted {}}} {
    if {$quoted eq ""} {
        set quoted [expr {![is_number $value]}]
    }
    return [list simple $name $value [expr {$quoted ? 1 : 0}]]
}

# QUOTED holds a 0 or 1 for each text; without it, numbers are unquoted and the rest quoted
proc ::bicorner::liberty::cplx {name texts {quoted {}}} {
    if {$quoted ne "" && [llength $quoted] != [llength $texts]} {
        error "$name: [llength $quoted] quote flags for [llength $texts] arguments"
    }
    set out {}
    set k 0
    foreach a $texts {
        set q [expr {$quoted eq "" ? ![is_number $a] : [lindex $quoted $k]}]
        lappend out [list $a [expr {$q ? 1 : 0}]]
        incr k
    }
    return [list complex $name $out]
}
