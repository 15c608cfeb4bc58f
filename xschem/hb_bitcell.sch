v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell, NMOS bulks on VSUB so that raising VVSS back-biases them} -200 -360 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=BL}
C {iopin.sym} -400 -270 0 1 {name=p2 lab=BLB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -210 0 1 {name=p4 lab=Q}
C {iopin.sym} -400 -180 0 1 {name=p5 lab=QB}
C {iopin.sym} -400 -150 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 1 {name=p7 lab=VVSS}
C {iopin.sym} -400 -90 0 1 {name=p8 lab=VSUB}
T {pull-up: thick oxide, since VSS rising barely cuts the off pull-up's leakage} -200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=MPU1 l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.057p as=0.057p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -80 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} -80 -170 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -80 -200 0 1 {name=l4 lab=VDD}
T {pull-down: beta ratio 1.5 over the pass gate for read stability} -200 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -60 0 0 {name=MPD1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.057p as=0.057p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -80 -90 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -120 -60 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -80 -30 0 1 {name=l7 lab=VVSS}
C {lab_pin.sym} -80 -60 0 1 {name=l8 lab=VSUB}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPU2 l=0.40u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.057p as=0.057p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MPD2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.057p as=0.057p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -90 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 180 -60 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=VVSS}
C {lab_pin.sym} 220 -60 0 1 {name=l16 lab=VSUB}
T {pass gates: minimum length, 0.20 um sets the cell ratio} -200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 120 0 0 {name=MPG1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.038p as=0.038p pd=0.78u ps=0.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -80 90 0 1 {name=l17 lab=BL}
C {lab_pin.sym} -120 120 0 0 {name=l18 lab=WL}
C {lab_pin.sym} -80 150 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -80 120 0 1 {name=l20 lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MPG2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.038p as=0.038p pd=0.78u ps=0.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 90 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 180 120 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 220 150 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 220 120 0 1 {name=l24 lab=VSUB}
