#!/usr/bin/env tclsh
# Macro bench writer

set period 20e-9
set edge 100e-12
set retention_time 210e-6
set rows 16
set columns 16

# Sequencer latency in clock edges, counted from the first edge after RET moves
set entry_edges 6
set exit_ready_edge 4

proc fmt {value} {
    return [format %.10g $value]
}

proc rise_time {k} {
    global period
    return [expr {$k * $period + $period / 2.0}]
}

# Checkerboard word of a row, bit c of row r is (r + c) mod 2
proc pattern_word {row inverse} {
    global columns
    set word 0
    for {set c 0} {$c < $columns} {incr c} {
        set bit [expr {($row + $c + $inverse) % 2}]
        set word [expr {$word | ($bit << $c)}]
    }
    return $word
}

# Stimulus state: a list of (time value) changes for each input pin
proc stimulus_reset {} {
    global changes clock_edges
    array unset changes
    set clock_edges {}
    foreach pin {RST_N EN WE RET MODE} {
        set changes($pin) {}
    }
    for {set i 0} {$i < 4} {incr i} { set changes(A$i) {} }
    for {set i 0} {$i < 16} {incr i} { set changes(D$i) {} }
}

proc drive {pin time value} {
    global changes
    lappend changes($pin) [list $time $value]
}

# Set up an access for clock edge k, half a cycle ahead of it
proc access {k write row word} {
    global period columns
    set t [expr {$k * $period}]
    drive EN $t 1
    drive WE $t $write
    for {set i 0} {$i < 4} {incr i} {
        drive A$i $t [expr {($row >> $i) & 1}]
    }
    if {$write} {
        for {set c 0} {$c < $columns} {incr c} {
            drive D$c $t [expr {($word >> $c) & 1}]
        }
    }
}

proc idle {k} {
    global period
    drive EN [expr {$k * $period}] 0
    drive WE [expr {$k * $period}] 0
}

proc run_clock {first last} {
    global clock_edges
    for {set k $first} {$k <= $last} {incr k} {
        lappend clock_edges $k
    }
}

# Piecewise-linear text of a logic pin, levels 0 and vdd
proc pwl_of {pin} {
    global changes edge
    set points [list "0 0"]
    set level 0
    foreach change [lsort -real -index 0 $changes($pin)] {
        lassign $change time value
        if {$value == $level} {
            continue
        }
        # Start a pin that is driven at time 0 at its level
        if {$time <= 0} {
            set points [list "0 [expr {$value ? {{vdd}} : 0}]"]
            set level $value
            continue
        }
        lappend points "[fmt $time] [expr {$level ? {{vdd}} : 0}]"
        lappend points "[fmt [expr {$time + $edge}]] [expr {$value ? {{vdd}} : 0}]"
        set level $value
    }
    return [join $points " "]
}

proc clock_pwl {} {
    global clock_edges edge period
    set points [list "0 0"]
    foreach k $clock_edges {
        set t [rise_time $k]
        set fall [expr {$t + $period / 2.0}]
        lappend points "[fmt $t] 0" "[fmt [expr {$t + $edge}]] {vdd}"
        lappend points "[fmt $fall] {vdd}" "[fmt [expr {$fall + $edge}]] 0"
    }
    return [join $points " "]
}

# Initial state of every cell of an array instance: the checkerboard or its inverse,
# with the high node at the supply and the low node at a given level
proc stored_pattern {file instance inverse low} {
    global rows columns
    for {set row 0} {$row < $rows} {incr row} {
        set word [pattern_word $row $inverse]
        set line ".ic"
        for {set c 0} {$c < $columns} {incr c} {
            set bit [expr {($word >> $c) & 1}]
            append line " v($instance.q_${row}_$c)=[expr {$bit ? "{vdd}" : $low}] v($instance.qb_${row}_$c)=[expr {$bit ? $low : "{vdd}"}]"
        }
        puts $file $line
    }
}

# Always-on reference: two levels behind 50 kohm and a bias current sink
proc reference {file} {
    puts $file "vrefl_src vrefl_src 0 {vref_light}"
    puts $file "rrefl vrefl_src vrefl 50k"
    puts $file "crefl vrefl 0 1p"
    puts $file "vrefd_src vrefd_src 0 {vref_deep}"
    puts $file "rrefd vrefd_src vrefd 50k"
    puts $file "crefd vrefd 0 1p"
    puts $file "iibias ibias 0 1n"
    puts $file "ribias ibias 0 100g"
}

# Common deck body: supplies, references, drivers, the macro and its loads
proc deck_body {file} {
    global changes columns
    puts $file ".include spice/hb_macro.spice"
    puts $file ".param vdd=1.2 vref_light=0.20 vref_deep=0.40"
    puts $file ""
    puts $file "* supplies, each measured on its own"
    puts $file "vvdd vdd 0 {vdd}"
    puts $file "vvddr vddr 0 {vdd}"
    puts $file "vvddd vddd 0 {vdd}"
    puts $file "vbench vbench 0 {vdd}"
    puts $file ""
    puts $file "* always-on reference: two levels behind 50 kohm and a bias current sink"
    reference $file
    puts $file ""
    puts $file "* pins driven through kit buffers"
    puts $file "vclk_src clk_src 0 pwl([clock_pwl])"
    puts $file "xclk_buf clk clk_src vbench 0 sg13g2_buf_2"
    foreach pin [lsort [array names changes]] {
        set node [string tolower $pin]
        puts $file "v${node}_src ${node}_src 0 pwl([pwl_of $pin])"
        puts $file "x${node}_buf $node ${node}_src vbench 0 sg13g2_buf_1"
    }
    puts $file ""
    puts $file "* macro"
    set data {}
    set outputs {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend data d$c
        lappend outputs q$c
    }
    puts $file "xdut clk rst_n en we a0 a1 a2 a3 [join $data " "]"
    puts $file "+ [join $outputs " "]"
    puts $file "+ ret mode ready retained vrefl vrefd ibias vdd vddr vddd 0 hb_macro"
    puts $file ""

    # Start every cell and sense latch in a fixed state, the inverse of the first data written.
    # The simulated devices are matched, so an operating point without it leaves all of them metastable.
    puts $file "* power-up state"
    stored_pattern $file xdut.xarray 1 0
    for {set c 0} {$c < $columns} {incr c} {
        puts $file ".ic v(xdut.xsa$c.latch)=0 v(xdut.xsa$c.latch_b)={vdd}"
    }
    puts $file ""
    puts $file "* next-stage loads"
    foreach output [concat $outputs ready retained] {
        puts $file "x${output}_load ${output}_load $output vbench 0 sg13g2_inv_1"
        puts $file "c${output}_load $output 0 5f"
    }
}

# Bits of the read word that match a word, one volt each
proc match_source {file name word} {
    global columns
    set terms {}
    for {set c 0} {$c < $columns} {incr c} {
        if {($word >> $c) & 1} {
            lappend terms "u(v(q$c)-vdd/2)"
        } else {
            lappend terms "u(vdd/2-v(q$c))"
        }
    }
    puts $file "b$name $name 0 v = [join $terms " + "]"
    puts $file "r$name $name 0 1meg"
}

# Retention bench: write, retain, read back, for the checkerboard and its inverse
proc write_retain {path mode} {
    global period rows retention_time entry_edges exit_ready_edge
    stimulus_reset
    set level [expr {$mode eq "deep" ? "vrefd" : "vrefl"}]
    set title [expr {$mode eq "deep" ? "deep" : "light"}]

    drive RST_N [expr {2 * $period}] 1
    drive MODE 0 [expr {$mode eq "deep"}]
    set k 0
    run_clock 0 1
    set k 2
    set reads {}
    set windows {}
    foreach inverse {0 1} {
        # Write the pattern
        for {set row 0} {$row < $rows} {incr row} {
            access $k 1 $row [pattern_word $row $inverse]
            run_clock $k $k
            incr k
        }
        idle $k
        run_clock $k $k

        # Request retention and stop the clock once RETAINED is up
        set t_ret [expr {$k * $period + 3e-9}]
        drive RET $t_ret 1
        run_clock [expr {$k + 1}] [expr {$k + $entry_edges}]
        set t_exit [expr {$t_ret + $retention_time}]
        drive RET $t_exit 0
        lappend windows [list $t_ret $t_exit [expr {($k + $entry_edges) * $period + $period}]]

        # Restart the clock and read back once READY is up
        set k [expr {int(ceil(($t_exit - $period / 2.0) / $period))}]
        if {[rise_time $k] <= $t_exit} {
            incr k
        }
        set first_read [expr {$k + $exit_ready_edge + 1}]
        run_clock $k [expr {$first_read - 1}]
        set k $first_read
        for {set row 0} {$row < $rows} {incr row} {
            access $k 0 $row 0
            run_clock $k $k
            lappend reads [list $k $row $inverse]
            incr k
        }
        idle $k
        run_clock $k $k
        incr k
    }
    set t_stop [expr {$k * $period + $period}]

    set file [open $path w]
    puts $file "* Hushbank $title retention, checkerboard and inverse"
    puts $file "* Generated by scripts/gen_benches.tcl; edit that script, not this file."
    deck_body $file
    puts $file ""
    puts $file "* read-back comparison"
    match_source $file match_even [pattern_word 0 0]
    puts $file ""
    puts $file "* keep only what the figures read"
    puts $file ".save v(match_even) v(ready) v(retained) v(xdut.vvss) v($level) v(vdd)"
    puts $file ""
    # Measure in the control section: a .meas line would make batch mode run the whole transient twice
    puts $file ".tran 1n [fmt $t_stop] 0 1u"
    puts $file ".control"
    puts $file "run"
    puts $file "let vhalf = v(vdd)\[0\]/2"
    set terms {}
    set index 0
    foreach read $reads {
        lassign $read edge_k row inverse
        set t [expr {[rise_time $edge_k] + 14e-9}]
        puts $file "meas tran m$index find v(match_even) at=[fmt $t]"
        # An even row of the checkerboard reads the even word, so its errors are 16 less the matches
        if {($row + $inverse) % 2 == 0} {
            lappend terms "(16-m$index)"
        } else {
            lappend terms "m$index"
        }
        incr index
    }
    set ready_terms {}
    foreach window $windows {
        lassign $window t_ret t_exit
        set first [lindex $reads [expr {[llength $ready_terms] * $rows}] 0]
        set name ready[llength $ready_terms]
        puts $file "meas tran $name find v(ready) at=[fmt [rise_time $first]]"
        lappend ready_terms "16*($name lt vhalf)"
    }
    puts $file "let errors = [join [concat $terms $ready_terms] " + "]"
    puts $file "print errors"
    set index 0
    foreach window $windows {
        lassign $window t_ret t_exit t_clock_stop
        puts $file "meas tran retained_at_stop$index find v(retained) at=[fmt $t_clock_stop]"
        puts $file "meas tran vvss_peak$index max v(xdut.vvss) from=[fmt $t_ret] to=[fmt $t_exit]"
        incr index
    }
    puts $file "let vvss_peak_mv = 500*(vvss_peak0 + vvss_peak1 + abs(vvss_peak0 - vvss_peak1))"
    puts $file "print vvss_peak_mv"
    set index 0
    foreach window $windows {
        lassign $window t_ret t_exit
        puts $file "let vvss_window = v(xdut.vvss)*(time lt [fmt $t_exit]) + v($level)*(time ge [fmt $t_exit])"
        puts $file "wrdata settle$index.txt vvss_window v($level)"
        incr index
    }
    puts $file ".endc"
    puts $file ".end"
    close $file
    puts "gen_benches: wrote $path"

    set settle {}
    set index 0
    foreach window $windows {
        lassign $window t_ret
        lappend settle "tclsh scripts/settle.tcl settle_us \$SIGNOFF_DIR/settle$index.txt [fmt $t_ret]"
        incr index
    }
    return [join $settle " && "]
}

# Deck head and tail shared by the single-purpose benches
proc open_deck {path title} {
    set file [open $path w]
    puts $file "* $title"
    puts $file "* Generated by scripts/gen_benches.tcl; edit that script, not this file."
    deck_body $file
    puts $file ""
    return $file
}

proc close_deck {file path t_stop saved} {
    puts $file ""
    puts $file "* keep only what the figures read"
    puts $file ".save [join $saved " "]"
    puts $file ".tran 1n [fmt $t_stop] 0 1u"
    puts $file ".end"
    close $file
    puts "gen_benches: wrote $path"
}

# Standby current bench: unassisted, then deep and light retention
proc write_leakage {path} {
    global period rows entry_edges exit_ready_edge
    stimulus_reset
    drive RST_N [expr {2 * $period}] 1
    run_clock 0 1
    set k 2
    for {set row 0} {$row < $rows} {incr row} {
        access $k 1 $row [pattern_word $row 0]
        run_clock $k $k
        incr k
    }
    idle $k
    run_clock $k $k
    set windows [list unassisted 20e-6 30e-6]

    # Average each retention mode once VVSS and the floating bitlines have settled
    set t_ret 32e-6
    foreach {mode} {deep light} {
        drive MODE [expr {$t_ret - $period}] [expr {$mode eq "deep"}]
        drive RET $t_ret 1
        set k [expr {int(ceil(($t_ret - $period / 2.0) / $period))}]
        run_clock $k [expr {$k + $entry_edges}]
        lappend windows $mode [expr {$t_ret + 150e-6}] [expr {$t_ret + 160e-6}]
        set t_exit [expr {$t_ret + 162e-6}]
        drive RET $t_exit 0
        set k [expr {int(ceil(($t_exit - $period / 2.0) / $period))}]
        run_clock $k [expr {$k + $exit_ready_edge + 2}]
        set t_ret [expr {($k + $exit_ready_edge + 4) * $period + 3e-9}]
    }

    set file [open_deck $path "Hushbank standby current, unassisted, deep and light"]
    foreach {name from to} $windows {
        set from [fmt $from]
        set to [fmt $to]
        puts $file ".meas tran vdd_$name avg i(vvdd) from=$from to=$to"
        puts $file ".meas tran vddr_$name avg i(vvddr) from=$from to=$to"
        puts $file ".meas tran vddd_$name avg i(vvddd) from=$from to=$to"
        puts $file ".meas tran i_vdd_${name}_na param='-1e9*vdd_$name'"
        puts $file ".meas tran i_vddr_${name}_na param='-1e9*vddr_$name'"
        puts $file ".meas tran i_vddd_${name}_na param='-1e9*vddd_$name'"
        if {$name ne "unassisted"} {
            puts $file ".meas tran vvss_${name}_mv avg par('1000*v(xdut.vvss)') from=$from to=$to"
            puts $file ".meas tran bl_start_$name find v(xdut.bl0) at=$from"
            puts $file ".meas tran bl_end_$name find v(xdut.bl0) at=$to"
            puts $file ".meas tran bl_drift_${name}_mv param='1000*abs(bl_end_$name-bl_start_$name)'"
        }
    }
    puts $file ".meas tran deep_pct param='100*vdd_deep/vdd_unassisted'"
    puts $file ".meas tran light_pct param='100*vdd_light/vdd_unassisted'"
    puts $file ".meas tran deep_total_pct param='100*(vdd_deep+vddr_deep)/vdd_unassisted'"
    puts $file ".meas tran bias_na param='-1e9*vddr_deep'"
    close_deck $file $path [expr {$t_ret + 1e-6}] {i(vvdd) i(vvddr) i(vvddd) v(xdut.vvss) v(xdut.bl0)}
}

# Read access bench: the far cell after writing its opposite, both data edges
proc write_access {path} {
    global period
    stimulus_reset
    drive RST_N [expr {2 * $period}] 1
    run_clock 0 7
    access 2 1 15 0xFFFF
    access 3 1 0 0x0000
    access 4 0 0 0
    access 5 0 15 0
    access 6 0 0 0
    idle 7

    set file [open_deck $path "Hushbank read access, far cell, through the footer"]
    set rise_at [fmt [expr {[rise_time 5] - 1e-9}]]
    set fall_at [fmt [expr {[rise_time 6] - 1e-9}]]
    puts $file ".meas tran access_rise trig v(clk) val='vdd/2' td=$rise_at rise=1 targ v(q15) val='vdd/2' td=$rise_at rise=1"
    puts $file ".meas tran access_fall trig v(clk) val='vdd/2' td=$fall_at rise=1 targ v(q15) val='vdd/2' td=$fall_at fall=1"
    puts $file ".meas tran access_ns param='1e9*max(access_rise, access_fall)'"
    puts $file ".meas tran bl_split_mv find par('1000*abs(v(xdut.bl15)-v(xdut.blb15))') when v(xdut.sae)='vdd/2' td=$rise_at rise=1"
    puts $file ".meas tran vvss_bounce_mv max par('1000*v(xdut.vvss)') from=$rise_at to=[fmt [rise_time 7]]"
    close_deck $file $path [rise_time 8] {v(clk) v(q15) v(xdut.bl15) v(xdut.blb15) v(xdut.sae) v(xdut.vvss)}
}

# Wake bench: deep retention with the clock stopped, then the first read after READY
proc write_wake {path} {
    global period retention_time entry_edges exit_ready_edge
    stimulus_reset
    drive RST_N [expr {2 * $period}] 1
    drive MODE 0 1
    run_clock 0 5
    access 2 1 3 0xAAAA
    access 3 1 5 0x5555
    access 4 0 5 0
    idle 5
    set t_ret [expr {5 * $period + 3e-9}]
    drive RET $t_ret 1
    run_clock 6 [expr {5 + $entry_edges}]
    set t_exit [expr {$t_ret + $retention_time}]
    drive RET $t_exit 0
    set k [expr {int(ceil(($t_exit - $period / 2.0) / $period))}]
    if {[rise_time $k] <= $t_exit} {
        incr k
    }
    set read_edge [expr {$k + $exit_ready_edge + 1}]
    run_clock $k [expr {$read_edge + 1}]
    access $read_edge 0 3 0
    idle [expr {$read_edge + 1}]

    set file [open_deck $path "Hushbank wake from deep retention to the first read"]
    set after [fmt [expr {$t_exit - 1e-9}]]
    puts $file ".meas tran ready_at_read find v(ready) at=[fmt [rise_time $read_edge]]"
    puts $file ".meas tran q0_valid when v(q0)='vdd/2' td=$after fall=1"
    puts $file ".meas tran q1_valid when v(q1)='vdd/2' td=$after rise=1"
    puts $file ".meas tran wake_ns param='1e9*(max(q0_valid, q1_valid)-[fmt $t_exit])'"
    close_deck $file $path [rise_time [expr {$read_edge + 2}]] {v(ready) v(q0) v(q1)}
}

if {[llength $argv] != 1} {
    puts stderr "usage: gen_benches.tcl BENCH_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
set post(retain_deep) [write_retain $folder/retain_deep.sp deep]
set post(retain_light) [write_retain $folder/retain_light.sp light]
write_leakage $folder/leakage.sp
write_access $folder/access.sp
write_wake $folder/wake.sp
foreach name [lsort [array names post]] {
    puts "gen_benches: post of $name: $post($name)"
}
