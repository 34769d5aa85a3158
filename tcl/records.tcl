package require Tcl 8.6

namespace eval records {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Circuit, bench and layout files: a record is stale when one of them differs from the
    # commit that it ran on.
    variable circuit_paths {spice bench layout model tcl/sim.tcl tcl/measure.tcl tcl/post.tcl tcl/reduce.tcl}
}

# The commit that a record written now runs on. Only the circuit, bench and layout files
# make it uncommitted, so the records written earlier in the same make run do not.
proc records::commit {} {
    variable root
    variable circuit_paths
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set changed [string trim [exec git -C $root status --porcelain --untracked-files=all -- {*}$circuit_paths]]
    return "$commit[expr {$changed ne "" ? " with uncommitted changes" : ""}]"
}
