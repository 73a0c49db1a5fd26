# The round trip: a written library read back and written again gives the same bytes.

namespace eval ::bicorner::roundtrip {
    namespace path ::bicorner
}

proc ::bicorner::roundtrip::round_trip {text name} {
    if {[liberty::write [liberty::read_string $text $name]] ne $text} {
        error "$name: read and written again, the library does not give the same bytes"
    }
}

proc ::bicorner::roundtrip::step_gate_roundtrip {spec env} {
    set path [file join [steps::build_dir $spec] lib $env.lib]
    set text [util::read_file $path]
    round_trip $text $path
    return "round trip: $path reads back byte-stable ([string length $text] bytes)"
}
