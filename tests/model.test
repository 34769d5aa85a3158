package require tcltest 2
namespace import -force ::tcltest::*

namespace eval model_test {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases]
    variable good [file join $here cases model_good.params]
    variable folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] siemix_model_[pid]]
    variable count 0
}
source [file join [file dirname $model_test::here] tcl model.tcl]

# HELPERS

proc model_test::scratch {} {
    variable folder
    variable count
    set dir [file join $folder [incr count]]
    file mkdir $dir
    return $dir
}

# The good file with one line replaced, written to a scratch folder.
proc model_test::edited {pattern replacement} {
    variable good
    set fh [open $good]
    set text [read $fh]
    close $fh
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line matches $pattern"
    }
    set path [file join [scratch] edited.params]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc model_test::conversion_gain_db {params mode code f} {
    lassign [lindex [dict get $params balun $mode] $code] gain centre
    set detune [expr {2.0 * [dict get $params q $mode] * ($f - $centre) / $centre}]
    expr {$gain - 10.0 * log10(1.0 + $detune ** 2) + [dict get $params mixer_gain_db $mode]}
}

# Every value of a parameter dict, in file order
proc model_test::values {params} {
    set values [list [dict get $params lo_frequency_hz] [dict get $params wake_delay_s]]
    foreach key {mode_delay_s q mixer_gain_db} {
        lappend values [dict get $params $key hg] [dict get $params $key lp]
    }
    foreach mode {hg lp} {
        lappend values {*}[concat {*}[dict get $params balun $mode]]
    }
    return $values
}

proc model_test::same {left right} {
    set left [values $left]
    set right [values $right]
    if {[llength $left] != [llength $right]} {
        return 0
    }
    foreach a $left b $right {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

proc model_test::near {expected actual tolerance} {
    expr {abs($expected - $actual) <= $tolerance}
}

# Figures of model::drive against the ones worked out from the file itself.
proc model_test::agree {path code_hg code_lp} {
    set params [model::read_params $path]
    set figures [model::drive [scratch] $path $code_hg $code_lp]
    set result {}
    foreach {mode code} [list hg $code_hg lp $code_lp] {
        lappend result [near [conversion_gain_db $params $mode $code 1575.42e6] \
            [dict get $figures model_gain_${mode}_db] 0.01]
        lappend result [near [expr {[lindex [dict get $params balun $mode] $code 1] / 1e6}] \
            [dict get $figures model_fc_${mode}_mhz] 0.1]
    }
    lappend result [near [expr {[dict get $params wake_delay_s] * 1e6}] [dict get $figures model_wake_us] 1e-6]
    foreach mode {hg lp} {
        lappend result [near [expr {[dict get $params mode_delay_s $mode] * 1e6}] \
            [dict get $figures model_mode_${mode}_us] 1e-6]
    }
    return $result
}

# WRITE_PARAMS AND READ_PARAMS

test params-1 {good file reads into 16 codes a mode} -body {
    set params [model::read_params $model_test::good]
    list [dict get $params lo_frequency_hz] [dict get $params q] [llength [dict get $params balun hg]] \
        [lindex [dict get $params balun lp] 15]
} -result {1571328000.0 {hg 8.2 lp 7.8} 16 {13.77 1454330000.0}}

test params-2 {write then read back round-trips at full precision} -body {
    set params [model::read_params $model_test::good]
    dict set params wake_delay_s [expr {1.0 / 3.0 * 1e-6}]
    dict set params balun hg [lreplace [dict get $params balun hg] 4 4 {19.123456789012345 1608190123.4567}]
    set path [file join [model_test::scratch] round.params]
    model::write_params $path $params
    model_test::same [model::read_params $path] $params
} -result 1

test params-3 {written file holds exactly the 40 entries} -body {
    set path [file join [model_test::scratch] count.params]
    model::write_params $path [model::read_params $model_test::good]
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {40 {lo_frequency_hz 1571328000.0} {balun lp 15 13.77 1454330000.0}}

test params-4 {missing key fails} -body {
    model::write_params [file join [model_test::scratch] x.params] \
        [dict remove [model::read_params $model_test::good] wake_delay_s]
} -returnCodes error -result {missing parameter wake_delay_s}

test params-5 {balun list of 15 codes fails} -body {
    set params [model::read_params $model_test::good]
    dict set params balun lp [lrange [dict get $params balun lp] 0 14]
    model::write_params [file join [model_test::scratch] x.params] $params
} -returnCodes error -result {balun lp holds 15 codes, expected 16}

test params-6 {missing mode fails} -body {
    set params [model::read_params $model_test::good]
    dict unset params q lp
    model::write_params [file join [model_test::scratch] x.params] $params
} -returnCodes error -result {missing parameter q lp}

test params-7 {value that is not a number fails} -body {
    set params [model::read_params $model_test::good]
    dict set params mixer_gain_db hg 7dB
    model::write_params [file join [model_test::scratch] x.params] $params
} -returnCodes error -match glob -result {mixer_gain_db hg is not a number*}

test params-8 {garbled file fails to read} -body {
    model::read_params [file join $model_test::cases model_garbled.params]
} -returnCodes error -match glob -result {*line 8 is not a number: "four"}

test params-9 {file missing a balun line fails to read} -body {
    model::read_params [file join $model_test::cases model_missing_balun.params]
} -returnCodes error -match glob -result {*has no balun lp 9 entry}

test params-10 {duplicate line fails to read} -body {
    model::read_params [file join $model_test::cases model_duplicate.params]
} -returnCodes error -match glob -result {*line 15: second balun hg 3 entry}

test params-11 {mode delays round-trip as a dict of both modes} -body {
    set params [model::read_params $model_test::good]
    set before [dict get $params mode_delay_s]
    dict set params mode_delay_s {hg 3.25e-7 lp 1.0e-8}
    set path [file join [model_test::scratch] mode.params]
    model::write_params $path $params
    set fh [open $path]
    set lines [lsearch -all -inline [split [read $fh] \n] mode_delay_s*]
    close $fh
    list $before [dict get [model::read_params $path] mode_delay_s] $lines
} -result {{hg 2e-7 lp 1.2e-7} {hg 3.25e-7 lp 1e-8} {{mode_delay_s hg 3.25e-7} {mode_delay_s lp 1e-8}}}

test params-12 {mode delay of one mode missing fails to write} -body {
    set params [model::read_params $model_test::good]
    dict unset params mode_delay_s hg
    model::write_params [file join [model_test::scratch] x.params] $params
} -returnCodes error -result {missing parameter mode_delay_s hg}

test params-13 {mode delays missing altogether fail to write} -body {
    model::write_params [file join [model_test::scratch] x.params] \
        [dict remove [model::read_params $model_test::good] mode_delay_s]
} -returnCodes error -result {missing parameter mode_delay_s}

test params-14 {file missing the lp mode delay fails to read} -body {
    model::read_params [model_test::edited {^mode_delay_s lp .*$} ""]
} -returnCodes error -match glob -result {*has no mode_delay_s lp entry}

test params-15 {negative mode delay fails to read} -body {
    model::read_params [model_test::edited {^mode_delay_s hg .*$} "mode_delay_s hg -1e-9"]
} -returnCodes error -match glob -result {*line 3: mode_delay_s hg is out of range: -1e-9}

test params-16 {second mode delay for one mode fails to read} -body {
    model::read_params [model_test::edited {^mode_delay_s lp .*$} "mode_delay_s lp 0.12e-6\nmode_delay_s lp 0.15e-6"]
} -returnCodes error -match glob -result {*line 5: second mode_delay_s lp entry}

test params-17 {mode delay without a mode fails to read} -body {
    model::read_params [model_test::edited {^mode_delay_s hg .*$} "mode_delay_s 0.2e-6"]
} -returnCodes error -match glob -result {*line 3: mode_delay_s takes 3 fields, found 2}

# DRIVE

# hg code 6: 19.60 + 7.0 - 10 log10(1 + (2 * 8.2 * -0.15 / 1575.57)^2) = 26.59999 dB
# lp code 7: 14.33 + 4.0 - 10 log10(1 + (2 * 7.8 * 10.79 / 1564.63)^2) = 18.28002 dB
test drive-1 {good file gives the gain, centre and delays worked out by hand} -body {
    set figures [model::drive [model_test::scratch] $model_test::good 6 7]
    list [model_test::near 26.59999 [dict get $figures model_gain_hg_db] 0.01] \
        [model_test::near 18.28002 [dict get $figures model_gain_lp_db] 0.01] \
        [model_test::near 1575.57 [dict get $figures model_fc_hg_mhz] 0.1] \
        [model_test::near 1564.63 [dict get $figures model_fc_lp_mhz] 0.1] \
        [model_test::near 0.35 [dict get $figures model_wake_us] 1e-6] \
        [model_test::near 0.2 [dict get $figures model_mode_hg_us] 1e-6] \
        [model_test::near 0.12 [dict get $figures model_mode_lp_us] 1e-6]
} -result {1 1 1 1 1 1 1}

test drive-2 {good file agrees with its own Lorentzian at other codes} -body {
    model_test::agree $model_test::good 4 9
} -result {1 1 1 1 1 1 1}

test drive-3 {figures follow a written file at the end codes} -body {
    set params [model::read_params $model_test::good]
    dict set params wake_delay_s 1.25e-6
    dict set params q lp 5.5
    dict set params mixer_gain_db hg 6.2
    dict set params mode_delay_s {hg 0.045e-6 lp 0.4e-6}
    set path [file join [model_test::scratch] written.params]
    model::write_params $path $params
    model_test::agree $path 0 15
} -result {1 1 1 1 1 1 1}

test drive-4 {drive returns exactly the seven figures} -body {
    lsort [dict keys [model::drive [model_test::scratch] $model_test::good 6 6]]
} -result {model_fc_hg_mhz model_fc_lp_mhz model_gain_hg_db model_gain_lp_db model_mode_hg_us model_mode_lp_us model_wake_us}

test drive-5 {missing parameter file fails} -body {
    model::drive [model_test::scratch] [file join $model_test::cases model_none.params] 6 6
} -returnCodes error -match glob -result {*cannot open parameter file*}

test drive-6 {garbled parameter file fails} -body {
    model::drive [model_test::scratch] [file join $model_test::cases model_garbled.params] 6 6
} -returnCodes error -match glob -result {*line 8: "four" is not a number*}

test drive-7 {file missing one balun line fails} -body {
    model::drive [model_test::scratch] [file join $model_test::cases model_missing_balun.params] 6 6
} -returnCodes error -match glob -result {*has no balun lp 9 entry*}

test drive-8 {duplicate line fails} -body {
    model::drive [model_test::scratch] [file join $model_test::cases model_duplicate.params] 6 6
} -returnCodes error -match glob -result {*line 15: second balun hg 3 entry*}

test drive-9 {unknown key fails} -body {
    model::drive [model_test::scratch] [model_test::edited {^q lp .*$} "q lp 7.8\nq_lp 7.8"] 6 6
} -returnCodes error -match glob -result {*unknown key "q_lp"*}

test drive-10 {Q that is not positive fails} -body {
    model::drive [model_test::scratch] [model_test::edited {^q hg .*$} "q hg 0"] 6 6
} -returnCodes error -match glob -result {*Q must be positive*}

test drive-11 {negative wake-up delay fails} -body {
    model::drive [model_test::scratch] [model_test::edited {^wake_delay_s .*$} "wake_delay_s -1e-9"] 6 6
} -returnCodes error -match glob -result {*wake-up delay must not be negative*}

test drive-12 {centre frequency that is not positive fails} -body {
    model::drive [model_test::scratch] [model_test::edited {^balun lp 3 .*$} "balun lp 3 14.61 -1.63011e9"] 6 6
} -returnCodes error -match glob -result {*centre frequency must be positive*}

test drive-13 {number with trailing letters fails} -body {
    model::drive [model_test::scratch] [model_test::edited {^balun hg 8 .*$} "balun hg 8 19.44 1.54486e9Hz"] 6 6
} -returnCodes error -match glob -result {*"1.54486e9Hz" is not a number*}

test drive-14 {balun line with a field missing fails} -body {
    model::drive [model_test::scratch] [model_test::edited {^balun hg 8 .*$} "balun hg 8 19.44"] 6 6
} -returnCodes error -match glob -result {*balun takes 5 fields, found 4*}

test drive-15 {unknown mode fails} -body {
    model::drive [model_test::scratch] [model_test::edited {^mixer_gain_db lp .*$} "mixer_gain_db low 4.0"] 6 6
} -returnCodes error -match glob -result {*unknown mode "low"*}

test drive-16 {code outside 0 to 15 fails before compiling} -body {
    model::drive [model_test::scratch] $model_test::good 16 6
} -returnCodes error -result {code_hg is not a code from 0 to 15: "16"}

test drive-17 {file missing the hg mode delay fails} -body {
    model::drive [model_test::scratch] [model_test::edited {^mode_delay_s hg .*$} ""] 6 6
} -returnCodes error -match glob -result {*has no mode_delay_s hg entry*}

test drive-18 {negative mode delay fails} -body {
    model::drive [model_test::scratch] [model_test::edited {^mode_delay_s lp .*$} "mode_delay_s lp -1e-9"] 6 6
} -returnCodes error -match glob -result {*line 4: mode-change delay must not be negative*}

test drive-19 {second mode delay for one mode fails} -body {
    model::drive [model_test::scratch] [model_test::edited {^mode_delay_s hg .*$} "mode_delay_s hg 0.2e-6\nmode_delay_s hg 0.3e-6"] 6 6
} -returnCodes error -match glob -result {*line 4: second mode_delay_s hg entry*}

test drive-20 {zero mode delay keeps the output live through the edge} -body {
    set figures [model::drive [model_test::scratch] [model_test::edited {^mode_delay_s lp .*$} "mode_delay_s lp 0"] 6 6]
    list [dict get $figures model_mode_lp_us] [model_test::near 0.2 [dict get $figures model_mode_hg_us] 1e-6]
} -result {0.0 1}

# FIGURES

set model_test::printed "model_gain_hg_db = 26.599989
model_gain_lp_db = 18.280025
model_fc_hg_mhz = 1575.570000
model_fc_lp_mhz = 1564.630000
model_wake_us = 0.350000
model_mode_hg_us = 0.200000
model_mode_lp_us = 0.120000"

test figures-1 {seven printed figures are read} -body {
    model::figures $model_test::printed
} -result {model_gain_hg_db 26.599989 model_gain_lp_db 18.280025 model_fc_hg_mhz 1575.57 model_fc_lp_mhz 1564.63 model_wake_us 0.35 model_mode_hg_us 0.2 model_mode_lp_us 0.12}

test figures-2 {missing figure fails} -body {
    model::figures [regsub -line {^model_fc_lp_mhz.*$} $model_test::printed {}]
} -returnCodes error -result {model_drive printed 0 model_fc_lp_mhz lines, expected 1}

test figures-3 {figure printed twice fails} -body {
    model::figures "$model_test::printed\nmodel_wake_us = 0.4"
} -returnCodes error -result {model_drive printed 2 model_wake_us lines, expected 1}

test figures-6 {missing mode figure fails} -body {
    model::figures [regsub -line {^model_mode_hg_us.*$} $model_test::printed {}]
} -returnCodes error -result {model_drive printed 0 model_mode_hg_us lines, expected 1}

test figures-7 {mode figure printed twice fails} -body {
    model::figures "$model_test::printed\nmodel_mode_lp_us = 0.12"
} -returnCodes error -result {model_drive printed 2 model_mode_lp_us lines, expected 1}

test figures-4 {figure that is not a number fails} -body {
    model::figures [string map {26.599989 nan} $model_test::printed]
} -returnCodes error -result {model_gain_hg_db is not a number: "nan"}

test figures-5 {ERROR line voids the run} -body {
    model::figures "ERROR: siemix.sv:10: lost\n$model_test::printed"
} -returnCodes error -result {simulation reported a problem: ERROR: siemix.sv:10: lost}

# TESTBENCH

test testbench-1 {self-checking testbench closes with no failure} -body {
    set counts [model::testbench [model_test::scratch]]
    list [expr {[dict get $counts passed] > 0}] [dict get $counts failed]
} -result {1 0}

file delete -force $model_test::folder
cleanupTests
