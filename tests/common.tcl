# Shared test helpers

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set failures 0

# Run a command, returning its exit code and merged output
proc run_command {args} {
    if {[catch {open |[list {*}$args 2>@1] r} channel]} {
        return [list -1 $channel]
    }
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code -1
            append output $message
        }
    }
    return [list $code $output]
}

# Run a project script
proc run_script {script args} {
    global root
    return [run_command [info nameofexecutable] [file join $root scripts $script] {*}$args]
}

# Pull the value printed under a figure name
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

# Read a whole file
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a case deck into the scratch folder and run it in ngspice
proc run_deck {name lines} {
    global scratch
    set path [file join $scratch $name.sp]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return [run_command ngspice -b $path]
}

proc pass {name} {
    puts "ok $name"
}

proc miss {name reason} {
    global failures
    incr failures
    puts "FAIL $name: $reason"
}

# Check a figure against a known answer
proc expect_value {name result figure_name expected tolerance} {
    lassign $result code output
    set value [figure $output $figure_name]
    if {$code != 0} {
        miss $name "exit code $code: [string trim $output]"
    } elseif {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        miss $name "no number printed as $figure_name: [string trim $output]"
    } elseif {abs($value - $expected) > $tolerance} {
        miss $name "$figure_name = $value, expected $expected +- $tolerance"
    } else {
        pass $name
    }
}

# Check that a script refused its input
proc expect_failure {name result pattern} {
    lassign $result code output
    if {$code == 0} {
        miss $name "exit code 0 on bad input: [string trim $output]"
    } elseif {![regexp -nocase $pattern $output]} {
        miss $name "message does not match '$pattern': [string trim $output]"
    } else {
        pass $name
    }
}

proc finish {} {
    global failures
    exit [expr {$failures > 0}]
}
