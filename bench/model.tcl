# Parameters of the real-number model from block runs at this corner, then the model in
# Icarus against a transistor run of the whole chain at the tuned code, in both modes.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]
source [file join $root tcl model.tcl]

if {[catch {sim::signoff_dir} dir]} {
    puts stderr $dir
    exit 2
}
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
    set trim [sim::tuned_code $mode_dir "model $mode balun AC" [params $hgmode]]
    set responses [dict get $trim responses]
    set entries {}
    dict for {code response} $responses {
        lappend entries [list [measure::gain_db [dict get $response peak] 1.0] [dict get $response fc]]
    }
    dict set balun $mode $entries
    dict set q $mode [measure::mean [sim::trim_qs $trim]]
    set code [dict get $trim code]
    dict set tuned $mode $code
    dict set far $mode [expr {$code >= 8 ? 0 : 15}]

    # the balun's own gain at the RF frequency, at the far code
    set data [measure::read_wrdata [file join $mode_dir trim_[dict get $far $mode].dat]]
    dict set far_ac_db $mode [measure::gain_db \
        [measure::interpolate [dict get $data frequency] [dict get $data balun] $sim::f_rf] 1.0]
    puts [format "%s tuned code %d, far code %d, mean loaded Q %.2f" \
        $mode $code [dict get $far $mode] [dict get $q $mode]]
}

# CHAIN TRANSIENTS
# Per mode, one run at the far code fits the mixer gain and one at the tuned code is the
# reference, so the model is judged at a code that it was not fitted on. The tuned runs
# also give the settled gain of each mode for the mode transient.
set decks {}
foreach {mode hgmode} $modes {
    foreach {run code} [list far [dict get $far $mode] tuned [dict get $tuned $mode]] {
        set control [sim::chain_control chain_${mode}_$run.dat]
        sim::write [file join $dir chain_${mode}_$run.sp] \
            [sim::chip_deck "model $mode chain at code $code" [list code=$code {*}[params $hgmode] rfac=1] [join $control \n]]
        lappend decks chain_${mode}_$run.sp
    }
}

# WAKE-UP AND MODE CHANGES
# From power-down in high gain at its tuned code, en rises at 50 ns. The mode pin drops
# to low power 0.8 us after en, and the code moves to the low-power tuned code with it,
# then both step back 0.6 us later, and the run ends 0.6 us after that. Each stretch
# leaves its last four windows more than 70 ns after its edge, which every locked corner
# needs to settle within 0.2 dB.
set t_en 50e-9
set t_flip [expr {$t_en + 0.8e-6}]
set t_back [expr {$t_flip + 0.6e-6}]
set t_stop [expr {$t_back + 0.6e-6}]
set control [list \
    "save v(rf) v(ifp) v(ifn) v(en) v(mode)" \
    "tran $sim::step $t_stop 0 $sim::max_step" \
    "linearize" \
    "let vif = v(ifp)-v(ifn)" \
    "wrdata modes.dat v(rf) vif v(en) v(mode)" \
    "rusage totalcputime"]
sim::write [file join $dir modes.sp] [sim::chip_deck "model wake-up and mode changes" \
    [list code=[dict get $tuned hg] mcode=[dict get $tuned lp] hgmode=1 rfamp=$rf_amplitude rfac=0 \
        enstart=0 ten=$t_en tflip=$t_flip tback=$t_back vlo=$vlo] [join $control \n]]

# The long mode transient in one lane, the four chain transients in sequence in another:
# signoff runs the four corners at once, and more ngspice runs than cores cut the
# machine's throughput by half.
set logs [sim::run_parallel $dir [list modes.sp $decks]]

set chain [dict create]
foreach deck $decks {
    set name [file rootname $deck]
    dict set chain $name [sim::chain_gain [measure::read_wrdata [file join $dir $name.dat]]]
}

# The windows read against the available source voltage, as the chain gains do.
set data [measure::read_wrdata [file join $dir modes.dat]]
set times [dict get $data time]
set source {}
foreach value [dict get $data v(rf)] {
    lappend source [expr {$value / 2.0}]
}
set half [expr {$env(SIGNOFF_VDD) / 2.0}]
set edges [list [measure::crossing $times [dict get $data v(en)] $half]]
foreach {from to} [list $t_en $t_back $t_back $t_stop] {
    lassign [measure::window $times [dict get $data v(mode)] $from $to] span_times span_values
    lappend edges [measure::crossing $span_times $span_values $half]
}
set settled [dict create]
foreach name {wake lp hg} mode {hg lp hg} edge $edges stop [list $t_flip $t_back $t_stop] {
    dict set settled $name [measure::edge_settling $times $source [dict get $data vif] \
        $sim::f_rf $sim::f_if $sim::t_if $edge $stop [dict get $chain chain_${mode}_tuned]]
}

# MODEL PARAMETERS
set mixer [dict create]
foreach {mode hgmode} $modes {
    dict set mixer $mode [expr {[dict get $chain chain_${mode}_far] - [dict get $far_ac_db $mode]}]
}
set parameters [dict create lo_frequency_hz $sim::f_lo wake_delay_s [dict get $settled wake] \
    mode_delay_s [dict create hg [dict get $settled hg] lp [dict get $settled lp]] \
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
puts [format "wake_us = %.4f" [expr {[dict get $settled wake] * 1e6}]]
puts [format "mode_lp_us = %.4f" [expr {[dict get $settled lp] * 1e6}]]
puts [format "mode_hg_us = %.4f" [expr {[dict get $settled hg] * 1e6}]]
foreach name {model_wake_us model_mode_lp_us model_mode_hg_us} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
puts [format "gain_error_db = %.3f" [measure::worst $errors max]]
set seconds 0.0
foreach log [dict values $logs] {
    set seconds [expr {$seconds + [sim::seconds $log]}]
}
puts [format "ngspice run time of the transients %.1f s" $seconds]
