# Writes the datasheet's table of figures from signoff's values.csv files.
# tclsh doc/datasheet/generate.tcl RUN SPEC TEMPLATE OUTPUT CONFIG VALUES [CONFIG VALUES ...]
# RUN names the run that made the values, SPEC is that run's spec folder of adc4; each CONFIG is
# a configuration whose [[spec]] rows (its own and those of the files it includes) give the rows'
# order, limits and words.

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# the [[KIND]] tables of a configuration and the files it includes, as dicts
proc tables {path kind} {
    set rows {}
    set inside 0
    foreach line [read_lines $path] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            set rows [concat [tables $included $kind] $rows]
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend rows $current }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside || ![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} continue
        dict set current $key [string trim $value {"}]
    }
    if {$inside} { lappend rows $current }
    return $rows
}

proc read_values {path} {
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's values header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        if {$line eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        dict lappend values $row [list $where $value $netlist]
    }
    return $values
}

proc format_value {value} {
    if {[string is double -strict $value]} {
        return [format %.4g $value]
    }
    return $value
}

if {[llength $argv] < 6 || [llength $argv] % 2 == 1} {
    puts stderr "usage: tclsh doc/datasheet/generate.tcl RUN SPEC TEMPLATE OUTPUT CONFIG VALUES \[CONFIG VALUES ...\]"
    exit 2
}
lassign $argv run spec template output

# A command bench's figures are in command.log in each run's folder.
proc command_logs {folder} {
    set logs [glob -nocomplain -types f -directory $folder command.log]
    foreach below [glob -nocomplain -types d -directory $folder *] {
        lappend logs {*}[command_logs $below]
    }
    return $logs
}

# The model's DNL yield over redrawn instances. Each seeded model run prints it, and a run on
# nominal devices has no spread to draw from.
set yields {}
set seeded 0
foreach log [command_logs [file join $spec model]] {
    set lines [read_lines $log]
    if {[lsearch -regexp $lines {^offset_sigma_lsb = }] < 0} continue
    incr seeded
    set at [lsearch -regexp $lines {^model_dnl_yield_pct = [0-9.]+$}]
    if {$at < 0} {
        error "$log has no model_dnl_yield_pct"
    }
    lappend yields [lindex [lindex $lines $at] 2]
}
if {!$seeded} {
    error "no seeded model run below [file join $spec model]"
}
set yields [lsort -real $yields]
set yield_range "[format %.3g [lindex $yields 0]] to [format %.3g [lindex $yields end]]%"
set table {}
lappend table ".. list-table::" "   :header-rows: 1" "   :widths: 22 10 38 14 16" ""
lappend table "   * - Row" "     - Limit" "     - Figures (where)" "     - Devices" "     - Bench"
foreach {config values_path} [lrange $argv 4 end] {
    set values [read_values $values_path]
    set name [file rootname [file tail $config]]
    set benches {}
    foreach bench [tables $config bench] { lappend benches [dict get $bench name] }
    foreach row [tables $config spec] {
        set limit [expr {[dict exists $row max] ? "at most [dict get $row max]" : ""}]
        if {[dict exists $row min]} {
            set limit [string trim "$limit at least [dict get $row min]"]
        }
        if {[dict exists $row stretch]} {
            append limit " (stretch)"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set bench [lindex [split [dict get $row figure] .] 0]
        set figures {}
        set devices {}
        if {[dict exists $values [dict get $row name]]} {
            foreach entry [dict get $values [dict get $row name]] {
                lassign $entry where value netlist
                lappend figures "[format_value $value] ($where)"
                set kind [expr {$bench eq "model" ? "model" : $netlist}]
                if {$kind ni $devices} { lappend devices $kind }
            }
        } elseif {$bench in $benches} {
            set figures {"no figure in this run (its sign-off report says why)"}
        } else {
            set figures {"no figure: the bench is not in the configuration"}
        }
        lappend table "   * - $name [dict get $row name]: [dict get $row about]" "     - $limit $unit" \
            "     - [join $figures {, }]" "     - [join $devices {, }]" "     - $bench"
    }
}

# what stays open, from the project's list of open items
set open {}
foreach line [read_lines signoff/pending] {
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
        error "signoff/pending: cannot read '$line'"
    }
    lappend open "- ``$key``: $reason"
}
if {![llength $open]} {
    set open {"Every row of the specification is met."}
}

set text ".. This file is generated by doc/datasheet/generate.tcl from doc/datasheet/template.rst and the\n"
append text ".. values of $run. Edit the template, not this file.\n\n"
foreach line [read_lines $template] {
    if {$line eq "@FIGURES@"} {
        append text [join $table \n] \n
    } elseif {$line eq "@OPEN@"} {
        append text [join $open \n] \n
    } elseif {[string match "*@*@*" $line]} {
        append text [string map [list @RUN@ $run @DNL_YIELD@ $yield_range] $line] \n
    } else {
        append text $line \n
    }
}
set channel [open $output w]
puts -nonewline $channel [string trimright $text \n]\n
close $channel
