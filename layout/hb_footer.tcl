# Footer switch and VVSS clamp

# Device sizes
# The footer's 160 um keeps the read bounce of 16 cells near 20 mV at ss. The
# generator takes the width of one finger, so footer_w is 160 um over 16.
set footer_w 10
set footer_l 0.45
set footer_nf 16
# The driver is minimum size because its leakage counts as array current.
set driver_w 0.15
set driver_l 0.13
# A long, narrow thick-oxide diode draws about 1 nA at the deep level at ff and
# 70 C, and some 60 nA near 0.65 V.
set clamp_w 0.3
set clamp_l 6

# Placement in um from the footer's centre
set driver_x -11.0
set pmos_y 5.2
set nmos_y 3.2
set clamp_x 12.5
set clamp_y 2.0

# Footer geometry as the generator draws it at these sizes. The offsets used
# for the driver and clamp pads further down are the generator's too.
set pitch [expr {$footer_l + 0.38}]
set strip_first [expr {-$pitch * $footer_nf / 2.0}]
set ring_x 7.15
set gate_row {5.075 5.365}

# Straps on Metal2 over the footer
set vss_strap {-4.75 -0.25}
set vvss_strap {0.25 4.75}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 $x1 $y1 $x2 $y2
}

# The kit's generator draws at the origin, so each device is drawn in a cell of
# its own and placed by its origin.
proc device {name kind x y parameters} {
    load $name
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $parameters {doports 0}]
    load hb_footer
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
}

# Substrate or well tap along a contact row, Metal1 over it
proc tap {contact diffusion x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    box values [expr {$x1 - 0.07}]um [expr {$y1 - 0.07}]um [expr {$x2 + 0.07}]um [expr {$y2 + 0.07}]um
    paint $diffusion
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

proc pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

load hb_footer
snap internal

# Draw the footer with its guard ring and gate contacts at both ends
device hb_footer_switch sg13_hv_nmos 0 0 [list w $footer_w l $footer_l nf $footer_nf \
    guard 1 topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100]

# Tie alternate strips to the VSS and VVSS straps
for {set k 0} {$k <= $footer_nf} {incr k} {
    set x [expr {$strip_first + $k * $pitch}]
    if {$k % 2 == 0} {
        via1 [expr {$x - 0.1}] [expr {[lindex $vss_strap 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $vss_strap 1] - 0.1}]
    } else {
        via1 [expr {$x - 0.1}] [expr {[lindex $vvss_strap 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $vvss_strap 1] - 0.1}]
    }
}

# Lay the VSS strap across the block and the VVSS strap out to the clamp
set east_end [expr {$clamp_x + 3.6}]
set west_end [expr {$driver_x - 2.0}]
rect m2 $west_end [lindex $vss_strap 0] $east_end [lindex $vss_strap 1]
set vvss_east [expr {$clamp_x - 2.7}]
rect m2 [expr {$strip_first - 0.26}] [lindex $vvss_strap 0] $vvss_east [lindex $vvss_strap 1]

# Tie the guard ring to the VSS strap on both sides
foreach side {-1 1} {
    set x [expr {$side * $ring_x}]
    via1 [expr {$x - 0.1}] [expr {[lindex $vss_strap 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $vss_strap 1] - 0.1}]
    rect m1 [expr {$x - 0.11}] [expr {[lindex $vss_strap 0] + 0.05}] [expr {$x + 0.11}] [expr {[lindex $vss_strap 1] - 0.05}]
}

# Square off the lower gate row, whose via pads leave notches
set strip_last [expr {-$strip_first}]
rect m2 $strip_first [expr {-[lindex $gate_row 1]}] $strip_last [expr {-[lindex $gate_row 0]}]

# Place the driver inverter with its gates facing each other
device hb_footer_drvp sg13_lv_pmos $driver_x $pmos_y [list w $driver_w l $driver_l nf 1 \
    guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
device hb_footer_drvn sg13_lv_nmos $driver_x $nmos_y [list w $driver_w l $driver_l nf 1 \
    guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set nwell_top [expr {$pmos_y + 1.5}]
rect nwell [expr {$driver_x - 1.2}] [expr {$pmos_y - 0.6}] [expr {$driver_x + 1.2}] $nwell_top

# Join the driver gates and take SLEEP out to the west
set x $driver_x
rect m1 [expr {$x - 0.13}] [expr {$nmos_y + 0.155}] [expr {$x + 0.13}] [expr {$pmos_y - 0.155}]
set sleep_y [expr {($pmos_y + $nmos_y) / 2.0}]
rect m1 $west_end [expr {$sleep_y - 0.13}] [expr {$x + 0.13}] [expr {$sleep_y + 0.13}]

# Join the driver's east pads and run them to the footer's upper gate row
set out_x1 [expr {$x + 0.6}]
set out_x2 [expr {$x + 0.86}]
rect m1 [expr {$x + 0.155}] [expr {$pmos_y + 0.055}] $out_x2 [expr {$pmos_y + 0.215}]
rect m1 [expr {$x + 0.155}] [expr {$nmos_y - 0.215}] $out_x2 [expr {$nmos_y - 0.055}]
rect m1 $out_x1 [expr {$nmos_y - 0.215}] $out_x2 [expr {$pmos_y + 0.215}]
set gate_mid [expr {([lindex $gate_row 0] + [lindex $gate_row 1]) / 2.0}]
via1 [expr {$out_x1 + 0.03}] [expr {$gate_mid - 0.1}] [expr {$out_x2 - 0.03}] [expr {$gate_mid + 0.1}]
rect m2 [expr {$out_x1 - 0.05}] [lindex $gate_row 0] $strip_last [lindex $gate_row 1]

# Tap the well to VDD above the driver and the substrate to VSS below it
set ntap_y [expr {$pmos_y + 1.0}]
tap nsc nsd [expr {$x - 0.6}] [expr {$ntap_y - 0.08}] [expr {$x + 0.3}] [expr {$ntap_y + 0.08}]
rect m1 [expr {$x - 0.415}] [expr {$pmos_y + 0.055}] [expr {$x - 0.155}] [expr {$ntap_y + 0.08}]
rect m1 $west_end [expr {$ntap_y - 0.13}] [expr {$x + 0.35}] [expr {$ntap_y + 0.13}]
set ptap_y [expr {$nmos_y - 1.0}]
tap psc psd [expr {$x - 0.6}] [expr {$ptap_y - 0.08}] [expr {$x + 0.3}] [expr {$ptap_y + 0.08}]
rect m1 [expr {$x - 0.415}] -0.9 [expr {$x - 0.155}] [expr {$nmos_y - 0.055}]
via1 [expr {$x - 0.385}] -0.8 [expr {$x - 0.185}] -0.6

# Place the clamp and join its gate to its west end on VVSS
device hb_footer_clamp sg13_hv_nmos $clamp_x $clamp_y [list w $clamp_w l $clamp_l nf 1 \
    guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set x $clamp_x
set y $clamp_y
rect m1 [expr {$x - 3.32}] [expr {$y - 0.175}] [expr {$x - 2.8}] [expr {$y + 0.355}]
via1 [expr {$x - 3.16}] [expr {$y - 0.01}] [expr {$x - 2.96}] [expr {$y + 0.19}]

# Run the clamp source down through its substrate tap to the VSS strap
set clamp_tap_y [expr {$y - 1.3}]
tap psc psd [expr {$x - 2.5}] [expr {$clamp_tap_y - 0.08}] [expr {$x + 3.3}] [expr {$clamp_tap_y + 0.08}]
rect m1 [expr {$x + 3.06}] -0.9 [expr {$x + 3.32}] [expr {$y - 0.015}]
via1 [expr {$x + 3.09}] -0.8 [expr {$x + 3.29}] -0.6

# Label the ports in the schematic's order
pin VVSS 1 m2 [expr {$vvss_east - 1.0}] [lindex $vvss_strap 0] $vvss_east [lindex $vvss_strap 1]
pin SLEEP 2 m1 $west_end [expr {$sleep_y - 0.13}] [expr {$west_end + 0.5}] [expr {$sleep_y + 0.13}]
pin VDD 3 m1 $west_end [expr {$ntap_y - 0.13}] [expr {$west_end + 0.5}] [expr {$ntap_y + 0.13}]
pin VSS 4 m2 $west_end [lindex $vss_strap 0] [expr {$west_end + 1.0}] [lindex $vss_strap 1]

# Write both views
select top cell
puts "hb_footer: [box width] x [box height] um"
cd build/layout
writeall force
gds write hb_footer
cd ../..
quit -noprompt
