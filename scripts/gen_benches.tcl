#!/usr/bin/env tclsh
# Macro bench writer

set period 20e-9
set edge 100e-12
set retention_time 210e-6
set rows 16
set columns 16
set full_word 0xFFFF

# Time after a read edge at which the benches sample Q
set read_sample 14e-9

# Input change after each edge of the access bench's hold case, at the sources. The kit
# buffers shift it at the pins, where input_hold_ps must stay within the stated hold time
# at every corner that the hold rows run at.
set hold_change 310e-12

# Sequencer latency in clock edges, counted from the first edge after RET moves
set entry_edges 5
set exit_ready_edge 5

proc fmt {value} {
    return [format %.10g $value]
}

# Time in nanoseconds for source lines, ten digits so that edges stay distinct past 100 us
proc ns {value} {
    return "[format %.10g [expr {$value * 1e9}]]n"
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

proc complement {word} {
    global full_word
    return [expr {~$word & $full_word}]
}

proc fail {message} {
    puts stderr "gen_benches: $message"
    exit 1
}

# Stimulus state: timed changes per input pin, clocked edges, and the accesses
proc stimulus_reset {} {
    global changes clock_edges accesses phase
    array unset changes
    set clock_edges {}
    set accesses {}
    set phase start
    foreach pin {RST_N EN WE RET MODE} {
        set changes($pin) {}
    }
    for {set i 0} {$i < 4} {incr i} { set changes(A$i) {} }
    for {set i 0} {$i < 16} {incr i} { set changes(D$i) {} }
}

# Name the phase that the following changes belong to; each phase gets its own source lines
proc phase {name} {
    global phase
    set phase $name
}

proc drive {pin time value} {
    global changes phase
    lappend changes($pin) [list $time $value $phase]
}

# Set up an access for clock edge k, half a cycle ahead of it unless a time is given
proc access {k write row word {t ""}} {
    global period columns accesses
    if {$t eq ""} {
        set t [expr {$k * $period}]
    }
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
    lappend accesses [list $k $write $row $word]
}

proc idle {k {t ""}} {
    global period
    if {$t eq ""} {
        set t [expr {$k * $period}]
    }
    drive EN $t 0
    drive WE $t 0
}

proc run_clock {first last} {
    global clock_edges
    for {set k $first} {$k <= $last} {incr k} {
        lappend clock_edges $k
    }
}

# First clock edge after a time
proc edge_after {time} {
    global period
    set k [expr {int(ceil(($time - $period / 2.0) / $period))}]
    if {[rise_time $k] <= $time} {
        incr k
    }
    return $k
}

# Start state and expected reads of the stimulus. Every written cell starts at the
# inverse of its first write, rows never written hold the checkerboard, and the
# sense latches start at the inverse of the first word read. Each read must differ
# in every bit from the word before it, so that no read passes on a stale latch.
proc plan_accesses {} {
    global accesses rows start_words latch_word expected_reads
    array unset start_words
    for {set row 0} {$row < $rows} {incr row} {
        set start_words($row) [pattern_word $row 0]
    }
    set seen {}
    foreach access [lsort -integer -index 0 $accesses] {
        lassign $access k write row word
        if {$write && [lsearch -exact $seen $row] < 0} {
            set start_words($row) [complement $word]
            lappend seen $row
        }
    }

    array set memory [array get start_words]
    set expected_reads {}
    set latch_word ""
    foreach access [lsort -integer -index 0 $accesses] {
        lassign $access k write row word
        if {$write} {
            set memory($row) $word
            continue
        }
        if {$latch_word eq ""} {
            set latch_word [complement $memory($row)]
            set previous $latch_word
        }
        if {($memory($row) ^ $previous) != [complement 0]} {
            fail "the read of row $row at edge $k repeats a bit of the word read before it"
        }
        lappend expected_reads [list $k $row $memory($row)]
        set previous $memory($row)
    }
    if {$latch_word eq ""} {
        set latch_word 0
    }
}

# Source lines: one continuation line per phase, wrapped every few points
proc source_lines {name node points {width 6}} {
    set lines [list "$name $node 0 pwl("]
    foreach group $points {
        set line "+"
        set count 0
        foreach point $group {
            if {$count == $width} {
                lappend lines $line
                set line "+"
                set count 0
            }
            append line " $point"
            incr count
        }
        lappend lines $line
    }
    lset lines end "[lindex $lines end])"
    return $lines
}

proc level {value} {
    return [expr {$value ? "{vdd}" : 0}]
}

# Piecewise-linear points of a logic pin, grouped by phase
proc pin_points {pin} {
    global changes edge
    set groups {}
    set group [list "0 0"]
    set group_phase start
    set level 0
    foreach change [lsort -real -index 0 $changes($pin)] {
        lassign $change time value phase
        if {$value == $level} {
            continue
        }
        # Start a pin that is driven at time 0 at its level
        if {$time <= 0} {
            set group [list "0 [level $value]"]
            set level $value
            continue
        }
        if {$phase ne $group_phase} {
            lappend groups $group
            set group {}
            set group_phase $phase
        }
        lappend group "[ns $time] [level $level]" "[ns [expr {$time + $edge}]] [level $value]"
        set level $value
    }
    lappend groups $group
    return $groups
}

# Consecutive clocked edges as runs of (first last)
proc clock_runs {} {
    global clock_edges
    set runs {}
    foreach k [lsort -integer -unique $clock_edges] {
        if {[llength $runs] > 0 && [lindex $runs end 1] == $k - 1} {
            lset runs end 1 $k
        } else {
            lappend runs [list $k $k]
        }
    }
    return $runs
}

# Clock: the edges that the bench needs, two a line, through a kit buffer.
# Written as PWL because PULSE bursts stopped the retention decks with "timestep too
# small" after the hold (doc/notes/pulse_clock_stop.rst).
proc write_clock {file} {
    global period edge
    set groups [list [list "0 0"]]
    foreach run [clock_runs] {
        lassign $run first last
        set group {}
        for {set k $first} {$k <= $last} {incr k} {
            set rise [rise_time $k]
            set fall [expr {$rise + $period / 2.0}]
            lappend group "[ns $rise] 0" "[ns [expr {$rise + $edge}]] {vdd}" "[ns $fall] {vdd}" "[ns [expr {$fall + $edge}]] 0"
        }
        lappend groups $group
    }
    foreach line [source_lines vclk_src clk_src $groups 8] {
        puts $file $line
    }
    puts $file "xclk_buf clk clk_src vbench 0 sg13g2_buf_2"
}

# Stored state of every cell of an array instance, one .ic line per row
proc stored_state {file instance} {
    global rows columns start_words
    for {set row 0} {$row < $rows} {incr row} {
        set word $start_words($row)
        set points {}
        for {set c 0} {$c < $columns} {incr c} {
            set bit [expr {($word >> $c) & 1}]
            lappend points "v($instance.q_${row}_$c)=[level $bit] v($instance.qb_${row}_$c)=[level [expr {!$bit}]]"
        }
        puts $file ".ic [join [lrange $points 0 3] " "]"
        for {set c 4} {$c < $columns} {incr c 4} {
            puts $file "+ [join [lrange $points $c [expr {$c + 3}]] " "]"
        }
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
    global changes columns latch_word
    plan_accesses
    puts $file ".include spice/hb_macro.spice"
    puts $file ".param vdd=1.2 vref_light=0.20 vref_deep=0.40"
    puts $file ""
    puts $file "* Go straight to gmin stepping for the operating point. A direct Newton solve of the"
    puts $file "* macro never converges, not even in 400 iterations, and its 100 failed iterations cost"
    puts $file "* about 15 s at tt."
    puts $file ".option noopiter"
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
    puts $file "* clock, 50 MHz, running only where the bench needs edges"
    write_clock $file
    puts $file ""
    puts $file "* pins driven through kit buffers"
    foreach pin [lsort -dictionary [array names changes]] {
        set node [string tolower $pin]
        foreach line [source_lines v${node}_src ${node}_src [pin_points $pin]] {
            puts $file $line
        }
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

    # Start every cell and sense latch in a fixed state. The simulated devices are
    # matched, so an operating point without it leaves all of them metastable.
    puts $file "* stored state, each written cell at the inverse of its first write"
    stored_state $file xdut.xarray
    puts $file ""
    puts $file "* sense latches at the inverse of the first word read"
    for {set c 0} {$c < $columns} {incr c} {
        set bit [expr {($latch_word >> $c) & 1}]
        puts $file ".ic v(xdut.xsa$c.latch)=[level $bit] v(xdut.xsa$c.latch_b)=[level [expr {!$bit}]]"
    }
    puts $file ""
    puts $file "* next-stage loads"
    foreach output [concat $outputs ready retained] {
        puts $file "x${output}_load ${output}_load $output vbench 0 sg13g2_inv_1"
        puts $file "c${output}_load $output 0 5f"
    }
}

# Bits of the read word that match a word, counted in the control section so that no
# step function enters the circuit's equations
proc match_vector {file name word} {
    global columns
    set terms {}
    for {set c 0} {$c < $columns} {incr c} {
        if {($word >> $c) & 1} {
            lappend terms "(v(q$c) gt vhalf)"
        } else {
            lappend terms "(v(q$c) lt vhalf)"
        }
    }
    puts $file "let $name = [join [lrange $terms 0 3] " + "]"
    for {set c 4} {$c < $columns} {incr c 4} {
        puts $file "+ + [join [lrange $terms $c [expr {$c + 3}]] " + "]"
    }
}

# Retention bench: write, retain, read back, for the checkerboard or its inverse.
# RET rises ahead of the last two writes, so the synchroniser's two edges carry
# accesses and only the three edges from the first idle one to the footer opening are
# spent on entry. settle_us and the hold are both counted from RET.
# Each pattern gets a deck of its own, so that each run takes half the time of one that
# retains both, and the two runs of a corner share the cores.
proc write_retain {path mode inverse} {
    global period rows columns retention_time entry_edges exit_ready_edge read_sample
    stimulus_reset
    set level [expr {$mode eq "deep" ? "vrefd" : "vrefl"}]

    phase reset
    drive RST_N [expr {2 * $period}] 1
    drive MODE 0 [expr {$mode eq "deep"}]
    set k 2
    set windows {}

    # Write the pattern
    phase write$inverse
    set first_write $k
    for {set row 0} {$row < $rows} {incr row} {
        access $k 1 $row [pattern_word $row $inverse]
        incr k
    }
    run_clock $first_write [expr {$k - 1}]

    # Request retention two edges ahead of the first idle edge, stop the clock once RETAINED is up
    phase entry$inverse
    idle $k
    set t_ret [expr {($k - 2) * $period + 3e-9}]
    drive RET $t_ret 1
    set last_entry [expr {$k - 2 + $entry_edges - 1}]
    run_clock $k $last_entry
    set t_exit [expr {$t_ret + $retention_time}]
    drive RET $t_exit 0
    lappend windows [list $t_ret $t_exit [expr {($last_entry + 1) * $period + $period / 4.0}]]

    # Restart the clock and read back once READY is up; the inverse starts at row 1, so
    # that its reads run in the same order as when it followed the checkerboard
    phase read$inverse
    set k [edge_after $t_exit]
    set first_read [expr {$k + $exit_ready_edge}]
    set order {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend order [expr {($i + $inverse) % $rows}]
    }
    set k $first_read
    foreach row $order {
        access $k 0 $row 0
        incr k
    }
    run_clock [edge_after $t_exit] [expr {$k - 1}]
    idle $k
    set t_stop [rise_time $k]

    set file [open $path w]
    puts $file "* Hushbank $mode retention, [expr {$inverse ? "inverse checkerboard" : "checkerboard"}]"
    puts $file "* Generated by scripts/gen_benches.tcl; edit that script, not this file."
    deck_body $file
    puts $file ""
    puts $file "* keep only what the figures read"
    set outputs {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend outputs v(q$c)
    }
    puts $file ".save [join $outputs " "]"
    puts $file "+ v(ready) v(retained) v(xdut.vvss) v($level) v(vdd)"
    puts $file ""
    # Measure in the control section: a .meas line would make batch mode run the whole transient twice
    puts $file ".tran 1n [fmt $t_stop] 0 1u"
    puts $file ".control"
    puts $file "run"
    puts $file "let vhalf = v(vdd)\[0\]/2"
    set reference_word [pattern_word 0 0]
    match_vector $file match_even $reference_word

    # Count errors from the bits that match the even word: all of them for an even word, none for an odd one
    global expected_reads
    set terms {}
    set index 0
    foreach read $expected_reads {
        lassign $read edge_k row word
        set t [expr {[rise_time $edge_k] + $read_sample}]
        puts $file "meas tran m$index find match_even at=[fmt $t]"
        if {$word == $reference_word} {
            lappend terms "(16-m$index)"
        } elseif {$word == [complement $reference_word]} {
            lappend terms "m$index"
        } else {
            fail "read of row $row at edge $edge_k is neither checkerboard word"
        }
        incr index
    }
    set ready_terms {}
    foreach window $windows {
        set first [lindex $expected_reads [expr {[llength $ready_terms] * $rows}] 0]
        set name ready[llength $ready_terms]
        puts $file "meas tran $name find v(ready) at=[fmt [rise_time $first]]"
        lappend ready_terms "16*($name lt vhalf)"
    }
    set terms [concat $terms $ready_terms]
    puts $file "let errors = [join [lrange $terms 0 7] " + "]"
    for {set i 8} {$i < [llength $terms]} {incr i 8} {
        puts $file "let errors = errors + [join [lrange $terms $i [expr {$i + 7}]] " + "]"
    }
    puts $file "print errors"
    set index 0
    foreach window $windows {
        lassign $window t_ret t_exit t_clock_stop
        puts $file "meas tran retained_at_stop$index find v(retained) at=[fmt $t_clock_stop]"
        puts $file "meas tran vvss_peak$index max v(xdut.vvss) from=[fmt $t_ret] to=[fmt $t_exit]"
        incr index
    }
    puts $file "let vvss_peak_mv = 1000*vvss_peak0"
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
    phase reset
    drive RST_N [expr {2 * $period}] 1
    run_clock 0 1
    phase write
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
        phase $mode
        drive MODE [expr {$t_ret - $period}] [expr {$mode eq "deep"}]
        drive RET $t_ret 1
        set k [edge_after $t_ret]
        run_clock $k [expr {$k + 6}]
        lappend windows $mode [expr {$t_ret + 150e-6}] [expr {$t_ret + 160e-6}]
        set t_exit [expr {$t_ret + 162e-6}]
        drive RET $t_exit 0
        set k [edge_after $t_exit]
        run_clock $k [expr {$k + $exit_ready_edge + 1}]
        set t_ret [expr {($k + $exit_ready_edge + 3) * $period + 3e-9}]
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

# Two-argument function applied over a list, because ngspice's max and min of more
# than two arguments return neither extreme
proc nested {function names} {
    set expression [lindex $names end]
    foreach name [lreverse [lrange $names 0 end-1]] {
        set expression "$function\($name, $expression\)"
    }
    return $expression
}

# Bits of Q that differ from the word of a row at a time, as the measure errors_rowN
proc read_errors {file row word t} {
    global columns
    set terms {}
    for {set c 0} {$c < $columns} {incr c} {
        puts $file ".meas tran row${row}_q$c find v(q$c) at=[fmt $t]"
        lappend terms [expr {($word >> $c) & 1 ? "(row${row}_q$c < vdd/2)" : "(row${row}_q$c > vdd/2)"}]
    }
    set lines {}
    for {set c 0} {$c < $columns} {incr c 4} {
        lappend lines [join [lrange $terms $c [expr {$c + 3}]] " + "]
    }
    puts $file ".meas tran errors_row$row param='[join $lines "\n+ + "]'"
}

# Read access bench: the far cell read in the cycle after a write flipped it, once each way.
# Then the input hold case: A, D, EN and WE change hold_change after the edges of two writes,
# two reads and an idle edge, and both written words are read back.
proc write_access {path} {
    global period columns full_word hold_change read_sample
    stimulus_reset
    phase reset
    drive RST_N [expr {2 * $period}] 1
    phase access
    access 2 1 15 $full_word
    access 3 0 15 0
    access 4 1 0 0
    access 5 0 0 0

    # Write rows 5 and 10, read row 5, idle with WE high, then read row 10
    phase hold
    access 6 1 5 $full_word
    access 7 1 10 0 [expr {[rise_time 6] + $hold_change}]
    set t [expr {[rise_time 7] + $hold_change}]
    access 8 0 5 0 $t
    for {set c 0} {$c < $columns} {incr c} {
        drive D$c $t 1
    }
    set t [expr {[rise_time 8] + $hold_change}]
    drive EN $t 0
    drive WE $t 1
    for {set i 0} {$i < 4} {incr i} {
        drive A$i $t [expr {(10 >> $i) & 1}]
    }
    access 10 0 10 0 [expr {[rise_time 9] + $hold_change}]
    idle 11
    run_clock 2 10

    set file [open_deck $path "Hushbank read access, far cell, through the footer"]
    set rise_at [fmt [expr {[rise_time 3] - 1e-9}]]
    set fall_at [fmt [expr {[rise_time 5] - 1e-9}]]
    set rise_end [fmt [expr {[rise_time 4] - 1e-9}]]
    set fall_end [fmt [expr {[rise_time 6] - 1e-9}]]
    puts $file ".meas tran access_rise trig v(clk) val='vdd/2' td=$rise_at rise=1 targ v(q15) val='vdd/2' td=$rise_at rise=1"
    puts $file ".meas tran access_fall trig v(clk) val='vdd/2' td=$fall_at rise=1 targ v(q15) val='vdd/2' td=$fall_at fall=1"
    puts $file ".meas tran access_ns param='1e9*max(access_rise, access_fall)'"
    puts $file ".meas tran split_rise find par('abs(v(xdut.bl15)-v(xdut.blb15))') when v(xdut.sae)='vdd/2' td=$rise_at rise=1"
    puts $file ".meas tran split_fall find par('abs(v(xdut.bl15)-v(xdut.blb15))') when v(xdut.sae)='vdd/2' td=$fall_at rise=1"
    puts $file ".meas tran bl_split_mv param='1000*min(split_rise, split_fall)'"
    puts $file ".meas tran bounce_rise max v(xdut.vvss) from=$rise_at to=$rise_end"
    puts $file ".meas tran bounce_fall max v(xdut.vvss) from=$fall_at to=$fall_end"
    puts $file ".meas tran vvss_bounce_mv param='1000*max(bounce_rise, bounce_fall)'"
    puts $file ""
    puts $file "* input hold case: the latest input change after each edge, and the words read back"
    set skews {}
    foreach {k pins} {6 {a0 d0} 7 {a0 d0 we} 8 {a0 en we} 9 {en we}} {
        set from [fmt [expr {[rise_time $k] - 1e-9}]]
        foreach pin $pins {
            puts $file ".meas tran skew_${pin}_$k trig v(clk) val='vdd/2' td=$from rise=1 targ v($pin) val='vdd/2' td=$from cross=1"
            lappend skews skew_${pin}_$k
        }
    }
    puts $file ".meas tran input_hold_ps param='1e12*[nested max $skews]'"
    read_errors $file 5 $full_word [expr {[rise_time 8] + $read_sample}]
    read_errors $file 10 0 [expr {[rise_time 10] + $read_sample}]
    puts $file ".meas tran hold_errors param='errors_row5 + errors_row10'"
    set saved {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend saved v(q$c)
    }
    lappend saved v(clk) v(a0) v(d0) v(en) v(we) v(xdut.bl15) v(xdut.blb15) v(xdut.sae) v(xdut.vvss)
    close_deck $file $path [rise_time 11] $saved
}

# Wake bench: deep retention with the clock stopped, then the first read after READY
proc write_wake {path} {
    global period retention_time entry_edges exit_ready_edge
    stimulus_reset
    phase reset
    drive RST_N [expr {2 * $period}] 1
    drive MODE 0 1
    phase access
    access 2 1 3 0xAAAA
    access 3 1 5 0x5555
    access 4 0 5 0
    run_clock 2 4

    # Request retention after the accesses and stop the clock once RETAINED is up
    phase entry
    idle 5
    set t_ret [expr {5 * $period + 3e-9}]
    drive RET $t_ret 1
    run_clock 5 [expr {5 + $entry_edges - 1}]
    set t_exit [expr {$t_ret + $retention_time}]
    drive RET $t_exit 0

    phase exit
    set k [edge_after $t_exit]
    set read_edge [expr {$k + $exit_ready_edge}]
    run_clock $k $read_edge
    access $read_edge 0 3 0
    idle [expr {$read_edge + 1}]

    set file [open_deck $path "Hushbank wake from deep retention to the first read"]
    set after [fmt [expr {$t_exit - 1e-9}]]
    puts $file ".meas tran ready_at_read find v(ready) at=[fmt [rise_time $read_edge]]"
    puts $file ".meas tran q0_valid when v(q0)='vdd/2' td=$after fall=1"
    puts $file ".meas tran q1_valid when v(q1)='vdd/2' td=$after rise=1"
    puts $file ".meas tran wake_ns param='1e9*(max(q0_valid, q1_valid)-[fmt $t_exit])'"
    close_deck $file $path [rise_time [expr {$read_edge + 1}]] {v(ready) v(q0) v(q1)}
}

if {[llength $argv] != 1} {
    puts stderr "usage: gen_benches.tcl BENCH_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
if {![file isdirectory $folder]} {
    fail "no such folder: $folder"
}
foreach mode {deep light} {
    set post(retain_$mode) [write_retain $folder/retain_$mode.sp $mode 0]
    set post(retain_${mode}_inverse) [write_retain $folder/retain_${mode}_inverse.sp $mode 1]
}
write_leakage $folder/leakage.sp
write_access $folder/access.sp
write_wake $folder/wake.sp
foreach name [lsort [array names post]] {
    puts "gen_benches: post of $name: $post($name)"
}
