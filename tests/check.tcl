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

# A copy of source with old replaced by new, written as name.v in folder
proc edited_copy {source folder name old new} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    if {[string first $old $text] < 0} {
        error "[file tail $source] has no '$old'"
    }
    set path [file join $folder $name.v]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
    return $path
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
