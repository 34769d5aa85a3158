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
    core::record $name $layer $x1 $y1 $x2 $y2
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
