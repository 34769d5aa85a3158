package require tcltest 2
namespace import -force ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $test_dir] tcl reduce.tcl]

proc devices {text} {
    set result {}
    foreach line [split [lindex [reduce::fingers $text] 0] \n] {
        if {[string match -nocase x* $line]} { lappend result $line }
    }
    return $result
}

set finger "sg13_lv_nmos ad=0.95p pd=5.38u as=0.8p ps=5.2u w=5u l=0.13u pre_layout=0"

# FINGERS

test merge-1 {three equal fingers become one device with summed width and areas} -body {
    devices ".subckt c a b s vss\nX0 a b s vss $finger\nX1 a b s vss $finger\nX2 a b s vss $finger\n.ends c"
} -result {{X0 a b s vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=2.85p as=2.4p pd=16.14u ps=15.6u pre_layout=0}}

test merge-2 {a finger with drain and source swapped adds its areas to the other side} -body {
    devices ".subckt c a b s vss\nX0 a b s vss $finger\nX1 s b a vss $finger\n.ends c"
} -result {{X0 a b s vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.75p as=1.75p pd=10.58u ps=10.58u pre_layout=0}}

test merge-3 {fingers on other nets or of other length stay apart} -body {
    llength [devices ".subckt c a b s vss\nX0 a b s vss $finger\nX1 a b t vss $finger\nX2 a b s vss [string map {l=0.13u l=0.26u} $finger]\n.ends c"]
} -result 3

test merge-4 {a dummy with every terminal on one net is left out, other lines stay} -body {
    lassign [reduce::fingers ".subckt c a vss\nX0 vss vss vss vss $finger\nC1 a vss 1e-15\nX1 a vss cap_cmim l=2u w=2u\n.ends c"] text merged dropped
    list $dropped [regexp {C1 a vss 1e-15} $text] [regexp {X1 a vss cap_cmim} $text] [regexp {sg13_lv} $text]
} -result {1 1 1 0}

test merge-5 {continuation lines are joined before reading} -body {
    devices ".subckt c a b s vss\nX0 a b s vss sg13_lv_nmos w=5u\n+ l=0.13u\nX1 a b s vss sg13_lv_nmos w=5u l=0.13u\n.ends c"
} -result {{X0 a b s vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=0p as=0p pd=0u ps=0u}}

test merge-6 {a netlist without a subcircuit fails} -body {
    reduce::fingers "X0 a b s vss $finger"
} -returnCodes error -result {no subcircuit in the netlist}

test merge-7 {a garbled width fails} -body {
    reduce::fingers ".subckt c a b s vss\nX0 a b s vss sg13_lv_nmos w=5uu3 l=0.13u\n.ends c"
} -returnCodes error -match glob -result {not a SPICE number*}

test merge-8 {a missing file fails} -body {
    reduce::file /nonexistent/none.spice /tmp/none.spice
} -returnCodes error -match glob -result {cannot read netlist*}

test merge-9 {a subcircuit without .ends fails} -body {
    reduce::fingers ".subckt c a vss\nX0 a vss vss vss $finger"
} -returnCodes error -match glob -result {*no .ends}

# SERIES

proc series {text} {
    set reduce::min_pieces 2
    lassign [reduce::series $text] text chains pieces
    list $chains $pieces [lsearch -all -inline -regexp [split $text \n] {^[XC]}]
}

test series-1 {three pieces become one resistor as long as all three} -body {
    series ".subckt c a b vss\nX1 a n1 vss rsil l=10u w=0.5u\nX2 n1 n2 vss rsil l=10u w=0.5u\nX3 n2 b vss rsil l=10u w=0.5u\n.ends c"
} -result {1 2 {{X3 b a vss rsil l=30u w=0.5u}}}

test series-2 {the chain is found whichever piece comes first and however pieces face} -body {
    series ".subckt c a b vss\nX3 b n2 vss rsil l=10u w=0.5u\nX1 a n1 vss rsil l=10u w=0.5u\nX2 n2 n1 vss rsil l=10u w=0.5u\n.ends c"
} -result {1 2 {{X1 a b vss rsil l=30u w=0.5u}}}

test series-3 {inner capacitance moves to the nearer end, a cap inside one end goes} -body {
    series ".subckt c a b vss\nX1 a n1 vss rsil l=10u w=0.5u\nX2 n1 n2 vss rsil l=10u w=0.5u\nX3 n2 b vss rsil l=10u w=0.5u\nC1 n1 vss 1e-15\nC2 n2 vss 2e-15\nC3 n1 a 3e-15\n.ends c"
} -result {1 2 {{X3 b a vss rsil l=30u w=0.5u} {C1 a vss 1e-15} {C2 b vss 2e-15}}}

test series-4 {a node that a device or a port also uses ends the chain} -body {
    lindex [series ".subckt c a b n1 vss\nX1 a n1 vss rsil l=10u w=0.5u\nX2 n1 b vss rsil l=10u w=0.5u\nX3 a n2 vss rsil l=10u w=0.5u\nX4 n2 b vss rsil l=10u w=0.5u\nX5 n2 vss vss cap_cmim l=2u w=2u\n.ends c"] 0
} -result 0

test series-5 {pieces of other widths stay apart} -body {
    lindex [series ".subckt c a b vss\nX1 a n1 vss rsil l=10u w=0.5u\nX2 n1 b vss rsil l=10u w=1u\n.ends c"] 0
} -result 0

test series-6 {chains shorter than the floor stay piece by piece} -body {
    set reduce::min_pieces 4
    lindex [reduce::series ".subckt c a b vss\nX1 a n1 vss rsil l=10u w=0.5u\nX2 n1 n2 vss rsil l=10u w=0.5u\nX3 n2 b vss rsil l=10u w=0.5u\n.ends c"] 1
} -result 0

test series-7 {a garbled length fails} -body {
    set reduce::min_pieces 2
    reduce::series ".subckt c a b vss\nX1 a n1 vss rsil l=1x0u w=0.5u\nX2 n1 b vss rsil l=10u w=0.5u\n.ends c"
} -returnCodes error -match glob -result {not a SPICE number*}

set reduce::min_pieces 10
cleanupTests
