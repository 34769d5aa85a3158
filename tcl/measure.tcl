package provide measure 1.0

namespace eval measure {
    namespace export read_wrdata tone window gain_db zin s11_db worst nf_db \
        phase_diff imbalance_db peak_frequency trim_pick window_gains wake_time

    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23
    variable min_samples 8
}

# INPUT CHECKS

proc measure::Fail {message} {
    return -level 2 -code error -errorcode [list MEASURE $message] $message
}

proc measure::Number {name value} {
    if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf infinity -infinity}} {
        Fail "$name is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

proc measure::Positive {name value} {
    set value [Number $name $value]
    if {$value <= 0.0} {
        Fail "$name must be positive, got $value"
    }
    return $value
}

proc measure::NumberList {name values {minimum 1}} {
    if {[catch {llength $values} count]} {
        Fail "$name is not a list"
    }
    if {$count < $minimum} {
        Fail "$name holds $count values, at least $minimum are needed"
    }
    set result {}
    foreach value $values {
        lappend result [Number "a value of $name" $value]
    }
    return $result
}

# The step is taken from the whole record, then every interval is held to it,
# so a record with one dropped sample or ngspice's own time points fails.
proc measure::UniformStep {times} {
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0.0} {
        Fail "times must increase"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs(($time - $previous) - $step) > 1e-3 * $step} {
            Fail "times are not uniformly spaced near $time (step $step)"
        }
        set previous $time
    }
    return $step
}

# Index of the first sample at or after time t, so rounding in the time column never
# moves a sample across a window edge.
proc measure::FirstIndex {t_origin step t} {
    return [expr {int(ceil(($t - $t_origin) / $step - 1e-6))}]
}

proc measure::Magnitude {re im} {
    return [expr {hypot($re, $im)}]
}

# WRDATA FILES

# A complex vector is written by ngspice as two columns with the same header
# name. They are returned as real(NAME) and imag(NAME).
proc measure::read_wrdata {path} {
    if {![file isfile $path] || ![file readable $path]} {
        Fail "cannot read wrdata file \"$path\""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] == 0} {
        Fail "wrdata file \"$path\" is empty"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string is double -strict [lindex $header 0]]} {
        Fail "wrdata file \"$path\" has no vector names (set wr_vecnames)"
    }
    set names {}
    set index 0
    while {$index < [llength $header]} {
        set name [lindex $header $index]
        if {[lindex $header $index+1] eq $name} {
            lappend names "real($name)" "imag($name)"
            incr index 2
        } else {
            lappend names $name
            incr index
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        Fail "wrdata file \"$path\" repeats a vector name"
    }

    set columns [lrepeat [llength $names] {}]
    set row_number 0
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            Fail "wrdata file \"$path\" row $row_number has [llength $fields] fields, expected [llength $names]"
        }
        set column 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                Fail "wrdata file \"$path\" row $row_number holds \"$field\""
            }
            lset columns $column end+1 [expr {double($field)}]
            incr column
        }
    }
    if {$row_number == 0} {
        Fail "wrdata file \"$path\" has no rows"
    }

    set result [dict create]
    foreach name $names values $columns {
        dict set result $name $values
    }
    return $result
}

# SPECTRAL

proc measure::tone {times values freq} {
    variable pi
    variable min_samples
    set times [NumberList times $times $min_samples]
    set values [NumberList values $values $min_samples]
    set freq [Positive freq $freq]
    set count [llength $times]
    if {[llength $values] != $count} {
        Fail "times and values differ in length ([llength $times] and [llength $values])"
    }
    set step [UniformStep $times]

    set periods [expr {$count * $step * $freq}]
    if {$periods < 0.999 || abs($periods - round($periods)) > 1e-3} {
        Fail "the window holds $periods periods of $freq, not a whole number"
    }
    if {$step * $freq >= 0.5} {
        Fail "$freq is above the Nyquist frequency of the samples"
    }

    set omega [expr {2.0 * $pi * $freq}]
    set re 0.0
    set im 0.0
    foreach time $times value $values {
        set angle [expr {$omega * $time}]
        set re [expr {$re + $value * cos($angle)}]
        set im [expr {$im - $value * sin($angle)}]
    }
    set re [expr {2.0 * $re / $count}]
    set im [expr {2.0 * $im / $count}]
    set amplitude [Magnitude $re $im]
    set phase [expr {atan2($im, $re) * 180.0 / $pi}]
    if {$phase <= -180.0} {
        set phase [expr {$phase + 360.0}]
    }
    return [list $amplitude $phase]
}

proc measure::window {times values t_start t_stop} {
    variable min_samples
    set times [NumberList times $times]
    set values [NumberList values $values]
    set t_start [Number t_start $t_start]
    set t_stop [Number t_stop $t_stop]
    if {[llength $times] != [llength $values]} {
        Fail "times and values differ in length ([llength $times] and [llength $values])"
    }
    if {$t_stop <= $t_start} {
        Fail "window stop $t_stop is not after its start $t_start"
    }
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $t_start && $time < $t_stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    if {[llength $window_times] < $min_samples} {
        Fail "window from $t_start to $t_stop holds [llength $window_times] samples, at least $min_samples are needed"
    }
    return [list $window_times $window_values]
}

# GAIN, IMPEDANCE AND NOISE

proc measure::gain_db {out_amplitude in_amplitude} {
    set out_amplitude [Positive out_amplitude $out_amplitude]
    set in_amplitude [Positive in_amplitude $in_amplitude]
    return [expr {20.0 * log10($out_amplitude / $in_amplitude)}]
}

proc measure::zin {vpin_re vpin_im vsource rsource} {
    set vpin_re [Number vpin_re $vpin_re]
    set vpin_im [Number vpin_im $vpin_im]
    set vsource [Positive vsource $vsource]
    set rsource [Positive rsource $rsource]
    set drop_re [expr {$vsource - $vpin_re}]
    set drop_im [expr {-$vpin_im}]
    set drop_squared [expr {$drop_re * $drop_re + $drop_im * $drop_im}]
    if {$drop_squared <= 1e-30 * $vsource * $vsource} {
        Fail "no current flows into the pin (open input)"
    }
    set re [expr {$rsource * ($vpin_re * $drop_re + $vpin_im * $drop_im) / $drop_squared}]
    set im [expr {$rsource * ($vpin_im * $drop_re - $vpin_re * $drop_im) / $drop_squared}]
    return [list $re $im]
}

proc measure::s11_db {zre zim {z0 50}} {
    set zre [Number zre $zre]
    set zim [Number zim $zim]
    set z0 [Positive z0 $z0]
    set numerator [Magnitude [expr {$zre - $z0}] $zim]
    set denominator [Magnitude [expr {$zre + $z0}] $zim]
    if {$denominator == 0.0} {
        Fail "impedance $zre $zim cancels the reference"
    }
    if {$numerator == 0.0} {
        Fail "impedance equals z0 exactly, so S11 has no finite value"
    }
    return [expr {20.0 * log10($numerator / $denominator)}]
}

# The source resistor is simulated noiseless, so the density is only the noise
# that the circuit adds, referred to the source; the source noise is set at t0.
proc measure::nf_db {inoise_density rsource {t0 290}} {
    variable boltzmann
    set inoise_density [Positive inoise_density $inoise_density]
    set rsource [Positive rsource $rsource]
    set t0 [Positive t0 $t0]
    set factor [expr {1.0 + $inoise_density * $inoise_density / (4.0 * $boltzmann * $t0 * $rsource)}]
    return [expr {10.0 * log10($factor)}]
}

# BALANCE

proc measure::phase_diff {p_re p_im n_re n_im} {
    variable pi
    set p_re [Number p_re $p_re]
    set p_im [Number p_im $p_im]
    set n_re [Number n_re $n_re]
    set n_im [Number n_im $n_im]
    if {[Magnitude $p_re $p_im] == 0.0 || [Magnitude $n_re $n_im] == 0.0} {
        Fail "a zero phasor has no phase"
    }
    set difference [expr {(atan2($p_im, $p_re) - atan2($n_im, $n_re)) * 180.0 / $pi}]
    set difference [expr {fmod($difference, 360.0)}]
    if {$difference < 0.0} {
        set difference [expr {$difference + 360.0}]
    }
    if {$difference >= 360.0} {
        set difference 0.0
    }
    return $difference
}

proc measure::imbalance_db {p_re p_im n_re n_im} {
    set p_re [Number p_re $p_re]
    set p_im [Number p_im $p_im]
    set n_re [Number n_re $n_re]
    set n_im [Number n_im $n_im]
    set p_magnitude [Magnitude $p_re $p_im]
    set n_magnitude [Magnitude $n_re $n_im]
    if {$p_magnitude == 0.0 || $n_magnitude == 0.0} {
        Fail "a zero phasor has no level"
    }
    return [expr {abs(20.0 * log10($p_magnitude / $n_magnitude))}]
}

# SELECTION

proc measure::worst {values {direction max}} {
    set values [NumberList values $values]
    if {$direction ni {max min}} {
        Fail "direction must be max or min, got \"$direction\""
    }
    set result [lindex $values 0]
    foreach value $values {
        if {($direction eq "max" && $value > $result) || ($direction eq "min" && $value < $result)} {
            set result $value
        }
    }
    return $result
}

# Index of the largest value, the first where several are equal.
proc measure::PeakIndex {values} {
    set peak 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $peak]} {
            set peak $index
        }
        incr index
    }
    return $peak
}

# The vertex is taken in linear frequency, so uneven point spacing is allowed.
proc measure::peak_frequency {freqs mags} {
    set freqs [NumberList freqs $freqs 3]
    set mags [NumberList mags $mags 3]
    if {[llength $freqs] != [llength $mags]} {
        Fail "freqs and mags differ in length ([llength $freqs] and [llength $mags])"
    }
    set previous [lindex $freqs 0]
    foreach freq [lrange $freqs 1 end] {
        if {$freq <= $previous} {
            Fail "freqs must increase"
        }
        set previous $freq
    }

    set peak [PeakIndex $mags]
    if {$peak == 0 || $peak == [llength $mags] - 1} {
        Fail "the peak lies on the edge of the sweep at [lindex $freqs $peak]"
    }

    lassign [lrange $freqs $peak-1 $peak+1] x0 x1 x2
    lassign [lrange $mags $peak-1 $peak+1] y0 y1 y2
    set denominator [expr {($x0 - $x1) * ($x0 - $x2) * ($x1 - $x2)}]
    set a [expr {($x2 * ($y1 - $y0) + $x1 * ($y0 - $y2) + $x0 * ($y2 - $y1)) / $denominator}]
    set b [expr {($x2 * $x2 * ($y0 - $y1) + $x1 * $x1 * ($y2 - $y0) + $x0 * $x0 * ($y1 - $y2)) / $denominator}]
    if {$a >= 0.0} {
        return $x1
    }
    return [expr {-$b / (2.0 * $a)}]
}

# Centre and height of a response's peak, from the parabola through the three points
# around the largest.
proc measure::peak {freqs mags} {
    set fc [peak_frequency $freqs $mags]
    set peak [PeakIndex $mags]
    lassign [lrange $freqs $peak-1 $peak+1] x0 x1 x2
    lassign [lrange $mags $peak-1 $peak+1] y0 y1 y2
    set top [expr {$y0 * ($fc - $x1) * ($fc - $x2) / (($x0 - $x1) * ($x0 - $x2)) \
        + $y1 * ($fc - $x0) * ($fc - $x2) / (($x1 - $x0) * ($x1 - $x2)) \
        + $y2 * ($fc - $x0) * ($fc - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
    return [dict create fc $fc peak $top]
}

# Centre, peak and loaded Q of one resonance. The half-power edges are interpolated
# linearly between the points that straddle them.
proc measure::resonance {freqs mags} {
    set result [peak $freqs $mags]
    set fc [dict get $result fc]
    set top [dict get $result peak]
    set peak [PeakIndex $mags]
    set half [expr {$top / sqrt(2.0)}]

    set edges {}
    foreach direction {-1 1} {
        set edge ""
        for {set i $peak} {$i + $direction >= 0 && $i + $direction < [llength $mags]} {incr i $direction} {
            set j [expr {$i + $direction}]
            set inner [lindex $mags $i]
            set outer [lindex $mags $j]
            if {$outer <= $half} {
                set fi [lindex $freqs $i]
                set fo [lindex $freqs $j]
                set edge [expr {$fi + ($fo - $fi) * ($inner - $half) / ($inner - $outer)}]
                break
            }
        }
        if {$edge eq ""} {
            Fail "the response does not fall to half power on the [expr {$direction < 0 ? "low" : "high"}] side within the sweep"
        }
        lappend edges $edge
    }
    lassign $edges low high
    return [dict create fc $fc peak $top q [expr {$fc / ($high - $low)}] low $low high $high]
}

proc measure::trim_pick {codes centres target} {
    set codes [NumberList codes $codes]
    set centres [NumberList centres $centres]
    set target [Number target $target]
    if {[llength $codes] != [llength $centres]} {
        Fail "codes and centres differ in length ([llength $codes] and [llength $centres])"
    }
    set best {}
    foreach code $codes centre $centres {
        set distance [expr {abs($centre - $target)}]
        if {$best eq ""} {
            set best [list $code $distance]
            continue
        }
        lassign $best best_code best_distance
        set tie [expr {abs($distance - $best_distance) <= 1e-12 * max(abs($target), 1.0)}]
        if {(!$tie && $distance < $best_distance) || ($tie && $code < $best_code)} {
            set best [list $code $distance]
        }
    }
    set code [lindex $best 0]
    if {$code == round($code)} {
        return [expr {int(round($code))}]
    }
    return $code
}

# WAKE-UP

# Windows are cut by sample index rather than by comparing times, so rounding
# in the time column never moves a sample across a window edge.
proc measure::window_gains {times vin vout fin fout period step t_first} {
    variable min_samples
    set times [NumberList times $times $min_samples]
    set vin [NumberList vin $vin $min_samples]
    set vout [NumberList vout $vout $min_samples]
    set fin [Positive fin $fin]
    set fout [Positive fout $fout]
    set period [Positive period $period]
    set step [Positive step $step]
    set t_first [Number t_first $t_first]
    set count [llength $times]
    if {[llength $vin] != $count || [llength $vout] != $count} {
        Fail "times, vin and vout differ in length"
    }
    set sample_step [UniformStep $times]
    set window_samples [expr {int(round($period / $sample_step))}]
    if {abs($window_samples * $sample_step - $period) > 1e-3 * $sample_step} {
        Fail "period $period is not a whole number of sample steps ($sample_step)"
    }
    set t_origin [lindex $times 0]

    set result {}
    for {set index 0} {1} {incr index} {
        set t_start [expr {$t_first + $index * $step}]
        set first [FirstIndex $t_origin $sample_step $t_start]
        if {$first < 0} {
            Fail "the first window starts at $t_start, before the record"
        }
        set last [expr {$first + $window_samples - 1}]
        if {$last >= $count} {
            break
        }
        set window_times [lrange $times $first $last]
        set in_amplitude [lindex [tone $window_times [lrange $vin $first $last] $fin] 0]
        set out_amplitude [lindex [tone $window_times [lrange $vout $first $last] $fout] 0]
        lappend result [list [expr {$t_start + $period}] [gain_db $out_amplitude $in_amplitude]]
    }
    if {[llength $result] == 0} {
        Fail "no window of $period fits after $t_first"
    }
    return $result
}

# The settling check covers the last four windows, which is one IF period at
# quarter-period steps.
proc measure::wake_time {windows final_db t_en {tolerance 1.0} {settle 0.2}} {
    set final_db [Number final_db $final_db]
    set t_en [Number t_en $t_en]
    set tolerance [Positive tolerance $tolerance]
    set settle [Positive settle $settle]
    if {[catch {llength $windows} count] || $count < 4} {
        Fail "at least 4 windows are needed"
    }
    set ends {}
    set gains {}
    foreach entry $windows {
        if {[catch {llength $entry} size] || $size != 2} {
            Fail "a window must be {t_end gain_db}, got \"$entry\""
        }
        lassign $entry t_end gain
        set t_end [Number t_end $t_end]
        if {[llength $ends] > 0 && $t_end <= [lindex $ends end]} {
            Fail "window ends must increase"
        }
        lappend ends $t_end
        lappend gains [Number gain_db $gain]
    }

    foreach gain [lrange $gains end-3 end] {
        if {abs($gain - $final_db) > $settle} {
            Fail "still settling: a last window reads $gain dB against $final_db dB"
        }
    }

    set first_settled {}
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $gains $index] - $final_db) > $tolerance} {
            break
        }
        set first_settled $index
    }
    if {$first_settled eq ""} {
        Fail "no window stays within $tolerance dB of $final_db dB"
    }
    set wake [expr {[lindex $ends $first_settled] - $t_en}]
    if {$wake <= 0.0} {
        Fail "the gain is already settled before enable, so the record shows no wake-up"
    }
    return $wake
}

# Time from an edge at t_edge until the gain of one-period windows, sliding in quarter
# periods from the edge, stays within tolerance of final_db, judged on the record up to
# t_stop. Used for each stretch between the mode edges of one transient, so the last
# windows before t_stop decide the settling test of wake_time.
proc measure::edge_settling {times vin vout fin fout period t_edge t_stop final_db {tolerance 1.0}} {
    set t_edge [Number t_edge $t_edge]
    set t_stop [Number t_stop $t_stop]
    if {$t_stop <= $t_edge} {
        Fail "stop $t_stop is not after the edge at $t_edge"
    }
    set times [NumberList times $times]
    if {[llength $vin] != [llength $times] || [llength $vout] != [llength $times]} {
        Fail "times, vin and vout differ in length"
    }
    set last -1
    foreach t $times {
        if {$t > $t_stop} { break }
        incr last
    }
    set windows [window_gains [lrange $times 0 $last] [lrange $vin 0 $last] [lrange $vout 0 $last] \
        $fin $fout $period [expr {$period / 4.0}] $t_edge]
    return [wake_time $windows $final_db $t_edge $tolerance]
}

# OPERATING MARGINS

# Smallest Vds minus Vdsat over every sample of every device, in the unit of the inputs.
# Each device is a pair of sample lists {vds vdsat}; magnitudes are used, so PMOS
# devices read the same way.
proc measure::saturation_margin {devices} {
    if {[catch {llength $devices} count] || $count == 0} {
        Fail "no devices to judge"
    }
    set worst {}
    foreach device $devices {
        if {[catch {llength $device} size] || $size != 2} {
            Fail "a device must be {vds_samples vdsat_samples}"
        }
        lassign $device vds vdsat
        set vds [NumberList vds $vds]
        set vdsat [NumberList vdsat $vdsat]
        if {[llength $vds] != [llength $vdsat]} {
            Fail "vds and vdsat differ in length ([llength $vds] and [llength $vdsat])"
        }
        foreach drain $vds saturation $vdsat {
            set margin [expr {abs($drain) - abs($saturation)}]
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
            }
        }
    }
    return $worst
}

proc measure::mean {values} {
    set values [NumberList values $values]
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Mean over count whole periods from t_start, cut by sample index. The span must be a
# whole number of sample steps, so that a partial period never biases the mean.
proc measure::periodic_mean {times values t_start period count} {
    variable min_samples
    set times [NumberList times $times $min_samples]
    set values [NumberList values $values $min_samples]
    set t_start [Number t_start $t_start]
    set period [Positive period $period]
    if {![string is integer -strict $count] || $count < 1} {
        Fail "count must be a whole number of periods, got \"$count\""
    }
    if {[llength $values] != [llength $times]} {
        Fail "times and values differ in length ([llength $times] and [llength $values])"
    }
    set step [UniformStep $times]
    set span [expr {$count * $period / $step}]
    if {abs($span - round($span)) > 1e-3} {
        Fail "$count periods of $period are not a whole number of sample steps ($step)"
    }
    set first [FirstIndex [lindex $times 0] $step $t_start]
    if {$first < 0} {
        Fail "the window starts at $t_start, before the record"
    }
    set last [expr {$first + int(round($span)) - 1}]
    if {$last >= [llength $times]} {
        Fail "the window of $count periods from $t_start runs past the record"
    }
    return [mean [lrange $values $first $last]]
}

# RING-DOWN

# Amplitude of the ring late after a kick over its amplitude early after it. A moving
# average over one period is taken off first, so a slow bias recovery does not count while
# rings at and above 1/period do.
proc measure::ring_ratio {times values t_kick early late span period} {
    variable min_samples
    set times [NumberList times $times $min_samples]
    set values [NumberList values $values $min_samples]
    foreach name {t_kick early late span period} {
        set $name [Number $name [set $name]]
    }
    if {$early < 0.0 || $late <= $early || $span <= 0.0 || $period <= 0.0} {
        Fail "need 0 <= early < late, and a positive span and period"
    }
    if {[llength $values] != [llength $times]} {
        Fail "times and values differ in length ([llength $times] and [llength $values])"
    }
    set step [UniformStep $times]
    set width [expr {max(1, int(round($period / $step)))}]
    set count [llength $values]
    set t_origin [lindex $times 0]
    if {$t_kick + $late + $span + $period > [lindex $times end]} {
        Fail "the record ends before the late window after $t_kick"
    }

    set sums [list 0.0]
    foreach value $values {
        lappend sums [expr {[lindex $sums end] + $value}]
    }
    set amplitudes {}
    foreach offset [list $early $late] {
        set first [FirstIndex $t_origin $step [expr {$t_kick + $offset}]]
        set last [expr {int(floor(($t_kick + $offset + $span - $t_origin) / $step + 1e-6))}]
        set peak 0.0
        for {set index $first} {$index <= $last} {incr index} {
            set low [expr {max(0, $index - $width / 2)}]
            set high [expr {min($count, $low + $width)}]
            set average [expr {([lindex $sums $high] - [lindex $sums $low]) / ($high - $low)}]
            set peak [expr {max($peak, abs([lindex $values $index] - $average))}]
        }
        lappend amplitudes $peak
    }
    lassign $amplitudes first_amplitude last_amplitude
    if {$first_amplitude == 0.0} {
        Fail "no ring after the kick at $t_kick"
    }
    return [expr {$last_amplitude / $first_amplitude}]
}

# Range and largest step of the centre frequencies of codes 0 upwards. Each code adds
# capacitance, so the centres must fall with the code.
proc measure::tuning {centres} {
    set centres [NumberList centres $centres 2]
    set step 0.0
    set previous [lindex $centres 0]
    set index 0
    foreach centre [lrange $centres 1 end] {
        incr index
        if {$centre >= $previous} {
            Fail "code $index does not lower the centre ($centre against $previous)"
        }
        set step [expr {max($step, $previous - $centre)}]
        set previous $centre
    }
    return [list [expr {[lindex $centres 0] - [lindex $centres end]}] $step]
}

# MODEL FITTING

proc measure::Pairs {xs ys} {
    set xs [NumberList xs $xs 2]
    set ys [NumberList ys $ys 2]
    if {[llength $xs] != [llength $ys]} {
        Fail "the two lists differ in length ([llength $xs] and [llength $ys])"
    }
    return [list $xs $ys]
}

# Linear interpolation in an increasing abscissa; a point outside it fails.
proc measure::interpolate {xs ys x} {
    lassign [Pairs $xs $ys] xs ys
    set x [Number x $x]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        Fail "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        set x0 [lindex $xs $i-1]
        if {$x1 <= $x0} {
            Fail "the abscissa must increase"
        }
        if {$x <= $x1} {
            set y0 [lindex $ys $i-1]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# First time that the values pass the level, in either direction, interpolated.
proc measure::crossing {times values level} {
    lassign [Pairs $times $values] times values
    set level [Number level $level]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set v0 [expr {[lindex $values $i-1] - $level}]
        set v1 [expr {[lindex $values $i] - $level}]
        if {$v0 == 0.0} {
            return [lindex $times $i-1]
        }
        if {$v0 * $v1 < 0.0 || $v1 == 0.0} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
    }
    Fail "the values never reach $level"
}

# Time of the first sample from which the values stay within tolerance of the last one.
# A record whose settled stretch is shorter than hold ends too early to tell, and fails.
proc measure::settling_time {times values tolerance {hold 0.3e-6}} {
    lassign [Pairs $times $values] times values
    set tolerance [Positive tolerance $tolerance]
    set final [lindex $values end]
    set first [expr {[llength $values] - 1}]
    for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $tolerance} {
            break
        }
        set first $i
    }
    set settled [lindex $times $first]
    if {[lindex $times end] - $settled < $hold} {
        Fail "settled only [expr {[lindex $times end] - $settled}] s before the end, $hold s are needed"
    }
    return $settled
}

# Span of one unbroken run of levels over which slack stays at or above zero, with each
# edge interpolated between the last level inside and the first outside. An edge that the
# sweep does not reach is returned as {} and the window as far as it was swept is kept.
# Returns {low high}; slack that is negative everywhere, or dips below zero inside the run,
# fails.
proc measure::slack_span {levels slacks} {
    lassign [Pairs $levels $slacks] levels slacks
    for {set i 1} {$i < [llength $levels]} {incr i} {
        if {[lindex $levels $i] <= [lindex $levels $i-1]} {
            Fail "the levels must increase"
        }
    }
    set inside {}
    set index 0
    foreach slack $slacks {
        if {$slack >= 0.0} { lappend inside $index }
        incr index
    }
    if {[llength $inside] == 0} {
        Fail "the slack is negative at every level"
    }
    set first [lindex $inside 0]
    set last [lindex $inside end]
    if {$last - $first + 1 != [llength $inside]} {
        Fail "the levels inside the window are not one unbroken run"
    }
    set edges {}
    foreach {inner outer} [list $first [expr {$first - 1}] $last [expr {$last + 1}]] {
        if {$outer < 0 || $outer >= [llength $levels]} {
            lappend edges {}
            continue
        }
        set x0 [lindex $levels $inner]
        set x1 [lindex $levels $outer]
        set s0 [lindex $slacks $inner]
        set s1 [lindex $slacks $outer]
        lappend edges [expr {$x0 + ($x1 - $x0) * $s0 / ($s0 - $s1)}]
    }
    return $edges
}
