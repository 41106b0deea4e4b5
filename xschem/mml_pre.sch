v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=MML}
C {ipin.sym} -200 40 0 0 {name=p2 lab=PREB}
C {ipin.sym} -200 80 0 0 {name=p5 lab=MISS}
C {iopin.sym} -200 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=MML}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {precharge, refills about 33 fF from the balance voltage well inside 4.5 ns} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MK1
l=2.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=K1}
C {lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=MK2
l=2.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=K1}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=K2}
C {lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MK3
l=2.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 70 0 1 {name=l13 sig_type=std_logic lab=K2}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=K3}
C {lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=MK4
l=2.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 70 0 1 {name=l17 sig_type=std_logic lab=K3}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 1260 130 0 1 {name=l19 sig_type=std_logic lab=MML}
C {lab_pin.sym} 1260 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {keeper, four 0.15/2 um in series on MISS: holds a matching word against leakage and spends little charge before MISS turns it off in a miss} 420 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 320 0 0 {name=CM
model=cap_cmim
w=1.55u
l=3.9u
m=1
spiceprefix=X
}
C {lab_pin.sym} 460 290 0 1 {name=l21 sig_type=std_logic lab=MML}
C {lab_pin.sym} 460 350 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {MIM, about 9 fF, long and narrow so its Metal5 plate stays inside the 3 um row} 420 370 0 0 0.2 0.2 {}
