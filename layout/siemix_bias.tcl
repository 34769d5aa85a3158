namespace eval siemix_bias {
    variable width 54.6
    variable height 60.6

    # rails, bottom and top
    variable vss_low {0 2.4}
    variable vdd_low {26.6 29.0}
    variable vdd_high {43.7 46.1}
    variable vss_high {47.6 49.4}
    variable well {3.5 26.0 54.3 46.6}

    # control lines down the left edge, with the unused hg pin beside them
    variable pd_x 0.75
    variable hgb_x 1.55
    variable pdb_x 2.35
    variable hg_x 3.15

    # PMOS mirror: two rows of two-finger units on a common gate, the lower row half a
    # pitch to the right, so that the drain columns of both rows reach the tracks between
    # them without meeting
    variable pitch 2.6
    variable slot_x 15.0            ;# first unit of the upper row
    variable row_b_top 32.7
    variable row_a_bottom 39.1
    variable track_y 33.5           ;# lowest track
    variable track_pitch 0.6
    variable tracks {pgate vcas cas_hg vb1 b1_hg vtail tail_hg vrf rf_hg}

    # Drain net and finger width of each mirror device, then the unit order of each row. The
    # widths are the schematic's on the 10 nm grid. A unit is two fingers, or one where
    # marked /1. Units of the two rows pair up point-symmetrically about the array centre,
    # with the odd ones in the middle.
    variable units {
        diode   {pgate 2.0}
        b1_lp   {vb1 1.99}
        b1_hg   {b1_hg 2.08}
        tail_lp {vtail 3.13}
        tail_hg {tail_hg 3.13}
        rf_lp   {vrf 2.0}
        rf_hg   {rf_hg 2.25}
        cas_lp  {vcas 2.08}
        cas_hg  {cas_hg 1.95}
    }
    variable row_a {b1_hg rf_lp b1_lp tail_lp b1_hg rf_lp cas_lp diode cas_hg rf_hg tail_hg b1_hg b1_lp rf_lp}
    variable row_b {rf_lp b1_lp b1_hg tail_hg rf_hg b1_lp cas_hg/1 rf_hg/1 b1_hg b1_hg tail_lp b1_lp rf_lp b1_hg}

    # mode switches at the left end of the upper row: name, fingers, finger width, centre,
    # nets of the diffusion columns from the left
    variable switches {
        b1   2 4 4.98  {b1_hg vb1 b1_hg}
        tail 1 4 6.74  {tail_hg vtail}
        rf   2 2 8.5   {rf_hg vrf rf_hg}
        cas  1 2 10.26 {cas_hg vcas}
    }
    variable off_x 8.0

    # NMOS reference, with its gate bus between the two rows
    variable reference_x {6.5 9.7 12.9 16.1 19.3}
    variable reference_y {4.0 6.4}  ;# long and short device rows
    variable pgate_y 8.4
    variable iref_y 9.2
    variable dump_x 3.6
    variable dump_y 6.0

    # vertical lines on Metal4 from the tracks
    variable pgate_x 14.0
    variable vcas_x 38.0
    variable vb1_x 40.3
    variable vtail_x 28.1
    variable vrf_x 33.0
    variable vdd_link_x 52.8
    variable vss_link_x 53.9

    variable cas_x 36.0
    variable cas_y {5.0 9.2}
    variable replica_x 41.5
    variable replica_y {7.0 12.6}
    variable degen_x 45.0           ;# rsil, across the cell from the switches and power-down devices
    variable degen_y 13.23

    variable tail_x 30.0
    variable tail_y {51.5 54.7 58.2}
    variable diode_x 36.0
}

# HELPERS

interp alias {} siemix_bias::rect {} core::rect
interp alias {} siemix_bias::pin {} core::pin
interp alias {} siemix_bias::via {} core::via
interp alias {} siemix_bias::stack {} core::stack
interp alias {} siemix_bias::tie {} core::tie

# Places a MOS with its diffusion centred on (x, y). A gate contacted on one side only
# moves the generator's origin 0.095 um off the diffusion centre.
proc siemix_bias::device {generator x y args} {
    set settings [dict merge {topc 1 botc 1} $args]
    set shift 0.0
    if {[dict get $settings topc] && ![dict get $settings botc]} {
        set shift 0.095
    } elseif {![dict get $settings topc] && [dict get $settings botc]} {
        set shift -0.095
    }
    core::instance $generator $x [expr {$y + $shift}] [list doports 0 conn_gates 1 {*}$args]
}

# Rail of metal1 and metal3 joined by stacked vias, leaving metal2 free for crossings.
proc siemix_bias::rail {y1 y2 skip} {
    variable width
    rect metal1 0 $y1 $width $y2
    rect metal3 0 $y1 $width $y2
    set y [expr {($y1 + $y2) / 2.0}]
    for {set x 0.5} {$x < $width - 0.4} {set x [expr {$x + 2.0}]} {
        set clear 1
        foreach avoid $skip {
            if {abs($x - $avoid) < 0.7} {set clear 0}
        }
        if {$clear} {stack 1 3 $x $y}
    }
}

proc siemix_bias::track {net} {
    variable tracks
    variable track_y
    variable track_pitch
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {error "no track for $net"}
    expr {$track_y + $index * $track_pitch}
}

# Metal2 from a diffusion column to its track
proc siemix_bias::drop {x from net} {
    set y [track $net]
    rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $y
    via 2 $x $y
}

# PMOS MIRROR

# One unit of the array. The upper row is contacted below and the lower row above, so
# the gates face the tracks and the vdd columns run out to the rails.
proc siemix_bias::mirror_unit {row x kind} {
    variable units
    variable row_a_bottom
    variable row_b_top
    variable vdd_low
    variable vdd_high

    set fingers 2
    if {[regexp {^(.*)/1$} $kind -> kind]} {set fingers 1}
    if {$kind eq "dummy"} {
        lassign {{} 2.0} net width
    } else {
        lassign [dict get $units $kind] net width
    }
    if {$row eq "a"} {
        set edge $row_a_bottom
        set far [expr {$edge + $width}]
        set rail [lindex $vdd_high 0]
        set side 1
        set contacts {topc 0 botc 1}
    } else {
        set edge $row_b_top
        set far [expr {$edge - $width}]
        set rail [lindex $vdd_low 1]
        set side -1
        set contacts {topc 1 botc 0}
    }
    set y [expr {$edge + $side * $width / 2.0}]
    set vias [expr {$kind eq "dummy" ? {viasrc 0 viadrn 0} : {viasrc 100 viadrn 0}}]
    device sg13_lv_pmos $x $y w $width l 0.5 nf $fingers viagate 0 {*}$contacts {*}$vias

    # The generator counts the outer columns as drains, so viadrn 0 keeps metal2 off the
    # vdd columns.
    if {$fingers == 2} {
        set supply [list [expr {$x - 0.88}] [expr {$x + 0.88}]]
        set output $x
    } else {
        set supply [list [expr {$x - 0.44}]]
        set output [expr {$x + 0.44}]
    }
    if {$kind eq "dummy"} {lappend supply $output}
    foreach column $supply {
        rect metal1 [expr {$column - 0.13}] [expr {$far - $side * 0.2}] \
            [expr {$column + 0.13}] [expr {$rail + $side * 0.1}]
    }

    # Dummy and diode drains join the gate strap.
    if {$kind in {dummy diode}} {
        rect metal1 [expr {$output - 0.15}] [expr {$edge - $side * 0.2}] \
            [expr {$output + 0.15}] [expr {$edge + $side * 0.1}]
    }
    if {$kind ne "dummy"} {
        drop $output [expr {$edge + $side * 0.1}] $net
    }
    return [list $net $output]
}

proc siemix_bias::mirror {} {
    variable pitch
    variable slot_x
    variable row_a
    variable row_b
    variable row_a_bottom
    variable row_b_top

    set reach {}
    foreach row {a b} order [list $row_a $row_b] offset {0 0.5} {
        set x0 [expr {$slot_x + $offset * $pitch}]
        set count [llength $order]
        mirror_unit $row [expr {$x0 - $pitch}] dummy
        mirror_unit $row [expr {$x0 + $count * $pitch}] dummy
        set index 0
        foreach kind $order {
            lassign [mirror_unit $row [expr {$x0 + $index * $pitch}] $kind] net x
            dict lappend reach $net $x
            incr index
        }

        # common gate bus, between the dummies
        if {$row eq "a"} {
            set y [expr {$row_a_bottom - 0.22}]
        } else {
            set y [expr {$row_b_top + 0.22}]
        }
        rect metal1 [expr {$x0 - 0.88}] [expr {$y - 0.08}] \
            [expr {$x0 + ($count - 1) * $pitch + 0.88}] [expr {$y + 0.08}]
    }

    # The diode drain runs on down to the lower gate bus.
    set diode [expr {$slot_x + [lsearch -exact $row_a diode] * $pitch}]
    rect metal2 [expr {$diode - 0.1}] [expr {$row_b_top + 0.22}] [expr {$diode + 0.1}] [track pgate]
    via 1 $diode [expr {$row_b_top + 0.22}]
    return $reach
}

# Mode switches at the left end of the upper row and the power-down pull-up at the left
# end of the lower row, each with its own gate line from the top edge.
proc siemix_bias::switches {} {
    variable switches
    variable row_a_bottom
    variable row_b_top
    variable hgb_x
    variable pdb_x
    variable off_x
    variable vdd_low

    set reach {}
    foreach {name fingers width x nets} $switches {
        set y [expr {$row_a_bottom + $width / 2.0}]
        device sg13_lv_pmos $x $y w $width l 0.13 nf $fingers viagate 0 topc 0 botc 1
        set column [expr {$x - $fingers * 0.255}]
        foreach net $nets {
            drop $column [expr {$row_a_bottom + 0.1}] $net
            dict lappend reach $net $column
            set column [expr {$column + 0.51}]
        }
    }

    # hgb bus along the switch gates
    set y [expr {$row_a_bottom - 0.22}]
    set last_x [lindex $switches end-1]
    rect metal1 [expr {$hgb_x - 0.15}] [expr {$y - 0.08}] [expr {$last_x + 0.255}] [expr {$y + 0.08}]
    via 1 $hgb_x $y

    # pull-up on pgate
    set y [expr {$row_b_top - 0.5}]
    device sg13_lv_pmos $off_x $y w 1 l 0.13 nf 1 viagate 0 viadrn 0 topc 1 botc 0
    set supply [expr {$off_x - 0.255}]
    rect metal1 [expr {$supply - 0.13}] [lindex $vdd_low 1] [expr {$supply + 0.13}] [expr {$row_b_top - 0.8}]
    set drain [expr {$off_x + 0.255}]
    drop $drain [expr {$row_b_top - 0.1}] pgate
    dict lappend reach pgate $drain
    set y [expr {$row_b_top + 0.22}]
    rect metal1 [expr {$pdb_x - 0.15}] [expr {$y - 0.08}] [expr {$off_x + 0.255}] [expr {$y + 0.08}]
    via 1 $pdb_x $y
    return $reach
}

proc siemix_bias::tracks {reach} {
    foreach net [dict keys $reach] {
        set xs [lsort -real [dict get $reach $net]]
        set y [track $net]
        rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

# NMOS REFERENCE
# Self-cascode reference and its two mirror copies, interdigitated with a dummy at each
# end: long devices in the lower row, short devices above them.
proc siemix_bias::reference {} {
    variable reference_x
    variable reference_y
    variable pgate_y
    variable iref_y
    variable vss_low
    lassign $reference_y low high
    set rail [lindex $vss_low 1]

    foreach x $reference_x role {dummy mirror ref mirror dummy} {
        if {$role eq "dummy"} {
            lassign {{viasrc 0 viadrn 0} {viasrc 0 viadrn 0}} long short
        } else {
            lassign {{viadrn 0} {}} long short
        }
        device sg13_lv_nmos $x $low w 0.5 l 2 nf 1 viagate 0 topc 1 botc 0 {*}$long
        device sg13_lv_nmos $x $high w 2 l 0.5 nf 1 viagate 0 topc 0 botc 1 {*}$short

        # sources of the long devices to vss
        set columns [expr {$role eq "dummy" ? {-1.19 1.19} : {-1.19}}]
        foreach dx $columns {
            rect metal1 [expr {$x + $dx - 0.13}] [expr {$rail - 0.1}] [expr {$x + $dx + 0.13}] $low
        }
        if {$role eq "dummy"} {
            # every terminal on vss
            rect metal1 [expr {$x + 1.06}] [expr {$low + 0.1}] [expr {$x + 1.32}] [expr {$low + 0.55}]
            rect metal1 [expr {$x - 0.44}] [expr {$low + 0.39}] [expr {$x + 0.44}] [expr {$high - 1.14}]
            rect metal1 [expr {$x - 0.57}] [expr {$high - 1.3}] [expr {$x + 0.57}] [expr {$high - 0.9}]
            continue
        }

        # long drain up to the short source
        rect metal2 [expr {$x + 1.09}] $low [expr {$x + 1.29}] [expr {$low + 1.0}]
        rect metal2 [expr {$x + 0.34}] [expr {$low + 0.75}] [expr {$x + 1.29}] [expr {$low + 1.05}]
        rect metal2 [expr {$x + 0.34}] [expr {$low + 0.75}] [expr {$x + 0.54}] [expr {$high - 0.9}]

        # short drain up to pgate or iref
        set top [expr {$role eq "ref" ? $iref_y : $pgate_y}]
        rect metal2 [expr {$x - 0.54}] [expr {$high + 0.9}] [expr {$x - 0.34}] $top
        via 2 [expr {$x - 0.44}] $top
    }

    # gate bus on iref, from both rows
    lassign [lrange $reference_x 1 3] first middle last
    rect metal1 [expr {$first - 1.19}] [expr {$low + 0.39}] [expr {$last + 1.19}] [expr {$high - 1.14}]
    set drop [expr {($first + $middle) / 2.0 + 0.3}]
    via 1 $drop [expr {$low + 0.83}]
    rect metal2 [expr {$drop - 0.1}] [expr {$low + 0.83}] [expr {$drop + 0.1}] $iref_y
    via 2 $drop $iref_y

    # the two mirror_mid nodes
    rect metal3 [expr {$first + 0.34}] [expr {$low + 0.75}] [expr {$last + 1.29}] [expr {$low + 1.05}]
    foreach x [list $first $last] {
        via 2 [expr {$x + 0.8}] [expr {$low + 0.9}]
    }

    rect metal3 [expr {$first - 0.6}] [expr {$pgate_y - 0.15}] [expr {$last - 0.3}] [expr {$pgate_y + 0.15}]
}

# Pulls iref to vss in power-down.
proc siemix_bias::dump {} {
    variable dump_x
    variable dump_y
    variable pd_x
    variable iref_y
    variable vss_low
    device sg13_lv_nmos $dump_x $dump_y w 1 l 0.13 nf 1 viagate 0 viadrn 0 topc 1 botc 0
    set source [expr {$dump_x - 0.255}]
    rect metal1 [expr {$source - 0.13}] [expr {[lindex $vss_low 1] - 0.1}] [expr {$source + 0.13}] $dump_y
    set drain [expr {$dump_x + 0.255}]
    rect metal2 [expr {$drain - 0.1}] [expr {$dump_y + 0.3}] [expr {$drain + 0.1}] $iref_y
    via 2 $drain $iref_y
    set y [expr {$dump_y + 0.72}]
    rect metal1 [expr {$pd_x - 0.15}] [expr {$y - 0.08}] $drain [expr {$y + 0.08}]
    via 1 $pd_x $y
}

# CASCODE GATE AND M1 REPLICA

proc siemix_bias::cascode {} {
    variable cas_x
    variable cas_y
    variable vcas_x
    variable vss_low
    lassign $cas_y low high
    set x $cas_x

    device sg13_lv_nmos $x $low w 3 l 0.13 nf 2 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0
    device sg13_lv_nmos $x $high w 3 l 0.13 nf 2 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0
    foreach dx {-0.51 0.51} {
        rect metal1 [expr {$x + $dx - 0.15}] [expr {[lindex $vss_low 1] - 0.1}] \
            [expr {$x + $dx + 0.15}] [expr {$low - 1.3}]
        # cas_mid from the upper sources down to the lower gate
        rect metal1 [expr {$x + $dx - 0.15}] [expr {$low + 1.7}] [expr {$x + $dx + 0.15}] [expr {$high - 1.3}]
    }
    foreach y [list $low $high] {
        rect metal1 [expr {$x - 0.15}] [expr {$y + 1.3}] [expr {$x + 0.15}] [expr {$y + 1.7}]
    }

    # vcas gate out to its line
    set y [expr {$high + 1.72}]
    rect metal1 $x [expr {$y - 0.08}] $vcas_x [expr {$y + 0.08}]
    stack 1 4 $vcas_x $y
}

# One M2 finger below one M1 finger, with the balun's finger size and orientation, and
# beside them the rsil that copies the source loss of LS.
proc siemix_bias::replica {} {
    variable replica_x
    variable replica_y
    variable vcas_x
    variable vb1_x
    variable degen_x
    variable degen_y
    variable vss_low
    lassign $replica_y low high
    set x $replica_x
    set left [expr {$x - 0.255}]
    set right [expr {$x + 0.255}]

    # cascode contacted below, replica above, so b1_mid joins straight between them
    device sg13_lv_nmos $x $low w 5 l 0.13 nf 1 viagate 0 topc 0 botc 1
    device sg13_lv_nmos $x $high w 5 l 0.13 nf 1 viagate 0 topc 1 botc 0
    rect metal1 [expr {$right - 0.15}] [expr {$low + 2.3}] [expr {$right + 0.15}] [expr {$high - 2.3}]

    # vcas on the cascode gate, vb1 on the replica gate
    set y [expr {$low - 2.72}]
    rect metal1 $vcas_x [expr {$y - 0.08}] $right [expr {$y + 0.08}]
    stack 1 4 $vcas_x $y
    set y [expr {$high + 2.72}]
    rect metal1 $vb1_x [expr {$y - 0.08}] $right [expr {$y + 0.08}]
    stack 1 4 $vb1_x $y

    # vb1 drain down to its pin
    set y [expr {[lindex $vss_low 1] + 0.6}]
    rect metal2 [expr {$left - 0.1}] [expr {$y - 0.15}] [expr {$left + 0.1}] [expr {$low - 2.0}]
    rect metal2 $vb1_x [expr {$y - 0.15}] [expr {$left + 0.1}] [expr {$y + 0.15}]

    # resistor: vss below, b1_source above
    core::instance rsil $degen_x $degen_y {w 2 l 19 bar 0 guard 0 vias 0 doports 0}
    set bottom [expr {$degen_y - 9.7}]
    set top [expr {$degen_y + 9.7}]
    rect metal1 [expr {$degen_x - 0.98}] [expr {[lindex $vss_low 1] - 0.1}] \
        [expr {$degen_x + 0.98}] [expr {$bottom + 0.08}]
    rect metal2 [expr {$left - 0.1}] [expr {$high + 2.0}] [expr {$left + 0.1}] $top
    via 1 $left $top
    rect metal1 [expr {$left - 0.15}] [expr {$top - 0.1}] [expr {$degen_x + 0.98}] [expr {$top + 0.1}]
}

# TAIL REPLICA AND RF GATE DIODES
# Two rows of four tail fingers under four RF pair fingers, with the mixer's finger width,
# length and orientation, so that width, length and stress effects cancel in the 1/16
# copy of the tail.
proc siemix_bias::tail {} {
    variable tail_x
    variable tail_y
    variable vtail_x
    variable vrf_x
    variable vss_high
    lassign $tail_y low high rf
    set x0 $tail_x

    foreach y [list $low $high] {
        device sg13_lv_nmos $x0 $y w 2 l 0.26 nf 4 topc 1 botc 0
        foreach dx {-1.28 -0.64 0 0.64 1.28} {
            via 2 [expr {$x0 + $dx}] $y
        }
        rect metal2 [expr {$vtail_x - 0.1}] [expr {$y + 1.075}] [expr {$x0 - 1.0}] [expr {$y + 1.365}]
    }
    foreach dx {-1.28 0 1.28} {
        rect metal3 [expr {$x0 + $dx - 0.15}] [expr {[lindex $vss_high 1] - 0.5}] \
            [expr {$x0 + $dx + 0.15}] [expr {$high + 0.15}]
    }

    # rep_tail up to the RF copy sources
    foreach dx {-0.64 0.64} {
        rect metal3 [expr {$x0 + $dx - 0.15}] [expr {$low - 0.15}] [expr {$x0 + $dx + 0.15}] [expr {$rf - 0.55}]
    }
    device sg13_lv_nmos $x0 $rf w 2.5 l 0.13 nf 4 viagate 0 topc 1 botc 0
    foreach dx {-1.02 0 1.02} {
        via 2 [expr {$x0 + $dx}] [expr {$rf - 0.75}]
    }
    rect metal3 [expr {$x0 - 1.17}] [expr {$rf - 0.95}] [expr {$x0 + 1.17}] [expr {$rf - 0.55}]

    # RF copy drains to the vtail line, which also takes the tail gates
    foreach dx {-0.51 0.51} {
        via 2 [expr {$x0 + $dx}] [expr {$rf + 0.75}]
    }
    rect metal3 [expr {$vtail_x - 0.15}] [expr {$rf + 0.55}] [expr {$x0 + 0.66}] [expr {$rf + 0.95}]
    via 2 $vtail_x [expr {$rf + 0.75}]
    set bottom [expr {[lindex $vss_high 1] + 0.9}]
    stack 2 4 $vtail_x $bottom
    rect metal2 [expr {$vtail_x - 0.1}] $bottom [expr {$vtail_x + 0.1}] [expr {$rf + 0.9}]

    # vrf on the RF copy gate
    set y [expr {$rf + 1.25 + 0.22}]
    rect metal1 $x0 [expr {$y - 0.08}] $vrf_x [expr {$y + 0.08}]
    stack 1 4 $vrf_x $y
}

# Four narrow diodes set vrf. The dogbone diffusion of a 0.25 um finger puts its centre
# 0.11 um below the generator's origin, so this device is placed by its origin.
proc siemix_bias::rf_diode {} {
    variable diode_x
    variable vrf_x
    variable vss_high
    set y [expr {[lindex $vss_high 1] + 1.6}]
    core::instance sg13_lv_nmos $diode_x $y \
        {w 0.25 l 0.13 nf 4 conn_gates 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0 doports 0}
    foreach j {0 1 2 3 4} {
        set x [expr {$diode_x + ($j - 2) * 0.57}]
        if {$j % 2} {
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        } else {
            rect metal1 [expr {$x - 0.15}] [expr {[lindex $vss_high 1] - 0.1}] [expr {$x + 0.15}] [expr {$y - 0.1}]
        }
    }
    set gate [expr {$y + 0.26}]
    rect metal1 $vrf_x [expr {$gate - 0.08}] $diode_x [expr {$gate + 0.08}]
    stack 1 4 $vrf_x $gate
}

# SUPPLIES

proc siemix_bias::supplies {} {
    variable width
    variable vss_low
    variable vdd_low
    variable vdd_high
    variable vss_high
    variable well
    variable pd_x
    variable hgb_x
    variable pdb_x
    variable vcas_x
    variable vb1_x
    variable vdd_link_x
    variable vss_link_x

    rail {*}$vss_low [list $vcas_x $vb1_x]
    rail {*}$vdd_low [list $pd_x]
    rail {*}$vdd_high [list $pd_x $hgb_x $pdb_x]
    rail {*}$vss_high [list $pd_x $hgb_x $pdb_x]

    # substrate ties under both vss rails, well ties under both vdd rails
    foreach rail [list $vss_low $vss_high] {
        lassign $rail y1 y2
        tie psd psc 0.3 [expr {$y1 + 0.3}] [expr {$width - 0.3}] [expr {$y2 - 0.3}]
    }
    lassign $well x1 y1 x2 y2
    rect nwell $x1 $y1 $x2 $y2
    foreach rail [list $vdd_low $vdd_high] {
        lassign $rail y1 y2
        tie nsd nsc [expr {$x1 + 0.4}] [expr {$y1 + 0.3}] [expr {$x2 - 0.4}] [expr {$y2 - 0.3}]
    }

    # links between the rails of each supply
    foreach x [list $vdd_link_x $vss_link_x] pair [list [list $vdd_low $vdd_high] [list $vss_low $vss_high]] {
        lassign $pair lower upper
        rect metal4 [expr {$x - 0.3}] [lindex $lower 0] [expr {$x + 0.3}] [lindex $upper 1]
        foreach rail $pair {
            lassign $rail y1 y2
            for {set y [expr {$y1 + 0.5}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.7}]} {
                via 3 $x $y
            }
        }
    }
}

# CELL

proc siemix_bias::draw {} {
    variable width
    variable height
    variable vss_low
    variable vdd_low
    variable pd_x
    variable hgb_x
    variable pdb_x
    variable hg_x
    variable dump_y
    variable row_a_bottom
    variable row_b_top
    variable pgate_x
    variable pgate_y
    variable iref_y
    variable vcas_x
    variable vb1_x
    variable vtail_x
    variable vrf_x
    variable tail_y
    variable vss_high

    set reach [mirror]
    dict for {net xs} [switches] {
        dict lappend reach $net {*}$xs
    }
    reference
    dump
    cascode
    replica
    tail
    rf_diode
    supplies

    # METAL4 LINES FROM THE TRACKS
    foreach net {pgate vcas vb1 vtail vrf} x [list $pgate_x $vcas_x $vb1_x $vtail_x $vrf_x] {
        dict lappend reach $net $x
        via 3 $x [track $net]
    }
    tracks $reach
    set top [expr {[lindex $tail_y 2] + 1.47}]
    set bottom [expr {[lindex $vss_low 1] + 0.6}]
    foreach net {pgate vcas vb1 vtail vrf} x [list $pgate_x $vcas_x $vb1_x $vtail_x $vrf_x] \
        end [list $pgate_y $bottom $bottom [expr {[lindex $vss_high 1] + 0.9}] $top] {
        rect metal4 [expr {$x - 0.15}] [expr {min($end, [track $net]) - 0.15}] \
            [expr {$x + 0.15}] [expr {max($end, [track $net]) + 0.15}]
    }
    via 3 $pgate_x $pgate_y
    foreach x [list $vcas_x $vb1_x] {
        stack 2 4 $x $bottom
        rect metal2 [expr {$x - 0.18}] 0 [expr {$x + 0.18}] $bottom
    }
    rect metal2 [expr {$vrf_x - 0.18}] $top [expr {$vrf_x + 0.18}] $height
    rect metal2 [expr {$vtail_x - 0.1}] [lindex $tail_y 2] [expr {$vtail_x + 0.1}] $height

    # CONTROL LINES FROM THE TOP EDGE
    foreach x [list $pd_x $hgb_x $pdb_x] end [list [expr {$dump_y + 0.72}] \
        [expr {$row_a_bottom - 0.22}] [expr {$row_b_top + 0.22}]] {
        rect metal2 [expr {$x - 0.18}] [expr {$end - 0.15}] [expr {$x + 0.18}] $height
    }
    rect metal3 0 [expr {$iref_y - 0.2}] [expr {$pgate_x - 1.3}] [expr {$iref_y + 0.2}]

    # PORTS
    set edge [expr {$height - 0.5}]
    pin 1 iref metal3 0 [expr {$iref_y - 0.2}] 1.0 [expr {$iref_y + 0.2}]
    pin 2 vb1 metal2 [expr {$vb1_x - 0.18}] 0 [expr {$vb1_x + 0.18}] 0.5
    pin 3 vcas metal2 [expr {$vcas_x - 0.18}] 0 [expr {$vcas_x + 0.18}] 0.5
    pin 4 vrf metal2 [expr {$vrf_x - 0.18}] $edge [expr {$vrf_x + 0.18}] $height
    pin 5 vtail metal2 [expr {$vtail_x - 0.18}] $edge [expr {$vtail_x + 0.18}] $height
    pin 6 hg metal2 [expr {$hg_x - 0.18}] $edge [expr {$hg_x + 0.18}] $height
    pin 7 hgb metal2 [expr {$hgb_x - 0.18}] $edge [expr {$hgb_x + 0.18}] $height
    pin 8 pd metal2 [expr {$pd_x - 0.18}] $edge [expr {$pd_x + 0.18}] $height
    pin 9 pdb metal2 [expr {$pdb_x - 0.18}] $edge [expr {$pdb_x + 0.18}] $height
    pin 10 vdd metal3 0 {*}[lrange $vdd_low 0 0] 1.0 [lindex $vdd_low 1]
    pin 11 vss metal3 0 {*}[lrange $vss_low 0 0] 1.0 [lindex $vss_low 1]
}
