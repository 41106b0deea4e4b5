v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=EVAL}
C {opin.sym} -200 80 0 0 {name=p3 lab=SL}
C {opin.sym} -200 120 0 0 {name=p4 lab=SLB}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=NA}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=A1}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {nand, stacked nMOS doubled} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MN2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 70 0 1 {name=l5 sig_type=std_logic lab=A1}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {nand, stacked nMOS doubled} 420 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=MP1
l=0.13u
w=0.35u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=NA}
C {lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {nand pull-up, sets only the SL fall, which has slack before PRE} 680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MP2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 70 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {nand pull-up, kept small, D never falls while EVAL is high} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MLP
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 320 0 0 {name=l34 sig_type=std_logic lab=NA}
C {lab_pin.sym} 220 350 0 1 {name=l35 sig_type=std_logic lab=SL}
C {lab_pin.sym} 220 320 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {SL pull-up, about 37 fF (SLB 40 fF) of line and X nodes over 16 extracted words plus the column wire, sets the last 10% of the rise and so the match delay} 160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 320 0 0 {name=MLN
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 290 0 1 {name=l37 sig_type=std_logic lab=SL}
C {lab_pin.sym} 440 320 0 0 {name=l38 sig_type=std_logic lab=NA}
C {lab_pin.sym} 480 350 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {SL pull-down, small, only has to bring the line below 0.2 V before PRE rises} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 540 0 0 {name=MBP
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 510 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 540 0 0 {name=l42 sig_type=std_logic lab=D}
C {lab_pin.sym} 740 570 0 1 {name=l43 sig_type=std_logic lab=DN}
C {lab_pin.sym} 740 540 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {key inverter, small, settles long before EVAL and loads the data latch} 680 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 540 0 0 {name=MBN
l=0.13u
w=0.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 510 0 1 {name=l45 sig_type=std_logic lab=DN}
C {lab_pin.sym} 960 540 0 0 {name=l46 sig_type=std_logic lab=D}
C {lab_pin.sym} 1000 570 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 540 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {key inverter, small, drives two nand inputs} 940 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MN3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 1 {name=l49 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 760 0 0 {name=l50 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 220 790 0 1 {name=l51 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 760 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {nand, stacked nMOS doubled} 160 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 760 0 0 {name=MN4
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 730 0 1 {name=l53 sig_type=std_logic lab=B1}
C {lab_pin.sym} 440 760 0 0 {name=l54 sig_type=std_logic lab=DN}
C {lab_pin.sym} 480 790 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 760 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {nand, stacked nMOS doubled} 420 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 760 0 0 {name=MP3
l=0.13u
w=0.35u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 730 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 760 0 0 {name=l58 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 740 790 0 1 {name=l59 sig_type=std_logic lab=NB}
C {lab_pin.sym} 740 760 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {nand pull-up, sets only the SLB fall, which has slack before PRE} 680 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 760 0 0 {name=MP4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 730 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 760 0 0 {name=l62 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1000 790 0 1 {name=l63 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1000 760 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {nand pull-up, kept small, DN never falls while EVAL is high} 940 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MRP
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 950 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 980 0 0 {name=l82 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 1010 0 1 {name=l83 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 220 980 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {SLB pull-up, same load and sizing as the SL side} 160 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 980 0 0 {name=MRN
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 950 0 1 {name=l85 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 440 980 0 0 {name=l86 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 1010 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 980 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {SLB pull-down, small, only has to bring the line below 0.2 V before PRE rises} 420 1030 0 0 0.2 0.2 {}
