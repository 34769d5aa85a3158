# Mixer headroom at the operating point, LO at its common mode, in both modes.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set: run this bench through signoff"
    exit 2
}
set dir $env(SIGNOFF_DIR)

# DEVICES
# Shorted dummies of the drawn quad and pair carry no current and are left out. So are
# the mode switches (gate on hg), which work in the linear region, and in high gain the
# branch that a switch cuts off, whose nodes float at leakage levels.
set devices {}
set switched_nets {}
foreach model {sg13_lv_nmos sg13_lv_pmos} {
    foreach device [sim::netlist_devices $env(SIGNOFF_NETLIST) siemix_mixer $model] {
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
    puts stderr "only [llength $devices] mixer devices found in $env(SIGNOFF_NETLIST)"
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

set control {}
foreach {mode level} {hg 1 lp 0} {
    lappend control "alterparam hgmode=$level" "reset" "op"
    foreach device [dict get $checked $mode] {
        lassign $device name model
        lappend control "echo device $mode $name \$&[sim::mixer_probe $name $model vds] \$&[sim::mixer_probe $name $model vdss]"
    }
    lappend control \
        "let cm = (v(ifp) + v(ifn)) / 2" \
        "let switch_vds = v(ifp) - v(xdut.xmixer.drainp)" \
        "echo node $mode \$&cm \$&switch_vds"
}
lappend control "rusage totalcputime"
sim::write [file join $dir mixer_op.sp] [sim::chip_deck "mixer headroom at balance" \
    {code=9 hgmode=1 rfamp=0 rfac=0 enstart=1 ten=0} [join $control \n]]
set log [sim::run $dir mixer_op.sp]

# FIGURES
foreach mode {hg lp} {
    set pairs {}
    foreach line [split $log \n] {
        if {[regexp "^device $mode (\\S+) (\\S+) (\\S+)\\s*\$" $line -> name vds vdsat]} {
            set margin [measure::saturation_margin [list [list $vds $vdsat]]]
            puts [format "%s %s vds %.4f vdsat %.4f margin %.1f mV" $mode $name $vds $vdsat [expr {1e3 * $margin}]]
            lappend pairs [list $vds $vdsat]
        } elseif {[regexp "^node $mode (\\S+) (\\S+)\\s*\$" $line -> cm switch_vds]} {
            set node [list $cm $switch_vds]
        }
    }
    if {[llength $pairs] != [llength [dict get $checked $mode]] || ![info exists node]} {
        puts stderr "the log of mixer_op.sp lacks device or node lines for $mode"
        exit 1
    }
    puts [format "margin_min_%s_mv = %.3f" $mode [expr {1e3 * [measure::saturation_margin $pairs]}]]
    puts [format "if_cm_%s_v = %.4f" $mode [lindex $node 0]]
    puts [format "switch_vds_%s_v = %.4f" $mode [lindex $node 1]]
    unset node
}
puts [format "ngspice run time %.1f s" [sim::seconds $log]]
