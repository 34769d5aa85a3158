# Figures from the data that a deck wrote in its run folder.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]

proc load {name} {
    global dir
    return [measure::read_wrdata [file join $dir $name]]
}

proc complex {data name} {
    foreach part {real imag} {
        if {![dict exists $data ${part}($name)]} { error "no complex column $name" }
    }
    return [list [dict get $data real($name)] [dict get $data imag($name)]]
}

proc s11 {} {
    set data [load s11.dat]
    lassign [complex $data v(rfin)] real imag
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

proc phase {} {
    set data [load phase.dat]
    lassign [complex $data v(xdut.outp)] p_re p_im
    lassign [complex $data v(xdut.outn)] n_re n_im
    set args [list [lindex $p_re 0] [lindex $p_im 0] [lindex $n_re 0] [lindex $n_im 0]]
    puts [format "phase_deg = %.3f" [measure::phase_diff {*}$args]]
    puts [format "imbalance_db = %.3f" [measure::imbalance_db {*}$args]]
}

proc nf {} {
    set data [load noise.dat]
    set inoise [lindex [dict get $data inoise_spectrum] 0]
    set onoise [lindex [dict get $data onoise_spectrum] 0]
    puts [format "nf_db = %.3f" [measure::nf_db $inoise 50.0]]

    # LARGEST CONTRIBUTORS
    # Device totals are the names that other entries extend with a suffix.
    set fh [open [file join $::dir contributions.txt]]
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

proc wake {} {
    set steady [load steady.dat]
    set samples [expr {2 * 385 * $sim::per_rf}]
    lassign [sim::tail $steady v(rf) $samples] times source
    lassign [sim::tail $steady vif $samples] times output
    set final [measure::gain_db [lindex [measure::tone $times $output $sim::f_if] 0] \
        [lindex [measure::tone $times $source $sim::f_rf] 0]]

    set data [load wake.dat]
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
}

set what [lindex $argv 0]
if {$what ni {s11 phase nf wake}} {
    puts stderr "usage: tclsh bench/post.tcl s11|phase|nf|wake"
    exit 2
}
if {[catch {$what} message]} {
    puts stderr "post $what: $message"
    exit 1
}
