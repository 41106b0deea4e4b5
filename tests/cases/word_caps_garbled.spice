* word_caps case: known capacitances on a small row netlist
.subckt peatag_word VDD VSS
C0 xcell0_x VSS 0.4f
C1 xcell0_x sml0 0.2f
C2 xcell1_x VSS 0.5f
C4 xcell2_x VSS 0.5fF?
C4 xcell3_x VSS 0.5f
C5 xcell4_x VSS 0.5f
C6 xcell5_x VSS 0.5f
C7 xcell6_x VSS 0.5f
C8 xcell7_x VSS 0.5f
C9 xcell8_x VSS 0.5f
C10 xcell9_x VSS 0.5f
C11 xcell10_x VSS 0.5f
C12 xcell11_x VSS 0.5f
C13 xcell12_x VSS 0.5f
C14 xcell13_x VSS 0.5f
C15 xcell14_x VSS 0.5f
C16 xcell15_x VSS 0.5f
C20 sml0 VSS 3.0f
C21 sml1 VSS 1e-15
C22 sml2 VDD 2f
C23 sml3 VSS 4.0f
C24 fml VSS 8.0f
C25 fml mml 0.5f
C26 mml VSS 0.03p
X1 mml VSS cap_cmim l=5u w=2u
X2 mml xcell0_x fml VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.4u w=0.3u l=0.5u pre_layout=0
X3 fml VSS VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.4u l=0.13u pre_layout=0
.ends peatag_word
