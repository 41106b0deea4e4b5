v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=MML}
C {ipin.sym} -200 40 0 0 {name=p2 lab=PREB}
C {ipin.sym} -200 80 0 0 {name=p3 lab=MISS}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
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
T {precharge, refills the 53.5 fF of extracted C_MML from the balance voltage well inside 4.5 ns} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MK1
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 320 0 0 {name=l6 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 220 350 0 1 {name=l7 sig_type=std_logic lab=K1}
C {lab_pin.sym} 220 320 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {keeper, gate on MISS: holds a matching word and turns off in a miss. Its channel, not its current, sets its charge in a miss, and two 2 um devices gave the least} 160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 320 0 0 {name=MK2
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 290 0 1 {name=l9 sig_type=std_logic lab=K1}
C {lab_pin.sym} 440 320 0 0 {name=l10 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 480 350 0 1 {name=l11 sig_type=std_logic lab=MML}
C {lab_pin.sym} 480 320 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {keeper, second of the stack, no device longer than 2 um} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 540 0 0 {name=CM
model=cap_cmim
w=1.55u
l=5.0u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 510 0 1 {name=l13 sig_type=std_logic lab=MML}
C {lab_pin.sym} 200 570 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {MIM, about 12 fF, so that C_MML stays at least 51 fF once the redrawn MML no longer faces X, SML and FML, long and narrow so its Metal5 plate fits the 3.0 um row, 1.55 um wide because the kit cell draws no top-plate via below that} 160 590 0 0 0.2 0.2 {}
