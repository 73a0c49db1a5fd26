# Sourced by every test file after the package.

# the error message of SCRIPT run at the caller's level, "" when it succeeds
proc fails {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return ""
}
