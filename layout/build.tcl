# Generated devices are saved beside the cells, so Magic works inside build/mag. Cells
# that two scripts generate with the same parameters are drawn once and shared.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set leaves {siemix_balun siemix_bank siemix_mixer siemix_bias siemix_pwrdn}

source [file join $here cells.tcl]
foreach cell [list {*}$leaves siemix_core] {
    source [file join $here $cell.tcl]
}
file mkdir [file join $root build gds] [file join $root build mag]
cd [file join $root build mag]
drc off
foreach cell $leaves {
    core::build $cell [file join $root build gds]
}

# An rsil cell that has been written once loses its EXTBlock in the next GDS that
# holds it, so every generated cell is read back from disk before the top cell.
foreach cell [cellname list allcells] {
    if {[regexp {^(rsil|cap_cmim|sg13_lv_nmos|sg13_lv_pmos)_} $cell]} {
        flush $cell
    }
}
core::build siemix_core [file join $root build gds]
quit -noprompt
