# checks shared by the project's tests; each test prints failures = N and exits with it

set failures 0

proc expect_equal {name got want} {
    if {$got ne $want} {
        puts "FAIL $name: got $got, want $want"
        incr ::failures
    } else {
        puts "ok   $name"
    }
}

proc expect_error {name script} {
    if {[catch {uplevel 1 $script}]} {
        puts "ok   $name"
    } else {
        puts "FAIL $name: no error"
        incr ::failures
    }
}
