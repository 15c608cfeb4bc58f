# hb_regulator layout

# Device sizes from xschem/hb_regulator.sch (total w and l in um, fingers)
array set size {
    MBIAS  {1 4 2}
    MTAIL  {1.5 4 3}
    MBLEED {11 4 22}
    MFEED  {0.5 4 1}
    MIN1   {0.6 24 2}
    MIN2   {0.6 24 2}
    MLOAD1 {4 4 2}
    MLOAD2 {4 4 2}
    MSINK1 {2.5 0.13 5}
    MSINK2 {2.5 0.13 5}
    MREP1  {2.5 0.13 5}
    MREP2  {2.5 0.13 5}
    MSHIFT {0.5 0.5 1}
    MFLOOR {0.5 0.5 1}
    MSELD  {0.3 0.13 1}
    MSELL  {0.3 0.13 1}
}
set cc_w 13.5
set cc_l 13.5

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

# Take a contact up to Metal3; the Metal2 between the vias is 0.4 um square to meet its least area
proc stack12 {x y} {
    via 1 $x $y 0.15 0.2
    via 2 $x $y 0.2 0.15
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

proc height {cell} {
    lassign $::cellinfo($cell) nf sd gate
    return [expr {[lindex $gate 3] - [lindex $sd 1]}]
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

proc contact_y {dev} {
    lassign [dict get $dev sd] y1 y2
    return [grid5 [expr {($y1 + $y2) / 2.0}]]
}

proc gate_y {dev} {
    lassign [dict get $dev gate] y1 y2
    return [grid5 [expr {($y1 + $y2) / 2.0}]]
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
            if {$olevel eq $level && $x1 < $ox2 + 0.595 && $ox1 < $x2 + 0.595} {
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

# Run Metal1 sideways from a contact to a via or bar at x
proc ear {contact x y} {
    if {$x < $contact} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.1}] $contact [expr {$y + 0.1}]
    } else {
        rect m1 $contact [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
}

# Run a vertical Metal3 line, refusing one that comes near another
proc vertical {net x y1 y2} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    foreach other $::verticals {
        lassign $other onet ox olow ohigh
        if {abs($ox - $x) < 0.595 && $low < $ohigh + 0.595 && $olow < $high + 0.595} {
            require 0 "Metal3 of $net at $x meets that of $onet at $ox"
        }
    }
    lappend ::verticals [list $net $x $low $high]
    rect m3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
}

# Join two heights of one net in Metal3; a rail end gets a Via1 as well
proc riser {net x level1 level2} {
    vertical $net $x [level_y $level1] [level_y $level2]
    foreach level [list $level1 $level2] {
        set y [level_y $level]
        if {[string match *_rail $level]} {
            via 1 $x $y 0.15 0.2
            via 2 $x $y 0.2 0.15
        } else {
            via 2 $x $y
            tap $net $level $x
        }
    }
}

# Join the gate lines of several rows with a Metal2 strap at x
proc gate_strap {rows x} {
    set ys {}
    foreach row $rows {
        via 1 $x [gate_y $row]
        lappend ys [gate_y $row]
    }
    rect m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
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
set verticals {}
set ports {}

# Check the sizes and draw the device cells
puts "hb_regulator: drawing the device cells"
require {$size(MIN1) eq $size(MIN2)} "MIN1 and MIN2 differ"
require {[lindex $size(MIN1) 2] == 2} "the input pair is drawn as two rows of one finger for each device"
device hb_regulator_input sg13_lv_pmos [finger_w MIN1] [lindex $size(MIN1) 1] 1 conn_gates 0

set bias_w [finger_w MBIAS]
set bias_l [lindex $size(MBIAS) 1]
foreach name {MTAIL MBLEED MFEED} {
    require {[finger_w $name] == $bias_w && [lindex $size($name) 1] == $bias_l} "$name fingers differ from MBIAS"
}
require {[lindex $size(MFEED) 2] == 1} "MFEED must have one finger"
device hb_regulator_bias_dummy sg13_lv_pmos $bias_w $bias_l 1 conn_gates 0

device hb_regulator_select sg13_lv_nmos [finger_w MSELD] [lindex $size(MSELD) 1] 1
require {$size(MSELD) eq $size(MSELL)} "MSELD and MSELL differ"

set load_n [lindex $size(MLOAD1) 2]
require {$size(MLOAD1) eq $size(MLOAD2)} "MLOAD1 and MLOAD2 differ"
require {$load_n % 2 == 0} "MLOAD1 needs an even number of fingers"
set load_order [concat {*}[lrepeat [expr {$load_n / 2}] {B A A B}]]
set load_nf [llength $load_order]
set load_w [finger_w MLOAD1]
set load_l [lindex $size(MLOAD1) 1]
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

# Stack the rows, rails and tracks from the bottom tie rail up
set row_b 4.55
set tallest 0
foreach cell {hb_regulator_select hb_regulator_stack hb_regulator_floor} {
    set tallest [expr {max($tallest, [height $cell])}]
}
set g1 [grid5 [expr {$row_b + $tallest + 0.55}]]
set vss_mid [expr {$g1 + 2.0}]
set l1 [expr {$vss_mid + 0.8}]
set row_load [expr {$l1 + 0.6}]
set load_top [expr {$row_load + [height hb_regulator_load]}]
set vddr_in [grid5 [expr {$load_top + 1.7}]]
set row_pitch 1.4
set row_in [expr {$vddr_in + 0.95}]
set in_top [expr {$row_in + 5 * $row_pitch + [height hb_regulator_input]}]
set plate_bottom 1.5
set cc_y [grid5 [expr {$plate_bottom + $cc_l / 2.0 + 0.6}]]
set vddr_a [grid5 [expr {max($in_top + 0.75, $plate_bottom + $cc_l + 1.2 + 0.7)}]]
set levels [dict create \
    vss_rail 0.25 \
    b6 1.0 b5 1.6 b4 2.2 b3 2.8 b2 3.4 b1 4.0 \
    g1 $g1 g3 [expr {$g1 + 1.2}] \
    vss_mid_rail $vss_mid l1 $l1 \
    vddr_in_rail $vddr_in \
    vddr_a_rail $vddr_a \
    a3 [expr {$vddr_a + 0.85}] a2 [expr {$vddr_a + 1.45}] a1 [expr {$vddr_a + 2.05}]]
set gap 0.4

# Place the input pair one finger a row, B A A B from the top, with a dummy row above and below
# The MIN1 rows (A) take their drain on the left and the MIN2 rows (B) on the right, so the
# mirror node stays at the left edge and the sink gate at the right edge of the pair.
puts "hb_regulator: placing the input pair and the loads"
set in_rows {}
for {set row 0} {$row < 6} {incr row} {
    lappend in_rows [place hb_regulator_input 1.8 [expr {$row_in + $row * $row_pitch}]]
}
lassign $in_rows dummy_low in_b_low in_a_low in_a_high in_b_high dummy_high
set in_left [contact_x $in_b_low 0]
set in_right [contact_x $in_b_low 1]
tie_dummy $dummy_low
tie_dummy $dummy_high
rail_stub $in_left [lindex [dict get $dummy_low sd] 0] [level_y vddr_in_rail]
rail_stub $in_left [lindex [dict get $dummy_high gate] 1] [level_y vddr_a_rail]

# Join the mirror drains in a Metal1 bar at the left edge
set edge_x [grid5 [expr {$in_left - 0.7}]]
set inner_x [grid5 [expr {$in_left - 0.35}]]
set mirror_low [contact_y $in_a_low]
set mirror_high [contact_y $in_a_high]
set mirror_y [grid5 [expr {($mirror_low + $mirror_high) / 2.0}]]
ear $in_left $edge_x $mirror_low
ear $in_left $edge_x $mirror_high
rect m1 [expr {$edge_x - 0.15}] [expr {$mirror_low - 0.1}] [expr {$edge_x + 0.15}] [expr {$mirror_high + 0.1}]
stack12 $edge_x $mirror_y

# Take the upper B source up to the tail track, the lower one under the pair to the right
set tail_high [contact_y $in_b_high]
ear $in_left $edge_x $tail_high
stack12 $edge_x $tail_high
vertical tail $edge_x $tail_high [level_y a2]
via 2 $edge_x [level_y a2]
tap tail a2 $edge_x

set tail_low [contact_y $in_b_low]
set under_y [contact_y $dummy_low]
ear $in_left $inner_x $tail_low
via 1 $inner_x $tail_low
rect m2 [expr {$inner_x - 0.15}] [expr {$under_y - 0.15}] [expr {$inner_x + 0.15}] [expr {$tail_low + 0.15}]

# Bring both sink-gate drains down the right edge to the track under the loads
set sink_x [grid5 [expr {$in_right + 0.6}]]
set tail_x [grid5 [expr {$in_right + 1.2}]]
set shift_x [grid5 [expr {$in_right + 1.8}]]
foreach row [list $in_b_low $in_b_high] {
    ear $in_right $sink_x [contact_y $row]
    stack12 $sink_x [contact_y $row]
}
vertical sink_gate $sink_x [contact_y $in_b_high] [level_y l1]
via 2 $sink_x [level_y l1]
tap sink_gate l1 $sink_x

# Join the A sources on the right to the tail line under the pair and up to the tail track
rect m1 [expr {$in_right + 0.15}] [expr {$mirror_low - 0.1}] [expr {$in_right + 0.45}] [expr {$mirror_high + 0.1}]
ear $in_right [expr {$in_right + 0.3}] $mirror_low
ear $in_right [expr {$in_right + 0.3}] $mirror_high
ear [expr {$in_right + 0.3}] $tail_x $mirror_y
stack12 $tail_x $mirror_y
rect m2 [expr {$inner_x - 0.15}] [expr {$under_y - 0.15}] [expr {$tail_x + 0.15}] [expr {$under_y + 0.15}]
via 2 $tail_x $under_y
vertical tail $tail_x $under_y [level_y a2]
via 2 $tail_x [level_y a2]
tap tail a2 $tail_x

# Interdigitate the loads B A A B under the pair, dummies at both ends
set dummy [place hb_regulator_load_dummy 1.0 $row_load]
tie_dummy $dummy
rail_stub [contact_x $dummy 0] [lindex [dict get $dummy sd] 0] [level_y vss_mid_rail]
set x [expr {[dict get $dummy right] + $gap + 0.15}]
set load [place hb_regulator_load $x $row_load]
set x [expr {[dict get $load right] + $gap + 0.15}]
set dummy [place hb_regulator_load_dummy $x $row_load]
tie_dummy $dummy
rail_stub [contact_x $dummy 1] [lindex [dict get $dummy sd] 0] [level_y vss_mid_rail]
set load_right [dict get $dummy right]

lassign [dict get $load sd] sd1 sd2
lassign [dict get $load gate] gate1 gate2
for {set j 0} {$j <= $load_nf} {incr j} {
    set xj [contact_x $load $j]
    if {$j % 2 == 1} {
        rail_stub $xj $sd1 [level_y vss_mid_rail]
    } else {
        set finger [lindex $load_order [expr {$j == $load_nf ? $j - 1 : $j}]]
        if {$finger eq "A"} {
            rect m1 [expr {$xj - 0.13}] $sd2 [expr {$xj + 0.13}] $gate2
        } else {
            stub sink_gate $xj $sd1 l1
        }
    }
}

# Bring the mirror down the left edge and across, above the left dummy, onto the gate line
set gate_line_y [gate_y $load]
set jog_y [grid5 [expr {$load_top + 0.45}]]
set gate_x [grid5 [expr {[contact_x $load 0] + 0.6}]]
vertical mirror $edge_x $mirror_y $jog_y
via 2 $edge_x $jog_y
rect m2 [expr {$edge_x - 0.15}] [expr {$jog_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$jog_y + 0.15}]
rect m2 [expr {$gate_x - 0.15}] [expr {$gate_line_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$jog_y + 0.15}]
via 1 $gate_x $gate_line_y

# Stacked sink and its replica side by side, one row each with shared middle diffusions
puts "hb_regulator: placing the sink, the reference select and the gate floor"

# Name the net of a stack contact; with an odd finger count the row starts on a drain
proc stack_role {j} {
    global sink_n
    if {$j <= $sink_n} {
        return [expr {($sink_n - $j) % 2 ? "upper" : "middle"}]
    }
    return [expr {($j - $sink_n) % 2 ? "vss" : "middle"}]
}

proc stack_row {x upper upper_level middle diode} {
    global sink_nf
    set row [place hb_regulator_stack $x $::row_b]
    lassign [dict get $row sd] sd1 sd2
    lassign [dict get $row gate] gate1 gate2
    for {set j 0} {$j <= $sink_nf} {incr j} {
        set xj [contact_x $row $j]
        switch [stack_role $j] {
            middle {stub $middle $xj $sd1 b4}
            upper {
                stub $upper $xj $sd1 $upper_level
                if {$diode} {
                    rect m1 [expr {$xj - 0.13}] $sd2 [expr {$xj + 0.13}] $gate2
                }
            }
            vss {rail_stub $xj $sd1 [level_y vss_rail]}
        }
    }
    return $row
}

set sink [stack_row 1.0 VVSS b6 sink_mid 0]
lassign [dict get $sink gate] gate1 gate2
set drop [expr {[dict get $sink right] + 0.6}]
rect m1 [expr {[contact_x $sink $sink_nf] - 0.1}] $gate1 [expr {$drop + 0.1}] $gate2
stub sink_gate $drop $gate2 g1
riser sink_gate $drop g1 l1

set replica [stack_row [expr {$drop + 1.2}] floor_replica b5 replica_mid 1]

# Reference select right of the replica
set x [expr {[dict get $replica right] + 2.5}]
set seld [place hb_regulator_select $x $row_b]
set x [expr {[dict get $seld right] + $gap + 0.45}]
set sell [place hb_regulator_select $x $row_b]
lassign [dict get $seld sd] sd1 sd2
lassign [dict get $seld gate] gate1 gate2
stub VREFD [contact_x $seld 0] $sd1 b1
stub reference [contact_x $seld 1] $sd1 b4
stub reference [contact_x $sell 0] $sd1 b4
stub VREFL [contact_x $sell 1] $sd1 b3
stub DEEP [finger_x $seld 0] $gate2 g1
stub DEEP_N [finger_x $sell 0] $gate2 g3
port_label VREFD m2 [contact_x $seld 0] [level_y b1]
port_label VREFL m2 [contact_x $sell 1] [level_y b3]
port_label DEEP m2 [finger_x $seld 0] [level_y g1]
port_label DEEP_N m2 [finger_x $sell 0] [level_y g3]

# Strap the pair's gates, and drop the reference from the B rows to the switches
set reference_x [grid5 [expr {([contact_x $seld 1] + [contact_x $sell 0]) / 2.0}]]
set sense_x [grid5 [expr {$reference_x - 3.0}]]
gate_strap [list $in_a_low $in_a_high] $sense_x
port_label VSENSE m2 $sense_x [gate_y $in_a_high]
gate_strap [list $in_b_low $in_b_high] $reference_x
via 2 $reference_x [gate_y $in_b_low]
vertical reference $reference_x [gate_y $in_b_low] [level_y b4]
via 2 $reference_x [level_y b4]
tap reference b4 $reference_x

# Gate floor, follower and level shift side by side on one gate line
set x [expr {[dict get $sell right] + 1.2}]
set floor [place hb_regulator_floor $x $row_b]
set x [expr {[dict get $floor right] + $gap + 0.15}]
set shift [place hb_regulator_floor $x $row_b]
lassign [dict get $floor sd] sd1 sd2
lassign [dict get $floor gate] gate1 gate2
stub VDDR [contact_x $floor 0] $sd1 b1
stub sink_gate [contact_x $floor 1] $sd1 b3
stub floor_shift [contact_x $shift 0] $sd1 b2
stub floor_replica [contact_x $shift 1] $sd1 b5
rect m1 [expr {[finger_x $floor 0] - 0.1}] $gate1 [expr {[finger_x $shift 0] + 0.1}] $gate2
rect m1 [expr {[contact_x $shift 0] - 0.13}] $sd1 [finger_x $shift 0] $gate2
riser sink_gate [expr {[contact_x $floor 1] + 0.6}] b3 l1
riser VDDR $tail_x b1 vddr_in_rail
riser floor_shift $shift_x b2 a3

# Bias mirror in rows on one gate line each, packed into as few rows as fit beside the pair and the capacitor
# A device with an odd finger count takes a single finger at a row end (tail first, MFEED last in
# the lowest row), because only there does a drain need no neighbour.
puts "hb_regulator: placing the bias mirror and the Miller capacitor"
proc unit_slots {net count} {
    set slots {}
    if {$count % 2} {
        lappend slots [list single $net]
    }
    for {set i 0} {$i < $count / 2} {incr i} {
        lappend slots [list pair $net]
    }
    return $slots
}

proc slot_fingers {slots} {
    set count 0
    foreach slot $slots {
        incr count [expr {[lindex $slot 0] eq "pair" ? 2 : 1}]
    }
    return $count
}

set plate_half [expr {$cc_w / 2.0 + 0.6}]
set landing_x [grid5 [expr {$in_right + 2.6}]]
set cc_x [grid5 [expr {$landing_x + 0.9 + $plate_half}]]
set core_right [expr {$cc_x + $plate_half + 0.5}]
set bias_pitch [expr {$bias_l + 0.38}]
set heads [list [unit_slots tail [lindex $size(MTAIL) 2]] [unit_slots IBIAS [lindex $size(MBIAS) 2]]]
set ends [list [list {single floor_shift}] {}]

# Fit the rows inside the capacitor's right edge
# A row of n fingers and its two dummies ends 2.55 um right of n + 2 pitches, the block 0.5 um further.
set most [expr {int(($core_right - 3.05) / $bias_pitch) - 2}]
foreach head $heads end $ends {
    set most [expr {max($most, [slot_fingers $head] + [slot_fingers $end] + 2)}]
}
set bleed_n [lindex $size(MBLEED) 2]
set pairs_left [expr {$bleed_n / 2}]
for {set row 0} {$pairs_left > 0 || $row < 2} {incr row} {
    if {$row >= [llength $heads]} {
        lappend heads {}
        lappend ends {}
    }
    set slots [lindex $heads $row]
    set used [expr {[slot_fingers $slots] + [slot_fingers [lindex $ends $row]]}]
    for {} {$pairs_left > 0 && $used + 2 <= $most} {incr pairs_left -1} {
        lappend slots {pair VVSS}
        incr used 2
    }
    lset heads $row $slots
}
if {$bleed_n % 2} {
    lset ends end [concat [lindex $ends end] [list {single VVSS}]]
}

# Name the net of every contact of a row: a single at the start puts a drain at the row's edge
proc contact_roles {slots} {
    set roles {}
    set first 1
    foreach slot $slots {
        lassign $slot kind net
        if {$kind eq "pair"} {
            if {$first} {
                lappend roles VDDR
            }
            lappend roles $net VDDR
        } elseif {$first} {
            lappend roles $net VDDR
        } else {
            lappend roles $net
        }
        set first 0
    }
    return $roles
}

proc bias_row {cell y roles rail level} {
    global gap
    set dummy [place hb_regulator_bias_dummy 1.0 $y]
    tie_dummy $dummy
    rail_stub [contact_x $dummy 0] [lindex [dict get $dummy sd] 0] [level_y $rail]
    set row [place $cell [expr {[dict get $dummy right] + $gap + 0.15}] $y]
    set dummy [place hb_regulator_bias_dummy [expr {[dict get $row right] + $gap + 0.15}] $y]
    tie_dummy $dummy
    rail_stub [contact_x $dummy 1] [lindex [dict get $dummy sd] 0] [level_y $rail]

    lassign [dict get $row sd] sd1 sd2
    lassign [dict get $row gate] gate1 gate2
    foreach net $roles xj [dict get $row xs] {
        switch $net {
            VDDR {rail_stub $xj $sd1 [level_y $rail]}
            VVSS {stub VVSS $xj $sd1 $level}
            tail {stub tail $xj $sd1 a2}
            floor_shift {stub floor_shift $xj $sd1 a3}
            IBIAS {
                rect m1 [expr {$xj - 0.13}] $sd2 [expr {$xj + 0.13}] $gate2
                if {![info exists ::ibias_labelled]} {
                    port_label IBIAS m1 $xj [expr {($sd2 + $gate1) / 2.0 - 0.12}]
                    set ::ibias_labelled 1
                }
            }
        }
    }
    return [list $row [dict get $dummy right]]
}

set bias_rows {}
set bleed_xs {}
set bias_right 0
set y [expr {[level_y a1] + 0.55}]
set rail vddr_a_rail
set level a1
foreach head $heads end $ends {
    set index [llength $bias_rows]
    set roles [contact_roles [concat $head $end]]
    set cell hb_regulator_bias_$index
    device $cell sg13_lv_pmos $bias_w $bias_l [expr {[llength $roles] - 1}]
    lassign [bias_row $cell $y $roles $rail $level] row right
    lappend bias_rows $row
    set bias_right [expr {max($bias_right, $right)}]
    foreach net $roles xj [dict get $row xs] {
        if {$net eq "VVSS"} {
            lappend bleed_xs $xj
        }
    }

    # Open the next row's band: its rail, its bleed track, then the row
    set rail_y [grid5 [expr {$y + [height $cell] + 0.75}]]
    set rail vddr_[expr {$index + 1}]_rail
    set level c[expr {$index + 1}]
    dict set levels $rail $rail_y
    dict set levels $level [expr {$rail_y + 0.85}]
    set y [expr {$rail_y + 1.4}]
}
set well_top [expr {[lindex [dict get [lindex $bias_rows end] sd] 0] + 1.3}]

# Join the gate lines over the first finger, and the bleed tracks beside the first bleed drain
set join_x [finger_x [lindex $bias_rows 0] 0]
foreach row $bias_rows {
    stack12 $join_x [gate_y $row]
}
vertical IBIAS $join_x [gate_y [lindex $bias_rows 0]] [gate_y [lindex $bias_rows end]]
set bleed_x [expr {[tcl::mathfunc::min {*}$bleed_xs] + 0.6}]
set levels_up [list a1]
for {set index 1} {$index < [llength $bias_rows]} {incr index} {
    lappend levels_up c$index
}
vertical VVSS $bleed_x [level_y a1] [level_y [lindex $levels_up end]]
foreach level $levels_up {
    via 2 $bleed_x [level_y $level]
    tap VVSS $level $bleed_x
}
port_label VVSS m2 [expr {$bleed_x + 0.6}] [level_y a1]

# Miller capacitor right of the pair and the loads, below the bias rows
load hb_regulator_cc
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cc_w l $cc_l doports 0]]
load $draft
box values ${cc_x}um ${cc_y}um ${cc_x}um ${cc_y}um
getcell hb_regulator_cc child 0 0
set plate_left [expr {$cc_x - $plate_half}]
set plate_top [expr {$cc_y + $cc_l / 2.0 + 0.6}]
set block_right [expr {max($bias_right, $cc_x + $plate_half) + 0.5}]

# Take the bottom plate out at both left corners on Metal5, down to the VVSS tracks
set tab_x [grid5 [expr {$plate_left - 0.5}]]
foreach level {b6 a1} inside [list [expr {$plate_bottom + 1.0}] [expr {$plate_top - 1.0}]] {
    set y [level_y $level]
    rect m5 [expr {$tab_x - 0.25}] [expr {min($y - 0.25, $inside)}] [expr {$plate_left + 0.5}] [expr {max($y + 0.25, $inside)}]
    via 4 $tab_x $y 0.25 0.25
    via 3 $tab_x $y 0.25 0.25
    via 2 $tab_x $y 0.15 0.25
    tap VVSS $level $tab_x
}

# Take the top plate out to the left in TopMetal1, down to the sink-gate track
set top_y [level_y l1]
rect m6 [expr {$landing_x - 0.9}] [expr {$top_y - 0.9}] [expr {$cc_x - $cc_w / 2.0 + 0.5}] [expr {$top_y + 0.9}]
square via5 $landing_x $top_y 0.31
square m5 $landing_x $top_y 0.35
via 4 $landing_x $top_y 0.25 0.35
via 3 $landing_x $top_y 0.25 0.25
via 2 $landing_x $top_y 0.15 0.25
tap sink_gate l1 $landing_x

# Tracks
draw_tracks

# Wells, tie rails, and the straps that join the rails at the left edge
set in_well_right [expr {$tail_x + 0.7}]
rect nwell 0.6 [expr {$vddr_in - 0.65}] $in_well_right [expr {$vddr_a + 0.6}]
rect nwell 0.4 [expr {$vddr_a - 0.65}] [expr {$block_right - 0.5}] $well_top
tie_rail n 1.0 [expr {$in_well_right - 0.4}] $vddr_in
set bias_rails [list $vddr_a]
for {set index 1} {$index < [llength $bias_rows]} {incr index} {
    lappend bias_rails [level_y vddr_${index}_rail]
}
foreach y $bias_rails {
    tie_rail n 0.8 [expr {$block_right - 0.9}] $y
    rect m1 0.2 [expr {$y - 0.25}] 0.8 [expr {$y + 0.25}]
}
tie_rail p 0.8 [expr {$block_right - 0.4}] [level_y vss_rail]
tie_rail p 0.8 [expr {$load_right + 0.4}] $vss_mid
rect m1 0.2 [expr {$vddr_in - 0.25}] 1.0 [expr {$vddr_in + 0.25}]
rect m1 0.2 [expr {$vddr_in - 0.25}] 0.5 [expr {[lindex $bias_rails end] + 0.25}]
rect m1 0.2 0.0 0.8 0.5
rect m1 0.2 [expr {$vss_mid - 0.25}] 0.8 [expr {$vss_mid + 0.25}]
rect m1 0.2 0.0 0.5 [expr {$vss_mid + 0.25}]
port_label VDDR m1 1.0 $vddr_a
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
