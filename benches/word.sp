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
vsearch search_src 0 pwl(0 0 32n 0 32.1n {vdd} 112n {vdd} 112.1n 0)
vwrite write_src 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
xsearch search search_src vbench 0 sg13g2_buf_1
xwrite write write_src vbench 0 sg13g2_buf_1

* timing block, and a word-line driver in place of the decoder
xtiming clk search write pre preb eval wen wlen capture captureb capturem capturemb latch latchb vdd 0
+ peatag_timing
xwl wl wlen vdd 0 sg13g2_buf_4

* key and write data, pattern 0xa5c3 written after its complement
vkey0 key0_src 0 pwl(0 0 12n 0 12.1n {vdd} 42n {vdd} 42.1n 0 52n 0 52.1n {vdd} 82n {vdd} 82.1n 0 112n 0 112.1n {vdd})
vkey1 key1_src 0 pwl(0 0 12n 0 12.1n {vdd} 102n {vdd} 102.1n 0 112n 0 112.1n {vdd})
vkey2 key2_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0)
vkey3 key3_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0)
vkey4 key4_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 52n 0 52.1n {vdd} 62n {vdd} 62.1n 0 92n 0 92.1n {vdd} 112n {vdd} 112.1n 0)
vkey5 key5_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0)
vkey6 key6_src 0 pwl(0 0 12n 0 12.1n {vdd} 102n {vdd} 102.1n 0 112n 0 112.1n {vdd})
vkey7 key7_src 0 pwl(0 0 12n 0 12.1n {vdd} 102n {vdd} 102.1n 0 112n 0 112.1n {vdd})
vkey8 key8_src 0 pwl(0 0 12n 0 12.1n {vdd} 62n {vdd} 62.1n 0 72n 0 72.1n {vdd} 82n {vdd} 82.1n 0 112n 0 112.1n {vdd})
vkey9 key9_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0)
vkey10 key10_src 0 pwl(0 0 12n 0 12.1n {vdd} 102n {vdd} 102.1n 0 112n 0 112.1n {vdd})
vkey11 key11_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0)
vkey12 key12_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 72n 0 72.1n {vdd} 82n {vdd} 82.1n 0 92n 0 92.1n {vdd} 112n {vdd} 112.1n 0)
vkey13 key13_src 0 pwl(0 0 12n 0 12.1n {vdd} 102n {vdd} 102.1n 0 112n 0 112.1n {vdd})
vkey14 key14_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0)
vkey15 key15_src 0 pwl(0 0 12n 0 12.1n {vdd} 102n {vdd} 102.1n 0 112n 0 112.1n {vdd})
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

* bitlines, low outside a write as bl_drv leaves them
vdata0 data0_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdatab0 datab0_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdata1 data1_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdatab1 datab1_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdata2 data2_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdatab2 datab2_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdata3 data3_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdatab3 datab3_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdata4 data4_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdatab4 datab4_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdata5 data5_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdatab5 datab5_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdata6 data6_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdatab6 datab6_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdata7 data7_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdatab7 datab7_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdata8 data8_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdatab8 datab8_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdata9 data9_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdatab9 datab9_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdata10 data10_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdatab10 datab10_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdata11 data11_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdatab11 datab11_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdata12 data12_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdatab12 datab12_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdata13 data13_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdatab13 datab13_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdata14 data14_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vdatab14 datab14_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdata15 data15_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vdatab15 datab15_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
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
xmiss_load match_n miss vdd 0 sg13g2_inv_1 ; stands for the MATCH latch input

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

* the other 15 words on each search line: one transmission gate, assumed on so the
* line also charges that word's X node and share-transistor gate
.param share_w=0.35u ; M in cam_cell
xlsl0n sl0 vdd x_sl0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl0p sl0 0 x_sl0 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl0m 0 x_sl0 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb0n slb0 vdd x_slb0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb0p slb0 0 x_slb0 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb0m 0 x_slb0 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl1n sl1 vdd x_sl1 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl1p sl1 0 x_sl1 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl1m 0 x_sl1 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb1n slb1 vdd x_slb1 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb1p slb1 0 x_slb1 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb1m 0 x_slb1 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl2n sl2 vdd x_sl2 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl2p sl2 0 x_sl2 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl2m 0 x_sl2 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb2n slb2 vdd x_slb2 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb2p slb2 0 x_slb2 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb2m 0 x_slb2 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl3n sl3 vdd x_sl3 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl3p sl3 0 x_sl3 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl3m 0 x_sl3 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb3n slb3 vdd x_slb3 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb3p slb3 0 x_slb3 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb3m 0 x_slb3 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl4n sl4 vdd x_sl4 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl4p sl4 0 x_sl4 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl4m 0 x_sl4 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb4n slb4 vdd x_slb4 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb4p slb4 0 x_slb4 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb4m 0 x_slb4 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl5n sl5 vdd x_sl5 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl5p sl5 0 x_sl5 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl5m 0 x_sl5 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb5n slb5 vdd x_slb5 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb5p slb5 0 x_slb5 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb5m 0 x_slb5 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl6n sl6 vdd x_sl6 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl6p sl6 0 x_sl6 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl6m 0 x_sl6 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb6n slb6 vdd x_slb6 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb6p slb6 0 x_slb6 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb6m 0 x_slb6 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl7n sl7 vdd x_sl7 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl7p sl7 0 x_sl7 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl7m 0 x_sl7 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb7n slb7 vdd x_slb7 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb7p slb7 0 x_slb7 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb7m 0 x_slb7 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl8n sl8 vdd x_sl8 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl8p sl8 0 x_sl8 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl8m 0 x_sl8 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb8n slb8 vdd x_slb8 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb8p slb8 0 x_slb8 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb8m 0 x_slb8 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl9n sl9 vdd x_sl9 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl9p sl9 0 x_sl9 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl9m 0 x_sl9 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb9n slb9 vdd x_slb9 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb9p slb9 0 x_slb9 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb9m 0 x_slb9 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl10n sl10 vdd x_sl10 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl10p sl10 0 x_sl10 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl10m 0 x_sl10 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb10n slb10 vdd x_slb10 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb10p slb10 0 x_slb10 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb10m 0 x_slb10 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl11n sl11 vdd x_sl11 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl11p sl11 0 x_sl11 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl11m 0 x_sl11 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb11n slb11 vdd x_slb11 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb11p slb11 0 x_slb11 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb11m 0 x_slb11 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl12n sl12 vdd x_sl12 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl12p sl12 0 x_sl12 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl12m 0 x_sl12 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb12n slb12 vdd x_slb12 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb12p slb12 0 x_slb12 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb12m 0 x_slb12 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl13n sl13 vdd x_sl13 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl13p sl13 0 x_sl13 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl13m 0 x_sl13 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb13n slb13 vdd x_slb13 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb13p slb13 0 x_slb13 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb13m 0 x_slb13 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl14n sl14 vdd x_sl14 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl14p sl14 0 x_sl14 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl14m 0 x_sl14 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb14n slb14 vdd x_slb14 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb14p slb14 0 x_slb14 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb14m 0 x_slb14 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlsl15n sl15 vdd x_sl15 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlsl15p sl15 0 x_sl15 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlsl15m 0 x_sl15 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15
xlslb15n slb15 vdd x_slb15 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlslb15p slb15 0 x_slb15 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15
xlslb15m 0 x_slb15 0 0 sg13_lv_nmos w={share_w} l=0.5u ng=1 m=15

* the other 15 words on each bitline: one access nMOS, word line low
xlbl0 bl0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb0 blb0 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl1 bl1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb1 blb1 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl2 bl2 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb2 blb2 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl3 bl3 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb3 blb3 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl4 bl4 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb4 blb4 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl5 bl5 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb5 blb5 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl6 bl6 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb6 blb6 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl7 bl7 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb7 blb7 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl8 bl8 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb8 blb8 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl9 bl9 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb9 blb9 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl10 bl10 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb10 blb10 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl11 bl11 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb11 blb11 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl12 bl12 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb12 blb12 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl13 bl13 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb13 blb13 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl14 bl14 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb14 blb14 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlbl15 bl15 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xlblb15 blb15 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15

* the other 15 words on PRE and PREB: four SML resets, two precharge pMOS and the wire
xlpre 0 pre 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=60
xlpreb_mml vdd preb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=15
xlpreb_fml vdd preb vdd vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 m=15
cwpre pre 0 47f ; 15 words of four 3 um runs through the segment gaps, 2.0 fF each, and the 100 um feed below the array, 17 fF
cwpreb preb 0 32f ; 130 um from the timing block to the row ends, and 15 stubs

* the slow corners find no operating point, so the run starts from rest with the
* cells holding the complement; a search can then only pass if the write of the
* second cycle flipped every bit
.ic v(xword.xcell0.d)=0 v(xword.xcell0.db)={vdd} v(xword.xcell1.d)=0 v(xword.xcell1.db)={vdd} v(xword.xcell2.d)={vdd} v(xword.xcell2.db)=0 v(xword.xcell3.d)={vdd} v(xword.xcell3.db)=0
.ic v(xword.xcell4.d)={vdd} v(xword.xcell4.db)=0 v(xword.xcell5.d)={vdd} v(xword.xcell5.db)=0 v(xword.xcell6.d)=0 v(xword.xcell6.db)={vdd} v(xword.xcell7.d)=0 v(xword.xcell7.db)={vdd}
.ic v(xword.xcell8.d)=0 v(xword.xcell8.db)={vdd} v(xword.xcell9.d)={vdd} v(xword.xcell9.db)=0 v(xword.xcell10.d)=0 v(xword.xcell10.db)={vdd} v(xword.xcell11.d)={vdd} v(xword.xcell11.db)=0
.ic v(xword.xcell12.d)={vdd} v(xword.xcell12.db)=0 v(xword.xcell13.d)=0 v(xword.xcell13.db)={vdd} v(xword.xcell14.d)={vdd} v(xword.xcell14.db)=0 v(xword.xcell15.d)=0 v(xword.xcell15.db)={vdd}

* searches from the fourth cycle: full match, one miss in each of SML0 to SML3 at bit
* 4s (the cell farthest from its pull-down), SML0 and SML2, all four SMLs, all sixteen bits
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pre) v(preb) v(eval) v(xword.mml) v(xword.sml0) v(xword.sml1) v(xword.sml2) v(xword.sml3) v(xword.fml) v(miss) v(vdd)
tran 20p 113n 0 200p uic
wrdata word.dat v(clk) v(pre) v(preb) v(eval) v(xword.mml) v(xword.sml0) v(xword.sml1) v(xword.sml2) v(xword.sml3) v(xword.fml) v(miss) v(vdd)
.endc
.end
