* fml
.subckt fml SML0 SML1 SML2 SML3 PREB FML MISS VDD VSS
XMP FML PREB VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
.ends fml

* mml_pre
.subckt mml_pre MML PREB MISS VDD VSS
*.PININFO MML:B PREB:I MISS:I VDD:B VSS:B
XMP MML PREB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMK1 K1 MISS VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XMK2 MML MISS K1 VDD sg13_lv_pmos w=0.15u l=2u ng=1
XCM MML VSS cap_cmim w=1.5u l=3.9u
.ends mml_pre
