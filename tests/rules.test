package require tcltest 2
namespace import -force ::tcltest::*

namespace eval rule_test {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join [file dirname $here] layout rules.py]
    variable python /opt/eda/bin/python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    variable folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] siemix_rules_[pid]]
    exec $python [file join $here make_rule_layouts.py] $folder
}

# A non-zero exit fails with the script's own message. KLayout may print
# warnings just before it, without a line break.
proc rule_test::run {args} {
    variable python
    variable script
    if {[catch {exec $python $script {*}$args 2>@1} output]} {
        if {[regexp {rules\.py: [^\n]*} $output message]} {
            error $message
        }
        error $output
    }
    return $output
}

proc rule_test::output {name args} {
    variable folder
    run [file join $folder $name.gds] {*}$args
}

# Rules whose count is not zero, with the count
proc rule_test::counts {name} {
    set result {}
    foreach line [split [output $name] \n] {
        if {[regexp {^(\w+)_violations = (\d+)$} $line -> rule count] && $count > 0} {
            lappend result $rule $count
        }
    }
    return $result
}

# REPORT

test rules-report-1 {every rule prints its count} -body {
    regexp -all -inline -line {^\w+_violations = \d+$} [rule_test::output lub_19_5]
} -result {{lub_violations = 0} {metal1_wide_space_violations = 0} {metaln_wide_space_violations = 0} {metal_10um_space_violations = 0} {topmetal2_wide_space_violations = 0}}

test rules-report-2 {a named top cell is checked} -body {
    regexp -inline -line {^lub_violations = \d+$} [rule_test::output lub_20_5 top]
} -result {{lub_violations = 1}}

# LU.B

test rules-lub-1 {N+ reaching 19.5 um from a tie is clean} -body {
    rule_test::counts lub_19_5
} -result {}

test rules-lub-2 {N+ reaching 20.5 um from a tie is one violation} -body {
    rule_test::counts lub_20_5
} -result {lub 1}

test rules-lub-3 {the violation is the part of the N+ area beyond 20 um} -body {
    regexp -inline -line {^  Activ .*$} [rule_test::output lub_20_5]
} -result {{  Activ (20.500, 0.000) (21.000, 1.000)}}

test rules-lub-4 {two N+ areas beyond reach on either side are two violations} -body {
    rule_test::counts lub_two
} -result {lub 2}

test rules-lub-5 {P+ inside an NWell ties nothing, and N+ inside an NWell is not checked} -body {
    rule_test::counts lub_nwell
} -result {lub 1}

# METAL1, WIDER THAN 0.3 UM

test rules-m1-1 {0.2 um beside a 0.4 um line over 2 um is one violation} -body {
    rule_test::counts m1_base
} -result {metal1_wide_space 1}

test rules-m1-2 {the marker lies in the gap} -body {
    regexp -inline -line {^  Metal1 .*$} [rule_test::output m1_base]
} -result {{  Metal1 (1.500, 0.400) (3.500, 0.600)}}

test rules-m1-3 {a 0.31 um line is wide} -body {
    rule_test::counts m1_width_over
} -result {metal1_wide_space 1}

test rules-m1-4 {a 0.29 um line is not wide} -body {
    rule_test::counts m1_width_under
} -result {}

test rules-m1-5 {a 0.3 um line is not wide} -body {
    rule_test::counts m1_width_at
} -result {}

test rules-m1-6 {a run of 1.05 um counts} -body {
    rule_test::counts m1_run_over
} -result {metal1_wide_space 1}

test rules-m1-7 {a run of 0.95 um does not count} -body {
    rule_test::counts m1_run_under
} -result {}

test rules-m1-8 {a run of exactly 1 um does not count} -body {
    rule_test::counts m1_run_at
} -result {}

test rules-m1-9 {0.21 um is too close} -body {
    rule_test::counts m1_space_under
} -result {metal1_wide_space 1}

test rules-m1-10 {0.23 um is clear} -body {
    rule_test::counts m1_space_over
} -result {}

test rules-m1-11 {0.22 um is clear} -body {
    rule_test::counts m1_space_at
} -result {}

test rules-m1-12 {a neighbour on each side is two violations} -body {
    rule_test::counts m1_both_sides
} -result {metal1_wide_space 2}

test rules-m1-13 {two wide lines too close are one violation} -body {
    rule_test::counts m1_two_wide
} -result {metal1_wide_space 1}

test rules-m1-14 {Metal1 takes its own limits, not those of the upper metals} -body {
    rule_test::counts m1_not_metaln
} -result {}

# METAL2 TO METAL5, WIDER THAN 0.39 UM

test rules-mn-1 {a 0.40 um Metal2 line is wide} -body {
    rule_test::counts mn_width_over
} -result {metaln_wide_space 1}

test rules-mn-2 {a 0.38 um Metal2 line is not wide} -body {
    rule_test::counts mn_width_under
} -result {}

test rules-mn-3 {a run of 1.05 um on Metal3 counts} -body {
    rule_test::counts mn_run_over
} -result {metaln_wide_space 1}

test rules-mn-4 {a run of 0.95 um on Metal3 does not count} -body {
    rule_test::counts mn_run_under
} -result {}

test rules-mn-5 {0.23 um on Metal4 is too close} -body {
    rule_test::counts mn_space_under
} -result {metaln_wide_space 1}

test rules-mn-6 {0.25 um on Metal4 is clear} -body {
    rule_test::counts mn_space_over
} -result {}

test rules-mn-7 {Metal5 is checked} -body {
    rule_test::counts mn_metal5
} -result {metaln_wide_space 1}

test rules-mn-8 {two wide Metal2 lines too close are one violation} -body {
    rule_test::counts mn_two_wide
} -result {metaln_wide_space 1}

# METAL1 TO METAL5, WIDER THAN 10 UM

test rules-m10-1 {a 10.1 um Metal1 line is wide} -body {
    rule_test::counts m10_width_over
} -result {metal_10um_space 1}

test rules-m10-2 {a 9.9 um Metal1 line is not wide} -body {
    rule_test::counts m10_width_under
} -result {}

test rules-m10-3 {a run of 10.1 um on Metal3 counts} -body {
    rule_test::counts m10_run_over
} -result {metal_10um_space 1}

test rules-m10-4 {a run of 9.9 um on Metal3 does not count} -body {
    rule_test::counts m10_run_under
} -result {}

test rules-m10-5 {0.59 um on Metal5 is too close} -body {
    rule_test::counts m10_space_under
} -result {metal_10um_space 1}

test rules-m10-6 {0.61 um on Metal5 is clear} -body {
    rule_test::counts m10_space_over
} -result {}

# TOPMETAL2, WIDER THAN 5 UM

test rules-tm2-1 {a 5.1 um line is wide} -body {
    rule_test::counts tm2_width_over
} -result {topmetal2_wide_space 1}

test rules-tm2-2 {a 4.9 um line is not wide} -body {
    rule_test::counts tm2_width_under
} -result {}

test rules-tm2-3 {a run of 50.5 um counts} -body {
    rule_test::counts tm2_run_over
} -result {topmetal2_wide_space 1}

test rules-tm2-4 {a run of 49.5 um does not count} -body {
    rule_test::counts tm2_run_under
} -result {}

test rules-tm2-5 {4.95 um is too close} -body {
    rule_test::counts tm2_space_under
} -result {topmetal2_wide_space 1}

test rules-tm2-6 {5.05 um is clear} -body {
    rule_test::counts tm2_space_over
} -result {}

test rules-tm2-7 {TopMetal1 is not held to the TopMetal2 limit} -body {
    rule_test::counts tm1_not_checked
} -result {}

# BROKEN INPUT

test rules-input-1 {a missing GDS fails} -body {
    rule_test::counts nothing_here
} -returnCodes error -match glob -result {rules.py: no such GDS file*}

test rules-input-2 {a garbled GDS fails} -body {
    rule_test::counts garbled
} -returnCodes error -match glob -result {rules.py: cannot read *}

test rules-input-3 {a layout without Activ fails} -body {
    rule_test::counts no_activ
} -returnCodes error -result {rules.py: the layout has no Activ}

test rules-input-4 {a missing top cell fails} -body {
    rule_test::output lub_19_5 nocell
} -returnCodes error -match glob -result {rules.py: no cell nocell in *}

test rules-input-5 {two top cells with none named fail} -body {
    rule_test::counts two_tops
} -returnCodes error -match glob -result {rules.py: * has 2 top cells (other, top), name the one to check}

file delete -force $rule_test::folder
