# Parameters of the real-number model from block runs at this corner, then the model in
# Icarus against a transistor run of the whole chain at the tuned code, in both modes.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]
source [file join $root tcl model.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set: run this bench through signoff"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
if {[catch {sim::parameters {vlo}} parameters]} {
    puts stderr "model: $parameters"
    exit 2
}
set vlo [sim::lo_common_mode $parameters]
set rf_amplitude 2e-3   ;# open-circuit, as in the conv benches
set modes {hg 1 lp 0}

proc params {hgmode} {
    global rf_amplitude vlo
    return [list hgmode=$hgmode rfamp=$rf_amplitude enstart=1 ten=0 vlo=$vlo]
}

# BALUN AC OVER THE 16 CODES
set balun [dict create]
set q [dict create]
set tuned [dict create]
set far [dict create]
set far_ac_db [dict create]
foreach {mode hgmode} $modes {
    set mode_dir [file join $dir ac_$mode]
    file mkdir $mode_dir
    lassign [sim::trim_search $mode_dir "model $mode balun AC" [params $hgmode]] responses seconds
    set entries {}
    set centres {}
    set qs {}
    dict for {code response} $responses {
        lappend entries [list [measure::gain_db [dict get $response peak] 1.0] [dict get $response fc]]
        lappend centres [dict get $response fc]
        lappend qs [dict get $response q]
    }
    dict set balun $mode $entries
    dict set q $mode [measure::mean $qs]
    set code [measure::trim_pick [lsort -integer [dict keys $responses]] $centres $sim::f_rf]
    dict set tuned $mode $code
    dict set far $mode [expr {$code >= 8 ? 0 : 15}]

    # the balun's own gain at the RF frequency, at the far code
    set data [measure::read_wrdata [file join $mode_dir trim_[dict get $far $mode].dat]]
    dict set far_ac_db $mode [measure::gain_db \
        [measure::interpolate [dict get $data frequency] [dict get $data balun] $sim::f_rf] 1.0]
    puts [format "%s tuned code %d, far code %d, mean loaded Q %.2f" \
        $mode $code [dict get $far $mode] [dict get $q $mode]]
}

# BIAS-ONLY WAKE-UP
# No RF and no LO: the chip starts powered down and en rises at 50 ns. The delay runs
# from en crossing half supply until every bias line, and the gate nodes that charge
# through rsil behind them, stays within 10 mV of its final value. That is about 1 dB of
# gain in the stage each one feeds.
set wake_stop 1.5e-6
set bias_nodes {vb1 vcas vrf vtail lgin xmixer.gatep xmixer.gaten}
set wake_delays {}
foreach {mode hgmode} $modes {
    set saves [list v(en)]
    foreach node $bias_nodes {
        lappend saves v(xdut.$node)
    }
    set control [list "save [join $saves]" "tran 1n $wake_stop 0 1n" "linearize" \
        "wrdata wake_$mode.dat [join $saves]" "rusage totalcputime"]
    sim::write [file join $dir wake_$mode.sp] [sim::chip_deck "model $mode bias wake-up" \
        [list code=0 hgmode=$hgmode rfamp=0 rfac=0 enstart=0 ten=50n loamp=0 vlo=$vlo] [join $control \n]]
    sim::run $dir wake_$mode.sp
    set data [measure::read_wrdata [file join $dir wake_$mode.dat]]
    set times [dict get $data time]
    set t_en [measure::crossing $times [dict get $data v(en)] [expr {$env(SIGNOFF_VDD) / 2.0}]]
    set settled $t_en
    foreach node $bias_nodes {
        set t_node [measure::settling_time $times [dict get $data v(xdut.$node)] 10e-3]
        set settled [expr {max($settled, $t_node)}]
    }
    lappend wake_delays [expr {$settled - $t_en}]
    puts [format "%s bias lines settled %.3f us after en" $mode [expr {($settled - $t_en) * 1e6}]]
}
set wake_delay [measure::worst $wake_delays max]

# CHAIN TRANSIENTS
# Per mode, one run at the far code fits the mixer gain and one at the tuned code is the
# reference, so the model is judged at a code that it was not fitted on.
set decks {}
foreach {mode hgmode} $modes {
    foreach {run code} [list far [dict get $far $mode] tuned [dict get $tuned $mode]] {
        set control [sim::chain_control chain_${mode}_$run.dat]
        sim::write [file join $dir chain_${mode}_$run.sp] \
            [sim::chip_deck "model $mode chain at code $code" [list code=$code {*}[params $hgmode] rfac=1] [join $control \n]]
        lappend decks chain_${mode}_$run.sp
    }
}
# Two at a time: signoff runs the four corners at once, and more ngspice runs than
# cores cut the machine's throughput by half.
set logs [dict create]
foreach {first second} $decks {
    set logs [dict merge $logs [sim::run_parallel $dir [list $first $second]]]
}

set chain [dict create]
foreach deck $decks {
    set name [file rootname $deck]
    dict set chain $name [sim::chain_gain [measure::read_wrdata [file join $dir $name.dat]]]
}

# MODEL PARAMETERS
set mixer [dict create]
foreach {mode hgmode} $modes {
    dict set mixer $mode [expr {[dict get $chain chain_${mode}_far] - [dict get $far_ac_db $mode]}]
}
set parameters [dict create lo_frequency_hz $sim::f_lo wake_delay_s $wake_delay \
    q $q mixer_gain_db $mixer balun $balun]
set parameter_file [file join $dir siemix.params]
model::write_params $parameter_file $parameters
set figures [model::drive [file join $dir icarus] $parameter_file [dict get $tuned hg] [dict get $tuned lp]]

# FIGURES
set errors {}
foreach {mode hgmode} $modes {
    set reference [dict get $chain chain_${mode}_tuned]
    set predicted [dict get $figures model_gain_${mode}_db]
    lappend errors [expr {abs($predicted - $reference)}]
    puts [format "chain_gain_%s_db = %.3f" $mode $reference]
    puts [format "mixer_gain_%s_db = %.3f" $mode [dict get $mixer $mode]]
    puts [format "model_gain_%s_db = %.3f" $mode $predicted]
    puts [format "model_fc_%s_mhz = %.2f" $mode [dict get $figures model_fc_${mode}_mhz]]
    puts [format "code_%s = %d" $mode [dict get $tuned $mode]]
}
puts [format "model_wake_us = %.4f" [dict get $figures model_wake_us]]
puts [format "gain_error_db = %.3f" [measure::worst $errors max]]
set seconds 0.0
foreach log [dict values $logs] {
    set seconds [expr {$seconds + [sim::seconds $log]}]
}
puts [format "ngspice run time of the chain transients %.1f s" $seconds]
