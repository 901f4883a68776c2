set passed 0
set failed 0

proc check {name condition detail} {
    global passed failed
    if {$condition} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc expect_error {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    check $name [expr {$code == 1 && [string match -nocase $pattern $message]}] "got code $code: $message"
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
