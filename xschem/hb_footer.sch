v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Footer switch and VVSS clamp} -500 -560 0 0 0.3 0.3 {}
C {iopin.sym} -700 -480 0 1 {name=p1 lab=VVSS}
C {ipin.sym} -700 -450 0 0 {name=p2 lab=SLEEP}
C {iopin.sym} -700 -420 0 1 {name=p3 lab=VDD}
C {iopin.sym} -700 -390 0 1 {name=p4 lab=VSS}
T {footer: thick oxide for its low leakage at the level, 16 fingers of 10 um for 20 mV of read bounce at ss} -500 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -320 0 0 {name=MFOOT l=0.45u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X
ad=30.4p as=33.4p pd=166.08u ps=186.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -380 -350 0 1 {name=l1 lab=VVSS}
C {lab_pin.sym} -420 -320 0 0 {name=l2 lab=footer_gate}
C {lab_pin.sym} -380 -290 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -380 -320 0 1 {name=l4 lab=VSS}
T {on while SLEEP is low} -290 -340 0 0 0.2 0.2 {}
T {driver: minimum size, its leakage counts as array current} -500 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -150 0 0 {name=MDRVP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.1005p as=0.1005p pd=1.34u ps=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -380 -180 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -420 -150 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} -380 -120 0 1 {name=l7 lab=footer_gate}
C {lab_pin.sym} -380 -150 0 1 {name=l8 lab=VDD}
T {turns the footer on within 10 ns at ss} -290 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -20 0 0 {name=MDRVN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.1005p as=0.1005p pd=1.34u ps=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -380 -50 0 1 {name=l9 lab=footer_gate}
C {lab_pin.sym} -420 -20 0 0 {name=l10 lab=SLEEP}
C {lab_pin.sym} -380 10 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -380 -20 0 1 {name=l12 lab=VSS}
T {clamp: a long thick-oxide diode that conducts tens of nanoamps near 0.65 V and under 1 nA at 0.4 V} -500 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 150 0 0 {name=MCLAMP l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -380 120 0 1 {name=l13 lab=VVSS}
C {lab_pin.sym} -420 150 0 0 {name=l14 lab=VVSS}
C {lab_pin.sym} -380 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -380 150 0 1 {name=l16 lab=VSS}
T {limits VVSS if the reference is lost high} -290 130 0 0 0.2 0.2 {}
