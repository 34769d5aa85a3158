namespace eval core {
    variable generated {}   ;# generated device cells by generator and parameters
    variable ports {}       ;# every cell's ports, so the top cell routes to them
    variable cell {}        ;# the cell being drawn
}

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
# Equal settings share one cell, across the cells too.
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

# PORTS

proc core::record {name layer x1 y1 x2 y2} {
    variable ports
    variable cell
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    dict set ports $cell $name [list $layer $x1 $y1 $x2 $y2]
}

proc core::pin {index name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
    record $name $layer $x1 $y1 $x2 $y2
}

# A port of a drawn cell as {layer x1 y1 x2 y2} in that cell's coordinates.
proc core::port_of {cell name} {
    variable ports
    if {![dict exists $ports $cell $name]} {
        error "cell $cell has no port $name"
    }
    return [dict get $ports $cell $name]
}

# VIAS
# Single cut of via level 1 to 4 centred on (x, y). The 0.05 um end caps run along x on
# metal1, metal3 and metal5 and along y on metal2 and metal4, the way the straps and
# stripes they land on run.
proc core::via {level x y} {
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
proc core::stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        via $level $x $y
    }
}

proc core::top_via {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x - 0.63}] [expr {$y - 0.63}] [expr {$x + 0.63}] [expr {$y + 0.63}]
}

# SUBSTRATE AND WELL TIES
# A tap of diffusion with its contacts 0.07 um inside and Metal1 over it.
proc core::tie {diffusion contact x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# BUILD
proc core::build {name gds_dir} {
    variable cell
    set cell $name
    file delete -force $name.mag
    load $name -silent
    catch {cellname delete (UNNAMED)}
    ${name}::draw
    writeall force
    gds write [file join $gds_dir $name.gds]
}
