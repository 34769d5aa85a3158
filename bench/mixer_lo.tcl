# Mixer headroom and conversion gain under LO drive, in both modes.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set: run this bench through signoff"
    exit 2
}
set dir $env(SIGNOFF_DIR)
if {[catch {sim::parameters {vlo}} parameters]} {
    puts stderr "mixer_lo: $parameters"
    exit 2
}
set vlo [sim::lo_common_mode $parameters]

# The operating point starts the LO at its common mode, so the IF settles within a few
# IF-pole time constants; the window is one IF period, 384 whole LO periods.
set settle 25e-9
set stop [expr {$settle + $sim::t_if}]
set groups [sim::mixer_devices]

# Device quantities of the kit's OSDI MOS stay at their operating-point values during a
# transient, so Vdsat comes from the operating point and Vds from the node voltages.
# The RF pair and tail gates carry only DC and a small RF swing, so Vdsat barely moves.
set drainp [sim::mixer_node drainp]
set drainn [sim::mixer_node drainn]
set tail [sim::mixer_node tail]
set control [list "save v(xdut.outp) v(xdut.outn) v(ifp) v(ifn) v($drainp) v($drainn) v($tail)"]
foreach {mode level} {hg 1 lp 0} {
    lappend control "alterparam hgmode=$level" "reset" "op"
    dict for {group names} $groups {
        foreach name $names {
            lappend control "echo vdsat $mode $group $name \$&[sim::mixer_probe $name sg13_lv_nmos vdss]"
        }
    }
    lappend control "tran $sim::step $stop $settle $sim::max_step" "linearize" \
        "let vrf = v(xdut.outp) - v(xdut.outn)" \
        "let vif = v(ifp) - v(ifn)" \
        "let cm = (v(ifp) + v(ifn)) / 2" \
        "let vds_rfp = v($drainp) - v($tail)" \
        "let vds_rfn = v($drainn) - v($tail)" \
        "let vds_tail = v($tail)" \
        "wrdata mixer_$mode.dat vrf vif cm vds_rfp vds_rfn vds_tail"
}
lappend control "rusage totalcputime"
sim::write [file join $dir mixer_lo.sp] [sim::chip_deck "mixer under LO drive" \
    [list code=9 hgmode=1 rfamp=2m rfac=0 enstart=1 ten=0 vlo=$vlo] [join $control \n]]
set log [sim::run $dir mixer_lo.sp]

# FIGURES
set samples $sim::window
puts [format "LO common mode %.3f V" $vlo]
foreach mode {hg lp} {
    set vdsat [dict create]
    foreach line [split $log \n] {
        if {[regexp "^vdsat $mode (\\S+) (\\S+) (\\S+)\\s*\$" $line -> group name value]} {
            dict lappend vdsat $group [measure::Number vdsat $value]
        }
    }
    if {[lsort [dict keys $vdsat]] ne [lsort [dict keys $groups]]} {
        puts stderr "the log of mixer_lo.sp lacks Vdsat lines for $mode"
        exit 1
    }
    set data [measure::read_wrdata [file join $dir mixer_$mode.dat]]
    set columns [dict create rf_pair {vds_rfp vds_rfn} tail {vds_tail}]
    set margins {}
    dict for {group names} $columns {
        set devices {}
        foreach name $names {
            lassign [sim::tail $data $name $samples] times vds
            foreach value [dict get $vdsat $group] {
                lappend devices [list $vds [lrepeat [llength $vds] $value]]
            }
        }
        set margin [measure::saturation_margin $devices]
        lappend margins $margin
        puts [format "%s %s smallest Vds minus Vdsat %.1f mV" $mode $group [expr {1e3 * $margin}]]
    }
    lassign [sim::tail $data vrf $samples] times input
    lassign [sim::tail $data vif $samples] times output
    lassign [sim::tail $data cm $samples] times cm
    set rf_amplitude [lindex [measure::tone $times $input $sim::f_rf] 0]
    set if_amplitude [lindex [measure::tone $times $output $sim::f_if] 0]
    puts [format "lo_margin_%s_mv = %.3f" $mode [expr {1e3 * [measure::worst $margins min]}]]
    puts [format "mixer_gain_%s_db = %.3f" $mode [measure::gain_db $if_amplitude $rf_amplitude]]
    puts [format "if_cm_%s_v = %.4f" $mode [measure::mean $cm]]
}
puts [format "ngspice run time %.1f s" [sim::seconds $log]]
