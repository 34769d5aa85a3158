# Runs each block's shortest bench and both conv benches at the crossings, and the LO
# common-mode sweep at every corner and crossing, then writes the record in doc/.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set view [lindex $argv 0]
if {$view ni {schematic extracted}} {
    puts stderr "usage: tclsh tcl/crossings.tcl schematic|extracted"
    exit 2
}
set cores [expr {[info exists env(CORES)] ? $env(CORES) : [exec nproc]}]
set config bench/crossings.toml
set crossings {ss_cold ff_hot_wcs ss_hot_bcs ff_cold_wcs ss_cold_bcs}
set every {tt ss_hot ss_cold ff_cold ff_hot_wcs ss_hot_bcs ff_cold_wcs ss_cold_bcs}
set benches {s11_hg nf_hg phase_hg mixer_op conv_hg conv_lp}
set levels {0.55 0.65 0.75 0.85 0.95 1.05 1.15}
set margin_floor 20.0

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
# The LO sweep costs about 7 CPU hours on the extracted core, so it runs on the schematic;
# the extracted core's mixer headroom at 0.95 V is the mixer configuration's own row.
set corner_list [join $crossings ,]
set bench_lines [run $view {*}$benches --corner $corner_list --samples 0]
set sweep_lines {}
if {$view eq "schematic"} {
    set sweep_lines [run ${view}_lo mixer_lo --corner [join $every ,] --at vlo=[join $levels ,]]
}

# RECORD
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
set lines {}
lappend lines "# Crossings record, $view" ""
lappend lines "Written by `tcl/crossings.tcl` (`make crossings`) on commit $commit$dirty, from `signoff sim $config`[expr {$view eq "schematic" ? " --schematic" : " on the extracted core"}]. Every figure and every row verdict that the runs printed is listed, misses too." ""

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

# LO COMMON-MODE WINDOW
# The window is the span of swept levels at which both modes keep the floor, taken only
# where it is one unbroken run of levels.
lappend lines "" "## LO common-mode window" ""
if {$view ne "schematic"} {
    lappend lines "The LO common-mode sweep was not run on the extracted core, for its CPU time; see the schematic record." ""
    set every {}
}
if {[llength $every] > 0} {
    lappend lines "Smallest Vds minus Vdsat of the RF pair and tail under LO drive (mixer_lo, mV, high gain / low power) for each LO common mode, and the window over which both modes keep $margin_floor mV. The sweep steps by 0.1 V, so each edge is known to 0.1 V." ""
    set header "| Corner |"
    set rule "|---|"
    foreach level $levels {
        append header " $level V |"
        append rule "---|"
    }
    append header " Window |"
    append rule "---|"
    lappend lines $header $rule
    set sweep [figures $sweep_lines]
    foreach corner $every {
        set row "| $corner |"
        set inside {}
        foreach level $levels {
            set cell "no figure"
            set ok 0
            foreach entry $sweep {
                if {[dict get $entry corner] eq $corner && [dict get $entry at] ne "" && abs([dict get $entry at] - $level) < 1e-6} {
                    set found [dict get $entry figures]
                    if {[dict exists $found lo_margin_hg_mv] && [dict exists $found lo_margin_lp_mv]} {
                        set hg [dict get $found lo_margin_hg_mv]
                        set lp [dict get $found lo_margin_lp_mv]
                        set cell [format "%.0f / %.0f" $hg $lp]
                        set ok [expr {min($hg, $lp) >= $margin_floor}]
                    }
                }
            }
            append row " $cell |"
            lappend inside $ok
        }
        set first [lsearch $inside 1]
        set last [lsearch -all $inside 1]
        set last [lindex $last end]
        if {$first < 0} {
            append row " none |"
        } elseif {[lsearch [lrange $inside $first $last] 0] >= 0} {
            append row " broken |"
        } else {
            append row " [lindex $levels $first] to [lindex $levels $last] V |"
        }
        lappend lines $row
    }
}

set path [file join doc crossings_$view.md]
set fh [open $path w]
puts $fh [join $lines \n]
close $fh
puts "wrote $path"
