#!/usr/bin/env tclsh
# Sign-off of every configuration

set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} {
    puts stderr "signoff_all: no configuration under signoff/"
    exit 1
}

# Split the configurations into lanes of {config cores} that run side by side
# The macro's configuration has the longest runs and takes every core. The others run one
# after another on a quarter of the cores beside it, so that the tail of one configuration
# does not leave the cores idle. A machine of fewer than 8 cores runs them in one lane.
set cores [exec nproc]
set main signoff/hushbank.toml
set others [lsearch -all -inline -not -exact $configs $main]
if {$cores >= 8 && [llength $others] < [llength $configs]} {
    set side [expr {$cores / 4}]
    set lanes [list [list [list $main $cores]] [lmap config $others {list $config $side}]]
} else {
    set lanes [list [lmap config $configs {list $config $cores}]]
}

# Start one lane in the background, each line of its output prefixed with the configuration
proc start_lane {number lane} {
    global running
    set script ""
    foreach entry $lane {
        lassign $entry config count
        set name [file rootname [file tail $config]]
        puts "signoff_all: signoff run $config -j $count"
        append script "signoff run [list $config] -j $count 2>&1 | sed -u 's/^/$name: /'\n"
        append script "echo \"signoff_all: $config exit \${PIPESTATUS\[0\]}\"\n"
    }
    set channel [open |[list bash -c $script] r]
    fconfigure $channel -buffering line
    fileevent $channel readable [list lane_line $number $channel]
    incr running
}

# Pass a lane's lines on and note each configuration's exit status
proc lane_line {number channel} {
    global running status
    if {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^signoff_all: (\S+) exit (\d+)$} $line -> config code]} {
            set status($config) $code
        }
        return
    }
    if {[eof $channel]} {
        fileevent $channel readable {}
        if {[catch {close $channel} message]} {
            puts stderr "signoff_all: lane $number: $message"
        }
        incr running -1
    }
}

set running 0
set number 0
foreach lane $lanes {
    start_lane [incr number] $lane
}
while {$running > 0} {
    vwait running
}

# Fail on any configuration that failed or never reported
set failed {}
foreach config $configs {
    if {![info exists status($config)] || $status($config) != 0} {
        lappend failed $config
    }
}
if {[llength $failed]} {
    puts stderr "signoff_all: failed: [join $failed {, }]"
    exit 1
}
puts "signoff_all: every configuration passed"
