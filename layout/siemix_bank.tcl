namespace eval siemix_bank {
    variable fixed_side 15.59       ;# fixed plate side (um), re-centred after extraction
    variable fixed_room 22.0        ;# largest fixed side the floorplan keeps room for
    variable plate_side {7.14 9.56 13.02 18.10}
    variable plate_length {7.15 9.57 13.04 18.12}   ;# finer trim of the section steps than the side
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
