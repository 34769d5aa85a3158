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

interp alias {} siemix_mixer::via {} core::via
interp alias {} siemix_mixer::stack {} core::stack
interp alias {} siemix_mixer::top_via {} core::top_via
interp alias {} siemix_mixer::tie {} core::tie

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
