.subckt peatag_io
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 ADDR0 ADDR1
+ ADDR2 ADDR3 WE SE RST_N LATCH WLEN CAPTURE MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MISS8
+ MISS9 MISS10 MISS11 MISS12 MISS13 MISS14 MISS15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SEARCH WRITE MATCH0
+ MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13
+ MATCH14 MATCH15 VDD VSS

* data latches
* dlhq_1 drives its D line directly (two driver inputs and about 100 um of wire) and still settles
* before EVAL rises at ss_cold, so no buffer is spent on the 16 lines
xdin0 D0 DIN0 LATCH VDD VSS sg13g2_dlhq_1
xdin1 D1 DIN1 LATCH VDD VSS sg13g2_dlhq_1
xdin2 D2 DIN2 LATCH VDD VSS sg13g2_dlhq_1
xdin3 D3 DIN3 LATCH VDD VSS sg13g2_dlhq_1
xdin4 D4 DIN4 LATCH VDD VSS sg13g2_dlhq_1
xdin5 D5 DIN5 LATCH VDD VSS sg13g2_dlhq_1
xdin6 D6 DIN6 LATCH VDD VSS sg13g2_dlhq_1
xdin7 D7 DIN7 LATCH VDD VSS sg13g2_dlhq_1
xdin8 D8 DIN8 LATCH VDD VSS sg13g2_dlhq_1
xdin9 D9 DIN9 LATCH VDD VSS sg13g2_dlhq_1
xdin10 D10 DIN10 LATCH VDD VSS sg13g2_dlhq_1
xdin11 D11 DIN11 LATCH VDD VSS sg13g2_dlhq_1
xdin12 D12 DIN12 LATCH VDD VSS sg13g2_dlhq_1
xdin13 D13 DIN13 LATCH VDD VSS sg13g2_dlhq_1
xdin14 D14 DIN14 LATCH VDD VSS sg13g2_dlhq_1
xdin15 D15 DIN15 LATCH VDD VSS sg13g2_dlhq_1

* address latches
* dlhq_1, one inverter and two predecoder inputs of load
xaddr0 A0 ADDR0 LATCH VDD VSS sg13g2_dlhq_1
xaddr1 A1 ADDR1 LATCH VDD VSS sg13g2_dlhq_1
xaddr2 A2 ADDR2 LATCH VDD VSS sg13g2_dlhq_1
xaddr3 A3 ADDR3 LATCH VDD VSS sg13g2_dlhq_1

* control latches
xwe WRITE WE LATCH RST_N VDD VSS sg13g2_dlhrq_1 ; smallest latch with clear, light load
xse SEQ SE LATCH RST_N VDD VSS sg13g2_dlhrq_1 ; smallest latch with clear, one gate load

* a write wins over a search
xsearch SEARCHI WRITE SEQ VDD VSS sg13g2_nor2b_1 ; drives only the buffer
xsearchbuf SEARCH SEARCHI VDD VSS sg13g2_buf_2 ; 16 match gates, the precharge gate and about 100 um of wire

* predecoder
* minimum gates, each drives four nand3 inputs
xaddrinv0 AN0 A0 VDD VSS sg13g2_inv_1
xaddrinv1 AN1 A1 VDD VSS sg13g2_inv_1
xaddrinv2 AN2 A2 VDD VSS sg13g2_inv_1
xaddrinv3 AN3 A3 VDD VSS sg13g2_inv_1
xlow0 LOW0 A1 A0 VDD VSS sg13g2_nor2_1
xlow1 LOW1 A1 AN0 VDD VSS sg13g2_nor2_1
xlow2 LOW2 AN1 A0 VDD VSS sg13g2_nor2_1
xlow3 LOW3 AN1 AN0 VDD VSS sg13g2_nor2_1
xhigh0 HIGH0 A3 A2 VDD VSS sg13g2_nor2_1
xhigh1 HIGH1 A3 AN2 VDD VSS sg13g2_nor2_1
xhigh2 HIGH2 AN3 A2 VDD VSS sg13g2_nor2_1
xhigh3 HIGH3 AN3 AN2 VDD VSS sg13g2_nor2_1

* word-line drivers
* WLEN goes on input A, next to the output, because it arrives last. inv_2 drives 32 access gates
* and about 80 um of wire (about 35 fF) in under 0.2 ns at ss_cold.
xwlnand0 WLN0 WLEN LOW0 HIGH0 VDD VSS sg13g2_nand3_1
xwlinv0 WL0 WLN0 VDD VSS sg13g2_inv_2
xwlnand1 WLN1 WLEN LOW1 HIGH0 VDD VSS sg13g2_nand3_1
xwlinv1 WL1 WLN1 VDD VSS sg13g2_inv_2
xwlnand2 WLN2 WLEN LOW2 HIGH0 VDD VSS sg13g2_nand3_1
xwlinv2 WL2 WLN2 VDD VSS sg13g2_inv_2
xwlnand3 WLN3 WLEN LOW3 HIGH0 VDD VSS sg13g2_nand3_1
xwlinv3 WL3 WLN3 VDD VSS sg13g2_inv_2
xwlnand4 WLN4 WLEN LOW0 HIGH1 VDD VSS sg13g2_nand3_1
xwlinv4 WL4 WLN4 VDD VSS sg13g2_inv_2
xwlnand5 WLN5 WLEN LOW1 HIGH1 VDD VSS sg13g2_nand3_1
xwlinv5 WL5 WLN5 VDD VSS sg13g2_inv_2
xwlnand6 WLN6 WLEN LOW2 HIGH1 VDD VSS sg13g2_nand3_1
xwlinv6 WL6 WLN6 VDD VSS sg13g2_inv_2
xwlnand7 WLN7 WLEN LOW3 HIGH1 VDD VSS sg13g2_nand3_1
xwlinv7 WL7 WLN7 VDD VSS sg13g2_inv_2
xwlnand8 WLN8 WLEN LOW0 HIGH2 VDD VSS sg13g2_nand3_1
xwlinv8 WL8 WLN8 VDD VSS sg13g2_inv_2
xwlnand9 WLN9 WLEN LOW1 HIGH2 VDD VSS sg13g2_nand3_1
xwlinv9 WL9 WLN9 VDD VSS sg13g2_inv_2
xwlnand10 WLN10 WLEN LOW2 HIGH2 VDD VSS sg13g2_nand3_1
xwlinv10 WL10 WLN10 VDD VSS sg13g2_inv_2
xwlnand11 WLN11 WLEN LOW3 HIGH2 VDD VSS sg13g2_nand3_1
xwlinv11 WL11 WLN11 VDD VSS sg13g2_inv_2
xwlnand12 WLN12 WLEN LOW0 HIGH3 VDD VSS sg13g2_nand3_1
xwlinv12 WL12 WLN12 VDD VSS sg13g2_inv_2
xwlnand13 WLN13 WLEN LOW1 HIGH3 VDD VSS sg13g2_nand3_1
xwlinv13 WL13 WLN13 VDD VSS sg13g2_inv_2
xwlnand14 WLN14 WLEN LOW2 HIGH3 VDD VSS sg13g2_nand3_1
xwlinv14 WL14 WLN14 VDD VSS sg13g2_inv_2
xwlnand15 WLN15 WLEN LOW3 HIGH3 VDD VSS sg13g2_nand3_1
xwlinv15 WL15 WLN15 VDD VSS sg13g2_inv_2

* match latches
* MATCH is the complement of MISS in a search and 0 after any other cycle. Minimum cells, each
* output drives one latch or one port.
xmatchd0 MATCHD0 MISS0 SEARCH VDD VSS sg13g2_nor2b_1
xmatch0 MATCH0 MATCHD0 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd1 MATCHD1 MISS1 SEARCH VDD VSS sg13g2_nor2b_1
xmatch1 MATCH1 MATCHD1 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd2 MATCHD2 MISS2 SEARCH VDD VSS sg13g2_nor2b_1
xmatch2 MATCH2 MATCHD2 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd3 MATCHD3 MISS3 SEARCH VDD VSS sg13g2_nor2b_1
xmatch3 MATCH3 MATCHD3 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd4 MATCHD4 MISS4 SEARCH VDD VSS sg13g2_nor2b_1
xmatch4 MATCH4 MATCHD4 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd5 MATCHD5 MISS5 SEARCH VDD VSS sg13g2_nor2b_1
xmatch5 MATCH5 MATCHD5 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd6 MATCHD6 MISS6 SEARCH VDD VSS sg13g2_nor2b_1
xmatch6 MATCH6 MATCHD6 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd7 MATCHD7 MISS7 SEARCH VDD VSS sg13g2_nor2b_1
xmatch7 MATCH7 MATCHD7 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd8 MATCHD8 MISS8 SEARCH VDD VSS sg13g2_nor2b_1
xmatch8 MATCH8 MATCHD8 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd9 MATCHD9 MISS9 SEARCH VDD VSS sg13g2_nor2b_1
xmatch9 MATCH9 MATCHD9 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd10 MATCHD10 MISS10 SEARCH VDD VSS sg13g2_nor2b_1
xmatch10 MATCH10 MATCHD10 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd11 MATCHD11 MISS11 SEARCH VDD VSS sg13g2_nor2b_1
xmatch11 MATCH11 MATCHD11 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd12 MATCHD12 MISS12 SEARCH VDD VSS sg13g2_nor2b_1
xmatch12 MATCH12 MATCHD12 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd13 MATCHD13 MISS13 SEARCH VDD VSS sg13g2_nor2b_1
xmatch13 MATCH13 MATCHD13 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd14 MATCHD14 MISS14 SEARCH VDD VSS sg13g2_nor2b_1
xmatch14 MATCH14 MATCHD14 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1
xmatchd15 MATCHD15 MISS15 SEARCH VDD VSS sg13g2_nor2b_1
xmatch15 MATCH15 MATCHD15 CAPTURE RST_N VDD VSS sg13g2_dlhrq_1

.ends
