package require Tcl 8.6

namespace eval merge_fingers {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable areas {ad as pd ps}
}

# Magic extracts every finger of a kit MOS as a device of its own, which makes the extracted
# core ten to thirty times slower to simulate than the schematic. Fingers with the same nets,
# width and length are one multi-finger device, as the schematic writes it: their widths and
# junction areas add and ng counts them. A dummy with all four terminals on one net carries
# nothing and is left out. Every other line, the wiring capacitance too, is kept.
proc merge_fingers::merge {text} {
    variable models
    variable areas

    # JOIN CONTINUATIONS
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }

    set output {}
    set groups {}
    set inside 0
    set subckts 0
    set merged 0
    set dropped 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} { error "subcircuit [lindex $words 1] opens inside another" }
            set inside 1
            incr subckts
            set groups [dict create]
            lappend output $line
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} { error ".ends without .subckt" }
            dict for {key group} $groups {
                lappend output [Line $group]
                incr merged [expr {[dict get $group count] - 1}]
            }
            set inside 0
            lappend output $line
            continue
        }
        set model [string tolower [lindex $words 5]]
        if {!$inside || [string index $first 0] ne "x" || $model ni $models} {
            lappend output $line
            continue
        }

        # ONE FINGER
        lassign [lrange $words 1 4] drain gate source bulk
        set parameters [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name value]} {
                error "unreadable parameter \"$word\" in: $line"
            }
            dict set parameters [string tolower $name] $value
        }
        foreach name {w l} {
            if {![dict exists $parameters $name]} { error "no $name in: $line" }
        }
        if {[dict exists $parameters ng] || [dict exists $parameters m]} {
            error "a finger that is already multiple: $line"
        }
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }
        set swapped [expr {[string compare $drain $source] > 0}]
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk {*}$ends [dict get $parameters w] [dict get $parameters l] \
            [dict remove $parameters w l {*}$areas]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name [lindex $words 0] nodes [list $drain $gate $source $bulk] \
                model [lindex $words 5] swapped $swapped parameters $parameters count 0 \
                width 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set group [dict get $groups $key]
        dict incr group count
        dict set group width [expr {[dict get $group width] + [Value [dict get $parameters w]]}]

        # Areas follow the drain and source of the group's first finger.
        set flip [expr {$swapped != [dict get $group swapped]}]
        foreach {name other} {ad as as ad pd ps ps pd} {
            set target [expr {$flip ? $other : $name}]
            set value [expr {[dict exists $parameters $name] ? [Value [dict get $parameters $name]] : 0.0}]
            dict set group $target [expr {[dict get $group $target] + $value}]
        }
        dict set groups $key $group
    }
    if {$inside} { error "the last subcircuit has no .ends" }
    if {$subckts == 0} { error "no subcircuit in the netlist" }
    return [list [join $output \n] $merged $dropped]
}

# SPICE NUMBERS
proc merge_fingers::Value {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        error "not a SPICE number: \"$text\""
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
    return [expr {$number * $factor}]
}

proc merge_fingers::Line {group} {
    variable areas
    set words [list [dict get $group name] {*}[dict get $group nodes] [dict get $group model]]
    set parameters [dict get $group parameters]
    lappend words [format "w=%.6gu" [expr {[dict get $group width] * 1e6}]] "l=[dict get $parameters l]"
    if {[dict get $group count] > 1} {
        lappend words "ng=[dict get $group count]"
    }
    foreach name $areas {
        set scale [expr {$name in {ad as} ? 1e12 : 1e6}]
        set unit [expr {$name in {ad as} ? "p" : "u"}]
        lappend words [format "%s=%.6g%s" $name [expr {[dict get $group $name] * $scale}] $unit]
    }
    dict for {name value} [dict remove $parameters w l {*}$areas] {
        lappend words "$name=$value"
    }
    return [join $words]
}

proc merge_fingers::file {in out} {
    if {![::file isfile $in] || ![::file readable $in]} {
        error "cannot read netlist $in"
    }
    set fh [open $in]
    set text [read $fh]
    close $fh
    lassign [merge $text] merged count dropped
    set fh [open $out w]
    puts $fh "* [::file tail $in] with its MOS fingers merged by tcl/merge_fingers.tcl"
    puts $fh $merged
    close $fh
    return [list $count $dropped]
}

if {[info exists argv0] && [::file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    if {[catch {merge_fingers::file {*}$argv} result]} {
        puts stderr "merge_fingers: $result"
        exit 1
    }
    lassign $result count dropped
    puts "[lindex $argv 1]: $count fingers merged, $dropped shorted dummies left out"
}
