package require Tcl 8.6

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable modes {hg lp}
    variable keys {lo_frequency_hz wake_delay_s mode_delay_s q mixer_gain_db balun}
    variable figures {model_gain_hg_db model_gain_lp_db model_fc_hg_mhz model_fc_lp_mhz model_wake_us
        model_mode_hg_us model_mode_lp_us}
}

# Plain decimal or scientific notation, as the model reads it, so Inf and NaN are refused.
proc model::number {value what} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "$what is not a number: \"$value\""
    }
    set real [expr {double($value)}]
    if {$real in {Inf -Inf}} {
        error "$what is not finite: \"$value\""
    }
    return $real
}

proc model::code {value what} {
    if {![regexp {^[0-9]{1,2}$} $value] || [scan $value %d] > 15} {
        error "$what is not a code from 0 to 15: \"$value\""
    }
    return [scan $value %d]
}

# PARAMETER FILE

proc model::write_params {path params} {
    variable modes
    variable keys
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "unknown parameter $key"
        }
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "missing parameter $key"
        }
    }

    set lines {}
    foreach key {lo_frequency_hz wake_delay_s} {
        lappend lines "$key [number [dict get $params $key] $key]"
    }
    foreach key {mode_delay_s q mixer_gain_db} {
        foreach mode $modes {
            if {![dict exists [dict get $params $key] $mode]} {
                error "missing parameter $key $mode"
            }
            lappend lines "$key $mode [number [dict get $params $key $mode] "$key $mode"]"
        }
    }
    foreach mode $modes {
        if {![dict exists [dict get $params balun] $mode]} {
            error "missing parameter balun $mode"
        }
        set pairs [dict get $params balun $mode]
        if {[llength $pairs] != 16} {
            error "balun $mode holds [llength $pairs] codes, expected 16"
        }
        set code 0
        foreach pair $pairs {
            if {[llength $pair] != 2} {
                error "balun $mode $code is not a {gain_db fc_hz} pair: \"$pair\""
            }
            lassign $pair gain centre
            lappend lines [format "balun %s %d %s %s" $mode $code \
                [number $gain "balun $mode $code gain"] [number $centre "balun $mode $code centre frequency"]]
            incr code
        }
    }

    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

# Same checks as the model, so a file that reads back here also loads in Icarus.
proc model::read_params {path} {
    variable modes
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read parameter file $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set comment [string first # $line]
        if {$comment >= 0} {
            set line [string range $line 0 $comment-1]
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set rest [lrange $fields 1 end]
        switch -- [lindex $fields 0] {
            lo_frequency_hz - wake_delay_s - mode_delay_s - q - mixer_gain_db - balun {
                set key [lindex $fields 0]
            }
            default {
                error "$where: unknown key \"[lindex $fields 0]\""
            }
        }
        set expected [dict get {lo_frequency_hz 1 wake_delay_s 1 mode_delay_s 2 q 2 mixer_gain_db 2 balun 4} $key]
        if {[llength $rest] != $expected} {
            error "$where: $key takes [expr {$expected + 1}] fields, found [llength $fields]"
        }
        if {$key in {mode_delay_s q mixer_gain_db balun}} {
            set mode [lindex $rest 0]
            if {$mode ni $modes} {
                error "$where: unknown mode \"$mode\", use hg or lp"
            }
        }
        switch -- $key {
            lo_frequency_hz - wake_delay_s {
                set entry [list $key]
                set value [number [lindex $rest 0] $where]
            }
            mode_delay_s - q - mixer_gain_db {
                set entry [list $key $mode]
                set value [number [lindex $rest 1] $where]
            }
            balun {
                set entry [list balun $mode [code [lindex $rest 1] $where]]
                set value [list [number [lindex $rest 2] $where] [number [lindex $rest 3] $where]]
            }
        }
        if {[dict exists $params {*}$entry]} {
            error "$where: second $entry entry"
        }
        switch -- $key {
            lo_frequency_hz { set bad [expr {$value <= 0.0}] }
            wake_delay_s - mode_delay_s { set bad [expr {$value < 0.0}] }
            q { set bad [expr {$value <= 0.0}] }
            mixer_gain_db { set bad 0 }
            balun { set bad [expr {[lindex $value 1] <= 0.0}] }
        }
        if {$bad} {
            error "$where: $entry is out of range: $value"
        }
        dict set params {*}$entry $value
    }

    foreach key {lo_frequency_hz wake_delay_s} {
        if {![dict exists $params $key]} {
            error "$path has no $key entry"
        }
    }
    foreach mode $modes {
        foreach key {mode_delay_s q mixer_gain_db} {
            if {![dict exists $params $key $mode]} {
                error "$path has no $key $mode entry"
            }
        }
        set pairs {}
        for {set code 0} {$code < 16} {incr code} {
            if {![dict exists $params balun $mode $code]} {
                error "$path has no balun $mode $code entry"
            }
            lappend pairs [dict get $params balun $mode $code]
        }
        dict set params balun $mode $pairs
    }
    return $params
}

# ICARUS

# Runs one command in dir and returns its output, stderr included.
proc model::run {dir args} {
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$args 2>@1} output]
    cd $here
    if {$status} {
        error "[file tail [lindex $args 0]] failed in $dir: $output"
    }
    return $output
}

proc model::compile {dir image sources} {
    variable root
    file mkdir $dir
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    run $dir iverilog -g2012 -o $image {*}$paths
    return [file join [file normalize $dir] $image]
}

# The seven figures of a driver run. A FATAL or ERROR line voids the run.
proc model::figures {output} {
    variable figures
    foreach line [split $output \n] {
        if {[regexp {\m(FATAL|ERROR)\M} $line]} {
            error "simulation reported a problem: [string trim $line]"
        }
    }
    set result [dict create]
    foreach name $figures {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $output]
        if {[llength $found] != 2} {
            error "model_drive printed [expr {[llength $found] / 2}] $name lines, expected 1"
        }
        dict set result $name [number [lindex $found 1] $name]
    }
    return $result
}

proc model::drive {dir params_path code_hg code_lp} {
    code $code_hg "code_hg"
    code $code_lp "code_lp"
    set image [compile $dir model_drive.vvp {model/siemix.sv bench/model_drive.sv}]
    figures [run $dir vvp -n $image +params=[file normalize $params_path] +code_hg=$code_hg +code_lp=$code_lp]
}

# The closing line is the testbench's last own line, whatever the simulator adds after it.
proc model::testbench {dir} {
    variable root
    set image [compile $dir siemix_tb.vvp {model/siemix.sv tests/model/siemix_tb.sv}]
    set params [file join $root tests cases model_good.params]
    set status [catch {run $dir vvp -n $image +params=$params} output]

    set closing {}
    foreach line [split $output \n] {
        if {[regexp {^([0-9]+) passed, ([0-9]+) failed$} $line -> passed failed]} {
            set closing [list $passed $failed]
        }
    }
    if {$closing eq ""} {
        error "siemix_tb printed no closing line: $output"
    }
    lassign $closing passed failed
    if {$status && $failed == 0} {
        error "siemix_tb counted no failure but did not finish cleanly: $output"
    }
    if {!$status && $failed > 0} {
        error "siemix_tb counted $failed failures but exited cleanly"
    }
    return [dict create passed $passed failed $failed]
}
