#!/usr/bin/env tclsh
# Range crossing runs and their page

package require csv
source [file join [file dirname [file normalize [info script]]] records.tcl]
cd [file dirname [file dirname [file normalize [info script]]]]

set document doc/crossings.rst
set configurations {
    signoff/crossings.toml build/crossings/crossings
    crossings/crossings_heavy.toml build/crossings/crossings_heavy
}

proc say {message} {
    puts "crossings: $message"
    flush stdout
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the spec/table.md of a run
proc read_table {path} {
    if {![file isfile $path]} {
        error "no spec table: $path"
    }
    set lines [split [string trimright [slurp $path] "\n"] "\n"]
    set header {Row Limit Worst Unit Where Least Greatest Status}
    if {[catch {table_cells [lindex $lines 0]} first] || $first ne $header
            || [lindex $lines 1] ne "|---|---|---|---|---|---|---|---|"} {
        error "$path does not start with the header of signoff's spec table"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [table_cells $line]
        if {[llength $cells] != 8} {
            error "$path: [llength $cells] cells instead of 8 in: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        if {![regexp {^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$} $status]} {
            error "$path: unknown status '$status' of row '$about'"
        }

        # Check that a measured row has its numbers and an unmeasured one none
        if {[string match "not measured*" $status]} {
            if {"$worst$where$least$greatest" ne ""} {
                error "$path: row '$about' is not measured but has values"
            }
        } else {
            foreach value [list $worst $least $greatest] {
                if {![string is double -strict $value]} {
                    error "$path: row '$about' has '$value' where a number belongs"
                }
            }
            if {$where eq ""} {
                error "$path: row '$about' does not say where its worst value is"
            }
        }
        lappend rows $cells
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# Read the spec/values.csv of a run as {row where value unit} records
proc read_values {path} {
    if {![file isfile $path]} {
        error "no spec values: $path"
    }
    set lines [split [string trimright [slurp $path] "\n"] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of signoff's spec values"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path line $number: [llength $fields] fields instead of 5"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            error "$path line $number: '$value' where a number belongs"
        }
        lappend records [list $row $where $value $unit]
    }
    if {[llength $records] == 0} {
        error "$path holds no values"
    }
    return $records
}

# Least and greatest figure of each row at each corner, in the order of the run
# A sampled row prints one value a sample, or the two ends of its statistic, so the
# sample number and the statistic are taken off the place to name the corner.
proc corner_figures {records} {
    set order {}
    set least [dict create]
    set greatest [dict create]
    foreach record $records {
        lassign $record row where value unit
        regsub {( sample [0-9]+|, \S+ of [0-9]+ samples)$} $where {} corner
        set key [list $row $corner $unit]
        if {![dict exists $least $key]} {
            lappend order $key
            dict set least $key $value
            dict set greatest $key $value
        }
        dict set least $key [expr {min([dict get $least $key], $value)}]
        dict set greatest $key [expr {max([dict get $greatest $key], $value)}]
    }
    set figures {}
    foreach key $order {
        lassign $key row corner unit
        lappend figures [list $row $corner [format %.5g [dict get $least $key]] \
            [format %.5g [dict get $greatest $key]] $unit]
    }
    return $figures
}

# Sort the cells of a run into extracted and schematic netlists
proc read_netlists {folder} {
    set paths [lsort [glob -nocomplain -directory [file join $folder netlists] *.spice]]
    if {[llength $paths] == 0} {
        error "no netlists in [file join $folder netlists]"
    }
    set extracted {}
    set schematic {}
    foreach path $paths {
        set name [file tail $path]
        if {[regexp {^(.+)\.schematic\.spice$} $name -> cell]} {
            lappend schematic $cell
            continue
        }
        set channel [open $path r]
        gets $channel first
        close $channel
        if {![regexp {^\* (\S+), extracted by } $first -> cell] || "$cell.spice" ne $name} {
            error "cannot tell how $path was netlisted"
        }
        lappend extracted $cell
    }
    return [list $extracted $schematic]
}

proc list_table {widths header body} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: [join $widths { }]\n\n"
    foreach line [concat [list $header] $body] {
        set first 1
        foreach cell $line {
            if {$cell eq ""} {
                set cell --
            }
            append text [expr {$first ? "   * - " : "     - "}] $cell "\n"
            set first 0
        }
    }
    return "$text\n"
}

proc words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Write the page from the runs' folders
proc write_document {path label runs} {
    set sections ""
    foreach {config folder} $runs {
        set rows [read_table [file join $folder spec table.md]]
        lassign [read_netlists $folder] extracted schematic
        set figures [corner_figures [read_values [file join $folder spec values.csv]]]

        append sections "$config\n[string repeat ~ [string length $config]]\n\n"
        append sections "The run left its reports in $folder. "
        set parts {}
        if {[llength $extracted]} {
            lappend parts "the extracted layouts of [words $extracted]"
        }
        if {[llength $schematic]} {
            lappend parts "the schematics of [words $schematic]"
        }
        append sections "It simulated [join $parts { and }].\n\n"

        set body {}
        foreach row $rows {
            lassign $row about limit worst unit where least greatest status
            lappend body [list $about [string trim "$limit $unit"] $worst $where $least $greatest $status]
        }
        append sections [list_table {34 12 9 15 9 9 12} {Row Limit Worst Where Least Greatest Status} $body]
        append sections "Each row's figures at each corner, the least and greatest over its samples or over the two ends of its statistic:\n\n"
        append sections [list_table {30 30 12 12 16} {Row Corner Least Greatest Unit} $figures]
    }

    set text ".. Generated by scripts/crossings.tcl (make crossings) from the spec/table.md and spec/values.csv of each run named below.\n"
    append text ".. Edits are lost when it runs again.\n\n"
    append text "Range crossings\n===============\n\n"
    append text "The locked corners pair each process with one end of the supply range (1.08 to 1.32 V), one end of the temperature range (0 to 70 C) and one set of resistors and capacitors. "
    append text "Hushbank is also run at the combinations that they leave out: each process with the other passives, and the crossings of the ranges, such as slow devices at the high supply and hot, or fast devices at the low supply. "
    append text "Each configuration below defines these corners and its own rows on them.\n\n"
    append text "signoff/crossings.toml holds the short benches and is signed off in CI with every other configuration in signoff/. "
    append text "crossings/crossings_heavy.toml holds the benches with 30 mismatch samples and the start-up, which take hours of CPU, so it runs only under ``make crossings``.\n\n"

    append text "Running them\n------------\n\n"
    append text "You run both configurations with ``make crossings``, which builds the netlists, the sequencer and the layouts first. "
    append text "The script runs ``signoff run`` on each configuration and writes this page from the spec/table.md and spec/values.csv that each run leaves. "
    append text "A row holds at every corner that it names, with its samples, exactly as in sign-off, and a row that misses stands in the tables as a finding. "
    append text "The script exits non-zero when a run fails or its table cannot be read.\n\n"

    append text "Results\n-------\n\n"
    append text "This page was written from the runs at $label. "
    append text "signoff marks a row \"on the schematic\" because the configurations are of kind models and some cells have no layout.\n\n"
    append text $sections

    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write the page from runs already made
if {[lindex $argv 0] eq "write"} {
    set runs [lrange $argv 3 end]
    if {[llength $argv] < 5 || [llength $runs] % 2} {
        puts stderr "usage: crossings.tcl write DOCUMENT LABEL CONFIG FOLDER \[CONFIG FOLDER ...\]"
        exit 2
    }
    if {[catch {write_document [lindex $argv 1] [lindex $argv 2] $runs} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
    say "wrote [lindex $argv 1]"
    exit 0
}

# Read the core count for signoff
set cores {}
if {[llength $argv] == 2 && [lindex $argv 0] eq "-j" && [string is integer -strict [lindex $argv 1]]} {
    set cores [list -j [lindex $argv 1]]
} elseif {[llength $argv]} {
    puts stderr "usage: crossings.tcl \[-j CORES\] | write DOCUMENT LABEL CONFIG FOLDER \[CONFIG FOLDER ...\]"
    exit 2
}

# Run each configuration
# Remove the last table first, so that a run that stops early cannot leave an old one behind.
set failures 0
foreach {config folder} $configurations {
    file delete [file join $folder spec table.md]
    say "signoff run $config into $folder"
    if {[catch {exec signoff run $config {*}$cores --out $folder >@ stdout 2>@ stderr}]} {
        say "signoff run $config failed"
        incr failures
    }
}

# Name the run by its commit
set label "commit [exec git rev-parse --short HEAD]"
if {[exec git status --porcelain] ne ""} {
    append label " with uncommitted changes"
}

if {[catch {write_document $document $label $configurations} message]} {
    say "cannot write $document: $message"
    exit 1
}
say "wrote $document"
exit [expr {$failures > 0}]
