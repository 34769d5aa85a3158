package require Tcl 8.6

namespace eval sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # RF AND IF TIMING
    # One IF period holds exactly 385 RF and 384 LO periods.
    variable f_rf 1575.42e6
    variable f_lo 1571.328e6
    variable f_if 4.092e6
    variable t_rf [expr {1.0 / 1575.42e6}]
    variable t_if [expr {385.0 / 1575.42e6}]
    variable per_rf 20                                  ;# samples per RF period
    variable step [expr {1.0 / 1575.42e6 / 20}]
    variable max_step [expr {1.0 / 1575.42e6 / 40}]     ;# 15.9 ps, under the 16 ps rule

    # STEADY-STATE WINDOW
    # Chain transients start from the enabled operating point and settle for 50 ns. One IF
    # period is then coherent at RF, LO, IF and the sum product, so it is the DFT window.
    variable settle 50e-9
    variable window [expr {385 * $per_rf}]              ;# samples in one IF period

    variable blocks {siemix_balun siemix_bank siemix_mixer siemix_bias siemix_pwrdn siemix_core}
}

# BENCH PARAMETERS
# signoff hands a command bench every --at or at = parameter as SIGNOFF_<NAME>. A bench
# takes only those it names, so a parameter that it would silently ignore stops the run.
proc sim::parameters {accepted} {
    set standard {CAP CORNER DIR HBT HEADER NETLIST PROCESS RES SEED TEMP VDD}
    set result [dict create]
    set unused {}
    foreach name [lsort [array names ::env SIGNOFF_*]] {
        set key [string range $name 8 end]
        if {$key in $standard} { continue }
        set lower [string tolower $key]
        if {$lower ni $accepted} {
            lappend unused $lower
            continue
        }
        if {$::env($name) ne ""} {
            dict set result $lower $::env($name)
        }
    }
    if {[llength $unused]} {
        error "this bench does not use the parameter[expr {[llength $unused] > 1 ? "s" : ""}] [join $unused {, }]"
    }
    return $result
}

# The run folder of a command bench, once signoff has set up its run.
proc sim::signoff_dir {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run this bench through signoff"
        }
    }
    return $::env(SIGNOFF_DIR)
}

# A bank code forced by the code parameter, or nothing when the run leaves it out.
proc sim::forced_code {parameters} {
    if {![dict exists $parameters code]} {
        return {}
    }
    set given [dict get $parameters code]
    set value [measure::Number code $given]
    if {$value != round($value) || $value < 0 || $value > 15} {
        error "code $given is not a whole number from 0 to 15"
    }
    return [expr {int(round($value))}]
}

# The LO common mode of a run: the vlo parameter when one is given, else the stated value,
# which is the .param vlo of the bench fixture and nowhere else.
proc sim::lo_common_mode {parameters} {
    variable root
    if {[dict exists $parameters vlo]} {
        return [measure::Number vlo [dict get $parameters vlo]]
    }
    set fh [open [file join $root bench fixture.sp]]
    set text [read $fh]
    close $fh
    if {![regexp -line {^\.param\s+vlo=([0-9.eE+-]+)} $text -> value]} {
        error "no .param vlo in bench/fixture.sp"
    }
    return [measure::Number vlo $value]
}

# The kit's OSDI models and one thread, as signoff sets them for its own decks.
proc sim::spiceinit {dir} {
    variable root
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach name {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi $name.osdi]
        if {![file exists $path]} { error "missing OSDI model $path" }
        lappend lines "osdi $path"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath '$root' )"
    set fh [open [file join $dir .spiceinit] w]
    puts $fh [join $lines \n]
    close $fh
}

# Runs one deck in dir and returns its log. Any error line voids the run.
proc sim::run {dir deck} {
    spiceinit $dir
    set log [file join $dir [file rootname $deck].log]
    set status [catch {
        exec -ignorestderr sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1"
    } message]
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {$status} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set problem [check_log $text]
    if {$problem ne ""} {
        error "ngspice reported a problem in $deck: $problem (see $log)"
    }
    return $text
}

# Runs several lanes of decks in dir at once, one ngspice thread each, and returns a dict
# of deck to log. A lane is one deck or a list of decks run one after another. Every deck
# is checked as sim::run checks one.
proc sim::run_parallel {dir lanes} {
    spiceinit $dir
    set script {}
    set decks {}
    foreach lane $lanes {
        set steps {}
        foreach deck $lane {
            set name [file rootname $deck]
            file delete -force [file join $dir $name.status]
            lappend steps "ngspice -b '$deck' > '$name.log' 2>&1; echo \$? > '$name.status'"
            lappend decks $deck
        }
        lappend script "([join $steps {; }]) &"
    }
    lappend script wait
    exec -ignorestderr sh -c "cd '$dir' || exit 1\n[join $script \n]"

    set logs [dict create]
    set problems {}
    foreach deck $decks {
        set name [file rootname $deck]
        set log [file join $dir $name.log]
        set status_file [file join $dir $name.status]
        if {![file exists $status_file] || ![file exists $log]} {
            lappend problems "$deck left no exit status or log"
            continue
        }
        set fh [open $status_file]
        set status [string trim [read $fh]]
        close $fh
        set fh [open $log]
        set text [read $fh]
        close $fh
        if {$status ne "0"} {
            lappend problems "ngspice failed on $deck with exit status $status (see $log)"
            continue
        }
        set problem [check_log $text]
        if {$problem ne ""} {
            lappend problems "ngspice reported a problem in $deck: $problem (see $log)"
            continue
        }
        dict set logs $deck $text
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $logs
}

# The first line of a log that voids its run, or nothing. A singular matrix during an
# operating point is the Newton step that gmin stepping then takes over, so it stands only
# where that stepping completes within the next few lines.
proc sim::check_log {text} {
    set lines [split $text \n]
    set index 0
    foreach line $lines {
        foreach pattern {{(?i)\merror\M} {(?i)timestep too small} {(?i)aborted} {(?i)stepping failed}} {
            if {[regexp $pattern $line]} {
                return [string trim $line]
            }
        }
        if {[regexp {(?i)singular matrix} $line]} {
            set recovered 0
            foreach next [lrange $lines $index+1 $index+5] {
                if {[regexp {(?i)gmin stepping completed} $next]} {
                    set recovered 1
                    break
                }
            }
            if {!$recovered} {
                return [string trim $line]
            }
        }
        incr index
    }
    return ""
}

proc sim::write {path text} {
    set fh [open $path w]
    puts $fh $text
    close $fh
}

# Last n samples of a column, with their times.
proc sim::tail {data column n} {
    if {![dict exists $data $column]} { error "no column $column" }
    set values [dict get $data $column]
    set times [dict get $data time]
    if {[llength $values] < $n} { error "only [llength $values] samples of $column, need $n" }
    return [list [lrange $times end-[expr {$n - 1}] end] [lrange $values end-[expr {$n - 1}] end]]
}

# CHAIN TRANSIENT
# Control lines of one chain transient that writes v(rf) and the IF difference vif, with
# any further saves, let definitions and columns, to file.
proc sim::chain_control {file {saves {}} {lets {}} {columns {}}} {
    variable step
    variable max_step
    variable settle
    variable t_if
    set control [list "save v(rf) v(ifp) v(ifn) [join $saves]" \
        "tran $step [expr {$settle + $t_if}] 0 $max_step" \
        "linearize" \
        "let vif = v(ifp)-v(ifn)"]
    foreach definition $lets {
        lappend control "let $definition"
    }
    lappend control "wrdata $file v(rf) vif [join $columns]" "rusage totalcputime"
    return $control
}

# Conversion gain over the last IF period of a chain transient, from the available source
# voltage (half the open-circuit v(rf)), so that a poor input match costs gain here as it
# does in the system.
proc sim::chain_gain {data} {
    variable window
    variable f_rf
    variable f_if
    lassign [tail $data v(rf) $window] times source
    lassign [tail $data vif $window] times output
    set source_amplitude [lindex [measure::tone $times $source $f_rf] 0]
    set if_amplitude [lindex [measure::tone $times $output $f_if] 0]
    return [measure::gain_db $if_amplitude [expr {$source_amplitude / 2.0}]]
}

# Run time that ngspice reports for a single-threaded run, from its log.
proc sim::seconds {log} {
    if {![regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        error "no run time in the ngspice log"
    }
    return $seconds
}

# Instances of one model inside one subcircuit of a netlist, each as {name terminals}.
# Extracted netlists renumber devices, so benches that read device quantities find them
# by their nets.
proc sim::netlist_devices {path subckt model} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read netlist $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    # JOIN CONTINUATIONS
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set subckt [string tolower $subckt]
    set model [string tolower $model]
    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} { continue }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            if {$inside} { set found 1 }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} { continue }
        set terminals {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} { break }
            lappend terminals $word
        }
        if {[lindex $terminals end] eq $model} {
            lappend result [list $first [lrange $terminals 0 end-1]]
        }
    }
    if {!$found} {
        error "no subcircuit $subckt in $path"
    }
    return $result
}

# Names of the devices whose first terminals are the given nets (* matches any).
proc sim::find_devices {path subckt model nets} {
    set result {}
    foreach device [netlist_devices $path $subckt $model] {
        lassign $device name terminals
        if {[llength $terminals] < [llength $nets]} { continue }
        set match 1
        foreach net $nets terminal [lrange $terminals 0 [llength $nets]-1] {
            if {$net ne "*" && [string tolower $net] ne $terminal} {
                set match 0
                break
            }
        }
        if {$match} { lappend result $name }
    }
    return $result
}

# A deck of the whole chip in its bench fixture, for command benches run by signoff.
# params is a list of name=value pairs; they follow the fixture, so they also replace
# its defaults (vlo). netlist holds any further netlist lines.
proc sim::chip_deck {title params control {netlist_lines {}}} {
    variable root
    variable blocks
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run this bench through signoff"
        }
    }

    # A block configuration supplies only its own cell, so the other blocks come from
    # their schematics as the bench fixture around it.
    set fh [open $::env(SIGNOFF_NETLIST)]
    set netlist [string tolower [read $fh]]
    close $fh
    set includes [list ".include $::env(SIGNOFF_NETLIST)"]
    foreach block $blocks {
        if {![regexp -line "^\\s*\\.subckt\\s+$block\\s" $netlist]} {
            lappend includes ".include [file join $root spice $block.sp]"
        }
    }

    return [join [list \
        "* $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        {*}$includes \
        ".include [file join $root spice siemix.sp]" \
        ".include [file join $root bench fixture.sp]" \
        ".param [join $params]" \
        ".options reltol=1e-4 method=gear noopiter" \
        {*}$netlist_lines \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        $control \
        ".endc" \
        ".end"] \n]
}

# The balun's AC response across the tank ends at every code, from one deck in dir. The
# source is 1 V open circuit, so the available voltage is 0.5 V and the gain is the
# response over 0.5. Returns a dict of code to {fc peak q low high}, with the run time.
# A response that does not fall to half power within the sweep keeps its centre and peak,
# and the reason in place of q, low and high, because the pick needs the centre alone.
proc sim::trim_search {dir title params} {
    set control {}
    for {set c 0} {$c < 16} {incr c} {
        lappend control "alterparam code=$c" "reset" \
            "ac lin 301 1.0e9 2.2e9" \
            "let balun = mag(v(xdut.outp)-v(xdut.outn))/0.5" \
            "wrdata trim_$c.dat balun"
    }
    lappend control "rusage totalcputime"
    write [file join $dir trim.sp] [chip_deck $title [list code=0 {*}$params rfac=1] [join $control \n]]
    set seconds [seconds [run $dir trim.sp]]
    set responses [dict create]
    for {set c 0} {$c < 16} {incr c} {
        set data [measure::read_wrdata [file join $dir trim_$c.dat]]
        set freqs [dict get $data frequency]
        set mags [dict get $data balun]
        if {[catch {measure::resonance $freqs $mags} response]} {
            set response [dict merge [measure::peak $freqs $mags] [dict create q_error $response]]
        }
        dict set responses $c $response
    }
    return [list $responses $seconds]
}

# TUNED CODE
# The trim of every bench that runs at the tuned code: the balun's AC response at the 16
# codes, and the code whose centre lies nearest the RF frequency. Returns a dict of code,
# the centres by code, the responses and the run time.
proc sim::tuned_code {dir title params} {
    variable f_rf
    lassign [trim_search $dir $title $params] responses seconds
    set codes {}
    set centres {}
    for {set c 0} {$c < 16} {incr c} {
        if {![dict exists $responses $c]} {
            error "the trim search returned no response for code $c"
        }
        lappend codes $c
        lappend centres [dict get $responses $c fc]
    }
    return [dict create code [measure::trim_pick $codes $centres $f_rf] centres $centres \
        responses $responses seconds $seconds]
}

# The loaded Q of every code of a trim search, or the reason that one has none.
proc sim::trim_qs {trim} {
    set qs {}
    dict for {c response} [dict get $trim responses] {
        if {[dict exists $response q_error]} {
            error "code $c: [dict get $response q_error]"
        }
        lappend qs [dict get $response q]
    }
    return $qs
}

# MIXER NODES AND DEVICES
# The mixer sits in the core as xmixer. On a hierarchical core its nets are
# xdut.xcore.xmixer.NET; the extracted core is flat, and there they are xdut.xcore.xmixer_NET
# with its devices in siemix_core. Returns the netlist to search, the subcircuit, the net
# prefix and the instance path.
proc sim::mixer_scope {} {
    variable root
    set netlist $::env(SIGNOFF_NETLIST)
    if {![file isfile $netlist] || ![file readable $netlist]} {
        error "cannot read netlist $netlist"
    }
    set fh [open $netlist]
    set text [string tolower [read $fh]]
    close $fh
    if {[regexp -indices {(?n)^\s*\.subckt\s+siemix_core\s} $text start]} {
        set body [string range $text [lindex $start 0] end]
        set end [string first "\n.ends" $body]
        if {$end < 0} {
            error "siemix_core in $netlist has no .ends"
        }
        set body [string range $body 0 $end]
        if {![regexp {(?n)^\s*x\S*\s.*\ssiemix_mixer\s*$} $body]} {
            return [dict create netlist $netlist subckt siemix_core prefix xmixer_ path xdut.xcore]
        }
    }
    if {![regexp {(?n)^\s*\.subckt\s+siemix_mixer\s} $text]} {
        set netlist [file join $root spice siemix_mixer.sp]
    }
    return [dict create netlist $netlist subckt siemix_mixer prefix {} path xdut.xcore.xmixer]
}

# The mixer's MOS of one model as {name terminals}, with the nets named as in the mixer's
# own subcircuit. On a flat core a mixer device is one with a terminal on a net of the
# mixer's own, which every mixer device has; the core nets at the mixer's ports take the
# port's name (vmix is the mixer's vdd).
proc sim::mixer_mos {model} {
    set scope [mixer_scope]
    set devices [netlist_devices [dict get $scope netlist] [dict get $scope subckt] $model]
    set prefix [dict get $scope prefix]
    if {$prefix eq ""} {
        return $devices
    }
    set result {}
    foreach device $devices {
        lassign $device name terminals
        set own 0
        set nets {}
        foreach net $terminals {
            if {[string match $prefix* $net]} {
                set own 1
                lappend nets [string range $net [string length $prefix] end]
            } elseif {$net eq "vmix"} {
                lappend nets vdd
            } else {
                lappend nets $net
            }
        }
        if {$own} {
            lappend result [list $name $nets]
        }
    }
    return $result
}

# A mixer net as a node name for the bench decks.
proc sim::mixer_node {net} {
    set scope [mixer_scope]
    if {[dict get $scope prefix] eq ""} {
        return [dict get $scope path].$net
    }
    return [dict get $scope path].[dict get $scope prefix]$net
}

# The RF pair and tail of the mixer, found by their nets in the netlist that signoff supplies.
proc sim::mixer_devices {} {
    set scope [mixer_scope]
    set netlist [dict get $scope netlist]
    set subckt [dict get $scope subckt]
    set p [dict get $scope prefix]
    set groups [dict create \
        rf_pair [concat \
            [find_devices $netlist $subckt sg13_lv_nmos [list ${p}drainp ${p}gatep ${p}tail]] \
            [find_devices $netlist $subckt sg13_lv_nmos [list ${p}drainn ${p}gaten ${p}tail]]] \
        tail [find_devices $netlist $subckt sg13_lv_nmos [list ${p}tail vtail vss]]]
    dict for {group names} $groups {
        if {[llength $names] == 0} {
            error "no $group device of the mixer found in $netlist"
        }
    }
    return $groups
}

# Probe of one quantity of a kit MOS instance of the mixer.
proc sim::mixer_probe {name model quantity} {
    return "@n.[dict get [mixer_scope] path].$name.n$model\[$quantity\]"
}
