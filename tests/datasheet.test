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

proc scratch_dir {name} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet_${name}_[pid]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# TUNE RECORD STAND-IN
# tune::rows of tcl/tune.tcl reads doc/tune.md. These cases swap in a reader of a plain table
# whose header names the keys, so they keep to the datasheet's side of that procedure.
proc stand_in_tune_rows {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set keys {}
    set rows {}
    foreach line [split $text \n] {
        if {[string index $line 0] ne "|" || [string match {|---*} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {$keys eq ""} {
            set keys $cells
            continue
        }
        if {[llength $cells] != [llength $keys]} {
            error "$path: a row holds [llength $cells] cells, expected [llength $keys]"
        }
        set row [dict create]
        foreach key $keys cell $cells {
            dict set row $key $cell
        }
        lappend rows $row
    }
    return $rows
}

proc use_stand_in {} {
    if {[info commands ::tune::rows] ne ""} {
        rename ::tune::rows ::tune::rows_of_tune_tcl
    }
    proc ::tune::rows {path} {
        stand_in_tune_rows $path
    }
}

proc drop_stand_in {} {
    rename ::tune::rows {}
    if {[info commands ::tune::rows_of_tune_tcl] ne ""} {
        rename ::tune::rows_of_tune_tcl ::tune::rows
    }
}

# A throwaway repository with two commits that differ in a circuit file, and a document.
proc scratch_repo {} {
    set dir [scratch_dir repo]
    set git [list git -C $dir -c user.name=datasheet -c user.email=datasheet@localhost -c commit.gpgsign=false]
    exec git -C $dir init -q
    write_file [file join $dir spice siemix_mixer.sp] ".subckt siemix_mixer a b\nr1 a b 1k\n.ends\n"
    write_file [file join $dir README.md] "Siemix\n"
    exec {*}$git add -A
    exec {*}$git commit -q --no-verify -m first
    set first [exec git -C $dir rev-parse --short=7 HEAD]
    write_file [file join $dir spice siemix_mixer.sp] ".subckt siemix_mixer a b\nr1 a b 2k\n.ends\n"
    exec {*}$git commit -q --no-verify -a -m second
    set second [exec git -C $dir rev-parse --short=7 HEAD]
    return [list $dir $first $second]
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
    set report [datasheet::read_json [file join $cases datasheet_report.json] "sign-off report"]
    list [dict get $report verdict] [dict get $report top] [dict get $report figures spec.s11_hg] \
        [llength [dict get $report checks spec items]] \
        [dict get [lindex [dict get $report checks spec items] 1] text]
} -result [list OPEN null -13.412 2 "there is no \[\[bench\]\] named \"model\"\tyet \u00b5"]

test json-2 {a doubled comma fails and names the file} -body {
    datasheet::read_json [file join $cases datasheet_report_garbled.json] "sign-off report"
} -returnCodes error -match glob -result {sign-off report */datasheet_report_garbled.json is not valid JSON: *}

test json-3 {an unterminated object fails} -body {
    datasheet::read_json [file join $cases datasheet_report_unterminated.json] "sign-off report"
} -returnCodes error -match glob -result {sign-off report */datasheet_report_unterminated.json is not valid JSON*}

test json-4 {a bare word that tcllib's reader would skip fails} -setup {
    set scratch [scratch_dir json]
    write_file [file join $scratch report.json] "\{\"verdict\": \"PASS\", \"top\": siemix 3\}\n"
} -body {
    datasheet::read_json [file join $scratch report.json] "sign-off report"
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {sign-off report */report.json is not valid JSON}

test json-5 {a missing report fails} -body {
    datasheet::read_json [file join $cases datasheet_absent.json] "sign-off report"
} -returnCodes error -match glob -result {missing sign-off report: */datasheet_absent.json}

test json-6 {a report that is no object fails} -setup {
    set scratch [scratch_dir json]
    write_file [file join $scratch report.json] "\[\"verdict\", \"PASS\"\]\n"
} -body {
    datasheet::read_json [file join $scratch report.json] "sign-off report"
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {sign-off report */report.json holds no JSON object}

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

test dirs-1 {a run folder is named after its corner and settings} -body {
    list [datasheet::bench_dir {dir /runs/siemix_mixer} mixer_op "ss_hot vlo=0.88"] \
        [datasheet::bench_dir {dir /runs/siemix} phase_hg "tt sample 5"]
} -result {/runs/siemix_mixer/spec/mixer_op/ss_hot_vlo_0.88 /runs/siemix/spec/phase_hg/tt_sample_5}

test worst-1 {the worst value against a floor, a ceiling and both} -body {
    list [datasheet::worst_of 20 "" {46.1 20.5 87.3}] [datasheet::worst_of "" 1.5 {0.3 0.9 0.2}] \
        [datasheet::worst_of 172 188 {186.5 175.0 181.9}] [datasheet::worst_of -1 -1 {0 -2}]
} -result {20.5 0.9 186.5 0}

test worst-2 {a row without a bound fails} -body {
    datasheet::worst_of "" "" {1 2}
} -returnCodes error -result {no bound to judge 1 against}

test corners-1 {a corner's figure, its setting and the worst of its samples} -body {
    set values {}
    foreach {where value} {tt 29.01 {ss_hot vlo=0.88} 84.121 {ff_hot_wcs sample 1} 52.4 {ff_hot_wcs sample 2} 46.1 {ff_hot_wcs sample 3} 61.0} {
        lappend values [dict create where $where value $value]
    }
    set row [dict create min 20 max "" corners [datasheet::by_corner $values]]
    lmap corner {tt ss_hot ff_hot_wcs ss_cold} {datasheet::corner_text $row $corner}
} -result {29.01 {84.12 (vlo=0.88)} {46.1 (worst of 3)} {}}

test spread-1 {least and greatest of the samples at each corner} -body {
    set values {}
    foreach {where value} {ss_hot 70.0 {ss_hot sample 1} 69.5 {ss_hot sample 2} 113.3 {ff_hot_wcs sample 1} 52.4 {ff_hot_wcs sample 2} 51.1} {
        lappend values [dict create row mismatch_drive_hg where $where value $value]
    }
    datasheet::spread [dict create config siemix_mixer values $values] mismatch_drive_hg
} -result {ss_hot {count 2 least 69.5 greatest 113.3} ff_hot_wcs {count 2 least 51.1 greatest 52.4}}

test spread-2 {a row without samples fails} -body {
    datasheet::spread [dict create config siemix_mixer values [list [dict create row lo_margin_hg where tt value 84.0]]] lo_margin_hg
} -returnCodes error -result {siemix_mixer row lo_margin_hg has no mismatch samples}

# RECORDS

test tune-1 {rows of the tune record, read through tune::rows} -setup {
    use_stand_in
} -body {
    set rows [datasheet::tune_record [file join $cases datasheet_tune.md]]
    set row [lindex $rows 4]
    list [llength $rows] [lmap key {corner mode vdd temp code centre_mhz room_high_codes range_mhz step_mhz gain_db range_met step_met commit} {dict get $row $key}] \
        [lmap row [lrange $rows 0 2] {list [dict get $row corner] [dict get $row mode]}]
} -cleanup {
    drop_stand_in
} -result {16 {ss_cold hg 1.08 -40 2 1574.78 13 239.51 19.66 20.76 0 1 406a611} {{tt hg} {tt lp} {ss_hot hg}}}

test tune-2 {a garbled step fails} -setup {
    use_stand_in
} -body {
    datasheet::tune_record [file join $cases datasheet_tune_garbled.md]
} -cleanup {
    drop_stand_in
} -returnCodes error -match glob -result {*datasheet_tune_garbled.md, ss_cold hg step_mhz is not a number: "2O.00"}

test tune-3 {a missing row is named} -setup {
    use_stand_in
    set scratch [scratch_dir tune]
    set lines [lsearch -all -inline -not [split [case_text datasheet_tune.md] \n] {| ss_cold | lp |*}]
    write_file [file join $scratch tune.md] [join $lines \n]
} -body {
    datasheet::tune_record [file join $scratch tune.md]
} -cleanup {
    drop_stand_in
    file delete -force $scratch
} -returnCodes error -match glob -result {*tune.md has no row for ss_cold lp (run make tune)}

test tune-4 {a missing record fails} -setup {
    use_stand_in
} -body {
    datasheet::tune_record [file join $cases datasheet_absent.md]
} -cleanup {
    drop_stand_in
} -returnCodes error -match glob -result {missing tune record: */datasheet_absent.md (run make tune)}

test tune-5 {a verdict that is neither 1 nor 0 fails} -setup {
    use_stand_in
    set scratch [scratch_dir tune]
    write_file [file join $scratch tune.md] [string map {"| 19.77 | 20.76 | 1 |" "| 19.77 | 20.76 | met |"} [case_text datasheet_tune.md]]
} -body {
    datasheet::tune_record [file join $scratch tune.md]
} -cleanup {
    drop_stand_in
    file delete -force $scratch
} -returnCodes error -match glob -result {*tune.md, tt hg: range_met is neither 1 nor 0: "met"}

test window-1 {LO window edges at every corner and crossing, and the common window} -body {
    set window [datasheet::lo_window [file join $cases datasheet_lo_window.md]]
    list [dict get $window commit] [dict size [dict get $window edges]] [dict get $window edges ss_hot] \
        [dict get $window edges ff_cold high] [dict get $window common] [dict get $window sweep]
} -result {abc1234 8 {low 0.855 low_by margin_min_hg_mv high 1.104 high_by switch_vds_hg_v width 249} {above 1.350} {low 0.864 high 0.995 width 132 centre 0.929} {0.650 to 1.350 V in 25 mV steps}}

test window-2 {a garbled edge fails} -body {
    datasheet::lo_window [file join $cases datasheet_lo_window_garbled.md]
} -returnCodes error -match glob -result {*cannot read the lower edge "0.855 upward" of ss_hot}

test window-3 {a corner whose window was not measured fails} -setup {
    set scratch [scratch_dir window]
    write_file [file join $scratch lo_window.md] [regsub -line {^\| ss_cold \|.*$} [case_text datasheet_lo_window.md] \
        "| ss_cold | not measured: no figures at 0.650 V | | | | |"]
} -body {
    datasheet::lo_window [file join $scratch lo_window.md]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*the window was not measured at ss_cold (not measured: no figures at 0.650 V)}

test window-4 {a missing crossing and a missing common window fail} -setup {
    set scratch [scratch_dir window]
    write_file [file join $scratch crossing.md] [regsub -line {^\| ss_hot_bcs \|.*\n} [case_text datasheet_lo_window.md] ""]
    write_file [file join $scratch common.md] [string map {"window common to every corner" "window of every corner"} [case_text datasheet_lo_window.md]]
} -body {
    list [catch {datasheet::lo_window [file join $scratch crossing.md]} message] [string range $message end-26 end] \
        [catch {datasheet::lo_window [file join $scratch common.md]} message] [string range $message end-50 end]
} -cleanup {
    file delete -force $scratch
} -result {1 {has no window at ss_hot_bcs} 1 {gives no window common to every corner and crossing}}

test crossings-1 {met and missed rows} -body {
    set rows [datasheet::crossing_rows [file join $cases datasheet_crossings.md]]
    list [dict get $rows commit] [dict get $rows met] [dict get $rows missed]
} -result {abc1234 {gain_hg s11_hg} nf_hg}

test crossings-2 {a record with garbled rows fails} -body {
    datasheet::crossing_rows [file join $cases datasheet_crossings_garbled.md]
} -returnCodes error -match glob -result {*datasheet_crossings_garbled.md lists no row}

test record-1 {the commit that a record names} -body {
    list [datasheet::record_commit "Written by `tcl/window.tcl` (`make window`) on commit eb2c81a with uncommitted changes, from"] \
        [datasheet::record_commit "Written by `tcl/crossings.tcl` (`make crossings`) on commit 86e10bc, from"] \
        [datasheet::record_commit "Written by `tcl/crossings.tcl` (`make crossings`) from"]
} -result {{eb2c81a with uncommitted changes} 86e10bc {}}

# STALENESS

test stale-1 {a record from another circuit is refused, naming the file} -setup {
    lassign [scratch_repo] repo first second
} -body {
    list [catch {datasheet::refuse_stale $repo [list [dict create label "LO window record doc/lo_window.md" commit $first]]} message] \
        [string map [list $first FIRST] $message]
} -cleanup {
    file delete -force $repo
} -result [list 1 "stale records, nothing written:\nLO window record doc/lo_window.md ran on commit FIRST, and these circuit, bench and layout files differ in the checkout: spice/siemix_mixer.sp"]

test stale-2 {the same record at the current commit passes} -setup {
    lassign [scratch_repo] repo first second
} -body {
    list [datasheet::refuse_stale $repo [list [dict create label "LO window record" commit $second] \
        [dict create label "tune record" commit "commit $second"]]] [datasheet::changed_files $repo $second]
} -cleanup {
    file delete -force $repo
} -result {{} {}}

test stale-3 {a record with local changes is refused} -setup {
    lassign [scratch_repo] repo first second
} -body {
    string map [list $second SECOND] [list [datasheet::stale_reason $repo [dict create label tune commit "$second with local changes"]] \
        [datasheet::stale_reason $repo [dict create label window commit "$second with uncommitted changes"]]]
} -cleanup {
    file delete -force $repo
} -result {{ran on commit SECOND with local changes, which cannot be compared with the checkout} {ran on commit SECOND with uncommitted changes, which cannot be compared with the checkout}}

test stale-4 {uncommitted and untracked circuit files are refused, other files are not} -setup {
    lassign [scratch_repo] repo first second
} -body {
    set record [dict create label record commit $second]
    write_file [file join $repo README.md] "Siemix, front end\n"
    set readme [datasheet::stale_reason $repo $record]
    write_file [file join $repo spice siemix_mixer.sp] ".subckt siemix_mixer a b\nr1 a b 3k\n.ends\n"
    write_file [file join $repo layout siemix_mixer.tcl] "box 0 0 1 1\n"
    string map [list $second SECOND] [list $readme [datasheet::stale_reason $repo $record]]
} -cleanup {
    file delete -force $repo
} -result [list {} "ran on commit SECOND, and these circuit, bench and layout files differ in the checkout: layout/siemix_mixer.tcl, spice/siemix_mixer.sp"]

test stale-5 {a record that names no commit, a garbled one, or one git does not know is refused} -setup {
    lassign [scratch_repo] repo first second
} -body {
    list [datasheet::stale_reason $repo [dict create label run commit ""]] \
        [datasheet::stale_reason $repo [dict create label run commit "" reason "its input hashes match no commit"]] \
        [datasheet::stale_reason $repo [dict create label record commit "the last one"]] \
        [datasheet::stale_reason $repo [dict create label record commit 0123abc]]
} -cleanup {
    file delete -force $repo
} -result {{names no commit} {names no commit: its input hashes match no commit} {names no commit that git can check ("the last one")} {names commit 0123abc, which git does not know}}

test stale-6 {every record is checked and each refusal is named} -setup {
    lassign [scratch_repo] repo first second
} -body {
    list [catch {datasheet::refuse_stale $repo [list [dict create label "crossings record a" commit $first] \
        [dict create label "crossings record b" commit $second] [dict create label "tune record c" commit ""]]} message] \
        [string map [list $first FIRST] $message]
} -cleanup {
    file delete -force $repo
} -result [list 1 "stale records, nothing written:\ncrossings record a ran on commit FIRST, and these circuit, bench and layout files differ in the checkout: spice/siemix_mixer.sp\ntune record c names no commit"]

test stale-7 {each sign-off run and record with its commit} -body {
    set sheet [dict create records_dir [file join $project doc] \
        runs [dict create siemix {dir /runs/siemix commit f2e899b how inputs} siemix_balun {dir /runs/siemix_balun commit 05f3982 how git} \
            siemix_bank {dir /runs/b commit 1 how inputs} siemix_mixer {dir /runs/m commit 1 how inputs} \
            siemix_bias {dir /runs/c commit 1 how inputs} siemix_pwrdn {dir /runs/d commit 1 how inputs} \
            siemix_core {dir /runs/e commit 1 how inputs}] \
        tune_rows [list {corner tt mode hg commit 406a611} {corner tt mode lp commit 406a611} {corner ss_hot mode hg commit "406a611 with local changes"}] \
        window {commit eb2c81a} crossing_records {schematic {commit 86e10bc} extracted {commit 2fb6610}}]
    set records [datasheet::record_commits $sheet]
    list [lrange $records 0 1] [lrange $records 7 end]
} -result {{{label {sign-off run /runs/siemix} commit f2e899b} {label {sign-off run /runs/siemix_balun} commit {} reason {its input hashes match no commit}}} {{label {tune record doc/tune.md, rows tt hg, tt lp,} commit 406a611} {label {tune record doc/tune.md, rows ss_hot hg,} commit {406a611 with local changes}} {label {LO window record doc/lo_window.md} commit eb2c81a} {label {crossings record doc/crossings_schematic.md} commit 86e10bc} {label {crossings record doc/crossings_extracted.md} commit 2fb6610}}}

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

test generator-2 {stale records stop the generator before anything is written} -setup {
    use_stand_in
    set scratch [scratch_dir generator]
    foreach config $datasheet::configs {
        write_file [file join $scratch signoff $config report.json] \
            "\{\"verdict\": \"PASS\", \"checks\": \{\"spec\": \{\"items\": \[\], \"notes\": \[\]\}\}, \"inputs\": \{\}\}\n"
        write_file [file join $scratch signoff $config spec values.csv] "row,where,value,unit,netlist\n"
    }
    file copy [file join $cases datasheet_tune.md] [file join $scratch tune.md]
    file copy [file join $cases datasheet_lo_window.md] [file join $scratch lo_window.md]
    file copy [file join $cases datasheet_crossings.md] [file join $scratch crossings_schematic.md]
    file copy [file join $cases datasheet_crossings.md] [file join $scratch crossings_extracted.md]
} -body {
    set status [catch {datasheet::main [list -signoff [file join $scratch signoff] -records $scratch \
        -runs [file join $scratch runs] -out [file join $scratch out]]} message]
    list $status [lindex [split $message \n] 0] [llength [split $message \n]] \
        [regexp -line {^sign-off run \S+/siemix names no commit: its input hashes match no commit$} $message] \
        [regexp -line {^LO window record \S+/lo_window.md names commit abc1234, which git does not know$} $message] \
        [file exists [file join $scratch out]] [file exists [file join $scratch runs]]
} -cleanup {
    drop_stand_in
    file delete -force $scratch
} -result {1 {stale records, nothing written:} 12 1 1 0 0}

cleanupTests
