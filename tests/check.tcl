# Test case recording shared by the test scripts

set passed 0
set failed 0
set misses {}

# Record one case
proc check {name script} {
    global passed failed misses
    if {[catch {uplevel 1 $script} message]} {
        incr failed
        lappend misses "$name: $message"
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc expect_near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc expect_equal {value expected} {
    if {$value ne $expected} {
        error "got '$value', expected '$expected'"
    }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected one matching $pattern"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match $pattern"
    }
}
