# Friis estimate from .noise of the high-gain chain noise figure at 1575.42 MHz, at code 9
# as in nf_hg unless the run forces a code.
#
# ngspice has no periodic noise analysis, so the chain is split at the tank ends.
# The balun stage is the chain's .noise to the tank ends at the RF and the image
# (1567.236 MHz), as in nf_hg. Its available gain comes from an AC run of the chip with
# the mixer removed: the Thevenin voltage across the tank ends and the output impedance
# from a test current. The mixer's own noise is a .noise run at 4.092 MHz from the IF
# output with the LO frozen at vlo +/- 0.3 V in each switching state, averaged over the
# two states. The RF pair gates are AC-grounded there, because at 4 MHz their 5.6 kohm
# bias resistors would reach the pair unshunted, while at RF the tank takes most of
# their noise, which the tank-end .noise already holds. The noise at both sidebands of
# the tank ends (source and balun) reaches the IF through the conversion gain of a
# transient under LO drive, which is also taken for the image.
#
# Assumptions: white noise commutated by a square wave keeps its density, switch noise
# during the LO transitions is not included, and flicker noise at 4.092 MHz is included.
# The last is pessimistic, because switching moves the flicker noise of the RF pair and
# the bleed sources to the LO harmonics, and the frozen-LO IF density still falls
# noticeably between 4 and 20 MHz.
# The mixer's noise factor F2 is taken against the balun's output impedance at 290 K.
# The path does not reject the image, so F2 counts the balun's whole output at 1567.236
# MHz (its own noise and the source's) as added noise, and F = F1 + (F2 - 1) / G1 is the
# chain's single-sideband figure.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]

namespace eval cascade {
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable rsource 50.0
    variable f_image [expr {2.0 * 1571.328e6 - 1575.42e6}]
    variable method "Friis estimate from .noise: balun .noise to the tank ends at the RF and\
        the image, mixer .noise at 4.092 MHz with the LO frozen in each switching state and\
        the RF pair gates AC-grounded, conversion gain from a transient under LO drive"
    variable assumptions "white noise commutated by a square wave keeps its density; switch\
        noise during the LO transitions is not included; flicker noise at 4.092 MHz is\
        included (pessimistic for the RF pair); the image band is not rejected"
}

# MEASUREMENT

# Available gain of a stage whose Thevenin voltage per volt of source EMF is voc, behind
# zout, from a source of rsource.
proc cascade::available_gain {voc_re voc_im zout_re zout_im rsource} {
    set voc_re [measure::Number voc_re $voc_re]
    set voc_im [measure::Number voc_im $voc_im]
    set zout_re [measure::Number zout_re $zout_re]
    set zout_im [measure::Number zout_im $zout_im]
    set rsource [measure::Positive rsource $rsource]
    if {$zout_re <= 0.0} {
        error "the output impedance has no positive real part ($zout_re ohm), so no power is available"
    }
    set voc_squared [expr {$voc_re * $voc_re + $voc_im * $voc_im}]
    if {$voc_squared == 0.0} {
        error "no open-circuit voltage, so no gain"
    }
    return [expr {$voc_squared * $rsource / $zout_re}]
}

proc cascade::friis {f1 f2 g1} {
    set f1 [measure::Number f1 $f1]
    set f2 [measure::Number f2 $f2]
    set g1 [measure::Positive g1 $g1]
    if {$f1 < 1.0 || $f2 < 1.0} {
        error "a noise factor below 1 ($f1, $f2)"
    }
    return [expr {$f1 + ($f2 - 1.0) / $g1}]
}

# rf and image are {inoise onoise} of the tank-end .noise (V/sqrt(Hz), the first referred
# to the source EMF), states the IF densities of the frozen-LO runs, gain the available
# gain of the balun stage (linear). Densities are squared before they are averaged or
# added. Returns the four figures and the shares of F.
proc cascade::estimate {rf image states conversion_db gain} {
    variable boltzmann
    variable t0
    variable rsource
    set source_density [expr {4.0 * $boltzmann * $t0 * $rsource}]
    foreach band {rf image} {
        if {[catch {llength [set $band]} count] || $count != 2} {
            error "$band must be {inoise onoise}"
        }
        lassign [set $band] inoise onoise
        set inoise [measure::Positive "$band inoise" $inoise]
        set onoise [measure::Positive "$band onoise" $onoise]
        set voltage_gain($band) [expr {$onoise / $inoise}]
        set factor($band) [expr {1.0 + $inoise * $inoise / $source_density}]
    }
    set states [measure::NumberList states $states 2]
    set squares [lmap density $states {expr {$density * $density}}]
    set mixer_density [measure::mean $squares]
    set conversion [expr {10.0 ** ([measure::Number conversion_db $conversion_db] / 10.0)}]
    set gain [measure::Positive gain $gain]

    # Everything is referred to the source noise that reaches the IF from the RF band.
    set signal [expr {$conversion * $source_density * $voltage_gain(rf) ** 2}]
    set image_share [expr {$factor(image) * ($voltage_gain(image) / $voltage_gain(rf)) ** 2}]
    set mixer_share [expr {$mixer_density / $signal}]
    set f_mixer [expr {1.0 + $gain * ($image_share + $mixer_share)}]
    set f_cascade [friis $factor(rf) $f_mixer $gain]
    set f_rejected [friis $factor(rf) [expr {1.0 + $gain * $mixer_share}] $gain]

    return [dict create \
        nf_balun_db [expr {10.0 * log10($factor(rf))}] \
        gain_balun_db [expr {10.0 * log10($gain)}] \
        nf_mixer_db [expr {10.0 * log10($f_mixer)}] \
        nf_cascade_db [expr {10.0 * log10($f_cascade)}] \
        nf_cascade_image_rejected_db [expr {10.0 * log10($f_rejected)}] \
        image_share $image_share \
        mixer_share $mixer_share]
}

# Value at a frequency of a column that a .noise or AC run wrote.
proc cascade::at {data column frequency} {
    foreach f [dict get $data frequency] value [dict get $data $column] {
        if {abs($f - $frequency) < 1.0} {
            return $value
        }
    }
    error "no point at $frequency Hz in column $column"
}

# BENCH

proc cascade::deck {title params control {sparse 0}} {
    set text [sim::chip_deck $title $params $control]
    if {$sparse} {
        # KLU breaks .noise
        set text [string map [list "\n.control\n" "\n.options sparse\n.control\n"] $text]
    }
    return $text
}

# The core without the mixer and with a test current source across the tank ends, written
# into dir. The mixer is AC-coupled and draws no bias current, so the operating point of
# the balun stays as it is in the chip. Returns the file that the stage replaces and the
# stage. On a hierarchical core the mixer instance goes; on the flat extracted core every
# element on a net of the mixer's own goes, with the wiring capacitance between such a
# net and the rest.
proc cascade::stage_core {dir} {
    global root
    set scope [sim::mixer_scope]
    set prefix [dict get $scope prefix]
    if {$prefix eq ""} {
        set source [file join $root spice siemix_core.sp]
    } else {
        set source [dict get $scope netlist]
    }
    set fh [open $source]
    set text [read $fh]
    close $fh

    # continuation lines joined, so an element is one line
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set kept {}
    set removed 0
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "siemix_core"}]
        } elseif {$first eq ".ends" && $inside} {
            lappend kept "itest outn outp dc 0 ac {testac}"
            set inside 0
        } elseif {$inside && [regexp {^[a-z]} $first]} {
            if {$prefix eq ""} {
                set drop [expr {[string index $first 0] eq "x" && [lindex $words end] eq "siemix_mixer"}]
            } else {
                set drop 0
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} { break }
                    if {[string match $prefix* $word]} { set drop 1 }
                }
            }
            if {$drop} {
                incr removed
                continue
            }
        }
        lappend kept $line
    }
    if {$prefix eq "" && $removed != 1} {
        error "spice/siemix_core.sp holds $removed mixer instances, expected one"
    }
    if {$removed == 0} {
        error "no mixer element found in the siemix_core of $source"
    }
    set path [file join $dir siemix_stage.sp]
    sim::write $path [join $kept \n]
    return [list $source $path]
}

proc cascade::main {} {
    global root env
    variable f_image
    variable rsource
    variable method
    variable assumptions

    set dir [sim::signoff_dir]
    set parameters [sim::parameters {vlo code}]
    set vlo [sim::lo_common_mode $parameters]
    set loamp 0.3                   ;# LO peak of the fixture, each side
    set code [sim::forced_code $parameters]
    if {$code eq ""} {
        set code 9
    }
    set params [list code=$code hgmode=1 rfamp=0 rfac=1 enstart=1 ten=0 vlo=$vlo]
    set seconds 0.0

    # BALUN STAGE NOISE
    set control [list \
        "noise v(xdut.outp,xdut.outn) vrf lin 2 $f_image $sim::f_rf" \
        "setplot noise1" \
        "wrdata balun_noise.dat inoise_spectrum onoise_spectrum" \
        "rusage totalcputime"]
    sim::write [file join $dir balun_noise.sp] \
        [deck "cascade noise, balun stage" $params [join $control \n] 1]
    set seconds [expr {$seconds + [sim::seconds [sim::run $dir balun_noise.sp]]}]
    set data [measure::read_wrdata [file join $dir balun_noise.dat]]
    foreach {band frequency} [list rf $sim::f_rf image $f_image] {
        set $band [list [at $data inoise_spectrum $frequency] [at $data onoise_spectrum $frequency]]
    }

    # AVAILABLE GAIN
    set stage [stage_core $dir]
    set control [list \
        "save v(xdut.outp) v(xdut.outn)" \
        "ac lin 1 $sim::f_rf $sim::f_rf" \
        "let vdiff = v(xdut.outp) - v(xdut.outn)" \
        "wrdata stage_voc.dat vdiff" \
        "alterparam rfac=0" "alterparam testac=1" "reset" \
        "ac lin 1 $sim::f_rf $sim::f_rf" \
        "let vdiff = v(xdut.outp) - v(xdut.outn)" \
        "wrdata stage_zout.dat vdiff" \
        "rusage totalcputime"]
    set text [deck "cascade noise, balun stage without the mixer" \
        [list {*}$params testac=0] [join $control \n]]
    lassign $stage source stage
    set text [string map [list ".include $source" ".include $stage"] $text]
    if {[string first ".include $stage" $text] < 0} {
        error "the chip deck does not include $source, so the mixer cannot be taken out"
    }
    sim::write [file join $dir stage.sp] $text
    set seconds [expr {$seconds + [sim::seconds [sim::run $dir stage.sp]]}]
    set voc [measure::read_wrdata [file join $dir stage_voc.dat]]
    set zout [measure::read_wrdata [file join $dir stage_zout.dat]]
    set gain [available_gain \
        [at $voc real(vdiff) $sim::f_rf] [at $voc imag(vdiff) $sim::f_rf] \
        [at $zout real(vdiff) $sim::f_rf] [at $zout imag(vdiff) $sim::f_rf] $rsource]
    set zout_rf [list [at $zout real(vdiff) $sim::f_rf] [at $zout imag(vdiff) $sim::f_rf]]

    # MIXER NOISE, LO FROZEN
    # Each state runs in its own deck, so that the operating point starts afresh and
    # the gate check reads the state's own bias.
    set states {}
    foreach {state high low} [list a lop lon b lon lop] {
        set control [list \
            "alter @v${high}\[dc\] = [expr {$vlo + $loamp}]" \
            "alter @v${low}\[dc\] = [expr {$vlo - $loamp}]" \
            "op" \
            "let gatep = v([sim::mixer_node gatep])" \
            "let gaten = v([sim::mixer_node gaten])" \
            "echo gate bias \$&gatep \$&gaten" \
            "noise v(ifp,ifn) vrf lin 1 $sim::f_if $sim::f_if" \
            "setplot noise1" \
            "wrdata if_noise_$state.dat onoise_spectrum" \
            "rusage totalcputime"]
        set text [deck "cascade noise, mixer with $high high" $params [join $control \n] 1]
        set shunts [join [list \
            "* the RF pair gates AC-grounded at the IF" \
            "cshuntp [sim::mixer_node gatep] 0 1u" \
            "cshuntn [sim::mixer_node gaten] 0 1u"] \n]
        set text [string map [list "\n.control\n" "\n$shunts\n.control\n"] $text]
        sim::write [file join $dir if_noise_$state.sp] $text
        set log [sim::run $dir if_noise_$state.sp]
        set seconds [expr {$seconds + [sim::seconds $log]}]

        # A mistyped node would leave the shunts on a node of their own at 0 V.
        if {![regexp -line {^gate bias (\S+) (\S+)\s*$} $log -> gatep gaten]} {
            error "no gate bias line in the log of if_noise_$state.sp"
        }
        if {min([measure::Number gatep $gatep], [measure::Number gaten $gaten]) < 0.2} {
            error "the RF pair gates read $gatep and $gaten V, so the shunts missed them"
        }
        set data [measure::read_wrdata [file join $dir if_noise_$state.dat]]
        lappend states [at $data onoise_spectrum $sim::f_if]
    }

    # CONVERSION GAIN
    set settle 25e-9
    set stop [expr {$settle + $sim::t_if}]
    set control [list \
        "save v(xdut.outp) v(xdut.outn) v(ifp) v(ifn)" \
        "tran $sim::step $stop $settle $sim::max_step" \
        "linearize" \
        "let vrf = v(xdut.outp) - v(xdut.outn)" \
        "let vif = v(ifp) - v(ifn)" \
        "wrdata conversion.dat vrf vif" \
        "rusage totalcputime"]
    sim::write [file join $dir conversion.sp] [deck "cascade noise, mixer conversion gain" \
        [list code=$code hgmode=1 rfamp=2m rfac=0 enstart=1 ten=0 vlo=$vlo] [join $control \n]]
    set seconds [expr {$seconds + [sim::seconds [sim::run $dir conversion.sp]]}]
    set data [measure::read_wrdata [file join $dir conversion.dat]]
    set samples $sim::window
    lassign [sim::tail $data vrf $samples] times input
    lassign [sim::tail $data vif $samples] times output
    set conversion_db [measure::gain_db \
        [lindex [measure::tone $times $output $sim::f_if] 0] \
        [lindex [measure::tone $times $input $sim::f_rf] 0]]

    # FIGURES
    set figures [estimate $rf $image $states $conversion_db $gain]
    puts "method: $method"
    puts "assumptions: $assumptions"
    puts [format "balun stage output impedance %.1f %+.1fj ohm at 1575.42 MHz" {*}$zout_rf]
    puts [format "mixer IF noise %.2f and %.2f nV/sqrt(Hz) in the two LO states" \
        {*}[lmap density $states {expr {$density * 1e9}}]]
    puts [format "shares of F: image band %.3f, mixer own noise %.3f" \
        [dict get $figures image_share] [dict get $figures mixer_share]]
    puts "code = $code"
    puts [format "mixer_conversion_db = %.3f" $conversion_db]
    foreach name {nf_balun_db gain_balun_db nf_mixer_db nf_cascade_db nf_cascade_image_rejected_db} {
        puts [format "%s = %.3f" $name [dict get $figures $name]]
    }
    puts [format "ngspice run time %.1f s" $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch cascade::main message]} {
        puts stderr "cascade_noise: $message"
        exit 1
    }
}
