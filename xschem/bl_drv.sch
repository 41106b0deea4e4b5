v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=WEN}
C {opin.sym} -200 80 0 0 {name=p3 lab=BL}
C {opin.sym} -200 120 0 0 {name=p4 lab=BLB}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MDP
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {data inverter, near minimum, drives one nand input} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MDN
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 70 0 1 {name=l5 sig_type=std_logic lab=DN}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {data inverter, minimum, keeps the load on D small} 420 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MNA1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=NA}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=A1}
C {lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {nand, stacked nMOS doubled, WEN nearest the output because it arrives last} 680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=MNA2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 70 0 1 {name=l13 sig_type=std_logic lab=A1}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {nand, stacked nMOS doubled} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPA1
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 320 0 0 {name=l18 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 220 350 0 1 {name=l19 sig_type=std_logic lab=NA}
C {lab_pin.sym} 220 320 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {nand pull-up, drives only the 2 um output inverter} 160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 320 0 0 {name=MPA2
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 290 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 320 0 0 {name=l22 sig_type=std_logic lab=D}
C {lab_pin.sym} 480 350 0 1 {name=l23 sig_type=std_logic lab=NA}
C {lab_pin.sym} 480 320 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {nand pull-up, drives only the 2 um output inverter} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=MLP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 290 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 320 0 0 {name=l26 sig_type=std_logic lab=NA}
C {lab_pin.sym} 740 350 0 1 {name=l27 sig_type=std_logic lab=BL}
C {lab_pin.sym} 740 320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {BL pull-up, about 20 fF of line, the cell's own pull-up completes the high side} 680 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=MLN
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 290 0 1 {name=l29 sig_type=std_logic lab=BL}
C {lab_pin.sym} 960 320 0 0 {name=l30 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1000 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {BL pull-down, over 2.5 times the 0.3 um access device so the low side reaches the cell near ground} 940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MNB1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 510 0 1 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 540 0 0 {name=l34 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 220 570 0 1 {name=l35 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 540 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {nand, stacked nMOS doubled, WEN nearest the output because it arrives last} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=MNB2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 510 0 1 {name=l37 sig_type=std_logic lab=B1}
C {lab_pin.sym} 440 540 0 0 {name=l38 sig_type=std_logic lab=DN}
C {lab_pin.sym} 480 570 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 540 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {nand, stacked nMOS doubled} 420 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 540 0 0 {name=MPB1
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 510 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 540 0 0 {name=l42 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 740 570 0 1 {name=l43 sig_type=std_logic lab=NB}
C {lab_pin.sym} 740 540 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {nand pull-up, drives only the 2 um output inverter} 680 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 540 0 0 {name=MPB2
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 510 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 540 0 0 {name=l46 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1000 570 0 1 {name=l47 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1000 540 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {nand pull-up, drives only the 2 um output inverter} 940 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 760 0 0 {name=MRP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 760 0 0 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 790 0 1 {name=l51 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 220 760 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {BLB pull-up, as for BL} 160 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 760 0 0 {name=MRN
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 730 0 1 {name=l53 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 440 760 0 0 {name=l54 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 790 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 760 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {BLB pull-down, as for BL} 420 810 0 0 0.2 0.2 {}
