#!/usr/bin/env tclsh
# Range crossing runs

cd [file dirname [file dirname [file normalize [info script]]]]

set folder build/crossings
set document doc/crossings.rst
set parallel_runs 2

# Crossing name, process, vdd, temp, passive corner and case
set crossings {
    {ss_1v32_70c ss 1.32 70 wcs "slow devices at the high supply, hot"}
    {ff_1v08_70c ff 1.08 70 bcs "fast devices at the low supply, hot"}
    {ff_1v32_0c ff 1.32 0 bcs "fast devices at the high supply, cold"}
    {sf_1v32_0c sf 1.32 0 {} "slow NMOS and fast PMOS at the high supply"}
    {fs_1v32_70c fs 1.32 70 {} "fast NMOS and slow PMOS at the high supply"}
    {ff_rcwcs ff 1.32 70 wcs "fast transistors with slow resistors and capacitors"}
    {ss_rcbcs ss 1.08 0 bcs "slow transistors with fast resistors and capacitors"}
}

# Configurations and the shortest bench of each block
set sources {
    {signoff/hushbank.toml {hold sense_offset stability startup} required}
    {signoff/hb_footer.toml {footer_switch} required}
    {signoff/hb_regulator.toml {regulator_loop} optional}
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

# Read a TOML value of the simple kinds that rows use
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"} $text -> string]} {
        return $string
    }
    regsub {\s*#.*$} $text {} text
    return [string trim $text]
}

# Collect the [[spec]] rows and [[bench]] names of a configuration and its includes
proc read_configuration {path {depth 0}} {
    if {$depth > 8} {
        error "includes nest too deep at $path"
    }
    if {![file isfile $path]} {
        error "no such configuration: $path"
    }
    set rows {}
    set benches {}
    set section ""
    set entry {}
    set lines [split [slurp $path] "\n"]
    lappend lines {[[end]]}
    foreach line $lines {
        if {[regexp {^\s*\[\[\s*([\w.]+)\s*\]\]} $line -> name] || [regexp {^\s*\[\s*([\w.]+)\s*\]} $line -> name]} {
            if {$section eq "spec" && [dict exists $entry name]} {
                lappend rows $entry
            } elseif {$section eq "bench" && [dict exists $entry name]} {
                lappend benches [dict get $entry name]
            }
            set section $name
            set entry {}
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$section eq "" && $key eq "include"} {
            lassign [read_configuration [toml_value $value] [expr {$depth + 1}]] more_rows more_benches
            lappend rows {*}$more_rows
            lappend benches {*}$more_benches
        } elseif {$section in {spec bench}} {
            dict set entry $key [toml_value $value]
        }
    }
    return [list $rows $benches]
}

# Describe a row's limit in words
proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        set text "[dict get $row min] to [dict get $row max]$unit"
    } elseif {$has_min} {
        set text "at least [dict get $row min]$unit"
    } elseif {$has_max} {
        set text "at most [dict get $row max]$unit"
    } else {
        set text "no bound"
    }
    if {[dict exists $row samples] && [dict get $row samples] > 0} {
        set count [dict get $row samples]
        set statistic ""
        if {[dict exists $row statistic]} {
            set statistic [dict get $row statistic]
        }
        set side [expr {$has_min ? "minus" : "plus"}]
        switch -- $statistic {
            3sigma {append text " on the mean $side 3 sigma of $count samples"}
            sigma {append text " on the sigma of $count samples"}
            mean {append text " on the mean of $count samples"}
            sigma/mean {append text " on sigma over mean of $count samples"}
            default {append text " in each of $count samples"}
        }
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

proc sampled {row} {
    expr {[dict exists $row samples] && [dict get $row samples] > 0}
}

# Rows of the configuration that read one bench's figures
proc bench_rows {rows bench} {
    set found {}
    foreach row $rows {
        if {[dict exists $row figure] && [string match "$bench.*" [dict get $row figure]]} {
            lappend found $row
        }
    }
    return $found
}

# Read what signoff sim printed for one bench at one crossing
proc read_run {text code bench crossing rows} {
    set result [dict create state ok figures {} verdicts {} netlists "" reason "" problems {}]
    set seen_bench 0
    set known {}
    foreach row $rows {
        lappend known [dict get $row name]
    }

    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string first "$bench $crossing: " $line] == 0} {
            if {$seen_bench} {
                dict lappend result problems "second result line: $line"
                continue
            }
            set seen_bench 1
            set content [string range $line [string length "$bench $crossing: "] end]
            if {[regexp {^\w+=[^,\s]+(, \w+=[^,\s]+)*$} $content]} {
                set figures {}
                foreach pair [split $content ","] {
                    lassign [split [string trim $pair] "="] name value
                    # A name printed more than once comes as its least and greatest values
                    set ends [split [string map {.. |} $value] |]
                    if {[llength $ends] > 2 || ![string is double -strict [lindex $ends 0]] || ![string is double -strict [lindex $ends end]]} {
                        dict lappend result problems "figure $name is not a number: $value"
                    }
                    lappend figures $name $value
                }
                dict set result figures $figures
            } else {
                dict set result state failed
                dict set result reason $content
            }
        } elseif {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> name status detail]} {
            if {$name ni $known} {
                dict lappend result problems "row $name is not in the configuration"
                continue
            }
            if {[string match "met*" $status]} {
                set verdict pass
            } elseif {[string match "missed*" $status]} {
                set verdict fail
            } elseif {$status eq "not measured"} {
                set verdict failed
                if {[dict get $result reason] eq ""} {
                    dict set result reason $detail
                }
                dict set result state failed
            } else {
                dict lappend result problems "row $name has an unknown status: $status"
                continue
            }
            dict set result verdicts $name [list $verdict $status]
        } elseif {[regexp {^Not a sign-off\. (.*); runs in \S+$} $line -> netlists]} {
            dict set result netlists $netlists
        } else {
            dict lappend result problems "unread line: $line"
        }
    }

    # Check the whole answer is there
    if {!$seen_bench} {
        dict lappend result problems "no result line for $bench at $crossing"
    }
    if {[dict get $result netlists] eq ""} {
        dict lappend result problems "no line naming the netlists"
    }
    set missed 0
    foreach row $rows {
        set name [dict get $row name]
        if {[sampled $row]} {
            if {[dict exists $result verdicts $name]} {
                dict lappend result problems "row $name takes samples but was judged at --samples 0"
            }
            continue
        }
        if {![dict exists $result verdicts $name]} {
            dict lappend result problems "no verdict printed for row $name"
        } elseif {[lindex [dict get $result verdicts $name] 0] eq "fail"} {
            incr missed
        }
    }
    if {$code ni {0 1}} {
        dict lappend result problems "signoff exited with code $code"
    } elseif {$code == 1 && $missed == 0 && [dict get $result state] eq "ok"} {
        dict lappend result problems "signoff exited with code 1 but no row missed and no run failed"
    } elseif {$code == 0 && ($missed > 0 || [dict get $result state] ne "ok")} {
        dict lappend result problems "signoff exited with code 0 after a miss or a failed run"
    }
    if {[llength [dict get $result problems]]} {
        dict set result state unread
    }
    return $result
}

# Parse one saved log and print what was read
if {[lindex $argv 0] eq "read"} {
    if {[llength $argv] != 6} {
        puts stderr "usage: crossings.tcl read CONFIG BENCH CROSSING LOG CODE"
        exit 2
    }
    lassign $argv - config bench crossing log code
    if {[catch {
        set rows [bench_rows [lindex [read_configuration $config] 0] $bench]
        set result [read_run [slurp $log] $code $bench $crossing $rows]
    } message]} {
        puts stderr "crossings: $message"
        exit 1
    }
    puts "state = [dict get $result state]"
    foreach row $rows {
        puts "limit.[dict get $row name] = [limit_text $row]"
    }
    foreach {name value} [dict get $result figures] {
        puts "$name = $value"
    }
    dict for {name verdict} [dict get $result verdicts] {
        puts "verdict.$name = [lindex $verdict 0]"
    }
    puts "netlists = [dict get $result netlists]"
    switch -- [dict get $result state] {
        failed {
            puts stderr "crossings: run failed: [dict get $result reason]"
            exit 1
        }
        unread {
            puts stderr "crossings: not read: [join [dict get $result problems] {; }]"
            exit 1
        }
    }
    exit 0
}

# Write a configuration that adds the crossings as corners
proc write_configuration {base path} {
    global crossings
    set channel [open $path w]
    puts $channel "# Range crossings as corners, written by scripts/crossings.tcl"
    puts $channel "include = \"$base\""
    foreach crossing $crossings {
        lassign $crossing name process vdd temp passives
        puts $channel ""
        puts $channel {[[corner]]}
        puts $channel "name = \"$name\""
        puts $channel "process = \"$process\""
        puts $channel "vdd = $vdd"
        puts $channel "temp = $temp"
        if {$passives ne ""} {
            puts $channel "res = \"$passives\""
            puts $channel "cap = \"$passives\""
        }
    }
    close $channel
}

proc validate {path} {
    if {[catch {exec signoff validate $path 2>@1} message]} {
        return [list 0 [string trim $message]]
    }
    return [list 1 [string trim $message]]
}

# Split the cells of a run into schematic and extracted
proc netlist_split {printed out} {
    set schematic {}
    set extracted {}
    foreach path [lsort [glob -nocomplain -directory [file join $out netlists] *.spice]] {
        set cell [file rootname [file tail $path]]
        if {[string match *.schematic $cell]} {
            lappend schematic [file rootname $cell]
        } else {
            lappend extracted $cell
        }
    }
    return [list $schematic $extracted]
}

file mkdir $folder

# Prepare the configurations
set jobs {}
set skipped {}
set errors 0
foreach source $sources {
    lassign $source base benches need
    set name [file rootname [file tail $base]]
    if {![file isfile $base]} {
        if {$need eq "required"} {
            say "missing configuration $base"
            incr errors
        }
        lappend skipped [list $base $benches "$base does not exist"]
        continue
    }
    lassign [validate $base] valid message
    if {!$valid} {
        say "$base does not validate: $message"
        if {$need eq "required"} {
            incr errors
        }
        lappend skipped [list $base $benches "$base does not validate: $message"]
        continue
    }
    set config [file join $folder ${name}_crossings.toml]
    write_configuration $base $config
    say "validate $config"
    lassign [validate $config] valid message
    if {!$valid} {
        say "$config does not validate: $message"
        incr errors
        lappend skipped [list $base $benches "$config does not validate: $message"]
        continue
    }
    if {[catch {read_configuration $config} parsed]} {
        say "cannot read $config: $parsed"
        incr errors
        lappend skipped [list $base $benches "cannot read $config: $parsed"]
        continue
    }
    lassign $parsed rows bench_names
    foreach bench $benches {
        if {$bench ni $bench_names} {
            say "$base has no bench $bench"
            incr errors
            lappend skipped [list $base [list $bench] "$base has no bench $bench"]
            continue
        }
        foreach crossing $crossings {
            set crossing_name [lindex $crossing 0]
            set out [file join $folder $bench $crossing_name]
            set command [list signoff sim $config $bench --corner $crossing_name --samples 0 -j 1 --out $out]
            lappend jobs [dict create base $base config $config bench $bench crossing $crossing_name \
                out $out log $out.log command $command rows [bench_rows $rows $bench]]
        }
    }
}

# Run two at a time, one core each
set total [llength $jobs]
set next 0
set running 0
set finished 0

proc start_next {} {
    global jobs next running total output channels started
    set job [lindex $jobs $next]
    set index $next
    incr next
    incr running
    file mkdir [file dirname [dict get $job out]]
    set output($index) ""
    set started($index) [clock seconds]
    say "start [dict get $job bench] at [dict get $job crossing] ($next of $total)"
    set channel [open |[list {*}[dict get $job command] 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $index]
}

proc collect {channel index} {
    global output
    append output($index) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set code 0
        if {[catch {close $channel} message options]} {
            set status [dict get $options -errorcode]
            set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
            if {$code == -1} {
                append output($index) "\n$message\n"
            }
        }
        finish_job $index $code
    }
}

proc finish_job {index code} {
    global jobs output results running finished started
    set job [lindex $jobs $index]
    set log [open [dict get $job log] w]
    puts -nonewline $log $output($index)
    close $log
    set result [read_run $output($index) $code [dict get $job bench] [dict get $job crossing] [dict get $job rows]]
    dict set result code $code
    dict set result split [netlist_split [dict get $result netlists] [dict get $job out]]
    set results($index) $result

    # Report the run
    set label "[dict get $job bench] at [dict get $job crossing]"
    set seconds [expr {[clock seconds] - $started($index)}]
    switch -- [dict get $result state] {
        ok {
            set misses {}
            dict for {row verdict} [dict get $result verdicts] {
                if {[lindex $verdict 0] eq "fail"} {
                    lappend misses $row
                }
            }
            set count [expr {[llength [dict get $result figures]] / 2}]
            set note [expr {[llength $misses] ? "missed [join $misses {, }]" : "no row missed"}]
            say "$label: $count figures, $note ($seconds s)"
        }
        failed {
            say "$label: run failed: [dict get $result reason]"
        }
        unread {
            say "$label: not read: [join [dict get $result problems] {; }]"
        }
    }
    incr running -1
    incr finished
}

while {$finished < $total} {
    while {$running < $parallel_runs && $next < $total} {
        start_next
    }
    vwait finished
}

# Table helpers for the document
proc table {widths header body} {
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

proc literal {text} {
    return "``$text``"
}

# Gather the results of each bench
set bench_order {}
foreach index [lsort -integer [array names results]] {
    set bench [dict get [lindex $jobs $index] bench]
    if {$bench ni $bench_order} {
        lappend bench_order $bench
    }
    dict lappend by_bench $bench $index
}

set misses {}
set broken {}
foreach index [lsort -integer [array names results]] {
    set job [lindex $jobs $index]
    set result $results($index)
    set state [dict get $result state]
    if {$state eq "failed"} {
        lappend broken [list [dict get $job bench] [dict get $job crossing] "run failed: [dict get $result reason]" [dict get $job log]]
        incr errors
    } elseif {$state eq "unread"} {
        lappend broken [list [dict get $job bench] [dict get $job crossing] "not read: [join [dict get $result problems] {; }]" [dict get $job log]]
        incr errors
    }
    if {$state ne "ok"} {
        continue
    }
    foreach row [dict get $job rows] {
        set name [dict get $row name]
        if {[dict exists $result verdicts $name] && [lindex [dict get $result verdicts $name] 0] eq "fail"} {
            set figure [lindex [split [dict get $row figure] .] 1]
            set value "not printed"
            if {[dict exists $result figures $figure]} {
                set value [dict get $result figures $figure]
            }
            lappend misses [list [dict get $job bench] [dict get $job crossing] $figure $value "$name, [limit_text $row]"]
        }
    }
}

# Write the document
set text ".. Generated by scripts/crossings.tcl (make crossings) from the runs in build/crossings/.\n"
append text ".. Edits are lost when it runs again.\n\n"
append text "Range crossings\n===============\n\n"
append text "The locked corners pair each process with one end of the supply range (1.08 to 1.32 V) and of the temperature range (0 to 70 C). "
append text "The ranges also allow the combinations below, which no locked corner covers. "
append text "Before the corners count as closed, the shortest bench of each block runs once at every one of them, outside CI, and every figure it prints is judged by the rows of the sign-off configuration that read it.\n\n"

set crossing_rows {}
foreach crossing $crossings {
    lassign $crossing name process vdd temp passives case
    if {$passives eq ""} {
        set passives typical
    }
    lappend crossing_rows [list [literal $name] $process $vdd $temp $passives $case]
}
append text [table {14 8 8 12 14 44} {Crossing Process "VDD (V)" "Temperature (C)" "Resistors and capacitors" Case} $crossing_rows]

append text "Running them\n------------\n\n"
append text "You run every crossing with [literal {make crossings}], which builds the netlists and layouts first. "
append text "The script writes one configuration per sign-off configuration into build/crossings/, which includes the project's own file and adds the crossings as corners, and checks it with [literal {signoff validate}]. "
append text "It then runs [literal {signoff sim}] once for each bench and crossing, two runs at a time with one core each, with [literal {--samples 0}] so that every device is nominal. "
append text "Each run leaves its folder in build/crossings/BENCH/CROSSING/ and its printout in build/crossings/BENCH/CROSSING.log.\n\n"
set sampled_rows {}
foreach job $jobs {
    foreach row [dict get $job rows] {
        if {[sampled $row] && [literal [dict get $row name]] ni $sampled_rows} {
            lappend sampled_rows [literal [dict get $row name]]
        }
    }
}
if {[llength $sampled_rows]} {
    append text "Rows that take mismatch samples ([join $sampled_rows {, }]) are left out at [literal {--samples 0}]. "
    append text "Their figures are printed at each crossing with the row's limit for reference, but signoff does not judge them.\n\n"
}
append text "A figure that misses its row is a finding and stands in the table below. "
append text "A run that fails or cannot be read makes the script exit non-zero, and stands in the table with its reason.\n\n"

append text "Findings\n--------\n\n"
if {[llength $misses] == 0 && [llength $broken] == 0} {
    append text "Every judged figure meets its row at every crossing, and every run was read.\n\n"
}
if {[llength $misses]} {
    append text "These figures miss their row:\n\n"
    append text [table {16 16 22 14 32} {Bench Crossing Figure Value "Row and limit"} [lmap miss $misses {
        lassign $miss bench crossing figure value row
        list [literal $bench] [literal $crossing] [literal $figure] $value $row
    }]]
}
if {[llength $broken]} {
    append text "These runs gave no figures that could be judged:\n\n"
    append text [table {16 16 68} {Bench Crossing Reason} [lmap item $broken {
        lassign $item bench crossing reason log
        list [literal $bench] [literal $crossing] "$reason (log in $log)"
    }]]
}
foreach item $skipped {
    lassign $item base benches reason
    append text "Not run: [join [lmap bench $benches {literal $bench}] {, }], because $reason.\n\n"
}

append text "Results\n-------\n\n"
foreach bench $bench_order {
    set indexes [dict get $by_bench $bench]
    set first [lindex $jobs [lindex $indexes 0]]
    append text "$bench\n[string repeat ~ [string length $bench]]\n\n"

    # Describe the configuration, command and netlists
    append text "Configuration [dict get $first config], which includes [dict get $first base]. Each crossing was run with:\n\n"
    set command [lreplace [dict get $first command] 5 5 CROSSING]
    set command [lreplace $command end end [file join build/crossings $bench CROSSING]]
    append text "::\n\n    [join $command { }]\n\n"
    set splits {}
    foreach index $indexes {
        if {[dict get $results($index) state] eq "ok"} {
            set split [dict get $results($index) split]
            if {[join $split ""] eq ""} {
                set split [list {} {} [dict get $results($index) netlists]]
            }
            if {$split ni $splits} {
                lappend splits $split
            }
        }
    }
    foreach split $splits {
        lassign $split schematic extracted printed
        set parts {}
        if {[llength $schematic]} {
            lappend parts "the schematic of [join $schematic {, }]"
        }
        if {[llength $extracted]} {
            lappend parts "the extracted layout of [join $extracted {, }]"
        }
        if {[llength $parts]} {
            append text "The runs simulated [join $parts { and }].\n\n"
        } else {
            append text "For the netlists, signoff printed: $printed.\n\n"
        }
    }

    # Collect the figures in the order printed
    set figure_order {}
    foreach index $indexes {
        foreach {name value} [dict get $results($index) figures] {
            if {$name ni $figure_order} {
                lappend figure_order $name
            }
        }
    }
    set body {}
    foreach figure $figure_order {
        set readers {}
        foreach row [dict get $first rows] {
            if {[dict get $row figure] eq "$bench.$figure"} {
                lappend readers $row
            }
        }
        if {[llength $readers] == 0} {
            set readers [list {}]
        }
        foreach row $readers {
            if {$row eq ""} {
                set line [list [literal $figure] "no row"]
            } elseif {[sampled $row]} {
                set line [list [literal $figure] "[dict get $row name], [limit_text $row], not judged at --samples 0"]
            } else {
                set line [list [literal $figure] "[dict get $row name], [limit_text $row]"]
            }
            foreach index $indexes {
                set result $results($index)
                set state [dict get $result state]
                if {$state eq "failed"} {
                    lappend line "run failed"
                    continue
                } elseif {$state eq "unread"} {
                    lappend line "not read"
                    continue
                }
                if {![dict exists $result figures $figure]} {
                    lappend line "not printed"
                    continue
                }
                set cell [dict get $result figures $figure]
                if {$row ne "" && ![sampled $row]} {
                    append cell " " [lindex [dict get $result verdicts [dict get $row name]] 0]
                }
                lappend line $cell
            }
            lappend body $line
        }
    }
    set header [list Figure "Row and limit"]
    foreach index $indexes {
        lappend header [literal [dict get [lindex $jobs $index] crossing]]
    }
    set widths [list 16 24]
    foreach index $indexes {
        lappend widths 8
    }
    if {[llength $body]} {
        append text [table $widths $header $body]
    } else {
        append text "No run of this bench printed a figure.\n\n"
    }
}

set channel [open $document w]
puts -nonewline $channel $text
close $channel
say "wrote $document"

if {$errors} {
    say "$errors runs or configurations could not be made or read"
    exit 1
}
say "every run was made and read"
