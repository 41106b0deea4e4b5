peatag tile bench: three drawn rows, the middle one matching and both neighbours missing in one bit

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* write rows 0, 1 and 2 in turn, precharge until 11 ns, evaluate from 11 to 16 ns
vwl0 wl0_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n 0)
vwl1 wl1_src 0 pwl(0 0 4.0n 0 4.1n {vdd} 6.0n {vdd} 6.1n 0)
vwl2 wl2_src 0 pwl(0 0 7.0n 0 7.1n {vdd} 9.0n {vdd} 9.1n 0)
vpre pre_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 16.2n 0 16.3n {vdd})
vpreb preb_src 0 pwl(0 0 11n 0 11.1n {vdd} 16.2n {vdd} 16.3n 0)
xwl0 wl0 wl0_src vbench 0 sg13g2_buf_4
xwl1 wl1 wl1_src vbench 0 sg13g2_buf_4
xwl2 wl2 wl2_src vbench 0 sg13g2_buf_4
xpre pre pre_src vbench 0 sg13g2_buf_4
xpreb preb preb_src vbench 0 sg13g2_buf_4

* the middle row stores 0xb4d2, its neighbours 0xb492
vdata0 data0_src 0 0
vdatab0 datab0_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdata1 data1_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdatab1 datab1_src 0 0
vdata2 data2_src 0 0
vdatab2 datab2_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdata3 data3_src 0 0
vdatab3 datab3_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdata4 data4_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdatab4 datab4_src 0 0
vdata5 data5_src 0 0
vdatab5 datab5_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdata6 data6_src 0 pwl(0 0 3.5n 0 3.6n {vdd} 6.5n {vdd} 6.6n 0)
vdatab6 datab6_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 3.5n {vdd} 3.6n 0 6.5n 0 6.6n {vdd} 9.5n {vdd} 9.6n 0)
vdata7 data7_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdatab7 datab7_src 0 0
vdata8 data8_src 0 0
vdatab8 datab8_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdata9 data9_src 0 0
vdatab9 datab9_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdata10 data10_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdatab10 datab10_src 0 0
vdata11 data11_src 0 0
vdatab11 datab11_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdata12 data12_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdatab12 datab12_src 0 0
vdata13 data13_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdatab13 datab13_src 0 0
vdata14 data14_src 0 0
vdatab14 datab14_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdata15 data15_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.5n {vdd} 9.6n 0)
vdatab15 datab15_src 0 0
xbl0 bl0 data0_src vbench 0 sg13g2_buf_4
xblb0 blb0 datab0_src vbench 0 sg13g2_buf_4
xbl1 bl1 data1_src vbench 0 sg13g2_buf_4
xblb1 blb1 datab1_src vbench 0 sg13g2_buf_4
xbl2 bl2 data2_src vbench 0 sg13g2_buf_4
xblb2 blb2 datab2_src vbench 0 sg13g2_buf_4
xbl3 bl3 data3_src vbench 0 sg13g2_buf_4
xblb3 blb3 datab3_src vbench 0 sg13g2_buf_4
xbl4 bl4 data4_src vbench 0 sg13g2_buf_4
xblb4 blb4 datab4_src vbench 0 sg13g2_buf_4
xbl5 bl5 data5_src vbench 0 sg13g2_buf_4
xblb5 blb5 datab5_src vbench 0 sg13g2_buf_4
xbl6 bl6 data6_src vbench 0 sg13g2_buf_4
xblb6 blb6 datab6_src vbench 0 sg13g2_buf_4
xbl7 bl7 data7_src vbench 0 sg13g2_buf_4
xblb7 blb7 datab7_src vbench 0 sg13g2_buf_4
xbl8 bl8 data8_src vbench 0 sg13g2_buf_4
xblb8 blb8 datab8_src vbench 0 sg13g2_buf_4
xbl9 bl9 data9_src vbench 0 sg13g2_buf_4
xblb9 blb9 datab9_src vbench 0 sg13g2_buf_4
xbl10 bl10 data10_src vbench 0 sg13g2_buf_4
xblb10 blb10 datab10_src vbench 0 sg13g2_buf_4
xbl11 bl11 data11_src vbench 0 sg13g2_buf_4
xblb11 blb11 datab11_src vbench 0 sg13g2_buf_4
xbl12 bl12 data12_src vbench 0 sg13g2_buf_4
xblb12 blb12 datab12_src vbench 0 sg13g2_buf_4
xbl13 bl13 data13_src vbench 0 sg13g2_buf_4
xblb13 blb13 datab13_src vbench 0 sg13g2_buf_4
xbl14 bl14 data14_src vbench 0 sg13g2_buf_4
xblb14 blb14 datab14_src vbench 0 sg13g2_buf_4
xbl15 bl15 data15_src vbench 0 sg13g2_buf_4
xblb15 blb15 datab15_src vbench 0 sg13g2_buf_4

* key 0xb4d2, so bit 6 misses in rows 0 and 2
vkey0 key0_src 0 0
vkeyb0 keyb0_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkey1 key1_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkeyb1 keyb1_src 0 0
vkey2 key2_src 0 0
vkeyb2 keyb2_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkey3 key3_src 0 0
vkeyb3 keyb3_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkey4 key4_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkeyb4 keyb4_src 0 0
vkey5 key5_src 0 0
vkeyb5 keyb5_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkey6 key6_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkeyb6 keyb6_src 0 0
vkey7 key7_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkeyb7 keyb7_src 0 0
vkey8 key8_src 0 0
vkeyb8 keyb8_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkey9 key9_src 0 0
vkeyb9 keyb9_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkey10 key10_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkeyb10 keyb10_src 0 0
vkey11 key11_src 0 0
vkeyb11 keyb11_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkey12 key12_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkeyb12 keyb12_src 0 0
vkey13 key13_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkeyb13 keyb13_src 0 0
vkey14 key14_src 0 0
vkeyb14 keyb14_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkey15 key15_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vkeyb15 keyb15_src 0 0
xsl0 sl0 key0_src vbench 0 sg13g2_buf_2
xslb0 slb0 keyb0_src vbench 0 sg13g2_buf_2
xsl1 sl1 key1_src vbench 0 sg13g2_buf_2
xslb1 slb1 keyb1_src vbench 0 sg13g2_buf_2
xsl2 sl2 key2_src vbench 0 sg13g2_buf_2
xslb2 slb2 keyb2_src vbench 0 sg13g2_buf_2
xsl3 sl3 key3_src vbench 0 sg13g2_buf_2
xslb3 slb3 keyb3_src vbench 0 sg13g2_buf_2
xsl4 sl4 key4_src vbench 0 sg13g2_buf_2
xslb4 slb4 keyb4_src vbench 0 sg13g2_buf_2
xsl5 sl5 key5_src vbench 0 sg13g2_buf_2
xslb5 slb5 keyb5_src vbench 0 sg13g2_buf_2
xsl6 sl6 key6_src vbench 0 sg13g2_buf_2
xslb6 slb6 keyb6_src vbench 0 sg13g2_buf_2
xsl7 sl7 key7_src vbench 0 sg13g2_buf_2
xslb7 slb7 keyb7_src vbench 0 sg13g2_buf_2
xsl8 sl8 key8_src vbench 0 sg13g2_buf_2
xslb8 slb8 keyb8_src vbench 0 sg13g2_buf_2
xsl9 sl9 key9_src vbench 0 sg13g2_buf_2
xslb9 slb9 keyb9_src vbench 0 sg13g2_buf_2
xsl10 sl10 key10_src vbench 0 sg13g2_buf_2
xslb10 slb10 keyb10_src vbench 0 sg13g2_buf_2
xsl11 sl11 key11_src vbench 0 sg13g2_buf_2
xslb11 slb11 keyb11_src vbench 0 sg13g2_buf_2
xsl12 sl12 key12_src vbench 0 sg13g2_buf_2
xslb12 slb12 keyb12_src vbench 0 sg13g2_buf_2
xsl13 sl13 key13_src vbench 0 sg13g2_buf_2
xslb13 slb13 keyb13_src vbench 0 sg13g2_buf_2
xsl14 sl14 key14_src vbench 0 sg13g2_buf_2
xslb14 slb14 keyb14_src vbench 0 sg13g2_buf_2
xsl15 sl15 key15_src vbench 0 sg13g2_buf_2
xslb15 slb15 keyb15_src vbench 0 sg13g2_buf_2

* the tile
xtile
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ wl0 wl1 wl2 pre preb miss0 miss1 miss2 vdd 0
+ peatag_tile
xmiss_load0 match_n0 miss0 vdd 0 sg13g2_inv_1
xmiss_load1 match_n1 miss1 vdd 0 sg13g2_inv_1
xmiss_load2 match_n2 miss2 vdd 0 sg13g2_inv_1

.control
save v(pre) v(vdd) v(miss0) v(miss1) v(miss2) v(xtile.xrow0.fml) v(xtile.xrow2.fml)
+ v(xtile.xrow1.fml) v(xtile.xrow1.mml) v(xtile.xrow1.sml0) v(xtile.xrow1.sml1)
+ v(xtile.xrow1.sml2) v(xtile.xrow1.sml3)
tran 10p 17n 0 10p uic
meas tran supply find v(vdd) at=1n
let half = supply / 2
let tenth = supply / 10
meas tran window_start when v(pre)=half fall=1
meas tran window_end when v(pre)=half rise=1 from=window_start

* both neighbours must miss, or the figures below mean nothing
meas tran miss0_up when v(miss0)=half rise=1 from=window_start to=window_end
meas tran miss2_up when v(miss2)=half rise=1 from=window_start to=window_end
let neighbours_missed = (miss0_up gt 0) + (miss2_up gt 0)
print neighbours_missed

* matched FML just before PRE rises, while PREB still holds the precharge off
meas tran fml_end find v(xtile.xrow1.fml) when v(pre)=tenth rise=1 from=window_start
meas tran fml_low min v(xtile.xrow1.fml) from=window_start to=window_end
let fml_end_frac = fml_end / supply
let fml_min_frac = fml_low / supply
print fml_end_frac fml_min_frac

meas tran sml0_peak max v(xtile.xrow1.sml0) from=window_start to=window_end
meas tran sml1_peak max v(xtile.xrow1.sml1) from=window_start to=window_end
meas tran sml2_peak max v(xtile.xrow1.sml2) from=window_start to=window_end
meas tran sml3_peak max v(xtile.xrow1.sml3) from=window_start to=window_end
let sml_peak = max(max(sml0_peak, sml1_peak), max(sml2_peak, sml3_peak))
meas tran miss1_peak max v(miss1) from=window_start to=window_end
let middle_miss_frac = miss1_peak / supply
print sml_peak middle_miss_frac

wrdata tile.dat v(pre) v(miss0) v(miss1) v(xtile.xrow0.fml) v(xtile.xrow1.fml) v(xtile.xrow2.fml)
+ v(xtile.xrow1.mml) v(xtile.xrow1.sml0) v(xtile.xrow1.sml1) v(xtile.xrow1.sml2) v(xtile.xrow1.sml3)
.endc
.end
