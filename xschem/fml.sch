v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=SML0}
C {ipin.sym} -200 40 0 0 {name=p2 lab=SML1}
C {ipin.sym} -200 80 0 0 {name=p3 lab=SML2}
C {ipin.sym} -200 120 0 0 {name=p4 lab=SML3}
C {ipin.sym} -200 160 0 0 {name=p5 lab=PREB}
C {iopin.sym} -200 320 0 0 {name=p9 lab=FML}
C {opin.sym} -200 200 0 0 {name=p6 lab=MISS}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=FML}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {precharge, about 15 fF (12 fF of extracted wiring, four pull-down drains, the inverter) in 4.5 ns with margin} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MD0
l=0.5u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 70 0 1 {name=l5 sig_type=std_logic lab=FML}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=SML0}
C {lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {pull-down, L = 0.5 um for Vt, 0.8 um wide: on the redrawn FML of 12 fF the one-miss delay is 2.03 ns at ss_cold, and each SML carries less gate} 420 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MD1
l=0.5u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=FML}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=SML1}
C {lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {pull-down, L = 0.5 um for Vt, 0.8 um wide: on the redrawn FML of 12 fF the one-miss delay is 2.03 ns at ss_cold, and each SML carries less gate} 680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=MD2
l=0.5u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 70 0 1 {name=l13 sig_type=std_logic lab=FML}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=SML2}
C {lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {pull-down, L = 0.5 um for Vt, 0.8 um wide: on the redrawn FML of 12 fF the one-miss delay is 2.03 ns at ss_cold, and each SML carries less gate} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MD3
l=0.5u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=FML}
C {lab_pin.sym} 180 320 0 0 {name=l18 sig_type=std_logic lab=SML3}
C {lab_pin.sym} 220 350 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {pull-down, L = 0.5 um for Vt, 0.8 um wide: on the redrawn FML of 12 fF the one-miss delay is 2.03 ns at ss_cold, and each SML carries less gate} 160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 320 0 0 {name=MIP
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 290 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 320 0 0 {name=l22 sig_type=std_logic lab=FML}
C {lab_pin.sym} 480 350 0 1 {name=l23 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 480 320 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {output inverter, small to keep FML light, pMOS wider for an early trip as FML falls} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MIN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 290 0 1 {name=l25 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 700 320 0 0 {name=l26 sig_type=std_logic lab=FML}
C {lab_pin.sym} 740 350 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {output inverter, minimum to keep FML light} 680 370 0 0 0.2 0.2 {}
T {no keeper on FML: the window is 5 ns and the pull-downs leak little} -200 -120 0 0 0.3 0.3 {}
