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
    foreach pattern {{(?i)\merror\M} {(?i)timestep too small} {(?i)aborted} {(?i)singular matrix}} {
        foreach line [split $text \n] {
            if {[regexp $pattern $line]} {
                error "ngspice reported a problem in $deck: [string trim $line] (see $log)"
            }
        }
    }
    return $text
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

# Run time that ngspice reports for a single-threaded run, from its log.
proc sim::seconds {log} {
    if {![regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        error "no run time in the ngspice log"
    }
    return $seconds
}
