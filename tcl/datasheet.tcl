# Writes doc/datasheet.md and its plots from the last sign-off runs and the records in doc/.
package require Tcl 8.6
package require json

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_hot ss_cold ff_cold}
    variable crossings {ff_hot_wcs ss_hot_bcs ff_cold_wcs ss_cold_bcs}
    variable modes {hg lp}
    variable mode_names {hg "high gain" lp "low power"}
    variable configs {siemix siemix_balun siemix_bank siemix_mixer siemix_bias siemix_pwrdn siemix_core}
    variable blocks {siemix_balun siemix_bank siemix_mixer siemix_bias siemix_pwrdn}
    variable drawn {siemix_balun siemix_bank siemix_mixer siemix_bias siemix_pwrdn siemix_core}
    variable top siemix_core
    variable cascade_figures {code nf_balun_db gain_balun_db mixer_conversion_db nf_mixer_db
        nf_cascade_db nf_cascade_image_rejected_db}
    variable tune_keys {corner mode process vdd temp res cap code centre_mhz room_low_codes
        room_high_codes range_mhz step_mhz gain_db range_met step_met centre_met room_met commit}
}
source [file join $datasheet::root tcl measure.tcl]
source [file join $datasheet::root tcl sim.tcl]
source [file join $datasheet::root tcl tune.tcl]
source [file join $datasheet::root tcl records.tcl]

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

# tcllib's reader skips characters that form no JSON token, so the text is validated first.
proc datasheet::read_json {path what} {
    set text [slurp $path $what]
    if {[string index [string trim $text] 0] ne "\{"} {
        error "$what $path holds no JSON object"
    }
    if {![json::validate $text]} {
        error "$what $path is not valid JSON"
    }
    if {[catch {json::json2dict $text} value]} {
        error "$what $path is not valid JSON: $value"
    }
    return $value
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
    set report [read_json [file join $dir report.json] "sign-off report"]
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

# signoff names a run folder after its corner and settings: "ss_hot vlo=0.88" runs in ss_hot_vlo_0.88.
proc datasheet::bench_dir {run bench where} {
    return [file join [dict get $run dir] spec $bench [string map {" " _ = _} $where]]
}

# Values of a row by corner, the corner being the first word of where, each with the rest
# of where (a sample or a setting such as vlo=0.88).
proc datasheet::by_corner {values} {
    set result [dict create]
    foreach entry $values {
        set where [dict get $entry where]
        dict lappend result [lindex $where 0] [list [dict get $entry value] [lrange $where 1 end]]
    }
    return $result
}

# The value with the least margin to the row's bounds.
proc datasheet::worst_of {low high values} {
    set worst {}
    set least {}
    foreach value $values {
        set margins {}
        if {$low ne ""} {
            lappend margins [expr {$value - $low}]
        }
        if {$high ne ""} {
            lappend margins [expr {$high - $value}]
        }
        if {[llength $margins] == 0} {
            error "no bound to judge $value against"
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set worst $value
        }
    }
    return $worst
}

# Every row of a run with its limit, worst value, values by corner and netlist, in the order
# of its configuration. Rows added to the configuration since the run come back apart, and
# so do the failed checks of its pending list.
proc datasheet::results {run} {
    set config [dict get $run config]
    set spec [dict get $run report checks spec]
    set found [dict create]
    set pending_checks {}
    foreach item [dict get $spec items] {
        if {[string match pending/* [dict get $item name]]} {
            if {[dict get $item status] ne "pass"} {
                lappend pending_checks "[dict get $item name]: [dict get $item text]"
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
        foreach key {min max} {
            dict set entry $key [expr {[dict exists $row $key] ? [number [dict get $row $key] "the $key of row $name"] : ""}]
        }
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
        set listing [cell_listing [file join [bench_dir $run $bench [dict get [lindex $values 0] where]] cells.spice]]
        lappend rows [dict merge $entry $parsed [dict create figure 1 corners [by_corner $values] \
            count [llength $values] listing $listing netlist [netlist_label $bench $listing]]]
    }
    if {[dict size $found] > 0} {
        error "rows of the $config run are no longer in signoff/$config.toml: [join [dict keys $found] {, }]"
    }
    return [list $rows $added $pending_checks]
}

# Least and greatest of a row's samples at each corner.
proc datasheet::spread {run row} {
    set samples [dict create]
    foreach entry [values_of $run $row] {
        if {[regexp {^(\S+) sample \d+$} [dict get $entry where] -> corner]} {
            dict lappend samples $corner [dict get $entry value]
        }
    }
    if {[dict size $samples] == 0} {
        error "[dict get $run config] row $row has no mismatch samples"
    }
    set result [dict create]
    dict for {corner values} $samples {
        dict set result $corner [dict create count [llength $values] \
            least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
    }
    return $result
}

# A figure that a bench prints beside a row's own, from the log of every sample run of the row.
proc datasheet::sample_figures {run row bench figure} {
    set values {}
    foreach entry [values_of $run $row] {
        set where [dict get $entry where]
        if {![regexp {^\S+ sample \d+$} $where]} {
            continue
        }
        set dir [bench_dir $run $bench $where]
        set figures [log_figures [slurp [file join $dir command.log] "$bench log"]]
        if {![dict exists $figures $figure]} {
            error "$dir/command.log has no $figure"
        }
        lappend values [dict get $figures $figure]
    }
    if {[llength $values] == 0} {
        error "[dict get $run config] row $row has no mismatch samples"
    }
    return $values
}

# RECORDS IN DOC

# The commit that a record names in its opening text ("on commit 2fb6610, from ..."), or
# nothing, which the staleness check refuses.
proc datasheet::record_commit {text} {
    if {[regexp -line {\mon commit ([^,.\n]+)} $text -> commit]} {
        return [string trim $commit]
    }
    return ""
}

# A number that may carry its unit ("1.08 V").
proc datasheet::bare {value unit what} {
    regsub " *$unit\$" [string trim $value] "" value
    return [number $value $what]
}

# Rows of doc/tune.md through tune::rows, checked for every corner and crossing in both modes.
proc datasheet::tune_record {path} {
    variable corners
    variable crossings
    variable modes
    variable tune_keys
    if {[info commands ::tune::rows] eq ""} {
        error "tcl/tune.tcl has no tune::rows to read $path"
    }
    if {![file isfile $path]} {
        error "missing tune record: $path (run make tune)"
    }
    set found [dict create]
    foreach row [tune::rows $path] {
        foreach key $tune_keys {
            if {![dict exists $row $key]} {
                error "$path: a row has no $key"
            }
        }
        set corner [dict get $row corner]
        set mode [string map {"high gain" hg "low power" lp} [dict get $row mode]]
        set where "$path, $corner $mode"
        if {$corner ni [concat $corners $crossings] || $mode ni $modes} {
            error "$where: no corner or crossing of the datasheet"
        }
        if {[dict exists $found $corner $mode]} {
            error "$where: a second row"
        }
        dict set row mode $mode
        dict set row vdd [bare [dict get $row vdd] V "$where supply"]
        dict set row temp [bare [dict get $row temp] C "$where temperature"]
        foreach key {code room_low_codes room_high_codes} {
            if {![string is integer -strict [dict get $row $key]]} {
                error "$where: $key is not a whole number: \"[dict get $row $key]\""
            }
        }
        foreach key {centre_mhz range_mhz step_mhz gain_db} {
            number [dict get $row $key] "$where $key"
        }
        foreach key {range_met step_met centre_met room_met} {
            if {[dict get $row $key] ni {0 1}} {
                error "$where: $key is neither 1 nor 0: \"[dict get $row $key]\""
            }
        }
        dict set found $corner $mode $row
    }
    set rows {}
    set missing {}
    foreach corner [concat $corners $crossings] {
        foreach mode $modes {
            if {[dict exists $found $corner $mode]} {
                lappend rows [dict get $found $corner $mode]
            } else {
                lappend missing "$corner $mode"
            }
        }
    }
    if {[llength $missing] > 0} {
        error "$path has no row for [join $missing {, }] (run make tune)"
    }
    return $rows
}

# The LO common-mode window of every corner and crossing and the window common to them.
proc datasheet::lo_window {path} {
    variable corners
    variable crossings
    set text [slurp $path "LO window record"]
    set header [string first "| Corner | Lower edge (V) |" $text]
    if {$header < 0} {
        error "$path has no table of window edges"
    }
    set edges [dict create]
    foreach line [lrange [split [string range $text $header end] \n] 2 end] {
        if {[string index $line 0] ne "|"} {
            break
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        lassign $cells corner low low_by high high_by width
        if {[string match "not measured*" $low]} {
            error "$path: the window was not measured at $corner ($low)"
        }
        if {[llength $cells] != 6} {
            error "$path: the row of $corner holds [llength $cells] cells, expected 6"
        }
        if {![regexp {^(below )?[0-9]+\.[0-9]+$} $low]} {
            error "$path: cannot read the lower edge \"$low\" of $corner"
        }
        if {![regexp {^(above )?[0-9]+\.[0-9]+$} $high]} {
            error "$path: cannot read the upper edge \"$high\" of $corner"
        }
        if {![regexp {^(more than )?[0-9]+$} $width]} {
            error "$path: cannot read the width \"$width\" of $corner"
        }
        if {[dict exists $edges $corner]} {
            error "$path: a second row for $corner"
        }
        dict set edges $corner [dict create low $low low_by $low_by high $high high_by $high_by width $width]
    }
    set missing {}
    foreach corner [concat $corners $crossings] {
        if {![dict exists $edges $corner]} {
            lappend missing $corner
        }
    }
    if {[llength $missing] > 0} {
        error "$path has no window at [join $missing {, }]"
    }
    if {![regexp {window common to every corner and crossing runs from ([0-9.]+) to ([0-9.]+) V, ([0-9]+) mV wide, centred on ([0-9.]+) V} \
            $text -> low high width centre]} {
        error "$path gives no window common to every corner and crossing"
    }
    set sweep ""
    regexp {at LO common modes of ([0-9.]+ to [0-9.]+ V in [0-9]+ mV steps)} $text -> sweep
    return [dict create commit [record_commit $text] edges $edges sweep $sweep \
        common [dict create low $low high $high width $width centre $centre]]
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
    return [dict create commit [record_commit $text] met $met missed $missed]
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

# STALENESS

# Tracked circuit, bench and layout files that differ between a commit and the working
# tree under root, with untracked files in the same folders.
proc datasheet::changed_files {root commit} {
    set circuit_paths $::records::circuit_paths
    set changed [exec git -C $root diff --no-renames --name-only $commit -- {*}$circuit_paths]
    append changed \n [exec git -C $root ls-files --others --exclude-standard -- {*}$circuit_paths]
    return [lsort -unique [lsearch -all -inline -not [split $changed \n] ""]]
}

# Why a record cannot stand beside the checkout under root, or nothing when it can. A record
# is a dict of its label and the commit text it gives; reason says why a commit is missing.
proc datasheet::stale_reason {root record} {
    set commit [string trim [dict get $record commit]]
    if {$commit eq ""} {
        set reason [expr {[dict exists $record reason] ? ": [dict get $record reason]" : ""}]
        return "names no commit$reason"
    }
    if {![regexp {^(?:commit )?([0-9a-f]{4,40})( with (?:local|uncommitted) changes)?$} $commit -> hash local]} {
        return "names no commit that git can check (\"$commit\")"
    }
    if {$local ne ""} {
        return "ran on commit $hash$local, which cannot be compared with the checkout"
    }
    if {[catch {exec git -C $root rev-parse --verify --quiet "$hash^{commit}"}]} {
        return "names commit $hash, which git does not know"
    }
    set files [changed_files $root $hash]
    if {[llength $files] > 0} {
        return "ran on commit $hash, and these circuit, bench and layout files differ in the checkout: [join $files {, }]"
    }
    return ""
}

proc datasheet::refuse_stale {root records} {
    set problems {}
    foreach record $records {
        set reason [stale_reason $root $record]
        if {$reason ne ""} {
            lappend problems "[dict get $record label] $reason"
        }
    }
    if {[llength $problems] > 0} {
        error "stale records, nothing written:\n[join $problems \n]"
    }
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


# A path under the project as the project names it, anything else in full.
proc datasheet::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root]+1 end]
    }
    return $path
}

# LOADING

proc datasheet::parse_options {arguments} {
    variable root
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
    return [dict create signoff_dir [dict get $options -signoff] records_dir [dict get $options -records] \
        runs_dir [dict get $options -runs] out_dir [dict get $options -out] \
        plot_dir [file join [dict get $options -runs] plot]]
}

proc datasheet::load_signoff {sheet} {
    variable configs
    set runs [dict create]
    set results [dict create]
    set added [dict create]
    set pending_checks [dict create]
    foreach config $configs {
        dict set runs $config [load_run [dict get $sheet signoff_dir] $config]
        lassign [results [dict get $runs $config]] rows new checks
        dict set results $config $rows
        if {[llength $new]} {
            dict set added $config $new
        }
        if {[llength $checks]} {
            dict set pending_checks $config $checks
        }
    }
    return [dict merge $sheet [dict create runs $runs results $results added $added \
        pending_checks $pending_checks main [dict get $runs siemix] mixer_run [dict get $runs siemix_mixer]]]
}

proc datasheet::load_records {sheet} {
    set dir [dict get $sheet records_dir]
    dict set sheet tune_rows [tune_record [file join $dir tune.md]]
    dict set sheet window [lo_window [file join $dir lo_window.md]]
    foreach view {schematic extracted} {
        dict set sheet crossing_records $view [crossing_rows [file join $dir crossings_$view.md]]
    }
    return $sheet
}

# Every sign-off run and record with the commit that it ran on, for the staleness check.
proc datasheet::record_commits {sheet} {
    variable configs
    set records {}
    foreach config $configs {
        set run [dict get $sheet runs $config]
        set record [dict create label "sign-off run [shown [dict get $run dir]]" commit ""]
        if {[dict get $run how] eq "inputs"} {
            dict set record commit [dict get $run commit]
        } else {
            dict set record reason "its input hashes match no commit"
        }
        lappend records $record
    }

    set path [shown [file join [dict get $sheet records_dir] tune.md]]
    set groups [dict create]
    foreach row [dict get $sheet tune_rows] {
        dict lappend groups [dict get $row commit] "[dict get $row corner] [dict get $row mode]"
    }
    dict for {commit rows} $groups {
        set label [expr {[dict size $groups] == 1 ? "tune record $path" : "tune record $path, rows [join $rows {, }],"}]
        lappend records [dict create label $label commit $commit]
    }

    lappend records [dict create label "LO window record [shown [file join [dict get $sheet records_dir] lo_window.md]]" \
        commit [dict get $sheet window commit]]
    foreach view {schematic extracted} {
        lappend records [dict create label "crossings record [shown [file join [dict get $sheet records_dir] crossings_$view.md]]" \
            commit [dict get $sheet crossing_records $view commit]]
    }
    return $records
}

proc datasheet::require_tools {} {
    variable root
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
    uplevel #0 [list source $model_script]
}

# The generator's own runs, made by make datasheet at the checkout, and the LO common mode
# of the benches.
proc datasheet::load_own_runs {sheet} {
    variable root
    set runs_dir [dict get $sheet runs_dir]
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
    return [dict merge $sheet [dict create cascade $cascade vlo $vlo]]
}

# PLOT: CONVERSION GAIN

proc datasheet::plot_gain {sheet} {
    variable modes
    variable mode_names
    dict with sheet {}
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
    set gain_pngs {}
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
        lappend gain_pngs $png
    }
    return [dict merge $sheet [dict create gain_label $gain_label tuned $tuned params_path $params_path \
        params $params model_source $model_source driven $driven gain_pngs $gain_pngs]]
}

# PLOT: S11 AND BALANCE

proc datasheet::plot_balun {sheet} {
    variable corners
    dict with sheet {}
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
    return [dict merge $sheet [dict create curve_label $curve_label s11_png $s11_png balance_png $balance_png]]
}

# PLOT: WAKE-UP

proc datasheet::plot_wake {sheet} {
    dict with sheet {}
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
    return [dict merge $sheet [dict create wake_label $wake_label wake_png $wake_png]]
}

# DATASHEET SECTIONS

proc datasheet::section_title {sheet} {
    variable root
    set head [exec git -C $root rev-parse --short=7 HEAD]
    if {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""} {
        append head " (with local changes outside the circuit, bench and layout files)"
    }
    return [list "# Siemix datasheet" "" \
        "Generated by `tcl/datasheet.tcl` at commit $head. Every sign-off run and record below names the commit it ran on, and the generator writes nothing while a circuit, bench or layout file of the checkout differs from that of any of those commits. The `gain_curve` and `balun_curve` curves and the cascade noise estimate come from the generator's own runs at the checkout (`make datasheet`)." ""]
}

proc datasheet::section_description {sheet} {
    return [list "## Description" "" \
        "Siemix is the in-phase receive path of a GNSS L1 front end in IHP SG13G2. A 50 ohm source at 1575.42 MHz drives an inductively degenerated cascode stage whose load is a centre-tapped tank with its tap at vdd, so the two tank ends swing in antiphase. A 4-bit cmim bank across the tank ends tunes the band, and a double-balanced Gilbert mixer with rsil loads converts to an IF of 4.092 MHz with an LO of 1571.328 MHz. The image at 1567.236 MHz is not rejected in this path. Cascode mirrors from a 4 uA reference set a high-gain and a low-power mode, and a power-down block gates the mirrors, clamps every bias node and opens the mixer's supply header." "" \
        "The coils are lumped models with a Q of 8 and a tap coupling of 0.8, outside the drawn core. The five blocks are drawn and placed and routed in the top cell siemix_core, and every figure marked extracted on the main configuration comes from the flat extraction of that cell after `tcl/reduce.tcl` has merged its MOS fingers and folded its long rsil chains, which raises the tank's centre, loaded Q and gain over the unreduced netlist (see the README, Drawn core)." ""]
}

proc datasheet::section_pins {sheet} {
    set lines [list "## Pins" ""]
    lappend lines {*}[table {Pin Direction Function} {
        {"vdd, vss" supply "1.08 to 1.32 V. vdd is also the tank's centre tap, so it must be an RF ground at 1575.42 MHz at the macro. Every row here was met with an ideal supply. Inductance on vdd with little die capacitance, or die capacitance that resonates with it near the band, turns the balun's phase away from 180 degrees and fails the phase row."}
        {rfin input "RF from 50 ohm, DC blocked inside"}
        {"lop, lon" input "LO, 300 mV peak each side from 50 ohm, DC coupled to the switching quad"}
        {"ifp, ifn" output "differential IF, each loaded by 50 kohm and 100 fF"}
        {iref input "4 uA into the pin"}
        {en input "1 runs, 0 powers down"}
        {mode input "1 high gain, 0 low power"}
        {"code3 to code0" input "bank code, code0 is the LSB, a 1 adds capacitance"}
        {"lgin, gate" coil "the ends of LG, lgin after the DC block, gate at the input device"}
        {src coil "the input device's source, LS runs from here to vss"}
        {"outp, outn" coil "the tank ends, with the tank's centre tap on vdd"}
    }] ""
    lappend lines "The LO common mode of the benches is [dict get $sheet vlo] V (see LO common-mode window)." ""
    return $lines
}

proc datasheet::section_modes {sheet} {
    set main [dict get $sheet main]
    set idd_lp [dict get [log_figures [slurp [file join [bench_dir $main conv_lp tt] command.log] "conv_lp log"]] idd_ma]
    set lines [list "## Modes" ""]
    lappend lines {*}[table {en mode State "Supply current at tt"} [list \
        [list 1 1 "high gain" "[format_value [value_at $main idd_hg tt]] mA"] \
        [list 1 0 "low power" "[format_value $idd_lp] mA"] \
        [list 0 1 "power-down" "[format_value [value_at $main idd_pd_hg tt]] uA"] \
        [list 0 0 "power-down" "[format_value [value_at $main idd_pd_lp tt]] uA"]]] ""
    lappend lines "The running currents are the conv benches' averages over the DFT window at the tuned code, and the power-down currents are averaged over 96 LO periods with the LO running. The 4 uA reference is not drawn from vdd." ""
    return $lines
}

# The figure of a row at one corner, the worst where the corner ran several times.
proc datasheet::corner_text {row corner} {
    if {![dict exists $row corners $corner]} {
        return ""
    }
    set runs [dict get $row corners $corner]
    if {[llength $runs] == 1} {
        lassign [lindex $runs 0] value setting
        return [expr {$setting eq "" ? [format_value $value] : "[format_value $value] ($setting)"}]
    }
    set values [lmap run $runs {lindex $run 0}]
    return "[format_value [worst_of [dict get $row min] [dict get $row max] $values]] (worst of [llength $values])"
}

proc datasheet::section_results {sheet} {
    variable configs
    variable corners
    variable blocks
    variable top
    set runs [dict get $sheet runs]
    set lines [list "## Results" ""]

    set run_rows {}
    foreach config $configs {
        set run [dict get $runs $config]
        lappend run_rows [list "`signoff/$config.toml`" [dict get $run report verdict] [dict get $run commit]]
    }
    lappend lines "Each configuration was run with `signoff run`. The commit of a run is the newest commit made before the run ended whose files match the input hashes of its report." ""
    lappend lines {*}[table {Configuration Verdict Commit} $run_rows] ""
    dict for {config checks} [dict get $sheet pending_checks] {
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
        foreach row [dict get $sheet results $config] {
            set name [dict get $row name]
            if {[dict get $row stretch]} {
                append name " (stretch)"
            }
            if {![dict get $row figure]} {
                lappend result_rows [list $name [dict get $row about] [dict get $row limit] \
                    {*}[lrepeat [llength $corners] "not run"] "" "no figure" none none [dict get $row verdict] $config]
                lappend pending "$name ($config): [dict get $row pending]"
                continue
            }
            if {[dict get $row pending] ne ""} {
                lappend pending "$name ($config): [dict get $row pending]"
            }
            set unit [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
            set cells {}
            foreach corner $corners {
                lappend cells [corner_text $row $corner]
            }
            set others {}
            foreach corner [dict keys [dict get $row corners]] {
                if {$corner ni $corners} {
                    lappend others "$corner [corner_text $row $corner]"
                }
            }
            lappend result_rows [list $name [dict get $row about] [dict get $row limit]$unit {*}$cells \
                [join $others {, }] [format_value [dict get $row worst]] [dict get $row where] \
                [dict get $row netlist] [dict get $row verdict] $config]
            if {[dict get $row netlist] in {extracted schematic}} {
                lassign [dict get $row listing] extracted
                set rest {}
                if {$top ni $extracted} {
                    foreach block $blocks {
                        if {$block ni $extracted} {
                            lappend rest $block
                        }
                    }
                }
                dict lappend combos [list $extracted $rest] "[dict get $row bench] ($config)"
            }
        }
    }
    lappend lines "Figures are in the unit of their limit. Where a corner ran several times (mismatch samples or both levels of a pin), its column gives the worst of those runs, and a run at a setting of its own names it." ""
    lappend lines {*}[table [list Row Figure Limit {*}$corners "Other corners" Worst at Netlist Verdict Configuration] $result_rows] ""
    lappend lines "The Netlist column is taken from the cell listing that signoff writes beside each bench run:" ""
    dict for {combo benches} $combos {
        lassign $combo extracted rest
        if {$top in $extracted} {
            set text "the flat extraction of the top cell $top, reduced by `tcl/reduce.tcl`"
        } elseif {[llength $extracted]} {
            set text "[join $extracted {, }] extracted"
        } else {
            set text "no block extracted"
        }
        if {[llength $rest]} {
            append text ", [join $rest {, }] from their schematics"
        }
        lappend lines "- [join [lsort -unique $benches] {, }]: $text."
    }
    lappend lines ""
    dict for {config names} [dict get $sheet added] {
        lappend lines "The configuration `signoff/$config.toml` now also holds [join $names {, }], which its run predates." ""
    }
    if {[llength $pending]} {
        lappend lines "These rows are open items of `signoff/pending`:" ""
        foreach item $pending {
            lappend lines "- $item"
        }
        lappend lines ""
    }

    set out_dir [dict get $sheet out_dir]
    lappend lines "S11 and the balun balance over 1545 to 1605 MHz in high gain at code 9, at the four locked corners (`balun_curve` on the [dict get $sheet curve_label] core)." "" \
        "!\[datasheet_s11\]([link $out_dir [dict get $sheet s11_png]])" "" \
        "!\[datasheet_balance\]([link $out_dir [dict get $sheet balance_png]])" ""
    return $lines
}

proc datasheet::section_window {sheet} {
    variable corners
    variable crossings
    set window [dict get $sheet window]
    set names {
        margin_min_hg_mv "mixer devices at balance, hg" margin_min_lp_mv "mixer devices at balance, lp"
        drive_margin_hg_mv "RF pair and tail under drive, hg" drive_margin_lp_mv "RF pair and tail under drive, lp"
        switch_vds_hg_v "switch Vds, hg" switch_vds_lp_v "switch Vds, lp"
    }
    set lines [list "## LO common-mode window" ""]
    set sweep [expr {[dict get $window sweep] eq "" ? "" : " at LO common modes of [dict get $window sweep]"}]
    lappend lines "Inside the window every mixer device keeps 20 mV beyond Vdsat at balance, the RF pair and tail keep 20 mV under LO drive, and the switches keep 0.25 V at balance, in both modes. The edges come from `mixer_op` on the extracted core$sweep, interpolated between levels (`make window`, \[lo_window.md\]([link [dict get $sheet out_dir] [file join [dict get $sheet records_dir] lo_window.md]]), commit [dict get $window commit])." ""
    set rows {}
    foreach corner [concat $corners $crossings] {
        set edge [dict get $window edges $corner]
        set low_by [dict get $edge low_by]
        set high_by [dict get $edge high_by]
        lappend rows [list $corner [dict get $edge low] \
            [expr {[dict exists $names $low_by] ? [dict get $names $low_by] : $low_by}] [dict get $edge high] \
            [expr {[dict exists $names $high_by] ? [dict get $names $high_by] : $high_by}] [dict get $edge width]]
    }
    lappend lines {*}[table {Corner "Lower edge (V)" "Set by" "Upper edge (V)" "Set by" "Width (mV)"} $rows] ""
    set common [dict get $window common]
    lappend lines "The window common to every corner and crossing runs from [dict get $common low] to [dict get $common high] V ([dict get $common width] mV) and is centred on [dict get $common centre] V. The windows of single corners are wider but offset from each other, because the slow corners set the lower edge and the fast, hot, low-supply crossing the upper one. The rows window_low_* and window_high_* of the mixer's configuration hold the edges 50 mV either side of the benches' [dict get $sheet vlo] V." ""
    return $lines
}

proc datasheet::section_mismatch {sheet} {
    set main [dict get $sheet main]
    set mixer_run [dict get $sheet mixer_run]
    set lines [list "## Mismatch" ""]
    lappend lines "Each figure is the least and the greatest of fixed-seed mismatch samples at one corner, on the netlists of the Results table." ""

    set rows {}
    foreach mode {hg lp} name {"high gain" "low power"} {
        set row [row_named [dict get $sheet results siemix] phase_${mode}_mismatch]
        set spread [dict get [spread $main phase_${mode}_mismatch] tt]
        set unit [dict get $row unit]
        lappend rows [list "Balun phase difference, $name" "[dict get $row limit] $unit" [dict get $spread count] \
            "[format_value [dict get $spread least]] to [format_value [dict get $spread greatest]] $unit" [dict get $row verdict]]
    }
    foreach mode {hg lp} name {"high gain" "low power"} {
        set row [row_named [dict get $sheet results siemix] imbalance_$mode]
        set values [sample_figures $main phase_${mode}_mismatch phase_$mode imbalance_db]
        lappend rows [list "Balun amplitude imbalance, $name" "[dict get $row limit] [dict get $row unit] (stretch, nominal runs only)" \
            [llength $values] "[format_value [tcl::mathfunc::min {*}$values]] to [format_value [tcl::mathfunc::max {*}$values]] dB" "no row"]
    }
    lappend lines "The balun at tt, from the phase benches' mismatch runs:" ""
    lappend lines {*}[table {Figure Limit Samples Spread Verdict} $rows] ""

    set names {mismatch_saturation_hg mismatch_saturation_lp mismatch_drive_hg mismatch_drive_lp
        mismatch_switch_vds_hg mismatch_switch_vds_lp mismatch_if_cm_hg mismatch_if_cm_lp}
    set spread_corners [dict keys [spread $mixer_run [lindex $names 0]]]
    set rows {}
    foreach name $names {
        set row [row_named [dict get $sheet results siemix_mixer] $name]
        set spread [spread $mixer_run $name]
        set cells {}
        foreach corner $spread_corners {
            if {![dict exists $spread $corner]} {
                error "siemix_mixer row $name has no samples at $corner"
            }
            lappend cells "[format_value [dict get $spread $corner least]] to [format_value [dict get $spread $corner greatest]]"
        }
        lappend rows [list [dict get $row about] "[dict get $row limit] [dict get $row unit]" {*}$cells [dict get $row verdict]]
    }
    set header {Figure Limit}
    foreach corner $spread_corners {
        lappend header "$corner, [dict get [spread $mixer_run [lindex $names 0]] $corner count] samples"
    }
    lappend lines "The mixer's headroom, from `mixer_op` in the mixer's configuration:" ""
    lappend lines {*}[table [list {*}$header Verdict] $rows] ""
    return $lines
}

proc datasheet::section_power_down {sheet} {
    variable corners
    set main [dict get $sheet main]
    set mixer_run [dict get $sheet mixer_run]
    set main_row [row_named [dict get $sheet results siemix] idd_pd_hg]
    set leak_row [row_named [dict get $sheet results siemix_mixer] pd_leak_hg]
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner [format_value [value_at $main idd_pd_hg $corner]] \
            [format_value [value_at $main idd_pd_lp $corner]] "wake_hg, wake_lp" [dict get $main_row netlist]]
    }
    foreach corner [dict keys [dict get $leak_row corners]] {
        lappend rows [list $corner [format_value [value_at $mixer_run pd_leak_hg $corner]] \
            [format_value [value_at $mixer_run pd_leak_lp $corner]] pd_leak "[dict get $leak_row netlist] mixer"]
    }
    set lines [list "## Power-down current" ""]
    lappend lines "Supply current with en low and the LO running. At the locked corners it is averaged over 96 LO periods before en rises in the wake benches (rows idd_pd_hg and idd_pd_lp). At ff_hot_high (ff, 1.32 V, 85 C), the worst leakage case, `pd_leak` takes the same average from two 0.1 us transients in the mixer's configuration (rows pd_leak_hg and pd_leak_lp). Every row is held to [dict get $main_row limit] [dict get $main_row unit]." ""
    lappend lines {*}[table {Corner "mode pin high (uA)" "mode pin low (uA)" Bench Netlist} $rows] ""
    return $lines
}

proc datasheet::section_timing {sheet} {
    variable corners
    set main [dict get $sheet main]
    set names {wake_hg wake_lp wake_chain_hg mode_change_lp mode_change_hg}
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach name $names {
            lappend row [format_value [value_at $main $name $corner]]
        }
        lappend rows $row
    }
    set limit [row_named [dict get $sheet results siemix] wake_hg]
    set window [expr {1e6 * $sim::t_if}]
    set lines [list "## Wake-up and mode change" ""]
    lappend lines "Wake-up runs from en crossing half supply to the end of the first one-IF-period window after which the gain stays within 1 dB of its settled value, and a mode change runs likewise from the edge of the mode pin with en high. The wake benches start from power-down at their own tuned code, and the model bench runs one transient that wakes in high gain, drops to low power 0.8 us after en and steps back 0.6 us later. The windows slide in quarter IF periods, so every time reads at least [format %.3f $window] us and moves in steps of [format %.3f [expr {$window / 4.0}]] us. Every row is held to [dict get $limit limit] [dict get $limit unit]." ""
    lappend lines {*}[table {Corner "Wake-up, hg (us)" "Wake-up, lp (us)" "Wake-up, model bench, hg (us)" "To low power (us)" "To high gain (us)"} $rows] ""
    lappend lines "The differential IF of `wake_hg` at tt on the [dict get $sheet wake_label] core, with its wake-up time marked." "" \
        "!\[datasheet_wake\]([link [dict get $sheet out_dir] [dict get $sheet wake_png]])" ""
    return $lines
}

proc datasheet::section_area {sheet} {
    variable root
    variable drawn
    variable top
    set rows {}
    foreach cell $drawn {
        set report [dict get $sheet runs $cell report]
        foreach check {drc lvs} {
            if {![dict exists $report checks $check items]} {
                error "$cell/report.json has no $check check"
            }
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
        lappend rows [list $cell [format %.0f [number [dict get $report figures $cell.area_um2] "$cell.area_um2"]] $drc $lvs \
            [format %.1f [number [dict get $report figures $cell.wiring_fF] "$cell.wiring_fF"]]]
    }
    set picture [file join $root doc $top.png]
    if {![file exists $picture]} {
        error "missing $picture (make pictures)"
    }
    set lines [list "## Area" ""]
    lappend lines "Each drawn cell has its own configuration, which runs the kit's DRC and LVS and extracts its wiring. The top cell $top places and routes the five blocks, and its area is the core's." ""
    lappend lines {*}[table {Cell "Area (um2)" DRC LVS "Extracted wiring (fF)"} $rows] ""
    lappend lines "The top cell, from the GDS of `make layout` (`make pictures`)." "" \
        "!\[$top\]([link [dict get $sheet out_dir] $picture])" ""
    return $lines
}

proc datasheet::section_noise {sheet} {
    set cascade [dict get $sheet cascade]
    set tt [dict get $cascade tt]
    set lines [list "## Cascade noise estimate" ""]
    lappend lines "The noise figure of the whole chain is an estimate from Friis' formula on .noise runs, because ngspice has no periodic noise analysis. The figures are from `bench/cascade_noise.tcl` in high gain at code [dict get $tt code] on the [dict get $tt netlist] core." ""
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
    set rows {}
    dict for {name label} $labels {
        set row [list $label]
        foreach corner $cascade_corners {
            lappend row [format %.2f [dict get $cascade $corner $name]]
        }
        lappend rows $row
    }
    lappend lines {*}[table [list "Friis estimate from .noise" {*}$cascade_corners] $rows] ""
    lappend lines "The path does not reject the image, so the mixer's noise factor counts the balun's whole output noise at 1567.236 MHz as added noise. The last row leaves that term out, as a path that rejects the image would." ""
    return $lines
}

proc datasheet::section_model {sheet} {
    variable modes
    variable corners
    set params [dict get $sheet params]
    set tuned [dict get $sheet tuned]
    set driven [dict get $sheet driven]
    set main [dict get $sheet main]
    set lines [list "## Model" ""]
    lappend lines "`model/siemix.sv` is the real-number model of the path. In mode m at code c its conversion gain at an RF frequency f is G(m,c) - 10 log10(1 + (2 Q (f - fc) / fc)^2) + Gm(m), with the balun's peak gain G and centre fc of each code, the loaded Q and the mixer gain Gm. Its parameters here are [dict get $sheet model_source]." ""

    set rows {}
    foreach {label key scale format} {
        "Loaded Q" q 1.0 %.2f
        "Mixer gain Gm (dB)" mixer_gain_db 1.0 %.2f
        "Mode-change delay (us)" mode_delay_s 1e6 %.3f
    } {
        set row [list $label]
        foreach mode $modes {
            lappend row [format $format [expr {$scale * [dict get $params $key $mode]}]]
        }
        lappend rows $row
    }
    set row_code [list "Tuned code at tt"]
    set row_gain [list "G at the tuned code (dB)"]
    set row_fc [list "fc at the tuned code (MHz)"]
    foreach mode $modes {
        lassign [lindex [dict get $params balun $mode] [dict get $tuned $mode]] gain fc
        lappend row_code [dict get $tuned $mode]
        lappend row_gain [format %.2f $gain]
        lappend row_fc [format %.2f [expr {$fc / 1e6}]]
    }
    lappend rows $row_code $row_gain $row_fc
    lappend lines {*}[table {Parameter "High gain" "Low power"} $rows] ""
    lappend lines "Both modes share a wake-up delay of [format %.3f [expr {1e6 * [dict get $params wake_delay_s]}]] us and an LO of [format %.3f [expr {[dict get $params lo_frequency_hz] / 1e6}]] MHz. The balun's peak gain and centre at every code:" ""
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        set row [list $code]
        foreach mode $modes {
            lassign [lindex [dict get $params balun $mode] $code] gain fc
            lappend row [format %.2f $gain] [format %.2f [expr {$fc / 1e6}]]
        }
        lappend rows $row
    }
    lappend lines {*}[table {Code "G, hg (dB)" "fc, hg (MHz)" "G, lp (dB)" "fc, lp (MHz)"} $rows] ""

    set agreement [row_named [dict get $sheet results siemix] model_agreement]
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner [format_value [value_at $main model_agreement $corner]]]
    }
    lappend lines "The model bench fits these parameters at each corner and compares the model's conversion gain with a chain transient of the transistors at the tuned code of each mode, a code the fit did not use. The table gives the larger difference of the two modes (row model_agreement, [dict get $agreement limit] [dict get $agreement unit])." ""
    lappend lines {*}[table {Corner "Model against transistors (dB)"} $rows] ""
    lappend lines "The same parameter file run through `model/siemix.sv` in Icarus gives [format %.2f [dict get $driven model_gain_hg_db]] dB in high gain and [format %.2f [dict get $driven model_gain_lp_db]] dB in low power at 1575.42 MHz and the tuned codes, within 0.01 dB of the formula." ""
    lappend lines "Conversion gain against RF frequency at tt for codes 0, the tuned code and 15. The lines are the model, and the open points are the [dict get $sheet gain_label] balun's AC response across the tank ends (`gain_curve`) plus the `mixer_lo` gain of the siemix_mixer run at tt. The filled point is the chain transient of `conv_hg` or `conv_lp` at the tuned code." ""
    foreach png [dict get $sheet gain_pngs] {
        lappend lines "!\[[file rootname [file tail $png]]\]([link [dict get $sheet out_dir] $png])" ""
    }
    return $lines
}

proc datasheet::section_tuning {sheet} {
    variable mode_names
    set path [file join [dict get $sheet records_dir] tune.md]
    set rows {}
    foreach row [dict get $sheet tune_rows] {
        set passives [lsort -unique [list [dict get $row res] [dict get $row cap]]]
        set missed {}
        foreach {key label} {range_met range step_met "largest step" centre_met centre room_met room} {
            if {![dict get $row $key]} {
                lappend missed $label
            }
        }
        lappend rows [list [dict get $row corner] \
            "[dict get $row process], [dict get $row vdd] V, [dict get $row temp] C, [join $passives /]" \
            [dict get $mode_names [dict get $row mode]] [dict get $row code] \
            [format %.2f [dict get $row centre_mhz]] [dict get $row room_low_codes] [dict get $row room_high_codes] \
            [format %.2f [dict get $row range_mhz]] [format %.2f [dict get $row step_mhz]] \
            [format %.2f [dict get $row gain_db]] [expr {[llength $missed] ? [join $missed {, }] : "none"}] \
            [dict get $row commit]]
    }
    set lines [list "## Bank tuning" ""]
    lappend lines "The trim search picks the code whose centre lies nearest 1575.42 MHz, on the extracted core at every corner and crossing (`make tune`, \[tune.md\]([link [dict get $sheet out_dir] $path])). Room counts the codes left to each end of the bank, the gain is the balun's peak gain at the tuned code, and Missed names the architecture's targets for range, largest step, centre error and room that a row misses. The benches run their own trim search and read no record." ""
    lappend lines {*}[table {Corner Setting Mode Code "Centre (MHz)" "Room to 0" "Room to 15" "Range (MHz)" "Largest step (MHz)" "Balun gain (dB)" Missed Commit} $rows] ""
    return $lines
}

proc datasheet::section_crossings {sheet} {
    set rows {}
    foreach view {schematic extracted} {
        set record [dict get $sheet crossing_records $view]
        set missed [dict get $record missed]
        set path [file join [dict get $sheet records_dir] crossings_$view.md]
        lappend rows [list "\[$view\]([link [dict get $sheet out_dir] $path])" [dict get $record commit] \
            [llength [dict get $record met]] [expr {[llength $missed] ? [join $missed {, }] : "none"}]]
    }
    set lines [list "## Crossings" ""]
    lappend lines "The crossings records list every figure and row verdict of the block benches at ss_cold and the four crossings of `bench/crossings.toml`." ""
    lappend lines {*}[table {Record Commit "Rows met" "Rows missed"} $rows] ""
    return $lines
}

proc datasheet::write_sheet {sheet lines} {
    set path [file join [dict get $sheet out_dir] datasheet.md]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    puts "wrote $path"
}

proc datasheet::main {arguments} {
    variable root
    set sheet [parse_options $arguments]
    set sheet [load_signoff $sheet]
    set sheet [load_records $sheet]
    refuse_stale $root [record_commits $sheet]
    require_tools
    set sheet [load_own_runs $sheet]
    set sheet [plot_gain $sheet]
    set sheet [plot_balun $sheet]
    set sheet [plot_wake $sheet]
    set lines {}
    foreach section {title description pins modes results window mismatch power_down timing area noise model tuning crossings} {
        lappend lines {*}[section_$section $sheet]
    }
    write_sheet $sheet $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
