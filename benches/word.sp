peatag word bench: far word, its search-line drivers and 15 words of load

.include spice/peatag_word.spice
.include spice/peatag_timing.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* 100 MHz clock, high half first
vclk clk_src 0 pulse({vdd} 0 4.95n 100p 100p 4.9n 10n)
xclk clk clk_src vbench 0 sg13g2_buf_2

* operation controls
* SEARCH gates the capture pulse, so it stays high until the last search's capture has closed.
vsearch search_src 0 pwl(0 0 22n 0 22.1n {vdd} 104n {vdd} 104.1n 0)
vwrite write_src 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
xsearch search search_src vbench 0 sg13g2_buf_1
vreset reset_src 0 pwl(0 0 2n 0 2.1n {vdd})
xreset rst_n reset_src vbench 0 sg13g2_buf_1
xwrite write write_src vbench 0 sg13g2_buf_1

* timing block, and a word-line driver in place of the decoder
xtiming clk search write pre preb eval wen wlen capture captureb capturem capturemb latch latchb vdd 0
+ peatag_timing
xwl wl wlen vdd 0 sg13g2_buf_4

* key and write data, pattern 0xa5c3 written after its complement
* Each source drives an inverter, as a latch or a driver's last stage does, so it carries the
* complement of its line.
vkey0 key0_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd} 42n {vdd} 42.1n 0 72n 0 72.1n {vdd} 102n {vdd} 102.1n 0)
vkey1 key1_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 92n 0 92.1n {vdd} 102n {vdd} 102.1n 0)
vkey2 key2_src 0 pwl(0 0 12n 0 12.1n {vdd} 92n {vdd} 92.1n 0 102n 0 102.1n {vdd})
vkey3 key3_src 0 pwl(0 0 12n 0 12.1n {vdd} 92n {vdd} 92.1n 0 102n 0 102.1n {vdd})
vkey4 key4_src 0 pwl(0 0 12n 0 12.1n {vdd} 42n {vdd} 42.1n 0 52n 0 52.1n {vdd} 82n {vdd} 82.1n 0 102n 0 102.1n {vdd})
vkey5 key5_src 0 pwl(0 0 12n 0 12.1n {vdd} 92n {vdd} 92.1n 0 102n 0 102.1n {vdd})
vkey6 key6_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 92n 0 92.1n {vdd} 102n {vdd} 102.1n 0)
vkey7 key7_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 92n 0 92.1n {vdd} 102n {vdd} 102.1n 0)
vkey8 key8_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 52n 0 52.1n {vdd} 62n {vdd} 62.1n 0 72n 0 72.1n {vdd} 102n {vdd} 102.1n 0)
vkey9 key9_src 0 pwl(0 0 12n 0 12.1n {vdd} 92n {vdd} 92.1n 0 102n 0 102.1n {vdd})
vkey10 key10_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 92n 0 92.1n {vdd} 102n {vdd} 102.1n 0)
vkey11 key11_src 0 pwl(0 0 12n 0 12.1n {vdd} 92n {vdd} 92.1n 0 102n 0 102.1n {vdd})
vkey12 key12_src 0 pwl(0 0 12n 0 12.1n {vdd} 62n {vdd} 62.1n 0 72n 0 72.1n {vdd} 82n {vdd} 82.1n 0 102n 0 102.1n {vdd})
vkey13 key13_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 92n 0 92.1n {vdd} 102n {vdd} 102.1n 0)
vkey14 key14_src 0 pwl(0 0 12n 0 12.1n {vdd} 92n {vdd} 92.1n 0 102n 0 102.1n {vdd})
vkey15 key15_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 92n 0 92.1n {vdd} 102n {vdd} 102.1n 0)
xkey0 key0 key0_src vbench 0 sg13g2_inv_1
xkey1 key1 key1_src vbench 0 sg13g2_inv_1
xkey2 key2 key2_src vbench 0 sg13g2_inv_1
xkey3 key3 key3_src vbench 0 sg13g2_inv_1
xkey4 key4 key4_src vbench 0 sg13g2_inv_1
xkey5 key5 key5_src vbench 0 sg13g2_inv_1
xkey6 key6 key6_src vbench 0 sg13g2_inv_1
xkey7 key7 key7_src vbench 0 sg13g2_inv_1
xkey8 key8 key8_src vbench 0 sg13g2_inv_1
xkey9 key9 key9_src vbench 0 sg13g2_inv_1
xkey10 key10 key10_src vbench 0 sg13g2_inv_1
xkey11 key11 key11_src vbench 0 sg13g2_inv_1
xkey12 key12 key12_src vbench 0 sg13g2_inv_1
xkey13 key13 key13_src vbench 0 sg13g2_inv_1
xkey14 key14 key14_src vbench 0 sg13g2_inv_1
xkey15 key15 key15_src vbench 0 sg13g2_inv_1

* bitlines, low outside a write as bl_drv leaves them
vdata0 data0_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdatab0 datab0_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdata1 data1_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdatab1 datab1_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdata2 data2_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdatab2 datab2_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdata3 data3_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdatab3 datab3_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdata4 data4_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdatab4 datab4_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdata5 data5_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdatab5 datab5_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdata6 data6_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdatab6 datab6_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdata7 data7_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdatab7 datab7_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdata8 data8_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdatab8 datab8_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdata9 data9_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdatab9 datab9_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdata10 data10_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdatab10 datab10_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdata11 data11_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdatab11 datab11_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdata12 data12_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdatab12 datab12_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdata13 data13_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdatab13 datab13_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdata14 data14_src 0 pwl(0 0 12n 0 12.1n {vdd})
vdatab14 datab14_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdata15 data15_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
vdatab15 datab15_src 0 pwl(0 0 12n 0 12.1n {vdd})
xbl0 bl0 data0_src vbench 0 sg13g2_inv_4
xblb0 blb0 datab0_src vbench 0 sg13g2_inv_4
xbl1 bl1 data1_src vbench 0 sg13g2_inv_4
xblb1 blb1 datab1_src vbench 0 sg13g2_inv_4
xbl2 bl2 data2_src vbench 0 sg13g2_inv_4
xblb2 blb2 datab2_src vbench 0 sg13g2_inv_4
xbl3 bl3 data3_src vbench 0 sg13g2_inv_4
xblb3 blb3 datab3_src vbench 0 sg13g2_inv_4
xbl4 bl4 data4_src vbench 0 sg13g2_inv_4
xblb4 blb4 datab4_src vbench 0 sg13g2_inv_4
xbl5 bl5 data5_src vbench 0 sg13g2_inv_4
xblb5 blb5 datab5_src vbench 0 sg13g2_inv_4
xbl6 bl6 data6_src vbench 0 sg13g2_inv_4
xblb6 blb6 datab6_src vbench 0 sg13g2_inv_4
xbl7 bl7 data7_src vbench 0 sg13g2_inv_4
xblb7 blb7 datab7_src vbench 0 sg13g2_inv_4
xbl8 bl8 data8_src vbench 0 sg13g2_inv_4
xblb8 blb8 datab8_src vbench 0 sg13g2_inv_4
xbl9 bl9 data9_src vbench 0 sg13g2_inv_4
xblb9 blb9 datab9_src vbench 0 sg13g2_inv_4
xbl10 bl10 data10_src vbench 0 sg13g2_inv_4
xblb10 blb10 datab10_src vbench 0 sg13g2_inv_4
xbl11 bl11 data11_src vbench 0 sg13g2_inv_4
xblb11 blb11 datab11_src vbench 0 sg13g2_inv_4
xbl12 bl12 data12_src vbench 0 sg13g2_inv_4
xblb12 blb12 datab12_src vbench 0 sg13g2_inv_4
xbl13 bl13 data13_src vbench 0 sg13g2_inv_4
xblb13 blb13 datab13_src vbench 0 sg13g2_inv_4
xbl14 bl14 data14_src vbench 0 sg13g2_inv_4
xblb14 blb14 datab14_src vbench 0 sg13g2_inv_4
xbl15 bl15 data15_src vbench 0 sg13g2_inv_4
xblb15 blb15 datab15_src vbench 0 sg13g2_inv_4

* search-line drivers
xdrv0 key0 eval sl0 slb0 vdd 0 sl_drv
xdrv1 key1 eval sl1 slb1 vdd 0 sl_drv
xdrv2 key2 eval sl2 slb2 vdd 0 sl_drv
xdrv3 key3 eval sl3 slb3 vdd 0 sl_drv
xdrv4 key4 eval sl4 slb4 vdd 0 sl_drv
xdrv5 key5 eval sl5 slb5 vdd 0 sl_drv
xdrv6 key6 eval sl6 slb6 vdd 0 sl_drv
xdrv7 key7 eval sl7 slb7 vdd 0 sl_drv
xdrv8 key8 eval sl8 slb8 vdd 0 sl_drv
xdrv9 key9 eval sl9 slb9 vdd 0 sl_drv
xdrv10 key10 eval sl10 slb10 vdd 0 sl_drv
xdrv11 key11 eval sl11 slb11 vdd 0 sl_drv
xdrv12 key12 eval sl12 slb12 vdd 0 sl_drv
xdrv13 key13 eval sl13 slb13 vdd 0 sl_drv
xdrv14 key14 eval sl14 slb14 vdd 0 sl_drv
xdrv15 key15 eval sl15 slb15 vdd 0 sl_drv

* far word
xword
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ wl pre preb miss vdd 0
+ peatag_word

* capture latches
* The critical word's latch is judged, and fifteen more stand for the rest of the latch column on
* CAPTUREM and CAPTUREMB. The SEARCHQ latch loads CAPTURE and CAPTUREB as in the array.
xcapture miss capturem capturemb rst_n missq vdd 0 capture_latch
xmatch match missq vdd vdd 0 sg13g2_nor2b_1 ; MATCH gate of the array, SEARCHQG high
* fifteen more latches of the column on CAPTUREM and CAPTUREMB, as their clock gates: D is
* high, so each load latch holds X and its clocked devices' channels near ground
xlcapture_n 0 capturem 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15 ; MIN2
xlcapture_p 0 capturem 0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=15 ; MFP2
xlcaptureb_p 0 capturemb 0 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15 ; MIP2
xlcaptureb_n 0 capturemb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15 ; MFN2
xsearchq search capture captureb rst_n searchq vdd 0 capture_latch

* capture wires as in the array: 100 um to the latch column and 38 um along it, and 10 um to
* the SEARCHQ latch
cwcapturem capturem 0 23.5f
cwcapturemb capturemb 0 23.5f
cwcapture capture 0 1.7f
cwcaptureb captureb 0 1.7f

* column wires, 40 um over the rows and 20 um to the drivers
cwsl0 sl0 0 10.2f
cwslb0 slb0 0 10.2f
cwbl0 bl0 0 10.2f
cwblb0 blb0 0 10.2f
cwsl1 sl1 0 10.2f
cwslb1 slb1 0 10.2f
cwbl1 bl1 0 10.2f
cwblb1 blb1 0 10.2f
cwsl2 sl2 0 10.2f
cwslb2 slb2 0 10.2f
cwbl2 bl2 0 10.2f
cwblb2 blb2 0 10.2f
cwsl3 sl3 0 10.2f
cwslb3 slb3 0 10.2f
cwbl3 bl3 0 10.2f
cwblb3 blb3 0 10.2f
cwsl4 sl4 0 10.2f
cwslb4 slb4 0 10.2f
cwbl4 bl4 0 10.2f
cwblb4 blb4 0 10.2f
cwsl5 sl5 0 10.2f
cwslb5 slb5 0 10.2f
cwbl5 bl5 0 10.2f
cwblb5 blb5 0 10.2f
cwsl6 sl6 0 10.2f
cwslb6 slb6 0 10.2f
cwbl6 bl6 0 10.2f
cwblb6 blb6 0 10.2f
cwsl7 sl7 0 10.2f
cwslb7 slb7 0 10.2f
cwbl7 bl7 0 10.2f
cwblb7 blb7 0 10.2f
cwsl8 sl8 0 10.2f
cwslb8 slb8 0 10.2f
cwbl8 bl8 0 10.2f
cwblb8 blb8 0 10.2f
cwsl9 sl9 0 10.2f
cwslb9 slb9 0 10.2f
cwbl9 bl9 0 10.2f
cwblb9 blb9 0 10.2f
cwsl10 sl10 0 10.2f
cwslb10 slb10 0 10.2f
cwbl10 bl10 0 10.2f
cwblb10 blb10 0 10.2f
cwsl11 sl11 0 10.2f
cwslb11 slb11 0 10.2f
cwbl11 bl11 0 10.2f
cwblb11 blb11 0 10.2f
cwsl12 sl12 0 10.2f
cwslb12 slb12 0 10.2f
cwbl12 bl12 0 10.2f
cwblb12 blb12 0 10.2f
cwsl13 sl13 0 10.2f
cwslb13 slb13 0 10.2f
cwbl13 bl13 0 10.2f
cwblb13 blb13 0 10.2f
cwsl14 sl14 0 10.2f
cwslb14 slb14 0 10.2f
cwbl14 bl14 0 10.2f
cwblb14 blb14 0 10.2f
cwsl15 sl15 0 10.2f
cwslb15 slb15 0 10.2f
cwbl15 bl15 0 10.2f
cwblb15 blb15 0 10.2f

* the other fifteen words of the column, and the array's wires on PRE, PREB and EVAL
* The load words hold the pattern written above (0xa5c3, the generator's PATTERN), so a change of
* the pattern must be made in both.
.include build/word_loads.spice

* the slow corners find no operating point, so the run starts from rest with the
* cells holding the complement; a search can then only pass if the write of the
* second cycle flipped every bit
.ic v(xword.xcell0.d)=0 v(xword.xcell0.db)={vdd} v(xword.xcell1.d)=0 v(xword.xcell1.db)={vdd} v(xword.xcell2.d)={vdd} v(xword.xcell2.db)=0 v(xword.xcell3.d)={vdd} v(xword.xcell3.db)=0
.ic v(xword.xcell4.d)={vdd} v(xword.xcell4.db)=0 v(xword.xcell5.d)={vdd} v(xword.xcell5.db)=0 v(xword.xcell6.d)=0 v(xword.xcell6.db)={vdd} v(xword.xcell7.d)=0 v(xword.xcell7.db)={vdd}
.ic v(xword.xcell8.d)=0 v(xword.xcell8.db)={vdd} v(xword.xcell9.d)={vdd} v(xword.xcell9.db)=0 v(xword.xcell10.d)=0 v(xword.xcell10.db)={vdd} v(xword.xcell11.d)={vdd} v(xword.xcell11.db)=0
.ic v(xword.xcell12.d)={vdd} v(xword.xcell12.db)=0 v(xword.xcell13.d)=0 v(xword.xcell13.db)={vdd} v(xword.xcell14.d)={vdd} v(xword.xcell14.db)=0 v(xword.xcell15.d)=0 v(xword.xcell15.db)={vdd}

* searches from the third cycle, right after the write: full match, one miss in each of SML0 to SML3 at bit
* 4s (the cell farthest from its pull-down), SML0 and SML2, all four SMLs, all sixteen bits
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pre) v(preb) v(eval) v(xword.mml) v(xword.sml0) v(xword.sml1) v(xword.sml2) v(xword.sml3) v(xword.fml) v(miss) v(capturem) v(missq) v(vdd)
tran 20p 106n 0 100p uic
wrdata word.dat v(clk) v(pre) v(preb) v(eval) v(xword.mml) v(xword.sml0) v(xword.sml1) v(xword.sml2) v(xword.sml3) v(xword.fml) v(miss) v(capturem) v(missq) v(vdd)
.endc
.end
