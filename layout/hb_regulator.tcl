# hb_regulator layout

# Device sizes from xschem/hb_regulator.sch (total w and l in um, fingers)
array set size {
    MBIAS  {1 4 2}
    MTAIL  {1 4 2}
    MBLEED {12 4 24}
    MFEED  {0.5 4 1}
    MIN1   {0.6 24 2}
    MIN2   {0.6 24 2}
    MLOAD1 {4 8 2}
    MLOAD2 {4 8 2}
    MSINK1 {2.5 0.13 5}
    MSINK2 {2.5 0.13 5}
    MREP1  {2.5 0.13 5}
    MREP2  {2.5 0.13 5}
    MSHIFT {0.5 0.5 1}
    MFLOOR {0.5 0.5 1}
    MSELD  {0.3 0.13 1}
    MSELL  {0.3 0.13 1}
}
set cc_w 8.7
set cc_l 8.7

set top hb_regulator
set draft hb_regulator_draft
drc off

# Geometry helpers, in um on the 5 nm grid
proc grid5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid5 $x1]um [grid5 $y1]um [grid5 $x2]um [grid5 $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc finger_w {name} {
    lassign $::size($name) w l nf
    return [grid5 [expr {double($w) / $nf}]]
}

proc require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts stderr "hb_regulator layout: $message"
        quit -noprompt
        exit 1
    }
}

# Draw a via with 50 nm of metal around the cut, wider where the metal is only a landing
proc via {level x y {lower 0.15} {upper 0.15}} {
    set below [lindex {m1 m2 m3 m4} [expr {$level - 1}]]
    set above [lindex {m2 m3 m4 m5} [expr {$level - 1}]]
    square $below $x $y $lower
    square $above $x $y $upper
    square via$level $x $y 0.1
}

# Draw one device into its own cell and measure its contacts
proc device {cell kind w l nf args} {
    load $cell
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${kind}_defaults] \
        {topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 guard 0 doports 0 conn_gates 1} \
        [list w $w l $l nf $nf] $args]
    sg13g2::${kind}_draw $parameters
    set contact [dict get {sg13_lv_pmos pdiffc sg13_lv_nmos ndiffc sg13_hv_nmos hvndiffc} $kind]
    box values -300um -300um 300um 300um
    select clear
    select area $contact
    set sd [select bbox]
    select clear
    select area polycont
    set gate [select bbox]
    select clear
    set ::cellinfo($cell) [list $nf $sd $gate]
    load $::draft
}

# Place a device cell with its first contact at x and its contacts' bottom at y
proc place {cell x y} {
    lassign $::cellinfo($cell) nf sd gate
    lassign $sd sx1 sy1 sx2 sy2
    lassign $gate gx1 gy1 gx2 gy2
    set ox [grid5 [expr {$x - $sx1 - 0.08}]]
    set oy [grid5 [expr {$y - $sy1}]]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell child 0 0
    set pitch [expr {($sx2 - $sx1 - 0.16) / $nf}]
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend xs [grid5 [expr {$x + $j * $pitch}]]
    }
    return [dict create xs $xs pitch $pitch \
        sd [list [grid5 [expr {$sy1 + $oy}]] [grid5 [expr {$sy2 + $oy}]]] \
        gate [list [grid5 [expr {$gy1 + $oy}]] [grid5 [expr {$gy2 + $oy}]]] \
        left [grid5 [expr {$x - 0.15}]] right [grid5 [expr {[lindex $xs end] + 0.15}]]]
}

proc contact_x {dev j} {
    return [lindex [dict get $dev xs] $j]
}

proc finger_x {dev i} {
    set xs [dict get $dev xs]
    return [grid5 [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]]
}

# Tracks are Metal2 lines at fixed heights, drawn once every tap is known
proc level_y {level} {
    return [dict get $::levels $level]
}

proc tap {net level x} {
    lappend ::taps([list $net $level]) $x
}

proc draw_tracks {} {
    set spans {}
    foreach key [lsort [array names ::taps]] {
        lassign $key net level
        set xs [lsort -real $::taps($key)]
        set x1 [lindex $xs 0]
        set x2 [expr {max([lindex $xs end], $x1 + 0.6)}]
        set y [level_y $level]
        foreach other $spans {
            lassign $other onet olevel ox1 ox2
            if {$olevel eq $level && $x1 < $ox2 + 0.6 && $ox1 < $x2 + 0.6} {
                require 0 "tracks $net and $onet cross on level $level"
            }
        }
        rect m2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        lappend spans [list $net $level $x1 $x2]
    }
}

# Drop Metal1 from a contact to a track, with its via
proc stub {net x y1 level} {
    set y [level_y $level]
    rect m1 [expr {$x - 0.1}] [expr {min($y1, $y)}] [expr {$x + 0.1}] [expr {max($y1, $y)}]
    via 1 $x $y
    tap $net $level $x
}

# Drop Metal1 from a contact onto a tie rail
proc rail_stub {x y1 y2} {
    rect m1 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Join two heights of one net in Metal3; a rail end gets a Via1 as well
proc riser {net x level1 level2} {
    set y1 [level_y $level1]
    set y2 [level_y $level2]
    foreach other $::risers {
        lassign $other ox oy1 oy2
        if {abs($ox - $x) < 0.6 && min($y1, $y2) < max($oy1, $oy2) + 0.6 && min($oy1, $oy2) < max($y1, $y2) + 0.6} {
            require 0 "riser of $net at $x meets another at $ox"
        }
    }
    lappend ::risers [list $x $y1 $y2]
    rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
    foreach level [list $level1 $level2] y [list $y1 $y2] {
        if {[string match *_rail $level]} {
            via 1 $x $y 0.15 0.2
            via 2 $x $y 0.2 0.15
        } else {
            via 2 $x $y
            tap $net $level $x
        }
    }
}

# Join every terminal of a tied-off dummy in Metal1
proc tie_dummy {dev} {
    lassign [dict get $dev sd] y1 y2
    lassign [dict get $dev gate] g1 g2
    rect m1 [expr {[dict get $dev left] + 0.02}] $y1 [expr {[dict get $dev right] - 0.02}] $g2
}

# Tie rail with one row of contacts
proc tie_rail {kind x1 x2 y} {
    set diff [dict get {p psd n nsd} $kind]
    set cont [dict get {p psc n nsc} $kind]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

# Labels sit 0.12 um above a via or contact row, on plain metal
proc port_label {name layer x y} {
    lappend ::ports [list $name $layer $x [expr {$y + 0.12}]]
}

load $draft
set risers {}
set ports {}

# Device cells
set in_w [finger_w MIN1]
set in_l [lindex $size(MIN1) 1]
set in_n [lindex $size(MIN1) 2]
require {$size(MIN1) eq $size(MIN2)} "MIN1 and MIN2 differ"
if {$in_n == 1} {
    set in_order {A B}
} else {
    require {$in_n % 2 == 0} "MIN1 needs one or an even number of fingers"
    set in_order [concat {*}[lrepeat [expr {$in_n / 2}] {A B B A}]]
}
set in_nf [llength $in_order]
device hb_regulator_input sg13_lv_pmos $in_w $in_l $in_nf conn_gates 0
device hb_regulator_input_dummy sg13_lv_pmos $in_w $in_l 1 conn_gates 0

set bias_w [finger_w MBIAS]
set bias_l [lindex $size(MBIAS) 1]
foreach name {MTAIL MBLEED MFEED} {
    require {[finger_w $name] == $bias_w && [lindex $size($name) 1] == $bias_l} "$name fingers differ from MBIAS"
}
foreach name {MBIAS MTAIL MBLEED} {
    require {[lindex $size($name) 2] % 2 == 0} "$name needs an even finger count"
}
require {[lindex $size(MFEED) 2] == 1} "MFEED must have one finger"
device hb_regulator_bias_dummy sg13_lv_pmos $bias_w $bias_l 1 conn_gates 0

device hb_regulator_select sg13_lv_nmos [finger_w MSELD] [lindex $size(MSELD) 1] 1
require {$size(MSELD) eq $size(MSELL)} "MSELD and MSELL differ"

set load_w [finger_w MLOAD1]
set load_l [lindex $size(MLOAD1) 1]
set load_n [lindex $size(MLOAD1) 2]
require {$size(MLOAD1) eq $size(MLOAD2)} "MLOAD1 and MLOAD2 differ"
if {$load_n == 1} {
    set load_order {A B}
} else {
    require {$load_n % 2 == 0} "MLOAD1 needs one or an even number of fingers"
    set load_order [concat {*}[lrepeat [expr {$load_n / 2}] {A B B A}]]
}
set load_nf [llength $load_order]
device hb_regulator_load sg13_hv_nmos $load_w $load_l $load_nf
device hb_regulator_load_dummy sg13_hv_nmos $load_w $load_l 1 conn_gates 0

foreach name {MSINK2 MREP1 MREP2} {
    require {$size($name) eq $size(MSINK1)} "$name differs from MSINK1"
}
set sink_n [lindex $size(MSINK1) 2]
set sink_nf [expr {2 * $sink_n}]
device hb_regulator_stack sg13_lv_nmos [finger_w MSINK1] [lindex $size(MSINK1) 1] $sink_nf

device hb_regulator_floor sg13_lv_nmos [finger_w MSHIFT] [lindex $size(MSHIFT) 1] 1
require {$size(MSHIFT) eq $size(MFLOOR)} "MSHIFT and MFLOOR differ"

# Heights of the tracks, rails and device rows, from the tallest device of the lower row
proc height {cell} {
    lassign $::cellinfo($cell) nf sd gate
    return [expr {[lindex $gate 3] - [lindex $sd 1]}]
}
set row_b 4.55
set tallest 0
foreach cell {hb_regulator_input hb_regulator_select hb_regulator_load hb_regulator_stack hb_regulator_floor} {
    set tallest [expr {max($tallest, [height $cell])}]
}
set g1 [grid5 [expr {$row_b + $tallest + 0.55}]]
set rail [expr {$g1 + 1.95}]
set levels [dict create \
    vss_rail 0.25 \
    b6 1.0 b5 1.6 b4 2.2 b3 2.8 b2 3.4 b1 4.0 \
    g1 $g1 g2 [expr {$g1 + 0.6}] g3 [expr {$g1 + 1.2}] \
    vddr_rail $rail \
    a3 [expr {$rail + 0.85}] a2 [expr {$rail + 1.45}] a1 [expr {$rail + 2.05}]]
set row_a [expr {$rail + 2.6}]
set gap 0.4

# Input pair in common centroid, dummies at both ends

set x 1.0
set dummy [place hb_regulator_input_dummy $x $row_b]
tie_dummy $dummy
rail_stub [contact_x $dummy 0] [lindex [dict get $dummy gate] 1] [level_y vddr_rail]
set x [expr {[dict get $dummy right] + $gap + 0.15}]
set input [place hb_regulator_input $x $row_b]
set x [expr {[dict get $input right] + $gap + 0.15}]
set dummy [place hb_regulator_input_dummy $x $row_b]
tie_dummy $dummy
rail_stub [contact_x $dummy 1] [lindex [dict get $dummy gate] 1] [level_y vddr_rail]
set pmos_right [expr {[dict get $dummy right] + 0.35}]

lassign [dict get $input sd] sd1 sd2
lassign [dict get $input gate] gate1 gate2
for {set j 0} {$j <= $in_nf} {incr j} {
    set xj [contact_x $input $j]
    if {$j % 2 == 1} {
        stub tail $xj $sd1 b1
    } else {
        set finger [lindex $in_order [expr {$j == $in_nf ? $j - 1 : $j}]]
        if {$finger eq "A"} {stub mirror $xj $sd1 b2} else {stub sink_gate $xj $sd1 b3}
    }
}
for {set i 0} {$i < $in_nf} {incr i} {
    if {[lindex $in_order $i] eq "A"} {
        stub VSENSE [finger_x $input $i] $gate2 g1
    } else {
        stub reference [finger_x $input $i] $gate2 g2
    }
}
port_label VSENSE m2 [finger_x $input 0] [level_y g1]
set input_center [expr {([contact_x $input 0] + [contact_x $input $in_nf]) / 2.0}]

# Bias mirror in one row on one gate line; MFEED takes the single finger at the end
set bias_pitch [expr {$bias_l + 0.38}]
set bias_x [expr {1.0 + $bias_pitch + $gap + 0.3}]

# Put the tail pair over the input pair, so the tail riser stays short
set bleed_pairs [expr {[lindex $size(MBLEED) 2] / 2}]
set left_pairs [expr {int(round(($input_center - $bias_x) / (2 * $bias_pitch) - 0.5))}]
set left_pairs [expr {max(0, min($bleed_pairs, $left_pairs))}]
set pairs [concat \
    [lrepeat $left_pairs VVSS] \
    [lrepeat [expr {[lindex $size(MTAIL) 2] / 2}] tail] \
    [lrepeat [expr {[lindex $size(MBIAS) 2] / 2}] IBIAS] \
    [lrepeat [expr {$bleed_pairs - $left_pairs}] VVSS]]
set bias_nf [expr {2 * [llength $pairs] + 1}]
device hb_regulator_bias sg13_lv_pmos $bias_w $bias_l $bias_nf

set dummy [place hb_regulator_bias_dummy 1.0 $row_a]
tie_dummy $dummy
rail_stub [contact_x $dummy 0] [lindex [dict get $dummy sd] 0] [level_y vddr_rail]
set bias [place hb_regulator_bias $bias_x $row_a]
set x [expr {[dict get $bias right] + $gap + 0.15}]
set dummy [place hb_regulator_bias_dummy $x $row_a]
tie_dummy $dummy
rail_stub [contact_x $dummy 1] [lindex [dict get $dummy sd] 0] [level_y vddr_rail]
set block_right [expr {[dict get $dummy right] + 0.5}]

lassign [dict get $bias sd] sd1 sd2
lassign [dict get $bias gate] gate1 gate2
for {set j 0} {$j <= $bias_nf} {incr j} {
    set xj [contact_x $bias $j]
    if {$j % 2 == 0} {
        rail_stub $xj $sd1 [level_y vddr_rail]
    } elseif {$j == $bias_nf} {
        stub floor_shift $xj $sd1 a3
    } else {
        switch [lindex $pairs [expr {($j - 1) / 2}]] {
            VVSS {stub VVSS $xj $sd1 a1}
            tail {stub tail $xj $sd1 a2; set tail_x $xj}
            IBIAS {
                rect m1 [expr {$xj - 0.13}] $sd2 [expr {$xj + 0.13}] $gate2
                port_label IBIAS m1 $xj [expr {($sd2 + $gate1) / 2.0 - 0.12}]
            }
        }
    }
}
riser tail $tail_x a2 b1

# Reference select
set x [expr {$pmos_right + 1.2}]
set seld [place hb_regulator_select $x $row_b]
set x [expr {[dict get $seld right] + $gap + 0.45}]
set sell [place hb_regulator_select $x $row_b]
lassign [dict get $seld sd] sd1 sd2
lassign [dict get $seld gate] gate1 gate2
stub VREFD [contact_x $seld 0] $sd1 b1
stub reference [contact_x $seld 1] $sd1 b4
stub reference [contact_x $sell 0] $sd1 b4
stub VREFL [contact_x $sell 1] $sd1 b6
stub DEEP [finger_x $seld 0] $gate2 g1
stub DEEP_N [finger_x $sell 0] $gate2 g3
riser reference [expr {([contact_x $seld 1] + [contact_x $sell 0]) / 2.0}] b4 g2
port_label VREFD m2 [contact_x $seld 0] [level_y b1]
port_label VREFL m2 [contact_x $sell 1] [level_y b6]
port_label DEEP m2 [finger_x $seld 0] [level_y g1]
port_label DEEP_N m2 [finger_x $sell 0] [level_y g3]

# Mirror loads interdigitated on one gate line, dummies at both ends

set x [expr {[dict get $sell right] + 1.5}]
set dummy [place hb_regulator_load_dummy $x $row_b]
tie_dummy $dummy
rail_stub [contact_x $dummy 0] [lindex [dict get $dummy sd] 0] [level_y vss_rail]
set x [expr {[dict get $dummy right] + $gap + 0.15}]
set load [place hb_regulator_load $x $row_b]
set x [expr {[dict get $load right] + $gap + 0.15}]
set dummy [place hb_regulator_load_dummy $x $row_b]
tie_dummy $dummy
rail_stub [contact_x $dummy 1] [lindex [dict get $dummy sd] 0] [level_y vss_rail]

lassign [dict get $load sd] sd1 sd2
lassign [dict get $load gate] gate1 gate2
for {set j 0} {$j <= $load_nf} {incr j} {
    set xj [contact_x $load $j]
    if {$j % 2 == 1} {
        rail_stub $xj $sd1 [level_y vss_rail]
    } else {
        set finger [lindex $load_order [expr {$j == $load_nf ? $j - 1 : $j}]]
        if {$finger eq "A"} {
            stub mirror $xj $sd1 b2
            rect m1 [expr {$xj - 0.13}] $sd2 [expr {$xj + 0.13}] $gate2
        } else {
            stub sink_gate $xj $sd1 b3
        }
    }
}

# Stacked sink and its replica side by side, one row each with shared middle diffusions

# Name the net of a stack contact; with an odd finger count the row starts on a drain
proc stack_role {j} {
    global sink_n
    if {$j <= $sink_n} {
        return [expr {($sink_n - $j) % 2 ? "upper" : "middle"}]
    }
    return [expr {($j - $sink_n) % 2 ? "vss" : "middle"}]
}

proc stack_row {x upper middle diode} {
    global sink_nf
    set row [place hb_regulator_stack $x $::row_b]
    lassign [dict get $row sd] sd1 sd2
    lassign [dict get $row gate] gate1 gate2
    for {set j 0} {$j <= $sink_nf} {incr j} {
        set xj [contact_x $row $j]
        switch [stack_role $j] {
            middle {stub $middle $xj $sd1 b4}
            upper {
                stub $upper $xj $sd1 b5
                if {$diode} {
                    rect m1 [expr {$xj - 0.13}] $sd2 [expr {$xj + 0.13}] $gate2
                }
            }
            vss {rail_stub $xj $sd1 [level_y vss_rail]}
        }
    }
    return $row
}

set x [expr {[dict get $dummy right] + 1.5}]
set sink [stack_row $x VVSS sink_mid 0]
lassign [dict get $sink gate] gate1 gate2
set drop [expr {[dict get $sink right] + 0.6}]
rect m1 [expr {[contact_x $sink $sink_nf] - 0.1}] $gate1 [expr {$drop + 0.1}] $gate2
stub sink_gate $drop $gate2 b3

# Take VVSS up from the first drain contact
for {set j 0} {[stack_role $j] ne "upper"} {incr j} {}
riser VVSS [contact_x $sink $j] b5 a1

set x [expr {$drop + 1.2}]
set replica [stack_row $x floor_replica replica_mid 1]

# Gate floor: follower and level shift side by side on one gate line
set x [expr {[dict get $replica right] + 1.2}]
set floor [place hb_regulator_floor $x $row_b]
set x [expr {[dict get $floor right] + $gap + 0.15}]
set shift [place hb_regulator_floor $x $row_b]
lassign [dict get $floor sd] sd1 sd2
lassign [dict get $floor gate] gate1 gate2
stub VDDR [contact_x $floor 0] $sd1 b6
stub sink_gate [contact_x $floor 1] $sd1 b3
stub floor_shift [contact_x $shift 0] $sd1 b1
stub floor_replica [contact_x $shift 1] $sd1 b5
rect m1 [expr {[finger_x $floor 0] - 0.1}] $gate1 [expr {[finger_x $shift 0] + 0.1}] $gate2
rect m1 [expr {[contact_x $shift 0] - 0.13}] $sd1 [finger_x $shift 0] $gate2
riser VDDR [expr {[contact_x $floor 0] - 0.6}] b6 vddr_rail
riser floor_shift [expr {[contact_x $shift 1] + 0.6}] b1 a3
set right_edge [expr {[dict get $shift right] + 1.0}]

# Miller capacitor on Metal5 and TopMetal1, right of the gate floor
load hb_regulator_cc
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cc_w l $cc_l doports 0]]
load $draft
set plate_half [expr {$cc_w / 2.0 + 0.6}]
set cc_x [expr {max($right_edge + $plate_half, $block_right - $plate_half - 2.5)}]
set cc_y [expr {0.9 + $cc_l / 2.0 + 0.6}]
box values ${cc_x}um ${cc_y}um ${cc_x}um ${cc_y}um
getcell hb_regulator_cc child 0 0

# Take the bottom plate out to the left on a Metal5 tab, down to the VVSS track
set bottom_x [expr {$cc_x - $plate_half - 0.5}]
set bottom_y [level_y a1]
rect m5 [expr {$bottom_x - 0.25}] [expr {min($bottom_y - 0.25, $cc_y)}] [expr {$cc_x - $plate_half + 0.5}] [expr {max($bottom_y + 0.25, $cc_y)}]
via 4 $bottom_x $bottom_y 0.25 0.25
via 3 $bottom_x $bottom_y 0.25 0.25
via 2 $bottom_x $bottom_y 0.15 0.25
tap VVSS a1 $bottom_x

# Take the top plate out to the right in TopMetal1, down to the sink_gate track
set top_x [expr {$cc_x + $plate_half + 0.9}]
set top_y [level_y b3]
rect m6 [expr {$cc_x + $cc_w / 2.0 - 0.5}] [expr {$top_y - 0.9}] [expr {$top_x + 0.9}] [expr {$top_y + 0.9}]
square via5 $top_x $top_y 0.31
square m5 $top_x $top_y 0.35
via 4 $top_x $top_y 0.25 0.35
via 3 $top_x $top_y 0.25 0.25
via 2 $top_x $top_y 0.15 0.25
tap sink_gate b3 $top_x
set block_right [expr {max($block_right, $top_x + 1.5)}]

# Tracks
draw_tracks
port_label VVSS m2 [contact_x $bias 1] [level_y a1]

# Wells and tie rails
rect nwell 0.4 [expr {[level_y vddr_rail] - 0.65}] $block_right [expr {$row_a + 1.3}]
rect nwell 0.4 [expr {$row_b - 0.5}] $pmos_right [expr {[level_y vddr_rail] - 0.6}]
tie_rail n 0.8 [expr {$block_right - 0.4}] [level_y vddr_rail]
tie_rail p 0.8 [expr {$block_right - 0.4}] [level_y vss_rail]
port_label VDDR m1 1.0 [level_y vddr_rail]
port_label VSS m1 1.0 [level_y vss_rail]

# Flatten into the cell that is written out, then label the ports
flatten $top
load $top
set index 0
foreach name {VVSS VSENSE VREFL VREFD DEEP DEEP_N IBIAS VDDR VSS} {
    incr index
    foreach port $ports {
        lassign $port pname layer x y
        if {$pname ne $name} continue
        box values [grid5 $x]um [grid5 $y]um [grid5 $x]um [grid5 $y]um
        label $name c $layer
        select area label
        port make $index
        select clear
    }
}

# Write both views
select top cell
puts "hb_regulator: [box values]"
file mkdir build/layout
gds write build/layout/$top.gds
save build/layout/$top.mag
quit -noprompt
