Peatag array bench, write and search pattern at 100 MHz

.include spice/peatag.spice
.include benches/array_stimulus.spice

* The run starts from rest (uic) with every store given by .ic: the operating point of the whole
* macro took longer than six cycles of transient, and the reset cycle settles the rest.

* macro supplies, one a block group
varray vdd_array 0 {vdd}
vsl vdd_sl 0 {vdd}
vbl vdd_bl 0 {vdd}
vtiming vdd_timing 0 {vdd}
vio vdd_io 0 {vdd}

* bench supply
vbench vbench 0 {vdd}

* clock, high for the first half of every cycle
vclk source_clk 0 pulse({vdd} 0 4.95n 100p 100p 4.9n 10n)
xdrive_clk clk source_clk vbench 0 sg13g2_buf_2

* inputs
* An input that matters in a cycle is valid only from 0.5 ns before CLK falls to 0.3 ns after,
* and holds its complement elsewhere, so the run checks the setup and hold limits.
xdrive_rst_n rst_n source_rst_n vbench 0 sg13g2_buf_2
xdrive_we we source_we vbench 0 sg13g2_buf_2
xdrive_se se source_se vbench 0 sg13g2_buf_2
xdrive_addr0 addr0 source_addr0 vbench 0 sg13g2_buf_2
xdrive_addr1 addr1 source_addr1 vbench 0 sg13g2_buf_2
xdrive_addr2 addr2 source_addr2 vbench 0 sg13g2_buf_2
xdrive_addr3 addr3 source_addr3 vbench 0 sg13g2_buf_2
xdrive_din0 din0 source_din0 vbench 0 sg13g2_buf_2
xdrive_din1 din1 source_din1 vbench 0 sg13g2_buf_2
xdrive_din2 din2 source_din2 vbench 0 sg13g2_buf_2
xdrive_din3 din3 source_din3 vbench 0 sg13g2_buf_2
xdrive_din4 din4 source_din4 vbench 0 sg13g2_buf_2
xdrive_din5 din5 source_din5 vbench 0 sg13g2_buf_2
xdrive_din6 din6 source_din6 vbench 0 sg13g2_buf_2
xdrive_din7 din7 source_din7 vbench 0 sg13g2_buf_2
xdrive_din8 din8 source_din8 vbench 0 sg13g2_buf_2
xdrive_din9 din9 source_din9 vbench 0 sg13g2_buf_2
xdrive_din10 din10 source_din10 vbench 0 sg13g2_buf_2
xdrive_din11 din11 source_din11 vbench 0 sg13g2_buf_2
xdrive_din12 din12 source_din12 vbench 0 sg13g2_buf_2
xdrive_din13 din13 source_din13 vbench 0 sg13g2_buf_2
xdrive_din14 din14 source_din14 vbench 0 sg13g2_buf_2
xdrive_din15 din15 source_din15 vbench 0 sg13g2_buf_2

xcore clk rst_n we se addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ vdd_array vdd_sl vdd_bl vdd_timing vdd_io 0 peatag_core

* match loads
xload0 match_load0 match0 vbench 0 sg13g2_inv_1
xload1 match_load1 match1 vbench 0 sg13g2_inv_1
xload2 match_load2 match2 vbench 0 sg13g2_inv_1
xload3 match_load3 match3 vbench 0 sg13g2_inv_1
xload4 match_load4 match4 vbench 0 sg13g2_inv_1
xload5 match_load5 match5 vbench 0 sg13g2_inv_1
xload6 match_load6 match6 vbench 0 sg13g2_inv_1
xload7 match_load7 match7 vbench 0 sg13g2_inv_1
xload8 match_load8 match8 vbench 0 sg13g2_inv_1
xload9 match_load9 match9 vbench 0 sg13g2_inv_1
xload10 match_load10 match10 vbench 0 sg13g2_inv_1
xload11 match_load11 match11 vbench 0 sg13g2_inv_1
xload12 match_load12 match12 vbench 0 sg13g2_inv_1
xload13 match_load13 match13 vbench 0 sg13g2_inv_1
xload14 match_load14 match14 vbench 0 sg13g2_inv_1
xload15 match_load15 match15 vbench 0 sg13g2_inv_1

.control
save v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6)
+ v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14)
+ v(match15)
+ v(vdd_array) v(vdd_sl) v(vdd_bl) v(vdd_timing) v(vdd_io) i(varray) i(vsl) i(vbl)
+ i(vtiming) i(vio)
+ v(xcore.eval) v(xcore.latch) v(xcore.latchb) v(xcore.capture) v(xcore.captureb) v(xcore.capturem)
+ v(xcore.capturemb) v(xcore.pre) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4)
+ v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12)
+ v(xcore.wl13) v(xcore.wl14) v(xcore.wl15)
+ v(xcore.sl0) v(xcore.sl1) v(xcore.sl2) v(xcore.sl3) v(xcore.sl4) v(xcore.sl5) v(xcore.sl6) v(xcore.sl7)
+ v(xcore.sl8) v(xcore.sl9) v(xcore.sl10) v(xcore.sl11) v(xcore.sl12) v(xcore.sl13) v(xcore.sl14) v(xcore.sl15)
+ v(xcore.slb0) v(xcore.slb1) v(xcore.slb2) v(xcore.slb3) v(xcore.slb4) v(xcore.slb5) v(xcore.slb6) v(xcore.slb7)
+ v(xcore.slb8) v(xcore.slb9) v(xcore.slb10) v(xcore.slb11) v(xcore.slb12) v(xcore.slb13) v(xcore.slb14) v(xcore.slb15)
+ v(xcore.xword0.fml) v(xcore.xword1.fml) v(xcore.xword2.fml) v(xcore.xword3.fml) v(xcore.xword4.fml) v(xcore.xword5.fml) v(xcore.xword6.fml) v(xcore.xword7.fml)
+ v(xcore.xword8.fml) v(xcore.xword9.fml) v(xcore.xword10.fml) v(xcore.xword11.fml) v(xcore.xword12.fml) v(xcore.xword13.fml) v(xcore.xword14.fml) v(xcore.xword15.fml)
+ v(xcore.xword0.mml) v(xcore.xword1.mml) v(xcore.xword2.mml) v(xcore.xword3.mml) v(xcore.xword4.mml) v(xcore.xword5.mml) v(xcore.xword6.mml) v(xcore.xword7.mml)
+ v(xcore.xword8.mml) v(xcore.xword9.mml) v(xcore.xword10.mml) v(xcore.xword11.mml) v(xcore.xword12.mml) v(xcore.xword13.mml) v(xcore.xword14.mml) v(xcore.xword15.mml)
+ v(xcore.preb)
tran 20p 430n 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata array.dat v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6)
+ v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14)
+ v(match15)
+ v(vdd_array) v(vdd_sl) v(vdd_bl) v(vdd_timing) v(vdd_io) i(varray) i(vsl) i(vbl)
+ i(vtiming) i(vio)
+ v(xcore.eval) v(xcore.latch) v(xcore.latchb) v(xcore.capture) v(xcore.captureb) v(xcore.capturem)
+ v(xcore.capturemb) v(xcore.pre) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4)
+ v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12)
+ v(xcore.wl13) v(xcore.wl14) v(xcore.wl15)
+ v(xcore.sl0) v(xcore.sl1) v(xcore.sl2) v(xcore.sl3) v(xcore.sl4) v(xcore.sl5) v(xcore.sl6) v(xcore.sl7)
+ v(xcore.sl8) v(xcore.sl9) v(xcore.sl10) v(xcore.sl11) v(xcore.sl12) v(xcore.sl13) v(xcore.sl14) v(xcore.sl15)
+ v(xcore.slb0) v(xcore.slb1) v(xcore.slb2) v(xcore.slb3) v(xcore.slb4) v(xcore.slb5) v(xcore.slb6) v(xcore.slb7)
+ v(xcore.slb8) v(xcore.slb9) v(xcore.slb10) v(xcore.slb11) v(xcore.slb12) v(xcore.slb13) v(xcore.slb14) v(xcore.slb15)
+ v(xcore.xword0.fml) v(xcore.xword1.fml) v(xcore.xword2.fml) v(xcore.xword3.fml) v(xcore.xword4.fml) v(xcore.xword5.fml) v(xcore.xword6.fml) v(xcore.xword7.fml)
+ v(xcore.xword8.fml) v(xcore.xword9.fml) v(xcore.xword10.fml) v(xcore.xword11.fml) v(xcore.xword12.fml) v(xcore.xword13.fml) v(xcore.xword14.fml) v(xcore.xword15.fml)
+ v(xcore.xword0.mml) v(xcore.xword1.mml) v(xcore.xword2.mml) v(xcore.xword3.mml) v(xcore.xword4.mml) v(xcore.xword5.mml) v(xcore.xword6.mml) v(xcore.xword7.mml)
+ v(xcore.xword8.mml) v(xcore.xword9.mml) v(xcore.xword10.mml) v(xcore.xword11.mml) v(xcore.xword12.mml) v(xcore.xword13.mml) v(xcore.xword14.mml) v(xcore.xword15.mml)
+ v(xcore.preb)
.endc

.end
