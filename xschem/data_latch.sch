v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=LATCH}
C {ipin.sym} -200 80 0 0 {name=p3 lab=LATCHB}
C {opin.sym} -200 120 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MIP1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=IP}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input pull-up, D on the rail side so a closed latch sees D as gate charge only} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MIP2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 70 0 1 {name=l5 sig_type=std_logic lab=IP}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {input clock switch next to X, so D never shares charge onto the held node} 420 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MIN2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input clock switch next to X, flips X well inside the open window at ss_cold} 680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=MIN1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 70 0 1 {name=l13 sig_type=std_logic lab=IN}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {input pull-down, D on the rail side} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MFP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 320 0 0 {name=l18 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 350 0 1 {name=l19 sig_type=std_logic lab=FP}
C {lab_pin.sym} 220 320 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {feedback, minimum, only holds X while LATCH is low} 160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 320 0 0 {name=MFP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 290 0 1 {name=l21 sig_type=std_logic lab=FP}
C {lab_pin.sym} 440 320 0 0 {name=l22 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 480 350 0 1 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 320 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {feedback clock switch, minimum, off while the input drives X} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MFN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 290 0 1 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 700 320 0 0 {name=l26 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 740 350 0 1 {name=l27 sig_type=std_logic lab=FN}
C {lab_pin.sym} 740 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {feedback clock switch, minimum, off while the input drives X} 680 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=MFN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 290 0 1 {name=l29 sig_type=std_logic lab=FN}
C {lab_pin.sym} 960 320 0 0 {name=l30 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1000 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {feedback, minimum, only holds X while LATCH is low} 940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=MOP
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 510 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 540 0 0 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 570 0 1 {name=l35 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 540 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {output, about 7 fF of driver inputs and 10 um of wire, settles before EVAL at ss_cold} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=MON
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 510 0 1 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 440 540 0 0 {name=l38 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 570 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 540 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {output, as MOP} 420 590 0 0 0.2 0.2 {}
