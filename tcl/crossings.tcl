# Runs each block's shortest bench and both conv benches at the crossings, then writes the
# record in doc/. The LO common-mode window has its own record (tcl/window.tcl).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl records.tcl]

set view [lindex $argv 0]
if {$view ni {schematic extracted}} {
    puts stderr "usage: tclsh tcl/crossings.tcl schematic|extracted"
    exit 2
}
set cores [expr {[info exists env(CORES)] ? $env(CORES) : [exec nproc]}]
set config bench/crossings.toml
set crossings {ss_cold ff_hot_wcs ss_hot_bcs ff_cold_wcs ss_cold_bcs}
set benches {s11_hg nf_hg phase_hg mixer_op conv_hg conv_lp}

# One signoff sim call, its printed lines kept whatever it finds.
proc run {out args} {
    global config view cores
    set command [list signoff sim $config {*}$args -j $cores --out build/crossings/$out]
    if {$view eq "schematic"} {
        lappend command --schematic
    }
    puts "running: $command"
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    if {$status && ![regexp {Not a sign-off} $output]} {
        error "signoff sim stopped: $output"
    }
    return [split $output \n]
}

# BENCH LINES
# "BENCH CORNER[ NAME=VALUE]: fig=value, ..." or a failure text after the colon.
proc figures {lines} {
    set result {}
    foreach line $lines {
        if {![regexp {^(\S+) (\S+?)(?: (\S+)=(\S+))?: (.*)$} $line -> bench corner name value rest]} {
            continue
        }
        if {$bench eq "row"} { continue }
        set entry [dict create bench $bench corner $corner at $value text $rest figures {}]
        foreach pair [split $rest ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure number] && [string is double -strict $number]} {
                dict set entry figures $figure $number
            }
        }
        lappend result $entry
    }
    return $result
}

proc rows {lines} {
    set result {}
    foreach line $lines {
        if {[regexp {^row (\S+), (met|missed)[^:]*: (.*)$} $line -> name verdict text]} {
            lappend result [list $name $verdict $text]
        }
    }
    return $result
}

# RUNS
set corner_list [join $crossings ,]
set bench_lines [run $view {*}$benches --corner $corner_list --samples 0]

# RECORD
set commit [::records::commit]
set lines {}
lappend lines "# Crossings record, $view" ""
lappend lines "Written by `tcl/crossings.tcl` (`make crossings`) on commit $commit, from `signoff sim $config`[expr {$view eq "schematic" ? " --schematic" : " on the extracted core"}]. Every figure and every row verdict that the runs printed is listed, misses too." ""

lappend lines "## Bench figures" ""
lappend lines "| Bench | Corner | Figures |" "|---|---|---|"
foreach entry [figures $bench_lines] {
    lappend lines "| [dict get $entry bench] | [dict get $entry corner] | [dict get $entry text] |"
}
lappend lines "" "## Rows at the crossings" ""
lappend lines "| Row | Verdict | Figure |" "|---|---|---|"
foreach row [rows $bench_lines] {
    lassign $row name verdict text
    lappend lines "| $name | $verdict | $text |"
}

set path [file join doc crossings_$view.md]
set fh [open $path w]
puts $fh [join $lines \n]
close $fh
puts "wrote $path"
