Peatag model bench: timing block, input and capture latches, and driver inputs

.include header.spice
.include cells.spice
.include spice/peatag_timing.spice

* Each group of the macro's periphery has its own supply. The sixteen columns are two instances
* of eight (m=8), one for the key bits that are 1 and one for those that are 0, so both run in
* parallel exactly as the eight columns would. Search lines and bitlines are lumped loads here,
* because this bench only needs the drivers' inputs and their own switching.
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
xlpre 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=64
cwpre pre 0 49f
xlpreb_mml vbench preb vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1 m=16
xlpreb_fml vbench preb vbench vbench sg13_lv_pmos w=0.40u l=0.13u ng=1 m=16
cwpreb preb 0 33f

* data latches
xlatcha din latch latchb da vdd_io 0 data_latch m=8
xlatchb dinb latch latchb db vdd_io 0 data_latch m=8
cwda da 0 13.6f
cwdb db 0 13.6f

* control latches and the address latch gate on LATCH
xlctl ctlq 0 latch rst_n vdd_io 0 sg13g2_dlhrq_1 m=2
xladdr addrgaten latch 0 vdd_io 0 sg13g2_nand2_1

* search-line and bitline drivers
xsla da eval sla slba vdd_sl 0 sl_drv m=8
xslb db eval slb slbb vdd_sl 0 sl_drv m=8
csla sla 0 400f
cslba slba 0 400f
cslb slb 0 400f
cslbb slbb 0 400f
xbla da wen bla blba vdd_bl 0 bl_drv m=8
xblb db wen blb blbb vdd_bl 0 bl_drv m=8
cbla bla 0 160f
cblba blba 0 160f
cblb blb 0 160f
cblbb blbb 0 160f

* decoder inputs on WLEN, no word selected
xlwlen wln wlen 0 0 vdd_io 0 sg13g2_nand3_1 m=16

* SEARCHQ latch and its gate
xsearchq search capture captureb rst_n searchq vdd_io 0 capture_latch
xsearchdelay searchqd searchq vdd_io 0 sg13g2_dlygate4sd1_1
xsearchgate searchqg searchq searchqd vdd_io 0 sg13g2_and2_1

* match latches, word 0 alone and the other fifteen
xcapture0 miss0 capturem capturemb rst_n missq0 vdd_io 0 capture_latch
xmatch0 match0 missq0 searchqg vdd_io 0 sg13g2_nor2b_1
xcapturer missr capturem capturemb rst_n missqr vdd_io 0 capture_latch m=15
xmatchr matchr missqr searchqg vdd_io 0 sg13g2_nor2b_1 m=15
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
