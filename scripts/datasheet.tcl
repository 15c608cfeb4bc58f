#!/usr/bin/env tclsh
# Hushbank datasheet

set root [file dirname [file dirname [file normalize [info script]]]]

set bits 256
set configurations {hushbank hb_footer hb_regulator crossings}
set drawn {hb_regulator hb_footer}

# Kit SRAM macro figures, typed in from its Liberty files
# Each entry gives the file's corner, its nom_voltage, cell_leakage_power in nW, and the A_CLK to A_DOUT
# cell_rise in ns at the smallest input transition and load of the table.
set kit_macro RM_IHPSG13_1P_256x16_c2_bm_bist
set kit_figures {
    {typ_1p20V_25C "typical, 1.20 V, 25 C" 1.20 49.5039 2.9759}
    {slow_1p08V_125C "slow, 1.08 V, 125 C" 1.08 326.6470 4.9940}
    {fast_1p32V_m55C "fast, 1.32 V, -55 C" 1.32 117.3985 1.8312}
}
set kit_bits 4096

# Leakage runs of the supply current table, as run and corner
set supply_corners {{hushbank ff} {hushbank tt} {crossings tt_0c}}

# Time from RET falling to the first rising edge of CLK in the wake bench, and the
# conditions of a row's figure that its wording leaves out
set wake_first_edge_ns 7
set row_conditions [dict create wake "with the first rising edge of CLK $wake_first_edge_ns ns after RET falls"]

proc say {message} {
    puts "datasheet: $message"
    flush stdout
}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] records.tcl]

proc slurp {path what} {
    if {![file isfile $path]} {
        fail "no such file: $path ($what)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path is empty ($what)"
    }
    return $text
}

# Format a figure and a margin for the tables
proc figure_text {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.3g $value]
}

proc margin_text {value} {
    if {$value > 0} {
        return "+[figure_text $value]"
    }
    return [figure_text $value]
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

# Collect the sections of a configuration and its includes, in the order that signoff lists them
proc read_configuration {path {depth 0}} {
    global root
    if {$depth > 8} {
        fail "includes nest too deep at $path"
    }
    set text [slurp $path "configuration"]
    set sections {}
    set current {}
    set includes {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind] || [regexp {^\[(\w+)\]$} $line -> kind]} {
            if {[dict size $current] > 0} {
                lappend sections $current
            }
            set current [dict create section $kind file $path]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*)$} $line -> key value]} {
            # Continuation lines of arrays carry nothing that the datasheet reads
            continue
        }
        if {[dict size $current] == 0} {
            if {$key eq "include"} {
                lappend includes [toml_value $value]
            }
            continue
        }
        dict set current $key [toml_value $value]
    }
    if {[dict size $current] > 0} {
        lappend sections $current
    }

    # Included rows come first, as in signoff's table
    set included {}
    foreach include $includes {
        set include_path [expr {[file pathtype $include] eq "relative" ? [file join $root $include] : $include}]
        lappend included {*}[read_configuration $include_path [expr {$depth + 1}]]
    }
    return [concat $included $sections]
}

proc sections_of {configuration kind} {
    set found {}
    foreach section $configuration {
        if {[dict get $section section] eq $kind} {
            lappend found $section
        }
    }
    return $found
}

proc corner_names {configuration} {
    set names {}
    foreach corner [sections_of $configuration corner] {
        if {![dict exists $corner name]} {
            fail "a corner in [dict get $corner file] has no name"
        }
        lappend names [dict get $corner name]
    }
    if {[llength $names] == 0} {
        fail "the configuration names no corner"
    }
    return $names
}

# Describe a corner of a configuration
proc corner_words {configuration name path} {
    foreach section [sections_of $configuration corner] {
        if {[dict exists $section name] && [dict get $section name] eq $name} {
            foreach key {process vdd temp} {
                if {![dict exists $section $key]} {
                    fail "corner $name in [dict get $section file] has no $key"
                }
            }
            foreach key {vdd temp} {
                if {![is_number [dict get $section $key]]} {
                    fail "corner $name in [dict get $section file]: $key '[dict get $section $key]' is not a number"
                }
            }
            return $section
        }
    }
    fail "no corner $name in $path"
}

proc corner_text {section} {
    return "[dict get $section name], [format %.2f [dict get $section vdd]] V, [dict get $section temp] C"
}

# One line of a table of corners
proc corner_line {section} {
    set process_words {tt typical ss slow ff fast sf "slow NMOS, fast PMOS" fs "fast NMOS, slow PMOS"}
    set process [dict get $section process]
    set passives typical
    if {[dict exists $section res]} {
        set res [dict get $section res]
        if {$res ni {wcs bcs}} {
            fail "corner [dict get $section name] in [dict get $section file]: res '$res' is neither wcs nor bcs"
        }
        set passives "$res (worst case for [expr {$res eq "wcs" ? "speed" : "leakage"}])"
    }
    set words [expr {[dict exists $process_words $process] ? [dict get $process_words $process] : $process}]
    return "| [dict get $section name] | $words | [format %.2f [dict get $section vdd]] V | [dict get $section temp] C | $passives |"
}

# Corners that a row names, or every corner of the configuration
# Continuation lines are not read, so a list must stay on one line.
proc spec_corners {spec corners} {
    if {![dict exists $spec corners]} {
        return $corners
    }
    set text [dict get $spec corners]
    set where "row [dict get $spec name] in [dict get $spec file]"
    if {![regexp {^\[(.*)\]$} $text -> inner] || [regsub -all {"[^"]*"|[\s,]} $inner {}] ne ""} {
        fail "$where: corners '$text' is not a list of names on one line"
    }
    set names {}
    foreach {match name} [regexp -all -inline {"([^"]*)"} $inner] {
        if {[lsearch -exact $corners $name] < 0} {
            fail "$where names corner '$name', which is not one of [join $corners {, }]"
        }
        lappend names $name
    }
    if {[llength $names] == 0} {
        fail "$where names no corner"
    }
    return $names
}

# Split one CSV line, with quoted fields
proc csv_fields {line path number} {
    set fields {}
    set rest $line
    while {1} {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field separator tail]} {
            lappend fields [string map {{""} {"}} $field]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $rest -> field separator tail]} {
            lappend fields $field
        } else {
            fail "$path line $number is not CSV: $line"
        }
        if {$separator eq ""} {
            break
        }
        set rest $tail
    }
    return $fields
}

# Read a CSV file with an exact header into a list of dicts
proc read_csv {path header what} {
    set lines [split [string trim [slurp $path $what]] "\n"]
    set found [string trim [lindex $lines 0]]
    if {$found ne [join $header ,]} {
        fail "$path has the header '$found', expected '[join $header ,]'"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [csv_fields $line $path $number]
        if {[llength $fields] != [llength $header]} {
            fail "$path line $number has [llength $fields] fields, expected [llength $header]"
        }
        set record [dict create line $number]
        foreach key $header field $fields {
            dict set record $key $field
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        fail "$path holds no records ($what)"
    }
    return $records
}

proc require_numbers {record keys path} {
    foreach key $keys {
        if {![is_number [dict get $record $key]]} {
            fail "$path line [dict get $record line]: $key '[dict get $record $key]' is not a number"
        }
    }
}

# Read signoff's values.csv into row name -> list of {where value unit netlist}
proc read_values {path} {
    set values {}
    foreach record [read_csv $path {row where value unit netlist} "the sign-off run's figures"] {
        require_numbers $record value $path
        dict lappend values [dict get $record row] \
            [list [dict get $record where] [dict get $record value] [dict get $record unit] [dict get $record netlist]]
    }
    return $values
}

# Read signoff's table.md
proc read_table {path} {
    set header {Row Limit Worst Unit Where Least Greatest Status}
    set rows {}
    set number 0
    set seen_header 0
    foreach line [split [slurp $path "the sign-off run's table"] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^\|.*\|$} $line]} {
            fail "$path line $number is not a table row: $line"
        }
        set cells [table_cells $line]
        if {!$seen_header} {
            if {$cells ne $header} {
                fail "$path line $number is not the header '| [join $header { | }] |'"
            }
            set seen_header 1
            continue
        }
        if {[regexp {^[-| :]+$} $line]} {
            continue
        }
        if {[llength $cells] != [llength $header]} {
            fail "$path line $number has [llength $cells] cells, expected [llength $header]"
        }
        set row [dict create line $number]
        foreach key $header cell $cells {
            dict set row [string tolower $key] $cell
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path holds no rows"
    }
    return $rows
}

# Turn "at least A, at most B" into bounds
proc parse_limit {text where} {
    set low ""
    set high ""
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> value] && [is_number $value] && $low eq ""} {
            set low $value
        } elseif {[regexp {^at most (\S+)$} $part -> value] && [is_number $value] && $high eq ""} {
            set high $value
        } else {
            fail "$where: limit '$text' is neither 'at least N' nor 'at most N'"
        }
    }
    return [list $low $high]
}

# Distance of a figure inside its bounds, negative outside
proc margin_of {value low high} {
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc corner_of {where corners path} {
    set corner [string trimright [lindex [split $where " "] 0] ,]
    if {[lsearch -exact $corners $corner] < 0} {
        fail "$path: '$where' names no corner of the configuration ([join $corners {, }])"
    }
    return $corner
}

# Shorten signoff's place of a figure for the tables
proc place_text {where} {
    set words [split [string map {, ""} $where] " "]
    set text [lindex $words 0]
    if {[regexp {temp=(-?[0-9.]+)} $where -> temperature]} {
        append text ", $temperature C"
    }
    if {[regexp {sample ([0-9]+)} $where -> sample]} {
        append text ", sample $sample"
    }
    return $text
}

# Join a run's table and figures with its configuration
# Rows of an included file are the specification's, because the locked limits are included.
proc judge_rows {configuration_path table_path values_path} {
    set configuration [read_configuration $configuration_path]
    set corners [corner_names $configuration]
    set table [read_table $table_path]
    set values [read_values $values_path]
    set specs [sections_of $configuration spec]
    if {[llength $specs] != [llength $table]} {
        fail "$table_path has [llength $table] rows, the configuration $configuration_path has [llength $specs]"
    }

    set rows {}
    set used {}
    foreach spec $specs line $table {
        set name [dict get $spec name]
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
        set where "$table_path line [dict get $line line]"
        if {$about ne "" && [dict get $line row] ne $about} {
            fail "$where reads '[dict get $line row]' where the configuration's row $name reads '$about'"
        }
        lassign [parse_limit [dict get $line limit] $where] low high
        set row [dict create name $name about [dict get $line row] limit [dict get $line limit] \
            unit [dict get $line unit] status [dict get $line status] low $low high $high \
            stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}] \
            kind [expr {[file normalize [dict get $spec file]] ne [file normalize $configuration_path] ? "specification" : "own"}] \
            declared [spec_corners $spec $corners] corners {} worst "" place "" margin "" view ""]

        # A row that was not measured has no figures
        if {[dict get $line worst] eq ""} {
            if {[dict exists $values $name]} {
                fail "$where has no worst figure, but $values_path has figures of row $name"
            }
            lappend rows $row
            continue
        }
        if {![dict exists $values $name]} {
            fail "$values_path has no figure of row $name, which $where gives as [dict get $line worst]"
        }
        lappend used $name

        # Pick the worst figure of each corner and of the row; the first of equal figures stands
        set per_corner {}
        set views {}
        foreach entry [dict get $values $name] {
            lassign $entry place value unit netlist
            if {$unit ne [dict get $line unit]} {
                fail "$values_path gives row $name in '$unit', $where in '[dict get $line unit]'"
            }
            set corner [corner_of $place $corners $values_path]
            if {[lsearch -exact [dict get $row declared] $corner] < 0} {
                fail "$values_path gives row $name at $corner, which the configuration does not run it at"
            }
            set margin [margin_of $value $low $high]
            if {![dict exists $per_corner $corner] || $margin < [lindex [dict get $per_corner $corner] 1]} {
                dict set per_corner $corner [list $value $margin $place]
            }
            if {[dict get $row margin] eq "" || $margin < [dict get $row margin]} {
                dict set row worst $value
                dict set row margin $margin
                dict set row place $place
            }
            if {[lsearch -exact $views $netlist] < 0} {
                lappend views $netlist
            }
        }
        dict set row corners $per_corner
        dict set row view [join $views ", "]

        # The table must agree with the figures it was written from
        set printed [dict get $line worst]
        if {![is_number $printed]} {
            fail "$where: worst figure '$printed' is not a number"
        }
        set worst [dict get $row worst]
        if {abs($worst - $printed) > 1e-4 * max(abs($worst), abs($printed)) + 1e-12} {
            fail "$where gives the worst of row $name as $printed, but its figures in $values_path give $worst"
        }
        if {[dict get $line where] ne [dict get $row place]} {
            fail "$where places the worst of row $name at '[dict get $line where]', its figures at '[dict get $row place]'"
        }
        lappend rows $row
    }

    foreach name [dict keys $values] {
        if {[lsearch -exact $used $name] < 0} {
            fail "$values_path has figures of row $name, which $table_path does not list"
        }
    }
    return [list $corners $rows]
}

# Pull figures printed as "name = value" from an ngspice log
proc log_figures {path names} {
    set text [slurp $path "bench log"]
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
        if {[llength $found] == 0} {
            fail "$path prints no $name"
        }
        if {[llength $found] > 2} {
            fail "$path prints $name more than once"
        }
        set value [lindex $found 1]
        if {![is_number $value]} {
            fail "$path: $name '$value' is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Supply currents of the leakage bench in nA, and the array current per bit in pA
proc leakage_per_bit {path bits} {
    set names {}
    foreach supply {vdd vddr vddd} {
        foreach mode {unassisted deep light} {
            lappend names i_${supply}_${mode}_na
        }
    }
    set figures [log_figures $path $names]
    foreach name $names {
        if {[dict get $figures $name] <= 0} {
            fail "$path: $name is [dict get $figures $name], a supply current must be positive"
        }
    }

    # Add the array and the regulator
    set result $figures
    foreach mode {unassisted deep light} {
        set array [dict get $figures i_vdd_${mode}_na]
        dict set result i_vdd_vddr_${mode}_na [expr {$array + [dict get $figures i_vddr_${mode}_na]}]
        dict set result ${mode}_pa_per_bit [expr {1000.0 * $array / $bits}]
    }
    foreach mode {deep light} {
        dict set result ${mode}_total_pa_per_bit [expr {1000.0 * [dict get $result i_vdd_vddr_${mode}_na] / $bits}]
    }
    return $result
}

# Read a wrdata file of two vectors against one scale: x, a, x, b
proc read_wrdata {path what} {
    set samples [read_scaled_pairs $path $what]
    if {[llength $samples] == 0} {
        fail "$path is empty ($what)"
    }
    return $samples
}

# Retention window of a settle record: time from RET rising in us, VVSS and its level in mV
proc settle_window {path start stop lead} {
    if {![is_number $start] || ![is_number $stop] || $stop <= $start} {
        fail "$path: the window from $start s to $stop s is empty"
    }
    set samples [read_wrdata $path "retention record"]
    if {[lindex $samples 0 0] > $start || [lindex $samples end 0] < $stop} {
        fail "$path covers [lindex $samples 0 0] to [lindex $samples end 0] s, not the window from $start to $stop s"
    }
    set window {}
    foreach sample $samples {
        lassign $sample time vvss level
        if {$time < $start - $lead || $time > $stop} {
            continue
        }
        lappend window [list [expr {($time - $start) * 1e6}] [expr {$vvss * 1e3}] [expr {$level * 1e3}]]
    }
    return $window
}

# Find RET rising and the end of the first window of a retention run
proc retention_times {command_path deck_path} {
    set command [slurp $command_path "post command of the retention run"]
    # The start may be the last word of the quoted command, so the closing quote is left out
    if {![regexp {settle\.tcl\s+settle_us\s+\S*settle0\.txt\s+([^\s']+)} $command -> start] || ![is_number $start]} {
        fail "$command_path does not give the start of settle0.txt"
    }
    set deck [slurp $deck_path "deck of the retention run"]
    if {![regexp {let vvss_window = \S+\*\(time lt (\S+)\)[^\n]*\nwrdata settle0\.txt} $deck -> stop] || ![is_number $stop]} {
        fail "$deck_path does not give the end of the window written to settle0.txt"
    }
    return [list $start $stop]
}

# Loop gain record of the stability bench: frequency, gain in dB, phase in degrees
proc loop_record {path} {
    set samples [read_wrdata $path "loop gain record"]
    if {[llength $samples] < 10} {
        fail "$path holds [llength $samples] frequencies, too few for a plot"
    }
    if {[lindex $samples 0 0] <= 0} {
        fail "$path starts at [lindex $samples 0 0] Hz"
    }
    return $samples
}

# Model sweeps
proc temperature_sweep {path corners} {
    set records [read_csv $path {corner temp_c vdd_v mode array_na bias_na unassisted_na vvss_mv} "model temperature sweep"]
    set sweep {}
    foreach record $records {
        require_numbers $record {temp_c vdd_v array_na bias_na unassisted_na vvss_mv} $path
        set line [dict get $record line]
        set corner [dict get $record corner]
        set mode [dict get $record mode]
        if {[lsearch -exact $corners $corner] < 0} {
            fail "$path line $line: corner '$corner' is not one of [join $corners {, }]"
        }
        if {$mode ni {deep light}} {
            fail "$path line $line: mode '$mode' is neither deep nor light"
        }
        foreach key {array_na bias_na unassisted_na} {
            if {[dict get $record $key] <= 0} {
                fail "$path line $line: $key [dict get $record $key] is not a positive current"
            }
        }
        set temperature [expr {double([dict get $record temp_c])}]
        if {[dict exists $sweep $corner $temperature $mode]} {
            fail "$path line $line repeats $corner at $temperature C in $mode mode"
        }
        dict set sweep $corner $temperature $mode $record
    }

    # Each temperature needs both modes, over one unassisted figure
    dict for {corner temperatures} $sweep {
        dict for {temperature modes} $temperatures {
            foreach mode {deep light} {
                if {![dict exists $modes $mode]} {
                    fail "$path has no $mode-mode row for $corner at $temperature C"
                }
            }
            set deep [dict get $modes deep unassisted_na]
            set light [dict get $modes light unassisted_na]
            if {abs($deep - $light) > 1e-3 * max($deep, $light)} {
                fail "$path gives $corner at $temperature C two unassisted currents ($deep and $light nA)"
            }
        }
    }
    return $sweep
}

proc long_sweep {path summary_path corners} {
    set runs {}
    foreach record [read_csv $path {corner time_s vvss_mv array_na} "model long deep retention"] {
        require_numbers $record {time_s vvss_mv array_na} $path
        set corner [dict get $record corner]
        if {[lsearch -exact $corners $corner] < 0} {
            fail "$path line [dict get $record line]: corner '$corner' is not one of [join $corners {, }]"
        }
        if {[dict exists $runs $corner] && [dict get $record time_s] <= [lindex [dict get $runs $corner] end 0]} {
            fail "$path line [dict get $record line]: time does not increase"
        }
        dict lappend runs $corner [list [dict get $record time_s] [dict get $record vvss_mv] [dict get $record array_na]]
    }
    set summary {}
    foreach record [read_csv $summary_path {corner errors vvss_end_mv array_mean_na} "model long deep retention summary"] {
        require_numbers $record {errors vvss_end_mv array_mean_na} $summary_path
        set corner [dict get $record corner]
        if {![dict exists $runs $corner]} {
            fail "$summary_path line [dict get $record line]: $path has no run at $corner"
        }
        if {[dict exists $summary $corner]} {
            fail "$summary_path line [dict get $record line] repeats $corner"
        }
        set run [dict get $runs $corner]
        set levels {}
        foreach sample $run {
            lappend levels [lindex $sample 1]
        }
        dict set record duration_s [expr {[lindex $run end 0] - [lindex $run 0 0]}]
        dict set record vvss_low_mv [tcl::mathfunc::min {*}$levels]
        dict set record vvss_high_mv [tcl::mathfunc::max {*}$levels]
        dict set summary $corner $record
    }
    dict for {corner run} $runs {
        if {![dict exists $summary $corner]} {
            fail "$summary_path has no row for $corner, which $path holds"
        }
    }
    return $summary
}

# Figures that report.json names the run by
proc read_report {path} {
    set text [slurp $path "sign-off report"]
    set report {}
    foreach key {name version verdict} {
        if {![regexp "\"$key\"\\s*:\\s*\"(\[^\"\]*)\"" $text -> value]} {
            fail "$path gives no $key"
        }
        dict set report $key $value
    }
    if {[dict get $report verdict] ni {PASS OPEN FAIL PARTIAL ERROR}} {
        fail "$path gives the unknown verdict '[dict get $report verdict]'"
    }
    set checks {}
    foreach {match check status} [regexp -all -inline {"(\w+)"\s*:\s*\{\s*"status"\s*:\s*"([^"]*)"} $text] {
        dict set checks $check $status
    }
    dict set report checks $checks
    if {![regexp {"figures"\s*:\s*\{([^\}]*)\}} $text -> block]} {
        fail "$path gives no figures"
    }
    set figures {}
    foreach {match name value} [regexp -all -inline {"([\w.]+)"\s*:\s*(-?[0-9][0-9.eE+-]*)\s*(?:,|$)} $block] {
        dict set figures $name $value
    }
    dict set report figures $figures
    return $report
}

proc report_figure {report name path} {
    if {![dict exists $report figures $name]} {
        fail "$path gives no figure $name"
    }
    return [dict get $report figures $name]
}

proc report_check {report name path} {
    if {![dict exists $report checks $name]} {
        fail "$path gives no $name check"
    }
    return [dict get $report checks $name]
}

# Print a run's rows as figures, for the tests and for a quick look
proc print_rows {corners rows} {
    foreach row $rows {
        set name [dict get $row name]
        puts "row.$name.kind = [dict get $row kind]"
        puts "row.$name.status = [dict get $row status]"
        puts "row.$name.corners = [dict get $row declared]"
        if {[dict get $row worst] eq ""} {
            continue
        }
        puts "row.$name.worst = [dict get $row worst]"
        puts "row.$name.place = [dict get $row place]"
        puts "row.$name.margin = [dict get $row margin]"
        foreach corner $corners {
            if {[dict exists $row corners $corner]} {
                lassign [dict get $row corners $corner] value margin
                puts "row.$name.$corner = $value"
                puts "row.$name.$corner.margin = $margin"
            }
        }
    }
}

proc usage {} {
    puts stderr "usage: datasheet.tcl \[--build DIR\] \[--sweeps DIR\] \[--layouts DIR\] \[--stability DIR\] \[--doc FILE\] \[--work DIR\]"
    puts stderr "       datasheet.tcl rows CONFIG TABLE.md VALUES.csv"
    puts stderr "       datasheet.tcl corners CONFIG"
    puts stderr "       datasheet.tcl leakage LOG"
    puts stderr "       datasheet.tcl times POST_COMMAND DECK"
    puts stderr "       datasheet.tcl settle FILE START_S STOP_S"
    puts stderr "       datasheet.tcl loop FILE"
    puts stderr "       datasheet.tcl sweeps CONFIG TEMPERATURE.csv LONG.csv SUMMARY.csv"
    puts stderr "       datasheet.tcl report FILE"
    exit 2
}

# Commands that read one input and print what the datasheet takes from it
proc run_command {command arguments} {
    global bits
    switch -- $command {
        rows {
            if {[llength $arguments] != 3} usage
            lassign [judge_rows {*}$arguments] corners rows
            print_rows $corners $rows
        }
        corners {
            if {[llength $arguments] != 1} usage
            set path [lindex $arguments 0]
            set configuration [read_configuration $path]
            foreach name [corner_names $configuration] {
                set section [corner_words $configuration $name $path]
                puts "$name = [corner_text $section]"
                puts "$name.line = [corner_line $section]"
            }
        }
        leakage {
            if {[llength $arguments] != 1} usage
            dict for {name value} [leakage_per_bit [lindex $arguments 0] $bits] {
                puts "$name = [format %.6g $value]"
            }
        }
        settle {
            if {[llength $arguments] != 3} usage
            set window [settle_window {*}$arguments 0]
            puts "samples = [llength $window]"
            puts "first_us = [format %.6g [lindex $window 0 0]]"
            puts "last_us = [format %.6g [lindex $window end 0]]"
            puts "end_mv = [format %.6g [lindex $window end 1]]"
            puts "level_mv = [format %.6g [lindex $window end 2]]"
        }
        loop {
            if {[llength $arguments] != 1} usage
            set record [loop_record [lindex $arguments 0]]
            puts "frequencies = [llength $record]"
            puts "low_db = [format %.6g [lindex $record 0 1]]"
            puts "high_hz = [format %.6g [lindex $record end 0]]"
        }
        times {
            if {[llength $arguments] != 2} usage
            lassign [retention_times {*}$arguments] start stop
            puts "start_s = $start"
            puts "stop_s = $stop"
        }
        sweeps {
            if {[llength $arguments] != 4} usage
            lassign $arguments configuration_path temperature_path long_path summary_path
            set corners [corner_names [read_configuration $configuration_path]]
            set sweep [temperature_sweep $temperature_path $corners]
            dict for {corner temperatures} $sweep {
                dict for {temperature modes} $temperatures {
                    set unassisted [dict get $modes deep unassisted_na]
                    foreach mode {deep light} {
                        set share [expr {100.0 * [dict get $modes $mode array_na] / $unassisted}]
                        puts "$corner.[format %g $temperature].${mode}_pct = [format %.6g $share]"
                    }
                }
            }
            set summary [long_sweep $long_path $summary_path $corners]
            dict for {corner record} $summary {
                puts "long.$corner.errors = [dict get $record errors]"
                puts "long.$corner.duration_s = [format %.6g [dict get $record duration_s]]"
                puts "long.$corner.vvss_low_mv = [format %.6g [dict get $record vvss_low_mv]]"
            }
        }
        report {
            if {[llength $arguments] != 1} usage
            set report [read_report [lindex $arguments 0]]
            foreach key {name version verdict} {
                puts "$key = [dict get $report $key]"
            }
            dict for {name value} [dict get $report figures] {
                puts "figure.$name = $value"
            }
            dict for {name status} [dict get $report checks] {
                puts "check.$name = $status"
            }
        }
        default usage
    }
    exit 0
}

if {[llength $argv] > 0 && [string index [lindex $argv 0] 0] ne "-"} {
    run_command [lindex $argv 0] [lrange $argv 1 end]
}

# Read the options
set build build
set options [dict create --sweeps "" --layouts "" --stability "" --doc doc/datasheet.md --work ""]
foreach {option value} $argv {
    if {$value eq ""} {
        usage
    }
    if {$option eq "--build"} {
        set build $value
    } elseif {[dict exists $options $option]} {
        dict set options $option $value
    } else {
        usage
    }
}
cd $root
set signoff_folder [file join $build signoff]
set sweeps [expr {[dict get $options --sweeps] ne "" ? [dict get $options --sweeps] : [file join $build model sweeps]}]
set layouts [expr {[dict get $options --layouts] ne "" ? [dict get $options --layouts] : [file join $build layout]}]
set stability [expr {[dict get $options --stability] ne "" ? [dict get $options --stability] \
    : [file join $signoff_folder hushbank spec stability]}]
set document [dict get $options --doc]
set pictures [file rootname $document]
set work [expr {[dict get $options --work] ne "" ? [dict get $options --work] : [file join build datasheet]}]

# Check the plotting tools before reading anything
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (Debian package gnuplot-nox)"
}
if {![info exists env(PYTHON_EXE)] || ![file executable $env(PYTHON_EXE)]} {
    fail "PYTHON_EXE does not name a Python with the klayout module"
}

# Read the sign-off runs
set runs {}
foreach name $configurations {
    set folder [file join $signoff_folder $name]
    say "reading the sign-off run in $folder"
    set report [read_report [file join $folder report.json]]
    if {[dict get $report name] ne $name} {
        fail "[file join $folder report.json] is the report of [dict get $report name], not $name"
    }
    set configuration [read_configuration [file join signoff $name.toml]]
    lassign [judge_rows [file join signoff $name.toml] [file join $folder spec table.md] [file join $folder spec values.csv]] corners rows
    dict set runs $name [dict create report $report rows $rows corners $corners configuration $configuration folder $folder]
}
set corners [dict get $runs hushbank corners]
set macro_folder [file join $signoff_folder hushbank spec]

proc row_of {run name} {
    global runs
    foreach row [dict get $runs $run rows] {
        if {[dict get $row name] eq $name} {
            if {[dict get $row worst] eq ""} {
                fail "row $name of $run was not measured, and the datasheet quotes it"
            }
            return $row
        }
    }
    fail "$run has no row $name"
}

proc worst_of {run name} {
    return [dict get [row_of $run $name] worst]
}

proc corner_conditions {run corner} {
    global runs
    return [corner_text [corner_words [dict get $runs $run configuration] $corner [file join signoff $run.toml]]]
}

# Take the retention current per bit at the corner of the current rows
set current_corner [lindex [split [dict get [row_of hushbank deep_current] place] " "] 0]
set leakage [leakage_per_bit [file join $macro_folder leakage $current_corner run.log] $bits]
set access_row [row_of hushbank access]
set access_corner [lindex [split [dict get $access_row place] " "] 0]

# Read the supply currents
set supplies {}
foreach entry $supply_corners {
    lassign $entry run corner
    if {![dict exists $runs $run]} {
        fail "the supply currents name the run $run, which is not one of $configurations"
    }
    corner_words [dict get $runs $run configuration] $corner [file join signoff $run.toml]
    set log [file join [dict get $runs $run folder] spec leakage $corner run.log]
    say "reading the supply currents in $log"
    dict set supplies $run $corner [leakage_per_bit $log $bits]
}

# Collect the plot data
file mkdir $work
proc write_data {path rows} {
    set channel [open $path w]
    puts $channel "# Written by scripts/datasheet.tcl"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

say "reading the retention records"
set levels {deep 400 light 200}
foreach mode {deep light} {
    foreach corner $corners {
        set folder [file join $macro_folder retain_$mode $corner]
        lassign [retention_times [file join $folder post.log.cmd] [file join $folder run.sp]] start stop
        set window [settle_window [file join $folder settle0.txt] $start $stop 5e-6]
        write_data [file join $work settle_${mode}_$corner.dat] $window
        set retention_us [expr {($stop - $start) * 1e6}]
        dict set levels $mode [lindex $window end 2]
    }
}

say "reading the loop gain records in $stability"
foreach mode {deep light} {
    foreach corner $corners {
        set record [loop_record [file join $stability $corner loop_$mode.txt]]
        write_data [file join $work loop_${mode}_$corner.dat] $record
    }
}

say "reading the model sweeps in $sweeps"
set sweep [temperature_sweep [file join $sweeps temperature.csv] $corners]
set long [long_sweep [file join $sweeps long_deep.csv] [file join $sweeps long_deep_summary.csv] $corners]
if {![dict exists $sweep $current_corner]} {
    fail "[file join $sweeps temperature.csv] has no rows at $current_corner"
}
set sweep_rows {}
foreach temperature [lsort -real [dict keys [dict get $sweep $current_corner]]] {
    set deep [dict get $sweep $current_corner $temperature deep]
    set light [dict get $sweep $current_corner $temperature light]
    lappend sweep_rows [list $temperature [dict get $deep unassisted_na] [dict get $deep array_na] \
        [dict get $light array_na] [dict get $deep bias_na] [dict get $light bias_na]]
}
write_data [file join $work temperature_$current_corner.dat] $sweep_rows

# Plot with gnuplot
proc gnuplot {name lines} {
    global work
    set script [file join $work $name.gp]
    set channel [open $script w]
    puts $channel "# Written by scripts/datasheet.tcl"
    puts $channel [join $lines "\n"]
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail "gnuplot failed on $script: $message"
    }
}

proc terminal {path} {
    return [list "set terminal pngcairo size 640,420 font 'DejaVu Sans,9' linewidth 1.2" "set output '$path'" \
        "set grid" "set key right bottom"]
}

proc corner_plots {pattern column} {
    global corners work
    set parts {}
    foreach corner $corners {
        lappend parts "'[file join $work [format $pattern $corner]]' using 1:$column with lines title '$corner'"
    }
    return [join $parts ", "]
}

set figure_paths [dict create]
file mkdir $pictures
say "plotting into $pictures"

set path [file join $pictures retention.png]
set lines [terminal $path]
lappend lines "set multiplot layout 2,1" "set ylabel 'VVSS (mV)'" "set xrange \[-5:[format %.0f [expr {$retention_us + 5}]]\]"
foreach mode {deep light} {
    set level [format %.0f [dict get $levels $mode]]
    lappend lines "set title '$mode retention, level $level mV'" "set xlabel 'time from RET rising (us)'"
    lappend lines "plot [corner_plots settle_${mode}_%s.dat 2], $level with lines dashtype 2 linecolor 'black' title 'level'"
}
lappend lines "unset multiplot"
gnuplot retention $lines
dict set figure_paths retention $path

foreach mode {deep light} {
    set path [file join $pictures loop_$mode.png]
    set lines [terminal $path]
    lappend lines "set multiplot layout 2,1" "set logscale x" "set format x '10^{%L}'" "set key right top"
    lappend lines "set title 'regulator loop gain, $mode mode'" "set ylabel 'gain (dB)'" "unset xlabel"
    lappend lines "plot [corner_plots loop_${mode}_%s.dat 2], 0 with lines dashtype 2 linecolor 'black' notitle"
    lappend lines "set title 'regulator loop phase, $mode mode'" "set ylabel 'phase (degrees)'" "set xlabel 'frequency (Hz)'"
    lappend lines "set key left bottom horizontal"
    lappend lines "plot [corner_plots loop_${mode}_%s.dat 3], -180 with lines dashtype 2 linecolor 'black' notitle"
    lappend lines "unset multiplot"
    gnuplot loop_$mode $lines
    dict set figure_paths loop_$mode $path
}

set path [file join $pictures temperature.png]
set data [file join $work temperature_$current_corner.dat]
set lines [terminal $path]
lappend lines "set logscale y" "set xlabel 'temperature (C)'" "set ylabel 'current (nA)'" "set key left top"
set sweep_vdd [dict get [lindex [dict values [dict get $sweep $current_corner]] 0] deep vdd_v]
lappend lines "set title 'real-number model at $current_corner, [format %.2f $sweep_vdd] V'"
lappend lines "plot '$data' using 1:2 with linespoints title 'unassisted array', \
    '$data' using 1:3 with linespoints title 'deep array', '$data' using 1:4 with linespoints title 'light array', \
    '$data' using 1:5 with linespoints dashtype 2 title 'regulator bias, deep', \
    '$data' using 1:6 with linespoints dashtype 2 title 'regulator bias, light'"
gnuplot temperature $lines
dict set figure_paths temperature $path

# Draw the layouts with KLayout
set sizes {}
foreach cell $drawn {
    set gds [file join $layouts $cell.gds]
    if {![file isfile $gds]} {
        fail "no such file: $gds (layout of $cell; make layout draws it)"
    }
    set path [file join $pictures $cell.png]
    if {[catch {exec $env(PYTHON_EXE) [file join $root scripts layout_png.py] $gds $path 640 2>@1} output]} {
        fail "layout picture of $cell failed: $output"
    }
    if {![regexp -line {^width_um = (\S+)$} $output -> width] || ![regexp -line {^height_um = (\S+)$} $output -> height]} {
        fail "layout picture of $cell printed no size: $output"
    }
    dict set sizes $cell [list $width $height]
    dict set figure_paths $cell $path
}
foreach {name path} $figure_paths {
    if {![file isfile $path]} {
        fail "$path was not written"
    }
    say "wrote $path ([expr {([file size $path] + 512) / 1024}] kB)"
}

# Name the runs
proc run_words {name} {
    global runs
    set report [dict get $runs $name report]
    return "$name ([dict get $report verdict])"
}
set version [dict get $runs hushbank report version]

# Name the views of a run
proc extracted_cells {run} {
    global runs
    set cells {}
    foreach section [sections_of [dict get $runs $run configuration] cell] {
        if {[dict exists $section layout] && [dict get $section layout] ne ""} {
            lappend cells [dict get $section name]
        }
    }
    return $cells
}

proc run_view {run} {
    set cells [extracted_cells $run]
    return [expr {[llength $cells] > 0 ? "schematic with [join $cells { and }] extracted" : "schematic"}]
}

# Say how a run's benches simulate the blocks
proc view_clause {run} {
    set cells [extracted_cells $run]
    if {[llength $cells] == 0} {
        return "every block is simulated from its schematic with estimated wire loads"
    }
    return "[join $cells { and }] are simulated from their extracted layouts (capacitance only), and every other block from its schematic with estimated wire loads"
}

set macro_run "sign-off run hushbank in $signoff_folder"
set macro_view [run_view hushbank]
set picture_folder [file tail $pictures]

# Rows of a run by kind
proc rows_of {run kinds} {
    global runs
    set found {}
    foreach row [dict get $runs $run rows] {
        if {[dict get $row kind] in $kinds} {
            lappend found $row
        }
    }
    return $found
}

# Table of rows, a column per corner
proc row_table {rows columns} {
    global row_conditions
    set lines {}
    lappend lines "| Row | Limit | Unit | [join $columns { | }] | Worst at | Status |"
    lappend lines "|---|---|---|[string repeat ---| [llength $columns]]---|---|"
    foreach row $rows {
        set about [dict get $row about]
        if {[dict exists $row_conditions [dict get $row name]]} {
            append about ", [dict get $row_conditions [dict get $row name]]"
        }
        set cells [list "[dict get $row name]: $about" [dict get $row limit] [dict get $row unit]]
        foreach corner $columns {
            if {[dict exists $row corners $corner]} {
                lassign [dict get $row corners $corner] value margin
                lappend cells "[figure_text $value] ([margin_text $margin])"
            } else {
                lappend cells ""
            }
        }
        if {[dict get $row worst] eq ""} {
            lappend cells "" [dict get $row status]
        } else {
            lappend cells [place_text [dict get $row place]] [dict get $row status]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

proc figure_line {number path caption} {
    global picture_folder
    return [list "!\[$caption\]($picture_folder/[file tail $path])" "" "*Figure $number.* $caption" ""]
}

# Write the datasheet
set md {}
lappend md "# Hushbank datasheet" ""
set run_list [lmap name $configurations {run_words $name}]
lappend md "Written by scripts/datasheet.tcl from the sign-off runs [join [lrange $run_list 0 end-1] {, }] and [lindex $run_list end] of signoff $version in $signoff_folder, the model sweeps in $sweeps and the layouts in $layouts." ""

set deep_pct [worst_of hushbank deep_current]
set light_pct [worst_of hushbank light_current]
set conditions [corner_conditions hushbank $current_corner]
lappend md "Hushbank is a 256-bit six-transistor SRAM macro, 16 words of 16 bits, on IHP SG13G2 for the always-on domain of a wearable chip. It keeps its data through long sleeps at a fraction of its standby current. When you request retention, a footer switch releases the array's virtual ground (VVSS), a nanoamp regulator holds VVSS at a light (0.20 V) or a deep (0.40 V) level taken from the chip's always-on reference, and the precharge devices let the bitlines float. The raised VVSS back-biases the NMOS devices of every cell and lowers their drain voltage, so the cells leak far less while the data is kept." ""

# Take the inputs' hold time from the limit of the access bench's hold row
set input_hold_ns [figure_text [expr {[dict get [row_of hushbank input_hold_time] high] / 1000.0}]]

lappend md "## Features" ""
lappend md "- 16 words of 16 bits, one word per row, with a single read and write port on the rising edge of CLK (50 MHz nominal)"
lappend md "- two retention modes that you select with MODE: light, for short naps with a fast wake, and deep, for long sleeps"
lappend md "- array current in retention of [figure_text $deep_pct]% (deep) and [figure_text $light_pct]% (light) of the unassisted standby current at $conditions"
lappend md "- regulator bias of [figure_text [worst_of hushbank bias]] nA at [place_text [dict get [row_of hushbank bias] place]], from a 1 nA reference current"
lappend md "- read access of [figure_text [dict get $access_row worst]] ns at [corner_conditions hushbank $access_corner], and the first valid read [figure_text [worst_of hushbank wake]] ns after RET falls from deep retention, with the first rising edge of CLK $wake_first_edge_ns ns later. Each nanosecond more to that edge adds to it, up to one clock period"
lappend md "- a clamp that limits VVSS if the reference is lost high, so the data survives"
lappend md "- CLK may stop while RETAINED is high" ""

lappend md "## Pins" ""
lappend md "| Pin | Direction | Function |" "|---|---|---|"
foreach {pin direction function} [subst -nocommands {
    CLK input "clock, 50 MHz nominal. Accesses and the sequencer use its rising edge"
    RST_N input "asynchronous reset, active low. The macro returns to the active state and keeps its data"
    "EN, WE" input "access enable and write enable, taken at the rising edge of CLK. They must stay stable for at least $input_hold_ns ns after it"
    "A\[3:0\]" input "word address. It must stay stable for at least $input_hold_ns ns after the rising edge of CLK"
    "D\[15:0\]" input "write data. It must stay stable for at least $input_hold_ns ns after the rising edge of CLK"
    "Q\[15:0\]" output "read data, valid an access time after the rising edge"
    RET input "retention request, asynchronous and synchronised inside"
    MODE input "1 selects deep retention and 0 light. It is sampled when entry starts"
    READY output "high while accesses are accepted"
    RETAINED output "high from the opening of the footer until exit starts"
    VREFL analog "light retention level, 0.20 V from the always-on reference"
    VREFD analog "deep retention level, 0.40 V from the always-on reference"
    IBIAS analog "bias, 1 nA drawn out of the pin by the always-on reference"
    VDD supply "cells, columns, footer and clamp. Its current is the array current"
    VDDR supply "regulator. Its current carries the IBIAS current and is the regulator bias"
    VDDD supply "sense amplifiers, row decoder, read timing and sequencer"
    VSS ground "substrate and every ground"
}] {
    lappend md "| $pin | $direction | $function |"
}
lappend md "" "VDD, VDDR and VDDD are one rail on the chip. They are separate pins so that the array current and the regulator bias can be measured apart." ""
lappend md "The hold time applies with CLK driven by a kit sg13g2_buf_2 and every input by a sg13g2_buf_1, as in every bench. The input latches close an inverter delay after CLK rises, so a slower CLK edge lengthens the hold time." ""

lappend md "## Operation" ""
lappend md "In the active state the footer holds VVSS at VSS, and you write and read words with EN, WE, A and D on the rising edge of CLK. Read data appears on Q within the access time." ""
lappend md "To enter retention, you set MODE and raise RET. Entry starts at the first rising edge after the synchronised RET is high and no access is pending. READY falls on the third edge after RET rises. On the fifth the footer opens, the precharge turns off and RETAINED rises. VVSS then rises on the array's own leakage and the regulator's bleed until the regulator catches it at the level that MODE selected. You may stop CLK once RETAINED is high." ""
lappend md "To leave retention, you restart CLK and lower RET. RETAINED falls and the footer closes on the third edge after RET falls, and READY rises on the fifth, once the bitlines are back at VDD. A reset in any state returns the macro to the active state without losing data." ""

lappend md "## Operating conditions" ""
lappend md "The supply range is 1.08 to 1.32 V and the temperature range 0 to 70 C. The rows of the macro and of its drawn blocks are given at the corners of the table. Rows at further corners are given with those corners under Results." ""
set corner_header [list "| Corner | Process | VDD | Temperature | Resistors and capacitors |" "|---|---|---|---|---|"]
lappend md {*}$corner_header
foreach corner $corners {
    lappend md [corner_line [corner_words [dict get $runs hushbank configuration] $corner signoff/hushbank.toml]]
}
lappend md ""

lappend md "## Results" ""
lappend md "The tables give, for every row, the worst figure at each corner with its margin to the limit in parentheses. A negative margin is a miss. The figures come from the $macro_run, of which signoff's verdict is [dict get $runs hushbank report verdict]. In its benches [view_clause hushbank]. signoff calls these rows \"met on the schematic\" because the configuration is of kind models. A row with no figures was not measured in this run." ""
lappend md "### Rows of the specification" ""
lappend md {*}[row_table [rows_of hushbank specification] $corners] ""
lappend md "### The project's own rows" ""
lappend md {*}[row_table [rows_of hushbank own] $corners] ""
lappend md "### Drawn blocks alone" ""
lappend md "The regulator and the footer with its clamp are signed off alone in their own configurations, on their extracted netlists." ""
lappend md "| Block | Area | DRC | LVS | Verdict |" "|---|---|---|---|---|"
foreach cell {hb_footer hb_regulator} {
    set report [dict get $runs $cell report]
    set report_path [file join [dict get $runs $cell folder] report.json]
    set area [report_figure $report $cell.area_um2 $report_path]
    lappend md "| $cell | [format %.0f $area] um2 | [report_check $report drc $report_path] | [report_check $report lvs $report_path] | [dict get $report verdict] |"
}
lappend md ""
foreach cell {hb_footer hb_regulator} {
    lappend md "Rows of $cell (extracted layout):" "" {*}[row_table [rows_of $cell {specification own}] [dict get $runs $cell corners]] ""
}

# Rows at further corners
lappend md "### Further corners" ""
lappend md "The configuration crossings holds the project's own rows at corners that the macro's configuration leaves out, and the rows of a bank of four arrays on one VVSS. Its figures come from the sign-off run crossings in $signoff_folder, of which signoff's verdict is [dict get $runs crossings report verdict]. In its benches [view_clause crossings]. Its further corners are these:" ""
set crossings_configuration [dict get $runs crossings configuration]
set macro_configuration [dict get $runs hushbank configuration]
lappend md {*}$corner_header
foreach corner [dict get $runs crossings corners] {
    set line [corner_line [corner_words $crossings_configuration $corner signoff/crossings.toml]]
    if {$corner ni $corners} {
        lappend md $line
    } elseif {$line ne [corner_line [corner_words $macro_configuration $corner signoff/hushbank.toml]]} {
        fail "corner $corner of signoff/crossings.toml differs from that of signoff/hushbank.toml"
    }
}
lappend md ""

# Give each set of corners its own table
set groups {}
foreach row [dict get $runs crossings rows] {
    dict lappend groups [dict get $row declared] $row
}
dict for {columns rows} $groups {
    if {$columns eq $corners} {
        lappend md "Rows at the corners of the macro:" ""
    } elseif {[llength $columns] == 1} {
        lappend md "Rows at $columns:" ""
    } else {
        lappend md "Rows at [join [lrange $columns 0 end-1] {, }] and [lindex $columns end]:" ""
    }
    lappend md {*}[row_table $rows $columns] ""
}

# Supply currents
set supply_runs {}
foreach entry $supply_corners {
    lassign $entry run corner
    dict lappend supply_runs $run $corner
}
set sources {}
set views {}
dict for {run names} $supply_runs {
    set names_text [expr {[llength $names] == 1 ? $names : "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"}]
    lappend sources "$names_text from $run"
    lappend views "In the benches of $run [view_clause $run]."
}
set clauses [lsort -unique [lmap name [dict keys $supply_runs] {view_clause $name}]]
if {[llength $clauses] == 1} {
    set views [list "In these benches [lindex $clauses 0]."]
}
lappend md "## Supply currents" ""
lappend md "The table gives the current that each supply draws in the active state and in both retention modes. The figures come from the leakage bench of the sign-off runs in $signoff_folder ([join $sources {, }]). [join $views { }]" ""
lappend md "In the active state the footer is closed, so the VDD current there is the unassisted standby current. The regulator stays biased in the active state. The VDDR current carries the 1 nA drawn out of IBIAS, so it is the whole regulator bias, and in deep retention the sum of VDD and VDDR is the figure that the deep_total row compares with the unassisted current. The periphery on VDDD (sense amplifiers, row decoder, read timing and sequencer) is not gated in retention, and its current is counted in neither the array current nor the regulator bias." ""
lappend md "| Corner | State | VDD, array (nA) | VDDR, regulator (nA) | VDD and VDDR (nA) | VDDD, periphery (nA) |" "|---|---|---|---|---|---|"
foreach entry $supply_corners {
    lassign $entry run corner
    set currents [dict get $supplies $run $corner]
    foreach mode {unassisted deep light} state {"active (unassisted)" "deep retention" "light retention"} {
        set cells [list [corner_conditions $run $corner] $state]
        foreach key {i_vdd i_vddr i_vdd_vddr i_vddd} {
            lappend cells [figure_text [dict get $currents ${key}_${mode}_na]]
        }
        lappend md "| [join $cells { | }] |"
    }
}
lappend md ""

# Retention waveforms
set figure 1
lappend md "## Retention" ""
lappend md "Figure $figure shows VVSS in the first retention window of the retention benches (retain_deep and retain_light), which write a checkerboard, hold RET high for [format %.0f $retention_us] us, then read the data back. Time zero is the rising edge of RET. VVSS stays at VSS for the entry cycles, then rises once the footer opens. The settling figures count from RET rising until VVSS stays within 15 mV of its level." ""
lappend md {*}[figure_line $figure [dict get $figure_paths retention] "VVSS after RET rises, deep and light retention, every corner. Sign-off run hushbank (retain_deep and retain_light, settle0.txt), $macro_view."]
incr figure

lappend md "## Regulator loop" ""
lappend md "Figures $figure and [expr {$figure + 1}] give the regulator's loop gain, broken at its sense input, with the array in retention as its load. The phase margin rows above are measured from these curves at the unity-gain frequency." ""
foreach mode {deep light} {
    lappend md {*}[figure_line $figure [dict get $figure_paths loop_$mode] "Loop gain and phase in $mode mode, every corner. Stability bench of the hushbank configuration, records in $stability, $macro_view."]
    incr figure
}

# Model sweeps
lappend md "## Current against temperature (model)" ""
lappend md "The figures of this section come from the real-number model of the macro, not from a transistor simulation. Figure $figure gives the array current in both retention modes beside the unassisted standby current, and the regulator bias, from [format %g [lindex $sweep_rows 0 0]] to [format %g [lindex $sweep_rows end 0]] C at $current_corner." ""
lappend md {*}[figure_line $figure [dict get $figure_paths temperature] "Array current and regulator bias against temperature at $current_corner. Real-number model, sweeps in $sweeps."]
incr figure
lappend md "| Corner | Temperature | Unassisted (nA) | Deep array (nA) | Light array (nA) | Bias, deep (nA) | Deep share |" "|---|---|---|---|---|---|---|"
foreach corner $corners {
    if {![dict exists $sweep $corner]} {
        continue
    }
    set temperatures [lsort -real [dict keys [dict get $sweep $corner]]]
    foreach temperature [lsort -unique -real [list [lindex $temperatures 0] [lindex $temperatures end]]] {
        set deep [dict get $sweep $corner $temperature deep]
        set light [dict get $sweep $corner $temperature light]
        set share [expr {100.0 * [dict get $deep array_na] / [dict get $deep unassisted_na]}]
        lappend md "| $corner | [format %g $temperature] C | [figure_text [dict get $deep unassisted_na]] | [figure_text [dict get $deep array_na]] | [figure_text [dict get $light array_na]] | [figure_text [dict get $deep bias_na]] | [figure_text $share]% |"
    }
}
lappend md ""
set long_errors 0
dict for {corner record} $long {
    set long_errors [expr {$long_errors + [dict get $record errors]}]
}
if {$long_errors == 0} {
    lappend md "A long deep retention on the model keeps every bit at every corner below." ""
} else {
    lappend md "A long deep retention on the model reads $long_errors bits wrong over the corners below." ""
}
lappend md "| Corner | Model time | Bits read wrong | VVSS range (mV) | VVSS at the end (mV) | Mean array current (nA) |" "|---|---|---|---|---|---|"
foreach corner $corners {
    if {![dict exists $long $corner]} {
        continue
    }
    set record [dict get $long $corner]
    lappend md "| $corner | [figure_text [dict get $record duration_s]] s | [dict get $record errors] | [figure_text [dict get $record vvss_low_mv]] to [figure_text [dict get $record vvss_high_mv]] | [figure_text [dict get $record vvss_end_mv]] | [figure_text [dict get $record array_mean_na]] |"
}
lappend md ""

# Kit macro comparison
lappend md "## Comparison with the kit's SRAM macro" ""
set unassisted_bit [dict get $leakage unassisted_pa_per_bit]
lappend md "The kit's own single-port macro $kit_macro holds 256 words of 16 bits ($kit_bits bits). Its Liberty files give one standby figure for the whole macro, cell_leakage_power in nW, which is divided below by the nominal supply of each file and by the number of bits. Its access time is the A_CLK to A_DOUT cell_rise at the smallest input transition and load of its table. Hushbank's figures are the VDD currents of the leakage bench at [corner_conditions hushbank $current_corner] divided by $bits bits, and the access row at [corner_conditions hushbank $access_corner]. No corner of the kit's files matches Hushbank's, so compare the figures with their corners in mind." ""
lappend md "| Macro | Corner | Standby current per bit | Access time |" "|---|---|---|---|"
lappend md "| Hushbank, unassisted | [corner_conditions hushbank $current_corner] | [figure_text $unassisted_bit] pA | |"
lappend md "| Hushbank, light retention | [corner_conditions hushbank $current_corner] | [figure_text [dict get $leakage light_pa_per_bit]] pA | |"
lappend md "| Hushbank, deep retention | [corner_conditions hushbank $current_corner] | [figure_text [dict get $leakage deep_pa_per_bit]] pA ([figure_text [dict get $leakage deep_total_pa_per_bit]] pA with the regulator bias) | |"
lappend md "| Hushbank | [corner_conditions hushbank $access_corner] | | [figure_text [dict get $access_row worst]] ns |"
foreach entry $kit_figures {
    lassign $entry file_corner words voltage leakage_nw access_ns
    set per_bit [expr {1000.0 * $leakage_nw / $voltage / $kit_bits}]
    lappend md "| $kit_macro | $words | [figure_text $per_bit] pA | [figure_text $access_ns] ns |"
}
lappend md ""
set kit_highest 0
foreach entry $kit_figures {
    lassign $entry file_corner words voltage leakage_nw
    set kit_highest [expr {max($kit_highest, 1000.0 * $leakage_nw / $voltage / $kit_bits)}]
}
if {[dict get $leakage deep_pa_per_bit] > $kit_highest} {
    lappend md "Even in deep retention, Hushbank draws more per bit at its fast, hot corner than the kit's files give for their macro at any corner. The kit's files have no fast corner above room temperature, so part of that difference is the corner." ""
} else {
    lappend md "In deep retention Hushbank draws less per bit at its fast, hot corner than the kit's files give for their macro at every corner." ""
}
lappend md "The regulator bias is shared by the whole bank, so its share per bit falls as the bank grows." ""

# Layout pictures
lappend md "## Layout" ""
lappend md "The regulator and the footer with its clamp are drawn. The array and the periphery are schematic with estimated wire loads and have no layout yet." ""
foreach cell $drawn {
    lassign [dict get $sizes $cell] width height
    lappend md {*}[figure_line $figure [dict get $figure_paths $cell] "Layout of $cell, [format %.1f $width] by [format %.1f $height] um, from [file join $layouts $cell.gds]."]
    incr figure
}

set channel [open $document w]
puts -nonewline $channel [join $md "\n"]
close $channel
say "wrote $document"
