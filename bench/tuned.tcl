set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]
source [file join $root tcl post.tcl]

set benches {s11 {hg lp} phase {hg lp} nf {hg} wake {hg lp}}
lassign $argv bench mode
if {[llength $argv] != 2 || ![dict exists $benches $bench] || $mode ni [dict get $benches $bench]} {
    puts stderr "usage: tclsh bench/tuned.tcl s11|phase|wake hg|lp, or nf hg"
    exit 2
}
if {[catch {sim::signoff_dir} dir]} {
    puts stderr $dir
    exit 2
}
if {[catch {
    set parameters [sim::parameters {code vlo}]
    set code [sim::forced_code $parameters]
} message]} {
    puts stderr "$bench: $message"
    exit 2
}
set vlo [sim::lo_common_mode $parameters]
set hgmode [expr {$mode eq "hg" ? 1 : 0}]

# TRIM SEARCH
set seconds 0.0
if {$code ne ""} {
    puts "code forced to $code, no trim search"
} elseif {[catch {
    sim::tuned_code $dir "$bench $mode trim search" [list hgmode=$hgmode rfamp=0 enstart=1 ten=0 vlo=$vlo]
} trim]} {
    puts stderr "$bench: trim search failed: $trim"
    exit 1
} else {
    set code [dict get $trim code]
    set seconds [dict get $trim seconds]
    puts [format "fc_mhz = %.2f" [expr {[lindex [dict get $trim centres] $code] / 1e6}]]
}
puts "code = $code"

# ANALYSIS AT THE TUNED CODE
set params [list code=$code hgmode=$hgmode rfamp=0 rfac=1 enstart=1 ten=0 vlo=$vlo]
set netlist {}
switch -- $bench {
    s11 {
        set control {
            "ac lin 61 1545e6 1605e6"
            "wrdata s11.dat v(rfin)"
        }
    }
    phase {
        set control [list \
            "ac lin 1 $sim::f_rf $sim::f_rf" \
            "wrdata phase.dat v(xdut.outp) v(xdut.outn)"]
    }
    nf {
        # KLU breaks .noise
        set netlist [list ".options sparse"]
        set control [list \
            "noise v(xdut.outp,xdut.outn) vrf lin 1 $sim::f_rf $sim::f_rf 1" \
            "setplot noise1" \
            "wrdata noise.dat inoise_spectrum onoise_spectrum" \
            "print all > contributions.txt"]
    }
    wake {
        # The steady state settles for 50 ns before its one-period window, as in conv. The
        # run from power-down ends 0.85 us after en rises at 100 ns, so the last four
        # windows, which must lie within 0.2 dB of the final gain, start at least 0.42 us
        # after en.
        set params [list code=$code hgmode=$hgmode rfamp=2m rfac=0 enstart=1 ten=100n vlo=$vlo]
        set stop [expr {$sim::settle + $sim::t_if}]
        set control [list \
            "save v(rf) v(ifp) v(ifn) v(en) i(vsupply)" \
            "tran $sim::step $stop 0 $sim::max_step" \
            "linearize" \
            "let vif = v(ifp)-v(ifn)" \
            "wrdata steady.dat v(rf) vif" \
            "alterparam enstart=0" \
            "reset" \
            "tran $sim::step 0.95e-6 0 $sim::max_step" \
            "linearize" \
            "let vif = v(ifp)-v(ifn)" \
            "let idd = -i(vsupply)" \
            "wrdata wake.dat v(rf) vif v(en) idd"]
    }
}
lappend control "rusage totalcputime"
sim::write [file join $dir $bench.sp] \
    [sim::chip_deck "$bench $mode at code $code" $params [join $control \n] $netlist]
if {[catch {
    set seconds [expr {$seconds + [sim::seconds [sim::run $dir $bench.sp]]}]
    post::$bench $dir
} message]} {
    puts stderr "$bench: $message"
    exit 1
}
puts [format "ngspice run time %.1f s" $seconds]
