# Writes doc/datasheet.md and its plots from the last sign-off run and the records in doc/.
package require Tcl 8.6

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_hot ss_cold ff_cold}
    variable modes {hg lp}
    variable mode_names {hg "high gain" lp "low power"}
    variable configs {siemix siemix_balun siemix_bank siemix_mixer siemix_bias siemix_pwrdn siemix_core}
    variable blocks {siemix_balun siemix_bank siemix_mixer siemix_bias siemix_pwrdn}
    variable drawn {siemix_balun siemix_bank siemix_mixer siemix_bias siemix_pwrdn siemix_core}
    variable cascade_figures {code nf_balun_db gain_balun_db mixer_conversion_db nf_mixer_db
        nf_cascade_db nf_cascade_image_rejected_db}
}
source [file join $datasheet::root tcl measure.tcl]
source [file join $datasheet::root tcl sim.tcl]

# FILES

proc datasheet::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "missing $what: $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc datasheet::number {value what} {
    if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf infinity -infinity}} {
        error "$what is not a number: \"$value\""
    }
    return $value
}

# JSON

# Objects become dicts, arrays lists, and true, false and null stay as words.
proc datasheet::json {text} {
    set index 0
    set value [JsonValue $text index]
    JsonSkip $text index
    if {$index != [string length $text]} {
        error "JSON: unexpected text at character $index"
    }
    return $value
}

proc datasheet::JsonSkip {text name} {
    upvar 1 $name index
    set length [string length $text]
    while {$index < $length && [string is space [string index $text $index]]} {
        incr index
    }
}

proc datasheet::JsonValue {text name} {
    upvar 1 $name index
    JsonSkip $text index
    set char [string index $text $index]
    if {$char eq "\{" || $char eq "\["} {
        set object [expr {$char eq "\{"}]
        set close [expr {$object ? "\}" : "\]"}]
        set result {}
        incr index
        JsonSkip $text index
        if {[string index $text $index] eq $close} {
            incr index
            return $result
        }
        while {1} {
            if {$object} {
                JsonSkip $text index
                if {[string index $text $index] ne "\""} {
                    error "JSON: expected a key at character $index"
                }
                set key [JsonString $text index]
                JsonSkip $text index
                if {[string index $text $index] ne ":"} {
                    error "JSON: expected a colon at character $index"
                }
                incr index
                dict set result $key [JsonValue $text index]
            } else {
                lappend result [JsonValue $text index]
            }
            JsonSkip $text index
            set next [string index $text $index]
            incr index
            if {$next eq $close} {
                return $result
            }
            if {$next ne ","} {
                error "JSON: expected a comma or $close at character [expr {$index - 1}]"
            }
        }
    }
    if {$char eq "\""} {
        return [JsonString $text index]
    }
    set rest [string range $text $index [expr {$index + 63}]]
    if {[regexp {^(true|false|null)} $rest -> word]} {
        incr index [string length $word]
        return $word
    }
    if {[regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?} $rest number]} {
        incr index [string length $number]
        return $number
    }
    error "JSON: unexpected character at $index"
}

proc datasheet::JsonString {text name} {
    upvar 1 $name index
    incr index
    set result ""
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        incr index
        if {$char eq "\""} {
            return $result
        }
        if {$char ne "\\"} {
            append result $char
            continue
        }
        set escape [string index $text $index]
        incr index
        switch -- $escape {
            \" - \\ - / { append result $escape }
            b { append result \b }
            f { append result \f }
            n { append result \n }
            r { append result \r }
            t { append result \t }
            u {
                set hex [string range $text $index [expr {$index + 3}]]
                if {![regexp {^[0-9a-fA-F]{4}$} $hex]} {
                    error "JSON: bad \\u escape at character $index"
                }
                append result [format %c [scan $hex %x]]
                incr index 4
            }
            default { error "JSON: bad escape at character $index" }
        }
    }
    error "JSON: unterminated string"
}

# SIGN-OFF RUN

proc datasheet::read_values {path} {
    set text [slurp $path "values file"]
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} {
            error "$path line $number holds [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        number $value "$path line $number value"
        lappend rows [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $rows
}

# The [[spec]] rows of a configuration, its includes first, each as a dict of its keys.
proc datasheet::spec_rows {path} {
    variable root
    set text [slurp [file join $root $path] configuration]
    set includes {}
    set rows {}
    set section ""
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$section eq "spec"} {
                lappend rows $current
            }
            set section [expr {$line eq "\[\[spec\]\]" ? "spec" : "other"}]
            set current {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        regexp {^"([^"]*)"} $value -> value
        if {$section eq "" && $key eq "include"} {
            lappend includes $value
        } elseif {$section eq "spec"} {
            dict set current $key [string trim $value]
        }
    }
    if {$section eq "spec"} {
        lappend rows $current
    }
    set result {}
    foreach include $includes {
        lappend result {*}[spec_rows $include]
    }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "a \[\[spec\]\] row of $path has no $key"
            }
        }
        lappend result $row
    }
    return $result
}

# "27.88 dB (at least 18) at ff_cold; 4 values from 27.88 to 30.048"
proc datasheet::figure_text {text} {
    if {![regexp {^(\S+)(?: (\S+))? \(([^)]*)\) at ([^;]+?)(?:; (.*))?$} $text -> worst unit limit where rest]} {
        error "cannot read a figure in \"$text\""
    }
    number $worst "the worst figure in \"$text\""
    set least $worst
    set greatest $worst
    if {[regexp {(\d+) values from (\S+) to ([^,\s]+)} $rest -> count least greatest]} {
        number $least "the least figure in \"$text\""
        number $greatest "the greatest figure in \"$text\""
    }
    return [dict create worst $worst unit $unit limit $limit where $where least $least greatest $greatest]
}

# The limit of a row as signoff words it, for rows that have no figure to quote it.
proc datasheet::limit_text {row} {
    set parts {}
    foreach {key word} {min "at least" max "at most"} {
        if {[dict exists $row $key]} {
            lappend parts "$word [number [dict get $row $key] "the $key of row [dict get $row name]"]"
        }
    }
    if {[llength $parts] == 0} {
        error "row [dict get $row name] has no limit"
    }
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    return "[join $parts {, }]$unit"
}

proc datasheet::row_named {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name in the sign-off results"
}

# Cells that a bench run simulated, from the listing signoff writes beside its deck.
proc datasheet::cell_listing {path} {
    set lines [split [slurp $path "cell listing"] \n]
    set extracted {}
    set schematic {}
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^\* (\w+), extracted by the project\s*$} $line -> cell]} {
            lappend extracted $cell
        } elseif {[regexp {^\* (\w+)\s*$} $line -> cell] && $cell ni $extracted
                  && [regexp "^\\.subckt\\s+$cell\\s" [lindex $lines $index]]} {
            lappend schematic $cell
        }
    }
    return [list $extracted $schematic]
}

proc datasheet::netlist_label {bench listing} {
    lassign $listing extracted schematic
    if {$bench eq "model"} {
        return model
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        return "drawn GDS"
    }
    if {[llength $extracted] > 0} {
        return extracted
    }
    return schematic
}

# Newest commit made before the run ended whose tracked files match every input hash of
# the run. Built files (build/) are not tracked, and a run of uncommitted files matches no
# commit, so the checked-out commit is named instead.
proc datasheet::run_commit {inputs ended} {
    variable root
    set wanted {}
    dict for {path hash} $inputs {
        set full [file normalize [file join $root $path]]
        set relative [string range $full [string length $root]+1 end]
        if {![string match build/* $relative]} {
            lappend wanted $relative $hash
        }
    }
    if {[llength $wanted] > 0} {
        set hashes [dict create]
        foreach line [split [exec git -C $root log --format=%H,%ct --max-count=200 HEAD] \n] {
            lassign [split $line ,] commit time
            if {$time > $ended} {
                continue
            }
            set tree [dict create]
            foreach line [split [exec git -C $root ls-tree -r $commit -- {*}[dict keys $wanted]] \n] {
                if {[regexp {^\S+ blob (\S+)\t(.*)$} $line -> blob path]} {
                    dict set tree $path $blob
                }
            }
            set match 1
            dict for {path hash} $wanted {
                if {![dict exists $tree $path]} {
                    set match 0
                    break
                }
                set blob [dict get $tree $path]
                if {![dict exists $hashes $blob]} {
                    dict set hashes $blob [lindex [exec git -C $root cat-file blob $blob | sha256sum] 0]
                }
                if {[dict get $hashes $blob] ne $hash} {
                    set match 0
                    break
                }
            }
            if {$match} {
                return [list [string range $commit 0 6] inputs]
            }
        }
    }
    return [list [exec git -C $root rev-parse --short=7 HEAD] git]
}

proc datasheet::load_run {signoff config} {
    set dir [file join $signoff $config]
    set report [json [slurp [file join $dir report.json] "sign-off report"]]
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            error "$dir/report.json has no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "$dir/report.json has no spec section"
    }
    set inputs [expr {[dict exists $report inputs] ? [dict get $report inputs] : {}}]
    lassign [run_commit $inputs [file mtime [file join $dir report.json]]] commit how
    return [dict create config $config dir $dir report $report \
        values [read_values [file join $dir spec values.csv]] commit $commit how $how]
}

proc datasheet::values_of {run row} {
    set result {}
    foreach entry [dict get $run values] {
        if {[dict get $entry row] eq $row} {
            lappend result $entry
        }
    }
    return $result
}

proc datasheet::value_at {run row where} {
    foreach entry [values_of $run $row] {
        if {[dict get $entry where] eq $where} {
            return [dict get $entry value]
        }
    }
    error "[dict get $run config] has no $row figure at $where in spec/values.csv"
}

proc datasheet::bench_dir {run bench where} {
    return [file join [dict get $run dir] spec $bench [string map {" " _} $where]]
}

# Every row of a run with its limit, worst value, typical value and netlist, in the order
# of its configuration. Rows added to the configuration since the run come back apart, and
# so do the failed checks of its pending list.
proc datasheet::results {run} {
    set config [dict get $run config]
    set spec [dict get $run report checks spec]
    set found [dict create]
    set stale {}
    foreach item [dict get $spec items] {
        if {[string match pending/* [dict get $item name]]} {
            if {[dict get $item status] ne "pass"} {
                lappend stale "[dict get $item name]: [dict get $item text]"
            }
            continue
        }
        if {[dict get $item name] ne "corners"} {
            dict set found [dict get $item name] [dict create text [dict get $item text] \
                verdict [expr {[dict get $item status] eq "pass" ? "met" : "missed"}] \
                pending [expr {[dict exists $item pending] ? [dict get $item pending] : ""}]]
        }
    }
    foreach note [dict get $spec notes] {
        if {[regexp {^stretch row (\S+), ([^:]+): (.*)$} $note -> name verdict text]} {
            dict set found $name [dict create text $text pending "" \
                verdict [expr {[string match met* $verdict] ? "met" : "missed"}]]
        }
    }

    set rows {}
    set added {}
    foreach row [spec_rows signoff/$config.toml] {
        set name [dict get $row name]
        if {![dict exists $found $name]} {
            lappend added $name
            continue
        }
        set result [dict get $found $name]
        dict unset found $name
        set bench [lindex [split [dict get $row figure] .] 0]
        set entry [dict create name $name bench $bench config $config \
            about [expr {[dict exists $row about] ? [dict get $row about] : $name}] \
            stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}] \
            verdict [dict get $result verdict] pending [dict get $result pending]]
        set text [dict get $result text]
        if {[dict get $result pending] ne ""} {
            dict append entry verdict ", pending"
        }

        set values [values_of $run $name]
        if {[llength $values] == 0} {
            if {[dict get $result pending] eq ""} {
                error "$config row $name has no figure and is not pending: $text"
            }
            lappend rows [dict merge $entry [dict create figure 0 text $text limit [limit_text $row]]]
            continue
        }
        set parsed [figure_text $text]
        set match 0
        foreach value $values {
            if {[dict get $value where] eq [dict get $parsed where]
                && abs([dict get $value value] - [dict get $parsed worst]) <= 1e-6 * max(1.0, abs([dict get $parsed worst]))} {
                set match 1
            }
        }
        if {!$match} {
            error "$config row $name: the report's worst figure ($text) is not in spec/values.csv"
        }
        set typical {}
        foreach value $values {
            if {[dict get $value where] eq "tt"} {
                set typical [dict get $value value]
            }
        }
        set listing [cell_listing [file join [bench_dir $run $bench [dict get [lindex $values 0] where]] cells.spice]]
        lappend rows [dict merge $entry $parsed [dict create figure 1 typical $typical \
            count [llength $values] listing $listing netlist [netlist_label $bench $listing]]]
    }
    if {[dict size $found] > 0} {
        error "rows of the $config run are no longer in signoff/$config.toml: [join [dict keys $found] {, }]"
    }
    return [list $rows $added $stale]
}

# RECORDS IN DOC

proc datasheet::tune_record {path} {
    set text [slurp $path "tune record"]
    if {![regexp -line {^# Bank tuning record, (\S+), (high gain|low power)\s*$} $text -> corner mode_text]} {
        error "$path has no title line naming its corner and mode"
    }
    if {![regexp -line {at commit (\w+( with local changes)?)} $text -> commit]} {
        error "$path names no commit"
    }
    set section [string first "## Trim at" $text]
    if {$section < 0} {
        error "$path has no trim section"
    }
    set figures [dict create]
    foreach line [split [string range $text $section end] \n] {
        if {[regexp {^\|\s*([^|]*?)\s*\|\s*([^|]*?)\s*\|\s*([^|]*?)\s*\|\s*([^|]*?)\s*\|\s*$} $line -> label value target verdict]} {
            dict set figures $label [list $value $verdict]
        }
    }
    set record [dict create corner $corner mode [expr {$mode_text eq "high gain" ? "hg" : "lp"}] \
        commit $commit path $path misses {}]
    set patterns {
        code {Code picked} {^(\d+) \(centre ([0-9.]+) MHz\)$} {code centre}
        {room to code 0} {Room to code 0} {^(-?\d+) codes?, ([-+0-9.]+) MHz$} {low_codes low_mhz}
        {room to code 15} {Room to code 15} {^(-?\d+) codes?, ([-+0-9.]+) MHz$} {high_codes high_mhz}
        range {Range, code 0 to 15} {^([0-9.]+) MHz$} {range}
        {largest step} {Largest step} {^([0-9.]+) MHz$} {step}
        {centre error} {Tuned centre error} {^([-+0-9.]+) MHz$} {error}
    }
    foreach {short label pattern names} $patterns {
        if {![dict exists $figures $label]} {
            error "$path has no \"$label\" row"
        }
        lassign [dict get $figures $label] value verdict
        set matches [lrange [regexp -inline $pattern $value] 1 end]
        if {[llength $matches] != [llength $names]} {
            error "$path: cannot read \"$label\" from \"$value\""
        }
        foreach name $names match $matches {
            dict set record $name [number $match "$path $label"]
        }
        if {$verdict eq "missed"} {
            dict lappend record misses $short
        } elseif {$verdict ni {met ""}} {
            error "$path: verdict \"$verdict\" of \"$label\" is neither met nor missed"
        }
    }
    return $record
}

# Every locked corner and mode must have its record; records of the crossings are added.
proc datasheet::tune_records {dir} {
    variable corners
    variable modes
    set records {}
    set missing {}
    foreach corner $corners {
        foreach mode $modes {
            set path [file join $dir tune_${corner}_$mode.md]
            if {[file exists $path]} {
                lappend records [tune_record $path]
            } else {
                lappend missing [file tail $path]
            }
        }
    }
    if {[llength $missing] > 0} {
        error "missing tune records in $dir: [join $missing {, }] (run make tune)"
    }
    foreach path [lsort [glob -nocomplain -directory $dir tune_*.md]] {
        if {![regexp {^tune_(.+)_(hg|lp)\.md$} [file tail $path] -> corner mode]} {
            error "tune record $path is not named tune_CORNER_MODE.md"
        }
        if {$corner ni $corners} {
            lappend records [tune_record $path]
        }
    }
    return $records
}

proc datasheet::record_commit {text path} {
    if {![regexp {on commit (\w+( with uncommitted changes)?)} $text -> commit]} {
        error "$path names no commit"
    }
    return $commit
}

# Window column of the LO common-mode table in a crossings record.
proc datasheet::lo_window {path} {
    set text [slurp $path "crossings record"]
    set section [string first "## LO common-mode window" $text]
    if {$section < 0} {
        error "$path has no LO common-mode window section"
    }
    set windows {}
    set columns {}
    foreach line [split [string range $text $section end] \n] {
        if {[string index $line 0] ne "|" || [string match {|---*} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "Corner"} {
            set columns $cells
            continue
        }
        if {[lindex $columns end] ne "Window"} {
            error "$path: the LO common-mode table has no Window column"
        }
        set window [lindex $cells end]
        if {![regexp {^[0-9.]+ to [0-9.]+ V$} $window] && $window ni {none broken}} {
            error "$path: cannot read the window \"$window\" of [lindex $cells 0]"
        }
        lappend windows [lindex $cells 0] $window
    }
    if {[llength $windows] == 0} {
        error "$path: the LO common-mode table holds no corner"
    }
    return [dict create commit [record_commit $text $path] windows $windows \
        levels [lrange $columns 1 end-1]]
}

proc datasheet::crossing_rows {path} {
    set text [slurp $path "crossings record"]
    set section [string first "## Rows at the crossings" $text]
    if {$section < 0} {
        error "$path has no rows section"
    }
    set end [string first "\n## " $text [expr {$section + 5}]]
    if {$end < 0} {
        set end [string length $text]
    }
    set met {}
    set missed {}
    foreach line [split [string range $text $section $end] \n] {
        if {[regexp {^\| (\S+) \| (met|missed) \| (.*) \|$} $line -> name verdict figure]} {
            lappend $verdict $name
        }
    }
    if {[llength $met] + [llength $missed] == 0} {
        error "$path lists no row"
    }
    return [dict create commit [record_commit $text $path] met $met missed $missed]
}

# "name = number" lines of a bench log. A garbled number or a second copy fails.
proc datasheet::log_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*?)\s*$} $line -> name value]} {
            number $value "figure $name"
            if {[dict exists $figures $name]} {
                error "figure $name is printed twice"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc datasheet::cascade_run {dir} {
    variable cascade_figures
    set text [slurp [file join $dir command.log] "cascade noise log"]
    set figures [log_figures $text]
    foreach name $cascade_figures {
        if {![dict exists $figures $name]} {
            error "$dir/command.log has no $name"
        }
    }
    foreach label {method assumptions} {
        if {![regexp -line "^$label: (.+)\$" $text -> line]} {
            error "$dir/command.log has no $label line"
        }
        dict set figures $label [string trim $line]
    }
    dict set figures netlist [netlist_label cascade_noise [cell_listing [file join $dir cells.spice]]]
    return $figures
}

# CURVES

# Conversion gain of the architecture's Model section, as model/siemix.sv computes it.
proc datasheet::gconv {gain_db fc q mixer_db f} {
    foreach name {gain_db fc q mixer_db f} {
        number [set $name] $name
    }
    if {$fc <= 0.0 || $q <= 0.0} {
        error "fc and q must be positive"
    }
    return [expr {$gain_db - 10.0 * log10(1.0 + (2.0 * $q * ($f - $fc) / $fc) ** 2) + $mixer_db}]
}

proc datasheet::write_table {path header rows} {
    set fh [open $path w]
    puts $fh "# $header"
    foreach row $rows {
        puts $fh [join $row " "]
    }
    close $fh
}

proc datasheet::gnuplot {script out variables} {
    variable root
    set settings {}
    dict for {name value} [dict merge $variables [dict create out $out]] {
        lappend settings "$name='$value'"
    }
    if {[catch {exec gnuplot -e [join $settings "; "] [file join $root plot $script] 2>@1} message]} {
        error "gnuplot failed on plot/$script: $message"
    }
    if {![file exists $out] || [file size $out] == 0} {
        error "gnuplot wrote no $out"
    }
}

# Model parameters: the model bench's own file from the sign-off run when there is one,
# else a fit in the same format from the gain_curve runs and the mixer_lo gains at tt.
proc datasheet::model_parameters {signoff_dir gain_dir plot_dir mixer_gains wake_s mode_delays} {
    variable root
    variable modes
    set path [file join $signoff_dir siemix spec model tt siemix.params]
    if {[file exists $path]} {
        return [list $path [model::read_params $path] "parameters from the model bench of the sign-off run at tt"]
    }
    set params [dict create lo_frequency_hz $sim::f_lo wake_delay_s $wake_s mode_delay_s $mode_delays]
    foreach mode $modes level {1 0} {
        set pairs {}
        set qs {}
        for {set code 0} {$code < 16} {incr code} {
            set data [measure::read_wrdata [file join $gain_dir gain_${level}_$code.dat]]
            set response [measure::resonance [dict get $data frequency] [dict get $data balun]]
            lappend pairs [list [measure::gain_db [dict get $response peak] 0.5] [dict get $response fc]]
            lappend qs [dict get $response q]
        }
        dict set params balun $mode $pairs
        dict set params q $mode [measure::mean $qs]
        dict set params mixer_gain_db $mode [dict get $mixer_gains $mode]
    }
    set fit [file join $plot_dir model_fit.params]
    model::write_params $fit $params
    return [list $fit [model::read_params $fit] "parameters fit here to the gain_curve AC runs and the mixer_lo gain at tt, because the sign-off run holds no model bench"]
}

# DOCUMENT

proc datasheet::format_value {value} {
    if {$value eq ""} {
        error "an empty figure reached the datasheet"
    }
    return [format %.4g $value]
}

proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc datasheet::link {out_dir path} {
    if {[file dirname [file normalize $path]] eq [file normalize $out_dir]} {
        return [file tail $path]
    }
    return [file normalize $path]
}

proc datasheet::main {arguments} {
    variable root
    variable corners
    variable modes
    variable mode_names
    variable configs
    variable blocks
    variable drawn

    set options [dict create -signoff [file join $root build signoff] -records [file join $root doc] \
        -runs [file join $root build datasheet] -out [file join $root doc]]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option \"$name\", use -signoff, -records, -runs or -out"
        }
        dict set options $name [file normalize $value]
    }
    set signoff_dir [dict get $options -signoff]
    set records_dir [dict get $options -records]
    set runs_dir [dict get $options -runs]
    set out_dir [dict get $options -out]
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot missing: apt-get install gnuplot-nox"
    }
    if {[auto_execok iverilog] eq ""} {
        error "iverilog missing, which runs the model for the gain plot"
    }
    set model_script [file join $root tcl model.tcl]
    if {![file exists $model_script]} {
        error "missing $model_script, which reads and writes the model's parameter files"
    }
    source $model_script
    set plot_dir [file join $runs_dir plot]

    # SIGN-OFF RUNS
    set runs [dict create]
    set results [dict create]
    set added [dict create]
    set stale [dict create]
    foreach config $configs {
        dict set runs $config [load_run $signoff_dir $config]
        lassign [results [dict get $runs $config]] rows new pending_checks
        dict set results $config $rows
        if {[llength $new]} {
            dict set added $config $new
        }
        if {[llength $pending_checks]} {
            dict set stale $config $pending_checks
        }
    }
    set main [dict get $runs siemix]
    set mixer_run [dict get $runs siemix_mixer]

    # RECORDS AND DATASHEET RUNS
    set tune [tune_records $records_dir]
    set window [lo_window [file join $records_dir crossings_schematic.md]]
    set crossings [dict create]
    foreach view {schematic extracted} {
        dict set crossings $view [crossing_rows [file join $records_dir crossings_$view.md]]
    }
    set cascade [dict create]
    foreach dir [lsort [glob -nocomplain -type d -directory [file join $runs_dir cascade_noise spec cascade_noise] *]] {
        dict set cascade [file tail $dir] [cascade_run $dir]
    }
    if {![dict exists $cascade tt]} {
        error "no cascade_noise run at tt under $runs_dir/cascade_noise (see the datasheet recipe)"
    }
    set fixture [slurp [file join $root bench fixture.sp] "bench fixture"]
    if {![regexp -line {^\.param vlo=(\S+)} $fixture -> vlo]} {
        error "bench/fixture.sp states no LO common mode"
    }

    # PLOT: CONVERSION GAIN
    file mkdir $plot_dir $out_dir
    set gain_dir [file join $runs_dir gain_curve spec gain_curve tt]
    set gain_label [netlist_label gain_curve [cell_listing [file join $gain_dir cells.spice]]]
    set mixer_gains [dict create]
    set tuned [dict create]
    set chain [dict create]
    foreach mode $modes {
        dict set mixer_gains $mode [value_at $mixer_run mixer_gain_$mode tt]
        dict set tuned $mode [expr {int([value_at $main trim_room_$mode tt])}]
        dict set chain $mode [value_at $main gain_$mode tt]
    }
    set wake_s [expr {1e-6 * max([value_at $main wake_hg tt], [value_at $main wake_lp tt])}]
    set mode_delays [dict create]
    foreach mode $modes {
        dict set mode_delays $mode [expr {1e-6 * [value_at $main mode_change_$mode tt]}]
    }
    lassign [model_parameters $signoff_dir $gain_dir $plot_dir $mixer_gains $wake_s $mode_delays] params_path params model_source

    # The curves are the formula in Tcl, so the model itself is run in Icarus on the same
    # file and must agree with it at the tuned codes.
    set driven [model::drive [file join $plot_dir icarus] $params_path [dict get $tuned hg] [dict get $tuned lp]]
    foreach mode $modes {
        lassign [lindex [dict get $params balun $mode] [dict get $tuned $mode]] peak fc
        set formula [gconv $peak $fc [dict get $params q $mode] [dict get $params mixer_gain_db $mode] $sim::f_rf]
        set icarus [dict get $driven model_gain_${mode}_db]
        if {abs($formula - $icarus) > 0.01} {
            error "model/siemix.sv gives $icarus dB in $mode at code [dict get $tuned $mode], the formula $formula dB"
        }
    }
    set plots {}
    foreach mode $modes level {1 0} {
        set codes [lsort -integer -unique [list 0 [dict get $tuned $mode] 15]]
        set q [dict get $params q $mode]
        set mixer_model [dict get $params mixer_gain_db $mode]
        foreach code $codes {
            lassign [lindex [dict get $params balun $mode] $code] peak fc
            set data [measure::read_wrdata [file join $gain_dir gain_${level}_$code.dat]]
            set rows {}
            foreach f [dict get $data frequency] mag [dict get $data balun] {
                lappend rows [list [expr {$f / 1e6}] [format %.4f [gconv $peak $fc $q $mixer_model $f]] \
                    [format %.4f [expr {[measure::gain_db $mag 0.5] + [dict get $mixer_gains $mode]}]]]
            }
            write_table [file join $plot_dir gain_${mode}_$code.dat] "f_mhz model_db transistor_db" $rows
        }
        write_table [file join $plot_dir chain_$mode.dat] "f_mhz gain_db" \
            [list [list [expr {$sim::f_rf / 1e6}] [dict get $chain $mode]]]
        set png [file join $out_dir datasheet_gain_$mode.png]
        gnuplot gain.gp $png [dict create data $plot_dir mode $mode codes $codes \
            tuned [dict get $tuned $mode] bench conv_$mode \
            title "Conversion gain at tt, [dict get $mode_names $mode], $gain_label core and model"]
        lappend plots $png
    }

    # PLOT: S11 AND BALANCE
    set curve_root [file join $runs_dir balun_curve spec balun_curve]
    set curve_labels {}
    foreach corner $corners {
        set dir [file join $curve_root $corner]
        lappend curve_labels [netlist_label balun_curve [cell_listing [file join $dir cells.spice]]]
        set data [measure::read_wrdata [file join $dir balun_curve.dat]]
        set s11_rows {}
        set balance_rows {}
        foreach f [dict get $data frequency] \
            rin [dict get $data real(v(rfin))] iin [dict get $data imag(v(rfin))] \
            rp [dict get $data real(v(xdut.outp))] ip [dict get $data imag(v(xdut.outp))] \
            rn [dict get $data real(v(xdut.outn))] in [dict get $data imag(v(xdut.outn))] {
            lassign [measure::zin $rin $iin 1.0 50.0] zre zim
            lappend s11_rows [list [expr {$f / 1e6}] [format %.4f [measure::s11_db $zre $zim]]]
            lappend balance_rows [list [expr {$f / 1e6}] \
                [format %.4f [measure::phase_diff $rp $ip $rn $in]] \
                [format %.4f [measure::imbalance_db $rp $ip $rn $in]]]
        }
        write_table [file join $plot_dir s11_$corner.dat] "f_mhz s11_db" $s11_rows
        write_table [file join $plot_dir balance_$corner.dat] "f_mhz phase_deg imbalance_db" $balance_rows
    }
    set curve_label [lsort -unique $curve_labels]
    if {[llength $curve_label] != 1} {
        error "the balun_curve runs mix netlists: $curve_labels"
    }
    set s11_png [file join $out_dir datasheet_s11.png]
    gnuplot s11.gp $s11_png [dict create data $plot_dir corners $corners \
        title "S11 in high gain at code 9, four corners, $curve_label core"]
    set balance_png [file join $out_dir datasheet_balance.png]
    gnuplot balance.gp $balance_png [dict create data $plot_dir corners $corners \
        title "Balun balance in high gain at code 9, four corners, $curve_label core"]

    # PLOT: WAKE-UP
    set wake_dir [bench_dir $main wake_hg tt]
    set wake_label [netlist_label wake_hg [cell_listing [file join $wake_dir cells.spice]]]
    set data [measure::read_wrdata [file join $wake_dir wake.dat]]
    set times [dict get $data time]
    set enable [dict get $data v(en)]
    set half [expr {[lindex $enable end] / 2.0}]
    set t_en {}
    foreach t $times v $enable {
        if {$v >= $half} {
            set t_en $t
            break
        }
    }
    if {$t_en eq ""} {
        error "en never rises in $wake_dir/wake.dat"
    }
    set rows {}
    foreach t $times v [dict get $data vif] {
        lappend rows [list [format %.5f [expr {($t - $t_en) * 1e6}]] [format %.4f [expr {$v * 1e3}]]]
    }
    write_table [file join $plot_dir wake.dat] "t_us vif_mv" $rows
    set wake_png [file join $out_dir datasheet_wake.png]
    gnuplot wake.gp $wake_png [dict create data $plot_dir t_wake [value_at $main wake_hg tt] \
        title "Differential IF after en rises, wake_hg at tt, $wake_label core"]

    # DATASHEET
    lassign [list [dict get $main commit] [dict get $main how]] commit how
    set source [expr {$how eq "inputs"
        ? "the newest commit before the run ended whose files match the input hashes of its report"
        : "from git at generation time, because the input hashes of its report match no commit"}]
    set lines [list "# Siemix datasheet" "" \
        "Generated by `tcl/datasheet.tcl` from the sign-off run of commit $commit ($source)." ""]

    lappend lines "## Description" "" \
        "Siemix is the in-phase receive path of a GNSS L1 front end in IHP SG13G2. A 50 ohm source at 1575.42 MHz drives an inductively degenerated cascode stage whose load is a centre-tapped tank with its tap at vdd, so the two tank ends swing in antiphase. A 4-bit cmim bank across the tank ends tunes the band, and a double-balanced Gilbert mixer with rsil loads converts to an IF of 4.092 MHz with an LO of 1571.328 MHz. The image at 1567.236 MHz is not rejected in this path. Cascode mirrors from a 4 uA reference set a high-gain and a low-power mode, and a power-down block gates the mirrors and clamps every bias node." "" \
        "The coils are lumped models with a Q of 8 and a tap coupling of 0.8. The five blocks are drawn and placed and routed in the top cell siemix_core, and every figure marked extracted comes from its extracted netlist." ""

    lappend lines "## Pins" ""
    lappend lines {*}[table {Pin Direction Function} {
        {"vdd, vss" supply "1.08 to 1.32 V"}
        {rfin input "RF from 50 ohm, DC blocked inside"}
        {"lop, lon" input "LO, 300 mV peak each side from 50 ohm, DC coupled to the switching quad"}
        {"ifp, ifn" output "differential IF, each loaded by 50 kohm and 100 fF"}
        {iref input "4 uA into the pin"}
        {en input "1 runs, 0 powers down"}
        {mode input "1 high gain, 0 low power"}
        {"code3 to code0" input "bank code, code0 is the LSB, a 1 adds capacitance"}
    }] ""
    lappend lines "The LO common mode of the benches is $vlo V." ""

    # MODES
    set idd_lp [dict get [log_figures [slurp [file join [bench_dir $main conv_lp tt] command.log] "conv_lp log"]] idd_ma]
    lappend lines "## Modes" ""
    lappend lines {*}[table {en mode State "Supply current at tt"} [list \
        [list 1 1 "high gain" "[format_value [value_at $main idd_hg tt]] mA"] \
        [list 1 0 "low power" "[format_value $idd_lp] mA"] \
        [list 0 1 "power-down" "[format_value [value_at $main idd_pd_hg tt]] uA"] \
        [list 0 0 "power-down" "[format_value [value_at $main idd_pd_lp tt]] uA"]]] ""
    lappend lines "The running currents are the conv benches' averages over the DFT window at the tuned code, and the power-down currents are averaged over 96 LO periods with the LO running. The 4 uA reference is not drawn from vdd." ""

    # RESULTS
    lappend lines "## Results" ""
    set run_rows {}
    foreach config $configs {
        set run [dict get $runs $config]
        lappend run_rows [list $config [dict get $run report verdict] [dict get $run commit] \
            [expr {[dict get $run how] eq "inputs" ? "input hashes" : "git at generation"}]]
    }
    lappend lines "Each configuration in `signoff/` was run with `signoff run`. The commit of a run is the newest commit made before the run ended whose files match the input hashes in its report, or the checked-out commit where none does." ""
    lappend lines {*}[table {Run Verdict Commit "Commit from"} $run_rows] ""
    dict for {config checks} $stale {
        lappend lines "The run of `signoff/$config.toml` also failed these checks of its pending list:" ""
        foreach check $checks {
            lappend lines "- $check"
        }
        lappend lines ""
    }

    set result_rows {}
    set pending {}
    set combos [dict create]
    foreach config $configs {
        foreach row [dict get $results $config] {
            set name [dict get $row name]
            if {[dict get $row stretch]} {
                append name " (stretch)"
            }
            if {![dict get $row figure]} {
                lappend result_rows [list $name [dict get $row about] [dict get $row limit] "not run" \
                    "no figure" none none [dict get $row verdict] $config]
                lappend pending "$name: [dict get $row pending]"
                continue
            }
            set unit [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
            if {[dict get $row typical] ne ""} {
                set typical "[format_value [dict get $row typical]]$unit"
            } elseif {[dict get $row count] > 1} {
                set typical "[dict get $row count] samples"
            } else {
                set typical "not run"
            }
            lappend result_rows [list $name [dict get $row about] [dict get $row limit]$unit $typical \
                "[format_value [dict get $row worst]]$unit" [dict get $row where] [dict get $row netlist] \
                [dict get $row verdict] $config]
            if {[dict get $row netlist] in {extracted schematic}} {
                lassign [dict get $row listing] extracted
                set rest {}
                foreach block $blocks {
                    if {$block ni $extracted} {
                        lappend rest $block
                    }
                }
                dict lappend combos [list $extracted $rest] "[dict get $row bench] ($config)"
            }
        }
    }
    lappend lines {*}[table {Row Figure Limit tt Worst at Netlist Verdict Run} $result_rows] ""
    lappend lines "signoff's own table prints every simulated row of the main run as \"met on the schematic\", even where the drawn blocks were extracted. The Netlist column is taken from the cell listing that signoff writes beside each bench run instead:" ""
    dict for {combo benches} $combos {
        lassign $combo extracted rest
        set text [expr {[llength $extracted] ? "[join $extracted {, }] extracted" : "no block extracted"}]
        if {[llength $rest]} {
            append text ", [join $rest {, }] from their schematics"
        }
        lappend lines "- [join [lsort -unique $benches] {, }]: $text."
    }
    lappend lines ""
    dict for {config names} $added {
        lappend lines "The configuration `signoff/$config.toml` now also holds [join $names {, }], which this run predates." ""
    }
    if {[llength $pending]} {
        lappend lines "Rows without a figure are open items of `signoff/pending`:" ""
        foreach item $pending {
            lappend lines "- $item"
        }
        lappend lines ""
    }

    # DRAWN CORE
    set core_rows {}
    foreach cell $drawn {
        set report [dict get $runs $cell report]
        foreach check {drc lvs} {
            set items [dict get $report checks $check items]
            if {[llength $items] != 1} {
                error "$cell/report.json holds [llength $items] $check items, expected one"
            }
            set $check "[dict get [lindex $items 0] status]: [dict get [lindex $items 0] text]"
        }
        foreach key {area_um2 wiring_fF} {
            if {![dict exists $report figures $cell.$key]} {
                error "$cell/report.json has no $cell.$key"
            }
        }
        lappend core_rows [list $cell $drc $lvs "[format %.0f [dict get $report figures $cell.area_um2]] um2" \
            "[format %.1f [dict get $report figures $cell.wiring_fF]] fF"]
    }
    lappend lines "DRC, LVS and extraction of the drawn cells come from their own runs:" ""
    lappend lines {*}[table {Cell DRC LVS Area "Extracted wiring capacitance"} $core_rows] ""

    # LO WINDOW
    lappend lines "## LO common-mode window" ""
    lappend lines "The window is the span of LO common modes over which the RF pair and the tail keep 20 mV beyond Vdsat under LO drive in both modes, from the `mixer_lo` sweep of [join [dict get $window levels] {, }] on the schematic (`doc/crossings_schematic.md`, commit [dict get $window commit]). Each edge is known to the sweep step." ""
    set window_rows {}
    dict for {corner span} [dict get $window windows] {
        lappend window_rows [list $corner $span]
    }
    lappend lines {*}[table {Corner Window} $window_rows] ""

    # POWER-DOWN
    lappend lines "## Power-down current" ""
    set pd_rows {}
    foreach corner $corners {
        lappend pd_rows [list $corner "[format_value [value_at $main idd_pd_hg $corner]] uA" \
            "[format_value [value_at $main idd_pd_lp $corner]] uA"]
    }
    set pd_row [row_named [dict get $results siemix] idd_pd_hg]
    lappend lines "Supply current with en low, from the wake benches before en rises (rows idd_pd_hg and idd_pd_lp, [dict get $pd_row limit] [dict get $pd_row unit])." ""
    lappend lines {*}[table {Corner "mode pin high" "mode pin low"} $pd_rows] ""

    # TUNING
    lappend lines "## Bank tuning" ""
    lappend lines "The trim picks the code whose centre lies nearest 1575.42 MHz. Room counts the codes left to each end of the bank." ""
    set tune_rows {}
    foreach record $tune {
        lappend tune_rows [list "\[[dict get $record corner]\]([link $out_dir [dict get $record path]])" \
            [dict get $mode_names [dict get $record mode]] [format %d [dict get $record code]] \
            "[format %.2f [dict get $record centre]] MHz" \
            [format %d [dict get $record low_codes]] [format %d [dict get $record high_codes]] \
            "[format %.2f [dict get $record range]] MHz" "[format %.2f [dict get $record step]] MHz" \
            [expr {[llength [dict get $record misses]] ? [join [dict get $record misses] {, }] : "none"}] \
            [dict get $record commit]]
    }
    lappend lines {*}[table {Corner Mode Code Centre "Room to 0" "Room to 15" Range "Largest step" Missed Commit} $tune_rows] ""

    # CROSSINGS
    lappend lines "## Crossings" ""
    set crossing_rows {}
    foreach view {schematic extracted} {
        set record [dict get $crossings $view]
        set missed [dict get $record missed]
        lappend crossing_rows [list "\[$view\]([link $out_dir [file join $records_dir crossings_$view.md]])" \
            [dict get $record commit] [llength [dict get $record met]] \
            [expr {[llength $missed] ? [join $missed {, }] : "none"}]]
    }
    lappend lines "The crossings records list every figure and row verdict of the block benches at ss_cold and the four crossings of `bench/crossings.toml`." ""
    lappend lines {*}[table {Record Commit "Rows met" "Rows missed"} $crossing_rows] ""

    # CASCADE NOISE
    set tt [dict get $cascade tt]
    lappend lines "## Cascade noise" ""
    lappend lines "The noise figure of the whole chain is a Friis estimate from .noise, because ngspice has no periodic noise analysis. The figures are from `bench/cascade_noise.tcl` in high gain at code [dict get $tt code] on the [dict get $tt netlist] core." ""
    lappend lines "- Method: [dict get $tt method]." "- Assumptions: [dict get $tt assumptions]." ""
    set labels {
        nf_balun_db "Balun noise figure, F1 (dB)"
        gain_balun_db "Balun available gain, G1 (dB)"
        mixer_conversion_db "Mixer conversion gain, tank ends to IF (dB)"
        nf_mixer_db "Mixer noise figure against the balun output, F2, image band included (dB)"
        nf_cascade_db "Chain noise figure, F1 + (F2 - 1) / G1, single sideband (dB)"
        nf_cascade_image_rejected_db "Chain noise figure behind an ideal image rejection (dB)"
    }
    set cascade_corners [dict keys $cascade]
    set noise_rows {}
    dict for {name label} $labels {
        set row [list $label]
        foreach corner $cascade_corners {
            lappend row [format %.2f [dict get $cascade $corner $name]]
        }
        lappend noise_rows $row
    }
    lappend lines {*}[table [list "Friis estimate from .noise" {*}$cascade_corners] $noise_rows] ""
    lappend lines "The path does not reject the image, so the mixer's noise factor counts the balun's whole output noise at 1567.236 MHz as added noise. The last row leaves that term out, as a path that rejects the image would." ""

    # PLOTS
    set head [exec git -C $root rev-parse --short=7 HEAD]
    if {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""} {
        append head " (with local changes)"
    }
    lappend lines "## Plots" ""
    lappend lines "The `gain_curve` and `balun_curve` curves and the cascade noise come from the datasheet's own runs, and this file was generated at commit $head. The other data are those of the sign-off runs." ""
    lappend lines "Conversion gain against RF frequency at tt for codes 0, the tuned code and 15. The lines are the model's conversion gain from the formula of `model/siemix.sv`, with $model_source. The open points are the $gain_label balun's AC response across the tank ends (`gain_curve`) plus the `mixer_lo` gain of the siemix_mixer run at tt, and the filled point is the chain transient of `conv_hg` or `conv_lp` at the tuned code." ""
    lappend lines "The same parameter file run through `model/siemix.sv` in Icarus gives [format %.2f [dict get $driven model_gain_hg_db]] dB in high gain and [format %.2f [dict get $driven model_gain_lp_db]] dB in low power at 1575.42 MHz and the tuned codes, within 0.01 dB of the formula." ""
    foreach png $plots {
        lappend lines "!\[[file rootname [file tail $png]]\]([link $out_dir $png])" ""
    }
    lappend lines "S11 and the balun balance over 1545 to 1605 MHz at the four locked corners (`balun_curve`)." "" \
        "!\[datasheet_s11\]([link $out_dir $s11_png])" "" "!\[datasheet_balance\]([link $out_dir $balance_png])" ""
    lappend lines "The wake-up waveform of `wake_hg` at tt, with the wake-up time of the sign-off run marked." "" \
        "!\[datasheet_wake\]([link $out_dir $wake_png])" ""
    lappend lines "The drawn core, from the GDS of `make layout` (`make pictures`)." ""
    foreach cell $drawn {
        set picture [file join $root doc $cell.png]
        if {![file exists $picture]} {
            error "missing $picture (make pictures)"
        }
        lappend lines "!\[$cell\]([link $out_dir $picture])" ""
    }

    set path [file join $out_dir datasheet.md]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    puts "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
