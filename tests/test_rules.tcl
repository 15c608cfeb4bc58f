#!/usr/bin/env tclsh
# Layout rule tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $root build rules_tests]
file mkdir $work

# Convert one typed layout into GDS, returning the exit code and output
proc convert {name} {
    global cases work env
    if {![info exists env(PYTHON_EXE)]} {
        return [list 1 "PYTHON_EXE is not set"]
    }
    set gds [file join $work $name.gds]
    file delete $gds
    set command [list $env(PYTHON_EXE) [file join $cases rules_to_gds.py] [file join $cases $name.txt] $gds 2>@1]
    set channel [open |$command r]
    set output [read $channel]
    if {[catch {close $channel} message]} {
        return [list 1 "$output$message"]
    }
    return [list 0 $output]
}

# Measure typed layouts
proc rules {args} {
    global work
    set paths {}
    foreach name $args {
        lassign [convert $name] code output
        if {$code != 0} {
            return [list $code "conversion of $name failed: $output"]
        }
        lappend paths [file join $work $name.gds]
    }
    return [run_script rules.tcl {*}$paths]
}

# Check both figures of one layout
proc expect_counts {name lub metal_space} {
    set result [rules $name]
    expect_value $name.lub $result lub_violations $lub 0
    expect_value $name.metal_space $result metal_space_violations $metal_space 0
}

# Check a legal layout touching both rules
expect_counts rules_clean 0 0

# Check LU.b around 20 um
expect_counts rules_lub_far 1 0
expect_counts rules_lub_near 0 0
expect_counts rules_lub_part 2 0
expect_counts rules_lub_ties 1 0

# Check each spacing rule just under and at its value
expect_counts rules_m1_e 0 1
expect_counts rules_m1_e_legal 0 0
expect_counts rules_m1_e_exempt 0 0
expect_counts rules_m2_e 0 1
expect_counts rules_m2_e_legal 0 0
expect_counts rules_m3_f 0 1
expect_counts rules_m3_f_legal 0 0
expect_counts rules_tm2 0 1
expect_counts rules_tm2_legal 0 0
expect_counts rules_m1_f_pair 0 1
expect_counts rules_metal_all 0 4

# Check that absent upper metals are named
lassign [rules rules_lub_far] code output
if {$code != 0 || ![string match "*absent Metal2 Metal3 Metal4 Metal5 TopMetal2*" $output]} {
    miss rules_absent "expected the absent metals in the progress line: [string trim $output]"
} else {
    pass rules_absent
}

# Check several layouts at once
set result [rules rules_lub_far rules_m1_e rules_metal_all]
expect_value rules_several.far $result rules_lub_far.lub_violations 1 0
expect_value rules_several.m1_e $result rules_m1_e.metal_space_violations 1 0
expect_value rules_several.lub_total $result lub_violations 1 0
expect_value rules_several.metal_total $result metal_space_violations 5 0

# Check that bad input fails
expect_failure rules_garbled_case [convert rules_garbled] "expected LAYER"
expect_failure rules_not_gds [run_script rules.tcl [file join $cases rules_clean.txt]] "not a GDS file"
lassign [convert rules_clean] code output
set truncated [file join $work rules_truncated.gds]
set channel [open [file join $work rules_clean.gds] rb]
set bytes [read $channel]
close $channel
set channel [open $truncated wb]
puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $channel
expect_failure rules_truncated [run_script rules.tcl $truncated] "cannot read"
expect_failure rules_missing [run_script rules.tcl [file join $work no_such_layout.gds]] "no such file"
expect_failure rules_no_top_cell [rules rules_empty] "no top cell"
expect_failure rules_no_activ [rules rules_no_activ] "no Activ"
expect_failure rules_no_metal1 [rules rules_no_metal1] "no Metal1"
expect_failure rules_usage [run_script rules.tcl] "usage"

# Check the limit on the counts
expect_value rules_limit_clean [run_script rules.tcl --limit 0 [file join $work rules_clean.gds]] lub_violations 0 0
expect_failure rules_limit_lub [run_script rules.tcl --limit 0 [file join $work rules_lub_far.gds]] "lub_violations = 1 is above the limit of 0"
expect_failure rules_limit_metal [run_script rules.tcl --limit 3 [file join $work rules_metal_all.gds]] "metal_space_violations = 4 is above the limit of 3"
expect_value rules_limit_equal [run_script rules.tcl --limit 4 [file join $work rules_metal_all.gds]] metal_space_violations 4 0
expect_failure rules_limit_garbled [run_script rules.tcl --limit two [file join $work rules_clean.gds]] "usage"

# Check that a wrong kit fails
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set env(PDK_ROOT) [file join $work nokit]
expect_failure rules_no_kit [run_script rules.tcl [file join $work rules_clean.gds]] "sg13g2.lyp"
set env(PDK_ROOT) $kit

finish
