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
} -result {41 3 20.00 1420 7.1}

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

# PEAK GAIN

test peak_gain-1 {the peak of a response in dB} -body {
    set responses [dict create 2 {fc 1.60e9 peak 4.0} 3 {fc 1.58e9 peak 10.0 q 6.8}]
    list [format %.3f [tune::peak_gain_db $responses 3]] [format %.3f [tune::peak_gain_db $responses 2]]
} -result {20.000 12.041}

test peak_gain-2 {a gain below one reads negative} -body {
    format %.3f [tune::peak_gain_db {0 {fc 1.6e9 peak 0.5}} 0]
} -result {-6.021}

test peak_gain-3 {a code without a response fails} -body {
    tune::peak_gain_db {0 {fc 1.6e9 peak 0.5}} 7
} -returnCodes error -result {the trim search holds no peak for code 7}

test peak_gain-4 {a garbled or zero peak fails} -body {
    list [catch {tune::peak_gain_db {0 {fc 1.6e9 peak x}} 0} first] $first \
        [catch {tune::peak_gain_db {0 {fc 1.6e9 peak 0}} 0} second] $second
} -result {1 {the peak at code 0 is 'x', not a positive number} 1 {the peak at code 0 is '0', not a positive number}}

test required-4 {the peak gain is required} -body {
    tune::required [dict remove [tune::figures [case_text tune_command.log]] gain_db]
} -returnCodes error -result {missing figures: gain_db}

# RECORD
# A record is built from the case log and header, at the corners and codes that a case
# needs, and written to a folder of its own.

set record_dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] siemix_tune_test_[pid]]
file mkdir $record_dir
set record_file [file join $record_dir tune.md]

proc known_entry {corner mode {commit 0000000} {code 3}} {
    set figures [tune::figures [case_text tune_command.log]]
    dict set figures code $code
    return [tune::entry $corner $mode [tune::setting [case_text tune_header.spice]] $figures $commit]
}

proc write_text {text} {
    set fh [open $::record_file w]
    puts -nonewline $fh $text
    close $fh
}

proc read_text {} {
    set fh [open $::record_file]
    set text [read $fh]
    close $fh
    return $text
}

proc trim_row {text corner mode} {
    foreach line [split $text \n] {
        if {[string match "| $corner | $mode |*" $line]} {
            return $line
        }
    }
    return ""
}

proc code_row {text section subsection code} {
    set here {}
    foreach line [split $text \n] {
        if {[string match "## *" $line]} {
            set here [list [string range $line 3 end]]
        } elseif {[string match "### *" $line]} {
            set here [list [lindex $here 0] [string range $line 4 end]]
        } elseif {$here eq [list $section $subsection] && [string match "| $code |*" $line]} {
            return $line
        }
    }
    return ""
}

test record-1 {a row from known figures, with its verdicts} -body {
    set text [tune::record [list [known_entry ss_hot_bcs lp 1a2b3c4]]]
    list [lindex [split $text \n] 0] [trim_row $text ss_hot_bcs lp]
} -result {{# Bank tuning record} {| ss_hot_bcs | lp | ss | 1.08 | 85 | bcs | bcs | 3 | 1580.00 | 3 | 12 | 220.00 | 20.00 | 24.50 | missed | met | met | met | 1a2b3c4 |}}

test record-2 {a low centre, a step past the target and a code at the end are misses} -body {
    set entry [known_entry tt hg]
    set figures [tune::figures [case_text tune_command.log]]
    dict set figures centre_error_mhz -10.42
    dict set figures room_high_codes 0
    dict set figures step_mhz 20.004
    dict set figures range_mhz 240.0
    set text [tune::record [list [tune::entry tt hg [tune::setting [case_text tune_header.spice]] $figures 0000000]]]
    lrange [split [trim_row $text tt hg] |] 12 18
} -result {{ 240.00 } { 20.00 } { 24.50 } { met } { missed } { missed } { missed }}

test record-3 {the generator, its configuration and the targets are named} -body {
    set text [tune::record [list [known_entry tt hg]]]
    list [string match "*Generated by `tcl/tune.tcl` (`make tune`) from the benches tune_hg and tune_lp of `bench/crossings.toml`*" $text] \
        [string match "*at least 240 MHz*at most 20 MHz*within 10 MHz*at least 1 code*" $text]
} -result {1 1}

test record-4 {locked corners come first, high gain before low power} -body {
    set text [tune::record [list [known_entry ff_hot_wcs hg] [known_entry ss_cold lp] \
        [known_entry tt lp] [known_entry ss_cold hg] [known_entry tt hg]]]
    lmap line [split $text \n] {
        if {![regexp {^\| (\w+) \| (hg|lp) \|} $line -> corner mode]} continue
        list $corner $mode
    }
} -result {{tt hg} {tt lp} {ss_cold hg} {ss_cold lp} {ff_hot_wcs hg}}

test record-5 {the code tables hold every code by corner, the tuned code in bold} -body {
    set text [tune::record [list [known_entry tt hg] [known_entry ss_hot hg 0000000 5] [known_entry tt lp]]]
    list [code_row $text "Centre frequency by code" "High gain" 0] \
        [code_row $text "Centre frequency by code" "High gain" 3] \
        [code_row $text "Centre frequency by code" "High gain" 5] \
        [code_row $text "Loaded Q by code" "Low power" 15] \
        [string match "*### Low power\n\n| Code | tt |\n*" $text]
} -result {{| 0 | 1640.00 | 1640.00 |} {| 3 | **1580.00** | 1580.00 |} {| 5 | 1545.00 | **1545.00** |} {| 15 | 5.60 |} 1}

# ROWS

test rows-1 {the rows read back with exactly their keys} -body {
    tune::write $record_file [list [known_entry tt lp 1a2b3c4] [known_entry ff_cold hg "1a2b3c4 with local changes" 11]]
    set rows [tune::rows $record_file]
    list [llength $rows] [dict keys [lindex $rows 0]] [lindex $rows 0] [dict get [lindex $rows 1] commit] \
        [dict get [lindex $rows 1] code] [dict get [lindex $rows 1] centre_mhz]
} -result {2 {corner mode process vdd temp res cap code centre_mhz room_low_codes room_high_codes range_mhz step_mhz gain_db range_met step_met centre_met room_met commit} {corner tt mode lp process ss vdd 1.08 temp 85 res bcs cap bcs code 3 centre_mhz 1580.00 room_low_codes 3 room_high_codes 12 range_mhz 220.00 step_mhz 20.00 gain_db 24.50 range_met 0 step_met 1 centre_met 1 room_met 1 commit 1a2b3c4} {1a2b3c4 with local changes} 11 1463.00}

test rows-2 {a missing record fails} -body {
    tune::rows [file join $record_dir none.md]
} -returnCodes error -match glob -result {no tune record *none.md}

test rows-3 {a row short of a cell fails} -body {
    tune::write $record_file [list [known_entry tt hg]]
    write_text [string map {"| 24.50 | missed" "| missed"} [read_text]]
    tune::rows $record_file
} -returnCodes error -match glob -result {*: garbled row '| tt | hg | ss |*' (18 cells under 19 headings)}

test rows-4 {a verdict other than met or missed fails} -body {
    tune::write $record_file [list [known_entry tt hg]]
    write_text [string map {"| 24.50 | missed" "| 24.50 | ok"} [read_text]]
    tune::rows $record_file
} -returnCodes error -match glob -result {*: garbled row *, Range target 'ok' is neither met nor missed}

test rows-5 {a missing column fails} -body {
    tune::write $record_file [list [known_entry tt hg]]
    set lines [lmap line [split [read_text] \n] {
        if {[string match "| tt | hg |*" $line] || [string match "| Corner |*" $line] || [string match "|---|*" $line]} {
            set cells [split $line |]
            set line [join [lreplace $cells 14 14] |]
        }
        set line
    }]
    write_text [join $lines \n]
    tune::rows $record_file
} -returnCodes error -match glob -result {*: the trim table has no column 'Peak gain (dB)'}

test rows-6 {a garbled commit fails} -body {
    tune::write $record_file [list [known_entry tt hg]]
    write_text [string map {"| 0000000 |" "| commit 0000000 |"} [read_text]]
    tune::rows $record_file
} -returnCodes error -match glob -result {*Commit 'commit 0000000' is not a commit}

# PARTIAL UPDATE

test update-1 {a partial run keeps the other rows and their commits} -body {
    tune::write $record_file [list [known_entry tt hg 1111111] [known_entry tt lp 1111111] [known_entry ss_cold lp 1111111 2]]
    set kept [tune::kept $record_file 0]
    tune::write $record_file [tune::merge $kept [list [known_entry tt lp 2222222 4] [known_entry ss_hot lp 2222222 5]]]
    set text [read_text]
    list [lmap row [tune::rows $record_file] {
            list [dict get $row corner] [dict get $row mode] [dict get $row code] [dict get $row commit]
        }] \
        [code_row $text "Centre frequency by code" "Low power" 2] \
        [code_row $text "Loaded Q by code" "High gain" 0]
} -result {{{tt hg 3 1111111} {tt lp 4 2222222} {ss_hot lp 5 2222222} {ss_cold lp 2 1111111}} {| 2 | 1600.00 | 1600.00 | **1600.00** |} {| 0 | 7.10 |}}

test update-2 {kept rows read back as they were written} -body {
    set entries [list [known_entry tt hg] [known_entry ss_cold_bcs lp 3333333 10]]
    tune::write $record_file $entries
    set first [read_text]
    tune::write $record_file [tune::kept $record_file 0]
    expr {[read_text] eq $first}
} -result 1

test update-3 {a partial run on a missing record fails} -body {
    file delete $record_file
    tune::kept $record_file 0
} -returnCodes error -match glob -result {no tune record *tune.md. A run of part of the corners or modes keeps the other rows*}

test update-4 {a partial run on a garbled code table fails} -body {
    tune::write $record_file [list [known_entry tt hg]]
    write_text [string map {"| 7 | 1514.00 |" "| 7 | 15l4.00 |"} [read_text]]
    tune::kept $record_file 0
} -returnCodes error -match glob -result {*Centre frequency by code, High gain, tt holds '15l4.00', not a number. A run of part*}

test update-5 {a code table missing a row's column fails} -body {
    tune::write $record_file [list [known_entry tt hg]]
    write_text [string map {"### High gain" "### Low power"} [read_text]]
    tune::kept $record_file 0
} -returnCodes error -match glob -result {*gives no centre frequencies by code for tt hg.*}

test update-6 {a run of every corner and mode starts afresh on a garbled record} -body {
    write_text "| Corner | Mode |\n| tt |\n"
    tune::kept $record_file 1
} -result {} -output "*written afresh\n" -match glob

# RECORDED_CODE

test recorded_code-1 {the code of a written record reads back, by corner and mode} -body {
    tune::write $record_file [list [known_entry tt hg] [known_entry tt lp 0000000 11] [known_entry ss_hot hg 0000000 2]]
    list [tune::recorded_code tt hg $record_dir] [tune::recorded_code tt lp $record_dir] \
        [tune::recorded_code ss_hot hg $record_dir]
} -result {3 11 2}

test recorded_code-2 {a missing record fails} -body {
    file delete $record_file
    tune::recorded_code ss_hot hg $record_dir
} -returnCodes error -match glob -result {no tune record *tune.md}

test recorded_code-3 {a garbled code fails} -body {
    tune::write $record_file [list [known_entry tt hg] [known_entry ss_cold hg]]
    write_text [string map {"| ss_cold | hg | ss | 1.08 | 85 | bcs | bcs | 3 |" "| ss_cold | hg | ss | 1.08 | 85 | bcs | bcs | l1 |"} [read_text]]
    tune::recorded_code ss_cold hg $record_dir
} -returnCodes error -match glob -result {*garbled row '| ss_cold | hg |*', Code 'l1' is not one of 0 to 15}

test recorded_code-4 {a repeated row fails} -body {
    tune::write $record_file [list [known_entry tt hg] [known_entry ff_cold hg]]
    set row [trim_row [read_text] ff_cold hg]
    write_text [string map [list $row "$row\n[string map {"| 3 |" "| 4 |"} $row]"] [read_text]]
    tune::recorded_code ff_cold hg $record_dir
} -returnCodes error -match glob -result {*tune.md holds two rows of ff_cold hg}

test recorded_code-5 {a missing row fails} -body {
    tune::write $record_file [list [known_entry tt hg] [known_entry tt lp]]
    tune::recorded_code ss_hot lp $record_dir
} -returnCodes error -match glob -result {*tune.md holds no row of ss_hot lp}

test recorded_code-6 {a code past the bank fails} -body {
    tune::write $record_file [list [known_entry tt hg]]
    write_text [string map {"| bcs | 3 | 1580.00 |" "| bcs | 16 | 1580.00 |"} [read_text]]
    tune::recorded_code tt hg $record_dir
} -returnCodes error -match glob -result {*Code '16' is not one of 0 to 15}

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
