# Record reading shared by the measurement and document scripts

proc is_number {word} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word
}

# Read whitespace-separated numbers, exactly count a line, blank lines skipped
proc read_rows {path count {columns ""} {what ""}} {
    set label [expr {$what eq "" ? "" : " ($what)"}]
    if {![file isfile $path]} {
        fail "no such file: $path$label"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set expected [expr {$columns eq "" ? $count : "$count ($columns)"}]
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            fail "$path line $number has [llength $words] columns, expected $expected"
        }
        foreach word $words {
            if {![is_number $word]} {
                fail "$path line $number is not numeric: '$word'"
            }
        }
        lappend rows [list $number {*}[lmap word $words {expr {double($word)}}]]
    }
    return $rows
}

# Read a wrdata record of two vectors against one scale (x a x b) as {x a b}
# The scale must agree between its two columns and rise from line to line.
proc read_scaled_pairs {path {what ""}} {
    set samples {}
    set last ""
    foreach row [read_rows $path 4 "x a x b" $what] {
        lassign $row number x a x_again b
        if {abs($x - $x_again) > 1e-9 * max(abs($x), 1e-12)} {
            fail "$path line $number: the two scale columns disagree ($x, $x_again)"
        }
        if {$last ne "" && $x <= $last} {
            fail "$path line $number: $x does not increase"
        }
        set last $x
        lappend samples [list $x $a $b]
    }
    return $samples
}

# Pull one "name = number" figure out of a tool's output
proc figure_of {text name source} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![is_number $value]} {
        fail "$source printed no number for $name"
    }
    return $value
}

# Split a Markdown table line into trimmed cells
# signoff escapes a bar inside a cell as \|, so those are kept whole.
proc table_cells {line} {
    if {![regexp {^\|(.*)\|$} $line -> inner]} {
        error "not a table line: $line"
    }
    set cells {}
    foreach cell [split [string map [list "\\|" \x01] $inner] |] {
        lappend cells [string map [list \x01 |] [string trim $cell]]
    }
    return $cells
}
