v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=SML}
C {ipin.sym} -200 40 0 0 {name=p2 lab=PRE}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MR
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=SML}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {SML reset, small to keep C_SML low; 5 ns to discharge} 160 150 0 0 0.2 0.2 {}
