package require tcltest 2
namespace import -force ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]

set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] siemix_tests_[pid]]

proc scratch {} {
    global scratch_root
    set dir [file join $scratch_root [incr ::scratch_count]]
    file mkdir $dir
    return $dir
}

proc near {expected actual tolerance} {
    expr {abs($expected - $actual) <= $tolerance}
}

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc post {what} {
    global root
    set status [catch {exec tclsh [file join $root bench post.tcl] $what << "" 2>@1} output]
    return [list $status $output]
}

# SIM::PARAMETERS

# Runs body with the given SIGNOFF_ variables set, and restores the environment after.
proc with_signoff {variables body} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    foreach {name value} $variables { set ::env(SIGNOFF_$name) $value }
    set status [catch {uplevel 1 $body} result]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    return -code $status $result
}

test parameters-1 {standard variables pass and named parameters come back by name} -body {
    with_signoff {CORNER tt VDD 1.2 TEMP 27 SEED {} DIR /tmp VLO 0.91 CODE 6} {
        sim::parameters {vlo code}
    }
} -result {code 6 vlo 0.91}

test parameters-2 {a parameter that the bench does not use stops it, named} -body {
    with_signoff {CORNER tt VLO 0.91 CODE 6} {
        sim::parameters {vlo}
    }
} -returnCodes error -result {this bench does not use the parameter code}

test parameters-3 {a bench with no parameters refuses every one} -body {
    with_signoff {CORNER tt LOAMP 0.2 VLO 0.9} {
        sim::parameters {}
    }
} -returnCodes error -result {this bench does not use the parameters loamp, vlo}

test forced_code-1 {a whole code comes back as an integer, none when left out} -body {
    list [sim::forced_code {code 6}] [sim::forced_code {code 15.0}] [sim::forced_code {vlo 0.9}]
} -result {6 15 {}}

test forced_code-2 {a code out of range or not whole fails} -body {
    list [catch {sim::forced_code {code 16}}] [catch {sim::forced_code {code 6.5}}] [catch {sim::forced_code {code -1}}] [catch {sim::forced_code {code six}}]
} -result {1 1 1 1}

test lo_common_mode-1 {a given vlo wins over the stated one} -body {
    sim::lo_common_mode {vlo 0.87}
} -result 0.87

test lo_common_mode-2 {without a parameter the fixture's .param vlo stands} -body {
    set fh [open [file join $root bench fixture.sp]]
    regexp -line {^\.param\s+vlo=(\S+)} [read $fh] -> stated
    close $fh
    expr {[sim::lo_common_mode {}] == $stated}
} -result 1

test lo_common_mode-3 {a garbled vlo fails} -body {
    sim::lo_common_mode {vlo 0.9x}
} -returnCodes error -match glob -result {*vlo is not a number*}

test lo_common_mode-4 {every window row sits exactly 50 mV from the stated LO common mode} -body {
    set stated [sim::lo_common_mode {}]
    set offsets {}
    foreach config [glob [file join $root signoff *.toml]] {
        set fh [open $config]
        set text [read $fh]
        close $fh
        foreach {-> levels} [regexp -all -inline {at\s*=\s*\{\s*vlo\s*=\s*\[([^\]]*)\]} $text] {
            foreach level [split $levels ,] {
                lappend offsets [format %+.0f [expr {1e3 * ([string trim $level] - $stated)}]]
            }
        }
    }
    lsort -unique $offsets
} -result {+50 -50}

test bench_parameters-1 {every command bench refuses a parameter it does not use} -body {
    set result {}
    foreach command {{bench/conv.tcl hg} bench/mixer_op.tcl bench/mixer_lo.tcl bench/model.tcl
                     {bench/tune.tcl hg} bench/cascade_noise.tcl bench/rules.tcl {bench/tuned.tcl wake lp}} {
        set dir [scratch]
        set status [with_signoff [list DIR $dir HEADER $dir/none NETLIST $dir/none CORNER tt VDD 1.2 NOKIT 1] {
            catch {exec tclsh {*}[lreplace $command 0 0 [file join $root [lindex $command 0]]] 2>@1} output
        }]
        lappend result [list [lindex $command 0] $status [regexp {does not use the parameter nokit} $output]]
    }
    set result
} -result {{bench/conv.tcl 1 1} {bench/mixer_op.tcl 1 1} {bench/mixer_lo.tcl 1 1} {bench/model.tcl 1 1} {bench/tune.tcl 1 1} {bench/cascade_noise.tcl 1 1} {bench/rules.tcl 1 1} {bench/tuned.tcl 1 1}}

# SIM::TAIL

test tail-1 {last samples keep their order and times} -body {
    set data [dict create time {0 1 2 3 4} v(x) {10 11 12 13 14}]
    sim::tail $data v(x) 2
} -result {{3 4} {13 14}}

test tail-2 {too few samples fail} -body {
    sim::tail [dict create time {0 1} v(x) {5 6}] v(x) 3
} -returnCodes error -match glob -result {only 2 samples*}

test tail-3 {missing column fails} -body {
    sim::tail [dict create time {0 1} v(x) {5 6}] v(y) 1
} -returnCodes error -result {no column v(y)}

# SIM::CHAIN_GAIN

# A chain record: settling samples, then one IF period of an RF tone of open-circuit
# amplitude rf and an IF tone of amplitude if, or the IF record shifted by shift samples.
proc chain_record {rf if {settle 40} {shift 0}} {
    set step [expr {$sim::t_if / $sim::window}]
    set pi [expr {acos(-1)}]
    set times {}
    set source {}
    set output {}
    for {set i 0} {$i < $settle + $sim::window} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend source [expr {$rf * sin(2 * $pi * $sim::f_rf * $t)}]
        lappend output [expr {$if * cos(2 * $pi * $sim::f_if * ($t + $shift * $step))}]
    }
    return [dict create time $times v(rf) $source vif $output]
}

test chain_gain-1 {gain is against half the open-circuit source} -body {
    format %.3f [sim::chain_gain [chain_record 2e-3 10e-3]]
} -result 20.000

test chain_gain-2 {a factor of 2 in the IF amplitude is 6 dB} -body {
    format %.3f [expr {[sim::chain_gain [chain_record 2e-3 20e-3]] - [sim::chain_gain [chain_record 2e-3 10e-3]]}]
} -result 6.021

test chain_gain-3 {settling samples before the window are left out} -body {
    set data [chain_record 2e-3 10e-3 40]
    set values [dict get $data vif]
    for {set i 0} {$i < 40} {incr i} { lset values $i 1.0 }
    dict set data vif $values
    format %.3f [sim::chain_gain $data]
} -result 20.000

test chain_gain-4 {a record shorter than one IF period fails} -body {
    set data [chain_record 2e-3 10e-3 0]
    dict set data vif [lrange [dict get $data vif] 1 end]
    sim::chain_gain $data
} -returnCodes error -match glob -result {only * samples of vif*}

test chain_gain-5 {a record without the IF difference fails} -body {
    sim::chain_gain [dict remove [chain_record 2e-3 10e-3] vif]
} -returnCodes error -result {no column vif}

# SIM::CHAIN_CONTROL

test chain_control-1 {one settling time and one IF period, with further columns} -body {
    set control [sim::chain_control chain.dat {i(vsupply)} {{idd = -i(vsupply)}} {idd}]
    list [lindex $control 1] [lindex $control end-1]
} -result [list "tran $sim::step [expr {50e-9 + $sim::t_if}] 0 $sim::max_step" "wrdata chain.dat v(rf) vif idd"]

# SIM::SECONDS

test seconds-1 {run time is read from the log} -body {
    sim::seconds "No. of Data Rows : 1\nTotal elapsed time (seconds) = 83.125 \nNote: done"
} -result 83.125

test seconds-2 {a log without run time fails} -body {
    sim::seconds "Total analysis time (seconds) = 2.5"
} -returnCodes error -match glob -result {no run time*}

# SIM::RUN

test run-1 {a clean deck runs and its log comes back} -body {
    set dir [scratch]
    write_file [file join $dir ok.sp] "* ok\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\nrusage totalcputime\n.endc\n.end\n"
    set log [sim::run $dir ok.sp]
    list [regexp {v\(a\) = 1} $log] [expr {[sim::seconds $log] >= 0}]
} -result {1 1}

test run-2 {an unknown model voids the run} -body {
    set dir [scratch]
    write_file [file join $dir bad.sp] "* bad\nx1 a 0 nokit_resistor\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    sim::run $dir bad.sp
} -returnCodes error -match glob -result {ngspice*}

test run_parallel-1 {every deck of a parallel run returns its own log} -body {
    set dir [scratch]
    write_file [file join $dir one.sp] "* one\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    write_file [file join $dir two.sp] "* two\nr1 a 0 1k\nv1 a 0 2\n.control\nop\nprint v(a)\n.endc\n.end\n"
    set logs [sim::run_parallel $dir {one.sp two.sp}]
    list [regexp {v\(a\) = 1} [dict get $logs one.sp]] [regexp {v\(a\) = 2} [dict get $logs two.sp]]
} -result {1 1}

test run_parallel-2 {one broken deck voids the run and is named} -body {
    set dir [scratch]
    write_file [file join $dir good.sp] "* good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    write_file [file join $dir broken.sp] "* broken\nx1 a 0 nokit_resistor\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    sim::run_parallel $dir {good.sp broken.sp}
} -returnCodes error -match regexp -result {broken\.sp}

test run_parallel-3 {a missing deck fails} -body {
    set dir [scratch]
    sim::run_parallel $dir {absent.sp}
} -returnCodes error -match glob -result {*absent.sp*}

test run_parallel-4 {a lane runs its decks one after another and each log comes back} -body {
    set dir [scratch]
    foreach {name level} {one 1 two 2 three 3} {
        write_file [file join $dir $name.sp] "* $name\nr1 a 0 1k\nv1 a 0 $level\n.control\nop\nprint v(a)\n.endc\n.end\n"
    }
    set logs [sim::run_parallel $dir {{one.sp two.sp} three.sp}]
    list [lsort [dict keys $logs]] [regexp {v\(a\) = 2} [dict get $logs two.sp]] \
        [expr {[file mtime [file join $dir two.status]] >= [file mtime [file join $dir one.status]]}]
} -result {{one.sp three.sp two.sp} 1 1}

test run_parallel-5 {a broken deck inside a lane is named} -body {
    set dir [scratch]
    write_file [file join $dir good.sp] "* good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    write_file [file join $dir broken.sp] "* broken\nx1 a 0 nokit_resistor\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    sim::run_parallel $dir {{good.sp broken.sp}}
} -returnCodes error -match regexp -result {broken\.sp}

# SIM::TRIM_QS

test trim_qs-1 {the loaded Q of every code, in code order} -body {
    sim::trim_qs {responses {0 {fc 1.7e9 peak 5 q 6.5} 1 {fc 1.6e9 peak 5 q 7.5}}}
} -result {6.5 7.5}

test trim_qs-2 {a code without a half-power edge is named with its reason} -body {
    sim::trim_qs {responses {0 {fc 1.7e9 peak 5 q 6.5} 1 {fc 2.0e9 peak 8 q_error {the response does not fall to half power on the high side within the sweep}}}}
} -returnCodes error -result {code 1: the response does not fall to half power on the high side within the sweep}

# SIM::CHECK_LOG

test check_log-1 {a singular matrix that gmin stepping clears leaves the run standing} -body {
    sim::check_log "Warning: singular matrix:  check node x.n1\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nv(a) = 1"
} -result {}

test check_log-2 {a singular matrix without a completed stepping voids the run} -body {
    sim::check_log "Warning: singular matrix:  check node x.n1\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed"
} -result {Warning: singular matrix:  check node x.n1}

test check_log-3 {a singular matrix in a transient voids the run} -body {
    sim::check_log "Note: Dynamic gmin stepping completed\ntime = 1e-9\nWarning: singular matrix:  check node x.n1\nstep 5\nstep 6\nstep 7\nstep 8\nstep 9"
} -result {Warning: singular matrix:  check node x.n1}

test check_log-4 {timestep too small voids the run} -body {
    sim::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
} -match glob -result {*Timestep too small*}

test check_log-5 {a clean log passes} -body {
    sim::check_log "Circuit: * ok\nNote: Simulation executed from .control section"
} -result {}

# POST SCRIPTS

test post-s11-1 {75 ohm at the pin reads -13.98 dB} -body {
    set dir [scratch]
    # a 1 V source behind 50 ohm puts 0.6 V on a 75 ohm pin
    write_file [file join $dir s11.dat] " frequency v(rfin) v(rfin)\n 1.545e9 0.6 0.0\n 1.575e9 0.6 0.0\n 1.605e9 0.6 0.0\n"
    set env(SIGNOFF_DIR) $dir
    lassign [post s11] status output
    unset env(SIGNOFF_DIR)
    list $status [regexp {s11_db = (-13\.979)} $output]
} -result {0 1}

test post-s11-2 {the worst point wins in either order} -body {
    set result {}
    foreach rows {{0.6 0.55} {0.55 0.6}} {
        set dir [scratch]
        lassign $rows first last
        write_file [file join $dir s11.dat] " frequency v(rfin) v(rfin)\n 1.545e9 $first 0.0\n 1.605e9 $last 0.0\n"
        set ::env(SIGNOFF_DIR) $dir
        lassign [post s11] status output
        regexp {s11_db = (\S+)} $output -> value
        lappend result $value
    }
    unset ::env(SIGNOFF_DIR)
    set result
} -result {-13.979 -13.979}

test post-s11-3 {a missing data file prints no figure and fails} -body {
    set dir [scratch]
    set env(SIGNOFF_DIR) $dir
    lassign [post s11] status output
    unset env(SIGNOFF_DIR)
    list $status [regexp {s11_db =} $output]
} -result {1 0}

test post-phase-1 {outn lagging outp by 178 degrees reads 178} -body {
    set dir [scratch]
    set n_re [expr {0.5 * cos(-178.0 * acos(-1) / 180)}]
    set n_im [expr {0.5 * sin(-178.0 * acos(-1) / 180)}]
    write_file [file join $dir phase.dat] " frequency v(xdut.outp) v(xdut.outp) v(xdut.outn) v(xdut.outn)\n 1.57542e9 1.0 0.0 $n_re $n_im\n"
    set env(SIGNOFF_DIR) $dir
    lassign [post phase] status output
    unset env(SIGNOFF_DIR)
    list $status [regexp {phase_deg = 178\.000} $output] [regexp {imbalance_db = 6\.021} $output]
} -result {0 1 1}

test post-nf-1 {added noise equal to the source noise reads 3.01 dB, largest source first} -body {
    set result {}
    foreach order {{0.6 0.3} {0.3 0.6}} {
        set dir [scratch]
        set inoise [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
        write_file [file join $dir noise.dat] " frequency inoise_spectrum onoise_spectrum\n 1.57542e9 $inoise 1.0\n"
        lassign $order first second
        set lines {}
        foreach {name value} [list m1 $first lg $second tank 0.5 ls 0.2 rb 0.1] {
            lappend lines "onoise_$name = $value" "onoise_${name}_thermal = $value"
        }
        lappend lines "onoise_spectrum = 1.0"
        write_file [file join $dir contributions.txt] [join $lines \n]
        set ::env(SIGNOFF_DIR) $dir
        lassign [post nf] status output
        regexp {noise source 1: (\S+) (\S+)%} $output -> top share
        lappend result $status [regexp {nf_db = 3\.010} $output] $top $share
    }
    unset ::env(SIGNOFF_DIR)
    set result
} -result {0 1 m1 36.0 0 1 lg 36.0}

test tuned-1 {an unknown bench or mode is refused with its usage} -body {
    set result {}
    foreach arguments {{nf lp} {gain hg} {s11}} {
        lappend result [catch {exec tclsh [file join $root bench tuned.tcl] {*}$arguments 2>@1} output] \
            [regexp {^usage:} $output]
    }
    set result
} -result {1 1 1 1 1 1}

# Power-down records of 100 ns at the benches' 20 samples an RF period, with en at level
# and a supply current of idd plus a ripple at the LO frequency, which the 96 whole LO
# periods of the mean take away.
proc pd_record {path idd {en 0.0}} {
    set lines [list " time v(en) idd"]
    for {set k 0} {$k <= 3151} {incr k} {
        set t [expr {$k / 1575.42e6 / 20}]
        lappend lines " $t $en [expr {$idd + 2e-6 * sin(2 * acos(-1) * 1571.328e6 * $t)}]"
    }
    write_file $path "[join $lines \n]\n"
}

test post-pd_leak-1 {each mode reads its own mean current, in uA} -body {
    set dir [scratch]
    pd_record [file join $dir pd_1.dat] 0.5e-6
    pd_record [file join $dir pd_0.dat] 0.25e-6
    set env(SIGNOFF_DIR) $dir
    lassign [post pd_leak] status output
    unset env(SIGNOFF_DIR)
    list $status [regexp {idd_pd_hg_ua = (\S+)} $output -> hg] [near 0.5 $hg 1e-3] \
        [regexp {idd_pd_lp_ua = (\S+)} $output -> lp] [near 0.25 $lp 1e-3]
} -result {0 1 1 1 1}

test post-pd_leak-2 {a record with en high fails} -body {
    set dir [scratch]
    pd_record [file join $dir pd_1.dat] 0.5e-6 1.2
    pd_record [file join $dir pd_0.dat] 0.5e-6
    set env(SIGNOFF_DIR) $dir
    lassign [post pd_leak] status output
    unset env(SIGNOFF_DIR)
    list $status [regexp {en is not low} $output]
} -result {1 1}

test post-pd_leak-3 {a missing low-power record fails} -body {
    set dir [scratch]
    pd_record [file join $dir pd_1.dat] 0.5e-6
    set env(SIGNOFF_DIR) $dir
    lassign [post pd_leak] status output
    unset env(SIGNOFF_DIR)
    list $status [regexp {idd_pd_lp_ua =} $output]
} -result {1 0}

# MIXER SCOPE

set flat_core ".subckt siemix_core vdd vss outp outn vrf vtail hg vmix
X4 xmixer_drainp xmixer_gatep xmixer_tail vss sg13_lv_nmos w=2.5u l=0.13u
X5 xmixer_tail vtail vss vss sg13_lv_nmos w=2u l=0.26u
X6 xmixer_drainn xmixer_gaten xmixer_tail vss sg13_lv_nmos w=2.5u l=0.13u
X7 xmixer_bleed_mid xmixer_bleed_mid vmix vmix sg13_lv_pmos w=3.2u l=0.3u
X8 xbias_mid vrf vss vss sg13_lv_nmos w=1u l=0.13u
.ends siemix_core
"
set held_core ".subckt siemix_core vdd vss outp outn
xmixer outp outn lop lon ifp ifn vrf vtail hg vmix vss siemix_mixer
.ends siemix_core
.subckt siemix_mixer outp outn lop lon ifp ifn vrf vtail hg vdd vss
X1 tail vtail vss vss sg13_lv_nmos w=2u l=0.26u
X2 drainp gatep tail vss sg13_lv_nmos w=2.5u l=0.13u
X3 drainn gaten tail vss sg13_lv_nmos w=2.5u l=0.13u
.ends siemix_mixer
"

test mixer_scope-1 {a flat core names the mixer's nets with its instance prefix} -body {
    set path [file join [scratch] cells.spice]
    write_file $path $flat_core
    with_signoff [list NETLIST $path] {
        list [sim::mixer_node drainp] [sim::mixer_devices] [sim::mixer_probe x4 sg13_lv_nmos vds]
    }
} -result {xdut.xcore.xmixer_drainp {rf_pair {x4 x6} tail x5} {@n.xdut.xcore.x4.nsg13_lv_nmos[vds]}}

test mixer_scope-2 {a core that holds the mixer as an instance keeps the hierarchy} -body {
    set path [file join [scratch] cells.spice]
    write_file $path $held_core
    with_signoff [list NETLIST $path] {
        list [sim::mixer_node tail] [sim::mixer_devices] [sim::mixer_probe x2 sg13_lv_nmos vdss]
    }
} -result {xdut.xcore.xmixer.tail {rf_pair {x2 x3} tail x1} {@n.xdut.xcore.xmixer.x2.nsg13_lv_nmos[vdss]}}

test mixer_scope-3 {on a flat core only the mixer's devices are taken, with their own net names} -body {
    set path [file join [scratch] cells.spice]
    write_file $path $flat_core
    with_signoff [list NETLIST $path] {
        list [sim::mixer_mos sg13_lv_nmos] [sim::mixer_mos sg13_lv_pmos]
    }
} -result {{{x4 {drainp gatep tail vss}} {x5 {tail vtail vss vss}} {x6 {drainn gaten tail vss}}} {{x7 {bleed_mid bleed_mid vdd vdd}}}}

test mixer_scope-4 {a netlist without the mixer reads the mixer's schematic} -body {
    set path [file join [scratch] cells.spice]
    write_file $path ".subckt siemix_balun a b\n.ends siemix_balun\n"
    with_signoff [list NETLIST $path] {
        list [file tail [dict get [sim::mixer_scope] netlist]] [sim::mixer_node drainp]
    }
} -result {siemix_mixer.sp xdut.xcore.xmixer.drainp}

test mixer_scope-5 {a missing netlist fails} -body {
    with_signoff [list NETLIST /nonexistent/cells.spice] {
        sim::mixer_scope
    }
} -returnCodes error -result {cannot read netlist /nonexistent/cells.spice}

test mixer_scope-6 {a core without its .ends fails} -body {
    set path [file join [scratch] cells.spice]
    write_file $path ".subckt siemix_core vdd vss\nX1 a b c d sg13_lv_nmos\n"
    with_signoff [list NETLIST $path] {
        sim::mixer_scope
    }
} -returnCodes error -match glob -result {siemix_core in * has no .ends}

test post-1 {an unknown post fails} -body {
    lindex [post nothing] 0
} -result 1

file delete -force $scratch_root
