package require tcltest 2
namespace import -force ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set project [file dirname $test_dir]
source [file join $project tcl datasheet.tcl]
source [file join $project bench cascade_noise.tcl]
set cases [file join $test_dir cases]

proc near {expected actual tolerance} {
    expr {abs($expected - $actual) <= $tolerance}
}

proc case_text {name} {
    set fh [open [file join $::cases $name]]
    set text [read $fh]
    close $fh
    return $text
}

# Source noise density of 50 ohm at 290 K, the unit of the cascade cases.
set unit [expr {4.0 * 1.380649e-23 * 290.0 * 50.0}]
set density [expr {sqrt($unit)}]

# F1 = 2 with a voltage gain of 10 at the RF, F1 = 4 with a gain of 5 at the image, 20 dB of
# conversion and a mixer whose mean IF power equals the source share, so F = 2 + 1 + 1.
set rf [list $density [expr {10.0 * $density}]]
set image [list [expr {sqrt(3.0) * $density}] [expr {5.0 * sqrt(3.0) * $density}]]
set signal [expr {100.0 * $unit * 100.0}]
set states [list [expr {sqrt(0.5 * $signal)}] [expr {sqrt(1.5 * $signal)}]]

# AVAILABLE GAIN AND FRIIS

test available-1 {matched source and stage} -body {
    cascade::available_gain 1 0 50 0 50
} -result 1.0

test available-2 {quadrature voltage behind a complex output} -body {
    near 2.0 [cascade::available_gain 0 2 100 50 50] 1e-12
} -result 1

test available-3 {an output with no positive real part fails} -body {
    cascade::available_gain 1 0 -5 20 50
} -returnCodes error -match glob -result {*no positive real part*}

test available-4 {a garbled voltage fails} -body {
    cascade::available_gain 1x 0 50 0 50
} -returnCodes error -match glob -result {*not a number*}

test friis-1 {second stage divided by the first stage gain} -body {
    cascade::friis 2 11 10
} -result 3.0

test friis-2 {a noise factor below 1 fails} -body {
    cascade::friis 0.5 11 10
} -returnCodes error -match glob -result {*below 1*}

# CASCADE ESTIMATE

test estimate-1 {known shares give F of 4} -body {
    set figures [cascade::estimate $rf $image $states 20 10]
    list [near 3.0103 [dict get $figures nf_balun_db] 1e-3] \
        [near 6.0206 [dict get $figures nf_cascade_db] 1e-3] \
        [near 13.2222 [dict get $figures nf_mixer_db] 1e-3] \
        [near 10.0 [dict get $figures gain_balun_db] 1e-9] \
        [near 4.7712 [dict get $figures nf_cascade_image_rejected_db] 1e-3] \
        [near 1.0 [dict get $figures image_share] 1e-9] [near 1.0 [dict get $figures mixer_share] 1e-9]
} -result {1 1 1 1 1 1 1}

test estimate-2 {RF and image swapped give their own answer} -body {
    set figures [cascade::estimate $image $rf $states 20 10]
    list [near 6.0206 [dict get $figures nf_balun_db] 1e-3] [near 12.0412 [dict get $figures nf_cascade_db] 1e-3]
} -result {1 1}

test estimate-3 {the two LO states are averaged as powers} -body {
    set lopsided [list [expr {sqrt(0.2 * $signal)}] [expr {sqrt(1.8 * $signal)}]]
    near 1.0 [dict get [cascade::estimate $rf $image $lopsided 20 10] mixer_share] 1e-9
} -result 1

test estimate-4 {the conversion gain is a voltage gain in dB} -body {
    near 0.1 [dict get [cascade::estimate $rf $image $states 30 10] mixer_share] 1e-9
} -result 1

test estimate-5 {one LO state is not enough} -body {
    cascade::estimate $rf $image [lrange $states 0 0] 20 10
} -returnCodes error -match glob -result {*at least 2*}

test estimate-6 {a garbled density fails} -body {
    cascade::estimate [list $density nan] $image $states 20 10
} -returnCodes error -match glob -result {*not a number*}

test estimate-7 {a band without its output density fails} -body {
    cascade::estimate [list $density] $image $states 20 10
} -returnCodes error -result {rf must be {inoise onoise}}

test at-1 {value at a frequency of a run} -body {
    cascade::at {frequency {1567236000.0 1575420000.0} onoise_spectrum {4.4e-9 4.3e-9}} onoise_spectrum 1575.42e6
} -result 4.3e-9

test at-2 {a frequency the run did not reach fails} -body {
    cascade::at {frequency {1567236000.0} onoise_spectrum {4.4e-9}} onoise_spectrum 1575.42e6
} -returnCodes error -result {no point at 1575.42e6 Hz in column onoise_spectrum}

test stage-1 {the balun stage core loses the mixer and gains a test source} -setup {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_stage_[pid]]
    file mkdir $scratch
    set netlist [file join $scratch cells.spice]
    set fh [open $netlist w]
    puts $fh ".subckt siemix_balun rfin lgin gate src outp outn vb1 vcas vdd vss\n.ends siemix_balun"
    close $fh
    set saved [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
    set env(SIGNOFF_NETLIST) $netlist
} -body {
    lassign [cascade::stage_core $scratch] source stage
    set fh [open $stage]
    set text [read $fh]
    close $fh
    list [file tail $source] [regexp -line {^x\S+ .* siemix_mixer$} $text] \
        [regexp -line {^itest outn outp dc 0 ac \{testac\}$} $text] [regexp -line {^xbalun } $text]
} -cleanup {
    set env(SIGNOFF_NETLIST) $saved
    file delete -force $scratch
} -result {siemix_core.sp 0 1 1}

test stage-2 {a flat extracted core loses every element on a mixer net, and nothing else} -setup {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_stage_[pid]]
    file mkdir $scratch
    set netlist [file join $scratch cells.spice]
    set fh [open $netlist w]
    puts $fh [join [list ".subckt siemix_core vdd vss outp outn" \
        "X1 xmixer_drainp xmixer_gatep xmixer_tail vss sg13_lv_nmos w=1u" \
        "X2 outp gate" "+ src vss sg13_lv_nmos w=120u" \
        "X3 outp xmixer_gatep cap_cmim w=28u l=28u" \
        "C4 outp xmixer_gatep 1e-16" "C5 outp vss 3e-14" ".ends siemix_core"] \n]
    close $fh
    set saved [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
    set env(SIGNOFF_NETLIST) $netlist
} -body {
    lassign [cascade::stage_core $scratch] source stage
    set fh [open $stage]
    set text [read $fh]
    close $fh
    list [expr {$source eq $netlist}] [regexp -all -line {^[XC]\d} $text] [regexp -line {^X2 outp gate  src} $text] \
        [regexp -line {^C5 } $text] [regexp -line {^itest outn outp dc 0 ac \{testac\}$} $text]
} -cleanup {
    set env(SIGNOFF_NETLIST) $saved
    file delete -force $scratch
} -result {1 2 1 1 1}

test stage-3 {a flat core without any mixer element fails} -setup {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_stage_[pid]]
    file mkdir $scratch
    set netlist [file join $scratch cells.spice]
    set fh [open $netlist w]
    puts $fh ".subckt siemix_core vdd vss outp outn\nX1 outp gate src vss sg13_lv_nmos w=1u\n.ends siemix_core"
    close $fh
    set saved [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
    set env(SIGNOFF_NETLIST) $netlist
} -body {
    cascade::stage_core $scratch
} -cleanup {
    set env(SIGNOFF_NETLIST) $saved
    file delete -force $scratch
} -returnCodes error -match glob -result {no mixer element found in the siemix_core of *}

# JSON

test json-1 {objects, arrays, escapes, numbers and words} -body {
    set report [datasheet::json [case_text datasheet_report.json]]
    list [dict get $report verdict] [dict get $report top] [dict get $report figures spec.s11_hg] \
        [llength [dict get $report checks spec items]] \
        [dict get [lindex [dict get $report checks spec items] 1] text]
} -result [list OPEN null -13.412 2 "there is no \[\[bench\]\] named \"model\"\tyet \u00b5"]

test json-2 {a doubled comma fails} -body {
    datasheet::json [case_text datasheet_report_garbled.json]
} -returnCodes error -match glob -result {JSON: expected a key*}

test json-3 {an unterminated object fails} -body {
    datasheet::json "\{\"verdict\": \"OPEN\""
} -returnCodes error -match glob -result {JSON: *}

# SIGN-OFF FILES

test values-1 {rows of values.csv} -body {
    set rows [datasheet::read_values [file join $cases datasheet_values.csv]]
    list [llength $rows] [dict get [lindex $rows 2] where] [dict get [lindex $rows 1] value] [dict get [lindex $rows 3] unit]
} -result {4 {tt sample 5} 27.88 {}}

test values-2 {a garbled value fails} -body {
    datasheet::read_values [file join $cases datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {*line 3 value is not a number: "2O.88"}

test values-3 {a missing file fails} -body {
    datasheet::read_values [file join $cases datasheet_absent.csv]
} -returnCodes error -match glob -result {missing values file: *}

test figure-1 {worst, unit, limit, corner and spread} -body {
    set figure [datasheet::figure_text "27.88 dB (at least 18) at ff_cold; 4 values from 27.88 to 30.048"]
    lmap key {worst unit limit where least greatest} {dict get $figure $key}
} -result {27.88 dB {at least 18} ff_cold 27.88 30.048}

test figure-2 {a figure without a unit, at a sample} -body {
    set figure [datasheet::figure_text "2 (at least 1, at most 14) at tt sample 5; 30 values from 2 to 10"]
    lmap key {worst unit limit where greatest} {dict get $figure $key}
} -result {2 {} {at least 1, at most 14} {tt sample 5} 10}

test figure-3 {a text with no figure fails} -body {
    datasheet::figure_text "there is no \[\[bench\]\] named model yet"
} -returnCodes error -match glob -result {cannot read a figure*}

test figure-4 {a garbled worst figure fails} -body {
    datasheet::figure_text "2x.8 dB (at least 18) at tt"
} -returnCodes error -match glob -result {*not a number*}

test spec-1 {included rows come first} -body {
    set rows [datasheet::spec_rows [file join $cases datasheet_config.toml]]
    list [lmap row $rows {dict get $row name}] [dict get [lindex $rows 1] figure] [dict get [lindex $rows 2] stretch]
} -result {{gain_hg trim_room_hg s11_lp} conv_hg.code true}

test limit-1 {limits as signoff words them} -body {
    set rows [datasheet::spec_rows [file join $cases datasheet_config.toml]]
    lmap row $rows {datasheet::limit_text $row}
} -result {{at least 18 dB} {at least 1, at most 14} {at most -10 dB}}

test limit-2 {a row without a bound fails} -body {
    datasheet::limit_text {name odd figure x.y}
} -returnCodes error -result {row odd has no limit}

test cells-1 {extracted and schematic cells of a run} -body {
    datasheet::cell_listing [file join $cases datasheet_cells.spice]
} -result {siemix_balun siemix_bias}

test cells-2 {labels by netlist} -body {
    list [datasheet::netlist_label nf_hg {siemix_balun siemix_bias}] \
        [datasheet::netlist_label nf_hg {{} {siemix_balun siemix_bias}}] \
        [datasheet::netlist_label layout_rules {{} {}}] \
        [datasheet::netlist_label model {siemix_balun {}}]
} -result {extracted schematic {drawn GDS} model}

test commit-1 {a hash of a committed file names a commit} -body {
    set text [exec git -C $project show HEAD:bench/fixture.sp | sha256sum]
    lassign [datasheet::run_commit [list bench/fixture.sp [lindex $text 0]] [clock seconds]] commit how
    list [string length $commit] $how
} -result {7 inputs}

test commit-2 {a hash that matches no commit falls back to git} -body {
    lassign [datasheet::run_commit [list bench/fixture.sp [string repeat 0 64]] [clock seconds]] commit how
    list [expr {$commit eq [exec git -C $project rev-parse --short=7 HEAD]}] $how
} -result {1 git}

# RECORDS

test tune-1 {figures of a tune record} -body {
    set record [datasheet::tune_record [file join $cases datasheet_tune.md]]
    lmap key {corner mode commit code centre low_codes high_mhz range step error misses} {dict get $record $key}
} -result {ss_cold hg 1234abc 3 1580.00 3 155.42 220.00 20.00 +4.58 range}

test tune-2 {a garbled step fails} -body {
    datasheet::tune_record [file join $cases datasheet_tune_garbled.md]
} -returnCodes error -match glob -result {*cannot read "Largest step" from "2O.00 MHz"}

test tune-3 {a missing record is named} -setup {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
    file mkdir $scratch
    foreach corner $datasheet::corners {
        foreach mode $datasheet::modes {
            if {"$corner $mode" ne "ss_cold lp"} {
                file copy -force [file join $cases datasheet_tune.md] [file join $scratch tune_${corner}_$mode.md]
            }
        }
    }
} -body {
    datasheet::tune_records $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result "missing tune records in [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]: tune_ss_cold_lp.md (run make tune)"

test window-1 {LO windows of a crossings record} -body {
    set window [datasheet::lo_window [file join $cases datasheet_crossings.md]]
    list [dict get $window commit] [dict get $window windows] [dict get $window levels]
} -result {abc1234 {tt {0.65 to 0.85 V} ss_hot {0.75 to 0.85 V} ss_cold none} {{0.65 V} {0.75 V} {0.85 V}}}

test window-2 {a garbled window fails} -body {
    datasheet::lo_window [file join $cases datasheet_crossings_garbled.md]
} -returnCodes error -match glob -result {*cannot read the window "0.75 V upward" of ss_hot}

test crossings-1 {met and missed rows} -body {
    set rows [datasheet::crossing_rows [file join $cases datasheet_crossings.md]]
    list [dict get $rows met] [dict get $rows missed]
} -result {{gain_hg s11_hg} nf_hg}

test figures-1 {figures of a bench log} -body {
    datasheet::log_figures "method: a label\nnf_cascade_db = 9.065\nshares of F: image band 2.1\ngain_balun_db = 4.413\n"
} -result {nf_cascade_db 9.065 gain_balun_db 4.413}

test figures-2 {a garbled figure fails} -body {
    datasheet::log_figures "nf_cascade_db = 9.O65\n"
} -returnCodes error -result {figure nf_cascade_db is not a number: "9.O65"}

test figures-3 {a figure printed twice fails} -body {
    datasheet::log_figures "code = 3\ncode = 4\n"
} -returnCodes error -result {figure code is printed twice}

test cascade-1 {figures and labels of a cascade_noise run} -body {
    set run [datasheet::cascade_run [file join $cases datasheet_cascade]]
    lmap key {code nf_cascade_db method assumptions netlist} {dict get $run $key}
} -result {9 9.000 {Friis estimate from .noise: a method line} {white noise keeps its density} extracted}

test cascade-2 {a run that lost a figure fails} -setup {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_cascade_[pid]]
    file mkdir $scratch
    file copy -force [file join $cases datasheet_cascade cells.spice] $scratch
    set fh [open [file join $scratch command.log] w]
    puts $fh [string map {"nf_mixer_db = 12.000\n" ""} [case_text [file join datasheet_cascade command.log]]]
    close $fh
} -body {
    datasheet::cascade_run $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*command.log has no nf_mixer_db}

# CURVES

proc lorentzian {fc q {step 2.5e6}} {
    set freqs {}
    set mags {}
    for {set f 1.2e9} {$f <= 2.0e9 + 1.0} {set f [expr {$f + $step}]} {
        lappend freqs $f
        lappend mags [expr {2.0 / sqrt(1.0 + (2.0 * $q * ($f - $fc) / $fc) ** 2)}]
    }
    return [list $freqs $mags]
}

test resonance-1 {centre and loaded Q of a known resonance} -body {
    set response [measure::resonance {*}[lorentzian 1.6e9 8.0]]
    list [near 1.6e9 [dict get $response fc] 1e6] [near 8.0 [dict get $response q] 0.08] \
        [near 2.0 [dict get $response peak] 1e-3]
} -result {1 1 1}

test resonance-2 {twice the Q reads twice the Q} -body {
    near 16.0 [dict get [measure::resonance {*}[lorentzian 1.6e9 16.0]] q] 0.16
} -result 1

test resonance-3 {the band edges are interpolated between coarse points} -body {
    near 8.0 [dict get [measure::resonance {*}[lorentzian 1.61e9 8.0 10e6]] q] 0.02
} -result 1

test resonance-4 {a band edge outside the sweep fails} -body {
    lassign [lorentzian 1.6e9 1.8] freqs mags
    measure::resonance $freqs $mags
} -returnCodes error -match glob -result {*does not fall to half power*}

test gconv-1 {peak and half-power points} -body {
    list [near 27.0 [datasheet::gconv 20.0 1.6e9 8.0 7.0 1.6e9] 1e-12] \
        [near 23.9897 [datasheet::gconv 20.0 1.6e9 8.0 7.0 [expr {1.6e9 * (1.0 + 1.0 / 16.0)}]] 1e-3] \
        [near 23.9897 [datasheet::gconv 20.0 1.6e9 8.0 7.0 [expr {1.6e9 * (1.0 - 1.0 / 16.0)}]] 1e-3]
} -result {1 1 1}

test gconv-2 {a Q that is not positive fails} -body {
    datasheet::gconv 20.0 1.6e9 0 7.0 1.6e9
} -returnCodes error -result {fc and q must be positive}

# GENERATOR

test generator-1 {a missing sign-off run stops the generator} -body {
    exec tclsh [file join $project tcl datasheet.tcl] -signoff [file join $cases no_such_run] \
        -runs [file join $cases no_such_runs] -out [file join $cases no_such_out]
} -cleanup {
    file delete -force [file join $cases no_such_runs] [file join $cases no_such_out]
} -returnCodes error -match glob -result {datasheet: *missing*}

cleanupTests
