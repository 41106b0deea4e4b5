.subckt peatag_io
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 ADDR0 ADDR1
+ ADDR2 ADDR3 WE SE RST_N LATCH WLEN CAPTURE MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MISS8
+ MISS9 MISS10 MISS11 MISS12 MISS13 MISS14 MISS15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SEARCH WRITE MATCH0
+ MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13
+ MATCH14 MATCH15 VDD VSS

* data latches
* each one is placed below its own column beside its two drivers, so its D line is about 10 um long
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
* The address matters only in a write, so these latches open only while the WE pin is high as well
* and stay shut through searches. The nand adds one gate delay to their closing, against the 0.3 ns
* hold limit.
xaddrgate ADDRGATEN LATCH WE VDD VSS sg13g2_nand2_1 ; minimum, four latch gates close by
xaddr0 A0 ADDR0 ADDRGATEN VDD VDD VSS sg13g2_dllrq_1 ; smallest low-gated latch, one inverter and two predecoder inputs
xaddr1 A1 ADDR1 ADDRGATEN VDD VDD VSS sg13g2_dllrq_1 ; as xaddr0
xaddr2 A2 ADDR2 ADDRGATEN VDD VDD VSS sg13g2_dllrq_1 ; as xaddr0
xaddr3 A3 ADDR3 ADDRGATEN VDD VDD VSS sg13g2_dllrq_1 ; as xaddr0

* control latches
xwe WRITE WE LATCH RST_N VDD VSS sg13g2_dlhrq_1 ; smallest latch with clear, light load
xse SEQ SE LATCH RST_N VDD VSS sg13g2_dlhrq_1 ; smallest latch with clear, one gate load

* a write wins over a search
xsearch SEARCHI WRITE SEQ VDD VSS sg13g2_nor2b_1 ; drives only the buffer
xsearchbuf SEARCH SEARCHI VDD VSS sg13g2_buf_2 ; about 100 um of wire to the precharge gate and the SEARCHQ latch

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
* MISS is captured directly and MATCH is formed after the latches, so a run of misses toggles nothing
* past the latch inputs. The ending cycle's SEARCH is held in its own latch, which gives MATCH = 0
* after reset and after any cycle that was not a search. Two hazards would pulse MATCH high when both
* latch outputs change in one capture. The MISS latches are therefore opened only in a search, so
* they hold still when SEARCHQ falls, and the rise of SEARCHQ reaches the gates one delay cell late.
xsearchq SEARCHQ SEARCH CAPTURE RST_N VDD VSS sg13g2_dlhrq_1 ; smallest latch with clear, two gate loads
xsearchdelay SEARCHQD SEARCHQ VDD VSS sg13g2_dlygate4sd1_1 ; shortest kit delay cell, longer than the gated capture path
xsearchgate SEARCHQG SEARCHQ SEARCHQD VDD VSS sg13g2_and2_1 ; rises late and falls at once, 16 gate inputs along the match latches

* gated capture
* a nand2 and an inv_4 rather than an and2 cell, whose weak output left a runt pulse at ss_cold
xcapturegate CAPTUREMN CAPTURE SEARCH VDD VSS sg13g2_nand2_2 ; sharp edges into the inv_4 input
xcapturebuf CAPTUREM CAPTUREMN VDD VSS sg13g2_inv_4 ; 16 latch gates and about 40 um of wire, full swing within the pulse

* match latch column
* CAPTUREM and SEARCHQG run 38 um along the match latches at the right end of the rows
cwirecapture CAPTUREM VSS 6.5f
cwiresearch SEARCHQG VSS 6.5f

* minimum cells, each latch drives one gate and each gate one port
xmiss0 MISSQ0 MISS0 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch0 MATCH0 MISSQ0 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss1 MISSQ1 MISS1 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch1 MATCH1 MISSQ1 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss2 MISSQ2 MISS2 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch2 MATCH2 MISSQ2 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss3 MISSQ3 MISS3 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch3 MATCH3 MISSQ3 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss4 MISSQ4 MISS4 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch4 MATCH4 MISSQ4 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss5 MISSQ5 MISS5 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch5 MATCH5 MISSQ5 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss6 MISSQ6 MISS6 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch6 MATCH6 MISSQ6 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss7 MISSQ7 MISS7 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch7 MATCH7 MISSQ7 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss8 MISSQ8 MISS8 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch8 MATCH8 MISSQ8 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss9 MISSQ9 MISS9 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch9 MATCH9 MISSQ9 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss10 MISSQ10 MISS10 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch10 MATCH10 MISSQ10 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss11 MISSQ11 MISS11 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch11 MATCH11 MISSQ11 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss12 MISSQ12 MISS12 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch12 MATCH12 MISSQ12 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss13 MISSQ13 MISS13 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch13 MATCH13 MISSQ13 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss14 MISSQ14 MISS14 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch14 MATCH14 MISSQ14 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss15 MISSQ15 MISS15 CAPTUREM RST_N VDD VSS sg13g2_dlhrq_1
xmatch15 MATCH15 MISSQ15 SEARCHQG VDD VSS sg13g2_nor2b_1

.ends
