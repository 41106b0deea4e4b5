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
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=NA}
C {lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {nand pull-up} 680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MP2
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 70 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {nand pull-up} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MI1P
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 320 0 0 {name=l18 sig_type=std_logic lab=NA}
C {lab_pin.sym} 220 350 0 1 {name=l19 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 220 320 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {chain stage 1, fanout about 2.3} 160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 320 0 0 {name=MI1N
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 290 0 1 {name=l21 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 440 320 0 0 {name=l22 sig_type=std_logic lab=NA}
C {lab_pin.sym} 480 350 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 320 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {chain stage 1} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=MI2P
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 290 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 320 0 0 {name=l26 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 740 350 0 1 {name=l27 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 740 320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {chain stage 2, fanout about 2.1} 680 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=MI2N
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 290 0 1 {name=l29 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 960 320 0 0 {name=l30 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 1000 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {chain stage 2} 940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=MI3P
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 510 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 540 0 0 {name=l34 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 220 570 0 1 {name=l35 sig_type=std_logic lab=SL}
C {lab_pin.sym} 220 540 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {SL driver, about 40 fF of line and X nodes, kept small to limit crowbar charge as EVAL falls} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=MI3N
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 510 0 1 {name=l37 sig_type=std_logic lab=SL}
C {lab_pin.sym} 440 540 0 0 {name=l38 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 480 570 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 540 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {SL driver, pulls the line below 0.2 V before PRE rises} 420 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 540 0 0 {name=MBP
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 510 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 540 0 0 {name=l42 sig_type=std_logic lab=D}
C {lab_pin.sym} 740 570 0 1 {name=l43 sig_type=std_logic lab=DN}
C {lab_pin.sym} 740 540 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {key inverter for the SLB side} 680 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 540 0 0 {name=MBN
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 510 0 1 {name=l45 sig_type=std_logic lab=DN}
C {lab_pin.sym} 960 540 0 0 {name=l46 sig_type=std_logic lab=D}
C {lab_pin.sym} 1000 570 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 540 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {key inverter for the SLB side} 940 590 0 0 0.2 0.2 {}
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
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 730 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 760 0 0 {name=l58 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 740 790 0 1 {name=l59 sig_type=std_logic lab=NB}
C {lab_pin.sym} 740 760 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {nand pull-up} 680 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 760 0 0 {name=MP4
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 730 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 760 0 0 {name=l62 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1000 790 0 1 {name=l63 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1000 760 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {nand pull-up} 940 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MJ1P
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 950 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 980 0 0 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 1010 0 1 {name=l67 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 220 980 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {chain stage 1, fanout about 2.3} 160 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 980 0 0 {name=MJ1N
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 950 0 1 {name=l69 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 440 980 0 0 {name=l70 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 1010 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 980 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {chain stage 1} 420 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 980 0 0 {name=MJ2P
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 950 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 980 0 0 {name=l74 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 740 1010 0 1 {name=l75 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 740 980 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {chain stage 2, fanout about 2.1} 680 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 980 0 0 {name=MJ2N
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 950 0 1 {name=l77 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 960 980 0 0 {name=l78 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1000 1010 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 980 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {chain stage 2} 940 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MJ3P
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1170 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l82 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 220 1230 0 1 {name=l83 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 220 1200 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {SLB driver, about 40 fF of line and X nodes, kept small to limit crowbar charge as EVAL falls} 160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=MJ3N
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 1170 0 1 {name=l85 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 440 1200 0 0 {name=l86 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 480 1230 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {SLB driver, pulls the line below 0.2 V before PRE rises} 420 1250 0 0 0.2 0.2 {}
