# Counting checks shared by the script tests

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAILED: $name"
    }
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# The count closes the test's output, and a failure ends it with exit 1.
proc finish {name} {
    global passed failed
    puts "$name: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
