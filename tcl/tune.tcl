package require Tcl 8.6

namespace eval tune {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config bench/crossings.toml
    variable record_path doc/tune.md
    variable corners {tt ss_hot ss_cold ff_cold ff_hot_wcs ss_hot_bcs ff_cold_wcs ss_cold_bcs}
    variable modes {hg lp}
    variable mode_names {hg "high gain" lp "low power"}
    variable parallel 2                 ;# signoff runs at once

    # ARCHITECTURE TARGETS
    variable range_floor 240.0          ;# MHz, code 0 to 15
    variable step_ceiling 20.0          ;# MHz, largest step between codes
    variable error_ceiling 10.0         ;# MHz, tuned centre from 1575.42 MHz
    variable room_floor 1               ;# codes of room at each end (R12)

    # TRIM TABLE
    # Heading and key of each column, in the order of the record.
    variable columns {
        Corner corner
        Mode mode
        Process process
        "Vdd (V)" vdd
        "Temp (C)" temp
        Res res
        Cap cap
        Code code
        "Centre (MHz)" centre_mhz
        "Room to 0 (codes)" room_low_codes
        "Room to 15 (codes)" room_high_codes
        "Range (MHz)" range_mhz
        "Largest step (MHz)" step_mhz
        "Peak gain (dB)" gain_db
        "Range target" range_met
        "Step target" step_met
        "Centre target" centre_met
        "Room target" room_met
        Commit commit
    }
}

# Codes of room and the distance of the target inside the centres of the first and last
# codes. The centre falls with the code, so the first code holds the highest centre.
proc tune::room {centres code target} {
    if {[catch {llength $centres} count] || $count < 2} {
        error "the centres are not a list of at least two values"
    }
    foreach value [list {*}$centres $target] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {![string is integer -strict $code] || $code < 0 || $code >= $count} {
        error "code '$code' is not one of 0 to [expr {$count - 1}]"
    }
    return [dict create \
        low_codes $code \
        high_codes [expr {$count - 1 - $code}] \
        low [expr {[lindex $centres 0] - $target}] \
        high [expr {$target - [lindex $centres end]}]]
}

# "name = number" lines of a bench log. Other lines are ignored, but a named value that
# is not a number, or a name given twice, fails.
proc tune::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name is not a number: '$value'"
        }
        if {[dict exists $result $name]} {
            error "figure $name is printed twice"
        }
        dict set result $name $value
    }
    return $result
}

# The figures that a record needs, or an error that names every one missing.
proc tune::required {figures} {
    set names {code room_low_codes room_high_codes room_low_mhz room_high_mhz range_mhz step_mhz centre_error_mhz gain_db}
    for {set c 0} {$c < 16} {incr c} {
        lappend names fc_c${c}_mhz q_c$c
    }
    set missing {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "missing figures: [join $missing {, }]"
    }
    set code [dict get $figures code]
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "code $code is not one of 0 to 15"
    }
    return $figures
}

# Peak gain in dB of the balun's response at one code of a trim search, whose responses
# hold the linear gain over the available source voltage.
proc tune::peak_gain_db {responses code} {
    if {[catch {dict exists $responses $code peak} found] || !$found} {
        error "the trim search holds no peak for code $code"
    }
    set peak [dict get $responses $code peak]
    if {![string is double -strict $peak] || $peak <= 0.0} {
        error "the peak at code $code is '$peak', not a positive number"
    }
    return [expr {20.0 * log10($peak)}]
}

# Process, supply, temperature and passives from the header that signoff wrote for a run.
proc tune::setting {text} {
    set patterns {
        process {cornerMOSlv\.lib\s+mos_(\w+)}
        res {cornerRES\.lib\s+res_(\w+)}
        cap {cornerCAP\.lib\s+cap_(\w+)}
        temp {(?i)^\s*\.temp\s+(\S+)}
        vdd {(?i)^\s*\.param\s+.*\mvdd\s*=\s*([^\s]+)}
    }
    set result [dict create]
    dict for {key pattern} $patterns {
        if {![regexp -line -- $pattern $text -> value]} {
            error "the run header gives no $key"
        }
        dict set result $key $value
    }
    foreach key {temp vdd} {
        if {![string is double -strict [dict get $result $key]]} {
            error "the run header gives $key as '[dict get $result $key]'"
        }
    }
    return $result
}

proc tune::verdict {met} {
    return [expr {$met ? "met" : "missed"}]
}

# One row of the record from a finished run, with the verdicts against the targets.
proc tune::entry {corner mode setting figures commit} {
    variable range_floor
    variable step_ceiling
    variable error_ceiling
    variable room_floor

    set code [scan [dict get $figures code] %d]
    set centres {}
    set qs {}
    for {set c 0} {$c < 16} {incr c} {
        lappend centres [dict get $figures fc_c${c}_mhz]
        lappend qs [dict get $figures q_c$c]
    }
    set low [scan [dict get $figures room_low_codes] %d]
    set high [scan [dict get $figures room_high_codes] %d]
    set range [dict get $figures range_mhz]
    set step [dict get $figures step_mhz]
    set error [dict get $figures centre_error_mhz]
    return [dict create corner $corner mode $mode \
        process [dict get $setting process] vdd [dict get $setting vdd] temp [dict get $setting temp] \
        res [dict get $setting res] cap [dict get $setting cap] \
        code $code centre_mhz [lindex $centres $code] room_low_codes $low room_high_codes $high \
        range_mhz $range step_mhz $step gain_db [dict get $figures gain_db] \
        range_met [expr {$range >= $range_floor}] \
        step_met [expr {$step <= $step_ceiling}] \
        centre_met [expr {abs($error) <= $error_ceiling}] \
        room_met [expr {$low >= $room_floor && $high >= $room_floor}] \
        commit $commit centres $centres qs $qs]
}

# Rows in record order, locked corners first. A later row of the same corner and mode
# replaces an earlier one.
proc tune::merge {kept fresh} {
    variable corners
    variable modes
    set by_name [dict create]
    foreach entry [concat $kept $fresh] {
        dict set by_name [list [dict get $entry corner] [dict get $entry mode]] $entry
    }
    set result {}
    foreach corner $corners {
        foreach mode $modes {
            if {[dict exists $by_name [list $corner $mode]]} {
                lappend result [dict get $by_name [list $corner $mode]]
            }
        }
    }
    return $result
}

proc tune::TableLine {cells} {
    return "| [join $cells { | }] |"
}

proc tune::Separator {count} {
    return "|[join [lrepeat $count ---] |]|"
}

# The record of every row, as Markdown.
proc tune::record {entries} {
    variable config
    variable columns
    variable modes
    variable mode_names
    variable range_floor
    variable step_ceiling
    variable error_ceiling
    variable room_floor

    set entries [merge {} $entries]
    set lines [list "# Bank tuning record" ""]
    lappend lines "Generated by `tcl/tune.tcl` (`make tune`) from the benches tune_hg and tune_lp of `$config`, on the reduced netlist of the extracted top cell (see the README, Drawn core). Each row is the trim search of one corner or crossing in one mode (hg for high gain, lp for low power), which picks the code whose centre lies nearest 1575.42 MHz, and names the commit it ran on." ""

    # TRIM TABLE
    lappend lines "## Trim at 1575.42 MHz" ""
    lappend lines [format "The targets are those of the architecture: a range of at least %.0f MHz from code 0 to 15, a largest step of at most %.0f MHz, a tuned centre within %.0f MHz of 1575.42 MHz and at least %d code of room at each end. The peak gain is that of the balun's response across the tank ends at the tuned code, over the available source voltage." \
        $range_floor $step_ceiling $error_ceiling $room_floor] ""
    set headings [dict keys $columns]
    lappend lines [TableLine $headings] [Separator [llength $headings]]
    foreach entry $entries {
        set cells {}
        dict for {heading key} $columns {
            set value [dict get $entry $key]
            switch -glob -- $key {
                *_met {set value [verdict $value]}
                centre_mhz - range_mhz - step_mhz - gain_db {set value [format %.2f $value]}
            }
            lappend cells $value
        }
        lappend lines [TableLine $cells]
    }
    lappend lines ""

    # CODE TABLES
    foreach {title key} {"Centre frequency by code" centres "Loaded Q by code" qs} {
        lappend lines "## $title" ""
        if {$key eq "centres"} {
            lappend lines "The centres are in MHz, and the tuned code of each column is in bold." ""
        }
        foreach mode $modes {
            set present {}
            foreach entry $entries {
                if {[dict get $entry mode] eq $mode} {
                    lappend present $entry
                }
            }
            if {[llength $present] == 0} {
                continue
            }
            lappend lines "### [string totitle [dict get $mode_names $mode]]" ""
            set headings [list Code {*}[lmap entry $present {dict get $entry corner}]]
            lappend lines [TableLine $headings] [Separator [llength $headings]]
            for {set c 0} {$c < 16} {incr c} {
                set cells [list $c]
                foreach entry $present {
                    set value [format %.2f [lindex [dict get $entry $key] $c]]
                    if {$key eq "centres" && $c == [dict get $entry code]} {
                        set value "**$value**"
                    }
                    lappend cells $value
                }
                lappend lines [TableLine $cells]
            }
            lappend lines ""
        }
    }
    return [join [lrange $lines 0 end-1] \n]
}

# READING THE RECORD

proc tune::Cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|" || [string length $line] < 2} {
        error "'$line' is not a table line"
    }
    return [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
}

# Every Markdown table of a text, with the section and subsection it stands in.
proc tune::Tables {text} {
    set tables {}
    set section ""
    set subsection ""
    set table {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "|"} {
            lappend table $line
            continue
        }
        if {[llength $table] > 0} {
            lappend tables [list $section $subsection $table]
            set table {}
        }
        if {[regexp {^##\s+(.*)$} $line -> title]} {
            set section $title
            set subsection ""
        } elseif {[regexp {^###\s+(.*)$} $line -> title]} {
            set subsection $title
        }
    }
    if {[llength $table] > 0} {
        lappend tables [list $section $subsection $table]
    }
    return $tables
}

# Headings and body rows of one table, each a list of cells.
proc tune::Table {path lines} {
    set headings [Cells [lindex $lines 0]]
    if {[llength $lines] < 2 || ![regexp {^\|(\s*:?-+:?\s*\|)+$} [lindex $lines 1]]} {
        error "$path: the table under '[lindex $lines 0]' has no separator line"
    }
    set body {}
    foreach line [lrange $lines 2 end] {
        set cells [Cells $line]
        if {[llength $cells] != [llength $headings]} {
            error "$path: garbled row '$line' ([llength $cells] cells under [llength $headings] headings)"
        }
        lappend body $cells
    }
    return [list $headings $body]
}

# One cell of the trim table, checked and in the form that rows returns.
proc tune::Cell {key text} {
    variable corners
    variable modes
    switch -- $key {
        corner - mode {
            set known [expr {$key eq "corner" ? $corners : $modes}]
            if {$text ni $known} {
                error "'$text' is not one of: $known"
            }
        }
        process - res - cap {
            if {![regexp {^\w+$} $text]} {
                error "'$text' is not a model corner"
            }
        }
        code - room_low_codes - room_high_codes {
            if {![regexp {^[0-9]+$} $text] || [scan $text %d] > 15} {
                error "'$text' is not one of 0 to 15"
            }
            return [scan $text %d]
        }
        range_met - step_met - centre_met - room_met {
            switch -- $text {
                met {return 1}
                missed {return 0}
            }
            error "'$text' is neither met nor missed"
        }
        commit {
            if {![regexp {^[0-9a-f]{7,40}( with local changes)?$} $text]} {
                error "'$text' is not a commit"
            }
        }
        default {
            if {![string is double -strict $text]} {
                error "'$text' is not a number"
            }
        }
    }
    return $text
}

proc tune::RecordText {path} {
    if {![file isfile $path]} {
        error "no tune record $path"
    }
    return [Read $path]
}

# The rows of the trim table, each a dict keyed as the columns.
proc tune::rows {path} {
    variable columns
    set trim_tables {}
    foreach table [Tables [RecordText $path]] {
        set lines [lindex $table 2]
        if {[lindex [Cells [lindex $lines 0]] 0] eq "Corner"} {
            lappend trim_tables $lines
        }
    }
    if {[llength $trim_tables] == 0} {
        error "$path holds no trim table"
    } elseif {[llength $trim_tables] > 1} {
        error "$path holds [llength $trim_tables] trim tables"
    }
    lassign [Table $path [lindex $trim_tables 0]] headings body

    set places {}
    dict for {heading key} $columns {
        set place [lsearch -exact $headings $heading]
        if {$place < 0} {
            error "$path: the trim table has no column '$heading'"
        }
        lappend places $key $place
    }

    set result {}
    set names {}
    foreach cells $body {
        set row [dict create]
        foreach {key place} $places {
            if {[catch {Cell $key [lindex $cells $place]} value]} {
                error "$path: garbled row '[TableLine $cells]', [lindex $headings $place] $value"
            }
            dict set row $key $value
        }
        set name "[dict get $row corner] [dict get $row mode]"
        if {$name in $names} {
            error "$path holds two rows of $name"
        }
        lappend names $name
        lappend result $row
    }
    return $result
}

# The rows with the centres and loaded Q of every code, as a run would give them.
proc tune::entries {path} {
    variable modes
    variable mode_names
    set rows [rows $path]

    set values [dict create]
    foreach table [Tables [RecordText $path]] {
        lassign $table section subsection lines
        switch -- $section {
            "Centre frequency by code" {set kind centres}
            "Loaded Q by code" {set kind qs}
            default {continue}
        }
        set mode ""
        foreach name $modes {
            if {$subsection eq [string totitle [dict get $mode_names $name]]} {
                set mode $name
            }
        }
        if {$mode eq ""} {
            error "$path: '$subsection' under '$section' names no mode"
        }
        lassign [Table $path $lines] headings body
        if {[lindex $headings 0] ne "Code" || [llength $body] != 16} {
            error "$path: the table of $section, $subsection is not one row a code from 0 to 15"
        }
        set code 0
        foreach cells $body {
            if {[lindex $cells 0] ne $code} {
                error "$path: row '[TableLine $cells]' of $section, $subsection stands where code $code should"
            }
            incr code
        }
        set place 0
        foreach corner [lrange $headings 1 end] {
            incr place
            if {[dict exists $values $kind $mode $corner]} {
                error "$path: $section, $subsection holds $corner twice"
            }
            set column {}
            foreach cells $body {
                set value [string map {** ""} [lindex $cells $place]]
                if {![string is double -strict $value]} {
                    error "$path: $section, $subsection, $corner holds '$value', not a number"
                }
                lappend column $value
            }
            dict set values $kind $mode $corner $column
        }
    }

    set result {}
    foreach row $rows {
        set corner [dict get $row corner]
        set mode [dict get $row mode]
        foreach kind {centres qs} {
            if {![dict exists $values $kind $mode $corner]} {
                error "$path gives no [expr {$kind eq "centres" ? "centre frequencies" : "loaded Q"}] by code for $corner $mode"
            }
            dict set row $kind [dict get $values $kind $mode $corner]
        }
        lappend result $row
    }
    return $result
}

# The rows that a run keeps. A run of part of the corners or modes needs a readable
# record, while a run of every one may start afresh.
proc tune::kept {path full} {
    if {![catch {entries $path} result]} {
        return $result
    }
    if {$full} {
        puts "$result, so the record is written afresh"
        return {}
    }
    error "$result. A run of part of the corners or modes keeps the other rows of the record and needs it readable. A run of every corner and mode (make tune without CORNER and MODE) writes it afresh."
}

proc tune::write {path entries} {
    set temporary $path.new
    set fh [open $temporary w]
    puts $fh [record $entries]
    close $fh
    file rename -force $temporary $path
}

# The code of the committed record of one corner and mode.
proc tune::recorded_code {corner mode {dir {}}} {
    variable root
    if {$dir eq ""} {
        set dir [file join $root doc]
    }
    set path [file join $dir tune.md]
    foreach row [rows $path] {
        if {[dict get $row corner] eq $corner && [dict get $row mode] eq $mode} {
            return [dict get $row code]
        }
    }
    error "$path holds no row of $corner $mode"
}

# CORNER AND MODE LISTS
# Each argument is a comma or space separated list of names.
proc tune::names {text known what} {
    set result {}
    foreach name [split [string map {, " "} $text]] {
        if {$name eq ""} {
            continue
        }
        if {$name ni $known} {
            error "unknown $what '$name', use one of: $known"
        }
        if {$name ni $result} {
            lappend result $name
        }
    }
    if {[llength $result] == 0} {
        error "no $what given"
    }
    return $result
}

# COMMIT
# The record is this script's own output, so a change to it alone does not count.
proc tune::source_state {} {
    variable record_path
    set commit [string trim [exec git rev-parse --short HEAD]]
    set changed 0
    foreach line [split [exec git status --porcelain --untracked-files=no] \n] {
        set path [string trim [string range $line 3 end]]
        if {$path ne "" && $path ne $record_path} {
            set changed 1
        }
    }
    return "$commit[expr {$changed ? " with local changes" : ""}]"
}

# RUNS
proc tune::out_dir {corner mode} {
    return [file join build tune ${corner}_$mode]
}

proc tune::start {corner mode} {
    variable config
    variable output
    set out [out_dir $corner $mode]
    file delete -force $out
    file mkdir [file dirname $out]
    set command [list signoff sim $config tune_$mode --corner $corner --out $out]
    puts "running: $command"
    set pipe [open |[list {*}$command 2>@1] r]
    fconfigure $pipe -blocking 0
    set output($corner,$mode) ""
    fileevent $pipe readable [list tune::collect $pipe $corner $mode]
}

proc tune::collect {pipe corner mode} {
    variable output
    variable status
    append output($corner,$mode) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set status($corner,$mode) [expr {$failed ? $message : ""}]
}

# The figures and setting of a finished run, or an error that says why there are none.
proc tune::result {corner mode} {
    variable output
    variable status
    set out [out_dir $corner $mode]
    if {$status($corner,$mode) ne ""} {
        error "signoff sim failed: [string trim $output($corner,$mode)]"
    }
    set dir [file join $out spec tune_$mode $corner]
    foreach name {command.log header.spice cells.spice} {
        if {![file isfile [file join $dir $name]]} {
            error "the run left no $name in $dir"
        }
    }
    set cells [Read [file join $dir cells.spice]]
    if {![regexp -line {^\*\s*siemix_core, extracted} $cells]} {
        error "siemix_core was not simulated from its extraction (run make pex)"
    }
    set figures [required [figures [Read [file join $dir command.log]]]]
    return [list [setting [Read [file join $dir header.spice]]] $figures]
}

proc tune::Read {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc tune::main {arguments} {
    variable root
    variable record_path
    variable corners
    variable modes
    variable parallel
    variable status

    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh tcl/tune.tcl CORNER\[,CORNER...\] MODE\[,MODE...\]"
        exit 2
    }
    if {[catch {
        set corner_list [names [lindex $arguments 0] $corners corner]
        set mode_list [names [lindex $arguments 1] $modes mode]
    } message]} {
        puts stderr $message
        exit 2
    }
    cd $root
    set full [expr {[llength $corner_list] == [llength $corners] && [llength $mode_list] == [llength $modes]}]
    if {[catch {kept $record_path $full} entries]} {
        puts stderr $entries
        exit 1
    }
    set source [source_state]

    set queue {}
    foreach corner $corner_list {
        foreach mode $mode_list {
            lappend queue [list $corner $mode]
        }
    }

    # Two runs at once at most, each in its own --out folder.
    set running {}
    set failures {}
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $running] < $parallel && [llength $queue] > 0} {
            set queue [lassign $queue job]
            start {*}$job
            lappend running $job
        }
        vwait [namespace current]::status
        set still {}
        foreach job $running {
            lassign $job corner mode
            if {![info exists status($corner,$mode)]} {
                lappend still $job
                continue
            }
            if {[catch {result $corner $mode} found]} {
                puts stderr "tune $corner $mode: $found"
                lappend failures "$corner $mode"
                continue
            }
            # Each finished run goes into the record at once, so a later failure keeps it.
            lassign $found setting figures
            set entries [merge $entries [list [entry $corner $mode $setting $figures $source]]]
            write $record_path $entries
            puts "wrote $corner $mode to $record_path"
        }
        set running $still
    }

    if {[llength $failures] > 0} {
        puts stderr "no row written for: [join $failures {, }]"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    tune::main $argv
}
