package require Tcl 8.6
package require tcltest 2

set test_dir [file dirname [file normalize [info script]]]

# KNOWN MISSES
set misses [dict create]
set misses_file [file join $test_dir misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set name [lindex [regexp -inline {^\S+} $line] 0]
        dict set misses $name [string trim [string range $line [string length $name] end]]
    }
    close $channel
}

# RESULT CAPTURE
# Every case goes through this wrapper, which reads tcltest's own counters
# before and after, so the result of each case is known by name.
set results {}
rename ::tcltest::test ::tcltest::RunCase
proc ::tcltest::test {name args} {
    variable numTests
    set failed_before $numTests(Failed)
    set skipped_before $numTests(Skipped)
    uplevel 1 [list ::tcltest::RunCase $name {*}$args]
    if {$numTests(Failed) > $failed_before} {
        lappend ::results [list $name failed]
    } elseif {$numTests(Skipped) == $skipped_before} {
        lappend ::results [list $name passed]
    }
}

::tcltest::configure -testdir $test_dir -singleproc 1

# RUN EVERY FILE
set file_errors {}
foreach test_file [lsort [glob -nocomplain -directory $test_dir *.test]] {
    if {[catch {uplevel #0 [list source $test_file]} message]} {
        lappend file_errors [list [file tail $test_file] $message]
    }
}

# SUMMARY
set passed 0
set failed 0
set listed 0
foreach result $results {
    lassign $result name outcome
    if {$outcome eq "passed"} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "listed miss now passes: $name"
        }
    } elseif {[dict exists $misses $name]} {
        incr listed
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        incr failed
        puts "FAILED: $name"
    }
}
foreach file_error $file_errors {
    incr failed
    puts "FAILED: [lindex $file_error 0] stopped with an error: [lindex $file_error 1]"
}
set nothing_ran [expr {[llength $results] == 0}]
if {$nothing_ran} {
    puts "no test ran"
}

puts "listed misses: $listed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $nothing_ran ? 1 : 0}]
