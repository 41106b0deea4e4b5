Peatag model bench: the drawn word row with its search-line and bitline drivers

.include header.spice
.include cells.spice

* Each block group has its own supply. The four columns whose bit is missed in the one-miss
* searches carry the word bench's loads, in which the fifteen other words mismatch on the same
* line, so each line also charges their compare nodes. The other twelve carry the same words but
* match in those searches, and their drivers' supply gives the line energy of a match and of a
* mismatched cell.
vword vdd_word 0 {vdd}
vslc vdd_slc 0 {vdd}
vsl vdd_sl 0 {vdd}
vbl vdd_bl 0 {vdd}
vwl vdd_wl 0 {vdd}
vctl vdd_ctl 0 {vdd}
vbench vbench 0 {vdd}

* operations: idle, two writes of 0xa5c3 over its complement, a full match, one miss in each of
* SML0 to SML3 at bit 4s (the cell farthest from its pull-down), and all sixteen bits
* The controls follow the timing block's order: PREB high and PRE low before EVAL rises, EVAL low
* before PRE rises, and PRE high before PREB falls. The cycles start at 4.95 ns.
* PRE rises 1.25 ns after EVAL falls, and PREB falls 0.25 ns later, as the timing block has them
* at ss_cold, its slowest corner. An earlier PRE meets compare nodes still high on the falling
* lines, so the SML resets drain the MML through the share gates, which the array never does.
vpre pre_src 0 pulse({vdd} 0 35.05n 100p 100p 6.2n 10n)
vpreb preb_src 0 pulse(0 {vdd} 35n 100p 100p 6.5n 10n)
veval eval_src 0 pulse(0 {vdd} 35.5n 100p 100p 4.5n 10n)
vwen wen_src 0 pwl(0 0 15.55n 0 15.65n {vdd} 20.05n {vdd} 20.15n 0 25.55n 0 25.65n {vdd} 30.05n {vdd} 30.15n 0)
vwln wln_src 0 pwl(0 {vdd} 15.55n {vdd} 15.65n 0 20.05n 0 20.15n {vdd} 25.55n {vdd} 25.65n 0 30.05n 0 30.15n {vdd})
xpre pre pre_src vdd_ctl 0 sg13g2_buf_16
xpreb preb preb_src vdd_ctl 0 sg13g2_buf_4
xevalin eval_in eval_src vdd_ctl 0 sg13g2_buf_2
xeval eval eval_in vdd_ctl 0 sg13g2_buf_8
xwen wen wen_src vdd_ctl 0 sg13g2_buf_4
xwln wln wln_src vbench 0 sg13g2_buf_1
xwl wl wln vdd_wl 0 sg13g2_inv_2

* key and write data, the same latched bits for both drivers of a column
vkey0 key0_src 0 pwl(0 0 12n 0 12.1n {vdd} 42n {vdd} 42.1n 0 52n 0 52.1n {vdd} 82n {vdd} 82.1n 0)
vkey1 key1_src 0 pwl(0 0 12n 0 12.1n {vdd} 82n {vdd} 82.1n 0)
vkey2 key2_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 82n 0 82.1n {vdd})
vkey3 key3_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 82n 0 82.1n {vdd})
vkey4 key4_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 52n 0 52.1n {vdd} 62n {vdd} 62.1n 0 82n 0 82.1n {vdd})
vkey5 key5_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 82n 0 82.1n {vdd})
vkey6 key6_src 0 pwl(0 0 12n 0 12.1n {vdd} 82n {vdd} 82.1n 0)
vkey7 key7_src 0 pwl(0 0 12n 0 12.1n {vdd} 82n {vdd} 82.1n 0)
vkey8 key8_src 0 pwl(0 0 12n 0 12.1n {vdd} 62n {vdd} 62.1n 0 72n 0 72.1n {vdd} 82n {vdd} 82.1n 0)
vkey9 key9_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 82n 0 82.1n {vdd})
vkey10 key10_src 0 pwl(0 0 12n 0 12.1n {vdd} 82n {vdd} 82.1n 0)
vkey11 key11_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 82n 0 82.1n {vdd})
vkey12 key12_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 72n 0 72.1n {vdd})
vkey13 key13_src 0 pwl(0 0 12n 0 12.1n {vdd} 82n {vdd} 82.1n 0)
vkey14 key14_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 82n 0 82.1n {vdd})
vkey15 key15_src 0 pwl(0 0 12n 0 12.1n {vdd} 82n {vdd} 82.1n 0)
xkey0 key0 key0_src vbench 0 sg13g2_buf_1
xkey1 key1 key1_src vbench 0 sg13g2_buf_1
xkey2 key2 key2_src vbench 0 sg13g2_buf_1
xkey3 key3 key3_src vbench 0 sg13g2_buf_1
xkey4 key4 key4_src vbench 0 sg13g2_buf_1
xkey5 key5 key5_src vbench 0 sg13g2_buf_1
xkey6 key6 key6_src vbench 0 sg13g2_buf_1
xkey7 key7 key7_src vbench 0 sg13g2_buf_1
xkey8 key8 key8_src vbench 0 sg13g2_buf_1
xkey9 key9 key9_src vbench 0 sg13g2_buf_1
xkey10 key10 key10_src vbench 0 sg13g2_buf_1
xkey11 key11 key11_src vbench 0 sg13g2_buf_1
xkey12 key12 key12_src vbench 0 sg13g2_buf_1
xkey13 key13 key13_src vbench 0 sg13g2_buf_1
xkey14 key14 key14_src vbench 0 sg13g2_buf_1
xkey15 key15 key15_src vbench 0 sg13g2_buf_1

* search-line drivers, the four columns of the one-miss searches on their own supply
xdrv0 key0 eval sl0 slb0 vdd_slc 0 sl_drv
xdrv1 key1 eval sl1 slb1 vdd_sl 0 sl_drv
xdrv2 key2 eval sl2 slb2 vdd_sl 0 sl_drv
xdrv3 key3 eval sl3 slb3 vdd_sl 0 sl_drv
xdrv4 key4 eval sl4 slb4 vdd_slc 0 sl_drv
xdrv5 key5 eval sl5 slb5 vdd_sl 0 sl_drv
xdrv6 key6 eval sl6 slb6 vdd_sl 0 sl_drv
xdrv7 key7 eval sl7 slb7 vdd_sl 0 sl_drv
xdrv8 key8 eval sl8 slb8 vdd_slc 0 sl_drv
xdrv9 key9 eval sl9 slb9 vdd_sl 0 sl_drv
xdrv10 key10 eval sl10 slb10 vdd_sl 0 sl_drv
xdrv11 key11 eval sl11 slb11 vdd_sl 0 sl_drv
xdrv12 key12 eval sl12 slb12 vdd_slc 0 sl_drv
xdrv13 key13 eval sl13 slb13 vdd_sl 0 sl_drv
xdrv14 key14 eval sl14 slb14 vdd_sl 0 sl_drv
xdrv15 key15 eval sl15 slb15 vdd_sl 0 sl_drv

* bitline drivers
xbldrv0 key0 wen bl0 blb0 vdd_bl 0 bl_drv
xbldrv1 key1 wen bl1 blb1 vdd_bl 0 bl_drv
xbldrv2 key2 wen bl2 blb2 vdd_bl 0 bl_drv
xbldrv3 key3 wen bl3 blb3 vdd_bl 0 bl_drv
xbldrv4 key4 wen bl4 blb4 vdd_bl 0 bl_drv
xbldrv5 key5 wen bl5 blb5 vdd_bl 0 bl_drv
xbldrv6 key6 wen bl6 blb6 vdd_bl 0 bl_drv
xbldrv7 key7 wen bl7 blb7 vdd_bl 0 bl_drv
xbldrv8 key8 wen bl8 blb8 vdd_bl 0 bl_drv
xbldrv9 key9 wen bl9 blb9 vdd_bl 0 bl_drv
xbldrv10 key10 wen bl10 blb10 vdd_bl 0 bl_drv
xbldrv11 key11 wen bl11 blb11 vdd_bl 0 bl_drv
xbldrv12 key12 wen bl12 blb12 vdd_bl 0 bl_drv
xbldrv13 key13 wen bl13 blb13 vdd_bl 0 bl_drv
xbldrv14 key14 wen bl14 blb14 vdd_bl 0 bl_drv
xbldrv15 key15 wen bl15 blb15 vdd_bl 0 bl_drv

* the drawn row
xword
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ wl pre preb miss vdd_word 0
+ peatag_word
xmiss_load match_n miss vbench 0 sg13g2_inv_1 ; stands for the MATCH latch input

* WEN wire, as in the macro
cwen wen 0 17f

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

* the other fifteen words of the column, and the array's wires on PRE, PREB and EVAL; their
* tie-offs sit on a rail of their own. The four one-miss columns carry the word bench's loads,
* the twelve others the same words with their share gates' channels on VDD and X's coupling to
* its own lines kept, which the array's mismatched cells draw.
vloads vdd 0 {vdd}
.include build/model_loads.spice

* the run starts from rest with the cells holding the complement, which the first write flips
.ic v(xword.xcell0_d)=0 v(xword.xcell0_db)={vdd} v(xword.xcell1_d)=0 v(xword.xcell1_db)={vdd} v(xword.xcell2_d)={vdd} v(xword.xcell2_db)=0 v(xword.xcell3_d)={vdd} v(xword.xcell3_db)=0
.ic v(xword.xcell4_d)={vdd} v(xword.xcell4_db)=0 v(xword.xcell5_d)={vdd} v(xword.xcell5_db)=0 v(xword.xcell6_d)=0 v(xword.xcell6_db)={vdd} v(xword.xcell7_d)=0 v(xword.xcell7_db)={vdd}
.ic v(xword.xcell8_d)=0 v(xword.xcell8_db)={vdd} v(xword.xcell9_d)={vdd} v(xword.xcell9_db)=0 v(xword.xcell10_d)=0 v(xword.xcell10_db)={vdd} v(xword.xcell11_d)={vdd} v(xword.xcell11_db)=0
.ic v(xword.xcell12_d)={vdd} v(xword.xcell12_db)=0 v(xword.xcell13_d)=0 v(xword.xcell13_db)={vdd} v(xword.xcell14_d)={vdd} v(xword.xcell14_db)=0 v(xword.xcell15_d)=0 v(xword.xcell15_db)={vdd}

.control
set wr_singlescale
set wr_vecnames
tran 20p 94.95n 0 200p uic
wrdata model_row.dat v(pre) v(eval) v(sl0) v(slb0) v(sl4) v(slb4) v(sl8) v(slb8) v(sl12) v(slb12)
+ v(xword.sml0) v(xword.sml1) v(xword.sml2) v(xword.sml3) v(xword.fml) v(miss) v(vdd_word)
+ v(xword.xcell0_d) v(xword.xcell15_d)
+ i(vword) i(vsl) i(vbl) i(vwl)
.endc
.end
