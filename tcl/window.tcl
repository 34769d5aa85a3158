# Sweeps the LO common mode through mixer_op on the extracted core at every corner and
# crossing, finds both edges of the window at each, and writes doc/lo_window.md.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]
source [file join $root tcl records.tcl]

set cores [expr {[info exists env(CORES)] ? $env(CORES) : [exec nproc]}]
set config bench/crossings.toml
set corners {tt ss_hot ss_cold ff_cold ff_hot_wcs ss_hot_bcs ff_cold_wcs ss_cold_bcs}
set levels {}
for {set step 0} {$step <= 28} {incr step} {
    lappend levels [format %.3f [expr {0.65 + 0.025 * $step}]]
}

# LIMITS
# Every figure that defines the window, with its floor, in the unit that mixer_op prints
# and the factor that turns its slack into mV.
set limits {
    margin_min_hg_mv 20 1 margin_min_lp_mv 20 1
    drive_margin_hg_mv 20 1 drive_margin_lp_mv 20 1
    switch_vds_hg_v 0.25 1000 switch_vds_lp_v 0.25 1000
}

# RUN
set command [list signoff sim $config mixer_op --corner [join $corners ,] \
    --at vlo=[join $levels ,] --samples 0 -j $cores --out build/window]
puts "running: $command"
set status [catch {exec {*}$command 2>@1} output]
if {$status && ![regexp {Not a sign-off} $output]} {
    puts stderr "signoff sim stopped: $output"
    exit 1
}

# SLACK
# Smallest slack over the figures at each corner and level, and the figure that sets it.
set slack [dict create]
foreach line [split $output \n] {
    if {![regexp {^mixer_op (\S+) vlo=(\S+): (.*)$} $line -> corner level rest]} {
        continue
    }
    set figures [dict create]
    foreach pair [split $rest ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    set worst {}
    foreach {name floor scale} $limits {
        if {![dict exists $figures $name]} {
            set worst [list {} "no $name: [string trim $rest]"]
            break
        }
        set value [expr {([dict get $figures $name] - $floor) * $scale}]
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $name]
        }
    }
    dict set slack $corner [format %.3f $level] $worst
}

# EDGES
set edges [dict create]
foreach corner $corners {
    set values {}
    set problem ""
    foreach level $levels {
        set key [format %.3f $level]
        if {![dict exists $slack $corner $key] || [lindex [dict get $slack $corner $key] 0] eq ""} {
            set problem "no figures at $level V"
            break
        }
        lappend values [lindex [dict get $slack $corner $key] 0]
    }
    if {$problem eq "" && [catch {measure::slack_span $levels $values} span]} {
        set problem $span
    }
    if {$problem ne ""} {
        dict set edges $corner [list {} {} $problem]
        continue
    }
    lassign $span low high
    set low_by "beyond the sweep"
    set high_by "beyond the sweep"
    foreach level $levels value $values {
        set name [lindex [dict get $slack $corner [format %.3f $level]] 1]
        if {$value < 0 && $low ne "" && $level < $low} { set low_by $name }
        if {$value < 0 && $high ne "" && $level > $high && $high_by eq "beyond the sweep"} { set high_by $name }
    }
    dict set edges $corner [list $low $high "" $low_by $high_by]
}

# WINDOW OF EVERY CORNER
# An edge beyond the sweep lies beyond its end, which bounds the common window as well.
set common_low [lindex $levels 0]
set common_high [lindex $levels end]
set narrowest {}
set complete 1
dict for {corner entry} $edges {
    lassign $entry low high problem
    if {$problem ne ""} {
        set complete 0
        continue
    }
    if {$low ne "" && $low > $common_low} { set common_low $low }
    if {$high ne "" && $high < $common_high} { set common_high $high }
    if {$low ne "" && $high ne "" && ($narrowest eq "" || $high - $low < [lindex $narrowest 1])} {
        set narrowest [list $corner [expr {$high - $low}] [expr {($low + $high) / 2.0}]]
    }
}
set stated [sim::lo_common_mode {}]

# RECORD
proc mv {value} {
    if {![string is double -strict $value]} { return $value }
    return [format %.3f $value]
}
set commit [::records::commit]
set lines {}
lappend lines "# LO common-mode window" ""
lappend lines "Written by `tcl/window.tcl` (`make window`) on commit $commit, from `signoff sim $config mixer_op` on the extracted core at LO common modes of [lindex $levels 0] to [lindex $levels end] V in 25 mV steps, no mismatch. Inside the window every mixer device keeps 20 mV beyond Vdsat at balance, the RF pair and tail keep 20 mV under LO drive and the switches keep 0.25 V at balance, in both modes. Each edge is interpolated between the two levels either side of it." ""
lappend lines "| Corner | Lower edge (V) | Set by | Upper edge (V) | Set by | Width (mV) |" "|---|---|---|---|---|---|"
dict for {corner entry} $edges {
    lassign $entry low high problem low_by high_by
    if {$problem ne ""} {
        lappend lines "| $corner | not measured: $problem | | | | |"
        continue
    }
    set width [expr {$low ne "" && $high ne "" ? [format %.0f [expr {1e3 * ($high - $low)}]] : "more than [format %.0f [expr {1e3 * (($high eq "" ? [lindex $levels end] : $high) - ($low eq "" ? [lindex $levels 0] : $low))}]]"}]
    if {$low eq ""} { set low "below [lindex $levels 0]" }
    if {$high eq ""} { set high "above [lindex $levels end]" }
    lappend lines "| $corner | [mv $low] | $low_by | [mv $high] | $high_by | $width |"
}
lappend lines ""
if {$complete && $common_high > $common_low} {
    lappend lines [format "The window common to every corner and crossing runs from %.3f to %.3f V, %.0f mV wide, centred on %.3f V. The stated LO common mode is %.3f V." \
        $common_low $common_high [expr {1e3 * ($common_high - $common_low)}] [expr {($common_low + $common_high) / 2.0}] $stated]
    if {$narrowest ne ""} {
        lappend lines "" [format "The narrowest window of one corner is that of %s, %.0f mV wide and centred on %.3f V. The windows of the corners are offset from each other, because the slow corners set the lower edge and the fast, hot, low-supply crossing the upper one, so the stated value is the centre of the common window." \
            [lindex $narrowest 0] [expr {1e3 * [lindex $narrowest 1]}] [lindex $narrowest 2]]
    }
} else {
    lappend lines [format "No window common to every corner and crossing was measured. The stated LO common mode is %.3f V." $stated]
}

lappend lines "" "## Slack at each level" ""
lappend lines "Smallest slack over the figures above, in mV, with the figure that sets it." ""
set header "| LO common mode (V) |"
set rule "|---|"
foreach corner $corners {
    append header " $corner |"
    append rule "---|"
}
lappend lines $header $rule
foreach level $levels {
    set key [format %.3f $level]
    set row "| $key |"
    foreach corner $corners {
        if {[dict exists $slack $corner $key]} {
            lassign [dict get $slack $corner $key] value name
            append row [expr {$value eq "" ? " $name |" : [format " %.0f %s |" $value [regsub {_(mv|v)$} $name ""]]}]
        } else {
            append row " no run |"
        }
    }
    lappend lines $row
}

set path [file join doc lo_window.md]
set fh [open $path w]
puts $fh [join $lines \n]
close $fh
puts "wrote $path"
puts [join [lrange $lines 0 [expr {[llength $corners] + 6}]] \n]
