set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl sim.tcl]
source [file join $root tcl post.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set what [lindex $argv 0]
set known {s11 phase nf wake ring bank pd_leak}
if {[llength $argv] != 1 || $what ni $known} {
    puts stderr "usage: tclsh bench/post.tcl [join $known |]"
    exit 2
}
if {[catch {post::$what $dir} message]} {
    puts stderr "post $what: $message"
    exit 1
}
