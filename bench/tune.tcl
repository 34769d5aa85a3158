set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]
source [file join $root tcl tune.tcl]

set mode [lindex $argv 0]
if {[llength $argv] != 1 || $mode ni {hg lp}} {
    puts stderr "usage: tclsh bench/tune.tcl hg|lp"
    exit 2
}
if {[catch {sim::signoff_dir} dir]} {
    puts stderr $dir
    exit 2
}
set hgmode [expr {$mode eq "hg" ? 1 : 0}]
if {[catch {sim::parameters {vlo}} parameters]} {
    puts stderr "tune: $parameters"
    exit 2
}
set vlo [sim::lo_common_mode $parameters]

# TRIM SEARCH
if {[catch {
    set trim [sim::tuned_code $dir "tune $mode trim search" \
        [list hgmode=$hgmode rfamp=0 enstart=1 ten=0 vlo=$vlo]]
    set code [dict get $trim code]
    set centres [dict get $trim centres]
    set qs [sim::trim_qs $trim]
    set room [tune::room $centres $code $sim::f_rf]
    lassign [measure::tuning $centres] range step
    set gain [tune::peak_gain_db [dict get $trim responses] $code]
} message]} {
    puts stderr "trim search failed: $message"
    exit 1
}

# FIGURES
set fc [lindex $centres $code]
puts "code = $code"
puts "room_low_codes = [dict get $room low_codes]"
puts "room_high_codes = [dict get $room high_codes]"
puts [format "room_low_mhz = %.3f" [expr {[dict get $room low] / 1e6}]]
puts [format "room_high_mhz = %.3f" [expr {[dict get $room high] / 1e6}]]
puts [format "range_mhz = %.3f" [expr {$range / 1e6}]]
puts [format "step_mhz = %.3f" [expr {$step / 1e6}]]
puts [format "centre_error_mhz = %.3f" [expr {($fc - $sim::f_rf) / 1e6}]]
puts [format "gain_db = %.3f" $gain]
for {set c 0} {$c < 16} {incr c} {
    puts [format "fc_c%d_mhz = %.3f" $c [expr {[lindex $centres $c] / 1e6}]]
}
for {set c 0} {$c < 16} {incr c} {
    puts [format "q_c%d = %.3f" $c [lindex $qs $c]]
}
puts [format "ngspice run time %.1f s" [dict get $trim seconds]]
