peatag row bench: the drawn word row alone, written and then searched twice with all four SMLs missed

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* write from 1 to 5 ns, then two searches with PRE low from 8 to 13.2 ns and from 18 to 23.2 ns;
* PREB falls 0.3 ns after PRE rises, as the timing block orders them
vwl wl_src 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
vpre pre_src 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 13.2n 0 13.3n {vdd} 18n {vdd} 18.1n 0 23.2n 0 23.3n {vdd})
vpreb preb_src 0 pwl(0 0 8n 0 8.1n {vdd} 13.5n {vdd} 13.6n 0 18n 0 18.1n {vdd} 23.5n {vdd} 23.6n 0)
xwl wl wl_src vbench 0 sg13g2_buf_4
xpre pre pre_src vbench 0 sg13g2_buf_4
xpreb preb preb_src vbench 0 sg13g2_buf_4

* data 0xd249 on the bitlines during the write, both low outside it
vdata0 data0_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdatab0 datab0_src 0 0
vdata1 data1_src 0 0
vdatab1 datab1_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdata2 data2_src 0 0
vdatab2 datab2_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdata3 data3_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdatab3 datab3_src 0 0
vdata4 data4_src 0 0
vdatab4 datab4_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdata5 data5_src 0 0
vdatab5 datab5_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdata6 data6_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdatab6 datab6_src 0 0
vdata7 data7_src 0 0
vdatab7 datab7_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdata8 data8_src 0 0
vdatab8 datab8_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdata9 data9_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdatab9 datab9_src 0 0
vdata10 data10_src 0 0
vdatab10 datab10_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdata11 data11_src 0 0
vdatab11 datab11_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdata12 data12_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdatab12 datab12_src 0 0
vdata13 data13_src 0 0
vdatab13 datab13_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdata14 data14_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
vdatab14 datab14_src 0 0
vdata15 data15_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0)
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

* key 0xc35a, then its complement
* The array's all-miss key: no nibble of it or of its complement equals a nibble of the stored
* word, and 0xd249 is the stored word of the array whose search with either mismatches the most
* cells (11 of 16, with the complement).
vkey0 key0_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkeyb0 keyb0_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkey1 key1_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkeyb1 keyb1_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkey2 key2_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkeyb2 keyb2_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkey3 key3_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkeyb3 keyb3_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkey4 key4_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkeyb4 keyb4_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkey5 key5_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkeyb5 keyb5_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkey6 key6_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkeyb6 keyb6_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkey7 key7_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkeyb7 keyb7_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkey8 key8_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkeyb8 keyb8_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkey9 key9_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkeyb9 keyb9_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkey10 key10_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkeyb10 keyb10_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkey11 key11_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkeyb11 keyb11_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkey12 key12_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkeyb12 keyb12_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkey13 key13_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkeyb13 keyb13_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkey14 key14_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkeyb14 keyb14_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
vkey15 key15_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.5n {vdd} 12.6n 0)
vkeyb15 keyb15_src 0 pwl(0 0 18.5n 0 18.6n {vdd} 22.5n {vdd} 22.6n 0)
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

* the row
xword
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ wl pre preb miss vdd 0
+ peatag_word
xmiss_load match_n miss vdd 0 sg13g2_inv_1 ; stands for the MATCH latch input

* the run starts from rest, so the cells hold whatever the write leaves in them
* The swing is read from PRE falling until PREB falls through 0.2 VDD, as in the word bench. Every
* figure starts at -1, which a failed measure leaves in place, and the swing is printed only when
* each window's times and levels were found and both searches missed in all four SMLs.
.control
save v(pre) v(preb) v(miss) v(vdd) v(xword.mml) v(xword.sml0) v(xword.sml1) v(xword.sml2) v(xword.sml3) v(xword.fml)
tran 10p 25n 0 10p uic
let supply = -1
meas tran supply find v(vdd) at=1n
let half = supply / 2
let refilled = supply / 5
let found = supply gt 0
let swing = -1
let search = 1
while search le 2
  let window_start = -1
  let window_end = -1
  let refill_end = -1
  let mml_low = -1
  let sml0_up = -1
  let sml1_up = -1
  let sml2_up = -1
  let sml3_up = -1
  let miss_up = -1
  meas tran window_start when v(pre)=half fall=$&search
  meas tran window_end when v(pre)=half rise=1 from=window_start
  meas tran refill_end when v(preb)=refilled fall=1 from=window_end
  meas tran sml0_up when v(xword.sml0)=0.2 rise=1 from=window_start to=window_end
  meas tran sml1_up when v(xword.sml1)=0.2 rise=1 from=window_start to=window_end
  meas tran sml2_up when v(xword.sml2)=0.2 rise=1 from=window_start to=window_end
  meas tran sml3_up when v(xword.sml3)=0.2 rise=1 from=window_start to=window_end
  meas tran miss_up when v(miss)=half rise=1 from=window_start to=window_end
  meas tran mml_low min v(xword.mml) from=window_start to=refill_end
  let times = (window_start gt 0) & (window_end gt window_start) & (refill_end gt window_end)
  let missed = (sml0_up gt 0) & (sml1_up gt 0) & (sml2_up gt 0) & (sml3_up gt 0) & (miss_up gt 0)
  let found = found & times & missed & (mml_low gt 0)
  let swing = max(swing, (supply - mml_low) / supply)
  echo "search $&search: window $&window_start to $&window_end s, PREB low at $&refill_end s, MML at $&mml_low V"
  let search = search + 1
end
if found
  let refill_swing_frac = swing
  print refill_swing_frac
else
  echo "row: a window, an SML, MISS or the MML level was not found"
end
wrdata row.dat v(pre) v(preb) v(miss) v(xword.mml) v(xword.sml0) v(xword.sml3) v(xword.fml)
.endc
.end
