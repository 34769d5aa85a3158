# Conversion gain at the tuned code: an AC trim search over the 16 codes,
# then a transient of the whole chain at the code picked.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]
source [file join $root tcl tune.tcl]

set mode [lindex $argv 0]
if {$mode ni {hg lp}} {
    puts stderr "usage: tclsh bench/conv.tcl hg|lp"
    exit 2
}
set hgmode [expr {$mode eq "hg" ? 1 : 0}]
if {[catch {sim::signoff_dir} dir]} {
    puts stderr $dir
    exit 2
}
if {[catch {sim::parameters {code vlo}} parameters]} {
    puts stderr "conv: $parameters"
    exit 2
}
set vlo [sim::lo_common_mode $parameters]
set rf_amplitude 2e-3   ;# open-circuit, so 1 mV reaches a matched pin

proc deck {title code control} {
    global hgmode rf_amplitude vlo
    return [sim::chip_deck $title \
        [list code=$code hgmode=$hgmode rfamp=$rf_amplitude rfac=1 enstart=1 ten=0 vlo=$vlo] $control]
}

# TRIM SEARCH
if {[catch {sim::forced_code $parameters} code]} {
    puts stderr "conv: $code"
    exit 2
}
if {$code ne ""} {
    puts "code forced to $code, no trim search"
    set seconds 0.0
} else {
    set trim [sim::tuned_code $dir "conv $mode trim search" \
        [list hgmode=$hgmode rfamp=$rf_amplitude enstart=1 ten=0 vlo=$vlo]]
    set seconds [dict get $trim seconds]
    set code [dict get $trim code]
    set c 0
    foreach fc [dict get $trim centres] {
        puts [format "trim code %2d centre %.1f MHz" $c [expr {$fc / 1e6}]]
        incr c
    }
    puts [format "fc_mhz = %.2f" [expr {[lindex [dict get $trim centres] $code] / 1e6}]]
}

# TUNE RECORD
# A committed record whose code differs from this run's is stale.
if {[catch {tune::recorded_code $env(SIGNOFF_CORNER) $mode} recorded]} {
    puts "no code difference: $recorded"
} else {
    puts "code_record_diff = [expr {$code - $recorded}]"
}

# TRANSIENT AT THE TUNED CODE
set control [sim::chain_control chain.dat {v(rfin) i(vsupply)} {{idd = -i(vsupply)}} {v(rfin) idd}]
sim::write [file join $dir chain.sp] [deck "conv $mode chain at code $code" $code [join $control \n]]
set seconds [expr {$seconds + [sim::seconds [sim::run $dir chain.sp]]}]
set data [measure::read_wrdata [file join $dir chain.dat]]

lassign [sim::tail $data v(rfin) $sim::window] times pin
lassign [sim::tail $data vif $sim::window] times output
lassign [sim::tail $data idd $sim::window] times supply
set pin_amplitude [lindex [measure::tone $times $pin $sim::f_rf] 0]
set if_amplitude [lindex [measure::tone $times $output $sim::f_if] 0]
set idd [expr {[tcl::mathop::+ {*}$supply] / [llength $supply]}]

puts "code = $code"
puts [format "gain_db = %.3f" [sim::chain_gain $data]]
puts [format "gain_pin_db = %.3f" [measure::gain_db $if_amplitude $pin_amplitude]]
puts [format "idd_ma = %.4f" [expr {$idd * 1e3}]]
puts [format "ngspice run time %.1f s" $seconds]
