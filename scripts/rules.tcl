#!/usr/bin/env tclsh
# Latch-up and wide-metal spacing of drawn layouts

proc fail {message} {
    puts stderr "rules: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set measure [file join $root scripts rules.py]
set markers [file join $root build rules_work]

# Read the arguments
set usage "usage: rules.tcl \[--limit COUNT\] LAYOUT.gds \[LAYOUT.gds ...\]"
set limit ""
if {[lindex $argv 0] eq "--limit"} {
    set limit [lindex $argv 1]
    if {![string is integer -strict $limit] || $limit < 0} {
        puts stderr $usage
        exit 2
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] == 0 || [string match -* [lindex $argv 0]]} {
    puts stderr $usage
    exit 2
}
foreach path $argv {
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# Check the tools
if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    fail "PYTHON_EXE is not set (it must name a Python with the klayout module)"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set python $env(PYTHON_EXE)

# Measure each layout
set results {}
foreach path $argv {
    set base [file rootname [file tail $path]]
    set channel [open |[list $python $measure $path [file join $markers $base.lyrdb] 2>@1] r]
    set output [read $channel]
    if {[catch {close $channel} message options]} {
        puts -nonewline $output
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            fail "measuring $path failed (exit code [lindex $status 2])"
        }
        fail "measuring $path failed: $message"
    }

    # Relay progress and keep the figures
    set cell ""
    set figures [dict create]
    foreach line [split [string trimright $output] "\n"] {
        if {[regexp {^(lub_violations|metal_space_violations) = (\S+)$} $line -> name value]} {
            if {![string is integer -strict $value] || $value < 0} {
                fail "$path gave $name = $value, not a count"
            }
            if {[dict exists $figures $name]} {
                fail "$path gave $name twice"
            }
            dict set figures $name $value
            continue
        }
        regexp {^rules: .*, top cell (\S+), flattened$} $line -> cell
        puts $line
    }
    foreach name {lub_violations metal_space_violations} {
        if {![dict exists $figures $name]} {
            fail "measuring $path printed no $name"
        }
    }
    if {$cell eq ""} {
        fail "measuring $path named no top cell"
    }
    if {[dict exists $results $cell]} {
        fail "two layouts have the top cell $cell"
    }
    dict set results $cell $figures
}

# Print the figures, by cell and in total when there are several layouts
set totals [dict create lub_violations 0 metal_space_violations 0]
dict for {cell figures} $results {
    dict for {name value} $figures {
        if {[dict size $results] > 1} {
            puts "$cell.$name = $value"
        }
        dict incr totals $name $value
    }
}
dict for {name value} $totals {
    puts "$name = $value"
}

# Fail above the limit, when one is given
if {$limit ne ""} {
    dict for {name value} $totals {
        if {$value > $limit} {
            fail "$name = $value is above the limit of $limit"
        }
    }
}
