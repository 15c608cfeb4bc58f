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
    foreach deck {hold.sp stability.sp startup.sp stability_banks.sp startup_banks.sp} {
        same_text generated_[file rootname $deck] [file join $regulator_scratch $deck] [file join $root benches $deck]
    }
}

# Check that every full bank has its own instances and bitlines, and that no instance of a
# project subcircuit carries m=
proc bank_layout {name path arrays} {
    if {![file exists $path]} {
        miss $name "$path is missing"
        return
    }
    set instances {}
    set owners {}
    set problems {}
    foreach line [split [read_text $path] "\n"] {
        if {![regexp {^(x\S+)\s} $line -> instance]} {
            continue
        }
        if {[regexp {\sm\s*=} $line] && ![regexp {\ssg13_(lv|hv)_(nmos|pmos)\s} $line]} {
            lappend problems "$instance carries m="
        }
        if {[dict exists $instances $instance]} {
            lappend problems "$instance appears twice"
        }
        dict set instances $instance 1
        if {[regexp {^xcol\d+\S*\s+(\S+)\s+(\S+)\s} $line -> bitline complement]} {
            foreach net [list $bitline $complement] {
                if {[dict exists $owners $net]} {
                    lappend problems "$net is shared by [dict get $owners $net] and $instance"
                }
                dict set owners $net $instance
            }
        }
    }
    set found [llength [lsearch -all -regexp [dict keys $instances] {^xarray}]]
    if {$found != $arrays} {
        lappend problems "$found arrays, expected $arrays"
    }
    if {[dict size $owners] != 32 * $arrays} {
        lappend problems "[dict size $owners] bitlines, expected [expr {32 * $arrays}]"
    }
    if {[llength $problems] > 0} {
        miss $name [join $problems "; "]
    } else {
        pass $name
    }
}

bank_layout banks_stability [file join $root benches stability_banks.sp] 1
bank_layout banks_startup [file join $root benches startup_banks.sp] 2
bank_layout banks_single [file join $root benches stability.sp] 1

# Check the lumped banks of one copy against three banks of 16 x 16: copies of each device,
# the devices of a cell per stored state and of one column, and the wire capacitance
proc lumped_layout {name path suffix} {
    if {![file exists $path]} {
        miss $name "$path is missing"
        return
    }
    set devices {}
    set capacitors {}
    foreach line [split [read_text $path] "\n"] {
        if {[regexp "^x(lumped_\\w+)$suffix\\s.*\\sm=(\\d+)\\s" $line -> device copies]} {
            dict set devices $device $copies
        } elseif {[regexp "^(c\\w+_lumped)$suffix\\s\\S+\\s0\\s(\\S+)f$" $line -> capacitor value]} {
            dict set capacitors $capacitor $value
        }
    }
    set expected [dict create]
    foreach bit {0 1} {
        foreach device {mpu1 mpu2 mpd1 mpd2 mpg1 mpg2} {
            dict set expected lumped_cell${bit}_$device 384
        }
    }
    foreach device {mpre1 mpre2 meq mwd1 mwd2 mwd3 mwd4} {
        dict set expected lumped_column_$device 48
    }
    set problems {}
    if {[lsort -stride 2 $devices] ne [lsort -stride 2 $expected]} {
        lappend problems "lumped devices [lsort -stride 2 $devices], expected [lsort -stride 2 $expected]"
    }
    foreach {capacitor value} {cbl_lumped 245.76 cblb_lumped 245.76 cvvss_lumped 397.92} {
        if {![dict exists $capacitors $capacitor]} {
            lappend problems "no $capacitor"
        } elseif {abs([dict get $capacitors $capacitor] - $value) > 0.01} {
            lappend problems "$capacitor [dict get $capacitors $capacitor] fF, expected $value fF"
        }
    }
    if {[llength $problems] > 0} {
        miss $name [join $problems "; "]
    } else {
        pass $name
    }
}

lumped_layout lumped_stability [file join $root benches stability_banks.sp] ""
lumped_layout lumped_startup_a [file join $root benches startup_banks.sp] _a
lumped_layout lumped_startup_b [file join $root benches startup_banks.sp] _b

# Read the high and low nodes that a cell check's compose lines name, in order
proc check_nodes {check} {
    set nodes [dict create high {} low {}]
    set side ""
    foreach line $check {
        regexp {^compose (high|low)_} $line -> side
        if {[regexp {^(compose|\+) } $line]} {
            foreach {whole node} [regexp -all -inline {v\(([^)]+)\)} $line] {
                dict lappend nodes $side $node
            }
        }
    }
    return [list [dict get $nodes high] [dict get $nodes low]]
}

# Read the deep-mode cell check of the four-bank loop-gain deck and the nodes that it reads
set check {}
set highs {}
set lows {}
set deck [file join $root benches stability_banks.sp]
if {[file exists $deck]} {
    set lines [split [read_text $deck] "\n"]
    set start -1
    foreach index [lsearch -all -exact $lines "* judge every cell against its stored data"] {
        if {[string match "compose high_deep_*" [lindex $lines $index+1]]} {
            set start $index
        }
    }
    if {$start >= 0} {
        set check [lrange $lines $start [lsearch -exact -start $start $lines "end"]]
    }
    lassign [check_nodes $check] highs lows
}

# Run the cell check on nodes held by sources, high nodes at VDD and low nodes at VVSS
# unless a case moves them, and return ngspice's exit code and output
proc cell_check {name moved {dropped ""}} {
    global check highs lows
    set lines [list "* cell check case $name" "vsupply vdd 0 1.2" "vground vvss 0 0.4"]
    set index 0
    foreach node [concat $highs $lows] level [concat [lrepeat [llength $highs] 1.2] [lrepeat [llength $lows] 0.4]] {
        if {[dict exists $moved $node]} {
            set level [dict get $moved $node]
        }
        if {$node ne $dropped} {
            lappend lines "vcell[incr index] $node 0 $level"
        }
    }
    lappend lines ".control" "op" {*}$check ".endc" ".end"
    return [run_deck $name $lines]
}

# Check a cell check's printed least split and its verdict against a known answer
proc expect_verdict {name result figure_name refusal expected refused} {
    lassign $result code output
    set value [figure $output $figure_name]
    set error [regexp $refusal $output]
    if {$code != 0} {
        miss $name "ngspice exit code $code: [string trim $output]"
    } elseif {![string is double -strict $value]} {
        miss $name "no $figure_name printed: [string trim $output]"
    } elseif {abs($value - $expected) > 0.5} {
        miss $name "$figure_name = $value, expected $expected"
    } elseif {$error != $refused} {
        miss $name [expr {$refused ? "the cell was not refused" : "a cell at its data was refused"}]
    } else {
        pass $name
    }
}

# Check the least split and the verdict at the operating point
proc expect_split {name moved expected refused} {
    expect_verdict $name [cell_check $name $moved] least_split_deep_mv \
        {Error: a cell is off its stored data} $expected $refused
}

if {[llength $highs] != 258 || [llength $lows] != 258} {
    miss cell_check_nodes "the four-bank check reads [llength $highs] high and [llength $lows] low nodes, expected 258 each"
} else {
    pass cell_check_nodes
    set first_high [lindex $highs 0]
    set first_low [lindex $lows 0]
    set last_high [lindex $highs end]
    set last_low [lindex $lows end]

    # Check cells at their data, and a low node lifted inside and outside the allowed share
    expect_split cell_check_held {} 800 0
    expect_split cell_check_low_near [dict create $last_low 0.45] 750 0
    expect_split cell_check_low_far [dict create $last_low 0.5] 700 1

    # Check a flipped cell in the first bank, a flipped lumped cell storing 1 and a metastable
    # lumped cell storing 0
    expect_split cell_check_flipped_first [dict create $first_high 0.4 $first_low 1.2] -800 1
    expect_split cell_check_flipped_lumped [dict create [lindex $highs 256] 0.4 [lindex $lows 256] 1.2] -800 1
    expect_split cell_check_metastable_last [dict create $last_high 0.8 $last_low 0.8] 0 1

    # Check that the least of two weak cells is taken in either order
    expect_split cell_check_weak_first [dict create $first_low 0.9 $last_low 0.7] 300 1
    expect_split cell_check_weak_last [dict create $first_low 0.7 $last_low 0.9] 300 1

    # Check that a cell node that cannot be read voids the check
    lassign [cell_check cell_check_missing {} $last_high] code output
    if {[figure $output least_split_deep_mv] eq "" && [regexp {Error} $output]} {
        pass cell_check_missing
    } else {
        miss cell_check_missing "a missing cell node was not refused: [string trim $output]"
    }
}

# Read the check of copy a at the end of the deep-mode start-up of four banks
set final_check {}
set final_highs {}
set final_lows {}
set deck [file join $root benches startup_banks.sp]
if {[file exists $deck]} {
    set lines [split [read_text $deck] "\n"]
    set start [lsearch -exact $lines "let last = length(time) - 1"]
    if {$start >= 0} {
        set final_check [lrange $lines $start [lsearch -exact -start $start $lines "end"]]
    }
    lassign [check_nodes $final_check] final_highs final_lows
}

# Run the start-up check on nodes driven by ramps: high nodes rise from 0 V to VDD and low
# nodes to VVSS by 1 us, unless a case gives a node its own pwl, and return ngspice's result
proc final_check {name moved} {
    global final_check final_highs final_lows
    set lines [list "* start-up cell check case $name" "vsupply vdd_a 0 1.2" "vground vvss_a 0 0.4"]
    set index 0
    foreach node [concat $final_highs $final_lows] level [concat [lrepeat [llength $final_highs] 1.2] [lrepeat [llength $final_lows] 0.4]] {
        set value "pwl(0 0 1u $level 2u $level)"
        if {[dict exists $moved $node]} {
            set value "pwl([dict get $moved $node])"
        }
        lappend lines "vcell[incr index] $node 0 $value"
    }
    lappend lines ".control" "tran 0.1u 2u" {*}$final_check ".endc" ".end"
    return [run_deck $name $lines]
}

# Check the least split at the last point and the verdict against a known answer
proc expect_final {name moved expected refused} {
    expect_verdict $name [final_check $name $moved] least_split_deep_a_mv \
        {Error: a cell is off its stored data in copy a} $expected $refused
}

if {[llength $final_highs] != 258 || [llength $final_lows] != 258} {
    miss final_check_nodes "the start-up check of copy a reads [llength $final_highs] high and [llength $final_lows] low nodes, expected 258 each"
} else {
    pass final_check_nodes

    # Check cells that ramp to their data, so that the split early in the run is not judged
    expect_final final_check_held {} 800 0

    # Check a cell of the first bank that flips only after the ramp, and a lumped cell that
    # is metastable at 1 us and resolves by the end
    set first [dict create [lindex $final_highs 0] "0 0 1u 1.2 1.5u 1.2 2u 0.4" \
        [lindex $final_lows 0] "0 0 1u 0.4 1.5u 0.4 2u 1.2"]
    expect_final final_check_flipped_late $first -800 1
    set lumped [dict create [lindex $final_highs end] "0 0 1u 0.8 2u 1.2" [lindex $final_lows end] "0 0 1u 0.8 2u 0.4"]
    expect_final final_check_resolved_late $lumped 800 0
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
