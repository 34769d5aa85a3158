namespace eval siemix_core {
    # FLOORPLAN
    # The tank pair, the bank and the mixer share one centre line, the mirror line of the
    # balun's cascode and its dummy, so the two tank ends are routed as mirror images.
    variable axis 135.0
    variable balun_mirror 114.94    ;# between M2 and the dummy, in balun coordinates
    variable bank_y 84.0
    variable mixer_y 200.0
    variable column_x 12.0          ;# bias and power-down cells
    variable top_y 283.0

    # SUPPLY TRUNKS
    # Every current of the core except the balun's, which flows through the coils, comes
    # down these: about 1.2 mA in high gain, of which 0.9 mA is the mixer's. At 4 um they
    # carry a seventh of the kit's 2 mA/um for Metal3 and Metal4 at 105 C.
    variable vdd_trunk {0.5 4.5}    ;# Metal4
    variable vss_trunk {5.5 9.5}    ;# Metal3

    # CHANNELS
    # Metal3 tracks run along the channels and Metal2 drops reach the pins, so any drop
    # crosses any track.
    variable track_width 0.4
    variable lower_tracks {code0 71.4 code1 72.3 code2 73.2 code3 74.1 vb1 75.9 vcas 78.6}
    variable upper_tracks {vrf 187.4 vtail 188.3 hg 189.2 hgb 190.1 pd 191.0 pdb 191.9
        vb1 192.8 vcas 193.7}
    variable bank_vss_y {80.6 81.4}         ;# Metal3
    variable bank_vdd_y {82.0 82.8}         ;# Metal4
    variable mixer_vss_y {196.0 199.0}      ;# Metal3, the mixer's 0.9 mA

    # TANK PAIR
    # TopMetal1 from the balun's drains to the bank rails and on to the mixer's input
    # plates. Every fF on the tank ends costs bank range, so the runs are 2 um wide, a
    # little over the 1.64 um minimum, and widen only where they land on a pin.
    variable tank_width 2.0
    variable fan_y 72.0             ;# balun outputs out to the bank rails
    variable jog_y 188.0            ;# bank rails out to the mixer inputs
    variable rail_x 29.5            ;# bank rails either side of the axis
    variable input_x 39.4           ;# mixer input plates either side of the axis

    # BIAS LINES
    variable vb1_x 88.5             ;# Metal2 up from the balun's gate bias
    variable vcas_x 85.0            ;# TopMetal1 up from the cascode decoupling
    variable vcas_rise {90.06 94.06}    ;# off the decoupling plate, left of the tank pair
    variable vcas_y {77.5 79.5}
    variable hg_x 190.3             ;# Metal2 up the mixer's right side
    variable lo_x {77.0 79.0}       ;# lop and lon up to the top edge

    variable placed {}
    variable drops {}
}

# PLACEMENT
# Orientation 0 keeps a cell as drawn; 270 turns it a quarter counter-clockwise.
proc siemix_core::place {cell name x y orientation} {
    variable placed
    set instance [getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    select cell $instance
    identify $name
    select clear
    dict set placed $cell [list $x $y $orientation]
}

proc siemix_core::point {cell px py} {
    variable placed
    lassign [dict get $placed $cell] x y orientation
    switch -- $orientation {
        0 { return [list [expr {$x + $px}] [expr {$y + $py}]] }
        270 { return [list [expr {$x - $py}] [expr {$y + $px}]] }
        default { error "orientation $orientation is not handled" }
    }
}

# A leaf port as {layer x1 y1 x2 y2} in the top cell.
proc siemix_core::port {cell name} {
    lassign [core::port_of $cell $name] layer x1 y1 x2 y2
    lassign [point $cell $x1 $y1] ax ay
    lassign [point $cell $x2 $y2] bx by
    return [list $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc siemix_core::centre {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# WIRES

interp alias {} siemix_core::rect {} core::rect

proc siemix_core::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc siemix_core::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A Metal2 drop of one net. Drops of two nets that would touch stop the build.
proc siemix_core::drop {net x y1 y2 {width 0.3}} {
    variable drops
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    foreach other $drops {
        lassign $other other_net ox oy1 oy2 owidth
        if {$other_net ne $net && abs($ox - $x) < ($width + $owidth) / 2.0 + 0.3
                && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} {
            error "the $net drop at x = $x meets the $other_net drop at x = $ox"
        }
    }
    lappend drops [list $net $x $y1 $y2 $width]
    vwire metal2 $x $y1 $y2 $width
}

# A via area between two metals, with both metals over it.
proc siemix_core::via_area {level x1 y1 x2 y2} {
    set upper [expr {$level + 1}]
    foreach layer [list metal$level [expr {$upper == 6 ? "metal6" : "metal$upper"}]] {
        rect $layer $x1 $y1 $x2 $y2
    }
    rect via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# Single vias from Metal3 up to TopMetal1 at one point.
proc siemix_core::rise {x y} {
    core::stack 3 5 $x $y
    rect metal5 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    core::top_via $x $y
}

# A leaf pin on one edge of its cell reached by a Metal2 drop from a Metal3 track.
proc siemix_core::to_track {cell name net track_y} {
    set rect [port $cell $name]
    lassign $rect layer x1 y1 x2 y2
    lassign [centre $rect] x y
    if {$layer ni {metal2 metal3}} {
        error "$cell pin $name is on $layer, not Metal2 or Metal3"
    }
    if {$layer eq "metal3"} {
        core::via 2 $x $y
    }
    drop $net $x $y $track_y
    core::via 2 $x $track_y
    return $x
}

proc siemix_core::track {layer y x1 x2} {
    variable track_width
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    hwire $layer $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $track_width
}

# A port label of the top cell over a piece of metal of its own.
proc siemix_core::label_pin {index name layer x1 y1 x2 y2} {
    core::pin $index $name $layer $x1 $y1 $x2 $y2
}

# CELLS

proc siemix_core::cells {} {
    variable axis
    variable balun_mirror
    variable bank_y
    variable mixer_y
    variable column_x
    place siemix_balun xbalun [expr {$axis - $balun_mirror}] 0 0
    place siemix_bank xbank $axis $bank_y 270
    place siemix_mixer xmixer $axis $mixer_y 0
    place siemix_bias xbias $column_x $bank_y 0
    place siemix_pwrdn xpwrdn $column_x $mixer_y 0
}

# TANK PAIR
# Each step is drawn for outp and mirrored for outn, so both ends see the same length,
# width and crossings.
proc siemix_core::tank {} {
    variable axis
    variable bank_y
    variable mixer_y
    variable tank_width
    variable fan_y
    variable jog_y
    variable rail_x
    variable input_x
    set half [expr {$tank_width / 2.0}]
    set fan1 $fan_y
    set fan2 [expr {$fan_y + $tank_width}]
    set jog1 $jog_y
    set jog2 [expr {$jog_y + $tank_width}]

    lassign [port siemix_balun outp] - px1 py1 px2 py2
    set pad [expr {($px2 - $px1) / 2.0}]
    set drain_x [expr {$axis - ($px1 + $px2) / 2.0}]
    lassign [port siemix_bank outp] - - rail1 - rail2

    foreach side {-1 1} {
        set drain [expr {$axis + $side * $drain_x}]
        set rail [expr {$axis + $side * $rail_x}]
        set input [expr {$axis + $side * $input_x}]

        # drain pin up to TopMetal1
        rect metal5 [expr {$drain - $pad}] $py1 [expr {$drain + $pad}] [expr {$fan1 + 0.9}]
        via_area 5 [expr {$drain - $pad + 0.1}] [expr {$fan1 - 1.3}] \
            [expr {$drain + $pad - 0.1}] [expr {$fan1 + 0.8}]
        rect metal6 [expr {$drain - $pad}] [expr {$fan1 - 1.8}] [expr {$drain + $pad}] $fan2

        # out to the rail and up its near end
        rect metal6 [expr {$drain}] $fan1 [expr {$rail - $side * $half}] $fan2
        rect metal6 [expr {$rail - $half}] $fan1 [expr {$rail + $half}] [expr {$rail1 + 2.0}]

        # from its far end out to the mixer input, whose TopMetal1 above the pin is the
        # RF gate plate, so the pair comes in on Metal5
        rect metal6 [expr {$rail - $pad}] [expr {$rail2 - 2.0}] [expr {$rail + $pad}] $jog2
        rect metal6 [expr {$rail - $side * $pad}] $jog1 $input $jog2
        rect metal6 [expr {$input - $half}] $jog1 [expr {$input + $half}] [expr {$mixer_y - 3.1}]
        rect metal6 [expr {$input - $pad}] [expr {$mixer_y - 3.1}] [expr {$input + $pad}] \
            [expr {$mixer_y - 1.0}]
        via_area 5 [expr {$input - $pad + 0.1}] [expr {$mixer_y - 3.0}] \
            [expr {$input + $pad - 0.1}] [expr {$mixer_y - 1.1}]
        rect metal5 [expr {$input - $pad}] [expr {$mixer_y - 3.1}] [expr {$input + $pad}] \
            [expr {$mixer_y + 0.5}]
    }
    set left [expr {$axis - $drain_x}]
    label_pin 7 outp metal6 [expr {$left - 8.0}] $fan1 [expr {$left - 4.0}] $fan2
    label_pin 8 outn metal6 [expr {2 * $axis - $left + 4.0}] $fan1 [expr {2 * $axis - $left + 8.0}] $fan2
}

# SUPPLIES

proc siemix_core::supplies {} {
    variable vdd_trunk
    variable vss_trunk
    variable top_y
    variable column_x
    variable bank_vss_y
    variable bank_vdd_y
    variable mixer_vss_y
    variable axis
    variable mixer_y
    lassign $vdd_trunk vdd1 vdd2
    lassign $vss_trunk vss1 vss2

    rect metal4 $vdd1 0 $vdd2 $top_y
    rect metal3 $vss1 0 $vss2 $top_y

    # balun rails, Metal5, along its bottom edge
    lassign [port siemix_balun vdd] - x1 y1 x2 y2
    rect metal5 $vdd1 $y1 $x2 $y2
    via_area 4 [expr {$vdd1 + 0.2}] [expr {$y1 + 0.2}] [expr {$vdd2 - 0.2}] [expr {$y2 - 0.2}]
    lassign [port siemix_balun vss] - x1 y1 x2 y2
    rect metal5 $vss1 $y1 $x2 $y2
    set mid [expr {($vss1 + $vss2) / 2.0}]
    via_area 4 [expr {$vss1 + 0.2}] [expr {$y1 + 0.2}] [expr {$vss2 - 0.2}] [expr {$y2 - 0.2}]
    via_area 3 [expr {$vss1 + 0.2}] [expr {$y1 + 0.2}] [expr {$vss2 - 0.2}] [expr {$y2 - 0.2}]

    # bias and power-down rails, Metal3 pins on their left edges
    foreach cell {siemix_bias siemix_pwrdn} {
        lassign [port $cell vss] layer x1 y1 x2 y2
        rect metal3 $vss1 $y1 $x2 $y2
        lassign [port $cell vdd] layer x1 y1 x2 y2
        rect metal3 [expr {$vss2 + 0.7}] $y1 $x2 $y2
        via_area 3 [expr {$vss2 + 0.7}] $y1 [expr {$column_x - 0.3}] $y2
        rect metal4 $vdd1 $y1 [expr {$column_x - 0.3}] $y2
    }

    # bank drivers, Metal1 rails near its bottom edge
    lassign [port siemix_bank vdd] - x1 y1 x2 y2
    lassign $bank_vdd_y v1 v2
    set x [expr {$x1 + 1.0}]
    rect metal1 [expr {$x - 0.5}] [expr {$v1 - 0.1}] [expr {$x + 0.5}] [expr {$y1 + 0.5}]
    rect metal4 $vdd1 $v1 [expr {$x + 0.5}] $v2
    core::stack 1 4 $x [expr {($v1 + $v2) / 2.0}]
    lassign [port siemix_bank vss] - x1 y1 x2 y2
    lassign $bank_vss_y s1 s2
    set x [expr {$x2 + 2.0}]
    rect metal1 [expr {$x2 - 0.5}] $y1 [expr {$x + 0.5}] $y2
    rect metal1 [expr {$x - 0.5}] [expr {$s1 - 0.1}] [expr {$x + 0.5}] $y2
    rect metal3 $vss1 $s1 [expr {$x + 0.5}] $s2
    core::stack 1 3 $x [expr {($s1 + $s2) / 2.0}]

    # mixer, from its Metal3 vss rail
    lassign [port siemix_mixer vss] - x1 y1 x2 y2
    lassign $mixer_vss_y m1 m2
    rect metal3 $vss1 $m1 [expr {$x2 + 1.5}] $m2
    rect metal3 [expr {$x1 - 0.5}] $m1 [expr {$x2 + 1.5}] [expr {$mixer_y + 1.0}]

    label_pin 1 vdd metal4 $vdd1 [expr {$top_y - 2.0}] $vdd2 $top_y
    label_pin 2 vss metal3 $vss1 [expr {$top_y - 2.0}] $vss2 $top_y
}

# CONTROL AND BIAS LINES

proc siemix_core::lines {} {
    variable lower_tracks
    variable upper_tracks
    variable vss_trunk
    variable vb1_x
    variable vcas_x
    variable vcas_rise
    variable vcas_y
    variable hg_x
    variable mixer_y
    lassign $vss_trunk vss1 vss2
    set edge_x [expr {$vss2 + 1.0}]

    # code lines, from the bank's driver edge to the left edge
    foreach k {0 1 2 3} {
        set y [dict get $lower_tracks code$k]
        set x [to_track siemix_bank code$k code$k $y]
        track metal3 $y $edge_x $x
        core::via 2 $edge_x $y
        hwire metal2 $y 0 $edge_x 0.3
        label_pin [expr {16 + $k}] code$k metal2 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
    }

    # vb1 from the balun's gate bias resistor, up beside the bank
    lassign [port siemix_balun vb1] - x1 y1 x2 y2
    rect metal2 $x1 $y1 [expr {$vb1_x + 0.15}] $y2
    drop vb1 $vb1_x $y1 [dict get $upper_tracks vb1]
    set y [dict get $lower_tracks vb1]
    track metal3 $y [to_track siemix_bias vb1 vb1 $y] $vb1_x
    core::via 2 $vb1_x $y
    set y [dict get $upper_tracks vb1]
    track metal3 $y [to_track siemix_pwrdn vb1 vb1 $y] $vb1_x
    core::via 2 $vb1_x $y

    # vcas from the decoupling plate, up beside the bank on TopMetal1
    lassign $vcas_rise r1 r2
    lassign $vcas_y c1 c2
    lassign [port siemix_balun vcas] - x1 y1 x2 y2
    rect metal6 $r1 [expr {$y1 + 1.0}] $r2 $c2
    rect metal6 [expr {$vcas_x - 1.0}] $c1 $r2 $c2
    set y [dict get $lower_tracks vcas]
    track metal3 $y [to_track siemix_bias vcas vcas $y] $vcas_x
    rise $vcas_x $y
    set top [dict get $upper_tracks vcas]
    vwire metal6 $vcas_x $c1 [expr {$top + 1.0}] 2.0
    track metal3 $top [to_track siemix_pwrdn vcas vcas $top] $vcas_x
    rise $vcas_x $top

    # bias and mode lines between the bias and power-down cells and the mixer
    foreach net {vrf vtail hg hgb pd pdb} {
        set y [dict get $upper_tracks $net]
        set xs [list [to_track siemix_bias $net $net $y] [to_track siemix_pwrdn $net $net $y]]
        if {$net in {vrf vtail}} {
            lappend xs [to_track siemix_mixer $net $net $y]
        }
        if {$net eq "hg"} {
            lappend xs $hg_x
            core::via 2 $hg_x $y
            lassign [port siemix_mixer hg] - x1 y1 x2 y2
            drop hg $hg_x $y [expr {$y2}]
            rect metal2 $x1 $y1 [expr {$hg_x + 0.15}] $y2
        }
        track metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # reference and control inputs to the left edge
    foreach {cell name index} {siemix_bias iref 13 siemix_pwrdn en 14 siemix_pwrdn mode 15} {
        set rect [port $cell $name]
        lassign $rect layer x1 y1 x2 y2
        lassign [centre $rect] x y
        if {$layer eq "metal3"} {
            # the via sits outside the cell, clear of its own Metal2
            rect metal3 [expr {$x1 - 1.0}] $y1 $x2 $y2
            set x [expr {$x1 - 0.8}]
            core::via 2 $x $y
        }
        hwire metal2 $y 0 $x 0.3
        label_pin $index $name metal2 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
    }
}

# LO, IF AND COIL PINS

proc siemix_core::pins {} {
    variable lo_x
    variable top_y
    variable mixer_y
    variable vdd_trunk

    # LO pair up the left of the mixer to the top edge
    foreach name {lop lon} x $lo_x index {9 10} {
        lassign [port siemix_mixer $name] - x1 y1 x2 y2
        rect metal4 [expr {$x - 0.3}] $y1 $x2 $y2
        rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $top_y
        label_pin $index $name metal4 [expr {$x - 0.3}] [expr {$top_y - 1.0}] [expr {$x + 0.3}] $top_y
    }

    # mixer supply from the power-down header
    lassign [port siemix_pwrdn vmix] layer x1 y1 x2 y2
    lassign [port siemix_mixer vdd] - mx1 my1 mx2 my2
    set x [expr {[lindex $lo_x 0] - 2.0}]
    if {$layer eq "metal5"} {
        via_area 4 [expr {$x2 - 1.0}] $y1 $x2 $y2
        via_area 3 [expr {$x2 - 1.0}] $y1 $x2 $y2
    } elseif {$layer ne "metal3"} {
        error "siemix_pwrdn pin vmix is on $layer, not Metal3 or Metal5"
    }
    rect metal3 $x1 $y1 [expr {$x + 0.8}] $y2
    rect metal3 [expr {$x - 0.8}] [expr {min($y1, $my1)}] [expr {$x + 0.8}] [expr {max($y2, $my2)}]
    rect metal3 [expr {$x - 0.8}] $my1 $mx2 $my2

    # IF outputs at the top edge
    foreach name {ifp ifn} index {11 12} {
        lassign [port siemix_mixer $name] layer x1 y1 x2 y2
        label_pin $index $name $layer $x1 [expr {$top_y - 1.0}] $x2 $top_y
    }

    # RF input and the coil ends of the balun
    lassign [port siemix_balun rfin] - x1 y1 x2 y2
    set mid [expr {($y1 + $y2) / 2.0}]
    rect metal6 0 $y1 $x2 [expr {$mid - 0.9}]
    label_pin 3 rfin metal6 0 $y1 2.0 [expr {$mid - 0.9}]
    lassign [port siemix_balun lgin] - x1 y1 x2 y2
    rect metal5 0 [expr {$mid + 0.9}] $x2 $y2
    label_pin 4 lgin metal5 0 [expr {$mid + 0.9}] 2.0 $y2
    foreach name {gate src} index {5 6} {
        label_pin $index $name {*}[port siemix_balun $name]
    }
}

# CELL

proc siemix_core::draw {} {
    variable drops
    set drops {}
    cells
    tank
    supplies
    lines
    pins
}
