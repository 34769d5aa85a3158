package require tcltest 2
namespace import -force ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $root tcl tune.tcl]

proc case_text {name} {
    set fh [open [file join $::test_dir cases $name]]
    set text [read $fh]
    close $fh
    return $text
}

proc record_line {text label} {
    foreach line [split $text \n] {
        if {[string match "| $label |*" $line]} {
            return $line
        }
    }
    return ""
}

set falling {1640 1620 1600 1580 1562 1545 1529 1514 1500 1487 1475 1463 1452 1441 1430 1420}

# ROOM

test room-1 {codes and distance to each end} -body {
    set room [tune::room $falling 3 1575.42]
    list [dict get $room low_codes] [dict get $room high_codes] \
        [format %.2f [dict get $room low]] [format %.2f [dict get $room high]]
} -result {3 12 64.58 155.42}

test room-2 {the last code has no room above it} -body {
    set room [tune::room $falling 15 1575.42]
    list [dict get $room low_codes] [dict get $room high_codes]
} -result {15 0}

test room-3 {a target beyond the first centre reads negative room} -body {
    format %.2f [dict get [tune::room $falling 0 1650] low]
} -result {-10.00}

test room-4 {a code past the last fails} -body {
    tune::room $falling 16 1575.42
} -returnCodes error -match glob -result {code '16' is not one of 0 to 15}

test room-5 {a garbled centre fails} -body {
    tune::room {1640 1620 x 1580} 1 1575.42
} -returnCodes error -result {'x' is not a number}

# FIGURES

test figures-1 {figures of a bench log} -body {
    set figures [tune::figures [case_text tune_command.log]]
    list [dict size $figures] [dict get $figures code] [dict get $figures step_mhz] \
        [dict get $figures fc_c15_mhz] [dict get $figures q_c0]
} -result {40 3 20.00 1420 7.1}

test figures-2 {a garbled figure fails} -body {
    tune::figures [case_text tune_garbled.log]
} -returnCodes error -result {figure step_mhz is not a number: '2O.00'}

test figures-3 {a figure printed twice fails} -body {
    tune::figures "code = 3\ncode = 4\n"
} -returnCodes error -result {figure code is printed twice}

test required-1 {a complete log passes} -body {
    dict get [tune::required [tune::figures [case_text tune_command.log]]] room_high_codes
} -result 12

test required-2 {missing figures are named} -body {
    set figures [tune::figures [case_text tune_command.log]]
    tune::required [dict remove $figures fc_c7_mhz q_c15]
} -returnCodes error -result {missing figures: fc_c7_mhz, q_c15}

test required-3 {a code outside the bank fails} -body {
    set figures [tune::figures [case_text tune_command.log]]
    tune::required [dict replace $figures code 16]
} -returnCodes error -result {code 16 is not one of 0 to 15}

# SETTING

test setting-1 {process, supply, temperature and passives of a run} -body {
    set setting [tune::setting [case_text tune_header.spice]]
    lmap key {process vdd temp res cap} {dict get $setting $key}
} -result {ss 1.08 85 bcs bcs}

test setting-2 {a header without temperature fails} -body {
    tune::setting [string map {".temp 85" ""} [case_text tune_header.spice]]
} -returnCodes error -result {the run header gives no temp}

# RECORD

test record-1 {verdicts at and past each target} -body {
    set figures [tune::figures [case_text tune_command.log]]
    set text [tune::record ss_hot_bcs lp [tune::setting [case_text tune_header.spice]] $figures "commit 0000000"]
    list [record_line $text "Largest step"] [record_line $text "Range, code 0 to 15"] \
        [record_line $text "Room to code 15"] [record_line $text "Tuned centre error"]
} -result {{| Largest step | 20.00 MHz | at most 20 MHz | met |} {| Range, code 0 to 15 | 220.00 MHz | at least 240 MHz | missed |} {| Room to code 15 | 12 codes, 155.42 MHz | at least 1 code | met |} {| Tuned centre error | +4.58 MHz | within 10 MHz | met |}}

test record-2 {a low centre and a code at the end are misses} -body {
    set figures [tune::figures [case_text tune_command.log]]
    dict set figures centre_error_mhz -10.42
    dict set figures room_high_codes 0
    set text [tune::record tt hg [tune::setting [case_text tune_header.spice]] $figures "commit 0000000"]
    list [lindex [split [record_line $text "Tuned centre error"] |] end-1] \
        [lindex [split [record_line $text "Room to code 15"] |] end-1] \
        [lindex [split [record_line $text "Room to code 0"] |] end-1]
} -result {{ missed } { missed } { met }}

test record-3 {the table holds every code} -body {
    set figures [tune::figures [case_text tune_command.log]]
    set text [tune::record tt hg [tune::setting [case_text tune_header.spice]] $figures "commit 0000000"]
    list [record_line $text 0] [record_line $text 15]
} -result {{| 0 | 1640.00 | 7.10 |} {| 15 | 1420.00 | 5.60 |}}

# RECORDED_CODE

set record_dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] siemix_tune_test_[pid]]
file mkdir $record_dir

proc write_record {corner mode text} {
    set fh [open [file join $::record_dir tune_${corner}_$mode.md] w]
    puts -nonewline $fh $text
    close $fh
}

test recorded_code-1 {the code of a written record reads back, by corner and mode} -body {
    set figures [tune::figures [case_text tune_command.log]]
    set header [tune::setting [case_text tune_header.spice]]
    write_record tt hg [tune::record tt hg $header $figures "commit 0000000"]
    dict set figures code 11
    write_record tt lp [tune::record tt lp $header $figures "commit 0000000"]
    list [tune::recorded_code tt hg $record_dir] [tune::recorded_code tt lp $record_dir]
} -result {3 11}

test recorded_code-2 {a missing record fails} -body {
    tune::recorded_code ss_hot hg $record_dir
} -returnCodes error -match glob -result {no tune record *tune_ss_hot_hg.md}

test recorded_code-3 {a garbled code fails} -body {
    write_record ss_cold hg "| Code picked | l1 (centre 1575.00 MHz) | | |\n"
    tune::recorded_code ss_cold hg $record_dir
} -returnCodes error -match glob -result {*gives no code*}

test recorded_code-4 {two code lines fail} -body {
    write_record ff_cold hg "| Code picked | 3 (centre 1575.00 MHz) | | |\n| Code picked | 4 (centre 1560.00 MHz) | | |\n"
    tune::recorded_code ff_cold hg $record_dir
} -returnCodes error -match glob -result {*no single code line*}

# NAMES

test names-1 {commas or spaces, repeats dropped} -body {
    tune::names "ss_hot,ss_cold ss_hot" $tune::corners corner
} -result {ss_hot ss_cold}

test names-2 {an unknown mode fails} -body {
    tune::names "hg,xx" $tune::modes mode
} -returnCodes error -match glob -result {unknown mode 'xx'*}

test names-3 {an empty list fails} -body {
    tune::names " , " $tune::modes mode
} -returnCodes error -result {no mode given}

file delete -force $record_dir
cleanupTests
