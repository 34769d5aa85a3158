# Generated devices are saved beside the cells, so Magic works inside build/mag. Cells
# that two scripts generate with the same parameters are drawn once and shared.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cells {siemix_balun siemix_bank siemix_mixer siemix_bias siemix_pwrdn}

source [file join $here cells.tcl]
foreach cell $cells {
    source [file join $here $cell.tcl]
}
file mkdir [file join $root build gds] [file join $root build mag]
cd [file join $root build mag]
drc off
foreach cell $cells {
    core::build $cell [file join $root build gds]
}
quit -noprompt
