v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 80 0 0 {name=p3 lab=WL}
C {ipin.sym} -200 120 0 0 {name=p4 lab=SL}
C {ipin.sym} -200 160 0 0 {name=p5 lab=SLB}
C {iopin.sym} -200 200 0 0 {name=p6 lab=MML}
C {iopin.sym} -200 240 0 0 {name=p7 lab=SML}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=DB}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {store pull-up, minimum so the access nMOS overwrites it} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MN1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 70 0 1 {name=l5 sig_type=std_logic lab=D}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=DB}
C {lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {store pull-down, same width as the access nMOS} 420 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=MP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=DB}
C {lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {store pull-up, minimum so the access nMOS overwrites it} 680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=MN2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 70 0 1 {name=l13 sig_type=std_logic lab=DB}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {store pull-down, same width as the access nMOS} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MA1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=BL}
C {lab_pin.sym} 180 320 0 0 {name=l18 sig_type=std_logic lab=WL}
C {lab_pin.sym} 220 350 0 1 {name=l19 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {access, twice the pull-up width for writability at sf_cold} 160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 320 0 0 {name=MA2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 290 0 1 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 440 320 0 0 {name=l22 sig_type=std_logic lab=WL}
C {lab_pin.sym} 480 350 0 1 {name=l23 sig_type=std_logic lab=DB}
C {lab_pin.sym} 480 320 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {access, twice the pull-up width for writability at sf_cold} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MT1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 290 0 1 {name=l25 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 700 320 0 0 {name=l26 sig_type=std_logic lab=D}
C {lab_pin.sym} 740 350 0 1 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 740 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {compare gate passing SLB when D is 1, near minimum to load SLB lightly} 680 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 320 0 0 {name=MT2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 290 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 960 320 0 0 {name=l30 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1000 350 0 1 {name=l31 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 1000 320 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {compare gate passing SLB when D is 1, full swing at X} 940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MT3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 510 0 1 {name=l33 sig_type=std_logic lab=SL}
C {lab_pin.sym} 180 540 0 0 {name=l34 sig_type=std_logic lab=DB}
C {lab_pin.sym} 220 570 0 1 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 540 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {compare gate passing SL when D is 0, near minimum to load SL lightly} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 540 0 0 {name=MT4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 510 0 1 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 440 540 0 0 {name=l38 sig_type=std_logic lab=D}
C {lab_pin.sym} 480 570 0 1 {name=l39 sig_type=std_logic lab=SL}
C {lab_pin.sym} 480 540 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {compare gate passing SL when D is 0, full swing at X} 420 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=MS
l=0.5u
w=0.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 510 0 1 {name=l41 sig_type=std_logic lab=MML}
C {lab_pin.sym} 700 540 0 0 {name=l42 sig_type=std_logic lab=X}
C {lab_pin.sym} 740 570 0 1 {name=l43 sig_type=std_logic lab=SML}
C {lab_pin.sym} 740 540 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {share transistor, L = 0.5 um for its lower Vt, narrow because its gate is most of the search-line load of a mismatching cell} 680 590 0 0 0.2 0.2 {}
T {X = D.SLB + DB.SL, so X is low while both search lines are low} -200 -120 0 0 0.3 0.3 {}
