#!/usr/bin/env tclsh
# Input hold measures of the access bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hushbank_access_hold_[pid]]
file delete -force $scratch
file mkdir $scratch

# Read the hold case's measure lines from the committed deck
set measures {}
set deck [file join $root benches access.sp]
if {[file exists $deck]} {
    set lines [split [read_text $deck] "\n"]
    set start [lsearch -exact $lines "* input hold case: the latest input change after each edge, and the words read back"]
    set stop [lsearch -glob $lines ".meas tran hold_errors *"]
    if {$start >= 0 && $stop > $start} {
        set measures [lrange $lines $start+1 $stop]
    }
}

# Rising edges of CLK that the measures trigger on, and the read-back sample times
set edges {130e-9 150e-9 170e-9 190e-9}
set samples {184e-9 224e-9}

proc ns {value} {
    return [format %.6gn [expr {$value * 1e9}]]
}

# Piecewise-linear source that crosses vdd/2 at each time, alternating from low to high
proc crossing_source {name node times} {
    set points [list "0 0"]
    set level 0
    foreach t [lsort -real $times] {
        set from [expr {$level ? 1.2 : 0}]
        set level [expr {!$level}]
        set to [expr {$level ? 1.2 : 0}]
        lappend points "[ns [expr {$t - 10e-12}]] $from" "[ns [expr {$t + 10e-12}]] $to"
    }
    return [list "v$name $node 0 pwl([join $points " "])" "r$name $node 0 1meg"]
}

# Write and run a case: pin changes in ps after each edge, and the Q bits read low at each sample
proc hold_case {name changes low_bits {dropped ""}} {
    global measures edges samples
    set lines [list "* input hold case $name" ".param vdd=1.2"]
    lappend lines {*}[crossing_source clk clk [concat $edges [lmap t $edges {expr {$t + 10e-9}}]]]
    foreach pin {a0 d0 we en} {
        if {$pin eq $dropped} {
            continue
        }
        set times {}
        foreach {k delay} [dict get $changes $pin] {
            lappend times [expr {[lindex $edges [expr {$k - 6}]] + $delay * 1e-12}]
        }
        lappend lines {*}[crossing_source $pin $pin $times]
    }
    for {set c 0} {$c < 16} {incr c} {
        set points [list "0 1.2"]
        foreach t $samples bits $low_bits {
            set level [expr {$c in $bits ? 0 : 1.2}]
            lappend points "[ns [expr {$t - 2e-9}]] $level" "[ns [expr {$t + 2e-9}]] $level"
        }
        lappend lines "vq$c q$c 0 pwl([join $points " "])" "rq$c q$c 0 1meg"
    }
    lappend lines {*}$measures ".tran 10p 230n 0 10p" ".end"
    return [run_deck $name $lines]
}

proc measured {output name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# Check the latest change and the error count against known answers
proc expect_hold {name result hold_ps errors} {
    lassign $result code output
    set hold [measured $output input_hold_ps]
    set count [measured $output hold_errors]
    if {$code != 0} {
        miss $name "ngspice exit code $code: [string trim $output]"
    } elseif {$hold eq "" || $count eq ""} {
        miss $name "input_hold_ps or hold_errors not measured: [string trim $output]"
    } elseif {abs($hold - $hold_ps) > 2} {
        miss $name "input_hold_ps = $hold, expected $hold_ps"
    } elseif {$count != $errors} {
        miss $name "hold_errors = $count, expected $errors"
    } else {
        pass $name
    }
}

if {[llength $measures] < 40} {
    miss hold_measures "benches/access.sp has no input hold measures ending in hold_errors"
    finish
}
pass hold_measures

# Row 5 must read all ones and row 10 all zeros; the cases set some bits the other way
set all {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set latest_last [dict create a0 {6 200 7 210 8 220} d0 {6 205 7 215} we {7 230 8 240 9 250} en {8 260 9 280}]
set latest_first [dict create a0 {6 290 7 210 8 220} d0 {6 205 7 215} we {7 230 8 240 9 250} en {8 260 9 180}]
expect_hold hold_latest_last [hold_case hold_latest_last $latest_last [list {} $all]] 280 0
expect_hold hold_latest_first [hold_case hold_latest_first $latest_first [list {} $all]] 290 0

# Ones read as zeros in row 5 and zeros read as ones in row 10 count, in either row alone
expect_hold hold_errors_both [hold_case hold_errors_both $latest_last {{3 7} {0 3 4 5 6 7 8 9 10 11 12 13 14}}] 280 5
expect_hold hold_errors_row5 [hold_case hold_errors_row5 $latest_last [list {0 15} $all]] 280 2

# Check that a missing pin and a pin that stops changing fail their measures, which voids a run
set stuck [dict replace $latest_last we {7 230 8 240}]
foreach {name changes dropped failed} [list hold_missing_pin $latest_last en skew_en_8 hold_stuck_pin $stuck "" skew_we_9] {
    lassign [hold_case $name $changes [list {} $all] $dropped] code output
    if {[regexp "Error: measure\\s+$failed\\s" $output]} {
        pass $name
    } else {
        miss $name "$failed did not fail: [string trim $output]"
    }
}

file delete -force $scratch
finish
