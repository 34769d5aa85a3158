# Own measurement of LU.b and the wide-metal spacing rules on every drawn cell and the top
# cell, which holds them all placed and routed.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]
if {[catch {sim::parameters {}} message]} {
    puts stderr "layout_rules: $message"
    exit 2
}

set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set totals [dict create]
foreach cell {siemix_balun siemix_bank siemix_mixer siemix_bias siemix_pwrdn siemix_core} {
    set gds [file join build gds $cell.gds]
    if {[catch {exec $python layout/rules.py $gds $cell 2>@1} output]} {
        puts stderr "rules.py failed on $gds: $output"
        exit 1
    }
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^(\w+)_violations = (\d+)$} $line -> rule count]} {
            dict incr totals $rule $count
            incr seen
            puts "$cell $rule $count"
        } elseif {[string trim $line] ne ""} {
            puts "$cell $line"
        }
    }
    if {$seen == 0} {
        puts stderr "rules.py printed no counts for $gds"
        exit 1
    }
}
dict for {rule count} $totals {
    puts "${rule}_violations = $count"
}
