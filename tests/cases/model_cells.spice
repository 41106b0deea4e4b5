* a drawn row as the sign-off's netlist holds it, flat below the row
.subckt peatag_word BL0 BLB0 SL0 SLB0 WL PRE PREB MISS VDD VSS
X0 xcell0_d WL BL0 VSS sg13_lv_nmos w=0.3u l=0.13u
.ends peatag_word
