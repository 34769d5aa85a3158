package require Tcl 8.6

namespace eval reduce {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable areas {ad as pd ps}
    variable min_pieces 10       ;# shorter rsil chains stay piece by piece
}

# Magic extracts every finger of a kit MOS as a device of its own, which makes the extracted
# core ten to thirty times slower to simulate than the schematic. Fingers with the same nets,
# width and length are one multi-finger device, as the schematic writes it: their widths and
# junction areas add and ng counts them. A dummy with all four terminals on one net carries
# nothing and is left out. Every other line, the wiring capacitance too, is kept. The kit's
# sg13_lv cards scale the outer fringe capacitance by 1/ng (cfrw), so a merged device
# carries one finger's outer fringe in all and less capacitance than its fingers did.
proc reduce::fingers {text} {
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
proc reduce::Value {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        error "not a SPICE number: \"$text\""
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
    return [expr {$number * $factor}]
}

proc reduce::Line {group} {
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

# Magic extracts a folded rsil as a chain of pieces, each with its own end resistance,
# thermal node and body capacitance, and the chains take a third of each transient step.
# A chain whose inner nodes meet nothing but its own pieces and wiring capacitance becomes
# one resistor as long as its pieces together, which is what signoff compares with the
# schematic. One pair of ends then stands for all of them, so the resistor reads low by
# the inner ends (3.5% for twenty pieces of 0.5 um). Only chains of min_pieces or more are
# folded: the bias and pull resistors, which carry no DC current. The mixer loads and the
# balun bias stay piece by piece. The wiring capacitance of each inner node moves to the
# nearer end of the chain.
proc reduce::series {text} {
    variable min_pieces

    set lines [split $text \n]
    set result {}
    set index 0
    set chains 0
    set removed 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        if {[string tolower [lindex $line 0]] ne ".subckt"} {
            lappend result $line
            incr index
            continue
        }
        set ports [lrange $line 2 end]
        set body {}
        incr index
        while {$index < [llength $lines] && [string tolower [lindex [lindex $lines $index] 0]] ne ".ends"} {
            lappend body [lindex $lines $index]
            incr index
        }
        if {$index >= [llength $lines]} { error "the last subcircuit has no .ends" }

        # NODE USE
        # Pieces are rsil devices; every other element but a capacitor pins its nodes.
        set pieces [dict create]
        set pinned [dict create]
        foreach port $ports { dict set pinned $port 1 }
        set number 0
        foreach entry $body {
            set words [regexp -all -inline {\S+} $entry]
            set kind [string tolower [string index [lindex $words 0] 0]]
            if {$kind eq "x" && [string tolower [lindex $words 4]] eq "rsil"} {
                set parameters [dict create]
                foreach word [lrange $words 5 end] {
                    if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name value]} {
                        error "unreadable parameter \"$word\" in: $entry"
                    }
                    dict set parameters [string tolower $name] $value
                }
                dict set pieces $number [dict create words $words parameters $parameters]
                dict set pinned [lindex $words 3] 1
            } elseif {$kind eq "c"} {
            } elseif {$kind in {x r l v i m d q} && [llength $words] > 2} {
                foreach node [lrange $words 1 end] {
                    if {[string first = $node] >= 0} { break }
                    dict set pinned $node 1
                }
            }
            incr number
        }
        set ends [dict create]
        dict for {number piece} $pieces {
            foreach node [lrange [dict get $piece words] 1 2] {
                dict lappend ends $node $number
            }
        }

        # CHAINS
        set inner [dict create]
        dict for {node users} $ends {
            if {[llength $users] != 2 || [dict exists $pinned $node]} { continue }
            lassign $users first second
            set a [dict get $pieces $first]
            set b [dict get $pieces $second]
            set same [expr {[lindex [dict get $a words] 3] eq [lindex [dict get $b words] 3]
                && [dict remove [dict get $a parameters] l] eq [dict remove [dict get $b parameters] l]}]
            if {$same} { dict set inner $node $users }
        }
        set done [dict create]
        set replace [dict create]
        set drop [dict create]
        set move [dict create]
        dict for {number piece} $pieces {
            if {[dict exists $done $number]} { continue }
            # walk to one end of the chain, then along it
            set start $number
            set from {}
            while 1 {
                set next {}
                foreach node [lrange [dict get $pieces $start words] 1 2] {
                    if {$node ne $from && [dict exists $inner $node]} {
                        set other [lsearch -inline -not [dict get $inner $node] $start]
                        set next [list $other $node]
                        break
                    }
                }
                if {$next eq "" || [lindex $next 0] == $number} { break }
                lassign $next start from
            }
            set order [list $start]
            set nodes {}
            lassign [lrange [dict get $pieces $start words] 1 2] n1 n2
            set end_a [expr {[dict exists $inner $n1] ? $n2 : $n1}]
            set current $start
            set at [expr {$end_a eq $n1 ? $n2 : $n1}]
            while {[dict exists $inner $at]} {
                set other [lsearch -inline -not [dict get $inner $at] $current]
                if {$other in $order} { error "a closed loop of rsil pieces at $at" }
                lappend nodes $at
                lappend order $other
                set current $other
                lassign [lrange [dict get $pieces $current words] 1 2] n1 n2
                set at [expr {$at eq $n1 ? $n2 : $n1}]
            }
            set end_b $at
            foreach member $order { dict set done $member 1 }
            if {[llength $order] < max(2, $min_pieces)} { continue }

            set count [llength $order]
            set length 0.0
            foreach member $order {
                set length [expr {$length + [Value [dict get $pieces $member parameters l]]}]
            }
            set first [dict get $pieces [lindex $order 0]]
            set parameters [dict get $first parameters]
            dict set parameters l [format %.6gu [expr {$length * 1e6}]]
            set words [list [lindex [dict get $first words] 0] $end_a $end_b [lindex [dict get $first words] 3] rsil]
            dict for {name value} $parameters { lappend words "$name=$value" }
            dict set replace [lindex $order 0] [join $words]
            foreach member [lrange $order 1 end] { dict set drop $member 1 }
            set half [expr {[llength $nodes] / 2.0}]
            set position 0
            foreach node $nodes {
                dict set move $node [expr {$position < $half ? $end_a : $end_b}]
                incr position
            }
            incr chains
            incr removed [expr {$count - 1}]
        }

        # REWRITE
        lappend result $line
        set number 0
        foreach entry $body {
            if {[dict exists $replace $number]} {
                lappend result [dict get $replace $number]
            } elseif {![dict exists $drop $number]} {
                set words [regexp -all -inline {\S+} $entry]
                if {[string tolower [string index [lindex $words 0] 0]] eq "c" && [llength $words] >= 4} {
                    set a [lindex $words 1]
                    set b [lindex $words 2]
                    if {[dict exists $move $a]} { set a [dict get $move $a] }
                    if {[dict exists $move $b]} { set b [dict get $move $b] }
                    if {$a ne $b} {
                        lappend result [join [list [lindex $words 0] $a $b {*}[lrange $words 3 end]]]
                    }
                } else {
                    lappend result $entry
                }
            }
            incr number
        }
        lappend result [lindex $lines $index]
        incr index
    }
    return [list [join $result \n] $chains $removed]
}

proc reduce::file {in out} {
    if {![::file isfile $in] || ![::file readable $in]} {
        error "cannot read netlist $in"
    }
    set fh [open $in]
    set text [read $fh]
    close $fh
    lassign [fingers $text] text fingers dropped
    lassign [series $text] text chains pieces
    set fh [open $out w]
    puts $fh "* [::file tail $in] reduced by tcl/reduce.tcl"
    puts $fh $text
    close $fh
    return [list $fingers $dropped $chains $pieces]
}

if {[info exists argv0] && [::file tail $argv0] eq "reduce.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/reduce.tcl IN.spice OUT.spice"
        exit 2
    }
    if {[catch {reduce::file {*}$argv} result]} {
        puts stderr "reduce: $result"
        exit 1
    }
    lassign $result fingers dropped chains pieces
    puts "[lindex $argv 1]: $fingers fingers merged, $dropped shorted dummies left out, $pieces rsil pieces folded into $chains resistors"
}
