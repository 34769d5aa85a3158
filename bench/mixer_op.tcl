# Mixer headroom in both modes: every device at balance with the LO at its common mode,
# then the RF pair and tail over 16 LO periods of LO drive with no RF.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set: run this bench through signoff"
    exit 2
}
set dir $env(SIGNOFF_DIR)
if {[catch {sim::parameters {vlo}} parameters]} {
    puts stderr "mixer_op: $parameters"
    exit 2
}
set vlo [sim::lo_common_mode $parameters]

# DEVICES
# Shorted dummies of the drawn quad and pair carry no current and are left out. So are
# the mode switches (gate on hg), which work in the linear region, and in high gain the
# branch that a switch cuts off, whose nodes float at leakage levels.
set devices {}
set switched_nets {}
foreach model {sg13_lv_nmos sg13_lv_pmos} {
    foreach device [sim::mixer_mos $model] {
        lassign $device name terminals
        lassign $terminals drain gate source
        if {$drain eq $source} {
            continue
        }
        if {$gate eq "hg"} {
            puts "left out: mode switch $name"
            foreach net [list $drain $source] {
                if {$net ni {vdd vss}} { lappend switched_nets $net }
            }
            continue
        }
        lappend devices [list $name $model $terminals]
    }
}
if {[llength $devices] < 10} {
    puts stderr "only [llength $devices] mixer devices found in [dict get [sim::mixer_scope] netlist]"
    exit 1
}
set checked [dict create hg {} lp $devices]
foreach device $devices {
    lassign [lindex $device 2] drain gate source
    if {$drain in $switched_nets || $source in $switched_nets} {
        puts "left out in high gain: [lindex $device 0], cut off by a mode switch"
    } else {
        dict lappend checked hg $device
    }
}
set groups [sim::mixer_devices]

# DECK
# The operating point starts the LO at its common mode, so after 25 ns the IF pole has
# settled and the window holds 16 whole LO periods. Device quantities of the kit's OSDI
# MOS keep their operating-point values in a transient, so under drive Vds comes from the
# node voltages and Vdsat from the operating point; the RF pair and tail gates carry only
# DC, so their Vdsat does not move.
set settle 25e-9
set stop [expr {$settle + 16.0 / $sim::f_lo}]
set drainp [sim::mixer_node drainp]
set drainn [sim::mixer_node drainn]
set tail [sim::mixer_node tail]
set control [list "save v($drainp) v($drainn) v($tail)"]
foreach {mode level} {hg 1 lp 0} {
    lappend control "alterparam hgmode=$level" "reset" "op"
    foreach device [dict get $checked $mode] {
        lassign $device name model
        lappend control "echo device $mode $name \$&[sim::mixer_probe $name $model vds] \$&[sim::mixer_probe $name $model vdss]"
    }
    lappend control \
        "let cm = (v(ifp) + v(ifn)) / 2" \
        "let switch_vds = v(ifp) - v($drainp)" \
        "echo node $mode \$&cm \$&switch_vds" \
        "tran $sim::step $stop $settle $sim::max_step" \
        "let vds_rfp = v($drainp) - v($tail)" \
        "let vds_rfn = v($drainn) - v($tail)" \
        "let vds_tail = v($tail)" \
        "wrdata drive_$mode.dat vds_rfp vds_rfn vds_tail"
}
lappend control "rusage totalcputime"
sim::write [file join $dir mixer_op.sp] [sim::chip_deck "mixer headroom at balance and under LO drive" \
    [list code=9 hgmode=1 rfamp=0 rfac=0 enstart=1 ten=0 vlo=$vlo] [join $control \n]]
set log [sim::run $dir mixer_op.sp]

# FIGURES
puts [format "LO common mode %.3f V" $vlo]
foreach mode {hg lp} {
    set pairs {}
    set vdsat [dict create]
    set nets [dict create]
    foreach device [dict get $checked $mode] {
        dict set nets [lindex $device 0] [lrange [lindex $device 2] 0 2]
    }
    foreach line [split $log \n] {
        if {[regexp "^device $mode (\\S+) (\\S+) (\\S+)\\s*\$" $line -> name vds value]} {
            set margin [measure::saturation_margin [list [list $vds $value]]]
            puts [format "%s %s (%s) vds %.4f vdsat %.4f margin %.1f mV" $mode $name \
                [join [dict get $nets $name]] $vds $value [expr {1e3 * $margin}]]
            lappend pairs [list $vds $value]
            dict set vdsat $name [measure::Number vdsat $value]
        } elseif {[regexp "^node $mode (\\S+) (\\S+)\\s*\$" $line -> cm switch_vds]} {
            set node [list $cm $switch_vds]
        }
    }
    if {[llength $pairs] != [llength [dict get $checked $mode]] || ![info exists node]} {
        puts stderr "the log of mixer_op.sp lacks device or node lines for $mode"
        exit 1
    }

    # under LO drive, from the samples after the settling time
    set data [measure::read_wrdata [file join $dir drive_$mode.dat]]
    set times [dict get $data time]
    set first [lsearch -bisect -real $times [expr {$settle - 1e-15}]]
    set columns [dict create rf_pair {vds_rfp vds_rfn} tail {vds_tail}]
    set drive {}
    dict for {group names} $columns {
        set group_devices {}
        foreach column $names {
            set vds [lrange [dict get $data $column] [expr {$first + 1}] end]
            if {[llength $vds] < 16} {
                puts stderr "only [llength $vds] samples of $column under LO drive"
                exit 1
            }
            foreach name [dict get $groups $group] {
                lappend group_devices [list $vds [lrepeat [llength $vds] [dict get $vdsat $name]]]
            }
        }
        set margin [measure::saturation_margin $group_devices]
        puts [format "%s %s under LO drive, smallest Vds minus Vdsat %.1f mV" $mode $group [expr {1e3 * $margin}]]
        lappend drive $margin
    }

    puts [format "margin_min_%s_mv = %.3f" $mode [expr {1e3 * [measure::saturation_margin $pairs]}]]
    puts [format "drive_margin_%s_mv = %.3f" $mode [expr {1e3 * [measure::worst $drive min]}]]
    puts [format "if_cm_%s_v = %.4f" $mode [lindex $node 0]]
    puts [format "switch_vds_%s_v = %.4f" $mode [lindex $node 1]]
    unset node
}
puts [format "ngspice run time %.1f s" [sim::seconds $log]]
