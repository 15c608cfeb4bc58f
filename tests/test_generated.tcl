#!/usr/bin/env tclsh
# Generated files against their generators

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc same_text {name fresh committed} {
    if {![file exists $committed]} {
        miss $name "$committed is missing"
        return
    }
    set channel [open $fresh r]
    set new [read $channel]
    close $channel
    set channel [open $committed r]
    set old [read $channel]
    close $channel
    if {$new eq $old} {
        pass $name
    } else {
        miss $name "$committed differs from what its generator writes; run make generated"
    }
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hushbank_generated_[pid]]
file delete -force $scratch
file mkdir $scratch

# Write the array again and compare
lassign [run_script gen_array.tcl [file join $scratch hb_array.spice]] code output
if {$code != 0} {
    miss generated_array "gen_array.tcl exit code $code: [string trim $output]"
} else {
    same_text generated_array [file join $scratch hb_array.spice] [file join $root spice hb_array.spice]
}

# Write the macro benches again and compare
lassign [run_script gen_benches.tcl $scratch] code output
if {$code != 0} {
    miss generated_benches "gen_benches.tcl exit code $code: [string trim $output]"
} else {
    foreach fresh [lsort [glob -directory $scratch *.sp]] {
        set deck [file tail $fresh]
        same_text generated_[file rootname $deck] $fresh [file join $root benches $deck]
    }

    # Check that each post command the generator reports is the one in the configuration
    set channel [open [file join $root signoff hushbank.toml] r]
    set config [read $channel]
    close $channel
    foreach {whole bench post} [regexp -all -inline -line {^gen_benches: post of (\w+): (.*)$} $output] {
        set pattern "name = \"$bench\"\ndeck = \"benches/$bench.sp\"\npost = \"$post\"\n"
        if {[string first $pattern $config] >= 0} {
            pass generated_post_$bench
        } else {
            miss generated_post_$bench "signoff/hushbank.toml does not give $bench the post command that its generator reports"
        }
    }
}

# Write the regulator benches again and compare
set regulator_scratch [file join $scratch regulator]
file mkdir $regulator_scratch
lassign [run_script regulator_benches.tcl $regulator_scratch] code output
if {$code != 0} {
    miss generated_regulator_benches "regulator_benches.tcl exit code $code: [string trim $output]"
} else {
    foreach deck {hold.sp stability.sp startup.sp} {
        same_text generated_[file rootname $deck] [file join $regulator_scratch $deck] [file join $root benches $deck]
    }
}

# Check that a missing output folder is refused
lassign [run_script gen_benches.tcl [file join $scratch no_such_folder]] code output
if {$code == 0} {
    miss generated_bad_folder "gen_benches.tcl accepted a missing folder"
} else {
    pass generated_bad_folder
}

file delete -force $scratch
finish
