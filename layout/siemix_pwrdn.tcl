namespace eval siemix_pwrdn {
    variable width 30.6
    variable vss_y {0.9 2.9}        ;# vss rail over the substrate tie
    variable vdd_y {11.0 13.0}      ;# vdd rail over the well tie
    variable nmos_top 5.4           ;# top edge of every NMOS diffusion
    variable pmos_bottom 8.2        ;# bottom edge of every logic PMOS diffusion
    variable track_y {5.85 6.45 7.05 7.65}

    # logic columns: name, x, NMOS width, PMOS width
    variable columns {
        mode_1 2.0 0.5 1
        mode_2 3.8 0.5 1
        en_1 5.6 0.5 1
        pdb 7.4 1 2.5
        en_2 9.2 0.5 1
        pd 11.0 1 2.5
        nand_b 12.8 1 1
        nand_a 14.6 1 1
        hg 16.4 1 2.5
        hgb 18.2 1 2.5
    }

    # gate inputs and outputs of each net on its channel track
    variable nets {
        en 0 {pin en_1}
        mode 1 {pin mode_1}
        modeb 1 {mode_1 mode_2}
        modebuf 2 {mode_2 nand_b}
        enb 1 {en_1 pdb en_2}
        enable 0 {en_2 pd nand_a}
        hgn 1 {nand_b hg}
        hg 0 {hg hgb}
        pd 3 {pd riser}
    }

    variable clamp_x {22.0 24.0 26.0 28.0}
    variable clamp_nets {vb1 vcas vrf vtail}
    variable riser_x 29.6           ;# pd up to the header gate

    variable header_x 17.6
    variable header_bottom 13.35    ;# header diffusion
    variable header_fingers 40
    variable header_pitch 0.56
    variable strap_y {19.2 22.2}    ;# vmix strap over the header drains
}

# HELPERS

interp alias {} siemix_pwrdn::rect {} core::rect
interp alias {} siemix_pwrdn::pin {} core::pin
interp alias {} siemix_pwrdn::via {} core::via
interp alias {} siemix_pwrdn::stack {} core::stack
interp alias {} siemix_pwrdn::tie {} core::tie

proc siemix_pwrdn::device {generator x y args} {
    core::instance $generator $x $y [list doports 0 {*}$args]
}

# Single-finger devices with the gate contact facing the channel. The generator origin
# sits 0.095 um off the diffusion centre when only one side is contacted.
proc siemix_pwrdn::nmos {x top width} {
    device sg13_lv_nmos $x [expr {$top - $width / 2.0 + 0.095}] w $width l 0.13 topc 1 botc 0 viagate 0
    return [expr {$top - $width}]
}

proc siemix_pwrdn::pmos {x bottom width} {
    device sg13_lv_pmos $x [expr {$bottom + $width / 2.0 - 0.095}] w $width l 0.13 topc 0 botc 1 viagate 0
    return [expr {$bottom + $width}]
}

proc siemix_pwrdn::column_x {name} {
    variable columns
    foreach {column x nmos_width pmos_width} $columns {
        if {$column eq $name} {return $x}
    }
    error "no logic column $name"
}

proc siemix_pwrdn::track {index} {
    variable track_y
    lindex $track_y $index
}

# Rail of metal1 and metal3 joined by stacked vias, open where metal2 lines cross it.
proc siemix_pwrdn::rail {x1 y1 x2 y2 skip} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.0}]} {
        set clear 1
        foreach avoid $skip {
            if {abs($x - $avoid) < 0.7} {set clear 0}
        }
        if {$clear} {
            stack 1 3 $x [expr {$y - 0.5}]
            stack 1 3 $x [expr {$y + 0.5}]
        }
    }
}

# Metal2 line from a drain down to a pin on the bottom edge, widened below the device.
proc siemix_pwrdn::drop {x bottom} {
    rect metal2 [expr {$x - 0.1}] [expr {$bottom - 0.3}] [expr {$x + 0.1}] [expr {$bottom + 0.3}]
    rect metal2 [expr {$x - 0.18}] 0 [expr {$x + 0.18}] [expr {$bottom - 0.3}]
}

# LOGIC
# Each column is an NMOS under a PMOS with their gates joined across the channel. The
# left stubs go to the rails and the right stubs are the output, joined by a metal2 strip.
# The nand keeps nand_b's drain off the strip and runs nand_mid under the diffusions.
proc siemix_pwrdn::logic {} {
    variable columns
    variable nmos_top
    variable pmos_bottom
    variable vss_y
    variable vdd_y
    set vss_top [lindex $vss_y 1]
    set vdd_bottom [lindex $vdd_y 0]
    set bottoms {}

    foreach {name x nmos_width pmos_width} $columns {
        set bottom [nmos $x $nmos_top $nmos_width]
        set top [pmos $x $pmos_bottom $pmos_width]
        dict set bottoms $name $bottom
        rect metal1 [expr {$x - 0.13}] [expr {$nmos_top + 0.14}] [expr {$x + 0.13}] [expr {$pmos_bottom - 0.14}]

        # sources to the rails; the short source stubs get enough metal2 for its minimum area
        if {$nmos_width < 1} {
            rect metal2 [expr {$x - 0.355}] [expr {$bottom - 0.3}] [expr {$x - 0.155}] [expr {$bottom + 0.1}]
        }
        if {$name ne "nand_a"} {
            rect metal1 [expr {$x - 0.405}] [expr {$vss_top - 0.1}] [expr {$x - 0.105}] [expr {$bottom + 0.1}]
        }
        rect metal1 [expr {$x - 0.405}] [expr {$top - 0.1}] [expr {$x - 0.105}] [expr {$vdd_bottom + 0.1}]

        set out [expr {$x + 0.255}]
        if {$name eq "nand_b"} {
            rect metal2 [expr {$out - 0.1}] [expr {[track 1] - 0.145}] [expr {$out + 0.1}] [expr {$pmos_bottom + 0.2}]
        } else {
            rect metal2 [expr {$out - 0.1}] [expr {$nmos_top - 0.2}] [expr {$out + 0.1}] [expr {$pmos_bottom + 0.2}]
        }
    }

    # nand_mid
    set left [expr {[column_x nand_b] + 0.255}]
    set right [expr {[column_x nand_a] - 0.255}]
    set bottom [dict get $bottoms nand_b]
    foreach x [list $left $right] {
        rect metal1 [expr {$x - 0.15}] 3.9 [expr {$x + 0.15}] [expr {$bottom + 0.1}]
    }
    rect metal1 [expr {$left - 0.15}] 3.9 [expr {$right + 0.15}] 4.12

    # outputs down to their pins
    foreach name {pdb pd hg hgb} {
        drop [expr {[column_x $name] + 0.255}] [dict get $bottoms $name]
    }
}

# CHANNEL
# One metal3 track a net between the NMOS and PMOS rows. An output lands from its strip,
# an input drops beside its gate line and steps across on metal1.
proc siemix_pwrdn::channel {} {
    variable nets
    variable riser_x
    foreach {net index ends} $nets {
        set y [track $index]
        set xs {}
        set driver [lindex $ends 0]
        if {$driver eq "pin"} {
            lappend xs 0.145
        } else {
            set x [expr {[column_x $driver] + 0.255}]
            lappend xs $x
            via 2 $x $y
        }
        foreach end [lrange $ends 1 end] {
            if {$end eq "riser"} {
                lappend xs $riser_x
                via 2 $riser_x $y
            } else {
                set gate [column_x $end]
                set x [expr {$gate - 0.6}]
                lappend xs $x
                stack 1 3 $x $y
                rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] $gate [expr {$y + 0.105}]
            }
        }

        # the nand's pull-ups both drive hgn
        if {$net eq "hgn"} {
            set x [expr {[column_x nand_a] + 0.255}]
            lappend xs $x
            via 2 $x $y
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.145}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.15}]
    }
}

# CLAMPS
# Each clamp sits over the pin of its bias node, so a bias line runs only from the drain
# straight down across the vss rail. Their gates share one strip that pd reaches from the
# channel above, away from the bias lines.
proc siemix_pwrdn::clamps {} {
    variable clamp_x
    variable nmos_top
    variable vss_y
    set vss_top [lindex $vss_y 1]

    foreach x $clamp_x {
        set bottom [nmos $x $nmos_top 2]
        rect metal1 [expr {$x - 0.405}] [expr {$vss_top - 0.1}] [expr {$x - 0.105}] [expr {$bottom + 0.1}]
        drop [expr {$x + 0.255}] $bottom
    }
    set first [lindex $clamp_x 0]
    set last [lindex $clamp_x end]
    rect metal1 [expr {$first - 0.13}] [expr {$nmos_top + 0.14}] [expr {$last + 0.13}] [expr {$nmos_top + 0.34}]
    rect metal1 [expr {$first - 0.13}] [expr {$nmos_top + 0.14}] [expr {$first + 0.13}] [track 3]
    stack 1 3 $first [track 3]
}

# MIXER SUPPLY HEADER
# The header carries the mixer current, 0.88 mA in high gain. The SG13G2 Process
# Specification (section 2.15, Maximum Current Densities) allows 0.36 mA in a Metal1 line
# up to 0.36 um wide, 2 mA/um on Metal2 to Metal5 and 0.4 mA a via. The 21 source and
# 20 drain columns carry at most 44 uA each. The vmix strap is 3 um of Metal3 (6 mA) with
# three vias a drain column, and the vdd rail is 2 um of Metal1 (2 mA) under 2 um of
# Metal3 (4 mA). Strap and rail add about 0.5 mV to the header's own drop.
proc siemix_pwrdn::header {} {
    variable header_x
    variable header_bottom
    variable header_fingers
    variable header_pitch
    variable strap_y
    variable vdd_y
    variable riser_x
    variable width
    set top [expr {$header_bottom + 5.0}]
    lassign $strap_y strap_bottom strap_top

    device sg13_lv_pmos $header_x [expr {$header_bottom + 2.595}] w 5 l 0.18 nf $header_fingers \
        conn_gates 1 topc 1 botc 0 viagate 0

    # sources down into the vdd rail, drains up to the vmix strap
    for {set j 0} {$j <= $header_fingers} {incr j} {
        set x [expr {$header_x + ($j - $header_fingers / 2.0) * $header_pitch}]
        if {$j % 2} {
            rect metal2 [expr {$x - 0.1}] [expr {$top - 0.2}] [expr {$x + 0.1}] [expr {$strap_top - 0.1}]
            foreach y {19.7 20.7 21.7} {
                via 2 $x $y
            }
        } else {
            rect metal1 [expr {$x - 0.15}] [expr {[lindex $vdd_y 1] - 0.1}] [expr {$x + 0.15}] [expr {$header_bottom + 0.1}]
        }
    }
    set left [expr {$header_x - $header_fingers / 2.0 * $header_pitch - 0.15}]
    rect metal3 $left $strap_bottom $width $strap_top

    # pd from the channel to the gate strip
    set gate [expr {$top + 0.22}]
    set end [expr {$header_x + $header_fingers / 2.0 * $header_pitch - 0.2}]
    rect metal1 $end [expr {$top + 0.14}] $riser_x [expr {$top + 0.30}]
    rect metal2 [expr {$riser_x - 0.15}] [expr {[track 3] - 0.15}] [expr {$riser_x + 0.15}] [expr {$gate + 0.145}]
    via 1 $riser_x $gate
}

# SUPPLIES

proc siemix_pwrdn::supplies {} {
    variable width
    variable vss_y
    variable vdd_y
    variable columns
    variable clamp_x
    variable riser_x
    variable pmos_bottom
    variable header_bottom

    # vss over the substrate tie, open where the pin lines cross
    lassign $vss_y bottom top
    set crossings {}
    foreach name {pdb pd hg hgb} {
        lappend crossings [expr {[column_x $name] + 0.255}]
    }
    foreach x $clamp_x {
        lappend crossings [expr {$x + 0.255}]
    }
    tie psd psc 0.3 [expr {$bottom + 0.15}] [expr {$width - 0.3}] [expr {$top - 0.15}]
    rail 0 $bottom $width $top $crossings

    # vdd over the well tie, in one well with the logic PMOS and the header
    lassign $vdd_y bottom top
    rect nwell 1.0 [expr {$pmos_bottom - 0.31}] 29.3 [expr {$header_bottom + 5.31}]
    tie nsd nsc 1.4 [expr {$bottom + 0.15}] 28.9 [expr {$top - 0.15}]
    rail 0 $bottom $width $top [list $riser_x]
}

# CELL

proc siemix_pwrdn::draw {} {
    variable width
    variable vss_y
    variable vdd_y
    variable strap_y
    variable clamp_x
    variable clamp_nets

    logic
    channel
    clamps
    header
    supplies

    # PORTS
    pin 1 en metal3 0 [expr {[track 0] - 0.15}] 0.5 [expr {[track 0] + 0.15}]
    pin 2 mode metal3 0 [expr {[track 1] - 0.15}] 0.5 [expr {[track 1] + 0.15}]
    set index 3
    foreach name {pd pdb hg hgb} {
        set x [expr {[column_x $name] + 0.255}]
        pin $index $name metal2 [expr {$x - 0.18}] 0 [expr {$x + 0.18}] 0.6
        incr index
    }
    foreach x $clamp_x name $clamp_nets {
        set x [expr {$x + 0.255}]
        pin $index $name metal2 [expr {$x - 0.18}] 0 [expr {$x + 0.18}] 0.6
        incr index
    }
    pin 11 vmix metal3 [expr {$width - 1.0}] [lindex $strap_y 0] $width [lindex $strap_y 1]
    pin 12 vdd metal3 0 [lindex $vdd_y 0] 1.0 [lindex $vdd_y 1]
    pin 13 vss metal3 0 [lindex $vss_y 0] 1.0 [lindex $vss_y 1]
}
