Peatag model bench: timing block, input and capture latches, and driver inputs

.include header.spice
.include cells.spice
.include spice/peatag_timing.spice

* Each group of the macro's periphery has its own supply. The sixteen columns are two groups of
* eight instances in parallel, one for the key bits that are 1 and one for those that are 0, so
* each group switches exactly as its eight columns would. Search lines and bitlines are lumped
* loads here, because this bench only needs the drivers' inputs and their own switching.
vtiming vdd_timing 0 {vdd}
vio vdd_io 0 {vdd}
vsl vdd_sl 0 {vdd}
vbl vdd_bl 0 {vdd}
vbench vbench 0 {vdd}

* 100 MHz clock, high half first
vclk clk_src 0 pulse({vdd} 0 4.95n 100p 100p 4.9n 10n)
xclk clk clk_src vbench 0 sg13g2_buf_2

* operations: idle, three searches, a write, idle
vsearch search_src 0 pwl(0 0 12n 0 12.1n {vdd} 42n {vdd} 42.1n 0)
vwrite write_src 0 pwl(0 0 42n 0 42.1n {vdd} 52n {vdd} 52.1n 0)
xsearch search search_src vbench 0 sg13g2_buf_2
xwrite write write_src vbench 0 sg13g2_buf_1
vrst rst_n 0 {vdd}

* data: the key's complement, the key, its complement twice, the key written, then held
vdin din_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0 42n 0 42.1n {vdd})
vdinb dinb_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0)
xdin din din_src vbench 0 sg13g2_buf_2
xdinb dinb dinb_src vbench 0 sg13g2_buf_2

* word misses: word 0 matches in the first and third searches and misses in the second, the
* other fifteen miss in every search. MISS falls 3 ns after CLK rises, once the capture pulse has
* closed at every corner, as the FML precharge would clear it.
vmiss0 miss0_src 0 pwl(0 0 26.5n 0 26.6n {vdd} 33n {vdd} 33.1n 0)
vmissr missr_src 0 pwl(0 0 16.5n 0 16.6n {vdd} 23n {vdd} 23.1n 0 26.5n 0 26.6n {vdd} 33n {vdd} 33.1n 0
+ 36.5n 0 36.6n {vdd} 43n {vdd} 43.1n 0)
xmiss0 miss0 miss0_src vbench 0 sg13g2_buf_1
xmissr missr missr_src vbench 0 sg13g2_buf_4

* timing block
xtiming clk search write pre preb eval wen wlen capture captureb capturem capturemb latch latchb
+ vdd_timing 0 peatag_timing

* rows on PRE and PREB: four SML resets and 2.0 fF of PRE runs a row, and the feed below the
* array; the MML and FML precharge gates a row and the PREB wire
xlpre_0 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_1 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_2 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_3 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_4 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_5 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_6 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_7 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_8 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_9 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_10 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_11 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_12 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_13 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_14 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_15 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_16 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_17 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_18 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_19 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_20 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_21 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_22 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_23 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_24 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_25 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_26 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_27 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_28 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_29 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_30 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_31 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_32 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_33 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_34 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_35 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_36 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_37 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_38 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_39 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_40 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_41 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_42 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_43 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_44 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_45 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_46 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_47 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_48 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_49 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_50 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_51 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_52 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_53 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_54 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_55 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_56 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_57 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_58 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_59 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_60 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_61 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_62 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xlpre_63 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
cwpre pre 0 49f
xlpreb_mml_0 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_1 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_2 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_3 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_4 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_5 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_6 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_7 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_8 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_9 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_10 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_11 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_12 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_13 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_14 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_mml_15 vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpreb_fml_0 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_1 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_2 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_3 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_4 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_5 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_6 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_7 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_8 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_9 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_10 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_11 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_12 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_13 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_14 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
xlpreb_fml_15 vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1
cwpreb preb 0 33f

* data latches
xlatcha_0 din latch latchb da vdd_io 0 data_latch
xlatcha_1 din latch latchb da vdd_io 0 data_latch
xlatcha_2 din latch latchb da vdd_io 0 data_latch
xlatcha_3 din latch latchb da vdd_io 0 data_latch
xlatcha_4 din latch latchb da vdd_io 0 data_latch
xlatcha_5 din latch latchb da vdd_io 0 data_latch
xlatcha_6 din latch latchb da vdd_io 0 data_latch
xlatcha_7 din latch latchb da vdd_io 0 data_latch
xlatchb_0 dinb latch latchb db vdd_io 0 data_latch
xlatchb_1 dinb latch latchb db vdd_io 0 data_latch
xlatchb_2 dinb latch latchb db vdd_io 0 data_latch
xlatchb_3 dinb latch latchb db vdd_io 0 data_latch
xlatchb_4 dinb latch latchb db vdd_io 0 data_latch
xlatchb_5 dinb latch latchb db vdd_io 0 data_latch
xlatchb_6 dinb latch latchb db vdd_io 0 data_latch
xlatchb_7 dinb latch latchb db vdd_io 0 data_latch
cwda da 0 13.6f
cwdb db 0 13.6f

* control latches and the address latch gate on LATCH
xlctl_0 ctlq 0 latch rst_n vdd_io 0 sg13g2_dlhrq_1
xlctl_1 ctlq 0 latch rst_n vdd_io 0 sg13g2_dlhrq_1
xladdr addrgaten latch 0 vdd_io 0 sg13g2_nand2_1

* search-line and bitline drivers
xsla_0 da eval sla slba vdd_sl 0 sl_drv
xsla_1 da eval sla slba vdd_sl 0 sl_drv
xsla_2 da eval sla slba vdd_sl 0 sl_drv
xsla_3 da eval sla slba vdd_sl 0 sl_drv
xsla_4 da eval sla slba vdd_sl 0 sl_drv
xsla_5 da eval sla slba vdd_sl 0 sl_drv
xsla_6 da eval sla slba vdd_sl 0 sl_drv
xsla_7 da eval sla slba vdd_sl 0 sl_drv
xslb_0 db eval slb slbb vdd_sl 0 sl_drv
xslb_1 db eval slb slbb vdd_sl 0 sl_drv
xslb_2 db eval slb slbb vdd_sl 0 sl_drv
xslb_3 db eval slb slbb vdd_sl 0 sl_drv
xslb_4 db eval slb slbb vdd_sl 0 sl_drv
xslb_5 db eval slb slbb vdd_sl 0 sl_drv
xslb_6 db eval slb slbb vdd_sl 0 sl_drv
xslb_7 db eval slb slbb vdd_sl 0 sl_drv
csla sla 0 400f
cslba slba 0 400f
cslb slb 0 400f
cslbb slbb 0 400f
xbla_0 da wen bla blba vdd_bl 0 bl_drv
xbla_1 da wen bla blba vdd_bl 0 bl_drv
xbla_2 da wen bla blba vdd_bl 0 bl_drv
xbla_3 da wen bla blba vdd_bl 0 bl_drv
xbla_4 da wen bla blba vdd_bl 0 bl_drv
xbla_5 da wen bla blba vdd_bl 0 bl_drv
xbla_6 da wen bla blba vdd_bl 0 bl_drv
xbla_7 da wen bla blba vdd_bl 0 bl_drv
xblb_0 db wen blb blbb vdd_bl 0 bl_drv
xblb_1 db wen blb blbb vdd_bl 0 bl_drv
xblb_2 db wen blb blbb vdd_bl 0 bl_drv
xblb_3 db wen blb blbb vdd_bl 0 bl_drv
xblb_4 db wen blb blbb vdd_bl 0 bl_drv
xblb_5 db wen blb blbb vdd_bl 0 bl_drv
xblb_6 db wen blb blbb vdd_bl 0 bl_drv
xblb_7 db wen blb blbb vdd_bl 0 bl_drv
cbla bla 0 160f
cblba blba 0 160f
cblb blb 0 160f
cblbb blbb 0 160f

* decoder inputs on WLEN, no word selected
xlwlen_0 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_1 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_2 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_3 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_4 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_5 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_6 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_7 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_8 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_9 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_10 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_11 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_12 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_13 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_14 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1
xlwlen_15 wln wlen 0 0 vdd_io 0 sg13g2_nand3_1

* SEARCHQ latch and its gate
xsearchq search capture captureb rst_n searchq vdd_io 0 capture_latch
xsearchdelay searchqd searchq vdd_io 0 sg13g2_dlygate4sd1_1
xsearchgate searchqg searchq searchqd vdd_io 0 sg13g2_and2_1

* match latches, word 0 alone and the other fifteen
xcapture0 miss0 capturem capturemb rst_n missq0 vdd_io 0 capture_latch
xmatch0 match0 missq0 searchqg vdd_io 0 sg13g2_nor2b_1
xcapturer_0 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_1 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_2 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_3 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_4 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_5 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_6 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_7 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_8 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_9 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_10 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_11 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_12 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_13 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xcapturer_14 missr capturem capturemb rst_n missqr vdd_io 0 capture_latch
xmatchr_0 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_1 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_2 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_3 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_4 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_5 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_6 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_7 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_8 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_9 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_10 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_11 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_12 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_13 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
xmatchr_14 matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1
cmatch0 match0 0 5f
cmatchr matchr 0 75f

* control wires, as in the macro
ceval eval 0 17f
cwen wen 0 17f
cwlen wlen 0 10.2f
cwrite write 0 10.2f
csearch search 0 17f
ccapture capture 0 1.7f
ccaptureb captureb 0 1.7f
ccapturem capturem 0 23.5f
ccapturemb capturemb 0 23.5f
clatch latch 0 29.2f
clatchb latchb 0 17f
csearchqg searchqg 0 23.5f

.control
set wr_singlescale
set wr_vecnames
tran 20p 66n 0 200p uic
wrdata model_timing.dat v(clk) v(pre) v(preb) v(eval) v(wlen) v(capturem) v(match0) v(vdd_timing)
+ i(vtiming) i(vio) i(vsl) i(vbl)
.endc
.end
