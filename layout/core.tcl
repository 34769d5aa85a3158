namespace eval core {
    variable generated {}           ;# generated device cells by generator and parameters
}

# SHARED HELPERS

proc core::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum $value]
    }
    box values {*}$corners
    paint $layer
}

# Places a generated device with its own origin on (x, y) and returns the instance.
# Equal settings share one cell, across the blocks too.
proc core::instance {generator x y settings} {
    variable generated
    set parameters [sg13g2::${generator}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    set parameters [sg13g2::${generator}_check $parameters]
    set key [list $generator $parameters]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    }
    return [getcell [dict get $generated $key] child 0 0 \
        parent [format %.3fum $x] [format %.3fum $y]]
}

proc core::pin {index name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

namespace eval siemix_balun {
    variable bx 101.4 ;# lower left of M1, the origin of the block coordinates
    variable by 56.5
}

# HELPERS

proc siemix_balun::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Lower left of the generated cell lands on (x, y).
proc siemix_balun::device {generator name x y settings} {
    box values ${x}um ${y}um ${x}um ${y}um
    set parameters [sg13g2::${generator}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    magic::gencell sg13g2::$generator $name {*}$parameters
}

proc siemix_balun::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Relative to M1's lower left.
proc siemix_balun::local {layer x1 y1 x2 y2} {
    variable bx
    variable by
    rect $layer [expr {$bx + $x1}] [expr {$by + $y1}] [expr {$bx + $x2}] [expr {$by + $y2}]
}

proc siemix_balun::stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        local $layer $x1 $y1 $x2 $y2
    }
}

# SOURCE AND DRAIN BARS
# The 25 diffusion stubs of a 24-finger device sit on a 0.51 um pitch. Even stubs
# join the upper Metal3 bar and odd stubs the lower one.
proc siemix_balun::bars {x0 y0} {
    local metal3 $x0 [expr {$y0 + 0.6}] [expr {$x0 + 12.54}] [expr {$y0 + 2.6}]
    local metal3 $x0 [expr {$y0 + 3.1}] [expr {$x0 + 12.54}] [expr {$y0 + 5.1}]
    for {set stub 0} {$stub < 25} {incr stub} {
        set left [expr {$x0 + 0.05 + 0.51 * $stub}]
        if {$stub % 2 == 0} {
            local via2 $left [expr {$y0 + 3.25}] [expr {$left + 0.2}] [expr {$y0 + 4.95}]
        } else {
            local via2 $left [expr {$y0 + 0.75}] [expr {$left + 0.2}] [expr {$y0 + 2.45}]
        }
    }
}

# Joins the Metal2 gate bars at the top and bottom of a device to a strap at its side.
# A reach is as thin as the bar between its via pads. A full-height reach would leave
# a 0.11 um notch (M2.b) beside the first pad.
proc siemix_balun::gate_strap {x0 y0 side} {
    if {$side eq "left"} {
        set strap [list [expr {$x0 - 2.4}] [expr {$x0 - 0.6}]]
        set reach [list [expr {$x0 - 0.6}] [expr {$x0 + 0.3}]]
    } else {
        set strap [list [expr {$x0 + 13.14}] [expr {$x0 + 14.94}]]
        set reach [list [expr {$x0 + 12.24}] [expr {$x0 + 13.14}]]
    }
    lassign $strap s1 s2
    lassign $reach r1 r2
    local metal2 $s1 [expr {$y0 + 0.005}] $s2 [expr {$y0 + 5.735}]
    local metal2 $r1 [expr {$y0 + 0.05}] $r2 [expr {$y0 + 0.25}]
    local metal2 $r1 [expr {$y0 + 5.49}] $r2 [expr {$y0 + 5.69}]
}

proc siemix_balun::tie_ring {x1 y1 x2 y2} {
    set width 0.6
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        local psd [expr {$a - 0.07}] [expr {$b - 0.07}] [expr {$c + 0.07}] [expr {$d + 0.07}]
    }
    foreach side $sides {
        local psc {*}$side
    }
}

# DRAW

proc siemix_balun::draw {} {
    variable bx
    variable by
    set nmos {w 5 l 0.13 nf 24 conn_gates 1 guard 0 doports 0}

    # INPUT CAPACITOR AND BIAS RESISTOR
    set plate {w 29 l 29 doports 0}
    device cap_cmim xcb1 0 40.4 $plate
    device cap_cmim xcb2 31.8 40.4 $plate
    device cap_cmim xcb3 0 8.6 $plate
    device cap_cmim xcb4 31.8 8.6 $plate
    foreach {x1 y1 x2 y2} {29.0 50.5 33.0 60.5  29.0 18.7 33.0 28.7  10.1 37.6 20.1 41.6  41.9 37.6 51.9 41.6} {
        rect metal6 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} {30.0 50.5 32.0 60.5  30.0 18.7 32.0 28.7  10.1 38.6 20.1 40.6  41.9 38.6 51.9 40.6} {
        rect metal5 $x1 $y1 $x2 $y2
    }

    # Six pieces in series, both ends at the bottom.
    set length 58.905
    device rsil xrbias 63.6 9.5 [list w 0.5 l $length nx 6 bar 0 guard 0 vias 0 doports 0]
    set top [expr {9.5 + $length + 0.445}]
    foreach piece {0 2 4} {
        set x [expr {63.6 + 0.68 * $piece}]
        rect metal1 [expr {$x + 0.02}] $top [expr {$x + 1.16}] [expr {$top + 0.21}]
    }
    foreach piece {1 3} {
        set x [expr {63.6 + 0.68 * $piece}]
        rect metal1 [expr {$x + 0.02}] 9.545 [expr {$x + 1.16}] 9.755
    }
    rect metal1 62.2 9.545 64.08 9.755
    foreach layer {metal1 metal5 via1 via2 via3 via4} {
        rect $layer 62.2 9.2 63.2 10.2
    }
    rect metal5 61.8 9.2 63.2 10.2
    rect metal1 67.02 8.9 67.48 9.755
    rect via1 66.9 7.9 67.6 8.9

    # CASCODE DECOUPLING AND INPUT SHUNT
    set plate {w 25.5 l 25.5 doports 0}
    device cap_cmim xcvcas1 69.1 43.9 $plate
    device cap_cmim xcvcas2 69.1 8.6 $plate
    rect metal5 72.0 35.0 93.0 44.2
    rect metal6 75.0 34.0 90.0 45.2
    rect metal5 72.0 6.5 93.0 8.9
    device cap_cmim xcex 98.2 25.1 {w 27 l 27 doports 0}

    # GAIN STAGE
    device sg13_lv_nmos xm1 $bx $by $nmos
    device sg13_lv_nmos xm2 $bx [expr {$by + 6.74}] $nmos
    device sg13_lv_nmos xmdummy [expr {$bx + 14.54}] [expr {$by + 6.74}] $nmos
    select cell xmdummy
    sideways
    select clear

    bars 0 0
    bars 0 6.74
    bars 14.54 6.74
    gate_strap 0 0 left
    gate_strap 0 6.74 left
    gate_strap 14.54 6.74 right

    # mid, and its mirror image on vss under the dummy
    local metal3 0 3.1 12.54 9.34
    local metal3 14.54 3.1 27.08 9.34

    # src, down to the shunt capacitor
    stack {metal4 metal5} 0 0.6 12.54 2.6
    stack {via3 via4} 0.1 0.7 12.44 2.5
    local metal5 0 -3.5 12.54 2.6

    # outp and outn, mirrored about the gap between M2 and the dummy
    foreach x0 {0 14.54} {
        stack {metal4 metal5} $x0 9.84 [expr {$x0 + 12.54}] 11.84
        stack {via3 via4} [expr {$x0 + 0.1}] 9.94 [expr {$x0 + 12.44}] 11.74
        local metal5 [expr {$x0 + 4.27}] 9.84 [expr {$x0 + 8.27}] 14.1
    }

    # gate strap up to TopMetal1 and down onto the shunt capacitor
    stack {metal3 metal4 metal5 via2 via3 via4} -2.4 3.1 -0.6 5.1
    local via5 -2.3 3.3 -0.7 4.9
    local metal6 -2.62 -4.5 -0.38 5.22

    # vcas, and the same stack on vss beside the dummy
    stack {metal3 metal4 metal5 via2 via3 via4} -2.4 9.84 -0.6 11.84
    local via5 -2.3 10.04 -0.7 11.64
    local metal6 -2.62 9.72 -0.38 11.96
    rect metal6 94.0 [expr {$by + 9.72}] [expr {$bx - 0.38}] [expr {$by + 11.96}]
    stack {metal3 metal4 metal5 via2 via3 via4} 27.68 9.84 29.48 11.84

    # SUBSTRATE TIE
    # This ring is the only tie in the cell, for the gain stage and the substrate under the resistor.
    tie_ring -4.0 -1.6 31.08 14.1
    stack {via1 via2 via3 via4} -4.0 0.5 -3.4 7.5
    local metal5 -5.8 0.5 -3.4 7.5
    local metal2 29.48 7.4 31.08 11.8
    local via1 30.48 7.4 31.08 11.8
    local metal3 16.0 -1.6 25.6 3.1
    stack {via1 via2} 16.0 -1.6 25.6 -1.0

    # SUPPLY STRAPS
    rect metal5 0 0 132.48 3.0
    rect metal5 0 4.0 132.48 7.0

    # PORTS
    pin rfin metal6 0.8 18.7 2.8 28.7
    pin lgin metal5 0 18.7 0.6 28.7
    pin gate metal6 [expr {$bx - 2.62}] 53.0 [expr {$bx - 0.38}] 55.0
    pin src metal5 [expr {$bx + 1.0}] 53.5 [expr {$bx + 11.5}] 54.5
    pin outp metal5 [expr {$bx + 4.27}] 69.6 [expr {$bx + 8.27}] 70.6
    pin outn metal5 [expr {$bx + 18.81}] 69.6 [expr {$bx + 22.81}] 70.6
    pin vb1 metal2 66.9 7.9 67.6 8.9
    pin vcas metal6 94.0 [expr {$by + 9.72}] 96.0 [expr {$by + 11.96}]
    pin vdd metal5 0 0 2.0 3.0
    pin vss metal5 0 4.0 2.0 7.0
}

namespace eval siemix_bank {
    variable fixed_side 15.59       ;# fixed plate side (um), re-centred after extraction
    variable fixed_room 22.0        ;# largest fixed side the floorplan keeps room for
    variable plate_side {7.14 9.56 13.02 18.10}
    variable plate_length {7.13 9.55 13.01 18.10}   ;# finer trim of the section steps than the side
    variable half_fingers {2 4 8 16}
    variable piece_length 34.48     ;# 20 rsil pieces make one 10 kohm pull
    variable pieces 20
    variable piece_pitch 0.68
    variable bank_y 7.9             ;# near end of the resistor bodies
    variable rail_y {27.5 31.5}
    variable line_y 3.0
    variable line_pitch 0.5
    variable line_width 0.24
    variable unit_y -14.0           ;# driver of section 0, the others stack above it
    variable unit_pitch 7.2
    variable inverter_x {3.4 5.2}
    variable spine_x 8.7
    variable column_gap 1.2
}

# HELPERS

interp alias {} siemix_bank::rect {} core::rect
interp alias {} siemix_bank::pin {} core::pin

proc siemix_bank::device {generator name x y args} {
    select cell [core::instance $generator $x $y $args]
    identify $name
    select clear
}

# Magic cuts the contacts 0.05 um inside a tap contact area, so the diffusion is
# widened by 0.1 um to give Activ and the implant their enclosure.
proc siemix_bank::tie {diffusion contact x1 y1 x2 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $diffusion [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $contact $x1 $y1 $x2 $y2
}

proc siemix_bank::line_bottom {index} {
    variable line_y
    variable line_pitch
    expr {$line_y + $line_pitch * $index}
}

# Lines nest so that each leaves its group without crossing another: gate k is
# line k counted from the switches, codeb k is line 7 - k.
proc siemix_bank::line_index {net} {
    regexp {^([a-z]+)([0-9])$} $net -> kind section
    expr {$kind eq "gate" ? $section : 7 - $section}
}

# SWITCH SECTION
# Each switch is two halves of nf/2 fingers side by side. Half a puts drains on its
# even stubs and half b on its odd stubs, so drain and source carry the same
# diffusion. Drains are tapped upward to the outp plate, sources downward.
proc siemix_bank::section {k xc} {
    variable plate_side
    variable plate_length
    variable half_fingers
    variable piece_length
    variable pieces
    variable piece_pitch
    variable bank_y
    variable rail_y
    variable line_width

    set fingers [lindex $half_fingers $k]
    set side [lindex $plate_side $k]
    set half [expr {$fingers * 0.255 + 0.15}]
    set xa [expr {$xc - 0.21 - $half}]
    set xb [expr {$xc + 0.21 + $half}]
    set reach [expr {0.21 + 2 * $half}]
    set first [expr {$xc - ($pieces - 1) * $piece_pitch / 2.0}]
    set last [expr {2 * $xc - $first}]

    device sg13_lv_nmos xsw${k}a $xa 0 w 2.5 l 0.13 nf $fingers conn_gates 1
    device sg13_lv_nmos xsw${k}b $xb 0 w 2.5 l 0.13 nf $fingers conn_gates 1

    foreach s {1 -1} {
        foreach layer {metal1 metal2} {
            rect $layer [expr {$xa + $half - 0.2}] [expr {$s * 1.37}] \
                [expr {$xb - $half + 0.2}] [expr {$s * 1.57}]
        }
    }

    foreach s {1 -1} plate {cp cn} pull {rd rs} {
        set ycap [expr {$s * (1.2 + ($side + 1.2) / 2.0)}]

        # taps to the plate
        rect metal3 [expr {min($xc - $reach, $first - 0.25)}] [expr {$s * 0.4}] \
            [expr {$xc + $reach}] [expr {$s * 2.2}]
        rect metal4 [expr {$xc - $reach}] [expr {$s * 1.2}] [expr {$xc + $reach}] [expr {$s * 2.2}]
        for {set stub 0} {$stub <= $fingers} {incr stub} {
            foreach xh [list $xa $xb] parity {0 1} {
                set is_drain [expr {($stub + $parity) % 2 == 0}]
                if {$is_drain != ($s > 0)} continue
                set x [expr {$xh + ($stub - $fingers / 2.0) * 0.51}]
                rect via2 [expr {$x - 0.1}] [expr {$s * 0.45}] [expr {$x + 0.1}] [expr {$s * 1.05}]
            }
        }
        foreach via {via3 via4} {
            rect $via [expr {$xc - $reach + 0.1}] [expr {$s * 1.3}] \
                [expr {$xc + $reach - 0.1}] [expr {$s * 2.1}]
        }
        device cap_cmim x$plate$k $xc $ycap w $side l [lindex $plate_length $k]
        rect metal6 [expr {$xc - $side / 2.0 + 0.8}] $ycap [expr {$xc + $side / 2.0 - 0.8}] \
            [expr {$s * ([lindex $rail_y 0] + 0.5)}]

        # pull resistor, folded as a band of pieces joined by Metal1 at alternate ends
        device rsil x$pull$k $xc [expr {$s * ($bank_y + $piece_length / 2.0)}] \
            w 0.5 l $piece_length nx $pieces bar 0 guard 0 vias 0
        for {set piece 0} {$piece < $pieces - 1} {incr piece} {
            set x1 [expr {$first + $piece * $piece_pitch - 0.23}]
            set x2 [expr {$x1 + $piece_pitch + 0.46}]
            if {$piece % 2} {
                rect metal1 $x1 [expr {$s * ($bank_y - 0.5)}] $x2 [expr {$s * ($bank_y - 0.095)}]
            } else {
                set far [expr {$bank_y + $piece_length}]
                rect metal1 $x1 [expr {$s * ($far + 0.095)}] $x2 [expr {$s * ($far + 0.5)}]
            }
        }
        foreach x [list $first $last] {
            rect metal1 [expr {$x - 0.23}] [expr {$s * ($bank_y - 0.8)}] \
                [expr {$x + 0.23}] [expr {$s * ($bank_y - 0.095)}]
            rect metal2 [expr {$x - 0.2}] [expr {$s * ($bank_y - 0.75)}] \
                [expr {$x + 0.2}] [expr {$s * ($bank_y - 0.25)}]
            rect via1 [expr {$x - 0.1}] [expr {$s * ($bank_y - 0.7)}] \
                [expr {$x + 0.1}] [expr {$s * ($bank_y - 0.3)}]
        }
        rect metal3 [expr {$first - 0.25}] [expr {$s * 0.4}] \
            [expr {$first + 0.25}] [expr {$s * ($bank_y - 0.25)}]
        rect via2 [expr {$first - 0.1}] [expr {$s * ($bank_y - 0.7)}] \
            [expr {$first + 0.1}] [expr {$s * ($bank_y - 0.3)}]

        # gate and codeb leave their lines
        set top [expr {[line_bottom [line_index gate$k]] + $line_width}]
        rect metal2 [expr {$xc - 0.12}] [expr {$s * 1.4}] [expr {$xc + 0.12}] [expr {$s * $top}]
        set bottom [line_bottom [line_index codeb$k]]
        rect metal2 [expr {$last - 0.12}] [expr {$s * $bottom}] \
            [expr {$last + 0.12}] [expr {$s * ($bank_y - 0.25)}]
    }
    return [list $xc $last]
}

# DRIVERS
# One unit per section, code to codeb and codeb to gate, with the vss rail below
# and the NWell with its vdd rail above. The left stub of each device goes to its
# rail and the right stub is the output.
proc siemix_bank::driver {k} {
    variable unit_y
    variable unit_pitch
    variable inverter_x
    set y [expr {$unit_y + $k * $unit_pitch}]
    lassign $inverter_x u1 u2

    tie psd psc 2.2 [expr {$y - 0.1}] 8.1 [expr {$y + 0.5}]
    rect nwell 0.1 [expr {$y + 2.45}] 6.4 [expr {$y + 6.5}]
    tie nsd nsc 0.5 [expr {$y + 5.45}] 6.0 [expr {$y + 6.05}]

    foreach u [list $u1 $u2] stage {inv drv} {
        device sg13_lv_nmos xmn$stage$k $u [expr {$y + 1.6}] \
            w 1 l 0.13 topc 1 botc 0 viagate 0
        device sg13_lv_pmos xmp$stage$k $u [expr {$y + 3.85}] \
            w 2 l 0.13 topc 0 botc 1 viagate 0
        rect metal1 [expr {$u - 0.13}] [expr {$y + 2.145}] [expr {$u + 0.13}] [expr {$y + 2.805}]
        rect metal1 [expr {$u - 0.95}] [expr {$y + 2.145}] $u [expr {$y + 2.305}]
        rect metal1 [expr {$u - 0.95}] [expr {$y + 2.1}] [expr {$u - 0.6}] [expr {$y + 2.5}]
        rect via1 [expr {$u - 0.875}] [expr {$y + 2.2}] [expr {$u - 0.675}] [expr {$y + 2.4}]
        rect metal1 [expr {$u - 0.405}] [expr {$y + 0.3}] [expr {$u - 0.105}] [expr {$y + 1.1}]
        rect metal1 [expr {$u - 0.405}] [expr {$y + 4.8}] [expr {$u - 0.105}] [expr {$y + 5.6}]
        rect metal2 [expr {$u + 0.155}] [expr {$y + 1.035}] [expr {$u + 0.355}] [expr {$y + 4.915}]
    }

    # code in, codeb across
    rect metal2 0 [expr {$y + 2.2}] [expr {$u1 - 0.6}] [expr {$y + 2.5}]
    rect metal2 [expr {$u1 + 0.155}] [expr {$y + 2.2}] [expr {$u2 - 0.6}] [expr {$y + 2.5}]

    # outputs up to Metal4
    rect metal3 [expr {$u1 + 0.55}] [expr {$y + 2.1}] [expr {$u1 + 0.95}] [expr {$y + 2.6}]
    rect metal3 [expr {$u2 + 0.105}] [expr {$y + 3.45}] [expr {$u2 + 0.405}] [expr {$y + 4.15}]
    foreach via {via2 via3} {
        rect $via [expr {$u1 + 0.65}] [expr {$y + 2.25}] [expr {$u1 + 0.85}] [expr {$y + 2.45}]
        rect $via [expr {$u2 + 0.155}] [expr {$y + 3.5}] [expr {$u2 + 0.355}] [expr {$y + 4.1}]
    }
}

# CONTROL LINES
# Each net has a Metal3 spine beside the drivers, fed by a Metal4 jumper, and two
# Metal2 lines mirrored above and below the switches.
proc siemix_bank::lines {ends} {
    variable unit_y
    variable unit_pitch
    variable inverter_x
    variable spine_x
    variable line_width
    lassign $inverter_x u1 u2

    foreach k {0 1 2 3} {
        set y [expr {$unit_y + $k * $unit_pitch}]
        foreach net [list codeb$k gate$k] order {0 1} {
            set x [expr {$spine_x + 0.6 * (2 * $k + $order)}]
            set bottom [line_bottom [line_index $net]]
            set top [expr {$bottom + $line_width}]
            foreach s {1 -1} {
                rect metal2 [expr {$x - 0.15}] [expr {$s * $bottom}] [dict get $ends $net] [expr {$s * $top}]
                rect via2 [expr {$x - 0.1}] [expr {$s * $bottom}] [expr {$x + 0.1}] [expr {$s * $top}]
            }
            if {$order == 0} {
                lassign [list [expr {$u1 + 0.6}] [expr {$y + 2.2}] [expr {$y + 2.5}]] start y1 y2
            } else {
                lassign [list [expr {$u2 + 0.155}] [expr {$y + 3.45}] [expr {$y + 4.15}]] start y1 y2
            }
            rect metal4 $start $y1 [expr {$x + 0.15}] $y2
            rect metal3 [expr {$x - 0.15}] [expr {min($y1, -$top)}] [expr {$x + 0.15}] [expr {max($y2, $top)}]
            rect via3 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
        }
    }
}

# FIXED PLATES
# cfixa sits on the outp side and cfixb on the outn side. Their bottom plates cross
# in the gap between the two, each rising through TopVia1 into the other's top plate.
proc siemix_bank::fixed {xf} {
    variable fixed_side
    variable rail_y
    set side $fixed_side
    set ycap [expr {3.0 + ($side + 1.2) / 2.0}]

    foreach s {1 -1} name {xcfixa xcfixb} {
        device cap_cmim $name $xf [expr {$s * $ycap}] w $side l $side
        rect metal6 [expr {$xf - $side / 2.0 + 0.8}] [expr {$s * $ycap}] \
            [expr {$xf + $side / 2.0 - 0.8}] [expr {$s * ([lindex $rail_y 0] + 0.5)}]
        set x1 [expr {$xf - $s * 3.2}]
        set x2 [expr {$xf - $s * 0.9}]
        rect metal5 $x1 [expr {$s * 3.1}] $x2 [expr {-$s * 2.4}]
        rect metal6 $x1 [expr {-$s * 4.0}] $x2 [expr {-$s * 0.4}]
        rect via5 [expr {$xf - $s * 2.7}] [expr {-$s * 2.0}] [expr {$xf - $s * 1.4}] [expr {-$s * 0.9}]
    }
}

# CELL

proc siemix_bank::draw {} {
    variable fixed_room
    variable plate_side
    variable half_fingers
    variable pieces
    variable piece_pitch
    variable rail_y
    variable unit_y
    variable unit_pitch
    variable spine_x
    variable column_gap

    set left [expr {$spine_x + 7 * 0.6 + 0.75}]
    set rail_start $left
    set band [expr {$pieces * $piece_pitch / 2.0}]
    set ends {}
    foreach k {0 1 2 3} side $plate_side fingers $half_fingers {
        set half [expr {max($band, $side / 2.0 + 0.6, 0.21 + 2 * ($fingers * 0.255 + 0.15))}]
        set xc [expr {$left + $half}]
        lassign [section $k $xc] gate_end codeb_end
        dict set ends gate$k [expr {$gate_end + 0.12}]
        dict set ends codeb$k [expr {$codeb_end + 0.12}]
        set left [expr {$xc + $half + $column_gap}]
    }

    # substrate ties along the switches
    foreach s {1 -1} {
        tie psd psc 7.0 [expr {$s * 2.0}] [expr {$left - $column_gap}] [expr {$s * 2.6}]
    }

    lines $ends
    foreach k {0 1 2 3} {
        driver $k
    }

    set xf [expr {$left + $fixed_room / 2.0 + 0.6}]
    fixed $xf
    set rail_end [expr {$xf + $fixed_room / 2.0 + 0.6}]

    # PORTS
    lassign $rail_y y1 y2
    pin 1 outp metal6 $rail_start $y1 $rail_end $y2
    pin 2 outn metal6 $rail_start -$y2 $rail_end -$y1
    foreach k {0 1 2 3} {
        set y [expr {$unit_y + $k * $unit_pitch}]
        pin [expr {$k + 3}] code$k metal2 0 [expr {$y + 2.2}] 0.3 [expr {$y + 2.5}]
    }
    set top [expr {$unit_y + 3 * $unit_pitch}]
    pin 7 vdd metal1 0.4 [expr {$unit_y + 5.45}] 1.9 [expr {$top + 6.05}]
    pin 8 vss metal1 6.6 [expr {$unit_y - 0.1}] 8.1 [expr {$top + 0.5}]
}

namespace eval siemix_mixer {
    variable half_width 54.0
    variable top_y 83.0
    variable vdd_y {51.3 52.9}      ;# vdd rail over the well tie

    # row centres, on the diffusion
    variable stack_tail_y {13.3 16.5}
    variable stack_rf_y 20.0
    variable tail_y {26.2 29.4}
    variable rf_y 33.0
    variable quad_y {38.5 43.6}
    variable bleed_y 49.4

    variable bias_pieces 20
    variable bias_length 18.73      ;# 20 pieces make the 400 um of one bias resistor
    variable bias_pitch 0.95
    variable bias_x 2.2             ;# innermost piece
    variable bias_y 12.4
    variable load_pieces 7
    variable load_length 24.59      ;# 7 pieces make the 180 um of one load
    variable load_pitch 1.6
    variable load_x 5.0
    variable load_y 66.0

    variable input_cap_x 39.4
    variable input_cap_y 14.6
    variable if_cap_x 39.25
    variable if_cap_y 68.15

    variable spine_x 23.3           ;# gate spines between the bias resistors and the caps
    variable vss_x 22.0             ;# vss bars and substrate tie columns
    variable vtail_x 21.2
    variable feed_x 1.7             ;# vrf and vtail lines beside the reference stack
    variable drain_x 1.0            ;# drainp and drainn bars
    variable if_x 3.5               ;# ifp and ifn risers
    variable lo_x {8.1 7.3}         ;# lop and lon bars at both ends of the quad
    variable lo_y {40.2 42.1}       ;# lop and lon lines to the left edge
}

# HELPERS

interp alias {} siemix_mixer::rect {} core::rect
interp alias {} siemix_mixer::pin {} core::pin

# Paints a box and its mirror image about the vertical centre line.
proc siemix_mixer::pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc siemix_mixer::device {generator x y args} {
    core::instance $generator $x $y [list doports 0 {*}$args]
}

# Single cut of via level 1 to 4 centred on (x, y). The 0.05 um end caps run along x on
# metal1, metal3 and metal5 and along y on metal2 and metal4, the way the straps and
# stripes they land on run.
proc siemix_mixer::via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$level % 2} {
        rect $lower [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        rect $upper [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        rect $lower [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        rect $upper [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    }
}

# Stacked vias at one point. The square pads keep the inner metals above their
# minimum area.
proc siemix_mixer::stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        via $level $x $y
    }
}

proc siemix_mixer::top_via {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x - 0.63}] [expr {$y - 0.63}] [expr {$x + 0.63}] [expr {$y + 0.63}]
}

proc siemix_mixer::tie {diffusion contact x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Rail of metal1 and metal3 joined by stacked vias, leaving metal2 free for crossings.
proc siemix_mixer::rail {x1 y1 x2 y2 step skip} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + $step}]} {
        set clear 1
        foreach avoid $skip {
            if {abs($x - $avoid) < 0.7} {set clear 0}
        }
        if {$clear} {stack 1 3 $x $y}
    }
}

# Column centres of a finger row
proc siemix_mixer::columns {centre fingers pitch} {
    set list {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend list [expr {$centre + ($j - $fingers / 2.0) * $pitch}]
    }
    return $list
}

# Finger pairs sharing the middle column. Units named in order get their gate contact
# on top (1) or at the bottom (0); the generator origin sits 0.095 um off the diffusion
# centre when only one side is contacted.
proc siemix_mixer::unit_row {y width pattern} {
    set count [llength $pattern]
    set index 0
    foreach top $pattern {
        set x [expr {($index - ($count - 1) / 2.0) * 1.02}]
        if {$top} {
            device sg13_lv_nmos $x [expr {$y + 0.095}] w $width l 0.13 nf 2 conn_gates 1 topc 1 botc 0
        } else {
            device sg13_lv_nmos $x [expr {$y - 0.095}] w $width l 0.13 nf 2 conn_gates 1 topc 0 botc 1
        }
        incr index
    }
}

# Continuous gate strip on metal1 and metal2 along a row, with metal3 above it.
proc siemix_mixer::gate_bus {y x1 x2 units} {
    rect metal1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
    rect metal2 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    foreach x $units {
        via 2 $x $y
    }
}

# DEVICES

proc siemix_mixer::tail_rows {} {
    variable tail_y
    variable vss_x
    variable vtail_x
    foreach y $tail_y {
        device sg13_lv_nmos 0 $y w 2 l 0.26 nf 64 conn_gates 1 topc 1 botc 1
        set j 0
        foreach x [columns 0 64 0.64] {
            if {$j % 2} {
                via 2 $x [expr {$y + 0.5}]
                via 3 $x [expr {$y + 0.5}]
            } else {
                via 2 $x [expr {$y - 0.5}]
            }
            incr j
        }
        rect metal3 -20.58 [expr {$y + 0.15}] 20.58 [expr {$y + 0.85}]
        rect metal3 [expr {-$vss_x - 0.25}] [expr {$y - 0.85}] [expr {$vss_x + 0.25}] [expr {$y - 0.15}]

        # vtail strips run out to the end bars
        foreach gate [list [expr {$y - 1.22}] [expr {$y + 1.22}]] {
            rect metal2 [expr {-$vtail_x - 0.2}] [expr {$gate - 0.145}] \
                [expr {$vtail_x + 0.2}] [expr {$gate + 0.145}]
        }
    }
    set bottom [expr {[lindex $tail_y 0] - 1.22 - 0.145}]
    set top [expr {[lindex $tail_y end] + 1.22 + 0.145}]
    pair metal2 [expr {-$vtail_x - 0.2}] $bottom [expr {-$vtail_x + 0.2}] $top

    # tail plate on metal4
    rect metal4 -20.6 [expr {[lindex $tail_y 0] - 0.85}] 20.6 [expr {[lindex $tail_y end] + 0.85}]
}

proc siemix_mixer::rf_pair {} {
    variable rf_y
    variable tail_y
    variable drain_x
    set y $rf_y

    # ABBA groups: rfp gates contacted on top, rfn gates at the bottom
    set pattern {}
    for {set group 0} {$group < 8} {incr group} {
        lappend pattern 1 0 0 1
    }
    unit_row $y 2.5 $pattern

    # dummies with every terminal on vss
    foreach side {-1 1} {
        set x [expr {$side * 17.43}]
        device sg13_lv_nmos $x [expr {$y + 0.095}] w 2.5 l 0.13 nf 2 conn_gates 1 topc 1 botc 0
        rect metal1 [expr {$x - 0.64}] [expr {$y - 1.15}] [expr {$x + 0.64}] [expr {$y + 1.575}]
        rect metal1 [expr {$side * 18.0}] [expr {$y - 0.5}] [expr {$side * 21.8}] [expr {$y + 0.5}]
    }

    # Tail straps run along both gate buses and keep the drain straps off them,
    # so neither gate sees wiring capacitance to its own drain.
    set rfp {}
    set rfn {}
    set index 0
    foreach top $pattern {
        set x [expr {($index - 15.5) * 1.02}]
        if {$top} {
            lappend rfp $x
            via 2 $x [expr {$y + 0.31}]
        } else {
            lappend rfn $x
            via 2 $x [expr {$y - 0.31}]
        }
        incr index
    }
    foreach x [columns 0 32 1.02] {
        via 2 $x [expr {$y - 0.93}]
        via 2 $x [expr {$y + 0.93}]
    }
    foreach low {-1.11 -0.49 0.13 0.75} {
        rect metal3 -16.42 [expr {$y + $low}] 16.42 [expr {$y + $low + 0.36}]
    }

    # gate buses, each leaving towards its own cap
    set gatep [expr {$y + 1.47}]
    set gaten [expr {$y - 1.47}]
    gate_bus $gatep -16.32 16.32 $rfp
    gate_bus $gaten -16.32 16.32 $rfn
    rect metal3 -16.8 [expr {$gatep - 0.13}] 16.32 [expr {$gatep + 0.13}]
    rect metal3 -16.32 [expr {$gaten - 0.13}] 16.8 [expr {$gaten + 0.13}]
    via 3 -16.6 $gatep
    via 3 16.6 $gaten

    # tail bars down to the plate
    set plate_top [expr {[lindex $tail_y end] + 0.85}]
    foreach x {2.04 6.12 10.2 14.28} {
        pair metal4 [expr {$x - 0.4}] [expr {$plate_top - 0.05}] [expr {$x + 0.4}] [expr {$y - 0.75}]
        via 3 $x [expr {$y - 0.93}]
        via 3 [expr {-$x}] [expr {$y - 0.93}]
    }

    # drain bars start here
    via 3 [expr {-$drain_x}] [expr {$y + 0.31}]
    via 3 $drain_x [expr {$y - 0.31}]
}

proc siemix_mixer::quad {} {
    variable quad_y
    variable rf_y
    variable bleed_y
    variable drain_x
    variable if_x
    variable lo_x

    # Q1 holds sw1 (lop, contacted below) and sw2 (lon, above) on drainp as ABBA.
    # Q2 holds sw4 (lon, above) and sw3 (lop, below) on drainn as BAAB, so lop and
    # lon each own one outer and one middle gate bus.
    lassign $quad_y low high
    set pattern_low {0 1 1 0 0 1 1 0 0 1 1 0}
    set pattern_high {1 0 0 1 1 0 0 1 1 0 0 1}
    unit_row $low 4 $pattern_low
    unit_row $high 4 $pattern_high

    foreach y $quad_y pattern [list $pattern_low $pattern_high] row {low high} {
        foreach x [columns 0 12 1.02] {
            via 2 $x [expr {$y - 1.35}]
        }

        # Units gated from below drain into the middle strap, the others into the upper
        # one. The middle strap is ifp in Q1 and ifn in Q2.
        set index 0
        set below {}
        set above {}
        foreach top $pattern {
            set x [expr {($index - 5.5) * 1.02}]
            if {$top} {
                lappend above $x
                via 2 $x [expr {$y + 1.05}]
            } else {
                lappend below $x
                via 2 $x [expr {$y - 0.15}]
            }
            incr index
        }
        rect metal3 -6.22 [expr {$y - 1.8}] 6.22 [expr {$y - 0.9}]
        rect metal3 -6.22 [expr {$y - 0.6}] 6.22 [expr {$y + 0.3}]
        rect metal3 -6.22 [expr {$y + 0.6}] 6.22 [expr {$y + 1.5}]
        gate_bus [expr {$y - 2.22}] -6.12 6.12 $below
        gate_bus [expr {$y + 2.22}] -6.12 6.12 $above
    }

    # LO buses and their end bars
    lassign $lo_x lop_x lon_x
    set lop_low [expr {$low - 2.22}]
    set lon_low [expr {$low + 2.22}]
    set lop_high [expr {$high - 2.22}]
    set lon_high [expr {$high + 2.22}]
    rect metal3 [expr {-$lop_x - 0.2}] [expr {$lop_low - 0.13}] [expr {$lop_x + 0.2}] [expr {$lop_low + 0.13}]
    rect metal3 [expr {-$lon_x - 0.2}] [expr {$lon_low - 0.13}] [expr {$lon_x + 0.2}] [expr {$lon_low + 0.13}]
    rect metal3 -6.7 [expr {$lop_high - 0.13}] 6.7 [expr {$lop_high + 0.13}]
    rect metal2 [expr {-$lop_x - 0.2}] [expr {$lop_high - 0.145}] [expr {$lop_x + 0.2}] [expr {$lop_high + 0.145}]
    rect metal3 [expr {-$lon_x - 0.2}] [expr {$lon_high - 0.13}] [expr {$lon_x + 0.2}] [expr {$lon_high + 0.13}]
    foreach side {-1 1} {
        via 2 [expr {$side * $lop_x}] $lop_high
    }
    pair metal3 [expr {$lop_x - 0.2}] [expr {$lop_low - 0.13}] [expr {$lop_x + 0.2}] [expr {$lop_high + 0.2}]
    pair metal3 [expr {$lon_x - 0.2}] [expr {$lon_low - 0.13}] [expr {$lon_x + 0.2}] [expr {$lon_high + 0.13}]

    # drain bars from the RF drain straps through the quad to the bleed drains
    rect metal4 [expr {-$drain_x - 0.3}] [expr {$rf_y + 0.13}] [expr {-$drain_x + 0.3}] [expr {$bleed_y - 0.15}]
    rect metal4 [expr {$drain_x - 0.3}] [expr {$rf_y - 0.49}] [expr {$drain_x + 0.3}] [expr {$bleed_y - 0.15}]
    via 3 [expr {-$drain_x}] [expr {$low - 1.35}]
    via 3 $drain_x [expr {$high - 1.35}]

    # IF risers leave from the drain straps
    foreach x [list [expr {-$if_x}] $if_x] net {ifp ifn} {
        foreach y $quad_y row {low high} {
            if {($net eq "ifp") == ($row eq "low")} {
                set strap [expr {$y - 0.15}]
            } else {
                set strap [expr {$y + 1.05}]
            }
            rect metal4 [expr {$x - 0.2}] [expr {$strap - 0.2}] [expr {$x + 0.2}] [expr {$strap + 0.2}]
            via 3 $x $strap
            via 4 $x $strap
        }
    }
}

proc siemix_mixer::bleed {} {
    variable bleed_y
    variable drain_x
    variable vdd_y
    variable half_width
    set y $bleed_y
    set gate [expr {$y - 1.82}]
    lassign $vdd_y rail_bottom rail_top
    set rail [expr {$rail_bottom + 0.05}]

    # Gates are contacted from below only, so the source metal1 rises straight into the vdd rail.
    # The generator counts these vdd columns as drains, and viadrn 0 keeps their metal2 away
    # from the drainp and drainn columns.
    foreach side {-1 1} {
        set centre [expr {$side * 11.1}]
        device sg13_lv_pmos $centre [expr {$y - 0.095}] w 3.2 l 0.3 nf 24 conn_gates 1 topc 0 botc 1 \
            viagate 0 viadrn 0
        set j 0
        foreach x [columns $centre 24 0.68] {
            if {$j % 2} {
                via 2 $x [expr {$y - 0.5}]
            } else {
                rect metal1 [expr {$x - 0.13}] [expr {$y + 1.5}] [expr {$x + 0.13}] $rail
            }
            incr j
        }
    }
    pair metal3 -18.68 [expr {$y - 0.85}] [expr {-$drain_x + 0.3}] [expr {$y - 0.15}]
    via 3 [expr {-$drain_x}] [expr {$y - 0.5}]
    via 3 $drain_x [expr {$y - 0.5}]

    # Reference diodes between the bleed sources, in their finger size. One diffusion holds
    # both diodes with the columns bleed_lp, bleed_mid, vdd, bleed_mid, vdd, bleed_mid and
    # bleed_lp. The four xm_bleed_ref fingers and the two xm_bleed_ref_lp fingers then both
    # centre on the cell axis.
    device sg13_lv_pmos 0 [expr {$y - 0.095}] w 3.2 l 0.3 nf 6 conn_gates 1 topc 0 botc 1 viagate 0
    set lp [expr {$y + 0.35}]
    foreach x [columns 0 6 0.68] net {lp mid vdd mid vdd mid lp} {
        switch $net {
            lp {stack 2 4 $x $lp}
            mid {rect metal1 [expr {$x - 0.13}] $gate [expr {$x + 0.13}] [expr {$y - 1.45}]}
            vdd {rect metal1 [expr {$x - 0.13}] [expr {$y + 1.5}] [expr {$x + 0.13}] $rail}
        }
    }

    # The bleed_mid strip stays on metal1 because gate vias next to these full-length
    # drain vias break the metal2 spacing. The line from the reference stack lands below it.
    rect metal1 -19.26 [expr {$gate - 0.105}] 19.26 [expr {$gate + 0.105}]
    rect metal1 -0.405 [expr {$gate - 0.9}] -0.105 $gate
    stack 1 5 -0.255 [expr {$gate - 0.73}]

    # low-power switch beside bleedn, its gate in line with the bleed gates and hg
    set switch_x 21.3
    set switch_y [expr {$y - 0.6}]
    device sg13_lv_pmos $switch_x [expr {$switch_y - 0.095}] w 2 l 0.13 nf 4 conn_gates 1 topc 0 botc 1
    set j 0
    foreach x [columns $switch_x 4 0.51] {
        if {$j % 2} {
            stack 2 4 $x $lp
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$switch_y + 0.9}] [expr {$x + 0.13}] $rail
        }
        incr j
    }

    # The bleed_lp line crosses bleedn on metal4 above the vdd rail, which screens it from
    # the drain columns and keeps the drainp and drainn loads equal.
    set line [expr {($rail_bottom + $rail_top) / 2.0}]
    foreach x [list -2.04 2.04 [expr {$switch_x - 0.51}] [expr {$switch_x + 0.51}]] {
        rect metal4 [expr {$x - 0.15}] [expr {$lp - 0.15}] [expr {$x + 0.15}] [expr {$line + 0.15}]
    }
    rect metal4 -2.19 [expr {$line - 0.15}] [expr {$switch_x + 0.66}] [expr {$line + 0.15}]

    # hg runs on metal2 to the right edge
    rect metal2 [expr {$switch_x - 1.02}] [expr {$gate - 0.145}] $half_width [expr {$gate + 0.145}]

    # well and its tie under the vdd rail
    rect nwell -23.3 47.0 23.3 $rail_top
    tie nsd nsc -22.8 [expr {$rail_bottom + 0.15}] 22.8 [expr {$rail_top - 0.3}]
}

# Reference stack, a 1/16 copy of the tail stack with its finger sizes and orientation. Two
# rows of four tail fingers sit under four RF fingers, between the bias resistors and below
# the centre of the tail.
proc siemix_mixer::reference {} {
    variable stack_tail_y
    variable stack_rf_y
    variable tail_y
    variable bleed_y
    variable feed_x
    lassign $stack_tail_y low high

    # tail copy, vss on the outer and middle columns
    foreach y $stack_tail_y {
        device sg13_lv_nmos 0 [expr {$y + 0.095}] w 2 l 0.26 nf 4 conn_gates 1 topc 1 botc 0
        foreach x [columns 0 4 0.64] {
            via 2 $x $y
        }
        rect metal2 [expr {-$feed_x - 0.1}] [expr {$y + 1.075}] -0.86 [expr {$y + 1.365}]
    }
    foreach x {-1.28 0 1.28} {
        rect metal3 [expr {$x - 0.15}] 1.0 [expr {$x + 0.15}] [expr {$high + 0.15}]
    }

    # bleed_tail node up to the RF copy sources
    foreach x {-0.64 0.64} {
        rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$stack_rf_y - 0.55}]
    }
    set y $stack_rf_y
    device sg13_lv_nmos 0 [expr {$y + 0.095}] w 2.5 l 0.13 nf 4 conn_gates 1 topc 1 botc 0 viagate 0
    foreach x {-1.02 0 1.02} {
        via 2 $x [expr {$y - 0.75}]
    }
    rect metal3 -1.17 [expr {$y - 0.95}] 1.17 [expr {$y - 0.55}]

    # bleed_mid rises on metal5 to the reference diodes
    set mid [expr {$y + 0.75}]
    foreach x {-0.51 0.51} {
        via 2 $x $mid
    }
    rect metal3 -0.66 [expr {$mid - 0.2}] 0.66 [expr {$mid + 0.2}]
    stack 3 5 -0.255 $mid
    rect metal5 -0.555 [expr {$mid - 0.3}] 0.045 [expr {$bleed_y - 2.25}]

    # vrf joins the inner bias ends over the gate contact
    rect metal1 -0.13 [expr {$y + 1.39}] 0.13 22.07
    rect metal1 -2.43 21.86 2.43 22.07
    via 1 $feed_x 21.965

    # vrf and vtail step out from their pins to pass the stack
    set vtail_top [expr {[lindex $tail_y 0] - 1.22 + 0.145}]
    pair metal2 1.1 0 1.3 1.85
    foreach side {1 -1} top [list 22.07 $vtail_top] {
        set x [expr {$side * $feed_x}]
        rect metal2 [expr {$side * 1.1}] 1.55 [expr {$x + $side * 0.1}] 1.85
        rect metal2 [expr {$x - 0.1}] 1.55 [expr {$x + 0.1}] $top
    }
}

# RESISTORS AND CAPS

# A folded rsil of pieces side by side from x0 outwards on one side of the centre line,
# joined end to end in Metal1 at alternate ends. Returns the x of the outer piece.
proc siemix_mixer::fold {side pieces x0 y pitch length width} {
    set top [expr {$y + $length / 2.0 + 0.2}]
    set bottom [expr {$y - $length / 2.0 - 0.2}]
    set overlap [expr {$width / 2.0 - 0.02}]
    for {set k 0} {$k < $pieces} {incr k} {
        set x [expr {$side * ($x0 + $k * $pitch)}]
        device rsil $x $y w $width l $length bar 0 guard 0 vias 0
        if {$k == $pieces - 1} {break}
        set next [expr {$x + $side * $pitch}]
        if {$k % 2} {set end $top} else {set end $bottom}
        rect metal1 [expr {$x - $side * $overlap}] [expr {$end - 0.105}] \
            [expr {$next + $side * $overlap}] [expr {$end + 0.105}]
    }
    return $x
}

proc siemix_mixer::bias_resistors {} {
    variable bias_pieces
    variable bias_length
    variable bias_pitch
    variable bias_x
    variable bias_y
    variable spine_x
    set top [expr {$bias_y + $bias_length / 2.0 + 0.2}]
    foreach side {-1 1} {
        set x [fold $side $bias_pieces $bias_x $bias_y $bias_pitch $bias_length 0.5]

        # outer end to the gate spine
        rect metal1 [expr {$x + $side * 0.23}] [expr {$top - 0.105}] \
            [expr {$side * ($spine_x + 0.2)}] [expr {$top + 0.105}]
        stack 1 5 [expr {$side * $spine_x}] $top
    }
}

proc siemix_mixer::loads {} {
    variable load_pieces
    variable load_length
    variable load_pitch
    variable load_x
    variable load_y
    variable if_x
    set top [expr {$load_y + $load_length / 2.0 + 0.2}]
    set bottom [expr {$load_y - $load_length / 2.0 - 0.2}]
    foreach side {-1 1} {
        set x [fold $side $load_pieces $load_x $load_y $load_pitch $load_length 1]

        # outer piece takes vdd, inner piece the IF node
        rect metal1 [expr {$x - 0.48}] 52.4 [expr {$x + 0.48}] [expr {$bottom + 0.105}]
        set inner [expr {$side * $load_x}]
        rect metal1 [expr {$inner - $side * 0.48}] [expr {$top - 0.105}] \
            [expr {$side * ($if_x - 0.2)}] [expr {$top + 0.105}]
        stack 1 5 [expr {$side * $if_x}] $top
    }
}

proc siemix_mixer::caps {} {
    variable input_cap_x
    variable input_cap_y
    variable if_cap_x
    variable if_cap_y
    variable spine_x
    variable rf_y
    variable quad_y
    variable bias_y
    variable bias_length
    variable if_x
    variable top_y
    variable half_width
    variable vdd_y

    foreach side {-1 1} {
        device cap_cmim [expr {$side * $input_cap_x}] $input_cap_y w 28 l 28
        device cap_cmim [expr {$side * $if_cap_x}] $if_cap_y w 28.3 l 28.3
    }

    # gate spines: top plate, bias end and RF gate bus
    set gatep [expr {$rf_y + 1.47}]
    set gaten [expr {$rf_y - 1.47}]
    set top [expr {$bias_y + $bias_length / 2.0 + 0.2}]
    rect metal5 [expr {-$spine_x - 0.4}] [expr {$top - 0.2}] [expr {-$spine_x + 0.4}] [expr {$gatep + 0.2}]
    rect metal5 [expr {$spine_x - 0.4}] [expr {$top - 0.2}] [expr {$spine_x + 0.4}] [expr {$gaten + 0.2}]
    rect metal4 -16.5 [expr {$gatep - 0.2}] [expr {-$spine_x - 0.2}] [expr {$gatep + 0.2}]
    rect metal4 16.5 [expr {$gaten - 0.2}] [expr {$spine_x + 0.2}] [expr {$gaten + 0.2}]
    via 4 [expr {-$spine_x}] $gatep
    via 4 $spine_x $gaten
    pair metal6 [expr {$input_cap_x - 12.4}] 26.0 [expr {$spine_x - 1.0}] 28.4
    top_via [expr {-$spine_x}] 27.2
    top_via $spine_x 27.2

    # IF risers and the strap over the loads to the IF top plates
    pair metal5 [expr {$if_x - 0.4}] [expr {[lindex $quad_y 0] - 0.5}] [expr {$if_x + 0.4}] 82.5
    pair metal6 [expr {$if_cap_x - 0.8}] 81.3 [expr {$if_x - 0.8}] $top_y
    top_via [expr {-$if_x}] 82.15
    top_via $if_x 82.15

    # IF bottom plates down to the vdd rail
    lassign $vdd_y rail_bottom rail_top
    foreach side {-1 1} {
        set x1 [expr {$side * $half_width}]
        set x2 [expr {$side * ($if_cap_x - 14.75)}]
        set cut1 [expr {$side * ($half_width - 0.5)}]
        set cut2 [expr {$side * ($if_cap_x - 14.25)}]
        rect metal5 $x1 $rail_bottom $x2 [expr {$if_cap_y - 14.0}]
        rect metal4 $x1 $rail_bottom $x2 $rail_top
        rect via3 $cut1 [expr {$rail_bottom + 0.3}] $cut2 [expr {$rail_top - 0.3}]
        rect via4 $cut1 [expr {$rail_bottom + 0.3}] $cut2 [expr {$rail_top - 0.3}]
    }
}

# SUPPLIES

proc siemix_mixer::supplies {} {
    variable half_width
    variable vss_x
    variable tail_y
    variable vdd_y
    variable feed_x

    # vss: bottom rail, rail above the bias resistors and tie columns beside the NMOS rows
    tie psd psc -22.3 0.25 22.3 1.05
    rail -22.5 0 22.5 1.3 2.0 {-1.2 1.2}
    tie psd psc -22.3 23.45 22.3 24.35
    rail -22.5 23.3 22.5 24.5 2.0 [list -$feed_x -0.255]
    foreach side {-1 1} {
        set x1 [expr {$side * ($vss_x - 0.4)}]
        set x2 [expr {$side * ($vss_x + 0.4)}]
        tie psd psc $x1 23.45 $x2 46.6
        rect metal3 [expr {$side * ($vss_x - 0.25)}] 0 [expr {$side * ($vss_x + 0.25)}] 46.6

        # strip over the quad, open in the middle for the bleed_mid line
        tie psd psc [expr {$side * 1.0}] 46.15 $x2 46.6
        for {set y 25.6} {$y < 45.5} {set y [expr {$y + 2.0}]} {
            stack 1 3 [expr {$side * $vss_x}] $y
        }
    }

    # vdd rail over the well tie
    lassign $vdd_y rail_bottom rail_top
    foreach layer {metal1 metal2 metal3} {
        rect $layer -$half_width $rail_bottom $half_width $rail_top
    }
    foreach layer {via1 via2} {
        rect $layer [expr {-$half_width + 0.5}] [expr {$rail_bottom + 0.3}] \
            [expr {$half_width - 0.5}] [expr {$rail_top - 0.3}]
    }
}

# CELL

proc siemix_mixer::draw {} {
    variable half_width
    variable top_y
    variable lo_x
    variable lo_y
    variable input_cap_x
    variable if_cap_x
    variable vdd_y

    tail_rows
    rf_pair
    quad
    bleed
    reference
    bias_resistors
    loads
    caps
    supplies

    # LO lines from the left edge
    lassign $lo_x lop_x lon_x
    lassign $lo_y lop_y lon_y
    rect metal4 -$half_width [expr {$lop_y - 0.3}] [expr {-$lop_x + 0.2}] [expr {$lop_y + 0.3}]
    rect metal4 -$half_width [expr {$lon_y - 0.3}] [expr {-$lon_x + 0.2}] [expr {$lon_y + 0.3}]
    via 3 [expr {-$lop_x}] $lop_y
    via 3 [expr {-$lon_x}] $lon_y

    # PORTS
    pin 1 outp metal5 [expr {-$input_cap_x - 2.0}] 0 [expr {-$input_cap_x + 2.0}] 1.0
    pin 2 outn metal5 [expr {$input_cap_x - 2.0}] 0 [expr {$input_cap_x + 2.0}] 1.0
    pin 3 lop metal4 -$half_width [expr {$lop_y - 0.3}] [expr {-$half_width + 1.0}] [expr {$lop_y + 0.3}]
    pin 4 lon metal4 -$half_width [expr {$lon_y - 0.3}] [expr {-$half_width + 1.0}] [expr {$lon_y + 0.3}]
    pin 5 ifp metal6 -12.0 81.3 -8.0 $top_y
    pin 6 ifn metal6 8.0 81.3 12.0 $top_y
    pin 7 vrf metal2 1.1 0 1.3 0.5
    pin 8 vtail metal2 -1.3 0 -1.1 0.5
    pin 9 hg metal2 [expr {$half_width - 1.0}] 47.435 $half_width 47.695
    lassign $vdd_y rail_bottom rail_top
    pin 10 vdd metal3 -$half_width $rail_bottom [expr {-$half_width + 1.0}] $rail_top
    pin 11 vss metal1 -10.0 0 -8.0 1.3
}

# BUILD
# Generated devices are saved beside the cells, so Magic works inside build/mag. Cells
# that two blocks generate with the same parameters are drawn once and shared.
set ::siemix_cells {siemix_balun siemix_bank siemix_mixer}
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build gds] [file join $root build mag]
cd [file join $root build mag]
drc off
foreach cell $::siemix_cells {
    file delete -force $cell.mag
    load $cell -silent
    catch {cellname delete (UNNAMED)}
    ${cell}::draw
    writeall force
    gds write [file join $root build gds $cell.gds]
}
quit -noprompt
