package require Tcl 8.6

namespace eval post {}

proc post::Load {dir name} {
    return [measure::read_wrdata [file join $dir $name]]
}

proc post::Complex {data name} {
    foreach part {real imag} {
        if {![dict exists $data ${part}($name)]} { error "no complex column $name" }
    }
    return [list [dict get $data real($name)] [dict get $data imag($name)]]
}

proc post::s11 {dir} {
    set data [Load $dir s11.dat]
    lassign [Complex $data v(rfin)] real imag
    set values {}
    foreach f [dict get $data frequency] re $real im $imag {
        lassign [measure::zin $re $im 1.0 50.0] zre zim
        lappend values [measure::s11_db $zre $zim]
        if {abs($f - 1545e6) < 1e3 || abs($f - 1605e6) < 1e3} {
            set label [expr {round($f / 1e6)}]
            puts [format "zin at %d MHz: %.1f %+.1fj ohm" $label $zre $zim]
        }
    }
    puts [format "s11_db = %.3f" [measure::worst $values max]]
}

proc post::phase {dir} {
    set data [Load $dir phase.dat]
    lassign [Complex $data v(xdut.outp)] p_re p_im
    lassign [Complex $data v(xdut.outn)] n_re n_im
    set args [list [lindex $p_re 0] [lindex $p_im 0] [lindex $n_re 0] [lindex $n_im 0]]
    puts [format "phase_deg = %.3f" [measure::phase_diff {*}$args]]
    puts [format "imbalance_db = %.3f" [measure::imbalance_db {*}$args]]
}

proc post::nf {dir} {
    set data [Load $dir noise.dat]
    set inoise [lindex [dict get $data inoise_spectrum] 0]
    set onoise [lindex [dict get $data onoise_spectrum] 0]
    puts [format "nf_db = %.3f" [measure::nf_db $inoise 50.0]]

    # LARGEST CONTRIBUTORS
    # Device totals are the names that other entries extend with a suffix.
    set fh [open [file join $dir contributions.txt]]
    set values {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s*onoise_(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $fh
    set names [dict keys $values]
    set shares {}
    foreach name $names {
        if {$name ne "spectrum" && [llength [lsearch -all -glob $names "${name}_*"]] > 0} {
            lappend shares [list $name [expr {100.0 * ([dict get $values $name] / $onoise) ** 2}]]
        }
    }
    if {[llength $shares] < 5} { error "fewer than five noise sources in contributions.txt" }
    set rank 0
    foreach entry [lrange [lsort -real -decreasing -index 1 $shares] 0 4] {
        puts [format "noise source %d: %s %.1f%% of the added output noise" [incr rank] {*}$entry]
    }
}

proc post::wake {dir} {
    set steady [Load $dir steady.dat]
    lassign [sim::tail $steady v(rf) $sim::window] times source
    lassign [sim::tail $steady vif $sim::window] times output
    set final [measure::gain_db [lindex [measure::tone $times $output $sim::f_if] 0] \
        [lindex [measure::tone $times $source $sim::f_rf] 0]]

    set data [Load $dir wake.dat]
    set times [dict get $data time]
    set enable [dict get $data v(en)]
    set half [expr {[lindex $enable end] / 2.0}]
    set t_en {}
    foreach t $times v $enable {
        if {$v >= $half} { set t_en $t; break }
    }
    if {$t_en eq ""} { error "en never crossed half supply" }

    set windows [measure::window_gains $times [dict get $data v(rf)] [dict get $data vif] \
        $sim::f_rf $sim::f_if $sim::t_if [expr {$sim::t_if / 4}] $t_en]
    set wake [measure::wake_time $windows $final $t_en]
    puts [format "final gain %.2f dB (against the source EMF)" $final]
    puts [format "t_wake_us = %.4f" [expr {$wake * 1e6}]]

    if {$t_en < 30e-9 + 96 / $sim::f_lo} { error "en rises inside the power-down window" }
    puts [format "idd_pd_ua = %.4f" [expr {[PowerDown $times [dict get $data idd]] * 1e6}]]
}

# POWER-DOWN CURRENT
# 96 LO periods (a quarter IF period) from 30 ns, once the floating quad nodes have
# charged from the LO.
proc post::PowerDown {times idd} {
    return [measure::periodic_mean $times $idd 30e-9 [expr {1.0 / $sim::f_lo}] 96]
}

proc post::pd_leak {dir} {
    foreach {mode level} {hg 1 lp 0} {
        set data [Load $dir pd_$level.dat]
        if {[measure::worst [dict get $data v(en)] max] > 0.1} { error "en is not low in pd_$level.dat" }
        puts [format "idd_pd_%s_ua = %.4f" $mode [expr {[PowerDown [dict get $data time] [dict get $data idd]] * 1e6}]]
    }
}

proc post::ring {dir} {
    # KICKS
    # Times follow bench/ring.sp: tank ends together, in antiphase, outp alone, vcas.
    set kicks {1e-9 6e-9 11e-9 16e-9}
    set period [expr {1.0 / $sim::f_rf}]
    set ratios {}
    set cases 0
    foreach {mode level} {hg 1 lp 0} {
        set mode_ratios {}
        foreach code {0 15} {
            set name ring_${code}_$level.dat
            set data [Load $dir $name]
            set times [dict get $data time]
            foreach node {v(xdut.outp) v(xdut.outn) v(xdut.xcore.vcas)} {
                if {![dict exists $data $node]} { error "no column $node in $name" }
                foreach kick $kicks {
                    lappend mode_ratios [measure::ring_ratio $times [dict get $data $node] $kick 0.4e-9 3.4e-9 1e-9 $period]
                    incr cases
                }
            }
        }
        puts [format "%s: slowest ring keeps %.3f of its amplitude over 3 ns" $mode [measure::worst $mode_ratios max]]
        lappend ratios {*}$mode_ratios
    }
    set worst [measure::worst $ratios max]
    puts [format "%d kicks and nodes, slowest ring keeps %.3f of its amplitude over 3 ns" $cases $worst]
    if {$worst < 1.0} {
        puts [format "slowest decay time constant %.2f ns" [expr {3.0 / log(1.0 / $worst)}]]
    }
    puts [format "ring_ratio = %.4f" $worst]

    # INPUT IMPEDANCE
    set real_parts {}
    foreach code {0 15} {
        foreach level {1 0} {
            set data [Load $dir zin_${code}_${level}.dat]
            lassign [Complex $data v(rfin)] real imag
            foreach f [dict get $data frequency] re $real im $imag {
                lappend real_parts [lindex [measure::zin $re $im 1.0 50.0] 0]
            }
        }
    }
    puts [format "zin_re_min_ohm = %.3f" [measure::worst $real_parts min]]
}

proc post::bank {dir} {
    set centres {}
    for {set code 0} {$code < 16} {incr code} {
        set data [Load $dir bank_$code.dat]
        lappend centres [measure::peak_frequency [dict get $data frequency] [dict get $data balun]]
        puts [format "code %2d centre %.1f MHz" $code [expr {[lindex $centres end] / 1e6}]]
    }
    lassign [measure::tuning $centres] range step
    puts [format "range_mhz = %.3f" [expr {$range / 1e6}]]
    puts [format "step_max_mhz = %.3f" [expr {$step / 1e6}]]
}
