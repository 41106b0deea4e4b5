* small row for the load generator's tests
.subckt peatag_word
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3
+ BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7
+ SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11
+ SLB12 SLB13 SLB14 SLB15 WL PRE PREB MISS VDD VSS
X0 s0t WL BL0 VSS sg13_lv_nmos w=0.3u l=0.13u
X1 BLB0 WL s0f VSS sg13_lv_nmos w=0.3u l=0.13u
X2 SLB0 s0t n_cmp0 VSS sg13_lv_nmos w=0.3u l=0.13u
X3 n_cmp0 s0f SLB0 VDD sg13_lv_pmos w=0.3u l=0.13u
X4 SL0 s0f n_cmp0 VSS sg13_lv_nmos w=0.3u l=0.13u
X5 n_cmp0 s0t SL0 VDD sg13_lv_pmos w=0.3u l=0.13u
X6 top n_cmp0 seg0 VSS sg13_lv_nmos w=0.35u l=0.5u
X7 s1t WL BL1 VSS sg13_lv_nmos w=0.3u l=0.13u
X8 BLB1 WL s1f VSS sg13_lv_nmos w=0.3u l=0.13u
X9 SLB1 s1t n_cmp1 VSS sg13_lv_nmos w=0.3u l=0.13u
X10 n_cmp1 s1f SLB1 VDD sg13_lv_pmos w=0.3u l=0.13u
X11 SL1 s1f n_cmp1 VSS sg13_lv_nmos w=0.3u l=0.13u
X12 n_cmp1 s1t SL1 VDD sg13_lv_pmos w=0.3u l=0.13u
X13 top n_cmp1 seg0 VSS sg13_lv_nmos w=0.35u l=0.5u
X14 s2t WL BL2 VSS sg13_lv_nmos w=0.3u l=0.13u
X15 BLB2 WL s2f VSS sg13_lv_nmos w=0.3u l=0.13u
X16 SLB2 s2t n_cmp2 VSS sg13_lv_nmos w=0.3u l=0.13u
X17 n_cmp2 s2f SLB2 VDD sg13_lv_pmos w=0.3u l=0.13u
X18 SL2 s2f n_cmp2 VSS sg13_lv_nmos w=0.3u l=0.13u
X19 n_cmp2 s2t SL2 VDD sg13_lv_pmos w=0.3u l=0.13u
X20 top n_cmp2 seg0 VSS sg13_lv_nmos w=0.35u l=0.5u
X21 s3t WL BL3 VSS sg13_lv_nmos w=0.3u l=0.13u
X22 BLB3 WL s3f VSS sg13_lv_nmos w=0.3u l=0.13u
X23 SLB3 s3t n_cmp3 VSS sg13_lv_nmos w=0.3u l=0.13u
X24 n_cmp3 s3f SLB3 VDD sg13_lv_pmos w=0.3u l=0.13u
X25 SL3 s3f n_cmp3 VSS sg13_lv_nmos w=0.3u l=0.13u
X26 n_cmp3 s3t SL3 VDD sg13_lv_pmos w=0.3u l=0.13u
X27 top n_cmp3 seg0 VSS sg13_lv_nmos w=0.35u l=0.5u
X28 s4t WL BL4 VSS sg13_lv_nmos w=0.3u l=0.13u
X29 BLB4 WL s4f VSS sg13_lv_nmos w=0.3u l=0.13u
X30 SLB4 s4t n_cmp4 VSS sg13_lv_nmos w=0.3u l=0.13u
X31 n_cmp4 s4f SLB4 VDD sg13_lv_pmos w=0.3u l=0.13u
X32 SL4 s4f n_cmp4 VSS sg13_lv_nmos w=0.3u l=0.13u
X33 n_cmp4 s4t SL4 VDD sg13_lv_pmos w=0.3u l=0.13u
X34 top n_cmp4 seg1 VSS sg13_lv_nmos w=0.35u l=0.5u
X35 s5t WL BL5 VSS sg13_lv_nmos w=0.3u l=0.13u
X36 BLB5 WL s5f VSS sg13_lv_nmos w=0.3u l=0.13u
X37 SLB5 s5t n_cmp5 VSS sg13_lv_nmos w=0.3u l=0.13u
X38 n_cmp5 s5f SLB5 VDD sg13_lv_pmos w=0.3u l=0.13u
X39 SL5 s5f n_cmp5 VSS sg13_lv_nmos w=0.3u l=0.13u
X40 n_cmp5 s5t SL5 VDD sg13_lv_pmos w=0.3u l=0.13u
X41 top n_cmp5 seg1 VSS sg13_lv_nmos w=0.35u l=0.5u
X42 s6t WL BL6 VSS sg13_lv_nmos w=0.3u l=0.13u
X43 BLB6 WL s6f VSS sg13_lv_nmos w=0.3u l=0.13u
X44 SLB6 s6t n_cmp6 VSS sg13_lv_nmos w=0.3u l=0.13u
X45 n_cmp6 s6f SLB6 VDD sg13_lv_pmos w=0.3u l=0.13u
X46 SL6 s6f n_cmp6 VSS sg13_lv_nmos w=0.3u l=0.13u
X47 n_cmp6 s6t SL6 VDD sg13_lv_pmos w=0.3u l=0.13u
X48 top n_cmp6 seg1 VSS sg13_lv_nmos w=0.35u l=0.5u
X49 s7t WL BL7 VSS sg13_lv_nmos w=0.3u l=0.13u
X50 BLB7 WL s7f VSS sg13_lv_nmos w=0.3u l=0.13u
X51 SLB7 s7t n_cmp7 VSS sg13_lv_nmos w=0.3u l=0.13u
X52 n_cmp7 s7f SLB7 VDD sg13_lv_pmos w=0.3u l=0.13u
X53 SL7 s7f n_cmp7 VSS sg13_lv_nmos w=0.3u l=0.13u
X54 n_cmp7 s7t SL7 VDD sg13_lv_pmos w=0.3u l=0.13u
X55 top n_cmp7 seg1 VSS sg13_lv_nmos w=0.35u l=0.5u
X56 s8t WL BL8 VSS sg13_lv_nmos w=0.3u l=0.13u
X57 BLB8 WL s8f VSS sg13_lv_nmos w=0.3u l=0.13u
X58 SLB8 s8t n_cmp8 VSS sg13_lv_nmos w=0.3u l=0.13u
X59 n_cmp8 s8f SLB8 VDD sg13_lv_pmos w=0.3u l=0.13u
X60 SL8 s8f n_cmp8 VSS sg13_lv_nmos w=0.3u l=0.13u
X61 n_cmp8 s8t SL8 VDD sg13_lv_pmos w=0.3u l=0.13u
X62 top n_cmp8 seg2 VSS sg13_lv_nmos w=0.35u l=0.5u
X63 s9t WL BL9 VSS sg13_lv_nmos w=0.3u l=0.13u
X64 BLB9 WL s9f VSS sg13_lv_nmos w=0.3u l=0.13u
X65 SLB9 s9t n_cmp9 VSS sg13_lv_nmos w=0.3u l=0.13u
X66 n_cmp9 s9f SLB9 VDD sg13_lv_pmos w=0.3u l=0.13u
X67 SL9 s9f n_cmp9 VSS sg13_lv_nmos w=0.3u l=0.13u
X68 n_cmp9 s9t SL9 VDD sg13_lv_pmos w=0.3u l=0.13u
X69 top n_cmp9 seg2 VSS sg13_lv_nmos w=0.35u l=0.5u
X70 s10t WL BL10 VSS sg13_lv_nmos w=0.3u l=0.13u
X71 BLB10 WL s10f VSS sg13_lv_nmos w=0.3u l=0.13u
X72 SLB10 s10t n_cmp10 VSS sg13_lv_nmos w=0.3u l=0.13u
X73 n_cmp10 s10f SLB10 VDD sg13_lv_pmos w=0.3u l=0.13u
X74 SL10 s10f n_cmp10 VSS sg13_lv_nmos w=0.3u l=0.13u
X75 n_cmp10 s10t SL10 VDD sg13_lv_pmos w=0.3u l=0.13u
X76 top n_cmp10 seg2 VSS sg13_lv_nmos w=0.35u l=0.5u
X77 s11t WL BL11 VSS sg13_lv_nmos w=0.3u l=0.13u
X78 BLB11 WL s11f VSS sg13_lv_nmos w=0.3u l=0.13u
X79 SLB11 s11t n_cmp11 VSS sg13_lv_nmos w=0.3u l=0.13u
X80 n_cmp11 s11f SLB11 VDD sg13_lv_pmos w=0.3u l=0.13u
X81 SL11 s11f n_cmp11 VSS sg13_lv_nmos w=0.3u l=0.13u
X82 n_cmp11 s11t SL11 VDD sg13_lv_pmos w=0.3u l=0.13u
X83 top n_cmp11 seg2 VSS sg13_lv_nmos w=0.35u l=0.5u
X84 s12t WL BL12 VSS sg13_lv_nmos w=0.3u l=0.13u
X85 BLB12 WL s12f VSS sg13_lv_nmos w=0.3u l=0.13u
X86 SLB12 s12t n_cmp12 VSS sg13_lv_nmos w=0.3u l=0.13u
X87 n_cmp12 s12f SLB12 VDD sg13_lv_pmos w=0.3u l=0.13u
X88 SL12 s12f n_cmp12 VSS sg13_lv_nmos w=0.3u l=0.13u
X89 n_cmp12 s12t SL12 VDD sg13_lv_pmos w=0.3u l=0.13u
X90 top n_cmp12 seg3 VSS sg13_lv_nmos w=0.35u l=0.5u
X91 s13t WL BL13 VSS sg13_lv_nmos w=0.3u l=0.13u
X92 BLB13 WL s13f VSS sg13_lv_nmos w=0.3u l=0.13u
X93 SLB13 s13t n_cmp13 VSS sg13_lv_nmos w=0.3u l=0.13u
X94 n_cmp13 s13f SLB13 VDD sg13_lv_pmos w=0.3u l=0.13u
X95 SL13 s13f n_cmp13 VSS sg13_lv_nmos w=0.3u l=0.13u
X96 n_cmp13 s13t SL13 VDD sg13_lv_pmos w=0.3u l=0.13u
X97 top n_cmp13 seg3 VSS sg13_lv_nmos w=0.35u l=0.5u
X98 s14t WL BL14 VSS sg13_lv_nmos w=0.3u l=0.13u
X99 BLB14 WL s14f VSS sg13_lv_nmos w=0.3u l=0.13u
X100 SLB14 s14t n_cmp14 VSS sg13_lv_nmos w=0.3u l=0.13u
X101 n_cmp14 s14f SLB14 VDD sg13_lv_pmos w=0.3u l=0.13u
X102 SL14 s14f n_cmp14 VSS sg13_lv_nmos w=0.3u l=0.13u
X103 n_cmp14 s14t SL14 VDD sg13_lv_pmos w=0.3u l=0.13u
X104 top n_cmp14 seg3 VSS sg13_lv_nmos w=0.35u l=0.5u
X105 s15t WL BL15 VSS sg13_lv_nmos w=0.3u l=0.13u
X106 BLB15 WL s15f VSS sg13_lv_nmos w=0.3u l=0.13u
X107 SLB15 s15t n_cmp15 VSS sg13_lv_nmos w=0.3u l=0.13u
X108 n_cmp15 s15f SLB15 VDD sg13_lv_pmos w=0.3u l=0.13u
X109 SL15 s15f n_cmp15 VSS sg13_lv_nmos w=0.3u l=0.13u
X110 n_cmp15 s15t SL15 VDD sg13_lv_pmos w=0.3u l=0.13u
X111 top n_cmp15 seg3 VSS sg13_lv_nmos w=0.35u l=0.5u
X112 seg0 PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X113 seg1 PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X114 seg2 PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X115 seg3 PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X116 top PREB VDD VDD sg13_lv_pmos w=1u l=0.13u
X117 final PREB VDD VDD sg13_lv_pmos w=0.4u l=0.13u
X99 top VSS cap_cmim l=1.55u w=3.9u
Cw0 n_cmp0 VSS 1.0f
Cw1 n_cmp0 SL0 5e-16
Cw2 SL0 VSS 0.2f
Cw3 SLB0 VSS 3e-16
Cw4 BL0 VSS 0.4f
Cw5 BLB0 VSS 0.6f
Cw6 n_cmp1 VSS 1.0f
Cw7 n_cmp1 SL1 5e-16
Cw8 SL1 VSS 0.2f
Cw9 SLB1 VSS 3e-16
Cw10 BL1 VSS 0.4f
Cw11 BLB1 VSS 0.6f
Cw12 n_cmp2 VSS 1.0f
Cw13 n_cmp2 SL2 5e-16
Cw14 SL2 VSS 0.2f
Cw15 SLB2 VSS 3e-16
Cw16 BL2 VSS 0.4f
Cw17 BLB2 VSS 0.6f
Cw18 n_cmp3 VSS 1.0f
Cw19 n_cmp3 SL3 5e-16
Cw20 SL3 VSS 0.2f
Cw21 SLB3 VSS 3e-16
Cw22 BL3 VSS 0.4f
Cw23 BLB3 VSS 0.6f
Cw24 n_cmp4 VSS 1.0f
Cw25 n_cmp4 SL4 5e-16
Cw26 SL4 VSS 0.2f
Cw27 SLB4 VSS 3e-16
Cw28 BL4 VSS 0.4f
Cw29 BLB4 VSS 0.6f
Cw30 SL5 VSS 0.2f
Cw31 SLB5 VSS 3e-16
Cw32 BL5 VSS 0.4f
Cw33 BLB5 VSS 0.6f
Cw34 n_cmp6 VSS 1.0f
Cw35 n_cmp6 SL6 5e-16
Cw36 SL6 VSS 0.2f
Cw37 SLB6 VSS 3e-16
Cw38 BL6 VSS 0.4f
Cw39 BLB6 VSS 0.6f
Cw40 n_cmp7 VSS 1.0f
Cw41 n_cmp7 SL7 5e-16
Cw42 SL7 VSS 0.2f
Cw43 SLB7 VSS 3e-16
Cw44 BL7 VSS 0.4f
Cw45 BLB7 VSS 0.6f
Cw46 n_cmp8 VSS 1.0f
Cw47 n_cmp8 SL8 5e-16
Cw48 SL8 VSS 0.2f
Cw49 SLB8 VSS 3e-16
Cw50 BL8 VSS 0.4f
Cw51 BLB8 VSS 0.6f
Cw52 n_cmp9 VSS 1.0f
Cw53 n_cmp9 SL9 5e-16
Cw54 SL9 VSS 0.2f
Cw55 SLB9 VSS 3e-16
Cw56 BL9 VSS 0.4f
Cw57 BLB9 VSS 0.6f
Cw58 n_cmp10 VSS 1.0f
Cw59 n_cmp10 SL10 5e-16
Cw60 SL10 VSS 0.2f
Cw61 SLB10 VSS 3e-16
Cw62 BL10 VSS 0.4f
Cw63 BLB10 VSS 0.6f
Cw64 n_cmp11 VSS 1.0f
Cw65 n_cmp11 SL11 5e-16
Cw66 SL11 VSS 0.2f
Cw67 SLB11 VSS 3e-16
Cw68 BL11 VSS 0.4f
Cw69 BLB11 VSS 0.6f
Cw70 n_cmp12 VSS 1.0f
Cw71 n_cmp12 SL12 5e-16
Cw72 SL12 VSS 0.2f
Cw73 SLB12 VSS 3e-16
Cw74 BL12 VSS 0.4f
Cw75 BLB12 VSS 0.6f
Cw76 n_cmp13 VSS 1.0f
Cw77 n_cmp13 SL13 5e-16
Cw78 SL13 VSS 0.2f
Cw79 SLB13 VSS 3e-16
Cw80 BL13 VSS 0.4f
Cw81 BLB13 VSS 0.6f
Cw82 n_cmp14 VSS 1.0f
Cw83 n_cmp14 SL14 5e-16
Cw84 SL14 VSS 0.2f
Cw85 SLB14 VSS 3e-16
Cw86 BL14 VSS 0.4f
Cw87 BLB14 VSS 0.6f
Cw88 n_cmp15 VSS 1.0f
Cw89 n_cmp15 SL15 5e-16
Cw90 SL15 VSS 0.2f
Cw91 SLB15 VSS 3e-16
Cw92 BL15 VSS 0.4f
Cw93 BLB15 VSS 0.6f
Cw94 PRE VSS 0.25f
Cw95 PRE VSS 0.25f
Cw96 PRE VSS 0.25f
Cw97 PRE VSS 0.25f
Cw98 PREB VSS 0.7f
.ends peatag_word
