# ============================================================================
# support.tcl    Result counting shared by the test scripts
# ============================================================================

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# Text of a test input in tests/cases
proc read_case {name} {
    set handle [open [file join tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# 1 when script raises an error whose message matches pattern
proc raises {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return 0
    }
    return [string match $pattern $message]
}
