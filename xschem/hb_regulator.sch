v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Retention regulator: nanoamp Miller OTA driving the VVSS sink} -700 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -900 -900 0 1 {name=p1 lab=VVSS}
C {ipin.sym} -900 -870 0 0 {name=p2 lab=VSENSE}
C {ipin.sym} -900 -840 0 0 {name=p3 lab=VREFL}
C {ipin.sym} -900 -810 0 0 {name=p4 lab=VREFD}
C {ipin.sym} -900 -780 0 0 {name=p5 lab=DEEP}
C {ipin.sym} -900 -750 0 0 {name=p6 lab=DEEP_N}
C {iopin.sym} -900 -720 0 1 {name=p7 lab=IBIAS}
C {iopin.sym} -900 -690 0 1 {name=p8 lab=VDDR}
C {iopin.sym} -900 -660 0 1 {name=p9 lab=VSS}
T {bias mirror: 0.5 nA per 0.5/4 um finger, long channels for matching at nanoamps} -700 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -850 0 0 {name=MBIAS l=4u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.19p as=0.19p pd=1.76u ps=1.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -580 -880 0 1 {name=l1 lab=VDDR}
C {lab_pin.sym} -620 -850 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -580 -820 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} -580 -850 0 1 {name=l4 lab=VDDR}
T {master, carries the 1 nA drawn from IBIAS} -490 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -720 0 0 {name=MTAIL l=4u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.285p as=0.285p pd=2.64u ps=2.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -580 -750 0 1 {name=l5 lab=VDDR}
C {lab_pin.sym} -620 -720 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} -580 -690 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -580 -720 0 1 {name=l8 lab=VDDR}
T {1.5 nA tail: with CC it slews VVSS at 5.5 mV/us, enough for a start from the clamp} -490 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -590 0 0 {name=MBLEED l=4u w=11u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X
ad=2.09p as=2.165p pd=19.36u ps=20.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -580 -620 0 1 {name=l9 lab=VDDR}
C {lab_pin.sym} -620 -590 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} -580 -560 0 1 {name=l11 lab=VVSS}
C {lab_pin.sym} -580 -590 0 1 {name=l12 lab=VDDR}
T {11 nA bleed: sets the sink's gm, so the second pole clears the crossover with four banks at ss 0 C} -490 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -460 0 0 {name=MFEED l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.17p as=0.095p pd=1.68u ps=0.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -580 -490 0 1 {name=l13 lab=VDDR}
C {lab_pin.sym} -620 -460 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} -580 -430 0 1 {name=l15 lab=floor_shift}
C {lab_pin.sym} -580 -460 0 1 {name=l16 lab=VDDR}
T {0.5 nA into the floor generator} -490 -480 0 0 0.2 0.2 {}
T {input pair: 2 x 0.3/24 um, long for matching, narrow for a high current density} 800 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -850 0 0 {name=MIN1 l=24u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.114p pd=2.56u ps=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -880 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 880 -850 0 0 {name=l18 lab=VSENSE}
C {lab_pin.sym} 920 -820 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 920 -850 0 1 {name=l20 lab=VDDR}
T {senses VVSS on the mirror side, so the output follows VVSS} 1010 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -720 0 0 {name=MIN2 l=24u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.114p as=0.114p pd=1.36u ps=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -750 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 880 -720 0 0 {name=l22 lab=reference}
C {lab_pin.sym} 920 -690 0 1 {name=l23 lab=sink_gate}
C {lab_pin.sym} 920 -720 0 1 {name=l24 lab=VDDR}
T {selected reference} 1010 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -590 0 0 {name=MLOAD1 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=0.76p pd=9.36u ps=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -620 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 880 -590 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 920 -560 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 -590 0 1 {name=l28 lab=VSS}
T {thick-oxide loads, 16 um2 each: small, so the mirror pole sits well above the loop's crossover} 1010 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -460 0 0 {name=MLOAD2 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.76p as=0.76p pd=4.76u ps=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -490 0 1 {name=l29 lab=sink_gate}
C {lab_pin.sym} 880 -460 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 920 -430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 -460 0 1 {name=l32 lab=VSS}
T {sink: two stacked 2.5 um devices, small so that its gate sits above 0.15 V at ff 70 C} -700 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -270 0 0 {name=MSINK1 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.55p as=0.475p pd=5.2u ps=4.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -580 -300 0 1 {name=l33 lab=VVSS}
C {lab_pin.sym} -620 -270 0 0 {name=l34 lab=sink_gate}
C {lab_pin.sym} -580 -240 0 1 {name=l35 lab=sink_mid}
C {lab_pin.sym} -580 -270 0 1 {name=l36 lab=VSS}
T {the stack halves the drain-induced loss of gain} -490 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -140 0 0 {name=MSINK2 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.475p as=0.55p pd=4.4u ps=5.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -580 -170 0 1 {name=l37 lab=sink_mid}
C {lab_pin.sym} -620 -140 0 0 {name=l38 lab=sink_gate}
C {lab_pin.sym} -580 -110 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -580 -140 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -220 0 0 {name=CC model=cap_cmim w=13.5e-6 l=13.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -250 0 1 {name=l41 lab=sink_gate}
C {lab_pin.sym} 900 -190 0 1 {name=l42 lab=VVSS}
T {Miller capacitor, 275 fF: six times the mirror node, so the mirror pole stays clear of the crossover} 1010 -240 0 0 0.2 0.2 {}
T {gate floor: the sink's replica at 0.5 nA sits about 100 mV below the bleed operating point} -700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 50 0 0 {name=MSHIFT l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -580 20 0 1 {name=l43 lab=floor_shift}
C {lab_pin.sym} -620 50 0 0 {name=l44 lab=floor_shift}
C {lab_pin.sym} -580 80 0 1 {name=l45 lab=floor_replica}
C {lab_pin.sym} -580 50 0 1 {name=l46 lab=VSS}
T {level shift, matched to MFLOOR} -490 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 180 0 0 {name=MREP1 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.55p as=0.475p pd=5.2u ps=4.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -580 150 0 1 {name=l47 lab=floor_replica}
C {lab_pin.sym} -620 180 0 0 {name=l48 lab=floor_replica}
C {lab_pin.sym} -580 210 0 1 {name=l49 lab=replica_mid}
C {lab_pin.sym} -580 180 0 1 {name=l50 lab=VSS}
T {replica of MSINK1} -490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 310 0 0 {name=MREP2 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.475p as=0.55p pd=4.4u ps=5.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -580 280 0 1 {name=l51 lab=replica_mid}
C {lab_pin.sym} -620 310 0 0 {name=l52 lab=floor_replica}
C {lab_pin.sym} -580 340 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} -580 310 0 1 {name=l54 lab=VSS}
T {replica of MSINK2} -490 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MFLOOR l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 20 0 1 {name=l55 lab=VDDR}
C {lab_pin.sym} 880 50 0 0 {name=l56 lab=floor_shift}
C {lab_pin.sym} 920 80 0 1 {name=l57 lab=sink_gate}
C {lab_pin.sym} 920 50 0 1 {name=l58 lab=VSS}
T {follower: sources current only when the gate falls to the floor} 1010 30 0 0 0.2 0.2 {}
T {reference select: the levels are 0.4 V at most, so an NMOS alone passes them} 800 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 230 0 0 {name=MSELD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 200 0 1 {name=l59 lab=VREFD}
C {lab_pin.sym} 880 230 0 0 {name=l60 lab=DEEP}
C {lab_pin.sym} 920 260 0 1 {name=l61 lab=reference}
C {lab_pin.sym} 920 230 0 1 {name=l62 lab=VSS}
T {deep level} 1010 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MSELL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 330 0 1 {name=l63 lab=VREFL}
C {lab_pin.sym} 880 360 0 0 {name=l64 lab=DEEP_N}
C {lab_pin.sym} 920 390 0 1 {name=l65 lab=reference}
C {lab_pin.sym} 920 360 0 1 {name=l66 lab=VSS}
T {light level} 1010 340 0 0 0.2 0.2 {}
