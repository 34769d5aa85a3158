package require tcltest 2
namespace import -force ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $test_dir] tcl measure.tcl]
set cases [file join $test_dir cases]

# HELPERS

proc near {expected actual tolerance} {
    expr {abs($expected - $actual) <= $tolerance}
}

proc sampled {count step t0 body} {
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$t0 + $k * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

set pi [expr {acos(-1.0)}]
set if_period [expr {1.0 / 4.092e6}]

proc envelope {tau final t_en t_stop} {
    global if_period
    set windows {}
    for {set k 0} {1} {incr k} {
        set t_end [expr {$if_period + $k * $if_period / 4.0}]
        if {$t_end > $t_stop} {
            break
        }
        set elapsed [expr {$t_end - $t_en}]
        if {$elapsed <= 0.0} {
            set gain [expr {$final - 60.0}]
        } else {
            set gain [expr {$final + 20.0 * log10(1.0 - exp(-$elapsed / $tau))}]
        }
        lappend windows [list $t_end $gain]
    }
    return $windows
}

# READ_WRDATA

test read_wrdata-1 {transient file gives its named columns} -body {
    set data [measure::read_wrdata [file join $cases rc_tran.txt]]
    list [dict keys $data] [llength [dict get $data time]] \
        [expr {[lindex [dict get $data time] 1] == 1e-8}] [expr {[lindex [dict get $data v(in)] 1] == 3.1389179586e-02}]
} -result {{time v(in) v(out)} 201 1 1}

test read_wrdata-2 {complex vector splits into real and imag columns} -body {
    set data [measure::read_wrdata [file join $cases rc_ac.txt]]
    list [dict keys $data] [lindex [dict get $data real(v(out))] 1] [lindex [dict get $data imag(v(out))] 1]
} -match glob -result {{frequency real(v(out)) imag(v(out)) real(v(in)) imag(v(in))} 0.4999* -0.5*}

test read_wrdata-3 {garbled field fails} -body {
    measure::read_wrdata [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*holds "6.26435O1232e-02"}

test read_wrdata-4 {ragged row fails} -body {
    measure::read_wrdata [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*has 2 fields, expected 3}

test read_wrdata-5 {header without rows fails} -body {
    measure::read_wrdata [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*has no rows}

test read_wrdata-6 {missing file fails} -body {
    measure::read_wrdata [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {cannot read*}

test read_wrdata-7 {empty file fails} -setup {
    set path [makeFile {} empty_wrdata.txt]
} -body {
    measure::read_wrdata $path
} -cleanup {
    removeFile empty_wrdata.txt
} -returnCodes error -match glob -result {*is empty}

test read_wrdata-8 {file without vector names fails} -setup {
    set path [makeFile " 0.0 1.0\n 1.0 2.0\n" bare_wrdata.txt]
} -body {
    measure::read_wrdata $path
} -cleanup {
    removeFile bare_wrdata.txt
} -returnCodes error -match glob -result {*no vector names*}

# TONE

test tone-1 {known amplitude and positive phase} -body {
    lassign [sampled 128 [expr {1.0 / 192}] 0.1 {expr {0.7 * cos(2 * acos(-1) * 3 * $t + 40 * acos(-1) / 180)}}] times values
    lassign [measure::tone $times $values 3] amplitude phase
    list [near 0.7 $amplitude 1e-9] [near 40.0 $phase 1e-6]
} -result {1 1}

test tone-2 {negative phase keeps its sign} -body {
    lassign [sampled 128 [expr {1.0 / 192}] 0.0 {expr {0.25 * cos(2 * acos(-1) * 3 * $t - 120 * acos(-1) / 180)}}] times values
    lassign [measure::tone $times $values 3] amplitude phase
    list [near 0.25 $amplitude 1e-9] [near -120.0 $phase 1e-6]
} -result {1 1}

test tone-3 {picks its own frequency out of two tones} -body {
    lassign [sampled 256 [expr {1.0 / 64}] 0.0 {expr {0.3 * cos(2 * acos(-1) * 2 * $t) + 0.6 * sin(2 * acos(-1) * 4 * $t)}}] times values
    set low [measure::tone $times $values 2]
    set high [measure::tone $times $values 4]
    list [near 0.3 [lindex $low 0] 1e-9] [near 0.6 [lindex $high 0] 1e-9] [near -90.0 [lindex $high 1] 1e-6]
} -result {1 1 1}

test tone-4 {phase of minus cosine reads 180, not -180} -body {
    lassign [sampled 64 [expr {1.0 / 32}] 0.0 {expr {-cos(2 * acos(-1) * $t)}}] times values
    lindex [measure::tone $times $values 1] 1
} -result 180.0

test tone-5 {real ngspice sine reads 0.5 at -90 degrees} -body {
    set data [measure::read_wrdata [file join $cases rc_tran.txt]]
    lassign [measure::tone [lrange [dict get $data time] 0 199] [lrange [dict get $data v(in)] 0 199] 1e6] amplitude phase
    list [near 0.5 $amplitude 1e-3] [near -90.0 $phase 0.1]
} -result {1 1}

test tone-6 {wrong frequency fails} -body {
    lassign [sampled 128 [expr {1.0 / 64}] 0.0 {expr {cos(2 * acos(-1) * $t)}}] times values
    measure::tone $times $values 1.3
} -returnCodes error -match glob -result {*not a whole number}

test tone-7 {closing sample on the window end fails} -body {
    lassign [sampled 129 [expr {1.0 / 64}] 0.0 {expr {cos(2 * acos(-1) * $t)}}] times values
    measure::tone $times $values 1
} -returnCodes error -match glob -result {*not a whole number}

test tone-8 {uneven samples fail} -body {
    lassign [sampled 64 [expr {1.0 / 32}] 0.0 {expr {cos(2 * acos(-1) * $t)}}] times values
    lset times 10 [expr {[lindex $times 10] + 0.005}]
    measure::tone $times $values 1
} -returnCodes error -match glob -result {*not uniformly spaced*}

test tone-9 {too few samples fail} -body {
    measure::tone {0 1 2 3} {1 0 -1 0} 0.25
} -returnCodes error -match glob -result {*at least 8*}

test tone-10 {garbled value fails} -body {
    lassign [sampled 64 [expr {1.0 / 32}] 0.0 {expr {cos(2 * acos(-1) * $t)}}] times values
    lset values 3 x1.0
    measure::tone $times $values 1
} -returnCodes error -match glob -result {*not a number*}

test tone-11 {lists of unequal length fail} -body {
    lassign [sampled 64 [expr {1.0 / 32}] 0.0 {expr {cos(2 * acos(-1) * $t)}}] times values
    measure::tone $times [lrange $values 0 end-1] 1
} -returnCodes error -match glob -result {*differ in length*}

# WINDOW

test window-1 {start is inside, stop is outside} -body {
    lassign [sampled 20 1.0 0.0 {expr {$t * 10}}] times values
    lassign [measure::window $times $values 5 15] window_times window_values
    list [llength $window_times] [lindex $window_times 0] [lindex $window_times end] [lindex $window_values 0]
} -result {10 5.0 14.0 50.0}

test window-2 {fewer than 8 samples fail} -body {
    lassign [sampled 20 1.0 0.0 {expr {$t}}] times values
    measure::window $times $values 5 12
} -returnCodes error -match glob -result {*holds 7 samples*}

test window-3 {reversed limits fail} -body {
    lassign [sampled 20 1.0 0.0 {expr {$t}}] times values
    measure::window $times $values 15 5
} -returnCodes error -match glob -result {*not after*}

test window-4 {garbled time fails} -body {
    measure::window {0 1 2 three 4 5 6 7 8 9} {0 1 2 3 4 5 6 7 8 9} 0 10
} -returnCodes error -match glob -result {*not a number*}

# GAIN_DB

test gain_db-1 {ten times reads 20 dB} -body {
    measure::gain_db 10 1
} -result 20.0

test gain_db-2 {swapped arguments read -20 dB} -body {
    measure::gain_db 0.5 5
} -result -20.0

test gain_db-3 {zero input fails} -body {
    measure::gain_db 1 0
} -returnCodes error -match glob -result {*must be positive*}

test gain_db-4 {negative output fails} -body {
    measure::gain_db -1 1
} -returnCodes error -match glob -result {*must be positive*}

test gain_db-5 {garbled argument fails} -body {
    measure::gain_db {} 1
} -returnCodes error -match glob -result {*not a number*}

# ZIN

test zin-1 {inductive load is recovered} -body {
    # v = Z / (Z + R) for Z = 40 + j25 and R = 50
    set denominator [expr {90.0 * 90.0 + 25.0 * 25.0}]
    set v_re [expr {(40.0 * 90.0 + 25.0 * 25.0) / $denominator}]
    set v_im [expr {(25.0 * 90.0 - 40.0 * 25.0) / $denominator}]
    lassign [measure::zin $v_re $v_im 1.0 50.0] re im
    list [near 40.0 $re 1e-9] [near 25.0 $im 1e-9]
} -result {1 1}

test zin-2 {capacitive load from the RC case file} -body {
    set data [measure::read_wrdata [file join $cases rc_ac.txt]]
    lassign [measure::zin [lindex [dict get $data real(v(out))] 1] [lindex [dict get $data imag(v(out))] 1] 1.0 1000.0] re im
    list [near 0.0 $re 1e-3] [near -1000.0 $im 1e-3]
} -result {1 1}

test zin-3 {source amplitude scales out} -body {
    lassign [measure::zin 1.0 0.0 2.0 50.0] re im
    list $re $im
} -result {50.0 0.0}

test zin-4 {open input fails} -body {
    measure::zin 1.0 0.0 1.0 50.0
} -returnCodes error -match glob -result {*open input*}

test zin-5 {zero source resistance fails} -body {
    measure::zin 0.5 0.0 1.0 0
} -returnCodes error -match glob -result {*must be positive*}

# S11_DB

test s11_db-1 {30 + j30 ohm reads -7.5 dB} -body {
    near -7.5 [measure::s11_db 30 30] 0.05
} -result 1

test s11_db-2 {80 + j30 ohm reads -9.95 dB} -body {
    near -9.95 [measure::s11_db 80 30] 0.05
} -result 1

test s11_db-3 {other reference impedance} -body {
    near [expr {20 * log10(1.0 / 3.0)}] [measure::s11_db 200 0 100] 1e-9
} -result 1

test s11_db-4 {perfect match has no finite value} -body {
    measure::s11_db 50 0
} -returnCodes error -match glob -result {*no finite value}

test s11_db-5 {garbled impedance fails} -body {
    measure::s11_db 50ohm 0
} -returnCodes error -match glob -result {*not a number*}

# WORST

test worst-1 {largest value in either order} -body {
    list [measure::worst {1 5 3}] [measure::worst {5 1 3}] [measure::worst {3 1 5}]
} -result {5.0 5.0 5.0}

test worst-2 {smallest value in either order} -body {
    list [measure::worst {1 5 3} min] [measure::worst {5 3 1} min] [measure::worst {5 1 3} min]
} -result {1.0 1.0 1.0}

test worst-3 {negative values} -body {
    list [measure::worst {-7 -3}] [measure::worst {-3 -7}] [measure::worst {-7 -3} min] [measure::worst {-3 -7} min]
} -result {-3.0 -3.0 -7.0 -7.0}

test worst-4 {empty list fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*at least 1*}

test worst-5 {garbled value fails} -body {
    measure::worst {1 2 abc}
} -returnCodes error -match glob -result {*not a number*}

test worst-6 {unknown direction fails} -body {
    measure::worst {1 2} largest
} -returnCodes error -match glob -result {*max or min*}

# NF_DB

test nf_db-1 {added noise equal to the source noise reads 3.01 dB} -body {
    set density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    near 3.0103 [measure::nf_db $density 50] 1e-4
} -result 1

test nf_db-2 {density and resistance are not swapped} -body {
    set density [expr {sqrt(9.0 * 4.0 * 1.380649e-23 * 290.0 * 200.0)}]
    near 10.0 [measure::nf_db $density 200] 1e-9
} -result 1

test nf_db-3 {reference temperature enters the factor} -body {
    set density [expr {sqrt(3.0 * 4.0 * 1.380649e-23 * 300.0 * 50.0)}]
    near [expr {10.0 * log10(4.0)}] [measure::nf_db $density 50 300] 1e-9
} -result 1

test nf_db-4 {a quiet circuit reads near 0 dB, not minus infinity} -body {
    set density [expr {sqrt(0.01 * 4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    near [expr {10.0 * log10(1.01)}] [measure::nf_db $density 50] 1e-9
} -result 1

test nf_db-6 {garbled density fails} -body {
    measure::nf_db 1e-9x 50
} -returnCodes error -match glob -result {*not a number*}

test nf_db-5 {zero density fails} -body {
    measure::nf_db 0 50
} -returnCodes error -match glob -result {*must be positive*}

# PHASE_DIFF AND IMBALANCE_DB

proc phasor {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

test phase_diff-1 {p leads n by 180.5 degrees} -body {
    near 180.5 [measure::phase_diff {*}[phasor 1 100] {*}[phasor 1 -80.5]] 1e-9
} -result 1

test phase_diff-2 {swapped outputs read 179.5 degrees} -body {
    near 179.5 [measure::phase_diff {*}[phasor 1 -80.5] {*}[phasor 1 100]] 1e-9
} -result 1

test phase_diff-3 {small lag wraps to the top of the range} -body {
    near 350.0 [measure::phase_diff {*}[phasor 2 10] {*}[phasor 1 20]] 1e-9
} -result 1

test phase_diff-4 {zero phasor fails} -body {
    measure::phase_diff 0 0 1 0
} -returnCodes error -match glob -result {*zero phasor*}

test imbalance_db-1 {twice the level reads 6.02 dB in either order} -body {
    list [near 6.0206 [measure::imbalance_db {*}[phasor 2 0] {*}[phasor 1 180]] 1e-4] \
        [near 6.0206 [measure::imbalance_db {*}[phasor 1 180] {*}[phasor 2 0]] 1e-4]
} -result {1 1}

test imbalance_db-2 {equal levels read 0 dB} -body {
    measure::imbalance_db 0.6 0.8 -1 0
} -result 0.0

test imbalance_db-3 {garbled input fails} -body {
    measure::imbalance_db 1 0 one 0
} -returnCodes error -match glob -result {*not a number*}

# RESONANCE

proc lorentzian {peak fc q first last step} {
    set freqs {}
    set mags {}
    for {set f $first} {$f <= $last + 1.0} {set f [expr {$f + $step}]} {
        lappend freqs $f
        lappend mags [expr {$peak / sqrt(1.0 + (2.0 * $q * ($f - $fc) / $fc) ** 2)}]
    }
    return [list $freqs $mags]
}

test resonance-1 {centre, peak and Q of a tank response} -body {
    lassign [lorentzian 10.0 1.6e9 8.0 1.0e9 2.2e9 4e6] freqs mags
    set r [measure::resonance $freqs $mags]
    list [near 1.6e9 [dict get $r fc] 0.2e6] [near 10.0 [dict get $r peak] 0.01] \
        [near 8.0 [dict get $r q] 0.04]
} -result {1 1 1}

test resonance-2 {a broader tank reads its own Q} -body {
    lassign [lorentzian 3.0 1.45e9 4.0 1.0e9 2.2e9 4e6] freqs mags
    set r [measure::resonance $freqs $mags]
    list [near 1.45e9 [dict get $r fc] 0.2e6] [near 4.0 [dict get $r q] 0.02] \
        [near [expr {1.45e9 * (1 - 1 / 8.0)}] [dict get $r low] 1e6] \
        [near [expr {1.45e9 * (1 + 1 / 8.0)}] [dict get $r high] 1e6]
} -result {1 1 1 1}

test resonance-3 {no half-power edge below the peak fails} -body {
    lassign [lorentzian 10.0 1.6e9 8.0 1.55e9 2.2e9 4e6] freqs mags
    measure::resonance $freqs $mags
} -returnCodes error -match glob -result {*low side*}

test resonance-4 {no half-power edge above the peak fails} -body {
    lassign [lorentzian 10.0 1.6e9 8.0 1.0e9 1.65e9 4e6] freqs mags
    measure::resonance $freqs $mags
} -returnCodes error -match glob -result {*high side*}

test peak-1 {centre and height of a broad peak with no half-power edge in the sweep} -body {
    lassign [lorentzian 8.65 2.03e9 2.0 1.0e9 2.2e9 4e6] freqs mags
    set r [measure::peak $freqs $mags]
    list [near 2.03e9 [dict get $r fc] 0.2e6] [near 8.65 [dict get $r peak] 0.01] [dict exists $r q]
} -result {1 1 0}

test peak-2 {a peak on the edge of the sweep fails} -body {
    lassign [lorentzian 8.65 2.3e9 2.0 1.0e9 2.2e9 4e6] freqs mags
    measure::peak $freqs $mags
} -returnCodes error -match glob -result {*edge of the sweep*}

test resonance-5 {a garbled magnitude fails} -body {
    measure::resonance {1 2 3 4 5} {1 2 x 2 1}
} -returnCodes error -match glob -result {*not a number*}

# PEAK_FREQUENCY

test peak_frequency-1 {parabola vertex between points} -body {
    set freqs {1560e6 1570e6 1580e6 1590e6}
    set mags {}
    foreach f $freqs {
        lappend mags [expr {10.0 - (($f - 1575.3e6) / 1e6) ** 2}]
    }
    near 1575.3e6 [measure::peak_frequency $freqs $mags] 1.0
} -result 1

test peak_frequency-2 {vertex on the other side} -body {
    set freqs {1560e6 1570e6 1580e6 1590e6}
    set mags {}
    foreach f $freqs {
        lappend mags [expr {10.0 - (($f - 1574.7e6) / 1e6) ** 2}]
    }
    near 1574.7e6 [measure::peak_frequency $freqs $mags] 1.0
} -result 1

test peak_frequency-3 {uneven spacing is fitted in linear frequency} -body {
    set freqs {1.0 2.0 2.5 4.0}
    set mags {}
    foreach f $freqs {
        lappend mags [expr {0.0 - ($f - 2.2) ** 2}]
    }
    near 2.2 [measure::peak_frequency $freqs $mags] 1e-9
} -result 1

test peak_frequency-4 {peak on the first point fails} -body {
    measure::peak_frequency {1 2 3 4} {9 5 3 1}
} -returnCodes error -match glob -result {*edge of the sweep*}

test peak_frequency-5 {peak on the last point fails} -body {
    measure::peak_frequency {1 2 3 4} {1 3 5 9}
} -returnCodes error -match glob -result {*edge of the sweep*}

test peak_frequency-6 {mismatched lists fail} -body {
    measure::peak_frequency {1 2 3 4} {1 3 2}
} -returnCodes error -match glob -result {*differ in length*}

# TRIM_PICK

test trim_pick-1 {nearest centre wins} -body {
    measure::trim_pick {0 1 2 3} {1600e6 1590e6 1580e6 1570e6} 1577e6
} -result 2

test trim_pick-2 {nearest centre wins in reversed order} -body {
    measure::trim_pick {3 2 1 0} {1570e6 1580e6 1590e6 1600e6} 1577e6
} -result 2

test trim_pick-3 {tie goes to the lower code in either order} -body {
    list [measure::trim_pick {1 2} {1590e6 1580e6} 1585e6] [measure::trim_pick {2 1} {1580e6 1590e6} 1585e6]
} -result {1 1}

test trim_pick-4 {mismatched lists fail} -body {
    measure::trim_pick {0 1 2} {1600e6 1590e6} 1577e6
} -returnCodes error -match glob -result {*differ in length*}

test trim_pick-5 {empty lists fail} -body {
    measure::trim_pick {} {} 1577e6
} -returnCodes error -match glob -result {*at least 1*}

# WINDOW_GAINS

proc stepped_record {} {
    # vout jumps from 1x to 10x the input level at t = 2, with vin at 7 Hz and vout at 1 Hz
    sampled 256 [expr {1.0 / 64}] 0.0 {expr {$t}}
}

test window_gains-1 {gain steps from 0 to 20 dB} -body {
    set times [lindex [stepped_record] 0]
    set vin {}
    set vout {}
    foreach t $times {
        lappend vin [expr {0.01 * cos(2 * acos(-1) * 7 * $t)}]
        lappend vout [expr {($t < 2.0 ? 0.01 : 0.1) * cos(2 * acos(-1) * $t + 0.3)}]
    }
    set windows [measure::window_gains $times $vin $vout 7 1 1.0 0.25 0.0]
    set first [lindex $windows 0]
    set last [lindex $windows end]
    list [llength $windows] [lindex $first 0] [near 0.0 [lindex $first 1] 1e-9] \
        [lindex $last 0] [near 20.0 [lindex $last 1] 1e-9]
} -result {13 1.0 1 4.0 1}

test window_gains-2 {output at half the input reads -6.02 dB} -body {
    set times [lindex [stepped_record] 0]
    set vin {}
    set vout {}
    foreach t $times {
        lappend vin [expr {0.02 * sin(2 * acos(-1) * 7 * $t)}]
        lappend vout [expr {0.01 * cos(2 * acos(-1) * $t)}]
    }
    set windows [measure::window_gains $times $vin $vout 7 1 1.0 0.5 0.5]
    list [llength $windows] [lindex $windows 0 0] [near -6.0206 [lindex $windows 0 1] 1e-4]
} -result {6 1.5 1}

test window_gains-3 {period that is no whole number of steps fails} -body {
    set times [lindex [stepped_record] 0]
    measure::window_gains $times $times $times 7 1 1.001 0.25 0.0
} -returnCodes error -match glob -result {*not a whole number of sample steps*}

test window_gains-4 {window longer than the record fails} -body {
    set times [lindex [stepped_record] 0]
    set vin {}
    foreach t $times {
        lappend vin [expr {cos(2 * acos(-1) * $t)}]
    }
    measure::window_gains $times $vin $vin 1 1 5.0 0.25 0.0
} -returnCodes error -match glob -result {*no window*}

test window_gains-5 {uneven samples fail} -body {
    set times [lindex [stepped_record] 0]
    lset times 100 [expr {[lindex $times 100] + 0.004}]
    measure::window_gains $times $times $times 7 1 1.0 0.25 0.0
} -returnCodes error -match glob -result {*not uniformly spaced*}

# WAKE_TIME

test wake_time-1 {1 us time constant reads 2.2 us} -body {
    set wake [measure::wake_time [envelope 1e-6 21.0 50e-9 6e-6] 21.0 50e-9]
    near 2.2 [expr {$wake * 1e6}] 0.1
} -result 1

test wake_time-2 {0.3 us time constant reads 0.67 us} -body {
    set wake [measure::wake_time [envelope 0.3e-6 14.0 50e-9 3e-6] 14.0 50e-9]
    near 0.67 [expr {$wake * 1e6}] 0.05
} -result 1

test wake_time-3 {envelope still moving at the end fails} -body {
    measure::wake_time [envelope 2e-6 21.0 50e-9 5e-6] 21.0 50e-9
} -returnCodes error -match glob -result {*still settling*}

test wake_time-4 {late dip out of tolerance moves the answer} -body {
    set windows [envelope 0.3e-6 14.0 50e-9 3e-6]
    lset windows 20 1 12.5
    set wake [measure::wake_time $windows 14.0 50e-9]
    near [expr {[lindex $windows 21 0] - 50e-9}] $wake 1e-15
} -result 1

test wake_time-5 {tighter tolerance gives a later time} -body {
    set windows [envelope 0.3e-6 14.0 50e-9 3e-6]
    expr {[measure::wake_time $windows 14.0 50e-9 0.5] > [measure::wake_time $windows 14.0 50e-9 1.0]}
} -result 1

test wake_time-6 {fewer than 4 windows fail} -body {
    measure::wake_time {{1e-6 14.0} {1.1e-6 14.0} {1.2e-6 14.0}} 14.0 0
} -returnCodes error -match glob -result {*at least 4*}

test wake_time-7 {garbled window fails} -body {
    measure::wake_time {{1e-6 14.0} {1.1e-6 x} {1.2e-6 14.0} {1.3e-6 14.0}} 14.0 0
} -returnCodes error -match glob -result {*not a number*}

test wake_time-8 {settled before enable fails} -body {
    measure::wake_time {{1e-6 14.0} {1.1e-6 14.0} {1.2e-6 14.0} {1.3e-6 14.0}} 14.0 2e-6
} -returnCodes error -match glob -result {*no wake-up*}

# EDGE_SETTLING

# Gain of 20 dB before t = 4 and 6.02 dB after, at vin 7 Hz and vout 1 Hz, with the output
# moving to its new level with a 0.3 time constant.
proc mode_record {} {
    lassign [sampled 512 [expr {1.0 / 64}] 0.0 {expr {$t}}] times
    set vin {}
    set vout {}
    foreach t $times {
        set level [expr {$t < 4.0 ? 10.0 : 2.0 + 8.0 * exp(-($t - 4.0) / 0.3)}]
        lappend vin [expr {0.01 * cos(2 * acos(-1) * 7 * $t)}]
        lappend vout [expr {0.01 * $level * cos(2 * acos(-1) * $t + 0.3)}]
    }
    return [list $times $vin $vout]
}

test edge_settling-1 {the second stretch settles to 6 dB three steps and one window after its edge} -body {
    lassign [mode_record] times vin vout
    # A window's level is about the mean of the envelope over it: 2.44 (7.7 dB) for the
    # window from 4.5 and 2.20 (6.8 dB) for the one from 4.75, which ends at 5.75.
    set settled [measure::edge_settling $times $vin $vout 7 1 1.0 4.0 7.99 [expr {20 * log10(2.0)}]]
    near 1.75 $settled 1e-9
} -result 1

test edge_settling-2 {the first stretch alone is settled from its first window} -body {
    lassign [mode_record] times vin vout
    near 1.0 [measure::edge_settling $times $vin $vout 7 1 1.0 0.0 4.0 20.0] 1e-9
} -result 1

test edge_settling-3 {a stretch judged against the other stretch's gain fails} -body {
    lassign [mode_record] times vin vout
    measure::edge_settling $times $vin $vout 7 1 1.0 4.0 7.99 20.0
} -returnCodes error -match glob -result {*still settling*}

test edge_settling-4 {a stop before the edge fails} -body {
    lassign [mode_record] times vin vout
    measure::edge_settling $times $vin $vout 7 1 1.0 4.0 3.0 20.0
} -returnCodes error -match glob -result {*not after the edge*}

test edge_settling-5 {a stretch too short for four windows fails} -body {
    lassign [mode_record] times vin vout
    measure::edge_settling $times $vin $vout 7 1 1.0 4.0 5.5 6.02
} -returnCodes error -match glob -result {*at least 4*}

# SATURATION_MARGIN

test saturation_margin-1 {smallest margin over devices and samples, in either order} -body {
    set a {{0.30 0.25 0.40} {0.10 0.10 0.10}}
    set b {{0.50 0.50} {0.12 0.45}}
    list [near 0.05 [measure::saturation_margin [list $a $b]] 1e-12] [near 0.05 [measure::saturation_margin [list $b $a]] 1e-12]
} -result {1 1}

test saturation_margin-2 {PMOS magnitudes read like NMOS ones} -body {
    near 0.2 [measure::saturation_margin {{{-0.40 -0.30} {-0.10 -0.10}}}] 1e-12
} -result 1

test saturation_margin-3 {a device in triode reads negative} -body {
    near -0.07 [measure::saturation_margin {{{0.05} {0.12}}}] 1e-12
} -result 1

test saturation_margin-4 {unequal lengths fail} -body {
    measure::saturation_margin {{{0.3 0.2} {0.1}}}
} -returnCodes error -match glob -result {*differ in length*}

test saturation_margin-5 {no devices fail} -body {
    measure::saturation_margin {}
} -returnCodes error -result {no devices to judge}

test saturation_margin-6 {garbled sample fails} -body {
    measure::saturation_margin {{{0.3 x} {0.1 0.1}}}
} -returnCodes error -match glob -result {*not a number*}

# PERIODIC_MEAN

test periodic_mean-1 {whole periods of a sine on an offset give the offset} -body {
    lassign [sampled 400 [expr {1.0 / 40}] 0.0 {expr {2e-6 + 1e-3 * sin(2 * acos(-1) * $t) + ($t >= 8.0 ? 1.0 : 0.0)}}] times values
    near 2e-6 [measure::periodic_mean $times $values 1.0 1.0 6] 1e-12
} -result 1

test periodic_mean-2 {a window that reaches a step reads it} -body {
    lassign [sampled 400 [expr {1.0 / 40}] 0.0 {expr {$t >= 4.0 ? 1.0 : 0.0}}] times values
    measure::periodic_mean $times $values 2.0 1.0 4
} -result 0.5

test periodic_mean-3 {periods that are no whole number of samples fail} -body {
    lassign [sampled 400 [expr {1.0 / 40}] 0.0 {expr {1.0}}] times values
    measure::periodic_mean $times $values 0.0 1.01 3
} -returnCodes error -match glob -result {*not a whole number of sample steps*}

test periodic_mean-4 {a window past the record fails} -body {
    lassign [sampled 400 [expr {1.0 / 40}] 0.0 {expr {1.0}}] times values
    measure::periodic_mean $times $values 8.0 1.0 3
} -returnCodes error -match glob -result {*runs past the record*}

test periodic_mean-5 {a count that is no whole number fails} -body {
    lassign [sampled 400 [expr {1.0 / 40}] 0.0 {expr {1.0}}] times values
    measure::periodic_mean $times $values 0.0 1.0 2.5
} -returnCodes error -match glob -result {count must be*}

# RING_RATIO

proc ring {tau drift} {
    # a 1 GHz ring from a kick at 1 ns, on a slow drift
    sampled 8000 1e-12 0.0 [format {expr {
        ($t < 1e-9 ? 0.0 : 1e-3 * exp(-($t - 1e-9) / %s) * sin(2 * acos(-1) * 1e9 * ($t - 1e-9)))
        + %s * $t / 8e-9}} $tau $drift]
}

test ring_ratio-1 {a ring with a 2 ns time constant keeps exp(-1.5) over 3 ns} -body {
    lassign [ring 2e-9 0.0] times values
    near [expr {exp(-1.5)}] [measure::ring_ratio $times $values 1e-9 0.6e-9 3.6e-9 1e-9 1e-9] 0.02
} -result 1

test ring_ratio-2 {a slow drift under the ring is taken off} -body {
    lassign [ring 2e-9 0.05] times values
    near [expr {exp(-1.5)}] [measure::ring_ratio $times $values 1e-9 0.6e-9 3.6e-9 1e-9 1e-9] 0.01
} -result 1

test ring_ratio-3 {a growing ring reads above one} -body {
    lassign [ring -4e-9 0.0] times values
    expr {[measure::ring_ratio $times $values 1e-9 0.6e-9 3.6e-9 1e-9 1e-9] > 1.9}
} -result 1

test ring_ratio-4 {a late window past the record fails} -body {
    lassign [ring 2e-9 0.0] times values
    measure::ring_ratio $times $values 5e-9 0.6e-9 3.6e-9 1e-9 1e-9
} -returnCodes error -match glob -result {*record ends*}

test ring_ratio-5 {no ring at all fails} -body {
    lassign [sampled 8000 1e-12 0.0 {expr {0.5}}] times values
    measure::ring_ratio $times $values 1e-9 0.3e-9 3.3e-9 1e-9 1e-9
} -returnCodes error -match glob -result {no ring*}

# TUNING

test tuning-1 {range and largest step, wherever the step lies} -body {
    list [measure::tuning {1700e6 1680e6 1665e6 1652e6}] [measure::tuning {1700e6 1687e6 1672e6 1652e6}]
} -result {{48000000.0 20000000.0} {48000000.0 20000000.0}}

test tuning-2 {a code that raises the centre fails} -body {
    measure::tuning {1700e6 1690e6 1695e6}
} -returnCodes error -match glob -result {code 2 does not lower*}

test tuning-3 {one centre alone fails} -body {
    measure::tuning {1700e6}
} -returnCodes error -match glob -result {*at least 2*}


# MODEL FITTING

test interpolate-1 {a point between samples lies on the line} -body {
    near 25.0 [measure::interpolate {1 2 4} {10 20 40} 2.5] 1e-12
} -result 1

test interpolate-2 {a falling response reads its own slope} -body {
    near 15.0 [measure::interpolate {1 2 4} {20 10 20} 1.5] 1e-12
} -result 1

test interpolate-3 {a point beyond the sweep fails} -body {
    measure::interpolate {1 2 4} {10 20 40} 4.5
} -returnCodes error -match glob -result {*outside*}

test interpolate-4 {a garbled sample fails} -body {
    measure::interpolate {1 2 4} {10 x 40} 2
} -returnCodes error -match glob -result {*not a number*}

test crossing-1 {a rising ramp crosses half way} -body {
    near 1.5e-9 [measure::crossing {0 1e-9 2e-9 3e-9} {0 0 1.2 1.2} 0.6] 1e-15
} -result 1

test crossing-2 {a falling edge is found as well} -body {
    near 2.25e-9 [measure::crossing {0 1e-9 2e-9 3e-9} {1.2 1.2 1.2 0} 0.9] 1e-15
} -result 1

test crossing-3 {a level never reached fails} -body {
    measure::crossing {0 1 2} {0 0.1 0.2} 0.6
} -returnCodes error -match glob -result {*never reach*}

proc settling_record {tau stop} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * $stop / 1000.0}]
        lappend times $t
        lappend values [expr {0.6 * (1.0 - exp(-$t / $tau))}]
    }
    return [list $times $values]
}

test settling_time-1 {an exponential settles to 10 mV at tau times ln 60} -body {
    lassign [settling_record 100e-9 1.5e-6] times values
    near [expr {100e-9 * log(0.6 / 0.01)}] [measure::settling_time $times $values 0.01] 2e-9
} -result 1

test settling_time-2 {a slower line settles later} -body {
    lassign [settling_record 200e-9 2.5e-6] times values
    near [expr {200e-9 * log(0.6 / 0.01)}] [measure::settling_time $times $values 0.01] 3e-9
} -result 1

test settling_time-3 {a record that ends while the line still moves fails} -body {
    lassign [settling_record 500e-9 1.5e-6] times values
    measure::settling_time $times $values 0.01
} -returnCodes error -match glob -result {*before the end*}

test settling_time-4 {a garbled record fails} -body {
    measure::settling_time {0 1 2} {0 nan 1} 0.01
} -returnCodes error -match glob -result {*not a number*}

# MEASURE::SLACK_SPAN

test slack_span-1 {both edges interpolated between the levels either side} -body {
    lassign [measure::slack_span {0.8 0.85 0.9 0.95 1.0} {-30 10 40 20 -20}] low high
    list [near 0.8375 $low 1e-9] [near 0.975 $high 1e-9]
} -result {1 1}

test slack_span-2 {a mirrored sweep gives mirrored edges} -body {
    lassign [measure::slack_span {0.8 0.85 0.9 0.95 1.0} {-20 20 40 10 -30}] low high
    list [near 0.825 $low 1e-9] [near 0.9625 $high 1e-9]
} -result {1 1}

test slack_span-3 {an edge beyond the sweep is left empty} -body {
    lassign [measure::slack_span {0.8 0.9 1.0} {5 10 -10}] low high
    list $low [near 0.95 $high 1e-9]
} -result {{} 1}

test slack_span-4 {a level exactly at the limit is inside} -body {
    lassign [measure::slack_span {0.8 0.9 1.0} {-10 0 -10}] low high
    list [near 0.9 $low 1e-9] [near 0.9 $high 1e-9]
} -result {1 1}

test slack_span-5 {negative slack everywhere fails} -body {
    measure::slack_span {0.8 0.9 1.0} {-5 -1 -3}
} -returnCodes error -match glob -result {*negative at every level*}

test slack_span-6 {a dip inside the run fails} -body {
    measure::slack_span {0.8 0.9 1.0 1.1} {5 -1 3 -2}
} -returnCodes error -match glob -result {*unbroken run*}

test slack_span-7 {levels out of order fail} -body {
    measure::slack_span {0.9 0.8 1.0} {5 1 3}
} -returnCodes error -match glob -result {*must increase*}

test slack_span-8 {a garbled slack fails} -body {
    measure::slack_span {0.8 0.9 1.0} {5 x 3}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
