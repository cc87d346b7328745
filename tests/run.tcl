#!/usr/bin/env tclsh
# Unit test runner

set root [file normalize [file join [file dirname [info script]] ..]]

# Cases that fail and stay in, each with the reason
set known_misses [dict create]

set passed 0
set failed 0
set misses {}

# Run one test file and count its cases as they are reported
proc run_file {path} {
    global passed failed misses known_misses root
    set file_name [file tail $path]
    puts "running $file_name"
    flush stdout
    set seen 0
    set channel [open |[list tclsh $path 2>@1] r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^pass (\S+)$} $line -> name]} {
            incr seen
            if {[dict exists $known_misses $name]} {
                incr failed
                puts "  fail $name: listed as a known miss but passed, so take it off the list"
            } else {
                incr passed
                puts "  pass $name"
            }
        } elseif {[regexp {^fail (\S+): (.*)$} $line -> name detail]} {
            incr seen
            if {[dict exists $known_misses $name]} {
                lappend misses $name
                puts "  known miss $name: $detail ([dict get $known_misses $name])"
            } else {
                incr failed
                puts "  fail $name: $detail"
            }
        } else {
            puts "  $line"
        }
        flush stdout
    }
    if {[catch {close $channel} message]} {
        incr failed
        puts "  fail $file_name: the test file stopped with an error: $message"
    } elseif {$seen == 0} {
        incr failed
        puts "  fail $file_name: the test file reported no case"
    }
}

# Run every test file
set files [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test file found under [file join $root tests]"
    incr failed
}
foreach path $files {
    run_file $path
}

# Summarise
if {[llength $misses]} {
    puts "[llength $misses] known miss: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
